# ribe_core layout

`layout/ribe_core.py` draws the core from the kit's SG13_dev PCells and writes `build/gds/ribe_core.gds` (`make layout`, about 4 s). `doc/plot_layout.py` draws `doc/ribe_core.png` from that GDS and prints the size (`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/plot_layout.py`). Every device size is a constant at the top of the script; all positions follow from those constants and the PCells' boxes. The script stops with an error when a PCell draws another w, l or ng than it was asked for.

## Floorplan

One side is drawn in the cell `ribe_core_side`. The n side is placed as drawn at x > 0, and the p side is its mirror image about the centre line x = 0, so the segment order, drain spine, gate lines and bank wiring are identical on both sides. The top cell adds only the bus pieces across the centre and the labels.

Positions on the n side, in the top cell's um, as first drawn with 92 um segments 2 to 4, 28.3 um coupling caps and a 7 um bank (the p side is the same at -x). The present sizes move the blocks by a few um:

| Block | x | y |
|---|---|---|
| Drain spine, TopMetal2, 4 um wide, drain_n label at its top | 3 to 7 | -2.4 to 31.7 |
| Bank cap, 7 x 7 um (Metal5 plate); top plate up to the spine by TopVia2 | 3.0 to 11.2 | -3.3 to 4.9 |
| Switch rows, bottom up: bank switch, segment 4, 3, 2, 1; a ptap row under each | 11.8 to 71.4 | -1.2 to 20.0 |
| Segment 1 series rppd, 16 x 0.5 um, above segment 1 | 14.5 to 30.9 | 20.7 to 22.4 |
| Bank bleed rppd, 0.5 x 40 um, lying along x under the bank row | 4.0 to 45.2 | -5.2 to -4.3 |
| Coupling cap 1 (inner, top), 34.7 um | 3.0 to 38.9 | -43.8 to -7.9 |
| Coupling cap 2 (outer, top), 28.3 um | 40.1 to 69.6 | -37.4 to -7.9 |
| Coupling cap 3 (outer, bottom), 28.3 um | 40.1 to 69.6 | -74.5 to -45.0 |
| Coupling cap 4 (inner, bottom), 28.3 um | 3.0 to 32.5 | -74.5 to -45.0 |
| Gate channel: bank line, then one column for each gate line; Metal4 from the rows down to its cap | 72.4 to 85.8 | -76.1 to 27.5 |
| Gate returns (rppd), one in each gate column | 74.8 to 85.8 | -17.3 to -5.5 |
| Last inverters 1 to 4, output stack on their inner side, vss and vlocal straps outside | 89.6 to 105.5 | -79.4 to -2.4 |
| vss, bank, vbias_aux and vbias buses, Metal3, across the centre | 0 to 105.5 | 24.9 to 30.7 |

Drain path of a row: drain strips widened to 0.29 um with a Via1 column each, a Metal2 and Metal3 band over the fingers (ending 0.4 um short of the gate bar), and one chimney at the row's inner end up to TopMetal2, which joins the spine. Segment 1's band (d1) rises over its gate bar to the series rppd; the rppd's other end goes up to the spine. The bank row's band (bk) goes up to Metal5 and into the bank cap's bottom plate; the bleed joins that plate from below and the bank row's tap at its other end.

Gates: a poly bar over the finger ends with one contact a finger, a Metal1 bar, and a stack to Metal3 at the row's outer end. Each gate line runs on Metal3 to its column in the gate channel, down on Metal4, and on Metal5 into its cap's bottom plate: cap 1 from above (channel between the rows and the caps), caps 2 and 3 from the outer side, cap 4 from below. The gate return hangs under the rows in the same column, its bias end on a Metal2 line up to vbias or vbias_aux. The inverter outputs reach the caps' top plates on TopMetal2 (TopVia2 into TopMetal1). The bank line runs up the channel on Metal4 to the bank bus.

## Size

