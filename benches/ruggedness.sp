* Ribe high range into a mismatched load: a resistor at the end of a lossless 50 ohm line
.include cells/ribe.spice

* The load is a resistor of reflection gamma_mag at the end of a lossless 50 ohm line,
* as an antenna detuned at the end of its feed looks. The line turns the reflection by
* gamma_deg at the carrier and by k times gamma_deg at harmonic k, and the model is given
* the same. At gamma_deg = 0 the line is half a wavelength long, because T needs a delay.
.param f0=2.44e9 period='1/f0' edge=30p
.param load_ohm='50*(1+gamma_mag)/(1-gamma_mag)'
.param line_delay='(360-gamma_deg)/(720*f0)'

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

* load, its current read at rfout
vload rfout line_in 0
tline line_in 0 line_end 0 z0=50 td={line_delay}
rload line_end 0 {load_ohm}

.control
set num_threads=1
save v(rfout) i(vload) v(xdut.drain_p) v(xdut.drain_n) v(xdut.xcore.g_p1) v(xdut.xcore.g_n1)
+ v(xdut.xcore.g_p2) v(xdut.xcore.g_n2) v(xdut.vbias) v(xdut.vlocal_p) v(xdut.vlocal_n)
+ v(vdd_src) i(vvdd) v(vdrain_src) i(vvdrain)
* Steps held to 1 ps. With the pre-drivers drawn, the kit's MOS stopped with 'timestep
* too small' at inp in one load at 4 ps and in another at 2 ps, and 4 ps read the peak
* about 8 mV low.
tran 2p 163.9344n 0 1p
let rfout = v(rfout)
let iload = i(vload)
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
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata ruggedness.dat rfout iload drain_p drain_n gate_p gate_n gate_p2 gate_n2 vbias vlocal_p vlocal_n
+ vdd_src idd vdrain_src idrain
.endc

.end
