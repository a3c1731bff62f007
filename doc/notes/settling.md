# Settling after the carrier starts

Every transient starts from the DC operating point with the carrier input low, runs 400 carrier cycles and drops the first 80. A figure read over cycles 80 to 400 is only a figure if the circuit has reached its steady state by cycle 80. `high` and `low` print `settle_db`, the carrier at the load over kept cycles 80 to 120 against cycles 360 to 400, and the project rows `settled` and `settled_low` hold it at 0.1 dB at every corner.

## What failed

In the first cut the carrier at the load fell by 0.44 dB at tt and 1.29 dB at ss_hot across the kept window. `vbias` was still 95 mV (tt) and 120 mV (ss_hot) above its final value at cycle 80, so every high- and low-range figure was an average over a drifting state.

## Cause

Two things move when the carrier starts.

- The gate returns pump the bias. At idle the last inverter's output sits at ground, and once the carrier runs its average is half the rail. Each gate's average therefore steps up by about half the coupled swing, and the coupling capacitors (about 11 pF in all) push that charge through the gate returns into the bias node. In the first cut all eight returns ended on the outputs of one 8 um replica at 40 uA, with segments 2 to 4 behind a pass gate, so `vbias` rose from 0.77 V to about 1.02 V and decayed with 60 to 80 ns.
- The local rail droops. The chain's current steps from nothing to about 3 mA, and the 15 ohm, 1.23 nF rail took that step with its 18 ns time constant, so it was still 7 mV above its final value at cycle 80. At ss_hot the carrier moves by about 0.016 dB per millivolt of rail, because the switch has the least overdrive there.

## Fix

| Change | First cut | Now |
|---|---|---|
| Bias for segment 1 (`vbias`) | one 8 um replica at 40 uA for every segment | 20 um replica, about 10 uA/um at tt, one rppd feed from each local rail |
| Bias for segments 2 to 4 (`vbias_aux`) | pass gate from `vbias` | 40 um replica of its own, fed through an 8 um pmos per rail that `range` turns off |
| Bias decoupling | 2 pF on each node | 1 pF on each node |
| Gate return | 2.8 kohm, about 5.5 ns with the gate | 1.2 kohm (segment 1) and 1.6 kohm, about 2 to 3 ns |
| Local rail | 15 ohm, 1.23 nF (160 units) | 5 ohm, 3.7 nF (480 units), the same 18 ns |

Each replica now takes the returns' charge back through its own 1/gm, and the rail's droop is a third of what it was while its rejection at 30.5 MHz is unchanged. Feeding each replica from both rails keeps the two sides' rails equal. With the whole bias on `vlocal_p` the two rails differed by 4.5 mV and the second harmonic at the load rose from -70 to -50 dBc.

The two replicas draw 0.63 mA at tt, 0.34 mA at ss_hot and 1.04 mA at ff_cold in the high range (DC operating point of `ribe_bias` alone with the local rail 40 mV below the corner's supply). That puts `vbias` at 0.861, 0.857 and 0.842 V, about 0.19, 0.14 and 0.22 V above the switch threshold, against 0.09, 0.06 and 0.12 V in the first cut. The higher bias gave the slow corners about 0.4 dB more output.

## Runs that chose it

Bench `high` at ss_hot on the schematic, with the drain wire load then estimated at 12 fF (`signoff sim signoff/ribe.toml high --corner ss_hot --samples 0`, run on copies of the tree):

| Variant | settle_db | pout_dbm | h2_dbc |
|---|---|---|---|
| first cut | 1.11 | 3.55 | -73.9 |
| two replicas, 5 uA/um, pass gate removed | 0.21 | 2.92 | -54.7 |
| the same at 10 uA/um | 0.13 | 2.89 | -48.7 |
| 5 uA/um with an ideal local rail (1.5 ohm) | 0.094 | 3.44 | -73.8 |
| 10 uA/um with an ideal local rail | 0.029 | 3.44 | -67.8 |

Removing the pass gate and stiffening the replicas brought the bias within a few millivolts by cycle 80, and the last two rows show that the rail then made up the rest. The output at ss_hot before the fix read higher only because it was averaged over the pumped bias.

On the extracted core at ss_hot the choice of rail was made in the same way (`high`, ss_hot, the replicas as built): a 10 ohm, 1.85 nF rail left `settle_db` at 0.099 and the output at 3.77 dBm, a 5 ohm rail with 1.85 nF gave 0.022 dB and 4.01 dBm, and the 5 ohm, 3.7 nF rail that keeps the 18 ns filter gives 0.058 dB and 4.02 dBm.

## Later changes

The bias and the rail have since been replaced, and the rows `settled` and `settled_low` held through both changes. The replicas are now fed by a constant-gm core (design note "Gate bias"), which keeps their 1/gm low at every corner. The rail is now 10 ohm and 1.85 nF, the same 18 ns on half the area, so its droop when the carrier starts is about twice what it was (design note "Local rail filter"). The figures at every corner are in the README.
