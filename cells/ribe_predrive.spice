* ribe_predrive: carrier gates of the eight switch segments, NAND2 on the local rails, mirrored

.subckt ribe_predrive inp inn en_seg1 en_seg234 a_p1 a_p2 a_p3 a_p4 a_n1 a_n2 a_n3 a_n4
+ vlocal_p vlocal_n vss

* p side
xnand_p1 inp en_seg1 a_p1 vlocal_p vss ribe_predrive_nand1
xnand_p2 inp en_seg234 a_p2 vlocal_p vss ribe_predrive_nand234
xnand_p3 inp en_seg234 a_p3 vlocal_p vss ribe_predrive_nand234
xnand_p4 inp en_seg234 a_p4 vlocal_p vss ribe_predrive_nand234

* n side
xnand_n1 inn en_seg1 a_n1 vlocal_n vss ribe_predrive_nand1
xnand_n2 inn en_seg234 a_n2 vlocal_n vss ribe_predrive_nand234
xnand_n3 inn en_seg234 a_n3 vlocal_n vss ribe_predrive_nand234
xnand_n4 inn en_seg234 a_n4 vlocal_n vss ribe_predrive_nand234

.ends ribe_predrive

* segment 1's NAND, 1.5 times the 9 / 6 um base with the 1.5 times segment
* A 9 um pull-up against the 6 um stack keeps the chain's rising and falling delays
* within 5 ps at tt. The carrier drives the device next to the output; en is static,
* so the lower device stays on and mid is never charged by the carrier.
.subckt ribe_predrive_nand1 in en out vlocal vss
xp1 out in vlocal vlocal sg13_lv_pmos w=13.5u l=0.13u ng=2 ad=2.565p as=4.59p pd=14.26u ps=28.36u
xp2 out en vlocal vlocal sg13_lv_pmos w=13.5u l=0.13u ng=2 ad=2.565p as=4.59p pd=14.26u ps=28.36u
xn1 out in mid vss sg13_lv_nmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u
xn2 mid en vss vss sg13_lv_nmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u
.ends ribe_predrive_nand1

* segments 2 to 4, 1.17 times the base
.subckt ribe_predrive_nand234 in en out vlocal vss
xp1 out in vlocal vlocal sg13_lv_pmos w=10.53u l=0.13u ng=2 ad=2.0007p as=3.5802p pd=11.29u ps=22.42u
xp2 out en vlocal vlocal sg13_lv_pmos w=10.53u l=0.13u ng=2 ad=2.0007p as=3.5802p pd=11.29u ps=22.42u
xn1 out in mid vss sg13_lv_nmos w=7.02u l=0.13u ng=2 ad=1.3338p as=2.3868p pd=7.78u ps=15.4u
xn2 mid en vss vss sg13_lv_nmos w=7.02u l=0.13u ng=2 ad=1.3338p as=2.3868p pd=7.78u ps=15.4u
.ends ribe_predrive_nand234
