* Ribe drain impedance with the carrier off, high range
.include cells/ribe.spice

* inputs held low through 50 ohm
vinp sinp 0 0
rinp sinp inp 50
vinn sinn 0 0
rinn sinn inn 50

* supplies, enable and range pin, as in the quiet bench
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

* test currents into each drain
iprobe_p 0 xdut.drain_p dc 0 ac 1
iprobe_n 0 xdut.drain_n dc 0 ac 0

.control
set num_threads=1
save v(xdut.drain_p) v(xdut.drain_n)

* One drain driven at a time gives both columns of the 2 x 2 impedance matrix.
ac dec 100 10meg 10g
set first = $curplot
let z_pp = v(xdut.drain_p)
let z_np = v(xdut.drain_n)
alter iprobe_p acmag = 0
alter iprobe_n acmag = 1
ac dec 100 10meg 10g
let z_pn = v(xdut.drain_p)
let z_nn = v(xdut.drain_n)
let z_pp = {$first}.z_pp
let z_np = {$first}.z_np

* differential: +i into drain_p and -i into drain_n, read v_p - v_n
* common mode: i into both, read (v_p + v_n)/2 against 2i
let z_diff = z_pp - z_pn - z_np + z_nn
let z_cm = (z_pp + z_pn + z_np + z_nn) / 4
let real_diff = real(z_diff)
let real_cm = real(z_cm)
let min_real_diff_ohm = vecmin(real_diff)
let min_real_cm_ohm = vecmin(real_cm)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata zdrain.dat z_diff z_cm
echo "min_real_diff_ohm = $&min_real_diff_ohm"
echo "min_real_cm_ohm = $&min_real_cm_ohm"
.endc

.end
