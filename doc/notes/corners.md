# Switching over the corners

Zero-voltage switching at the slow corners and the peak drain voltage at ff_cold used to trade against each other, because both follow the off-state ring of the drain. Three things set that ring, and the first build let all three move the wrong way at once: the load's excess reactance moved with the MIM corner, the switch turned on earlier at the slow corners, and the bias gave the weakest switch the least drive. This note gives the changes that hold each of them, and the runs that chose them.

## What moved with the corners

The first build's network carried the load's shunt capacitor across the two L-match outputs and a second capacitor across the 50 ohm load. Both sit near a resonance, so a 10% MIM corner moved the drain load from 149 + j74 ohm (cap_wcs, which the slow corners use) to 178 + j138 ohm (cap_bcs, which ff_cold uses). The slow corners lost excess reactance exactly where they needed it, and ff_cold gained it where it raised the peak.

The gate of segment 1 sat above `vbias` for 51.7% of the period at tt, 54.0% at ss_cold and 53.4% at ss_hot, against 50.5% at ff_cold. The slow corners' drains also ring more slowly, so their earlier turn-on met the drain higher up its fall.

## Changes

| Change | Before | Now | Why |
|---|---|---|---|
| Capacitor of the balun's secondary | 1.63 pF across the load | 1.217 pF in series with the load | with the cap in series the drain's reactance has a stationary point near the design value, so it stays between j100 and j109 ohm over the MIM corner |
| L-match and balun | 8 nH, 0.275 pF, 10.38 nH primary, 1.59 nH secondary, for 170 + j100 ohm | 8 nH, 0.208 pF, 13.98 nH primary, 5.02 nH secondary, for 158 + j104 ohm | resolved for a resistance that still falls at cap_wcs (more output at the slow corners) and a flat reactance |
| Feed coil | 8.8 nH | 8.5 nH | the drawn core's source bands added 12 fF to each drain |
| Last inverters of segments 2 to 4 | 14 / 28 um | 14 / 22 um | a slower rise holds their turn-on back at the slow corners |
| Last inverter of segment 1 | 16 / 36 um | 22 / 30 um | a sharper fall at ss for the low range, which runs on segment 1 alone, and a later rise for its turn-on |
| Bias | replicas fed through rppd | constant-gm core mirrored into the replicas (design note "Gate bias") | holds the switch's strength over process and temperature |

The network was solved in a numpy nodal model of the same circuit, at cap_typ and at 0.9 and 1.1 times every MIM, with the drain load at each corner as the target and the loss and the third harmonic's impedance as constraints, and then checked by the `network` bench. The L-match's 8 nH series coil was kept for the impedance it gives the third harmonic.

## Runs that chose it

Each row is bench `high` with the change named, on copies of the tree, `signoff sim signoff/ribe.toml high --corner C --samples 0`, extracted core. The first seven rows are on the layout before the source bands, with the resistor-fed bias and the old inverters, and with the feed coil at 8.8 nH. The drain load is from the nodal model (cap_wcs / typ / bcs, ohm).

| Variant | Drain load, wcs / typ / bcs | zvs_pct ss_hot | pout_dbm ss_hot | vds_peak_v ff_cold | zvs_pct tt |
|---|---|---|---|---|---|
| first build's network | 149+j74 / 170+j100 / 178+j138 | 25.7 | 4.37 | 3.385 | 8.6 |
| series secondary cap, 7.2 nH L-match, 16 nH primary | 159+j97 / 166+j101 / 177+j106 | 21.1 | 4.01 | 3.30 | 8.5 |
| series secondary cap, no series coil, 30 nH primary | 160+j109 / 164+j108 / 169+j108 | 16.6 | 3.89 | 3.16 | 5.8 |
| the same, solved for 145 + j106 ohm | 141+j106 / 145+j106 / 149+j106 | 13.7 | 3.87 | 3.43 | |
| no series coil, R falling at wcs, 29.4 nH primary | 150+j104 / 159+j105 / 172+j107 | 18.7 | 3.98 | 3.27 | 7.4 |
| 8.1 nH L-match kept, 13.6 nH primary | 148+j101 / 159+j104 / 174+j110 | 18.4 | 4.01 | 3.31 | 6.1 |
| L-match shrunk to 0.9 nH and 0.014 pF, 26.4 nH primary (reference for the drive rows) | 150+j104 / 159+j104 / 171+j107 | 18.2 | 4.01 | 3.22 | 7.0 |

A reactance that holds over the MIM corner took `zvs_pct` at ss_hot from 25.7% to 16 to 21% and the ff_cold peak from 3.39 to 3.2 to 3.3 V at once. It costs about 0.35 dB of output at ss_hot, because the first build's load lost reactance at cap_wcs and so drew more power there. A lower resistance gave no output back: solved for 145 ohm, the peak at ff_cold rose to 3.43 V and the output at ss_hot did not move.

Drive rows, on the reference network of the last row above:

