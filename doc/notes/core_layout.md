# ribe_core layout

`layout/ribe_core.py` draws the core from the kit's SG13_dev PCells and writes `build/gds/ribe_core.gds` (`make layout`, about 4 s). `doc/plot_layout.py` draws `doc/ribe_core.png` from that GDS and prints the size (`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/plot_layout.py`). Every device size is a constant at the top of the script; all positions follow from those constants and the PCells' boxes. The script stops with an error when a PCell draws another w, l or ng than it was asked for.

## Floorplan

One side is drawn in the cell `ribe_core_side`. The n side is placed as drawn at x > 0, and the p side is its mirror image about the centre line x = 0, so the segment order, drain spine, gate lines and bank wiring are identical on both sides. The top cell adds only the bus pieces across the centre and the labels.

Positions on the n side, in the top cell's um, with the present sizes (the p side is the same at -x):

| Block | x | y |
|---|---|---|
| Drain spine, TopMetal2, 4 um wide, drain_n label at its top | 3.0 to 7.0 | -0.3 to 50.0 |
| Bank cap, 2.5 um (Metal5 plate); top plate up to the spine by TopVia2 | 3.0 to 6.7 | -0.8 to 2.9 |
| Switch ring, ptap, 2 um wide, on vss | 7.6 to 70.8 | -5.4 to 35.6 |
| Switch rows, bottom up: bank switch, segment 4, 3, 2, 1; a ptap row under each | 9.6 to 68.8 | -3.0 to 29.2 |
| Segment 1 series rppd, 32 x 0.5 um, above segment 1 | 11.3 to 43.7 | 29.8 to 31.5 |
| Bank bleed rppd, 0.5 x 40 um, lying along x under the ring | 4.0 to 45.2 | -7.9 to -7.0 |
| Coupling cap 1 (inner, top), 34.7 um | 3.0 to 38.9 | -47.2 to -11.3 |
| Coupling cap 2 (outer, top), 30.1 um | 40.1 to 71.4 | -42.6 to -11.3 |
| Coupling cap 3 (outer, bottom), 30.1 um | 40.1 to 71.4 | -79.7 to -48.4 |
| Coupling cap 4 (inner, bottom), 30.1 um | 3.0 to 34.3 | -79.7 to -48.4 |
| Gate channel: bank line, then one column for each gate line and its gate return | 75.0 to 91.7 | -81.5 to 49.0 |
| Inverter ring, ptap, 1 um wide, on vss, around the last inverters and their straps | 94.0 to 117.1 | -88.3 to -3.5 |
| vss_drive strap, Metal2 to Metal5, 4 um wide | 108.9 to 112.9 | -85.4 to 40.6 |
| vlocal strap, Metal2 to Metal5, 2 um wide, vlocal_n label at its middle | 113.5 to 115.5 | -78.3 to -5.3 |
| Buses across the centre, bottom up: vss_drive (Metal3 and Metal5, 4 um), vss (Metal2 and Metal3, 3 um), bank, vbias_aux, vbias (Metal3, 1 um) | 0 to 117.1 | 36.6 to 49.0 |

Drain path of a row: drain strips widened to 0.29 um with a Via1 column each, a Metal2 and Metal3 band over the fingers, and one chimney at the row's inner end up to TopMetal2, which joins the spine. The band stops 0.4 um short of both finger ends, because its sidewalls to the source band and the gate bar add straight to the drain capacitance. Segment 1's band (d1) rises over its gate bar to the series rppd, and the rppd's other end goes up to the spine. The bank row's band (bk) goes up to Metal5 and into the bank cap's bottom plate. The bleed joins that plate from below and the ring at its other end.

Source path of a row: the source strips run down on Metal1 into the ptap row under the active, 1 um away. That row carries a band of Metal2 and Metal3, 1.7 um wide, with Via1 along its whole length, and the band runs from the ring's inner leg to its outer leg, so every row returns at both ends. The ring's inner leg is Metal1 to Metal3 and its outer leg Metal1 and Metal2, since the gate lines leave over it on Metal3. A Metal2 plate joins the whole top leg of the ring to the vss bus. A single 1 um strap from the ring to the bus, as first drawn, measured about 3.5 ohm on the resistance extraction.

