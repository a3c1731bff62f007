* ribe pre-drivers, bias and core behind the rail filters, 50 mV at 30.5 MHz on the 1.2 V rail,
* drains held at the drain supply: the pushing bench's rail without the output network

.param f0=2.44e9 period='1/f0' edge=30p

* complementary carrier through 50 ohm, as in the transistor benches
vinp sinp 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rinp sinp inp 50
vinn sinn 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rinn sinn inn 50

* the pushing bench's rail: the tone starts at 0 s, as there
vvdd vdd_src 0 dc {vdd} sin({vdd} {tone_v} {tone_hz})
rvdd vdd_src vdd 0.2
vrange srange 0 {vdd}
rrange srange range 1k
ven sen 0 {vdd}
ren sen en 1k

* Drains are held at the supply, as in the drive runs, so the gates see their own load and
* not the drain swing through the gate-drain capacitance.
vdrain sdrain 0 {vdrain_high}
rdp sdrain drain_p 0.2
rdn sdrain drain_n 0.2

xdut inp inn en range vdd drain_p drain_n 0 ribe_drive_filtered

* three tone periods of 80 carrier cycles: the rail filters settle over the first two, the third is kept
.tran 2p 98.36066n 0 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(inp) v(xdut.xcore.g_p1) v(xdut.xcore.g_p2) v(xdut.vlocal_p)
run
let inp = v(inp)
let gate1 = v(xdut.xcore.g_p1)
let gate2 = v(xdut.xcore.g_p2)
let local = v(xdut.vlocal_p)
wrdata tone.dat inp gate1 gate2 local
.endc
