* Ribe range pin from low to high with the carrier running and the drain at its high level
.include cells/ribe.spice

.param f0=2.44e9 period='1/f0' edge=30p

* complementary carrier through 50 ohm
vinp sinp 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rinp sinp inp 50
vinn sinn 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rinn sinn inn 50

* supplies; the range pin rises at 40 ns
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.2
vvdrain vdrain_src 0 {vdrain_high}
rvdrain vdrain_src vdrain 0.2
vrange srange 0 pwl(0 0 40n 0 40.05n {vdd})
rrange srange range 1k
ven sen 0 {vdd}
ren sen en 1k

xdut inp inn en range vdd vdrain rfout 0 ribe
rload rfout 0 50

.control
set num_threads=1
save v(rfout) v(xdut.vbias) v(xdut.vbias_aux) v(xdut.xbias.pgate) v(xdut.xbias.sense)
tran 2p 163.9344n 0 4p

* the constant-gm core must ride through the change: its start-up stays released
meas tran vbias_before_v find v(xdut.vbias) at=39n
meas tran vbias_lowest_v min v(xdut.vbias) from=40n to=163n
meas tran sense_highest_v max v(xdut.xbias.sense) from=40n to=163n
meas tran vbias_aux_end_v find v(xdut.vbias_aux) at=163n
let vbias_drop_mv = 1000 * (vbias_before_v - vbias_lowest_v)
echo "vbias_drop_mv = $&vbias_drop_mv"

set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata range_up.dat v(rfout) v(xdut.vbias) v(xdut.vbias_aux) v(xdut.xbias.pgate) v(xdut.xbias.sense)
.endc

.end
