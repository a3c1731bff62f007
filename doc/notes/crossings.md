# Corner crossings

The four corners of the sign-off move process, rail, temperature and passives together, so a slow switch always meets slow passives at the low rail and a fast switch meets fast passives at the high rail. The crossings break those pairings apart. We ran the shortest benches of the whole circuit (`high` and `low`) at four crossing corners, and the quiet bench in the low range at three of the locked corners, since CI runs `quiet` in the high range only.

| Corner | Process | Rail | Temperature | Drains, high / low | res, cap, hbt |
|---|---|---|---|---|---|
| ff_hot_lowrail | ff | 1.08 V | 85 C | 0.80 / 0.285 V | bcs |
| ss_cold_bcs | ss | 1.08 V | -20 C | 0.80 / 0.285 V | bcs |
| ss_hot_bcs | ss | 1.08 V | 85 C | 0.80 / 0.285 V | bcs |
| ff_cold_wcs | ff | 1.32 V | -20 C | 0.90 / 0.315 V | wcs |

The corners live in `crossings/ribe_crossings.toml`, which includes `signoff/ribe.toml` and so judges every row of the sign-off. It sits outside `signoff/`, so CI does not run it. `quiet_low` is `quiet` with the range pin low and the drain at `vdrain_low`. Both decks include `benches/quiet_body.inc` and differ only in those two sources and the name of the data file. The runs below were made while `quiet_low` was a bench of the crossings alone. It now runs at the four corners of the sign-off with rows of its own, and the range change `range_up` has become a case of `make modes` (datasheet section "Range pin and the two drain levels").

## Running

`make -k -j2 crossings` runs `signoff sim crossings/ribe_crossings.toml BENCH --corner CORNER --samples 0` once for each case, into `build/crossings/BENCH_CORNER`. signoff exits non-zero when a run misses a binding row, rows judged at tt alone included, so the target fails until every crossing holds. Use `-k` to get every run regardless. A run takes about two minutes. In the run below six of the eleven cases exited non-zero (high at ss_hot_bcs and ff_cold_wcs, and low at all four crossings).

## Results

Every figure below is from `make -k -j2 crossings` at commit 648dad8, on the extracted `ribe_core` with the other blocks as schematics. Bold figures miss a row that holds at every corner. Italic figures are beyond the limit of a row that is judged at tt alone, or of a stretch row, so they miss nothing.

| Figure | Row | Limit | ff_hot_lowrail | ss_cold_bcs | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|
| high.pout_dbm | pout_high | at least 4 dBm | 4.87 | 5.01 | 4.06 | 7.46 |
| high.eff_pct | eff_high | at least 15% | 16.71 | 19.28 | 15.76 | 22.21 |
| high.vds_peak_v | vds_peak (ff_cold only) | at most 3.4 V | 2.38 | 2.44 | 2.17 | 3.27 |
| high.zvs_pct | function | at most 20% | 11.2 | 9.1 | 14.0 | 1.1 |
| high.settle_db | settled | at most 0.1 dB | 0.005 | 0.022 | 0.022 | 0.011 |
| high.h3_dbc | h3 (stretch) | at most -30 dBc | *-25.7* | *-26.0* | *-28.0* | *-25.3* |
| high.pdc_mw | supply_power (tt only) | at most 25 mW | 18.4 | 16.4 | 16.2 | *25.1* |
| low.pout_dbm | pout_low | -8 to -4 dBm | -6.54 | -6.34 | -7.50 | -4.18 |
| low.eff_pct | eff_low | at least 6% | **5.86** | 7.16 | **5.43** | 7.32 |
| low.zvs_pct | function_low (tt only) | at most 20% | *20.1* | 18.3 | *22.2* | 13.8 |
| low.settle_db | settled_low | at most 0.1 dB | 0.005 | 0.011 | 0.010 | 0.009 |
| **quiet_low at** | | | **tt** | **ss_hot** | **ff_cold** | |
| quiet_low.max_line_dbm | quiet | at most -60 dBm | -281.8 | -281.3 | -286.8 | |
| quiet_low.max_drain_line_dbm | quiet_drains | at most -60 dBm | -223.6 | -223.4 | -321.5 | |
| quiet_low.idle_vdd_mw | none | | 0.348 | 0.256 | 0.451 | |
| quiet_low.idle_drain_mw | none | | 0.890 | 0.675 | 1.124 | |
| **range_up at** | | | **tt** | **ss_cold** | | |
| range_up.vbias_drop_mv | none | | 9.6 | 11.8 | | |
| range_up.sense_highest_v | none | | 0.019 | 0.021 | | |

