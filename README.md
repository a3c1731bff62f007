# Ribe

Ribe is a differential class-E power amplifier for the 2.4 GHz transmitter of a wearable patch, on IHP SG13G2. It takes a 2.44 GHz CMOS-level carrier and delivers about +5 dBm into 50 ohm in its high range and about -6 dBm in its low range. Its pre-driver runs from the patch's 1.2 V logic rail, and the drain supply (0.80 to 0.90 V, or 0.30 V in the low range) comes from the patch regulator.

We use class-E with a finite DC-feed coil. Each drain has an 8.5 nH feed coil that resonates the drain capacitance near 1.4 times the carrier, so the switch's own capacitance and the drawn core's wiring supply nearly all of the shunt capacitance that class-E needs. The load is an L-match per side into a transformer balun whose secondary carries its capacitor in series with the 50 ohm load, tuned to 158 + j104 ohm at each drain. The inductive part moves the load current so that the drain is near its minimum when the switch turns on, which the switch's large gate-drain capacitance would otherwise spoil (design note "Zero-voltage switching at tt"). With the capacitor in series, that reactance holds within 9 ohm over the MIM corner, so the slow corners keep their zero-voltage switching and ff_cold its peak at the same time (design note "Switching over the corners").

```
 vdd (1.2 V) --> ribe_rail x2 --> vlocal_p, vlocal_n
                 ribe_bias (drawn) -> vbias, vbias_aux, en_main, en_aux, bank
 en, range ----> ribe_bias

 inp -50R-> ribe_predrive -------+                                                vdrain
            (drawn, 8 NANDs)     +--> ribe_core (drawn) -- drain_p, drain_n --> ribe_network --> rfout -- 50R
 inn -50R-> ribe_predrive -------+    last inverters, coupling caps,              feed coils, L-matches,
                                      gate bias R, switches, banks                transformer balun
```

## Blocks

Each block is one SPICE subcircuit in `cells/`. The top level `cells/ribe.spice` holds instances only and is included by the benches.

| Block | Ports | Contents |
|---|---|---|
| `ribe` | inp inn en range vdd vdrain rfout vss | top level |
| `ribe_rail` | vdd vlocal vss | 10 ohm rppd and 1.85 nF of cap_cmim, one per side |
| `ribe_bias` | vlocal_p vlocal_n en range vbias vbias_aux en_main en_aux bank vss | constant-gm core mirrored into two threshold replicas from both local rails, with a start-up; sleep; enable and range decode |
| `ribe_predrive` | inp inn en_seg1 en_seg234 a_p1..a_p4 a_n1..a_n4 vlocal_p vlocal_n vss | the eight NANDs of the carrier and a segment enable, the n side's four the mirror image of the p side's |
| `ribe_core` | a_p1..a_p4 a_n1..a_n4 vlocal_p vlocal_n vbias vbias_aux bank drain_p drain_n vss vss_drive | last inverters, coupling caps, gate returns, switch segments, segment 1 resistors, banks; `vss_drive` is the last inverters' ground, tied to `vss` at the top level |
| `ribe_network` | drain_p drain_n vdrain rfout vss | feed coils, L-matches, balun |

Each side has four segments of `sg13_hv_nmos` at L = 0.45 um: segment 1 is 136 um and segments 2 to 4 are 104 um each. Each segment's gate is driven through a 1.8 pF (segment 1) or 1.36 pF cap_cmim from a two-stage chain on the local rail and returned to its bias through 1.2 or 1.6 kohm of rppd, so it swings about half a volt above and below the bias. Segment 1 returns to `vbias` and segments 2 to 4 to `vbias_aux`, each from a replica of its own. A constant-gm core sets the replicas' current, so they sit about 0.2 V above the switch threshold at tt and ss_hot alike (design note "Gate bias"). Segment 1 has a 6 ohm rppd in its drain.

| `range` | Segments | Drain supply | Bank (2.5 um cap_cmim, about 10 fF a side) |
|---|---|---|---|
| 1 (high) | 1 to 4 | `vdrain_high`, 0.80 to 0.90 V | on |
| 0 (low) | 1 | `vdrain_low`, 0.30 V +/- 5% | off |

`en` puts Ribe to sleep with both supplies up. Asleep (`en` = 0) the constant-gm core and both replicas are unfed, `vbias` and `vbias_aux` are held at vss and every NAND is disabled, so the switch gates sit at vss and the switches are off with the drain supply still on. Both supplies then draw leakage alone, and the carrier may keep running at the inputs. On `en` rising the bias starts and the carrier at the load is within 0.1 dB of its level after at most 100 ns (design note "Sleep mode").

