* Ribe carrier input: capacitance at inp at 2.44 GHz with the carrier held low, then high, high range
.include cells/ribe.spice

* carrier held at a DC level through 50 ohm, small signal on inp only
vinp sinp 0 dc 0 ac 1
rinp sinp inp 50
vinn sinn 0 dc 0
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

* carrier held low
op
let rail = v(vdd_src)
ac lin 1 2.44e9 2.44e9
let cin_low = 1e15 * imag(-i(vinp) / v(inp)) / (2 * pi * 2.44e9)
echo "cin_low_ff = $&cin_low"

* carrier held high
* This operating point converges only through gmin stepping, and the first attempt leaves
* rppd vmax warnings in the log, which do not touch the result.
alter @vinp[dc] = $&op1.rail
alter @vinn[dc] = $&op1.rail
op
ac lin 1 2.44e9 2.44e9
let cin_high = 1e15 * imag(-i(vinp) / v(inp)) / (2 * pi * 2.44e9)
echo "cin_high_ff = $&cin_high"
.endc

.end
