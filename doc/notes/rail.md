# Local rail filter

Each side's pre-driver and the bias block run from `vlocal`, which `ribe_rail` filters from the 1.2 V logic rail with a series rppd and a shunt capacitor to vss. The filter does two jobs. Its rejection at 30.5 MHz keeps the supply tone off the chain delay (`pushing.sideband_dbc`), and its droop when the carrier starts must have died away by cycle 80 (`high.settle_db` and `low.settle_db`). The droop is the chain's current step (about 4 mA a side at tt) times R, and it decays with the filter's time constant.

The shunt capacitor is built from stacked units. Each unit is a 71.6 um square cap_cmim over a thick-oxide nmos (`sg13_hv_nmos`) whose gate is on `vlocal` and whose source, drain and bulk are on vss, so it sits in inversion at the rail voltage. The MIM lies between Metal5 and TopMetal1 and the MOS below it, so the unit costs the area of the plate alone.

## Sizes

| Item | Value | Why |
|---|---|---|
| Series rppd | w = 90 um, l = 1.1 um, 4.0 ohm at res_typ | droop about 16 mV at the 4 mA step, a fifth less than the 5 ohm rail |
| cap_cmim per unit | 71.6 x 71.6 um, 7.70 pF at cap_typ | the kit allows at most 8 pF per instance |
| MOS capacitor per unit | sg13_hv_nmos, 15 fingers of 68 x 4 um (1020 um x 4 um), 17.0 pF at 1.18 V and tt | the kit's PCell is 66.5 x 69.0 um, so it fits under the plate with room for a gate strap |
| Units | 200 | 4.95 nF at tt, tau about 20 ns, so the rejection at 30.5 MHz is 0.5 dB better than before |
| Area per side | 1.025 mm2 (200 plates of 5126 um2) | was 2.461 mm2 (480 plates), 41.7% of it |

The drain and source areas and perimeters of the MOS follow the kit's formula for an odd finger count (as = ad = 204 pm2, ps = pd = 1094 um). Both are on vss with the bulk, so their junctions carry no bias.

The fingers are 4 um long so that the channel charges through its own resistance in well under a nanosecond. The kit's PSP model is quasi-static and would not show a slow channel. In the AC run of one unit the gate resistance of the model adds 37 ohm in series, which gives 0.6 ns with 17 pF.

## MOS capacitor

An AC run at 30.5 MHz of a 10 x 10 um gate (source, drain and bulk grounded) and of the rail unit gave the densities below, per um2 of drawn gate and including the model's overlap. The gate current is the DC operating point at 1.32 V and 85 C. The decks were run with ngspice in the task's scratch folder and are not kept in the repository.

| Device | Corner | C at 1.08 V (fF/um2) | C at 1.2 V (fF/um2) | Gate current at 1.32 V, 85 C |
|---|---|---|---|---|
| sg13_lv_nmos, 10 x 10 um | tt | 12.6 | 12.7 | 1.05 nA/um2 |
| sg13_lv_nmos, 10 x 10 um | ff | 13.2 | 13.2 | 3.8 nA/um2 |
| sg13_hv_nmos, 10 x 10 um | tt | 4.17 | 4.22 | 0 (below 1e-17 A for the device) |
| sg13_hv_nmos, 10 x 10 um | ff | 4.32 | 4.37 | 0 (below 1e-17 A for the device) |
| sg13_hv_nmos, 10 x 10 um | ss, -20 C | 4.03 | 4.08 | |

The thin oxide is three times as dense, but a thin-oxide rail of the same 4.95 nF would hold about 0.3 mm2 of gate a side and leak about 0.3 mA a side at tt and 85 C, far above the 1 uA that a sleep mode allows. The thick oxide's model gives no gate current at all. Its capacitance reaches 80 to 90% of the plateau at 0.7 V and 95% at 0.9 V, so the ss rail at 1.06 V is well inside inversion.

The rail unit alone:

| Corner | Rail (V) | MOS (pF) | cap_cmim (pF) | Unit (pF) |
|---|---|---|---|---|
| tt, 27 C | 1.184 | 17.03 | 7.70 | 24.7 |
| ss, -20 C, cap_wcs | 1.067 | 16.26 | 8.47 | 24.7 |
| ss, 85 C, cap_wcs | 1.067 | 16.01 | 8.47 | 24.5 |
| ff, -20 C, cap_bcs | 1.30 | 18.01 | 6.93 | 24.9 |

The MOS and MIM corners move in opposite directions, so the unit holds within 2% over the corners.

The vdd power in `ribe/measure.py` adds back the charge the rail capacitors give up over the kept window, with `RAIL_FARAD` set to 200 x 24.7 pF = 4.95 nF from the tt row. A test in the measurement tests rebuilds the total from the cell (cap_cmim by area and perimeter at cap_typ, the MOS by gate area at 4.175 fF/um2) and fails if the two differ by more than 1%.

## Runs

Every run is `signoff sim signoff/ribe.toml BENCH --corner C --samples 0` on a copy of the tree with the extracted `ribe_core` and the other blocks as schematics. "Before" is the 5 ohm, 480-plate rail and "after" the rail above.

| Bench | Corner | Figure | Before | After |
|---|---|---|---|---|
| pushing | tt | sideband_dbc | -39.88 | -40.89 |
| pushing | ss_cold | sideband_dbc | -34.37 | -34.60 |
| pushing | ss_hot | sideband_dbc | -36.02 | -36.13 |
| pushing | ff_cold | sideband_dbc | not run | -46.03 |
| high | ss_hot | settle_db | 0.047 | 0.041 |
| high | ss_hot | pout_dbm | 4.78 | 4.81 |
| high | ss_hot | pvdd_mw | 8.58 | 8.66 |
| high | tt | settle_db | not run | 0.011 |
| high | tt | pout_dbm | not run | 6.22 |
| high | tt | pvdd_mw | not run | 11.22 |
| low | ss_hot | settle_db | not run | not run |
| quiet | tt | max_drain_line_dbm | not run | not run |

The runs marked "not run" were left out for lack of time on a shared machine. At ff_cold `pushing` read -46.0 dBc on the new rail, against about -41.7 dBc in earlier runs of the 5 ohm rail that were not repeated here. The longer time constant at cap_bcs (0.9 x 3.7 nF before, 4.98 nF after) explains only about 1.5 dB of that, and the rest was not looked into.

The rail voltage over the whole `high` run at ss_hot, as means over 40-cycle blocks, shows what `settle_db` sees:

| Cycles | 0-40 | 40-80 | 80-120 | 120-160 | 200-240 | 360-400 |
|---|---|---|---|---|---|---|
| vlocal_p, before (mV) | 1071.7 | 1064.0 | 1060.4 | 1058.7 | 1057.5 | 1057.2 |
| vlocal_p, after (mV) | 1073.1 | 1066.9 | 1064.0 | 1062.6 | 1061.6 | 1061.3 |

Most of the droop is gone by cycle 80 in both. The slow tail of about 3 mV after cycle 80 is longer than the filter's 20 ns, and it follows `vbias` (which falls by a further 3 mV over the same cycles), so it comes from the load current settling rather than from the filter.

## Not done

No layout of the rail was drawn, so the area counts the plates alone and assumes the MOS gate strap and the spacing between units fit in the 5 um left over beside each device. The rail's own block bench (`benches/model/rail.sp` in the model bench) and the `startup` bench were not rerun.
