# ribe_predrive layout

`ribe_predrive` holds all eight NANDs of the drive chain: the p side's four on `vlocal_p`, driven by `inp`, and the n side's four on `vlocal_n`, driven by `inn`. Segment 1's two NANDs take `en_seg1` and the other six take `en_seg234`, and the top level ties these to `en_main` and `en_aux`. A drawn block cannot carry the old `scale` parameter, so the two NAND sizes are two small subcircuits of the cell's own file, and signoff's LVS reads them from there.

`layout/ribe_predrive.py` draws the block from the kit's SG13_dev PCells and writes `build/gds/ribe_predrive.gds` (`make layout`). As in `layout/ribe_core.py`, every size is a constant at the top, positions follow from the PCells' boxes, and the script stops when a PCell draws another w, l or ng than it was asked for.

## Ports

| Port | Use |
|---|---|
| `inp`, `inn` | carrier of the p and n side, one Metal2 bus a side across the four carrier gates |
| `en_seg1` | enable of segment 1's two NANDs |
| `en_seg234` | enable of the six NANDs of segments 2 to 4 |
| `a_p1` to `a_p4`, `a_n1` to `a_n4` | NAND outputs to the core's last inverters, on the Metal3 output band |
| `vlocal_p`, `vlocal_n` | each side's local rail, which is also its NWell |
| `vss` | ground and the substrate tap of both sides |

## Floorplan

One side is drawn in the cell `ribe_predrive_side`. The n side is placed as drawn at x > 0, and the p side is its mirror image about x = 0, as in the core. The two vss rails and the two enable buses run to the centre line and meet there, so the top cell adds only the labels. The NANDs are numbered from the centre out.

Each NAND is two columns. The carrier column holds the pull-up `xp1` over the stack's upper device `xn1`, and the enable column holds `xp2` over `xn2`. A poly plate joins each column's two gates between the rows, and a contact column with a Metal1 cover runs along it. The three buses cross the covers on Metal2 and drop a Via1 only onto the cover that they drive.

Positions on the n side in the top cell's um:

| Block | x | y |
|---|---|---|
| NAND 1, carrier and enable columns (2 x 1.32 um actives, 0.6 um apart) | 1.50 to 4.74 | -4.50 to 9.75 |
| NAND 2 | 5.54 to 8.78 | -3.51 to 8.27 |
| NAND 3 | 9.58 to 12.82 | -3.51 to 8.27 |
| NAND 4 | 13.62 to 16.86 | -3.51 to 8.27 |
| vss rail, ptap under Metal1 to Metal3, 2 um | 0 to 17.46 | -7.10 to -5.10 |
| nmos row, tops aligned | | -4.50 to 0 |
| Buses between the rows, Metal2, 0.5 um: `inn`, `en_seg1`, `en_seg234` (bottom up) | 0 to 16.9 | 0.40 to 2.60 |
| pmos row, bottoms aligned | | 3.00 to 9.75 |
| vlocal rail, ntap under Metal1 to Metal3, 2 um, `vlocal_n` label at its middle | 1.20 to 17.46 | 10.35 to 12.35 |
| NWell over the pmos row and the rail | 0.89 to 17.70 | 2.69 to 12.59 |

Inside a NAND the nets run as follows:

- `out`: the three drain strips carry Via1 and Metal2, the two pmos drains also Metal3. A Metal3 band across the foot of the pmos row joins the two pmos drains, and a 0.6 um Metal3 riser over the carrier column comes down over the buses to the nmos drain. The output label sits on the band.
- `mid`: the carrier nmos's two outer strips have Metal2 along the device and reach a 1 um Metal3 band at the foot of the nmos row, which joins the enable nmos's middle strip. That strip carries the whole stack current, so it has Metal2 and Metal3 along the device.
- `vss`: the enable nmos's two outer strips run down into the vss rail.
- `vlocal`: all four pmos outer strips run up into the vlocal rail.

Every source strip is widened to 0.29 um for one Via1 column and has Metal2 on top from the device into its rail. Only `vss` taps the substrate. The block has one ground, so the core's split between `vss` and `vss_drive` is not needed here.

## Power paths

Resistances are from the drawn widths and the kit's typical sheet resistances, and limits are the kit's maximum current densities, both as cited in the design note "ribe_core layout" (Metal1 0.110 ohm per square and 1 mA/um, Metal2 and Metal3 0.088 ohm per square and 2 mA/um). The RMS current is held to the DC limit. Where layers run in parallel the current is shared in proportion to their sheet conductance, and the density given is that of the layer nearest its limit.

