* ribe_core alone: off-state drain capacitance per side at 2.44 GHz
.include cells/ribe_core.spice

.param f0=2.44e9 vdrain=0.85

* local rails from the 1.2 V supply
vvl svl 0 {vdd}
rvlp svl vlocal_p 0.2
rvln svl vlocal_n 0.2

* inverter inputs high, so every coupling cap's top plate sits at vss through its nmos
vin sin 0 {vdd}
rap1 sin a_p1 100
rap2 sin a_p2 100
rap3 sin a_p3 100
rap4 sin a_p4 100
ran1 sin a_n1 100
ran2 sin a_n2 100
ran3 sin a_n3 100
ran4 sin a_n4 100

* gate bias paths and the bank pin pulled low, as in the low range: all switches off
vlow slow 0 0
rvb slow vbias 1k
rvba slow vbias_aux 1k
rbank slow bank 1k

* drains at 0.85 V; the AC drive goes to one side at a time
vdp sdp 0 dc {vdrain} ac 1
rdp sdp drain_p 1
vdn sdn 0 dc {vdrain} ac 0
rdn sdn drain_n 1

rvss vss 0 0.01
xdut a_p1 a_p2 a_p3 a_p4 a_n1 a_n2 a_n3 a_n4 vlocal_p vlocal_n vbias vbias_aux bank
+ drain_p drain_n vss vss ribe_core

.control
set num_threads=1
* capacitance = Im(I / V) / omega at each drain, in fF
ac lin 1 2.44e9 2.44e9
let cp = 1e15 * imag(-i(vdp) / v(drain_p)) / (2 * pi * 2.44e9)
echo "cdrain_off_ff = $&cp"
alter @vdp[acmag] = 0
alter @vdn[acmag] = 1
ac lin 1 2.44e9 2.44e9
let cn = 1e15 * imag(-i(vdn) / v(drain_n)) / (2 * pi * 2.44e9)
echo "cdrain_off_n_ff = $&cn"
let imb = 100 * (ac1.cp - cn) / cn
echo "cdrain_imbalance_pct = $&imb"
.endc

.end
