* ribe_core: switch pair, last inverters, coupling and banks, mirrored

.subckt ribe_core a_p1 a_p2 a_p3 a_p4 a_n1 a_n2 a_n3 a_n4 vlocal_p vlocal_n vbias vbias_aux bank
+ drain_p drain_n vss vss_drive

* last inverters, p side
* The pull-ups are weak against the pull-downs (22 / 14 um for segments 2 to 4, 30 / 22 um
* for segment 1), so the gates rise later. That holds turn-on back while the drain is still
* falling at the slow corners and in the low range. Segment 1's 22 um pull-down sharpens
* its falling edge at ss, which the low range runs on.
xinv_np1 o_p1 a_p1 vss_drive vss sg13_lv_nmos w=22u l=0.13u ng=11 ad=4.48p as=4.48p pd=28.48u ps=28.48u
xinv_pp1 o_p1 a_p1 vlocal_p vlocal_p sg13_lv_pmos w=30u l=0.13u ng=15 ad=6p as=6p pd=38u ps=38u
xinv_np2 o_p2 a_p2 vss_drive vss sg13_lv_nmos w=14u l=0.13u ng=7 ad=2.96p as=2.96p pd=18.96u ps=18.96u
xinv_pp2 o_p2 a_p2 vlocal_p vlocal_p sg13_lv_pmos w=22u l=0.13u ng=11 ad=4.48p as=4.48p pd=28.48u ps=28.48u
xinv_np3 o_p3 a_p3 vss_drive vss sg13_lv_nmos w=14u l=0.13u ng=7 ad=2.96p as=2.96p pd=18.96u ps=18.96u
xinv_pp3 o_p3 a_p3 vlocal_p vlocal_p sg13_lv_pmos w=22u l=0.13u ng=11 ad=4.48p as=4.48p pd=28.48u ps=28.48u
xinv_np4 o_p4 a_p4 vss_drive vss sg13_lv_nmos w=14u l=0.13u ng=7 ad=2.96p as=2.96p pd=18.96u ps=18.96u
xinv_pp4 o_p4 a_p4 vlocal_p vlocal_p sg13_lv_pmos w=22u l=0.13u ng=11 ad=4.48p as=4.48p pd=28.48u ps=28.48u

* coupling capacitors, p side
* about seven times the gate, for at least 0.86 of the swing at cap_bcs
xcc_p1 g_p1 o_p1 cap_cmim w=34.7u l=34.7u
xcc_p2 g_p2 o_p2 cap_cmim w=30.1u l=30.1u
xcc_p3 g_p3 o_p3 cap_cmim w=30.1u l=30.1u
xcc_p4 g_p4 o_p4 cap_cmim w=30.1u l=30.1u

* gate bias returns, p side
* about 2.5 ns with the gate node, so the charge they carry into the bias when the
* carrier starts is gone long before cycle 80; segment 1 holds its own bias in the low range
xrg_p1 g_p1 vbias vss rppd w=2.25u l=10.6u
xrg_p2 g_p2 vbias_aux vss rppd w=1.7u l=10.6u
xrg_p3 g_p3 vbias_aux vss rppd w=1.7u l=10.6u
xrg_p4 g_p4 vbias_aux vss rppd w=1.7u l=10.6u

* switch segments, p side
* 3.3 V device at its shortest length, 2 um fingers
xsw_p1 d1_p g_p1 vss vss sg13_hv_nmos w=136u l=0.45u ng=68 ad=25.84p as=26.44p pd=161.84u ps=166.44u
xsw_p2 drain_p g_p2 vss vss sg13_hv_nmos w=104u l=0.45u ng=52 ad=19.76p as=20.36p pd=123.76u ps=128.36u
xsw_p3 drain_p g_p3 vss vss sg13_hv_nmos w=104u l=0.45u ng=52 ad=19.76p as=20.36p pd=123.76u ps=128.36u
xsw_p4 drain_p g_p4 vss vss sg13_hv_nmos w=104u l=0.45u ng=52 ad=19.76p as=20.36p pd=123.76u ps=128.36u

* segment 1 series resistor, p side
* 6 ohm, which centres the low range in its window
xrs_p drain_p d1_p vss rppd w=32u l=0.5u