| Variant | zvs_pct ss_hot | pout_dbm ss_hot | vds_peak_v ff_cold | pvdd_mw ss_hot |
|---|---|---|---|---|
| reference | 18.2 | 4.01 | 3.22 | 7.59 |
| last inverters' pull-ups 0.75 times | 15.3 | 3.87 | 3.23 | 7.19 |
| last inverters and NANDs 0.75 times | 23.5 | 3.34 | 3.15 | 6.73 |
| NANDs 0.75 times | 18.2 | 3.88 | 3.21 | 7.35 |
| pull-ups 0.75 times and the constant-gm bias | 15.1 | 4.22 | 3.23 | 8.00 |

A weaker pull-up is the one drive change that moves the turn-on and not only the level. It saves 0.4 mW, and the bias gives the output back. The last row's `pvdd_mw` was read with the measurement that adds back the local rails' discharge (about 0.26 mW there) and the rows above without it. Weaker NANDs slow both edges and only cost output.

On the layout with the source bands (12 fF more on each drain), with the pull-ups at 0.75 times and the constant-gm bias:

| Variant | zvs_pct ss_hot | pout_dbm ss_hot | vds_peak_v ff_cold | pdc_mw tt |
|---|---|---|---|---|
| the reference network, feed coil 8.8 nH | 15.8 | 4.18 | 3.12 | 20.5 |
| the same, feed coil 8.4 nH | 14.5 | 4.17 | 3.21 | 20.9 |
| segments 2 to 4 at 120 um, feed coil 8.2 nH | 15.0 | 4.42 | 3.17 | 21.6 |
| 8 nH L-match network, feed coil 8.4 nH, segment 1 inverter 22 / 36 um | 14.4 | 4.35 | 3.31 | 21.1 |
| the same with feed coil 8.5 nH (commit 0af3a63), 5 ohm rail | 14.5 | 4.36 | 3.29 | 21.0 |

We kept the 8 nH L-match, which the specification's network has, and which also takes the third harmonic at ss_hot from -23 to -30 dBc. Wider segments 2 to 4 gave 0.25 dB more at ss_hot for 0.6 mW more drive at tt, and were not taken, because the drive was to get lighter. The rail was then halved (design note "Local rail filter"), which lowered the output at ss_hot by 0.17 dB and raised `zvs_pct` there to 15.7% (commit 3324dd0). Last, segment 1's pull-up went from 36 to 30 um, which holds its turn-on back in both ranges. On a copy of commit 3324dd0 (bench `high` and `low`, extracted core) it moved `zvs_pct` at ss_hot from 15.7 to 15.0%, the low range's `zvs_pct` at tt from 20.4 to 18.6%, and the output at ss_hot from +4.17 to +4.12 dBm, with the ff_cold peak unchanged at 3.28 V.

## Per corner, before and after

"Before" is the circuit of commit abe0016 with the merge carrying `pre_layout=0` (commit d4f94f8), the first honest extraction. "After" is the circuit as built. The on-resistance is the drain voltage over the sum of the p side's four switch currents in the middle of each on-phase (the mid-time between the gate's rising and falling crossings of `vbias`), the median over the kept cycles of a `high` run with the switch currents saved. The gate share is the time that segment 1's gate spends above `vbias`. The drain load is from the `network` bench, per side, looking into the L-match coil, at the corner's cap setting.

| Corner | On-resistance, before / after (ohm) | Gate above `vbias`, before / after (%) | Drain load at f0, before / after (ohm) |
|---|---|---|---|
| tt | 9.40 / 9.20 | 51.7 / 49.5 | 169.8 + j100.3 / 158.5 + j104.2 |
| ss_cold | 9.98 / 10.13 | 54.0 / 50.4 | 148.5 + j73.7 / 148.4 + j100.5 |
| ss_hot | 16.89 / 15.29 | 53.4 / 48.8 | 148.5 + j73.7 / 148.4 + j100.5 |
| ff_cold | 6.27 / 6.36 | 50.5 / 49.2 | 178.3 + j138.0 / 172.6 + j109.4 |

The on-resistance and gate share come from a copy of bench `high` that also saves the p side's switch currents, `signoff sim ... --corner C --samples 0` on copies of commits d4f94f8 (before) and 648dad8 (after), extracted core. The drain loads are from the `network` bench on the networks of commits 4e3aae3 and 0af3a63 (the two slow corners share cap_wcs). The figures of every row at every corner are in the README, from the whole sign-off run of commit 648dad8.

The on-resistance at ss_hot fell by 9% because the constant-gm bias lifts `vbias` there, and the gate's share above `vbias` now spreads by 1.6 points over the corners instead of 3.5, with the slow corners no longer the earliest. The slow corners' `zvs_pct` went from 25.7% (ss_hot) and 19.3% (ss_cold) to 15.0% and 9.4%, and the ff_cold peak from 3.39 to 3.28 V (whole sign-off run of commit 648dad8). The output at ss_hot went from +4.37 to +4.13 dBm, short of the +4.5 dBm margin, which stays on the pending list.
