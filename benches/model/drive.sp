* ribe pre-drivers, bias and core on an ideal local rail, drains held at the drain supply

.param f0=2.44e9 period='1/f0' edge=30p

* complementary carrier through 50 ohm, as in the transistor benches
vinp sinp 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rinp sinp inp 50
vinn sinn 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rinn sinn inn 50

* rail under test, both sides, from vrail (written with the deck: a staircase of the rails)
rrail_p srail vlocal_p 0.2
rrail_n srail vlocal_n 0.2
vrange srange 0 {vdd}
rrange srange range 1k
ren srange en 1k

* Drains are held at the supply, so the gates see their own load and
* not the drain swing through the gate-drain capacitance.
vdrain sdrain 0 {vdrain_high}
rdp sdrain drain_p 0.2
rdn sdrain drain_n 0.2

xdut inp inn en range vlocal_p vlocal_n drain_p drain_n 0 ribe_drive

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* The pulse sources sit at 0 V in DC, so this is the carrier stopped.
dc vrail 0.94 1.35 0.005
let static_current = -i(vrail)
wrdata drive_static.dat static_current
destroy

* the staircase's transient
save v(inp) v(xdut.xcore.g_p1) v(xdut.xcore.g_p2) v(srail) i(vrail)
run
let inp = v(inp)
let gate1 = v(xdut.xcore.g_p1)
let gate2 = v(xdut.xcore.g_p2)
let rail = v(srail)
let rail_current = -i(vrail)
wrdata drive.dat inp gate1 gate2 rail rail_current
.endc
