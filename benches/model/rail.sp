* ribe rail filters: the pushing tone through them in place, carrier off, and one filter's DC drop

vinp inp 0 0
vinn inn 0 0
vvdd vdd_src 0 dc {vdd} ac 1
rvdd vdd_src vdd 0.2
vvdrain vdrain_src 0 {vdrain_high}
rvdrain vdrain_src vdrain 0.2
vrange srange 0 {vdd}
rrange srange range 1k
ven sen 0 {vdd}
ren sen en 1k

xdut inp inn en range vdd vdrain rfout 0 ribe
rload rfout 0 50

* one filter alone with 5 mA drawn, for its DC drop
vvdd_alone vdd_alone 0 {vdd}
xfilter vdd_alone vlocal_alone 0 ribe_rail
iload vlocal_alone 0 5m

.control
set num_threads=1
op
let dc_ohm = (v(vdd_alone) - v(vlocal_alone)) / 5m
echo "dc_ohm = $&dc_ohm"
destroy
ac lin 1 30.5e6 30.5e6
let gain = v(xdut.vlocal_p) / v(vdd_src)
let gain_re = real(gain)
let gain_im = imag(gain)
echo "gain_re = $&gain_re"
echo "gain_im = $&gain_im"
.endc
