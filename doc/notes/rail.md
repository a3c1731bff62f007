# Local rail filter

Each side's pre-driver and the bias block run from `vlocal`, which `ribe_rail` filters from the 1.2 V logic rail with a series rppd and a shunt cap_cmim to vss. The filter does two jobs. Its rejection at 30.5 MHz keeps the supply tone off the chain delay (`pushing.sideband_dbc`), and its droop when the carrier starts must have died away by cycle 80 (`high.settle_db` and `low.settle_db`). The droop is the chain's current step (about 4 mA a side at tt) times R, and it decays with the filter's time constant.

The rail now has half the capacitor of the first build and twice the resistor, so the time constant and the rejection at 30.5 MHz stay where they were and the area halves. The price is a larger droop when the carrier starts, which the settling rows still hold, and a local rail about 20 mV lower in steady state.

## Sizes

| Item | Value | Why |
|---|---|---|
| Series rppd | w = 36 um, l = 1.1 um, 10 ohm at res_typ | 18.5 ns with the capacitor |
| cap_cmim units | 240 of 71.6 x 71.6 um, 7.70 pF each at cap_typ | the kit allows at most 8 pF per instance |
| Capacitor | 1.85 nF at cap_typ | half of the 3.7 nF before |
| Area per side | 1.23 mm2 (240 plates of 5126 um2) | was 2.46 mm2 (480 plates) |

`RAIL_FARAD` in `ribe/measure.py` is the same 1.85 nF, and a measurement test rebuilds the total from the cell and fails if the two differ by more than 1%.

## Runs

Every run is `signoff sim signoff/ribe.toml BENCH --corner C --samples 0` on a copy of commit 8c02d9f (extracted `ribe_core`, the other blocks as schematics) with only the rail changed. The stacked rail in the last column is described under "Stacked MIM and MOS".

| Bench | Corner | Figure | 5 ohm, 3.7 nF | 8 ohm, 1.85 nF | 10 ohm, 1.85 nF (built) | 4 ohm, 4.95 nF stacked |
|---|---|---|---|---|---|---|
| pushing | tt | sideband_dbc | -40.10 | -37.67 | -39.07 | |
| pushing | ss_cold | sideband_dbc | -34.68 | -32.28 | -33.81 | -34.90 |
| high | ss_hot | settle_db | 0.038 | 0.037 | 0.064 | 0.032 |
| high | ss_hot | pout_dbm | 4.36 | 4.26 | 4.19 | 4.39 |
| high | ss_hot | zvs_pct | 14.5 | 15.3 | 15.7 | 14.3 |
| low | ss_hot | settle_db | 0.027 | 0.027 | 0.035 | |

The 5 ohm column is the circuit of commit 0af3a63 (bench runs of that commit), and the stacked column is the same circuit with the stacked rail. The 10 ohm rail was chosen because it keeps `pushing` at ss_cold near -34 dBc, where 8 ohm lets it rise to -32.3 dBc. The 40 mV droop costs 0.17 dB of output at ss_hot and moves `zvs_pct` there from 14.5 to 15.7%. The whole-circuit figures at every corner are in the README.

## Stacked MIM and MOS

The first cut of this change stacked each MIM plate over a thick-oxide MOS capacitor, which keeps the area of the plates and adds about 2.2 times their capacitance below them. It met every figure above with a 4 ohm resistor on 41.7% of the old area, and it is the better circuit. It was not kept because of how it simulates:

- The 200 MOS units of each side made a whole-circuit `high` transient take 8 minutes instead of 80 to 100 s (`signoff sim ... high --corner tt`, run alone), which would put CI's sign-off run well past its time budget.
- Writing the units as fewer, larger devices is not the same circuit in the kit's model. An AC run at 30.5 MHz of one 1020 x 4 um unit gave 17.0 pF, while a device of 5 units (w = 5100 um, 75 fingers) gave 12.9 pF a unit and one device of all 200 units gave 6.4 pF in all. Longer fingers lose density too (4.17 fF/um2 at 68 x 4 um against 3.2 fF/um2 at 272 x 4 um), so a smaller count of larger units changes the capacitor.

The characterisation of the MOS capacitor is kept below for the day the simulation cost allows it.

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

The measurement test that holds `RAIL_FARAD` to the cell counts an sg13_hv_nmos in the rail at 4.175 fF/um2 of gate, the tt figure above, so the stacked rail can come back without a change there.

