* Ribe changing mode, shared by the decks beside it
* The deck sets range_before, range_after, stopped and sleep (each 0 or 1) and the ngspice variable datafile.
.include cells/ribe.spice

.param f0=2.44e9 period='1/f0' edge=30p

* Range pin and drain supply change together after 40 cycles, the drain over 50 ns.
* A stopped carrier starts on the first whole cycle 30 ns after the ramp ends (cycle 236).
.param change_at='40*period' ramp=50n
.param carrier_at='stopped*236*period'
.param event_at='max(change_at, carrier_at)' stop='event_at+600*period'
.param drain_before='range_before*vdrain_high+(1-range_before)*vdrain_low'
.param drain_after='range_after*vdrain_high+(1-range_after)*vdrain_low'

* complementary carrier through 50 ohm
vinp sinp 0 pulse(0 {vdd} {carrier_at} {edge} {edge} {period/2-edge} {period})
rinp sinp inp 50
vinn sinn 0 pulse(0 {vdd} {carrier_at+period/2} {edge} {edge} {period/2-edge} {period})
rinn sinn inn 50

* supplies, enable and range pin
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.2
vvdrain vdrain_src 0 pwl(0 {drain_before} {change_at} {drain_before} {change_at+ramp} {drain_after})
rvdrain vdrain_src vdrain 0.2
vrange srange 0 pwl(0 {range_before*vdd} {change_at} {range_before*vdd} {change_at+50p} {range_after*vdd})
rrange srange range 1k
ven sen 0 pwl(0 {vdd} {change_at} {vdd} {change_at+50p} {(1-sleep)*vdd})
ren sen en 1k

xdut inp inn en range vdd vdrain rfout 0 ribe
rload rfout 0 50

* marks the instant that the settling time is counted from, connected to nothing else
vevent event 0 pwl(0 0 {event_at} 0 {event_at+1p} 1)

.tran 2p {stop} 0 4p

.control
set num_threads=1
save v(rfout) v(xdut.drain_p) v(xdut.drain_n) v(vdrain) v(event) v(xdut.vbias) v(xdut.vbias_aux)
run
let rfout = v(rfout)
let drain_p = v(xdut.drain_p)
let drain_n = v(xdut.drain_n)
let vdrain = v(vdrain)
let event = v(event)
let vbias = v(xdut.vbias)
let vbias_aux = v(xdut.vbias_aux)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata $datafile rfout drain_p drain_n vdrain event vbias vbias_aux
.endc