The high range now meets every row at every crossing. The network change of the design note "Switching over the corners" took ss_hot_bcs from +3.32 dBm, 13.9% and 21.3% (the run at commit 67271e6) to +4.06 dBm, 15.8% and 14.0%, because the drain's reactance no longer grows at cap_bcs. The low range's window now holds at every crossing (-7.50 dBm at ss_hot_bcs and -4.18 dBm at ff_cold_wcs, against -8.42 and -3.75 dBm before). Its efficiency still misses at ff_hot_lowrail (5.86%) and ss_hot_bcs (5.43%), for the cause of `eff_low` at ss_hot (design note "Low range at tt"), and both stand on the pending list. `range_up` is bench `high` with the range pin rising at 40 ns while the carrier runs. `vbias` dips by about 10 mV and the bias core's start-up stays released (`sense` near 0.02 V), which is the check of the fault that the third design review found in the first cut of the constant-gm bias.

The crossings run no mismatch samples, so `h2_dbc` here is the perfectly matched pair and says nothing about the `h2_mismatch` row.

## Misses at commit 67271e6

The sections from here to "What is done with the misses" describe the run at commit 67271e6, before the corner rework, and are kept because they found the cause. The passives decided most of those cases. The L-match shunt capacitor and the balun's secondary capacitor are cap_cmim, which is 10% low at bcs and 10% high at wcs, and the design note "Output network" gives the drain load as 178 + j138 ohm at bcs, 170 + j100 ohm at typical and 149 + j74 ohm at wcs, for about the same network loss. A higher drain load draws less power from the same drain supply. To see this in the waveforms we took the ratio of the carrier at `rfout` to the differential drain fundamental with a scratch script, which is not kept. It is 0.26 at every bcs corner, 0.29 at tt and 0.32 at every wcs corner, whatever the process. The comparisons with the locked corners below use the whole sign-off run (`signoff run signoff/ribe.toml`) of the same commit. In every run the carrier envelope at `rfout` overshoots over the first cycles, is within 1.1% of its final value by cycle 50 and within 0.4% by cycle 80, and then stays flat, so no miss comes from settling or from a slow start.

**high at ss_hot_bcs** (pout_high, eff_high, function). The drain rests at 0.12 to 0.20 V through the on half, and the gate crosses its midpoint with the drain still at 0.45 V on its falling edge, 22% of its 2.07 V peak. Against ss_hot (4.02 dBm, 16.0%, 32.8%) the drain swings further (1.79 V against 1.57 V differential) but draws less power (6.86 mW against 7.47 mW), so the slow, hot switch that ss_hot just carries falls short once the bcs load is higher.

**low at ff_hot_lowrail** (eff_low). The switch switches cleanly, with the gate from 0.34 to 1.25 V and the drain down to 0.06 V, and the output of -7.24 dBm is in range. The efficiency misses because the bcs load gives the 0.285 V drain supply little power to work with (0.66 mW drawn) while the pre-driver still takes 2.97 mW of the 3.63 mW total.

**low at ss_hot_bcs** (pout_low, eff_low). Segment 1 alone pulls the drain only to 0.08 to 0.14 V through the on half, and the drain peaks at 0.60 V. ss_hot already reads -7.97 dBm and 5.19% (eff_low is pending there), and the bcs load takes the output a further 0.5 dB down, under -8 dBm.

**low at ff_cold_wcs** (pout_low, too much power). The fast switch pulls the drain to 0.05 V and the drain peaks at 0.82 V from the 0.315 V supply. The wcs load is lower than the bcs one of ff_cold, so the output rises from -4.51 dBm at ff_cold to -3.75 dBm.

Three more figures are beyond the limits of rows that are not judged at the crossings. `low.zvs_pct` reads 29.6% to 38.8% at all four crossings, and the drain has a shoulder at about 0.2 V on its falling edge on which the gate crosses its midpoint. The same bench reads 34.3% at tt in the sign-off run. `high.pdc_mw` reads 26.7 mW at ff_cold_wcs, where the 1.32 V rail and the wcs load both raise the power, and 25.1 mW at ff_cold. The h3 stretch row is missed at every crossing, as it is at tt (-27.0 dBc).

