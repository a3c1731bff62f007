* ribe rail filter: one filter's DC drop with 5 mA drawn. The tone reaches the model through
* the tone run, which has both filters in place.

vvdd_alone vdd_alone 0 {vdd}
xfilter vdd_alone vlocal_alone 0 ribe_rail
iload vlocal_alone 0 5m

.control
set num_threads=1
op
let dc_ohm = (v(vdd_alone) - v(vlocal_alone)) / 5m
echo "dc_ohm = $&dc_ohm"
.endc
