* three fingers of one switch, one written with drain and source swapped, and a wire cap
.subckt core drain gate vss
X0 drain gate vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X1 vss gate drain vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X2 drain gate vss vss sg13_hv_nmos ad=0.38p pd=2.38u
+ as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X3 drain gate vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=3u l=1u pre_layout=0
Cw0 drain vss 3.7e-14
.ends core