217.71 x 111.15 um, 24,198 um² with the present sizes (`doc/plot_layout.py`; signoff's figure ribe_core.area_um2 = 24198 in the whole run of commit 67271e6).

## Extracted netlist

Magic writes every 2 um finger as a transistor of its own, about 700 in the core, and a whole-circuit transient with that netlist took over 12 minutes against under 2 for the schematic. `layout/merge_fingers.py` merges the fingers that share gate, bulk, length and both diffusion nets back into one device each (widths, junction areas and perimeters added, `ng` counted) and keeps every wiring capacitance and every other device as Magic wrote it. `make extract` runs `signoff extract` and then the merge, and `signoff/ribe.toml` names the merged netlist as the core's `extracted` netlist. The merged devices came out with exactly the schematic's widths, finger counts and junction areas.

## Sign-off

`signoff run signoff/ribe_core.toml` ends with SIGNOFF PASS (first with the first sizes, again in the whole run of commit 67271e6):

- drc: no violation (antenna and density rules are not run).
- lvs: 48 devices and 16 ports match.
- spec, cdrain_off: 264.9 fF at tt, 269.2 fF at ss_hot, 260.9 fF at ff_cold on the extracted layout with the present sizes (`signoff sim signoff/ribe_core.toml core --corner CORNER`), limits 245 to 285 fF. With the first sizes the figures were 258.35, 263.26 and 253.84 fF.
- faults: bank_plate_unconnected (the bank cap's top plate drawn without its TopVia2) is caught by lvs:ribe_core.
- lock: signoff notes that this configuration includes no locked limits file, so its limits are its own.

With the first sizes the bench `benches/core_cdrain.sp` gave 182.0 fF at tt on the schematic (`signoff sim signoff/ribe_core.toml core --corner tt --schematic`), so the drawn core adds about 76 fF to each drain in this state. The largest wiring capacitances that `signoff extract signoff/ribe_core.toml ribe_core` gives for the p side:

| Nets | fF |
|---|---|
| drain_p to vss | 37.4 |
| d1_p to vss | 17.0 |
| bk_p to vss | 11.4 |
| d1_p to g_p1 | 8.6 |
| drain_p to g_p2, g_p3, g_p4 | 4.8, 5.1, 5.1 |
| bank to bk_p | 4.1 |
| d1_p to drain_p | 3.9 |
| drain_n to drain_p | 1.1 |

Three sets of other sizes were drawn in a scratch copy, with the schematic changed to match, and `signoff run signoff/ribe_core.toml --only drc,lvs` found no violation and a match for each:

| Segments 1 to 4, w (fingers) | Bank switch | Bank cap | Series rppd |
|---|---|---|---|
| 120 (60), 90 (60), 80 (40), 60 (20) | 60 (30) | 10 um | 10 x 0.8 um |
| 200 (100), 92 (46), 90 (45), 45 (45) | 100 (50) | 20 um | 30 x 0.6 um |
| 20 (10), 10 (10), 12 (6), 8 (4) | 10 (5) | 3 um | 2 x 0.5 um |

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| drc: V2.a, V2.b, V3.a, V3.b, V4.a, V4.b, M3.c1, M4.c1, M5.c1 along one line above segment 1 | the riser from segment 1's band to the series rppd overlapped the band, and both drew their own via arrays at different offsets | the riser's cuts start above the band |
| drc: V2.a, V2.b, M3.c1 at the chimneys | each chimney drew Via2 over the band's Via2 array | a chimney draws Metal2 only and its cuts from Via3 up |
| lvs in a scratch copy with the series rppd at l = 0.3 um: "W=30 L=0.3 in the schematic and W=30 L=0.5 in the layout" | the rppd PCell draws l = 0.5 um for anything shorter and only prints "Length < 0.5" | the script now stops when a PCell's drawn w, l or ng differs from the constant |

Other changes made on the way, with what was run:

- The first floorplan placed the 2 x 2 caps beside the switch rows: 346.10 x 88.77 um, 30,723 um² (DRC clean, LVS match). Moving the caps under the rows gave 210.90 x 110.92 um.
- Drain bands stacked from Metal2 to TopMetal2 along every row (to Metal5 for d1 and bk) gave 48.6 fF from drain_p to vss in the extraction; Metal3 to TopMetal1 only in chimneys every 8 um gave 41.9 fF; the bands now on Metal2 and Metal3 with one chimney at the inner end give 37.4 fF.