| `en` | `range` | Segments | Bias |
|---|---|---|---|
| 1 | 1 | 1 to 4 | `vbias` and `vbias_aux` |
| 1 | 0 | 1 | `vbias`, with `vbias_aux` held at vss |
| 0 | either | none | both held at vss, core unfed |

The coils are on-chip spirals outside the drawn core. The kit has no inductor model, so each is written as an inductor with the series resistance that gives Q = 12 at 2.44 GHz.

### Area

| Part | Area | Source |
|---|---|---|
| Drawn core (`ribe_core`) | 0.032 mm2 (231.11 x 138.32 um) | `signoff/ribe_core.toml` |
| Rail filters, both sides | 2.46 mm2 (480 cap_cmim plates of 71.6 um) | cell, plates only |
| Drawn bias (`ribe_bias`) | 0.010 mm2 (158.77 x 62.91 um, 9,988 um²) | `signoff/ribe_bias.toml` |
| Drawn pre-drivers (`ribe_predrive`), eight NANDs | 0.0007 mm2 (36.02 x 19.72 um, 710 um²) | `signoff/ribe_predrive.toml` |
| Coils | about 0.35 mm2 | estimate below |
| Whole amplifier | about 2.85 mm2 | sum |

The coils were sized as square spirals by the modified Wheeler formula, with 10 um wide turns on a 12 um pitch and an inner diameter half the outer one, which is a usual shape for a Q near 12 on a thick top metal. Their Q was not computed, so the figures size the footprint only. That gives outer diameters of about 258 um for the 8.5 nH feed coils (0.067 mm2 each), 253 um for the 8 nH L-match coils (0.064 mm2 each) and 304 um for the 14 nH balun primary (0.092 mm2), with the 5 nH secondary wound in the same footprint. Spacing between the coils is not counted. The rail filters are 86% of the area. Halving them (design note "Local rail filter") took the amplifier from about 5.3 to 2.85 mm2.

## Drawn blocks

Three blocks are drawn from the kit's PCells, each by a short script in `layout/` with every size a constant at its top, and each has a configuration of its own in `signoff/` with DRC, LVS and one row on the block alone. `make layout` draws all three into `build/gds`, and `make extract` extracts them with Magic (capacitance only) and merges the fingers. `signoff/ribe.toml` lists the three as its cells, so every bench simulates them extracted, while the rail filters, the output network and the top level stay schematics. A drawn block loses the estimated wire loads that its schematic carried. The routes between blocks are not drawn, so the top level keeps a 5 fF estimate on each NAND output.

| Block | Size | Area | Own row (block alone) | Design note |
|---|---|---|---|---|
| `ribe_core` | 231.11 x 138.32 um | 31,967 um² | `cdrain_off`, the switch's off drain capacitance | "ribe_core layout" |
| `ribe_bias` | 158.77 x 62.91 um | 9,988 um² | `aux_offset`, `vbias_aux` less `vbias` at rest, -10 to 35 mV | "ribe_bias layout" |
| `ribe_predrive` | 36.02 x 19.72 um | 710 um² | `seg1_skew`, the two sides' segment 1 delay difference, -1 to 1 ps | "ribe_predrive layout" |

The areas are `CELL.area_um2` from `signoff run` of each block's configuration.

`ribe_core` is drawn by `layout/ribe_core.py` from the kit's PCells, with the n side the mirror image of the p side. It measures 231.11 x 138.32 um (31,967 um²) and passes DRC and LVS in `signoff/ribe_core.toml`. The switch sources return on Metal2 and Metal3 bands tied at both ends to a ptap guard ring, the last inverters have a ground of their own (`vss_drive`) inside a second ring, and the coupling capacitors' bottom plates sit on the inverter side. The layout note gives each power path's resistance and current density against the kit's limits, and `make ron` checks the on-resistance once on a resistance-and-capacitance extraction (9.74 ohm for the whole switch at tt against 8.32 ohm on the schematic, run on the layout of commit 4e3aae3, whose switch and ground are the ones built).

`ribe_bias` puts its two threshold replicas in one 32-finger device at the switch's 2 um fingers and L = 0.45 um, interdigitated in a symmetric order with a dummy at each end, and its constant-gm pair in a common-centroid row. The mirror rows of the two local rails are one drawing and its mirror image. `ribe_predrive` holds all eight NANDs, the n side's four the mirror image of the p side's, with each rail and ground strapped on Metal1 to Metal3 for the drive current. Each layout note gives its block's current-density table against the kit's limits.

Magic's netlist has every finger as a transistor of its own, so `make extract` merges the fingers back into multi-finger devices (`layout/merge_fingers.py`). The merge keeps all of Magic's capacitance and carries every device parameter that it does not sum, `pre_layout=0` among them, so each capacitance is counted once. That netlist is simulated in every bench (design note "ribe_core layout").

