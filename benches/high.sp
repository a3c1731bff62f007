* Ribe high range: carrier into 50 ohm, all segments on
.include cells/ribe.spice

.param f0=2.44e9 period='1/f0' edge=30p

* complementary carrier through 50 ohm
vinp sinp 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rinp sinp inp 50
vinn sinn 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rinn sinn inn 50

* supplies, enable and range pin
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.2
vvdrain vdrain_src 0 {vdrain_high}
rvdrain vdrain_src vdrain 0.2
vrange srange 0 {vdd}
rrange srange range 1k
ven sen 0 {vdd}
ren sen en 1k

xdut inp inn en range vdd vdrain rfout 0 ribe
rload rfout 0 50

.control
set num_threads=1
save v(rfout) v(xdut.drain_p) v(xdut.drain_n) v(xdut.xcore.g_p1) v(xdut.xcore.g_n1)
+ v(xdut.xcore.g_p2) v(xdut.xcore.g_n2) v(xdut.vbias) v(xdut.vlocal_p) v(xdut.vlocal_n)
+ v(vdd_src) i(vvdd) v(vdrain_src) i(vvdrain) v(inp) i(vinp) v(inn) i(vinn)
tran 2p 163.9344n 0 4p
let rfout = v(rfout)
let drain_p = v(xdut.drain_p)
let drain_n = v(xdut.drain_n)
let gate_p = v(xdut.xcore.g_p1)
let gate_n = v(xdut.xcore.g_n1)
let gate_p2 = v(xdut.xcore.g_p2)
let gate_n2 = v(xdut.xcore.g_n2)
let vbias = v(xdut.vbias)
let vlocal_p = v(xdut.vlocal_p)
let vlocal_n = v(xdut.vlocal_n)
let vdd_src = v(vdd_src)
let idd = -i(vvdd)
let vdrain_src = v(vdrain_src)
let idrain = -i(vvdrain)
let inp = v(inp)
let iinp = -i(vinp)
let inn = v(inn)
let iinn = -i(vinn)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata high.dat rfout drain_p drain_n gate_p gate_n gate_p2 gate_n2 vbias vlocal_p vlocal_n
+ vdd_src idd vdrain_src idrain inp iinp inn iinn
.endc

.end
