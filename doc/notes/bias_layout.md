# ribe_bias layout

`layout/ribe_bias.py` draws the gate bias from the kit's SG13_dev PCells and writes `build/gds/ribe_bias.gds` (`make layout` draws it after the core). Every size is a constant or a device table at the top of the script, and positions follow from the PCells' boxes. As in the core, the script stops when a PCell draws another w, l or ng than it was asked for. `doc/ribe_bias.png` is drawn from the GDS by `doc/plot_layout.py` (`klayout -zz -rd cell=ribe_bias -r doc/plot_layout.py`).

## Floorplan

The pmos mirrors sit at the top in two halves, one for each local rail. The `vlocal_n` half is drawn once in the cell `ribe_bias_half` and placed at x > 0, and the `vlocal_p` half is its mirror image about x = 0, so both rails see the same rows, bands and wells. Below them a channel of horizontal Metal3 tracks, one for each net, runs across the block. Every small device sends its terminals to its net's track on a Metal2 line, and the blocks further off (the mirror halves, the caps and XRC) come in on Metal4 lines. Below the channel are the nmos in two ptap rings, the hv devices in one under a single ThickGateOx and the lv logic in the other, and at the lower left the two caps.

Positions in the top cell's um:

| Block | x | y |
|---|---|---|
| `vlocal_n` half: three pmos rows of 68 fingers, each with its ntap row above | 4.3 to 56.6 | -1.1 to 15.8 |
| `vlocal_p` half, the mirror image | -56.6 to -4.3 | -1.1 to 15.8 |
| Lines down from the halves, Metal4: `vbias_aux`, `pgate`, `core`, `gate_aux`, `vbias` | -3.2 to 3.2, 1.6 apart | -2.0 to the channel |
| Logic pmos, in line with the first mirror row, their n-well joined to the `vlocal_p` half's | -91.3 to -58.4 | 0 to 4.0 |
| Channel, 18 tracks, `bank` on top and `vss` at the bottom | -92.0 to 65.2 | -15.7 to -2.4 |
| hv ring: XMR and XMRA group, constant-gm group, XS2 | -35.4 to 25.1 | -24.9 to -16.9 |
| lv ring: start-up switch, sleep switches and the decode | 26.2 to 65.8 | -24.9 to -16.9 |
| XRC, rppd 1 x 34 um lying along x under the hv ring | -33.4 to 1.8 | -27.3 to -25.9 |
| XCB1 (`vbias`) and XCA1 (`vbias_aux`), 25.8 um | -92.0 to -36.4 | -47.1 to -20.1 |

Each mirror row has its sources going up on Metal1 into its ntap row, its gates on one poly bar under the active with a contact on every finger, and two Metal2 bands over the active, one for each drain net. At the row's inner end the gate bar and the bands go up to Metal3, and short Metal3 stubs take them to the five Metal4 lines between the halves. The ntap rows of a half meet in a Metal1 and Metal2 strap at its outer end, where the `vlocal_p` and `vlocal_n` labels sit.

A small device has its gate pad at its left, on the poly bar that faces the channel, and its rail terminals go straight on Metal1 into the tap row on the other side. The ring's top leg is Metal1 alone, because the lines to the channel cross it on Metal2. `vss` is the only net that taps the substrate (both ptap rings and the rows under the nmos). The two rings meet on Metal2 along their bottom legs, and each has a line from its top leg to the `vss` track, which also feeds the gate of XS1. The caps' bottom plates (Metal5) join the hv ring's left leg, and each top plate reaches its bias track through a TopMetal1 tab and a landing above the cap.

## Matching

| Group | Arrangement |
|---|---|
| XMR (20 um) and XMRA (40 um) | one sg13_hv_nmos of 32 fingers at 2 um and L = 0.45 um, as in the switch. Its 30 inner fingers form 15 two-finger units that share a drain, in the order AABAABABABAABAA (B for XMR), which is symmetric about the centre unit. Each unit is a diode through its own poly bar, contacted over its drain. The end fingers are dummies with gate, source and drain on `vss` |
| XM1, XM2 (1:4) and XMA | one row of separate actives at 1 um (XMA 1.2 um) fingers: dummy, XMA (2 fingers), XM2 (2), XM1, XM2 (2), XMA (2), dummy, common-centroid about XM1. XM1's source is `vss` and XM2's is `tail`, so they cannot share diffusion. The dummies are 1 um hv devices shorted to `vss` |
| XPD with XOP_P (and XPC with XOP_N) | one 68-finger pmos row: 66 fingers on one gate (`pgate`) and a dummy at each end. XPD's three drain strips sit at positions 6, 17 and 28 of the 33, symmetric about the centre |
| XPA_P with XOA_P (and XPA_N with XOA_N) | two such rows on `gate_aux`, each with half of XPA (three drain strips) among half of XOA (30) |

