* Ribe bias start-up with the carrier off, high range
.include cells/ribe.spice

.param ramp=1u

* Three copies of ribe. The ramp copy's supply rises over 1 us from an operating point
* at zero. The up copy has its supply and local rails up, while a pmos in the testbench
* holds its pgate at the rail through the operating point (no mirror conducts) and lets
* go at 10 ns. The up case is the harder one, because no rail edge kicks the core. The
* reference copy gives the operating point that both must reach.
* An .ic on pgate in place of the hold device left the transient's operating point
* unconverged at ss_hot, and ngspice then starts from the unheld one.

* supply ramps
vvdd_ramp vdd_ramp_src 0 pwl(0 0 {ramp} {vdd})
rvdd_ramp vdd_ramp_src vdd_ramp 0.2
vinp_ramp sinp_ramp 0 0
rinp_ramp sinp_ramp inp_ramp 50
vinn_ramp sinn_ramp 0 0
rinn_ramp sinn_ramp inn_ramp 50
rrange_ramp vdd_ramp_src range_ramp 1k
ren_ramp vdd_ramp_src en_ramp 1k
vvdrain_ramp vdrain_ramp_src 0 {vdrain_high}
rvdrain_ramp vdrain_ramp_src vdrain_ramp 0.2
xramp inp_ramp inn_ramp en_ramp range_ramp vdd_ramp vdrain_ramp rfout_ramp 0 ribe
rload_ramp rfout_ramp 0 50

* supply up, core held off
vvdd_up vdd_up_src 0 {vdd}
rvdd_up vdd_up_src vdd_up 0.2
vinp_up sinp_up 0 0
rinp_up sinp_up inp_up 50
vinn_up sinn_up 0 0
rinn_up sinn_up inn_up 50
rrange_up vdd_up_src range_up 1k
ren_up vdd_up_src en_up 1k
vvdrain_up vdrain_up_src 0 {vdrain_high}
rvdrain_up vdrain_up_src vdrain_up 0.2
xup inp_up inn_up en_up range_up vdd_up vdrain_up rfout_up 0 ribe
rload_up rfout_up 0 50

* hold device, on until 10 ns
vhold hold_gate 0 pwl(0 0 10n 0 10.2n {vdd})
* 40 um, so that it holds pgate within a few millivolts of the rail against the start-up's kick
xhold xup.xbias.pgate hold_gate vdd_up vdd_up sg13_lv_pmos w=40u l=0.13u ng=8
+ as=8.42p ad=7.6p ps=47.64u pd=43.04u

* reference
vvdd_ref vdd_ref_src 0 {vdd}
rvdd_ref vdd_ref_src vdd_ref 0.2
rinp_ref inp_ref 0 50
rinn_ref inn_ref 0 50
rrange_ref vdd_ref_src range_ref 1k
ren_ref vdd_ref_src en_ref 1k
vvdrain_ref vdrain_ref_src 0 {vdrain_high}
rvdrain_ref vdrain_ref_src vdrain_ref 0.2
xref inp_ref inn_ref en_ref range_ref vdd_ref vdrain_ref rfout_ref 0 ribe
rload_ref rfout_ref 0 50

.control
set num_threads=1

* operating point of the reference copy
op
let op_vbias = v(xref.vbias)
let op_sense = v(xref.xbias.sense)
let op_vbias_aux = v(xref.vbias_aux)
set vbias_op = "$&op_vbias"
set vbias_aux_op = "$&op_vbias_aux"
echo "vbias_op_v = $vbias_op"
echo "vbias_aux_op_v = $vbias_aux_op"
set sense_op = "$&op_sense"
echo "sense_op_v = $sense_op"

save v(xramp.vbias) v(xramp.vbias_aux) v(xup.vbias) v(xup.vbias_aux) v(vdd_ramp)
+ v(xramp.xbias.sense) v(xup.xbias.sense)
+ v(xup.vlocal_p) v(xup.vlocal_n) v(xup.xbias.core) v(xup.xbias.pgate)
tran 1n 2u 0 5n

* start levels of the up copy; a core that was not held off counts in the error
meas tran vbias_up_start_v find v(xup.vbias) at=0
meas tran pgate_up_start_v find v(xup.xbias.pgate) at=0
meas tran rail_up_start_v find v(xup.vlocal_p) at=0
meas tran vbias_ramp_v find v(xramp.vbias) at=1.5u
meas tran vbias_aux_ramp_v find v(xramp.vbias_aux) at=1.5u
meas tran vbias_up_v find v(xup.vbias) at=1.5u
meas tran vbias_aux_up_v find v(xup.vbias_aux) at=1.5u

* last entry into 5 mV of the operating point
let ramp_error = abs(v(xramp.vbias) - $vbias_op)
let up_error = abs(v(xup.vbias) - $vbias_op)
meas tran ramp_settle_s when ramp_error=5m fall=last
meas tran up_settle_s when up_error=5m fall=last

* largest distance at 1.5 us
let error_ramp = max(abs(vbias_ramp_v - $vbias_op), abs(vbias_aux_ramp_v - $vbias_aux_op))
let error_up = max(abs(vbias_up_v - $vbias_op), abs(vbias_aux_up_v - $vbias_aux_op))
let not_held = (rail_up_start_v - pgate_up_start_v) gt 0.02

* The reference is an operating point of the same netlist, so a broken start-up could
* agree with it in a wrong state. Every copy must therefore have let go of its start-up
* (sense low) and the reference must conduct (vbias well above the held 0.3 V).
meas tran sense_ramp_v find v(xramp.xbias.sense) at=1.5u
meas tran sense_up_v find v(xup.xbias.sense) at=1.5u
let ramp_held = sense_ramp_v gt 0.1
let up_held = sense_up_v gt 0.1
let reference_held = $sense_op gt 0.1
let not_released = max(max(ramp_held, up_held), reference_held)
let reference_off = $vbias_op lt 0.6
let error_mv = 1000 * max(max(error_ramp, error_up), max(not_held, max(not_released, reference_off)))
echo "error_mv = $&error_mv"

set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xramp.vbias) v(xramp.vbias_aux) v(xup.vbias) v(xup.vbias_aux) v(vdd_ramp)
+ v(xup.vlocal_p) v(xup.xbias.core) v(xup.xbias.pgate)
.endc

.end