Gates: a poly bar over the finger ends with one contact a finger, a Metal1 bar 0.8 um wide, and a stack to Metal3 at the row's outer end. Metal2 is left off the bar because it doubled as drain-to-gate capacitance next to the drain band. Each gate line runs on Metal3 to its column in the gate channel, down on Metal4, and up through Metal5 to TopMetal1 into its cap's top plate: cap 1 from above (a lane between the ring and the caps), caps 2 and 3 from the outer side, cap 4 from below. The gate return hangs under the rows in the same column, its bias end on a Metal2 line up to vbias or vbias_aux. The bank line runs up the channel on Metal4 to the bank bus.

Coupling caps: the MIM's top plate (TopMetal1) is on the gate and its bottom plate (Metal5) on the inverter output, so the bottom plate's capacitance to the substrate loads the inverter and not the gate. Each inverter output runs on TopMetal2 to a landing beside its plate (above cap 1, below cap 4, right of caps 2 and 3), where TopVia2 and TopVia1 take it down to a Metal5 tab of the bottom plate. In cells/ribe_core.spice the gate is therefore the first node of each cap_cmim, because LVS compares the top plate first. The extraction gives g_p1 29.3 fF to vss against 34.4 fF with the plates the other way round.

Last inverters: each nmos has its sources on a bar of Metal1 to Metal3 between the device and its ptap row, and the bar runs right to the vss_drive strap. Only vss touches a ptap, because the extraction shorts two grounds that both tap the substrate. So vss_drive is a port of its own (after vss) that reaches n+ sources only, and every nmos bulk stays on vss. The top level passes vss to both ports, and so do the benches. The pmos sources come up into the ntap, which carries Metal2 and Metal3, and a 2.2 um Metal1 stub under the vss_drive strap takes them to the vlocal strap.

## Power paths