![ribe_core layout](doc/ribe_core.png)

![ribe_bias layout](doc/ribe_bias.png)

![ribe_predrive layout](doc/ribe_predrive.png)

## Results

Every figure below is from the whole sign-off run that CI made on a clean clone of commit 7b74a8b (`signoff run signoff/ribe.toml`, from `.ci/run`), with `ribe_core`, `ribe_bias` and `ribe_predrive` extracted (capacitance only, fingers merged with every device parameter kept) and the rail filters and the output network as schematics. The circuit has not changed since commit 1e6e1b1, and every transistor figure below reads the same as in CI's run of that commit to the printed digit. Only the model's figures moved. signoff words the status of every row as "on the schematic", because two of the five blocks are schematics. The figures without a row are the other lines that the benches print.

| Figure | Row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| high.pout_dbm | at least +4 dBm | 6.21 | 5.03 | 4.08 | 7.21 |
| high.eff_pct | at least 15% | 19.8 | 19.0 | 15.6 | 21.1 |
| high.pae_pct |  | 18.8 | 18.1 | 14.6 | 20.2 |
| high.pin_mw |  | 0.199 | 0.157 | 0.156 | 0.239 |
| high.pdc_mw | at most 25 mW (tt) | 21.1 | 16.8 | 16.4 | 24.9 |
| high.vds_peak_v | at most 3.4 V (ff_cold) | 2.82 | 2.41 | 2.14 | 3.28 |
| high.zvs_pct | at most 20% | 5.2 | 9.8 | 15.3 | 1.5 |
| high.settle_db | at most 0.1 dB (project row) | 0.014 | 0.063 | 0.066 | 0.003 |
| high.drain_eff_pct |  | 41.2 | 35.8 | 30.9 | 46.3 |
| high.pvdd_mw |  | 10.97 | 7.88 | 8.12 | 13.53 |
| high.h2_dbc |  | -93 | -88 | -88 | -100 |
| high.h3_dbc | stretch, at most -30 dBc | *-25.5* | *-28.6* | -30.7 | *-22.2* |
| high.gate_overdrive_v |  | 0.52 | 0.46 | 0.45 | 0.54 |
| low.pout_dbm | -8 to -4 dBm | -5.52 | -6.57 | -7.76 | -4.14 |
| low.eff_pct | at least 6% | 6.47 | 6.87 | **5.18** | 7.13 |
| low.pae_pct |  | 4.77 | 5.00 | 3.33 | 5.46 |
| low.pin_mw |  | 0.074 | 0.060 | 0.060 | 0.090 |
| low.zvs_pct | at most 20% (tt, project row) | 18.8 | 20.6 | 24.9 | 13.3 |
| low.settle_db | at most 0.1 dB (project row) | 0.009 | 0.031 | 0.033 | 0.003 |
| low.pvdd_mw |  | 3.45 | 2.42 | 2.54 | 4.35 |
| pushing.sideband_dbc | at most -30 dBc | -39.1 | -34.0 | -35.5 | -43.8 |
| quiet.max_line_dbm | at most -60 dBm | -283 | -279 | -280 | -283 |
| quiet.max_drain_line_dbm | at most -60 dBm (project row) | -208 | -202 | -207 | -198 |
| quiet_low.max_line_dbm | at most -60 dBm (project row) | -296 | -289 | -296 | -292 |
| quiet_low.max_drain_line_dbm | at most -60 dBm (project row) | -192 | -321 | -218 | -322 |
| quiet.idle_ma (rail, standby, high range) |  | 0.924 | 0.447 | 0.699 | 1.161 |
| quiet.idle_drain_ma (drain supply, standby, high range) |  | 12.25 | 5.84 | 9.07 | 15.75 |
| quiet_low.idle_ma (rail, standby, low range) |  | 0.290 | 0.150 | 0.237 | 0.341 |
| quiet_low.idle_drain_ma (drain supply, standby, low range) |  | 2.97 | 1.50 | 2.37 | 3.57 |
| sleep.idd_ua | at most 1 uA (project row) | 0.035 | 0.013 | 0.055 | 0.056 |
| sleep.idrain_ua | at most 1 uA (project row) | 0.0003 | 0.0000 | 0.0003 | 0.0004 |
| sleep.leak_dbm |  | -85.8 | -83.5 | -81.6 | -89.2 |
| wake.settle_ns | at most 100 ns (project row) | 11.8 | 29.0 | 30.7 | 5.7 |
| wake_low.settle_ns | at most 100 ns (project row) | 23.3 | 14.3 | 21.3 | 17.6 |
| wake.vds_peak_v | at most 3.4 V (ff_cold, project row) | 2.84 | 2.41 | 2.16 | 3.28 |
| wake.sense_v, wake_low.sense_v | at most 0.1 V (project rows) | 0.017 | 0.018 | 0.013 | 0.022 |
| zdrain.min_real_diff_ohm | at least 0 ohm (project row) | 13.7 | 13.8 | 13.8 | 13.7 |
| zdrain.min_real_cm_ohm | at least 0 ohm (project row) | 5.54 | 5.57 | 5.57 | 5.52 |
| startup.error_mv | at most 5 mV (project row) | 0.017 | 0.000 | 0.025 | 0.013 |
| startup.vbias_op_v |  | 0.880 | 0.867 | 0.931 | 0.815 |
| model.pout_error_db (model less transistors) | -0.5 to +0.5 dB (tt) | +0.08 |  |  |  |
| model.drain_eff_pct (model) | stretch, at least 40% (tt) | *39.998* |  |  |  |
| model.sideband_dbc (model) | at most -30 dBc (tt, project row) | -39.8 |  |  |  |
| model.sideband_error_db (model less the pushing bench) | -3 to +3 dB (tt, project row) | -0.71 |  |  |  |

