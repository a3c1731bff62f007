* ribe_core switch: drain current against gate and drain voltage, p side

* inverter inputs high, so every coupling cap's top plate sits at vss
vin sin 0 {vdd}
rap1 sin a_p1 100
rap2 sin a_p2 100
rap3 sin a_p3 100
rap4 sin a_p4 100
ran1 sin a_n1 100
ran2 sin a_n2 100
ran3 sin a_n3 100
ran4 sin a_n4 100
vvl vlocal 0 {vdd}

* Each gate sits at its bias pin in DC, so the pins set the gate voltage.
vgate1 vbias 0 0
vgate2 vbias_aux 0 0
vbank bank 0 {vdd}

vdp drain_p 0 0
vdn drain_n 0 {vdrain_high}
xdut a_p1 a_p2 a_p3 a_p4 a_n1 a_n2 a_n3 a_n4 vlocal vlocal vbias vbias_aux bank
+ drain_p drain_n 0 0 ribe_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* segment 1 alone, then segments 2 to 4, each with the other group's gate at 0 V; the drain
* goes down to -1 V, where the junctions of all four segments conduct, and the gates to -0.2 V,
* because the held-off gates ripple a few tens of millivolts below ground
dc vdp -1.0 4.0 0.05 vgate1 -0.2 1.8 0.05
let current = -i(vdp)
let gate = v(vbias)
wrdata switch_segment1.dat current gate
destroy
dc vdp -1.0 4.0 0.05 vgate2 -0.2 1.8 0.05
let current = -i(vdp)
let gate = v(vbias_aux)
wrdata switch_segments2to4.dat current gate
.endc
