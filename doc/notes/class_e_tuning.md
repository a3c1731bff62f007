# Zero-voltage switching at tt

## What failed

The first whole-circuit runs loaded each drain with the plan's 200 ohm and no excess reactance, with the feed coil at 9.56 nH. The high range switched with the drain still at 0.6 to 1.1 V when the gate crossed the middle of its swing, so `zvs_pct` read 28 to 40% at tt against the 20% of the `function_typical` row. Efforts on the drain capacitance alone (bank on or off in the high range, 38 to 180 fF), on the load resistance (120 to 200 ohm, with the feed coil scaled for q = 1.41 or kept), on the bias level (replica at 1 to 16 um) and on a last inverter twice as strong all left it between 23 and 55%.

## Cause

Two effects of the switch itself. Its gate-drain capacitance is about 110 fF for 368 um (AC run of the switch alone at 2.44 GHz, gate and drain at 0 to 2 V), about half of the whole drain capacitance, so the rising gate kicks the drain up before the channel conducts. And the switch conducts for about 55 to 60% of the period because the bias sits above threshold, so the drain finished its half-wave before turn-on and the load current was already charging it again when the gate rose. The drain minimum came about 35 ps before the gate's mid-swing crossing in every variant.

## Fix

The load now carries an inductive excess reactance: the L-match shunt capacitor and the balun primary are re-solved for 170 + j100 ohm at the drain, which moves the phase of the load current so that the drain is still falling when the switch turns on. The 74 fF bank is switched on in the high range, which lowers the peak drain voltage and slows the fall to meet the gate. A sweep of the reactance at tt (bench `high`, `signoff sim ... --corner tt --samples 0`, schematic) gave:

| Drain load (ohm) | Bank in high range | zvs_pct | pout_dbm | vds_peak_v |
|---|---|---|---|---|
| 200 + j0 | off | 31.0 | 5.59 | 2.90 |
| 200 + j60 | off | 20.6 | 5.53 | 3.16 |
| 200 + j120 | off | 12.2 | 5.10 | 3.38 |
| 200 + j120 | 74 fF | 10.5 | 5.22 | 2.78 |
| 170 + j100 | 74 fF | 12.1 | 5.61 | 2.74 |

We took 170 + j100 with the bank on. With segment 1 later made 1.5 times wider (design note "Low range at tt") the high range reads 14.9% at tt in the whole sign-off run.

The shunt capacitor of the L-match also moved from two capacitors to ground to one across the pair. To ground, each side's series coil and capacitor made a series resonance near 2.6 GHz in the common mode, which put a low impedance on the even harmonics at the drains. Across the pair it carries no common-mode current and the differential impedance is unchanged (AC run of the network at cap_typ, before the retune: 199.8 + j0.4 ohm with the capacitors to ground, 199.6 + j0.2 ohm across the pair).

## The slow corners

The first cut's pending list said that the slower chain turns the switch on late at ss_cold and ss_hot. The waveforms do not show that. The figures below are from the whole sign-off run of commit 67271e6 with the extracted core (bench `high`, read again with the measurement code of this revision, which adds `drain_min_v` and `bias_cross_v`). `bias_cross_v` is the drain voltage when the gate rises through `vbias`, and `drain_min_v` is the lowest drain voltage in the quarter period before that crossing.

| Corner | vds_peak_v | drain_min_v | bias_cross_v | zvs_pct | gate_high_v | gate_overdrive_v |
|---|---|---|---|---|---|---|
| tt | 2.62 | 0.40 | 0.40 | 16.0 | 1.358 | 0.49 |
| ss_cold | 2.13 | 0.56 | 0.56 | 27.2 | 1.283 | 0.42 |
| ss_hot | 1.92 | 0.61 | 0.61 | 32.8 | 1.278 | 0.41 |
| ff_cold | 3.18 | 0.11 | 0.12 | 3.7 | 1.374 | 0.53 |

At tt and at both slow corners the drain is still falling when the gate crosses its bias, so its lowest point before turn-on is the crossing itself. At ss_hot the peak is only 2.4 times the 0.80 V supply (3.5 times at ff_cold), and the drain's excursion is about 20 ps wider than at ff_cold. The switch has the least overdrive there, its on-state drain sits near 0.2 V, and it turns off slowly, so less energy goes into the off-state ring while the larger junction and wcs capacitance slow it down. The load also moves from 170 + j100 ohm to 149 + j74 ohm at cap_wcs (design note "Output network"), which takes away part of the excess reactance that the tuning relies on. At ff_cold the ring completes early and the drain touches ground before the gate crosses. The spread is therefore in the ring, not in the chain's timing: the gate crosses its bias at nearly the same phase of the carrier at every corner once the chain delay is taken out.

A single decomposition at ss_hot on the schematic (first-cut network, drain wire load 12 fF) moved one condition of the corner at a time back to tt: typical passives took `zvs_pct` from 35.8 to 29.9%, tt transistors to 29.8%, 27 C to 32.6% and a 1.20 V rail to 30.3%. No single cause dominates.

### Attempts at the slow corners

Each row is bench `high` at ss_hot with the change named, on copies of the tree, with `signoff sim ... --corner ss_hot --samples 0`. The first four rows are on the schematic with the drain wire load estimated (12 fF, or 76 fF where marked to stand in for the drawn core) and with earlier versions of the bias and rail, the last two on the extracted core as built.