The currents come from one `high` run at tt with the core and the pre-drivers extracted (commit 7ff6388), in a scratch copy of the top level with zero-volt sources in the block's `vlocal_p`, `vlocal_n` and `vss` lines and a copy of `benches/high.sp` that also saves the `ids` of four NAND devices (`signoff sim ... --corner tt --samples 0`). They are taken over cycles 80 to 400. Their DC values over cycles 80 to 120 and 360 to 400 agree within 0.4%. One side's rail draws 0.954 mA DC, 1.88 mA RMS and 5.9 mA peak. Segment 1's pull-up carries 0.651 mA RMS and its stack 0.638 mA RMS, and a NAND of segments 2 to 4 carries 0.495 and 0.482 mA RMS. The four NANDs of a side switch together, so a side's ground current is taken as the sum of its four stacks' RMS currents (2.08 mA), which is an upper bound.

| Path | Drawn | R | Current, RMS | Density, RMS | Limit |
|---|---|---|---|---|---|
| Source strip, segment 1 (either device) | Metal1 and Metal2, 0.29 um, two strips a device | | 0.33 mA a strip | 0.50 mA/um (Metal1) | 1 mA/um |
| Source strip, segments 2 to 4 | the same | | 0.25 mA a strip | 0.38 mA/um (Metal1) | 1 mA/um |
| Stack middle strip (`mid`), segment 1 | Metal1 to Metal3, 0.29 um | | 0.64 mA | 0.63 mA/um (Metal1) | 1 mA/um |
| Carrier pull-up drain strip, segment 1 | Metal1 to Metal3, 0.29 um | | 0.65 mA | 0.64 mA/um (Metal1) | 1 mA/um |
| Carrier nmos drain strip below its pad, segment 1 | Metal1, 0.29 um, 1.45 um of the 4.5 um finger | | about 0.21 mA (the share of the finger below the pad) | 0.71 mA/um | 1 mA/um |
| Output riser | Metal3, 0.6 um | | 0.64 mA | 1.06 mA/um | 2 mA/um |
| mid band | Metal3, 1.0 um | | 0.64 mA | 0.64 mA/um | 2 mA/um |
| vlocal rail | Metal1 to Metal3, 2 um, 16.3 um, label at the middle | 0.13 ohm from the label to either end | 1.15 mA (NANDs 1 and 2) | 0.21 mA/um (Metal2) | 2 mA/um |
| vss rail | Metal1 to Metal3, 2 um, 17.5 um from the centre label | 0.27 ohm end to end | 2.08 mA at the centre | 0.37 mA/um (Metal2), 0.30 mA/um (Metal1) | 2 and 1 mA/um |

The Via1 columns are not a limit here. A segment 1 source strip has 9 (nmos) or 14 (pmos) cuts for its 0.33 mA, against 0.4 mA per cut.

## Size