The pmos dummies have their gate contacted above the active and tied to their own source strips on `vlocal_p` (`vlocal_n`). LVS drops every shorted dummy, and the extraction keeps them with all four terminals on one rail, where they carry no current.

## Power paths

Currents are from `signoff sim signoff/ribe_bias.toml bias --corner ff_cold --samples 0` (commit 4dbab80), the corner with the most bias current: 0.585 mA from `vlocal_p` and 0.583 mA from `vlocal_n`, awake in the high range. They are shared among the mirror rows by size (XPD or XPC 1 part, XOP 10, XPA 2, XOA 20 on each rail), so `vbias` carries 0.354 mA and `vbias_aux` 0.708 mA, and `vss` returns all 1.168 mA. Limits are the kit's, as in the core layout note (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, 0.4 mA per Via1 to Via4). Where Metal1 and Metal2 run together, the Metal1 share is taken at its sheet conductance (44%).

| Path | Drawn | Current | Density | Limit |
|---|---|---|---|---|
| Rail strap at a half's outer end | Metal1 and Metal2, 2 um | 0.585 mA | 0.13 mA/um (Metal1) | 1 mA/um |
| ntap row of a mirror row | Metal1, 0.94 um | 0.195 mA | 0.21 mA/um | 1 mA/um |
| `vbias_aux` band of one row and half | Metal2, 0.6 um, 2 Via2 up at the inner end | 0.177 mA | 0.30 mA/um, 0.09 mA a via | 2 mA/um |
| `vbias_aux` line between the halves and its track | Metal4 and Metal3, 1 um, 2 x 2 Via3 at the track | 0.708 mA | 0.71 mA/um, 0.18 mA a via | 2 mA/um |
| `vbias_aux` line down to the replica group | Metal2, 1 um, 2 x 2 Via2 | 0.708 mA | 0.71 mA/um | 2 mA/um |
| `vbias_aux` band over the replica group | Metal2, 0.6 um, one Via1 on each of 10 drain strips | 0.708 mA | 1.18 mA/um, 0.07 mA a via | 2 mA/um |
| `vbias` line, track and band | as `vbias_aux` | 0.354 mA | 0.59 mA/um on the band | 2 mA/um |
| Replica source strip | Metal1, 0.16 um, 16 strips | 0.066 mA each | 0.41 mA/um | 1 mA/um |
| Tap row under the replicas, to both ring legs | Metal1, 0.94 um | 0.53 mA at each end | 0.56 mA/um | 1 mA/um |
| hv ring legs to the `vss` label | Metal1 and Metal2, 1 um | 0.53 mA | 0.24 mA/um (Metal1) | 1 mA/um |

As first drawn, the bias lines and their tracks were 0.29 um with one via at each turn, which would have put 2.4 mA/um and 0.71 mA through one Via3 on `vbias_aux` at ff_cold.

## Size

158.77 x 62.91 um, 9,988 um² (`ribe_bias.area_um2` from `signoff run signoff/ribe_bias.toml`, commit 4dbab80). The width is set by the mirror halves and the logic pmos beside them, and the height by the caps. The area under the rings, right of the caps, is empty.

## Extracted netlist

`make extract` now runs `signoff extract` and `layout/merge_fingers.py` for both drawn blocks, and `signoff/ribe.toml` names `build/extracted/ribe_bias_merged.spice` as the bias's `extracted` netlist. The merged devices come out with the schematic's widths and finger counts (38 devices with the four merged dummies), and the internal nets keep the schematic's names, among them `sense`, `pgate`, `core` and `gate_aux`, which benches/wake_body.inc and benches/startup.sp probe and which the start-up bench's hold device is attached to. Magic gives a rail's whole diffusion to one device on it, here a shorted dummy (212 um² and 0.97 mm on `vlocal_n`), and writes those figures in n and m, so the merge now reads those prefixes too. The junction of a dummy lies between two nodes of one net and has no effect.

## Sign-off

`signoff run signoff/ribe_bias.toml` ends SIGNOFF PASS on commit 0a7d193:

