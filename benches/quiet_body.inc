* Ribe with the carrier off, shared by quiet.sp and quiet_low.sp
* The deck sets range_level, drain_supply and the ngspice variable datafile.
.include cells/ribe.spice

.param f0=2.44e9

* inputs held low through 50 ohm
vinp sinp 0 0
rinp sinp inp 50
vinn sinn 0 0
rinn sinn inn 50

* supplies, enable and range pin
* They start at their DC values so that the run begins at the operating point.
* Ramping them would leave the 18 ns local rails charging into the kept window.
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.2
vvdrain vdrain_src 0 {drain_supply}
rvdrain vdrain_src vdrain 0.2
vrange srange 0 {range_level}
rrange srange range 1k
ven sen 0 {vdd}
ren sen en 1k

xdut inp inn en range vdd vdrain rfout 0 ribe
rload rfout 0 50

* kick one drain
* 10 fC at 25 ns, so both modes start from a known disturbance
* and a stable circuit rings down before the kept window at 32.8 ns
ikick 0 xdut.drain_p pulse(0 100u 25n 20p 20p 100p 1)

.control
set num_threads=1
* Gear damps a fast ring numerically, so the step is held at 2 ps. Over 30 ns a 5 GHz tank
* with Q = 320 keeps 0.09% of its amplitude at a 10 ps step against the true 22.9%, and 21.8% at 2 ps.
save v(rfout) v(xdut.drain_p) v(xdut.drain_n) v(vdd_src) i(vvdd) v(vdrain_src) i(vvdrain)
tran 2p 163.9344n 0 2p
let rfout = v(rfout)
let drain_p = v(xdut.drain_p)
let drain_n = v(xdut.drain_n)
let vdd_src = v(vdd_src)
let idd = -i(vvdd)
let vdrain_src = v(vdrain_src)
let idrain = -i(vvdrain)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata $datafile rfout drain_p drain_n vdd_src idd vdrain_src idrain
.endc