`sleep.idrain_ua` is a leakage of a fraction of a nanoampere and reads slightly negative at ss_cold, which is numerical. The `sense_v` row gives the larger of the two wake benches. `pin_mw` is the power that the two carrier sources deliver into `inp` and `inn`, and `pae_pct` is the output less that power over all DC power.

The mismatch row runs `high` with eight fixed-seed samples at tt. The second harmonic at the load read -62.9 to -40.5 dBc over the samples, so the stretch row `h2_mismatch` (at most -40 dBc) is met at every sample. The bias mirrors made the matched pair's figure worse (-93 dBc at tt against -114 dBc), which the samples do not show.

Bold figures miss their row, and figures in italics miss a stretch row, which gates nothing. One row misses: `eff_low` at ss_hot (5.18% against 6%). In the low range the rail's power grows faster than the output, so with the rail at 1.32 V the overall efficiency also fails 6% at tt and, at 85 C, with fast and slow devices, where it is lowest. The locked limits mark it out of reach with three attempts' records, which are files of the project under `doc/attempts`, and it stays on `signoff/pending` with its best figure. So are the margins that the design aimed at and did not reach: the output at ss_hot (+4.08 dBm against +4.5 dBm), the low range's window (-7.76 to -4.14 dBm against -7.5 to -4.5 dBm) and its efficiency (6.5%). Every other row holds at every corner. Outside CI, `make ruggedness` runs the high range at ff_cold into a detuned load: with the 0.90 V drain, four of eight phases of VSWR 2:1 put the drain above the 3.4 V stress limit (3.645 V at worst), and every phase, with the worst point between them, holds under it up to a 0.83 V drain supply (datasheet, section "Ruggedness"). That miss is on the pending list too. Two stretch rows are missed and listed there as well: the third harmonic at three corners, and the model's drain efficiency at tt, which read 43.9% only while the model lacked the switch's drain loss (design review, entry 48).

### Core alone drawn and three blocks drawn

The whole sign-off run of commit 34c342a, in which only `ribe_core` was drawn, against that of commit 1e6e1b1 with the bias and the pre-drivers drawn as well. Each cell gives core alone / three drawn. The run of 34c342a gave the same figures as that of a0d9bf7.

