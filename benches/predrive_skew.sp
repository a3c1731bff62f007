* ribe_predrive alone: p and n side delays into the last inverters' inputs, high range
.include cells/ribe_predrive.spice

.param f0=2.44e9 period='1/f0' edge=30p

* complementary carrier through 50 ohm, as in the high bench
vinp sinp 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rinp sinp inp 50
vinn sinn 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rinn sinn inn 50

* both enables high, local rails straight from the supply
vvl svl 0 {vdd}
rvlp svl vlocal_p 0.2
rvln svl vlocal_n 0.2
ren1 svl en_seg1 1k
ren2 svl en_seg234 1k
rvss vss 0 0.01

xdut inp inn en_seg1 en_seg234 a_p1 a_p2 a_p3 a_p4 a_n1 a_n2 a_n3 a_n4 vlocal_p vlocal_n vss ribe_predrive

* load: the core's last inverters and the 5 fF route estimate of the top level
.subckt load1 a o vl vss
xn o a vss vss sg13_lv_nmos w=22u l=0.13u ng=11 ad=4.48p as=4.48p pd=28.48u ps=28.48u
xp o a vl vl sg13_lv_pmos w=30u l=0.13u ng=15 ad=6p as=6p pd=38u ps=38u
xw a vss cparasitic c=5f
.ends load1
.subckt load234 a o vl vss
xn o a vss vss sg13_lv_nmos w=14u l=0.13u ng=7 ad=2.96p as=2.96p pd=18.96u ps=18.96u
xp o a vl vl sg13_lv_pmos w=22u l=0.13u ng=11 ad=4.48p as=4.48p pd=28.48u ps=28.48u
xw a vss cparasitic c=5f
.ends load234
xlp1 a_p1 o_p1 vlocal_p vss load1
xlp2 a_p2 o_p2 vlocal_p vss load234
xlp3 a_p3 o_p3 vlocal_p vss load234
xlp4 a_p4 o_p4 vlocal_p vss load234
xln1 a_n1 o_n1 vlocal_n vss load1
xln2 a_n2 o_n2 vlocal_n vss load234
xln3 a_n3 o_n3 vlocal_n vss load234
xln4 a_n4 o_n4 vlocal_n vss load234

.control
set num_threads=1
save v(svl) v(inp) v(inn) v(a_p1) v(a_n1) v(a_p2) v(a_n2) v(o_p1) v(o_n1)
tran 1p 4.0984n 0 1p
let half = v(svl)[0] / 2

* sixth input edges, after five settled periods; the output's falling edge turns its switch on
meas tran fall_p1 trig v(inp) val=half rise=6 targ v(a_p1) val=half fall=6
meas tran fall_n1 trig v(inn) val=half rise=6 targ v(a_n1) val=half fall=6
meas tran rise_p1 trig v(inp) val=half fall=6 targ v(a_p1) val=half rise=6
meas tran rise_n1 trig v(inn) val=half fall=6 targ v(a_n1) val=half rise=6
meas tran fall_p2 trig v(inp) val=half rise=6 targ v(a_p2) val=half fall=6
meas tran fall_n2 trig v(inn) val=half rise=6 targ v(a_n2) val=half fall=6
let fall_p1_ps = 1e12 * fall_p1
let fall_n1_ps = 1e12 * fall_n1
let rise_p1_ps = 1e12 * rise_p1
let rise_n1_ps = 1e12 * rise_n1
let skew_fall_ps = 1e12 * (fall_p1 - fall_n1)
let skew_rise_ps = 1e12 * (rise_p1 - rise_n1)
let skew_fall2_ps = 1e12 * (fall_p2 - fall_n2)
echo "fall_p1_ps = $&fall_p1_ps"
echo "fall_n1_ps = $&fall_n1_ps"
echo "rise_p1_ps = $&rise_p1_ps"
echo "rise_n1_ps = $&rise_n1_ps"
echo "seg1_skew_fall_ps = $&skew_fall_ps"
echo "seg1_skew_rise_ps = $&skew_rise_ps"
echo "seg2_skew_fall_ps = $&skew_fall2_ps"

set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata predrive_skew.dat v(inp) v(inn) v(a_p1) v(a_n1) v(a_p2) v(a_n2) v(o_p1) v(o_n1)
.endc

.end
