* Ribe waking with the carrier running, shared by wake.sp and wake_low.sp
* The deck sets range_level, drain_supply and the ngspice variable datafile.
.include cells/ribe.spice

.param f0=2.44e9 period='1/f0' edge=30p
* en rises after 40 cycles asleep, and the run goes on for 400 cycles after it
.param wake_at='40*period' stop='440*period'

* complementary carrier through 50 ohm
vinp sinp 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rinp sinp inp 50
vinn sinn 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rinn sinn inn 50

* supplies, enable and range pin
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.2
vvdrain vdrain_src 0 {drain_supply}
rvdrain vdrain_src vdrain 0.2
vrange srange 0 {range_level}
rrange srange range 1k
ven sen 0 pwl(0 0 {wake_at} 0 {wake_at+50p} {vdd})
ren sen en 1k

xdut inp inn en range vdd vdrain rfout 0 ribe
rload rfout 0 50

.control
set num_threads=1
save v(rfout) v(xdut.drain_p) v(xdut.drain_n) v(en) v(xdut.vbias) v(xdut.vbias_aux)
+ v(xdut.xbias.sense) v(xdut.xbias.pgate) v(xdut.vlocal_p)
tran 2p 180.3279n 0 4p
let rfout = v(rfout)
let drain_p = v(xdut.drain_p)
let drain_n = v(xdut.drain_n)
let en = v(en)
let vbias = v(xdut.vbias)
let vbias_aux = v(xdut.vbias_aux)
let sense = v(xdut.xbias.sense)
let pgate = v(xdut.xbias.pgate)
let vlocal_p = v(xdut.vlocal_p)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata $datafile rfout drain_p drain_n en vbias vbias_aux sense pgate vlocal_p
.endc