## Quiet in the low range

With the range pin low and the drains at `vdrain_low`, the kicked drain rings down well before the kept window at tt, ss_hot and ff_cold. The largest lines at the load and at the drains are more than 160 dB under the -60 dBm limits, so the low range shows no parasitic oscillation.

## Attempts on the low-range window

The low-range output spans -8.42 dBm (ss_hot_bcs) to -3.75 dBm (ff_cold_wcs) over the crossings, 4.67 dB against the 4 dB window, so no setting that moves every corner together can bring both ends inside. Segment 1's series resistor is such a setting, and we tried it three times to see how far it moves them. Each attempt changed the resistor's width in a scratch copy, in both the schematic and the merged extracted netlist (its wiring was left as drawn for 6 ohm), and ran `signoff sim crossings/ribe_crossings.toml low --corner CORNER --samples 0` at two locked corners and the two crossings. Bold figures miss a row.

| Resistor | ss_hot | ff_cold | ss_hot_bcs | ff_cold_wcs | eff_low at ff_cold |
|---|---|---|---|---|---|
| 5 ohm (w = 38.4 um) | -7.89 | -4.42 | **-8.35** | **-3.63** | 6.37% |
| 6 ohm (as built) | -7.97 | -4.51 | **-8.42** | **-3.75** | 6.25% |
| 7 ohm (w = 27.4 um) | **-8.04** | -4.60 | **-8.49** | **-3.86** | 6.12% |
| 8.5 ohm (w = 22.6 um) | **-8.15** | -4.73 | **-8.59** | -4.03 | **5.95%** |

The resistor moves all four corners by about 0.1 dB per ohm. It brings ff_cold_wcs inside at 8.5 ohm, but by then ss_hot has left the window and the efficiency at ff_cold has dropped under 6%, both locked rows that hold today. The low-range window at the crossings needs a smaller spread rather than another centre, which means a low-range path whose output follows the switch corner less, and that is a new design of segment 1 and its network rather than a retune.

The low-range efficiency misses at ff_hot_lowrail (5.19%) and ss_hot_bcs (4.60%) share their cause with the `eff_low` row at ss_hot: the pre-driver takes most of the power. The attempts on that row are in the design note "Low range at tt" (section "Efficiency at ss_hot").

## The high range at ss_hot_bcs on the model

The model bench also runs at the crossings (`signoff sim crossings/ribe_crossings.toml model --corner ss_hot_bcs --samples 0`). There it reads +3.85 dBm and 16.5% against +3.32 dBm and 13.9% on the transistors, so its error (+0.53 dB) is a little over the 0.5 dB it holds at tt. We used it as a quick load-pull at that corner. The best load within a reflection of 0.3 at the output (0.3 at 270 to 300 degrees, which takes the drain load from 35 + j85 ohm to about 45 + j72 ohm with the feed coil in parallel) raises the model's output by 0.66 dB and its efficiency by 1.6 to 2.4 points. Taking off the model's error at this corner, that would leave the transistors at about +4.0 dBm, with no margin. No network with that load was drawn or run on transistors. Its lower drain load would also raise the low range's output, which is 0.5 dB from its limit at ff_cold, and the model does not cover the low range. The earlier attempts at the slow corners are in the design note "Zero-voltage switching at tt" (section "Attempts at the slow corners").

## What is done with the misses

The common cause that the run at commit 67271e6 found, the network's dependence on the MIM corner, is mended: the balun's secondary capacitor sits in series with the load, so the drain's reactance holds within 9 ohm over the cap corner while its resistance still falls at cap_wcs (design note "Switching over the corners"). That closed the high range at ss_hot_bcs and the low range's window at ss_hot_bcs and ff_cold_wcs, and `crossing_ff_cold_wcs` came off the pending list. The two efficiency misses of the low range remain on `signoff/pending` (`crossing_ff_hot_lowrail`, `crossing_ss_hot_bcs`) with the figures above. In the low range the rail's power grows faster than the output, so with the rail at 1.32 V the overall efficiency also fails 6% at tt and, at 85 C, with fast and slow devices, where it is lowest.
