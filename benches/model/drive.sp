* ribe pre-drivers, bias and core on a local rail set by the run, drains set by the run

.param f0=2.44e9 period='1/f0' edge=30p

* complementary carrier through 50 ohm, as in the transistor benches
vinp sinp 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rinp sinp inp 50
vinn sinn 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rinn sinn inn 50

* The run's own include (written with the deck) gives vrail (the local rail, a staircase of
* rails or one rail), vrange (the range pin), vdp and vdn (the drains, held still or moving
* along a given waveform) and the transient.
rrail_p srail vlocal_p 0.2
rrail_n srail vlocal_n 0.2
rrange srange range 1k
ren sen en 1k
ven sen 0 {vdd}
rdp sdp drain_p 0.2
rdn sdn drain_n 0.2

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

* the run's transient
save v(inp) v(xdut.xcore.g_p1) v(xdut.xcore.g_p2) v(srail) i(vrail) v(drain_p)
run
let inp = v(inp)
let gate1 = v(xdut.xcore.g_p1)
let gate2 = v(xdut.xcore.g_p2)
let rail = v(srail)
let rail_current = -i(vrail)
let drain = v(drain_p)
wrdata drive.dat inp gate1 gate2 rail rail_current drain
.endc
