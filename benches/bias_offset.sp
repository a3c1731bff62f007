* ribe_bias alone: vbias_aux against vbias at rest, awake in the high range
.include cells/ribe_bias.spice

* local rails from the 1.2 V supply
vvl svl 0 {vdd}
rvlp svl vlocal_p 0.2
rvln svl vlocal_n 0.2

* awake, high range
ven sen 0 {vdd}
ren sen en 1k
vrange srange 0 {vdd}
rrange srange range 1k

xbias vlocal_p vlocal_n en range vbias vbias_aux en_main en_aux bank 0 ribe_bias

.control
set num_threads=1
op
let offset_mv = 1000 * (v(vbias_aux) - v(vbias))
let vbias_v = v(vbias)
let vbias_aux_v = v(vbias_aux)
let idd_ma = -1000 * (i(vvl))
print offset_mv vbias_v vbias_aux_v idd_ma
.endc

.end
