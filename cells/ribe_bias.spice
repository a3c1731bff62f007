* ribe_bias: switch gate bias that tracks the hv threshold, and the range decode

.subckt ribe_bias vlocal_p vlocal_n range vbias vbias_aux en_aux bank vss

* segment 1 replica, both ranges
* Same finger width and length as the switch, at 10 uA/um at tt, so vbias sits about
* 0.19 V above threshold. Its 1/gm takes back the charge that the gate returns push into
* vbias when the carrier starts. One feed from each local rail, so both sides carry
* the same bias current and their rails stay matched.
XRF_P vlocal_p vbias vss rppd w=1.5u l=15u
XRF_N vlocal_n vbias vss rppd w=1.5u l=15u
XMR vbias vbias vss vss sg13_hv_nmos w=20u l=0.45u ng=10
+ as=4.4p ad=3.8p ps=28.4u pd=23.8u
XCB1 vbias vss cap_cmim w=25.8u l=25.8u

* segments 2 to 4 replica, high range only
* A replica of its own rather than a pass gate from vbias, so vbias_aux settles through
* 1/gm alone and sees no switch resistance.
XPF_P feed_p range_n vlocal_p vlocal_p sg13_lv_pmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
XPF_N feed_n range_n vlocal_n vlocal_n sg13_lv_pmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
XRFA_P feed_p vbias_aux vss rppd w=3u l=15u
XRFA_N feed_n vbias_aux vss rppd w=3u l=15u
XMRA vbias_aux vbias_aux vss vss sg13_hv_nmos w=40u l=0.45u ng=20
+ as=8.2p ad=7.6p ps=52.2u pd=47.6u
XCA1 vbias_aux vss cap_cmim w=25.8u l=25.8u

* range decode
XPI range_n range vlocal_p vlocal_p sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI range_n range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPE en_aux range_n vlocal_p vlocal_p sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNE en_aux range_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPK bank range_n vlocal_p vlocal_p sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNK bank range_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vbias_aux pull-down, low range
XND vbias_aux range_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ribe_bias
