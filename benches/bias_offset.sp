* ribe_bias alone: vbias_aux against vbias at rest, awake in the high range
.include cells/ribe_bias.spice

* local rails from the 1.2 V supply, one source each so that each rail's current reads apart
vvlp svlp 0 {vdd}
rvlp svlp vlocal_p 0.2
vvln svln 0 {vdd}
rvln svln vlocal_n 0.2

* awake, high range
ven sen 0 {vdd}
ren sen en 1k
vrange srange 0 {vdd}
rrange srange range 1k

xbias vlocal_p vlocal_n en range vbias vbias_aux en_main en_aux bank 0 ribe_bias

* the core's load on each bias line: a gate return into a switch segment's gate and its
* coupling cap, segment 1 on vbias and segments 2 to 4 on vbias_aux, both sides
vdrain drain 0 {vdrain_high}
vout out 0 {vdd}
xrg1p g1p vbias 0 rppd w=2.25u l=10.6u
xrg1n g1n vbias 0 rppd w=2.25u l=10.6u
xsw1p drain g1p 0 0 sg13_hv_nmos w=136u l=0.45u ng=68 as=26.44p ad=25.84p ps=166.44u pd=161.84u
xsw1n drain g1n 0 0 sg13_hv_nmos w=136u l=0.45u ng=68 as=26.44p ad=25.84p ps=166.44u pd=161.84u
xcc1p g1p out cap_cmim w=34.7u l=34.7u
xcc1n g1n out cap_cmim w=34.7u l=34.7u
xrg2p g2p vbias_aux 0 rppd w=1.7u l=10.6u
xrg3p g3p vbias_aux 0 rppd w=1.7u l=10.6u
xrg4p g4p vbias_aux 0 rppd w=1.7u l=10.6u
xrg2n g2n vbias_aux 0 rppd w=1.7u l=10.6u
xrg3n g3n vbias_aux 0 rppd w=1.7u l=10.6u
xrg4n g4n vbias_aux 0 rppd w=1.7u l=10.6u
xsw2p drain g2p 0 0 sg13_hv_nmos w=104u l=0.45u ng=52 as=20.36p ad=19.76p ps=128.36u pd=123.76u
xsw3p drain g3p 0 0 sg13_hv_nmos w=104u l=0.45u ng=52 as=20.36p ad=19.76p ps=128.36u pd=123.76u
xsw4p drain g4p 0 0 sg13_hv_nmos w=104u l=0.45u ng=52 as=20.36p ad=19.76p ps=128.36u pd=123.76u
xsw2n drain g2n 0 0 sg13_hv_nmos w=104u l=0.45u ng=52 as=20.36p ad=19.76p ps=128.36u pd=123.76u
xsw3n drain g3n 0 0 sg13_hv_nmos w=104u l=0.45u ng=52 as=20.36p ad=19.76p ps=128.36u pd=123.76u
xsw4n drain g4n 0 0 sg13_hv_nmos w=104u l=0.45u ng=52 as=20.36p ad=19.76p ps=128.36u pd=123.76u
xcc2p g2p out cap_cmim w=30.1u l=30.1u
xcc3p g3p out cap_cmim w=30.1u l=30.1u
xcc4p g4p out cap_cmim w=30.1u l=30.1u
xcc2n g2n out cap_cmim w=30.1u l=30.1u
xcc3n g3n out cap_cmim w=30.1u l=30.1u
xcc4n g4n out cap_cmim w=30.1u l=30.1u

.control
set num_threads=1
op
let offset_mv = 1000 * (v(vbias_aux) - v(vbias))
let vbias_v = v(vbias)
let vbias_aux_v = v(vbias_aux)
let sense_v = v(xbias.sense)
let idd_p_ma = -1000 * i(vvlp)
let idd_n_ma = -1000 * i(vvln)
print offset_mv vbias_v vbias_aux_v sense_v idd_p_ma idd_n_ma
.endc

.end
