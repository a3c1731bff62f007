* ribe_core switch on-resistance per side and segment group, DC
.include cells/ribe_core.spice

.param gate_on=1.36 idrive=1m

* inverter inputs high, outputs low
vvl vlocal 0 {vdd}
vin sin 0 {vdd}
rap1 sin a_p1 100
rap2 sin a_p2 100
rap3 sin a_p3 100
rap4 sin a_p4 100
ran1 sin a_n1 100
ran2 sin a_n2 100
ran3 sin a_n3 100
ran4 sin a_n4 100

* Each gate sits at its bias pin in DC, so the pins set the gate voltage.
vgate1 vbias 0 {gate_on}
vgate2 vbias_aux 0 {gate_on}
vbank bank 0 0

* a small current into one drain at a time
idp 0 drain_p dc {idrive}
idn 0 drain_n dc 0

xdut a_p1 a_p2 a_p3 a_p4 a_n1 a_n2 a_n3 a_n4 vlocal vlocal vbias vbias_aux bank
+ drain_p drain_n 0 0 ribe_core

.control
set num_threads=1
let idrive = @idp[dc]
let gate_on = @vgate1[dc]

* every segment, then segment 1 alone, then segments 2 to 4
op
let r = v(drain_p) / idrive
echo "ron_p_all_ohm = $&r"
alter vgate2 dc = 0
op
let r = v(drain_p) / idrive
echo "ron_p_seg1_ohm = $&r"
alter vgate2 dc = $&gate_on
alter vgate1 dc = 0
op
let r = v(drain_p) / idrive
echo "ron_p_seg234_ohm = $&r"

* the same on the n side
alter idp dc = 0
alter idn dc = $&idrive
alter vgate1 dc = $&gate_on
op
let r = v(drain_n) / idrive
echo "ron_n_all_ohm = $&r"
alter vgate2 dc = 0
op
let r = v(drain_n) / idrive
echo "ron_n_seg1_ohm = $&r"
alter vgate2 dc = $&gate_on
alter vgate1 dc = 0
op
let r = v(drain_n) / idrive
echo "ron_n_seg234_ohm = $&r"
.endc

.end