| Figure | Row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| high.pout_dbm | at least +4 dBm | 6.22 / 6.21 | 5.07 / 5.03 | 4.13 / 4.08 | 7.22 / 7.21 |
| high.eff_pct | at least 15% | 20.0 / 19.8 | 19.2 / 19.0 | 15.8 / 15.6 | 21.3 / 21.1 |
| high.pae_pct |  | 18.7 / 18.8 | 18.0 / 18.1 | 14.5 / 14.6 | 20.0 / 20.2 |
| high.pin_mw |  | 0.268 / 0.199 | 0.214 / 0.157 | 0.213 / 0.156 | 0.321 / 0.239 |
| high.pdc_mw | at most 25 mW (tt) | 20.9 / 21.1 | 16.7 / 16.8 | 16.4 / 16.4 | 24.7 / 24.9 |
| high.vds_peak_v | at most 3.4 V (ff_cold) | 2.82 / 2.82 | 2.42 / 2.41 | 2.16 / 2.14 | 3.28 / 3.28 |
| high.zvs_pct | at most 20% | 5.1 / 5.2 | 9.4 / 9.8 | 15.0 / 15.3 | 1.5 / 1.5 |
| high.settle_db | at most 0.1 dB (project row) | 0.014 / 0.014 | 0.063 / 0.063 | 0.065 / 0.066 | 0.003 / 0.003 |
| high.drain_eff_pct |  | 41.3 / 41.2 | 36.1 / 35.8 | 31.1 / 30.9 | 46.3 / 46.3 |
| high.pvdd_mw |  | 10.77 / 10.97 | 7.79 / 7.88 | 8.05 / 8.12 | 13.30 / 13.53 |
| high.h2_dbc |  | -93 / -93 | -88 / -88 | -88 / -88 | -99 / -100 |
| high.h3_dbc | stretch, at most -30 dBc | -25.5 / -25.5 | -28.6 / -28.6 | -30.5 / -30.7 | -22.2 / -22.2 |
| high.gate_overdrive_v |  | 0.52 / 0.52 | 0.47 / 0.46 | 0.46 / 0.45 | 0.54 / 0.54 |
| low.pout_dbm | -8 to -4 dBm | -5.50 / -5.52 | -6.53 / -6.57 | -7.72 / -7.76 | -4.14 / -4.14 |
| low.eff_pct | at least 6% | 6.57 / 6.47 | 6.97 / 6.87 | 5.26 / 5.18 | 7.24 / 7.13 |
| low.pae_pct |  | 4.10 / 4.77 | 4.31 / 5.00 | 2.62 / 3.33 | 4.90 / 5.46 |
| low.pin_mw |  | 0.106 / 0.074 | 0.085 / 0.060 | 0.085 / 0.060 | 0.125 / 0.090 |
| low.zvs_pct | at most 20% (tt, project row) | 18.7 / 18.8 | 20.4 / 20.6 | 24.9 / 24.9 | 13.3 / 13.3 |
| low.settle_db | at most 0.1 dB (project row) | 0.011 / 0.009 | 0.033 / 0.031 | 0.034 / 0.033 | 0.003 / 0.003 |
| low.pvdd_mw |  | 3.39 / 3.45 | 2.40 / 2.42 | 2.52 / 2.54 | 4.28 / 4.35 |
| pushing.sideband_dbc | at most -30 dBc | -39.2 / -39.1 | -34.0 / -34.0 | -35.5 / -35.5 | -43.6 / -43.8 |
| quiet.max_line_dbm | at most -60 dBm | -278 / -283 | -278 / -279 | -276 / -280 | -284 / -283 |
| quiet.max_drain_line_dbm | at most -60 dBm (project row) | -208 / -208 | -207 / -202 | -192 / -207 | -209 / -198 |
| quiet_low.max_line_dbm | at most -60 dBm (project row) | -288 / -296 | -285 / -289 | -290 / -296 | -292 / -292 |
| quiet_low.max_drain_line_dbm | at most -60 dBm (project row) | -203 / -192 | -321 / -321 | -205 / -218 | -216 / -322 |
| quiet.idle_ma (rail, standby, high range) |  | 0.924 / 0.924 | 0.447 / 0.447 | 0.699 / 0.699 | 1.161 / 1.161 |
| quiet.idle_drain_ma (drain supply, standby, high range) |  | 12.25 / 12.25 | 5.84 / 5.84 | 9.07 / 9.07 | 15.75 / 15.75 |
| quiet_low.idle_ma (rail, standby, low range) |  | 0.290 / 0.290 | 0.150 / 0.150 | 0.237 / 0.237 | 0.341 / 0.341 |
| quiet_low.idle_drain_ma (drain supply, standby, low range) |  | 2.97 / 2.97 | 1.50 / 1.50 | 2.37 / 2.37 | 3.57 / 3.57 |
| sleep.idd_ua | at most 1 uA (project row) | 0.032 / 0.035 | 0.011 / 0.013 | 0.052 / 0.055 | 0.056 / 0.056 |
| sleep.idrain_ua | at most 1 uA (project row) | 0.0002 / 0.0003 | -0.0001 / 0.0000 | 0.0002 / 0.0003 | 0.0003 / 0.0004 |
| sleep.leak_dbm |  | -83.4 / -85.8 | -81.1 / -83.5 | -79.3 / -81.6 | -86.7 / -89.2 |
| wake.settle_ns | at most 100 ns (project row) | 14.3 / 11.8 | 36.0 / 29.0 | 33.6 / 30.7 | 6.5 / 5.7 |
| wake_low.settle_ns | at most 100 ns (project row) | 11.9 / 23.3 | 23.3 / 14.3 | 32.4 / 21.3 | 5.3 / 17.6 |
| wake.vds_peak_v | at most 3.4 V (ff_cold, project row) | 2.84 / 2.84 | 2.42 / 2.41 | 2.17 / 2.16 | 3.29 / 3.28 |
| wake.sense_v, wake_low.sense_v | at most 0.1 V (project rows) | 0.017 / 0.017 | 0.018 / 0.018 | 0.013 / 0.013 | 0.022 / 0.022 |
| zdrain.min_real_diff_ohm | at least 0 ohm (project row) | 13.7 / 13.7 | 13.8 / 13.8 | 13.8 / 13.8 | 13.7 / 13.7 |
| zdrain.min_real_cm_ohm | at least 0 ohm (project row) | 5.54 / 5.54 | 5.57 / 5.57 | 5.57 / 5.57 | 5.52 / 5.52 |
| startup.error_mv | at most 5 mV (project row) | 0.017 / 0.017 | 0.001 / 0.000 | 0.025 / 0.025 | 0.013 / 0.013 |
| startup.vbias_op_v |  | 0.880 / 0.880 | 0.867 / 0.867 | 0.931 / 0.931 | 0.815 / 0.815 |
| model.pout_error_db (model less transistors) | -0.5 to +0.5 dB (tt) | +0.33 / +0.33 |  |  |  |
| model.drain_eff_pct (model) | stretch, at least 40% (tt) | 44.0 / 43.9 |  |  |  |
| model.sideband_dbc (model) | at most -30 dBc (tt, project row) | -39.6 / -39.4 |  |  |  |