- drc: no violation (antenna and density rules are not run).
- lvs: the netlists match.
- spec, aux_offset: `vbias_aux` less `vbias` at rest, awake in the high range, with each line loaded by the core's gate returns, switch gates and coupling caps (benches/bias_offset.sp). The block reads 15.0 mV at tt, -2.3 mV at ss_hot and 28.4 mV at ff_cold, extracted and as a schematic alike, against -10 to 35 mV.
- faults: `bank_control_inverted_drawn` draws the bank inverter's gates on `range` while the schematic keeps `range_n`, and lvs:ribe_bias catches it.

## Results in the whole circuit

The bias and the pre-drivers were merged into one tree and run with all three blocks extracted, on commit 876ca4c, one bench at one corner (`signoff sim signoff/ribe.toml BENCH --corner C --samples 0 --out build/runs/BENCH_C`). The reference is the whole CI run of commit 34c342a, in which only the core was drawn. The two blocks' shares were not separated in these runs. The pre-driver note gives the runs with the pre-drivers alone extracted.

| Bench, corner | Figure | 34c342a | Three drawn |
|---|---|---|---|
| high, tt | pout_dbm, eff_pct | 6.22, 20.0 | 6.21, 19.78 |
| high, ss_hot | pout_dbm, eff_pct | 4.13, 15.8 | 4.08, 15.59 |
| high, ff_cold | pout_dbm, vds_peak_v | 7.22, 3.28 | 7.21, 3.276 |
| low, ss_hot | pout_dbm, eff_pct | -7.72, 5.26 | -7.76, 5.18 |
| wake, ss_cold | settle_ns | 36.0 | 29.0 |
| sleep, ss_hot | idd_ua | 0.052 | 0.055 |

The start-up bench at tt met its rows with `vbias` at 0.880 V and `vbias_aux` at 0.895 V.

In the whole sign-off run of commit 1e6e1b1 (README, section "Core alone drawn and three blocks drawn"), the low range's wake took 23.3 ns at tt and 17.6 ns at ff_cold, against 11.9 and 5.3 ns with the core alone drawn, and less than before at the slow corners. Its waveforms show why. After `en` rises, the start-up kick takes `vbias` to 0.95 V at tt and 1.02 V at ff_cold, above its final 0.88 and 0.81 V, and the carrier follows it up to 0.15 dB (tt) and 0.22 dB (ff_cold) over its final level. The time is read where that overshoot falls back under 0.1 dB. The waveforms of the core-alone run were not kept, so whether the overshoot grew with the drawn bias was not checked. Every wake stays under a third of its 100 ns row. Every `high` and `low` run above settled within its 0.1 dB row (at most 0.066 dB, `high` at ss_hot). One cycle of `high` at ss_hot (cycle 398) shows each drain from 0.18 to 2.14 V, segment 1's gates from 0.45 to 1.37 V and `vbias` flat at 0.92 V, with each gate rising through `vbias` as its drain reaches its floor.

## The planted bank fault

`bank_control_inverted` patched only cells/ribe_bias.spice. Once the bias is simulated extracted, that patch no longer reaches what is simulated, so the fault would have run the unchanged circuit. The patch now makes the same change in layout/ribe_bias.py (XPK and XNK gated by `range`), and the fault's build draws the layout again, extracts it and merges the fingers, so the extracted bias carries the bug and still matches its patched schematic. It stays a listed miss on `vds_peak` (signoff/pending). The layout-only fault above is the one that the block's own configuration catches.

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| drc: Gat.d, Cnt.e, Cnt.f and M1.b along the top of the nmos rows | the ring's top leg was drawn on the rows' poly bars and gate pads | the top leg sits 0.8 um above the tallest poly bar, at the channel's lower edge |
| drc: M2.c1 at 69 Via1 | a Metal2 line started at its via's centre | every line starts 0.2 um past its first via |
| drc: M1.b between source strips and tap rows | the strips stopped at the tap's edge, 0.03 um short of the PCell's Metal1, and the short logic pmos stopped 1 um short of their row's tap | the strips run into the middle of the tap row |
| merge_fingers stopped on the extraction ("as=0.21223n is not a size") | the shorted dummies carry a rail's whole junction, in n and m units | the merge reads n and m |
| XRC and XCA1 were drawn over the hv ring's left end; DRC and LVS passed | the hv ring was placed at a fixed offset from the logic pmos rather than after the caps | the rings start 1 um right of the caps (found by probing the GDS at the extraction's floating node, which turned out to be XRC's body, as in the core) |
| the bias lines carried 2.4 mA/um and 0.71 mA in one via at ff_cold | drawn at the small lines' 0.29 um | `vbias` and `vbias_aux` are 1 um from the mirrors to the replicas, with 2 x 2 vias at every turn |
