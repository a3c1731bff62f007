* ribe_bias: constant-gm switch gate bias, sleep, and the enable and range decode

.subckt ribe_bias vlocal_p vlocal_n en range vbias vbias_aux en_main en_aux bank vss

* constant-gm core
* XM1 runs at the replicas' current density (the mirror is 1:20 against 1 um:20 um),
* so vbias copies its gate. XRC sets the gm of XM1, about 1/XRC with XM2 four times
* XM1. The 34 um rppd puts vbias 0.2 V above threshold at tt, as the resistor feed did.
XM1 core core vss vss sg13_hv_nmos w=1u l=0.45u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 pgate core tail vss sg13_hv_nmos w=4u l=0.45u ng=4
+ as=1.06p ad=0.76p ps=8.12u pd=5.52u
XRC tail vss vss rppd w=1u l=34u

* core mirror, one branch on each rail
* 2 um fingers at L = 0.3 um keep the overdrive low. At ss_hot the outputs run 30 mV short
* of saturation, and XPC sits at about their drain voltage, so it loses the same share and
* the copy ratio holds.
XPD pgate pgate vlocal_p vlocal_p sg13_lv_pmos w=12u l=0.3u ng=6
+ as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPC core pgate vlocal_n vlocal_n sg13_lv_pmos w=12u l=0.3u ng=6
+ as=2.88p ad=2.28p ps=18.88u pd=14.28u

* start-up
* With no current in XM1, XS1 holds sense high and XS3 pulls pgate down, which turns
* every mirror on. XS2 is an hv device, so it releases the start-up only once core is
* above the hv threshold. An lv device here let go at 0.5 V and left the core off at
* ss_hot.
XS1 sense vss vlocal_p vlocal_p sg13_lv_pmos w=0.5u l=10u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2 sense core vss vss sg13_hv_nmos w=1u l=0.45u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* XS3 lets the start-up go 5 ns after a wake at ss_hot, against 16 ns at 0.5 / 2 um.
XS3 pgate sense kick vss sg13_lv_nmos w=1u l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Asleep, sense stays high while the mirrors are held off, so XS4 opens the kick's
* path to vss, or XS3 would pull against XSP.
XS4 kick en_main vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* segment 1 replica, both ranges
* Twenty times XM1 at the same density. Half its current comes from each rail, so the two
* sides' rails stay matched. Its 1/gm takes back the gate returns' charge.
XOP_P vbias pgate vlocal_p vlocal_p sg13_lv_pmos w=120u l=0.3u ng=60
+ as=23.4p ad=22.8p ps=147.4u pd=142.8u
XOP_N vbias pgate vlocal_n vlocal_n sg13_lv_pmos w=120u l=0.3u ng=60
+ as=23.4p ad=22.8p ps=147.4u pd=142.8u
XMR vbias vbias vss vss sg13_hv_nmos w=20u l=0.45u ng=10
+ as=4.4p ad=3.8p ps=28.4u pd=23.8u
XCB1 vbias vss cap_cmim w=25.8u l=25.8u

* segments 2 to 4 replica, high range only
* Its mirror has a gate of its own (XPA_P, XPA_N), fed by a copy of XM1 (XMA) that en_aux
* switches at its source. A pass gate from pgate put the 480 um mirror's charge onto the
* core's loop node on every change to the high range and dropped the core to zero current.
* XMA is 1.2 um a unit so that vbias_aux meets vbias at the slow corners, where its higher
* drain voltage and the switch's drop leave a 1 um copy 27 mV low. Four units and diodes four
* times as wide bring vbias_aux within 10 mV 43 ns after a wake at ss_cold, where one unit
* took 114 ns and the carrier 107 ns to settle.
XMA gate_aux core tail_aux vss sg13_hv_nmos w=4.8u l=0.45u ng=4
+ as=1.27p ad=0.91p ps=9.32u pd=6.32u
XSA tail_aux en_aux vss vss sg13_lv_nmos w=16u l=0.13u ng=8
+ as=3.64p ad=3.04p ps=23.64u pd=19.04u
XPA_P gate_aux gate_aux vlocal_p vlocal_p sg13_lv_pmos w=24u l=0.3u ng=12
+ as=5.16p ad=4.56p ps=33.16u pd=28.56u
XPA_N gate_aux gate_aux vlocal_n vlocal_n sg13_lv_pmos w=24u l=0.3u ng=12
+ as=5.16p ad=4.56p ps=33.16u pd=28.56u
* holds the mirror fully off in the low range and asleep
XOFF gate_aux en_aux vlocal_p vlocal_p sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOA_P vbias_aux gate_aux vlocal_p vlocal_p sg13_lv_pmos w=240u l=0.3u ng=120
+ as=46.2p ad=45.6p ps=290.2u pd=285.6u
XOA_N vbias_aux gate_aux vlocal_n vlocal_n sg13_lv_pmos w=240u l=0.3u ng=120
+ as=46.2p ad=45.6p ps=290.2u pd=285.6u
XMRA vbias_aux vbias_aux vss vss sg13_hv_nmos w=40u l=0.45u ng=20
+ as=8.2p ad=7.6p ps=52.2u pd=47.6u
XCA1 vbias_aux vss cap_cmim w=25.8u l=25.8u

* sleep
* Asleep, XSP holds pgate and XOFF holds gate_aux at the rail, so the core and both
* replicas are unfed, and XSB and XNDS hold the bias nodes at vss.
XSP pgate en_main vlocal_p vlocal_p sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* takes vbias and the segment 1 gates (about 4 pF) to vss within a few ns
XSB vbias en_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* enable decode
XPS en_n en vlocal_p vlocal_p sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNS en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* segment 1's two NANDs, both sides
XPM en_main en_n vlocal_p vlocal_p sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNM en_main en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* range decode
XPI range_n range vlocal_p vlocal_p sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI range_n range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* en_aux is high only when awake in the high range
XPE1 nor_mid range_n vlocal_p vlocal_p sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPE2 en_aux en_n nor_mid vlocal_p sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNE1 en_aux range_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNE2 en_aux en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPK bank range_n vlocal_p vlocal_p sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNK bank range_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vbias_aux pull-down, low range and asleep
XND vbias_aux range_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNDS vbias_aux en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ribe_bias
