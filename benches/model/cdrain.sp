* ribe_core drain admittance and gate coupling, switches off, bank at bank_v, about supply_v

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

vgate1 vbias 0 dc 0 ac 0
vgate2 vbias_aux 0 dc 0 ac 0
* the bank's switch is on in the high range and off in the low range
vbank bank 0 {bank_v}

vdp drain_p 0 dc 0 ac 1
vdn drain_n 0 {supply_v}
xdut a_p1 a_p2 a_p3 a_p4 a_n1 a_n2 a_n3 a_n4 vlocal vlocal vbias vbias_aux bank
+ drain_p drain_n 0 0 ribe_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
* capacitance = Im(I / V) / omega at the carrier, one line per drain voltage; below -0.3 V the
* junctions' diffusion charge sets in (376 fF at -0.5 V), which the junction law cannot follow
foreach drain -0.3 0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 3.0 3.3 3.6 3.9
  alter vdp dc = $drain
  ac lin 1 2.44e9 2.44e9
  let farad = imag(-i(vdp) / v(drain_p)) / (2 * pi * 2.44e9)
  echo "cdrain $drain $&farad"
  destroy
end

* At the drain supply, over the carrier's harmonics: the gates follow the drain through the
* switches' gate-drain capacitance, by about 4% at the carrier, and the drain's whole
* admittance, whose real part is the loss of the gate network seen through that capacitance.
* the n side's source sits at the supply, so the p side is set from it
op
let supply = v(drain_n)
alter vdp dc = $&supply
ac lin 128 2.44e9 312.32e9
let segment1_re = real(v(xdut.g_p1) / v(drain_p))
let segment1_im = imag(v(xdut.g_p1) / v(drain_p))
let segments2to4_re = real(v(xdut.g_p2) / v(drain_p))
let segments2to4_im = imag(v(xdut.g_p2) / v(drain_p))
let drain_re = real(-i(vdp) / v(drain_p))
let drain_im = imag(-i(vdp) / v(drain_p))
wrdata coupling.dat segment1_re segment1_im segments2to4_re segments2to4_im drain_re drain_im
destroy

* gate-drain capacitance of each group: drain held, one bias pin driven
alter vdp acmag = 0
alter vgate1 acmag = 1
ac lin 1 2.44e9 2.44e9
let farad = imag(i(vdp) / v(xdut.g_p1)) / (2 * pi * 2.44e9)
echo "gate_drain_segment1 = $&farad"
destroy
alter vgate1 acmag = 0
alter vgate2 acmag = 1
ac lin 1 2.44e9 2.44e9
let farad = imag(i(vdp) / v(xdut.g_p2)) / (2 * pi * 2.44e9)
echo "gate_drain_segments2to4 = $&farad"
.endc
