* Ribe bias mirror headroom on the loaded local rails, high range
.include cells/ribe_bias.spice

* Both local rails sit at vdd less the mean droop that bench high reads over cycles 360 to
* 400 with the carrier running. The default is the ss_hot figure, and other corners pass
* their own with --at rail_droop=. The operating point of the whole circuit has no carrier,
* so its rails would sit within 5 mV of vdd and flatter the mirror by about 40 mV.
.param rail_droop=0.041

* local rails
vrail_p rail_p_src 0 {vdd-rail_droop}
rrail_p rail_p_src vlocal_p 0.2
vrail_n rail_n_src 0 {vdd-rail_droop}
rrail_n rail_n_src vlocal_n 0.2

* enable and range pin
ven sen 0 {vdd}
ren sen en 1k
vrange srange 0 {vdd}
rrange srange range 1k

xbias vlocal_p vlocal_n en range vbias vbias_aux en_main en_aux bank 0 ribe_bias

.control
set num_threads=1
op

let rail_p_v = v(vlocal_p)
let rail_n_v = v(vlocal_n)
let vbias_v = v(vbias)
let vbias_aux_v = v(vbias_aux)
print rail_p_v rail_n_v vbias_v vbias_aux_v

* vdsat is vdss of the kit's PSP instance, its own saturation voltage at this bias

* core mirror
let xpd_vds_v = v(vlocal_p) - v(xbias.pgate)
let xpd_vdsat_v = @n.xbias.xpd.nsg13_lv_pmos[vdss]
let xpd_margin_v = xpd_vds_v - xpd_vdsat_v
print xpd_vds_v xpd_vdsat_v xpd_margin_v
let xpc_vds_v = v(vlocal_n) - v(xbias.core)
let xpc_vdsat_v = @n.xbias.xpc.nsg13_lv_pmos[vdss]
let xpc_margin_v = xpc_vds_v - xpc_vdsat_v
print xpc_vds_v xpc_vdsat_v xpc_margin_v

* segment 1 replica feed
let xop_p_vds_v = v(vlocal_p) - v(vbias)
let xop_p_vdsat_v = @n.xbias.xop_p.nsg13_lv_pmos[vdss]
let xop_p_margin_v = xop_p_vds_v - xop_p_vdsat_v
print xop_p_vds_v xop_p_vdsat_v xop_p_margin_v
let xop_n_vds_v = v(vlocal_n) - v(vbias)
let xop_n_vdsat_v = @n.xbias.xop_n.nsg13_lv_pmos[vdss]
let xop_n_margin_v = xop_n_vds_v - xop_n_vdsat_v
print xop_n_vds_v xop_n_vdsat_v xop_n_margin_v

* aux mirror
let xpa_p_vds_v = v(vlocal_p) - v(xbias.gate_aux)
let xpa_p_vdsat_v = @n.xbias.xpa_p.nsg13_lv_pmos[vdss]
let xpa_p_margin_v = xpa_p_vds_v - xpa_p_vdsat_v
print xpa_p_vds_v xpa_p_vdsat_v xpa_p_margin_v
let xpa_n_vds_v = v(vlocal_n) - v(xbias.gate_aux)
let xpa_n_vdsat_v = @n.xbias.xpa_n.nsg13_lv_pmos[vdss]
let xpa_n_margin_v = xpa_n_vds_v - xpa_n_vdsat_v
print xpa_n_vds_v xpa_n_vdsat_v xpa_n_margin_v
let xoa_p_vds_v = v(vlocal_p) - v(vbias_aux)
let xoa_p_vdsat_v = @n.xbias.xoa_p.nsg13_lv_pmos[vdss]
let xoa_p_margin_v = xoa_p_vds_v - xoa_p_vdsat_v
print xoa_p_vds_v xoa_p_vdsat_v xoa_p_margin_v
let xoa_n_vds_v = v(vlocal_n) - v(vbias_aux)
let xoa_n_vdsat_v = @n.xbias.xoa_n.nsg13_lv_pmos[vdss]
let xoa_n_margin_v = xoa_n_vds_v - xoa_n_vdsat_v
print xoa_n_vds_v xoa_n_vdsat_v xoa_n_margin_v
* copy ratios, 10 and 20 by size
let output_ratio = @n.xbias.xop_p.nsg13_lv_pmos[ids] / @n.xbias.xpd.nsg13_lv_pmos[ids]
let replica_ratio = (@n.xbias.xop_p.nsg13_lv_pmos[ids] + @n.xbias.xop_n.nsg13_lv_pmos[ids])
+ / @n.xbias.xpc.nsg13_lv_pmos[ids]
print output_ratio replica_ratio
.endc

.end