| Attempt | zvs_pct | pout_dbm | Cost |
|---|---|---|---|
| last inverters twice as strong | 34.6 | 3.08 | 2 mW more at tt |
| last inverters and NANDs 1.5 times as strong | 33.0 | 3.39 | 1.5 mW more at tt |
| switch 1.2 times wider, bank halved | 30.5 | 4.28 | peak 3.49 V at ff_cold |
| segments 2 to 4 at 104 um, bank 1 um, 76 fF drain load | 27.6 | 4.08 | peak 3.51 V at ff_cold |
| as built (extracted) | 32.8 | 4.02 | |
| as built, NAND pull-ups twice as wide (extracted) | 27.8 | 3.53 | output below the row |

Less capacitance or a stronger turn-off helps the slow corners, and each time either the peak at ff_cold passes 3.4 V or the output at ss_hot falls below +4 dBm. With the tuning centred for the peak at ff_cold (3.18 V) and the output at ss_hot (+4.02 dBm), the slow corners missed the `function` row's 20%. The row is met since the network's reactance holds over the MIM corner (design note "Switching over the corners").

## Re-centred on the extracted core

The drawn core adds about 70 fF of wiring to each drain (design note "ribe_core layout"), against the 12 fF that the schematic had estimated. The tuning was re-centred on the extracted core at tt and ff_cold with the bank and the feed coil (bench `high`, extracted core, with the 10 ohm rail and the lower replica current of an intermediate revision):

| Bank (cap_cmim side) | Feed coil | zvs_pct at tt | pout_dbm at tt | vds_peak_v at ff_cold |
|---|---|---|---|---|
| 4 um | 9.1 nH | 22.8 | 5.72 | |
| 2.5 um | 9.1 nH | 18.9 | 5.78 | 3.10 |
| 4 um | 8.6 nH | 18.3 | 5.79 | 3.09 |
| 2.5 um | 8.8 nH | 16.4 | 5.82 | 3.16 |

The core is built with the 2.5 um bank (about 10 fF) and the 8.8 nH feed coil.

### Schematic against extracted

The same circuit with `ribe_core` as its schematic has none of the core's wiring, about 70 fF less on each drain, and is tuned well short of class-E's shunt capacitance. Bench `high`, schematic runs with `signoff sim signoff/ribe.toml high --corner CORNER --samples 0 --schematic` on commit 67ed959, against the extracted figures of the whole sign-off run of the same commit:

| Corner | pout_dbm schematic / extracted | zvs_pct schematic / extracted | vds_peak_v schematic / extracted | drain_min_v schematic / extracted | pvdd_mw schematic / extracted |
|---|---|---|---|---|---|
| tt | 6.24 / 5.99 | 6.7 / 16.0 | 3.50 / 2.62 | -0.26 / 0.40 | 9.31 / 11.82 |
| ss_cold | 5.27 / 5.18 | 15.9 / 27.2 | 2.68 / 2.13 | 0.12 / 0.56 | 6.95 / 8.46 |
| ss_hot | 3.94 / 4.02 | 24.2 / 32.8 | 2.36 / 1.92 | 0.27 / 0.61 | 6.87 / 8.26 |
| ff_cold | 7.03 / 6.58 | 2.4 / 3.7 | 4.46 / 3.18 | -0.48 / 0.11 | 12.37 / 15.14 |

Without the wiring the drain rings well below ground at tt and ff_cold and peaks at 4.46 V at ff_cold, so the schematic alone would fail `vds_peak`. The extraction adds 1.4 to 2.8 mW of pre-driver power through the gate and inverter wiring. The schematic is only a check of the blocks; every row is judged on the extracted core.


## Each capacitance counted once

signoff's extraction gives every MOS `pre_layout=0`, which turns off the kit model's own estimate of overlap and fringe capacitance, since Magic's wiring capacitance already holds it. The finger merge wrote only w, l, ng and the junction terms, so every merged device fell back to the kit's default `pre_layout=1` and the core's drains and gates carried both estimates. The merge now carries every parameter that it does not sum onto the merged device, keeps fingers with different settings apart, and fails on a parameter it does not know (tests in `tests/test_merge_fingers.py`, among them a finger written with its diffusions swapped and unequal areas).

The same circuit before and after the fix, benches `high` and `low`, extracted core. "Before" is the whole sign-off run of commit 2166ac8 (the circuit of abe0016), and "after" is `signoff sim signoff/ribe.toml BENCH --corner C --samples 0` on commit d4f94f8, which changes only the merge. Both read with the measurement code of abe0016.

| Figure | tt before / after | ss_cold before / after | ss_hot before / after | ff_cold before / after |
|---|---|---|---|---|
| high.pout_dbm | 5.99 / 6.22 | 5.18 / 5.53 | 4.02 / 4.37 | 6.58 / 6.79 |
| high.eff_pct | 18.9 / 20.9 | 19.4 / 21.3 | 16.0 / 17.7 | 18.1 / 20.0 |
| high.zvs_pct | 16.0 / 8.6 | 27.2 / 19.3 | 32.8 / 25.7 | 3.7 / 0.8 |
| high.vds_peak_v | 2.62 / 2.80 | 2.13 / 2.31 | 1.92 / 2.08 | 3.18 / 3.385 |
| high.pvdd_mw | 11.82 / 10.33 | 8.46 / 7.71 | 8.26 / 7.56 | 15.14 / 13.23 |
| low.pout_dbm | -5.55 / -5.46 | -6.34 / -6.16 | -7.97 / -7.79 | -4.51 / -4.41 |
| low.eff_pct | 6.37 / 7.00 | 7.16 / 7.84 | 5.19 / 5.68 | 6.25 / 6.90 |
| low.zvs_pct | 34.3 / 27.0 | 41.8 / 35.2 | 50.5 / 44.3 | 20.0 / 12.5 |

About 1.5 mW of the drive power and a good part of the slow corners' miss came from the double count. It also took 0.2 V of margin from the ff_cold peak, which sat 15 mV under its limit. The design was then changed where the corners spread (design note "Switching over the corners").