No output moved by more than 0.06 dB and no overall efficiency by more than 0.25 points, so no row changed its status. Three moves are larger in their own terms:

- The input power fell by about a quarter in both ranges (0.268 to 0.199 mW in the high range at tt), and the power-added efficiency rose with it by 0.6 to 0.7 points in the low range. The capacitance at `inp` fell from 110.5 to 73.0 fF at tt, because the schematic's 10 fF estimate for the carrier line is gone and the extracted devices leave out the kit's own overlap and fringe estimate (`pre_layout=0`) in favour of Magic's drawn wiring (design note "ribe_predrive layout").
- The power from the 1.2 V rail rose by 0.2 mW in the high range at tt (10.77 to 10.97 mW), which is most of the 0.24 points of overall efficiency lost there. The drawn NAND outputs carry 7 to 11 fF more than the schematic's estimate, charged to the local rail at the carrier.
- The low range's wake time rose from 11.9 to 23.3 ns at tt and from 5.3 to 17.6 ns at ff_cold, and fell at the slow corners. The carrier now overshoots its final level by about 0.15 dB at tt and 0.22 dB at ff_cold after `en` rises, following `vbias`, which the start-up kick takes to 0.95 V at tt and 1.02 V at ff_cold before it settles at 0.88 and 0.81 V, and the time is read where the overshoot falls back under 0.1 dB. The run of 34c342a's waveforms was not kept, so the overshoot was not compared. Every wake stays under a third of its 100 ns row.

## Model

`ribe/model.py` solves the periodic steady state of the class-E pair from the parameters of block runs at one corner, in both ranges: the extracted core's switch tables, drain capacitance, the rest of its drain admittance and its gate coupling, the pre-drivers' gate waveforms and rail charge against the rail with the drains held and with them moving, the gates over one period of the pushing tone with the rail filters in place, and the output network as a scikit-rf three-port. The `model` bench (`ribe/model_bench.py`, decks in `benches/model/`) makes those runs through signoff, four ngspice runs at a time, writes the parameter file, and runs the `high`, `low` and `pushing` transients on the same netlists to print each model figure beside the transistors' and the error. The design note "The model" gives each term's equation, the block run it comes from and its known-answer test, and the failures met on the way.

The figures are from the model bench at tt on commit 7b74a8b (`signoff sim signoff/ribe.toml model --corner tt --samples 0 --out build/model/tt`). CI's whole sign-off run of commit 7b74a8b printed the same figures to every digit.

| Figure | Model | Transistors | Error | Row |
|---|---|---|---|---|
| Output power, high range | 6.29 dBm | 6.21 dBm | +0.08 dB | -0.5 to +0.5 dB (`model_agreement`) |
| Drain efficiency, high range | 39.998% | 41.2% | -1.2 points | model at least 40% (`drain_eff_model`, stretch, missed) |
| Overall efficiency, high range | 20.07% | 19.78% | +0.28 points | |
| Peak drain voltage | 2.85 V | 2.82 V | +0.028 V | |
| Sidebands, 50 mV at 30.5 MHz | -39.8 dBc | -39.1 dBc | -0.71 dB | model at most -30 dBc (`model_pushing`), error within 3 dB (`model_sideband`), project rows |
| Output power, low range | -5.78 dBm | -5.52 dBm | -0.26 dB | |
| Overall efficiency, low range | 6.09% | 6.47% | -0.38 points | |