Resistances are from the drawn widths and the kit's typical sheet resistances (Metal1 0.110, Metal2 to Metal5 0.088 and TopMetal2 0.011 ohm per square, SG13G2 Process Specification, section 2.13). Limits are the kit's maximum current densities for 11 years at 105 C (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um and TopMetal2 16 mA/um for lines wider than 0.36 um, 0.4 mA per Via1 to Via4 and 1.4 mA per TopVia1, same document, section 2.15). Those limits are for DC, so holding the RMS current to them is the stricter test. Currents are per side from one `high` run at tt with the extracted core (`signoff sim` of a copy of benches/high.sp that saves the devices' `ids`, `--corner tt --samples 0`, 320 kept cycles, settled within 0.2% between cycles 80 and 390). The switch draws 5.45 mA DC and 7.82 mA RMS a side (segment 1 2.16 mA RMS, each of segments 2 to 4 1.89 mA RMS), the last inverters' nmos 3.86 mA DC and 6.92 mA RMS (17.8 mA peak), and their pmos 3.28 mA DC and 6.10 mA RMS. Where layers run in parallel the current is shared in proportion to their sheet conductance, and the density is that of the worst layer.

| Path | Drawn | R | Current, RMS | Density, RMS | Limit |
|---|---|---|---|---|---|
| Source return, one row | Metal2 and Metal3 on the tap's Metal1, 1.7 um, 63 um, both ends | 1.17 ohm end to end, about 0.10 ohm seen by the row | 0.95 mA at each end (segment 2), 1.08 mA (segment 1) | 0.18 mA/um (Metal1) | 1 mA/um |
| Drain band, segment 2 to 4 | Metal2 and Metal3, 1.2 um, 42 um, one end | 1.54 ohm, about 0.51 ohm seen by the row | 1.89 mA | 0.79 mA/um | 2 mA/um |
| Drain band, segment 1 | Metal2 and Metal3, 1.2 um, 55 um, one end | 2.02 ohm, about 0.67 ohm | 2.16 mA | 0.90 mA/um | 2 mA/um |
| Chimney, band to spine | 2 TopVia1 | | 1.89 mA | 0.95 mA per via | 1.4 mA per via |
| Drain spine | TopMetal2, 4 um, 42 um from the label to segment 4 | 0.12 ohm | 7.82 mA | 1.96 mA/um | 16 mA/um |
| Switch ring, outer leg | Metal1 and Metal2, 2 um, 41 um | 1.0 ohm | 3.9 mA (half the side) | 0.87 mA/um (Metal1) | 1 mA/um |
| Switch ring, inner leg | Metal1 to Metal3, 2 um, 41 um | 0.64 ohm | 3.9 mA | 0.56 mA/um (Metal1) | 1 mA/um |
| vss bus to the pin | Metal2 and Metal3, 3 um, 7.6 um | 0.11 ohm | 7.82 mA | 1.30 mA/um | 2 mA/um |
| Inverter ground, strap | Metal2 to Metal5, 4 um, 126 um | 0.69 ohm end to end | 6.92 mA | 0.43 mA/um | 2 mA/um |
| Inverter ground, bus to the pin | Metal3 and Metal5, 4 um, 113 um | 1.24 ohm | 6.92 mA | 0.87 mA/um | 2 mA/um |
| Inverter rail, vlocal strap | Metal2 to Metal5, 2 um, 73 um, label at the middle | 0.40 ohm to either end | 3.25 mA (inverters 1 and 2) | 0.41 mA/um | 2 mA/um |

As first drawn, the source return was the tap's 0.26 um Metal1 alone, 25 ohm end to end and tied at one end (about 8 ohm seen by a row), and the inverters' ground and rail were 1 um straps of Metal2 and Metal3 about 100 um long (about 18 ohm to the pin). Those straps carried 6.9 and 3.3 mA/um RMS, above the kit's 2 mA/um. The outer ring leg is the tightest path now, with the Metal1 share taken at its sheet conductance. The source bands feed its Metal2 directly, so its Metal1 carries less in practice.

## On-resistance

`benches/core_ron.sp` holds both gate bias pins at 1.36 V (the gate's high level in the `high` run at tt), the bank switch off and the inverter inputs high. It forces 1 mA into one drain at a time and prints the drain-to-source resistance of every segment, of segment 1 alone (through its series rppd) and of segments 2 to 4. `benches/core_ron.toml` runs it on a resistance-and-capacitance extraction of the core (parasitics = "rc"), outside CI, and the transients keep the capacitance-only extraction. Runs at tt, `signoff sim benches/core_ron.toml ron --corner tt --samples 0`, with and without `--schematic`, both sides equal:

| Segments | Schematic | Extracted, first drawing | Extracted, present drawing |
|---|---|---|---|
| 1 to 4 | 8.32 ohm | 16.04 ohm | 9.74 ohm |
| 1 alone | 32.42 ohm | 43.93 ohm | 37.43 ohm |
| 2 to 4 | 11.26 ohm | 19.36 ohm | 13.02 ohm |

The first drawing was run from the script and schematic before this change, with the same bench and old port list. An operating point of the extracted netlist with every segment on puts the fingers' own drain-to-source voltage at 8.39 mV for 1 mA, the schematic's figure. In the present drawing about 1.1 ohm is in the drain path (bands, chimneys and spine) and about 0.3 ohm in the source path.

## Size

231.11 x 138.32 um, 31,967 um² with the present sizes (signoff's figure ribe_core.area_um2 = 31967, commit 623b491). The layout with the ground rework and the first inverter sizes measured 234.17 x 138.32 um; the lighter pull-ups of the corner rework (design note "Switching over the corners") took 3 um off the width. The first drawing with these sizes was 217.71 x 111.15 um, 24,198 um². The rings, the taller rows and the lanes that TopMetal1 needs beside the caps take the difference.

## Extracted netlist

Magic writes every 2 um finger as a transistor of its own, about 700 in the core, and a whole-circuit transient with that netlist took over 12 minutes against under 2 for the schematic. `layout/merge_fingers.py` merges the fingers that share gate, bulk, length and both diffusion nets back into one device each (widths, junction areas and perimeters added, `ng` counted) and keeps every wiring capacitance and every other device as Magic wrote it. `make extract` runs `signoff extract` and then the merge, and `signoff/ribe.toml` names the merged netlist as the core's `extracted` netlist. The merged devices came out with exactly the schematic's widths, finger counts and junction areas.

## Sign-off

`make extract` and then `signoff run signoff/ribe_core.toml` end with SIGNOFF PASS with the present drawing:

- drc: no violation (antenna and density rules are not run).
- lvs: the netlists match uniquely (65 devices and 37 nets in netgen's count, 17 ports).
- spec, cdrain_off: 277.2 fF at tt, 281.6 fF at ss_hot, 273.2 fF at ff_cold on the extracted layout, limits 245 to 285 fF. The first drawing with these sizes gave 264.9 fF at tt (`signoff sim signoff/ribe_core.toml core --corner tt`, run again here before the change) and, in the whole run of commit 67271e6, 269.2 fF at ss_hot and 260.9 fF at ff_cold. The ss_hot figure is 3.4 fF inside the window.
- faults: bank_plate_unconnected (the bank cap's top plate drawn without its TopVia2) is caught by lvs:ribe_core.
- lock: signoff notes that this configuration includes no locked limits file, so its limits are its own.

The drain capacitance rose by about 12 fF a side, mostly from drain_p to vss, where the source bands and the ring now sit beside the drain bands. The largest wiring capacitances of the p side from `make extract`, first drawing against present drawing:

| Nets | First drawing, fF | Present drawing, fF |
|---|---|---|
| drain_p to vss | 44.6 | 55.0 |
| d1_p to vss | 17.8 | 18.8 |
| bk_p to vss | 10.7 | 12.0 |
| d1_p to g_p1 | 10.1 | 11.4 |
| drain_p to g_p2, g_p3, g_p4 | 5.4, 5.8, 5.7 | 5.7, 5.7, 5.7 |
| d1_p to drain_p | 6.6 | 5.3 |
| bank to bk_p | 4.1 | 4.4 |
| drain_n to drain_p | 1.0 | 1.5 |
| drain_p to vss_drive | | 0.9 |

With the first sizes the bench `benches/core_cdrain.sp` gave 182.0 fF at tt on the schematic (`signoff sim signoff/ribe_core.toml core --corner tt --schematic`).

Three sets of other sizes were drawn in a scratch copy of the first drawing, with the schematic changed to match, and `signoff run signoff/ribe_core.toml --only drc,lvs` found no violation and a match for each. They have not been run again on the present drawing:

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
| drc: Cnt.b where the row taps met the ring, and at the ring's corners | two abutting ptap PCells put their contacts 0.15 to 0.18 um apart | every ptap PCell stops 0.4 um short of its neighbour, and Activ, pSD and Metal1 are drawn on across the gap |
| drc: V1.a, V1.b, M2.c1 at the gate stacks and at the ring's top | a wider shape and a stack over it drew their own via arrays at different offsets | the wider shape's cuts stop 0.3 um short of the stack |
| drc: TM1.b between the landing above cap 1 and cap 1's top plate | the lane between the ring and the caps was sized for Metal5, not TopMetal1's 1.64 um space | the lane is 1.5 um wider |
| spec, cdrain_off: 328.1 fF at tt | the source bands sat 0.3 um from the drain bands on the same layers, and the gate bars had Metal2 | the source bands stay on the tap, the taps are 1 um from the active, the drain bands stop 0.4 um short of both finger ends, and the gate bars are Metal1 only (277.2 fF) |

Other changes made on the way, with what was run:

- The first floorplan placed the 2 x 2 caps beside the switch rows: 346.10 x 88.77 um, 30,723 um² (DRC clean, LVS match). Moving the caps under the rows gave 210.90 x 110.92 um.
- Drain bands stacked from Metal2 to TopMetal2 along every row (to Metal5 for d1 and bk) gave 48.6 fF from drain_p to vss in the extraction; Metal3 to TopMetal1 only in chimneys every 8 um gave 41.9 fF; the bands now on Metal2 and Metal3 with one chimney at the inner end give 37.4 fF.