* shunt bank, p side
* about 10 fF, on in the high range only; the core's wiring gives the rest of the
* drain capacitance that the tuning wants
xcb_p drain_p bk_p cap_cmim w=2.5u l=2.5u
* sized for about 0.2 V of overdrive at ss_cold
xsb_p bk_p bank vss vss sg13_hv_nmos w=80u l=0.45u ng=40 ad=15.2p as=15.8p pd=95.2u ps=99.8u
* bleed holds the plate when the switch is off
xrb_p bk_p vss vss rppd w=0.5u l=40u

* last inverters, n side
xinv_nn1 o_n1 a_n1 vss_drive vss sg13_lv_nmos w=22u l=0.13u ng=11 ad=4.48p as=4.48p pd=28.48u ps=28.48u
xinv_pn1 o_n1 a_n1 vlocal_n vlocal_n sg13_lv_pmos w=30u l=0.13u ng=15 ad=6p as=6p pd=38u ps=38u
xinv_nn2 o_n2 a_n2 vss_drive vss sg13_lv_nmos w=14u l=0.13u ng=7 ad=2.96p as=2.96p pd=18.96u ps=18.96u
xinv_pn2 o_n2 a_n2 vlocal_n vlocal_n sg13_lv_pmos w=22u l=0.13u ng=11 ad=4.48p as=4.48p pd=28.48u ps=28.48u
xinv_nn3 o_n3 a_n3 vss_drive vss sg13_lv_nmos w=14u l=0.13u ng=7 ad=2.96p as=2.96p pd=18.96u ps=18.96u
xinv_pn3 o_n3 a_n3 vlocal_n vlocal_n sg13_lv_pmos w=22u l=0.13u ng=11 ad=4.48p as=4.48p pd=28.48u ps=28.48u
xinv_nn4 o_n4 a_n4 vss_drive vss sg13_lv_nmos w=14u l=0.13u ng=7 ad=2.96p as=2.96p pd=18.96u ps=18.96u
xinv_pn4 o_n4 a_n4 vlocal_n vlocal_n sg13_lv_pmos w=22u l=0.13u ng=11 ad=4.48p as=4.48p pd=28.48u ps=28.48u

* coupling capacitors, n side
xcc_n1 g_n1 o_n1 cap_cmim w=34.7u l=34.7u
xcc_n2 g_n2 o_n2 cap_cmim w=30.1u l=30.1u
xcc_n3 g_n3 o_n3 cap_cmim w=30.1u l=30.1u
xcc_n4 g_n4 o_n4 cap_cmim w=30.1u l=30.1u

* gate bias returns, n side
xrg_n1 g_n1 vbias vss rppd w=2.25u l=10.6u
xrg_n2 g_n2 vbias_aux vss rppd w=1.7u l=10.6u
xrg_n3 g_n3 vbias_aux vss rppd w=1.7u l=10.6u
xrg_n4 g_n4 vbias_aux vss rppd w=1.7u l=10.6u

* switch segments, n side
xsw_n1 d1_n g_n1 vss vss sg13_hv_nmos w=136u l=0.45u ng=68 ad=25.84p as=26.44p pd=161.84u ps=166.44u
xsw_n2 drain_n g_n2 vss vss sg13_hv_nmos w=104u l=0.45u ng=52 ad=19.76p as=20.36p pd=123.76u ps=128.36u
xsw_n3 drain_n g_n3 vss vss sg13_hv_nmos w=104u l=0.45u ng=52 ad=19.76p as=20.36p pd=123.76u ps=128.36u
xsw_n4 drain_n g_n4 vss vss sg13_hv_nmos w=104u l=0.45u ng=52 ad=19.76p as=20.36p pd=123.76u ps=128.36u

* segment 1 series resistor, n side
xrs_n drain_n d1_n vss rppd w=32u l=0.5u

* shunt bank, n side
xcb_n drain_n bk_n cap_cmim w=2.5u l=2.5u
xsb_n bk_n bank vss vss sg13_hv_nmos w=80u l=0.45u ng=40 ad=15.2p as=15.8p pd=95.2u ps=99.8u
xrb_n bk_n vss vss rppd w=0.5u l=40u

.ends ribe_core