`make model-checks` ran ten more points on transistors at tt on the same commit: the drain supply at 0.70 and 1.00 V, the rail at 1.08 and 1.32 V and loads of 150 and 16.7 ohm in the high range, with the pushing bench at the five of them on the corner's rail, and the low range's drain supply at 0.25, 0.30 and 0.35 V. The model's output is within +0.01 to +0.16 dB of the transistors in the high range and -0.23 to -0.32 dB in the low range, its overall efficiency within -0.44 to +0.76 points and its sidebands within -0.48 to -0.96 dB. The model's load-pull and its sweeps of the drain supply in both ranges, the rail and the frequency at tt, ss_hot and ff_cold are in the datasheet, with the checks and the errors at ss_hot and ff_cold.

## Sign-off

The project needs the `signoff` command that is installed on the development machines. It runs every bench at the four corners and the mismatch samples, holds each figure to the specification's rows, checks the DRC and LVS of the three drawn blocks, each in its own configuration, and plants the faults listed in `signoff/ribe.toml`, `signoff/ribe_core.toml` and `signoff/ribe_bias.toml`. The last line it prints is the verdict, and only `SIGNOFF PASS` is signed off. While rows are on the pending list it ends in `SIGNOFF OPEN`.

Seven planted faults are each applied to a copy of the project and must fail an item that passes without them. The figures below are from the faults checks of the whole sign-off run that CI made on a clean clone of commit 7b74a8b (three blocks extracted).

| Fault | Slip | Item it fails |
|---|---|---|
| `segment1_enable_swapped` | segment 1's NANDs take the range-gated enable, so nothing switches in the low range | `pout_low`, -71.7 to -75.2 dBm at the four corners |
| `bank_control_inverted` | the bank inverter takes `range` instead of its complement, in the bias's schematic and its layout alike, so the bank is off in the high range; the fault draws, extracts and merges the bias again | none: the peak at ff_cold reads 3.292 V against 3.276 V without it, because the bank is only 10 fF; a listed miss |
| `rail_ports_swapped` | both local rails are placed with `vdd` and `vlocal` swapped, so nothing filters the pre-driver rail | `pushing`, -22.3 dBc at ss_cold, and past -30 dBc at three of the four corners |
| `rail_ports_swapped_model` | the same slip as `rail_ports_swapped`, judged on the model | `model_pushing`, -29.1 dBc at tt (the pushing bench read -28.6 dBc in the same copy), because the model's tone run has the rail filters as the top level places them, so the tone reaches the local rails unfiltered |
| `sleep_segment1_enabled` | segment 1's NANDs keep their enable on the local rail, as before the sleep mode, so segment 1's chain runs on while Ribe sleeps | `sleep_idd`, 1679 to 2384 uA at the four corners |
| `bank_plate_unconnected` | the bank cap's top plate is drawn without its via to the drain spine | `lvs:ribe_core` |
| `bank_control_inverted_drawn` | the drawn bank inverter's gates sit on `range` while the bias's schematic keeps `range_n` | `lvs:ribe_bias` |

The release check was run once on the clean clone of commit 7b74a8b that CI had just passed, configuration by configuration (`signoff run signoff/NAME.toml --release`). At release the pending list excuses nothing.

| Configuration | Verdict | What holds the release |
|---|---|---|
| `ribe` | `SIGNOFF FAIL` (exit 1): spec 28 of 29 items, faults 4 of 5 | `eff_low` (5.18% at ss_hot against 6%): the locked limits mark it out of reach, but signoff reads each out-of-reach record as the path of a file and refuses the locked records, which are sentences, so the row reads as an error. `bank_control_inverted`: the planted fault moves the ff_cold peak from 3.276 to 3.292 V and fails no item (section "Results"). |
| `ribe_bias` | `SIGNOFF PASS` | nothing |
| `ribe_core` | `SIGNOFF PASS` | nothing |
| `ribe_predrive` | `SIGNOFF PASS` | nothing |