36.02 x 19.72 um, 710 um² (signoff's figure ribe_predrive.area_um2 = 710.31, commit 7ff6388). The two rails and the 3 um bus channel between the rows take about half of the height.

## Extracted netlist

Magic writes every finger as a transistor of its own (64 in the block), and `make extract` merges them with `layout/merge_fingers.py` into `build/extracted/ribe_predrive_merged.spice`, which `signoff/ribe.toml` names as the block's `extracted` netlist. The 32 merged devices have exactly the schematic's widths, finger counts and junction areas. Magic puts 168 fF of wiring capacitance in the block (ribe_predrive.wiring_fF). The nodes that the chain sees:

| Net | Wiring capacitance (fF) |
|---|---|
| `a_p1`, `a_n1` | 15.8 |
| `a_p2` to `a_p4` and `a_n2` to `a_n4` | 12.4 |
| `inp`, `inn` | 8.3 |
| `en_seg1` | 5.6 |
| `en_seg234` | 14.8 |
| `mid` of segment 1 | 8.6 |

About 5.6 fF of each output's figure is to `vlocal` and most of the rest to `vss`, from the Metal2 source strips that run 0.22 um from the drain strips along the whole device. The top level keeps the 5 fF `xwa_*` loads as the estimate of the route from each output to its last inverter, which no top level draws yet, and the 10 fF `xwi_*` loads on the carrier inputs are gone, because that wiring is now inside the block.

## Sign-off

`signoff run signoff/ribe_predrive.toml` ends with SIGNOFF PASS at commit 7ff6388:

- drc: no violation (antenna and density rules are not run).
- lvs: the layout matches the schematic with its two NAND subcircuits.
- spec, seg1_skew: the delay from `inp` to `a_p1` less that from `inn` to `a_n1` on the output's falling edge, into the core's segment 1 last inverter and the 5 fF route estimate (`benches/predrive_skew.sp`), is 0 ps at tt, ss_hot and ff_cold, limits -1 to 1 ps. The mirrored drawing gives both sides the same netlist, so any skew would mean the two sides are no longer mirror images. The same bench prints segment 1's delays, 41.9 ps falling and 38.6 ps rising at tt (58.98 and 54.74 ps at ss_hot, 32.60 and 28.33 ps at ff_cold). The schematic gives 39.7 and 36.3 ps at tt (`--schematic`).

## Whole-circuit runs

Each run is `signoff sim signoff/ribe.toml BENCH --corner CORNER --samples 0 --out build/predrive/runs2/BENCH_CORNER`, with the core and the pre-drivers extracted, at commit 7ff6388. The first drawing (commit c30b08f, before the Metal2 source strips) was run the same way. The reference is the whole CI run of commit a0d9bf7, in which only the core was drawn.

| Figure | a0d9bf7 | First drawing | Now |
|---|---|---|---|
| high.pout_dbm, tt | 6.22 | 6.218 | 6.207 |
| high.eff_pct, tt | 20.0 | 19.98 | 19.78 |
| high.pvdd_mw, tt | 10.77 | 10.82 | 10.98 |
| high.pin_mw, tt | 0.268 | 0.198 | 0.199 |
| high.pout_dbm, ss_hot | 4.13 | 4.114 | 4.076 |
| high.eff_pct, ss_hot | 15.8 | 15.77 | 15.59 |
| low.pout_dbm, tt | -5.50 | -5.507 | -5.516 |
| low.eff_pct, tt | 6.57 | 6.55 | 6.47 |
| input.cin_low_ff, tt | 110.5 | 72.6 | 73.0 |
| sleep.idd_ua, tt | 0.032 | 0.033 | 0.035 (see below) |

The last `sleep` figure is from the merged tree with the bias drawn as well (commit 876ca4c, `signoff sim signoff/ribe.toml sleep --corner tt --samples 0`), because no `sleep` run was finished at 7ff6388. No output moved by more than 0.06 dB and no efficiency by more than 0.22 points. The efficiency at tt follows the rail power, which rose by 0.2 mW, and most of that is the outputs' drawn wiring. Eight outputs with about 7 to 11 fF more than the schematic's 5 fF estimate, charged to 1.15 V at 2.44 GHz, draw about 0.2 mW. One cycle of the `high` run at tt (cycle 390) shows `a_p1` swinging from -0.05 to 1.15 V, `g_p1` from 0.32 to 1.39 V and `drain_p` from 0.08 to 2.81 V, the same over cycle 120. The gate crosses its mid-level about 80 ps into the cycle with the drain at 0.14 V.

The input power fell by a quarter because the capacitance at `inp` fell from 110.5 to 73.0 fF. `input` with `--schematic` reads 100.4 fF, which is the earlier figure less the 10 fF `xwi_p` estimate. The remaining 35.7 fF is the kit's `pre_layout=1` estimate of overlap and fringe capacitance on the schematic's four carrier gates (75 um of gate), which the extracted devices leave out (`pre_layout=0`) in favour of Magic's 8.3 fF of drawn wiring.

The two planted faults were run on patched copies of the project in a scratch folder. `sleep_segment1_enabled` ties `en_seg1` to `vlocal_p` and gives `sleep.idd_ua` = 2005.6 uA at tt (row `sleep_idd`, at most 1 uA), on the first drawing's extraction. `segment1_enable_swapped` gives segment 1 the range-gated enable and reads LOW_FAULT at tt (row `pout_low`).

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| drc: pSD.b at 8 places between the two pmos of a NAND | each pmos PCell draws its own pSD 0.18 um beyond its active, which leaves 0.24 um between the two columns, under the 0.31 um rule | one pSD over both pmos of each NAND |
| spec: "the measure ... found nothing" in the skew bench | the deck took `vdd / 2` in its control section, where the deck's parameters are not vectors | half the supply is taken from the saved supply node |
| current density (own check): 1.08 mA/um RMS in a segment 1 source strip of Metal1 alone, and about 1.6 mA/um in the stack's middle strip above its 1 um pad, against 1 mA/um | the first drawing ran the sources on the PCell's Metal1 only and joined `mid` on Metal2 at the foot of the nmos row | Metal2 over every source strip, `mid` on Metal3, and the middle strip on Metal1 to Metal3 along the device; this raised the outputs' wiring from 9.3 to 15.8 fF (`a_p1`), segment 1's falling delay at tt from 40.2 to 41.9 ps and the rail power in `high` at tt by 0.16 mW |

## Not done

The route from each NAND output to its last inverter and from the rails to the rail filters is not drawn, so the block's position against the core is open. Only tt, ss_hot and ff_cold were run on the block, and the whole circuit only in the runs above. No resistance extraction of the block was made, so the resistances in the power table are hand figures.
