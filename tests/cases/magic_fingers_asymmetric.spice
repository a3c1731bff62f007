* two fingers of a device whose diffusions are both off the bulk, written both ways round,
* with unequal areas, and a source net (a_mid) that sorts before the drain (out)
.subckt stack out gate a_mid vss
X0 out gate a_mid vss sg13_lv_nmos ad=0.2p pd=2.2u as=0.6p ps=4.6u w=2u l=0.13u pre_layout=0
X1 a_mid gate out vss sg13_lv_nmos ad=0.6p pd=4.6u as=0.2p ps=2.2u w=2u l=0.13u pre_layout=0
C0 out vss 1.5e-15
C1 a_mid vss 0.5e-15
.ends stack