The project's own lines on `signoff/pending` are not rows of the specification's limits, and the release check does not judge them: the two crossings, the three margins (the output at ss_hot, the low range's window and its efficiency), the drain peak into VSWR 2:1 at ff_cold, and the two stretch rows. A release of `ribe` also waits for the two items in the table. Since that run the locked limits name `eff_low`'s three records as files of the project, and those files are now under `doc/attempts`. The release check has not been run again, so how it reads that row now is not known.

In the first fault the low range's gates only ripple, so the measurement leaves out `zvs_pct` and says why, and the output is still judged. A row that reads a figure left out fails for want of a value.

Ribe has no logic. The enable and range decode is static CMOS inside `ribe_bias`, so no logic bench, reset test or digital flow applies. The bias is a constant-gm core, a self-biased loop with a zero-current state, so the `startup` bench shows its start-up at every corner from a rail that ramps over 1 us and from one already up with the core held off by a testbench device, and its project row holds `vbias` and `vbias_aux` within 5 mV of their operating point at 1.5 us, with the start-up let go (0.025 mV worst in the whole sign-off run of commit 1e6e1b1). The benches `wake` and `wake_low` start the bias from sleep, where the core sits at zero current, with the carrier running in each range, and their rows hold the start-up's `sense` node low at the end of the run. Stability is shown by the `quiet` and `quiet_low` benches, which run with the bias live. With the carrier off and both switches sitting at the bias with gain, it starts from the DC operating point, kicks one drain with 10 fC before the kept window and reads the largest line at the load and at both drains. The drains are read as well as the load because the balun cancels a common-mode oscillation of the two sides. The measurement refuses a `quiet` run whose supply currents still move across the kept window.

## Use

```
make sim        # high range at tt with the extracted core, prints its figures
make check      # unit tests, then the whole sign-off of every configuration
make layout     # build/gds/CELL.gds of the three drawn blocks
make extract    # their merged extracted netlists in build/extracted/
make crossings  # the crossings outside CI (make -k -j2 crossings to get every run)
make modes      # range changes and sleep with the carrier running or stopped at the four corners: doc/modes.csv (make -j2 modes)
make ron        # the switch's on-resistance on a resistance-and-capacitance extraction, against the schematic
make model      # the model bench at tt, ss_hot and ff_cold into build/model/CORNER
make loadpull   # the model's load-pull at those corners: doc/loadpull.csv and .png
make sweep      # the model against drain supply (both ranges), rail and frequency: doc/sweep_*.csv and .png
make model-checks  # ten points of the sweeps on transistors (high, pushing and low benches): doc/model_checks.csv
make plots      # the datasheet's waveform, spectrum and pushing plots from runs at tt
make ruggedness # the high range at ff_cold into VSWR 2:1 at eight phases, 3:1 at the worst two and lower drain supplies, with the model: doc/ruggedness.csv and .png (make -j7 ruggedness, about 40 minutes)
```

The Python packages (`requirements.txt`) go into a virtual environment of the project's own, `.venv`, which `make deps` creates with the system's `python3 -m venv`, and every bench's post step runs `.venv/bin/python3`. Every make target that needs them depends on `deps`. `.ci/run` installs make, patch and Debian's python3-venv with apt where they are missing, checks for ngspice, signoff, KLayout, Magic and Netgen, and runs `make deps` and `make check`. With a PATH of the system's directories alone and an empty HOME, where Debian's own `python3` refuses `pip install` (PEP 668), `make deps` and `make test` passed on a clean clone of commit 3324dd0 (169 tests). `.ci/run` on a clean clone of commit 7b74a8b with a copy of shared beside it and an empty HOME took 42 minutes on 8 cores, with the model bench at three corners, its sweeps and its transistor checks running beside it (the sign-off's spec check 1179 s and its faults check 858 s), passed 307 tests, ended `SIGNOFF OPEN` for `ribe` and `SIGNOFF PASS` for `ribe_bias`, `ribe_core` and `ribe_predrive`, and exited 0. The tables quote that run. The benches `network`, `input` and `headroom` have no row, so the sign-off does not run them, and they are run by hand (datasheet, bias note).

`make model` runs the model bench at tt, ss_hot and ff_cold, each with its block runs and three transistor transients, about 14 minutes for the three corners run side by side on a clean clone of commit 7b74a8b, with CI's whole run on the same machine at the same time. `make loadpull sweep` then rewrote the model's CSVs and PNGs under `doc/` in about 5 minutes there, and no point of either failed. `make model-checks` runs 15 transistor runs at ten points, about 10 minutes with `CHECK_JOBS=6` there. `make ruggedness` runs 19 whole-circuit runs at ff_cold into mismatched loads and the model bench, about 24 minutes at `-j2` on commit e15f5a9, and writes `doc/ruggedness.csv` and `doc/ruggedness.png`. `make modes` runs the five mode changes at the four corners (20 whole-circuit runs of 250 to 350 ns, about 15 minutes at `-j6` on commit d16a1b9) and writes `doc/modes.csv`. The measurement code and the model are the package `ribe/` (`spectrum.py`, `measure.py`, `modes.py`, `model.py`, `model_bench.py` and `sweeps.py`), and their tests are in `tests/`.

## Documents

The [datasheet](doc/datasheet.md) gives the pins, operating conditions, characteristics over the corners, curves and application notes. The design review table ("Design review") lists the cases found in the plan and the run that covers each. The design notes under `doc/notes` hold the block designs and every failure met on the way, with its cause and fix.
