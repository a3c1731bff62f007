# Ribe

Ribe is a differential class-E power amplifier for the 2.4 GHz transmitter of a wearable patch, on IHP SG13G2. It takes a 2.44 GHz CMOS-level carrier and delivers about +5 dBm into 50 ohm in its high range and about -6 dBm in its low range. Its pre-driver runs from the patch's 1.2 V logic rail, and the drain supply (0.80 to 0.90 V, or 0.30 V in the low range) comes from the patch regulator.

We use class-E with a finite DC-feed coil. Each drain has an 8.8 nH feed coil that resonates the drain capacitance near 1.4 times the carrier, so the switch's own capacitance and the drawn core's wiring supply nearly all of the shunt capacitance that class-E needs. The load is an L-match per side into a transformer balun, tuned to 170 + j100 ohm at each drain. The inductive part moves the load current so that the drain is near its minimum when the switch turns on, which the switch's large gate-drain capacitance would otherwise spoil (design note "Zero-voltage switching at tt").

```
 vdd (1.2 V) --> ribe_rail x2 --> vlocal_p, vlocal_n
                 ribe_bias -----> vbias, vbias_aux, en_aux, bank
 range --------> ribe_bias

 inp -50R-> ribe_predrive x4 --+                                                vdrain
                               +--> ribe_core (drawn) -- drain_p, drain_n --> ribe_network --> rfout -- 50R
 inn -50R-> ribe_predrive x4 --+    last inverters, coupling caps,              feed coils, L-matches,
                                    gate bias R, switches, banks                transformer balun
```

## Blocks

Each block is one SPICE subcircuit in `cells/`. The top level `cells/ribe.spice` holds instances only and is included by the benches.

| Block | Ports | Contents |
|---|---|---|
| `ribe` | inp inn range vdd vdrain rfout vss | top level |
| `ribe_rail` | vdd vlocal vss | 5 ohm rppd and 3.7 nF of cap_cmim, one per side |
| `ribe_bias` | vlocal_p vlocal_n range vbias vbias_aux en_aux bank vss | two threshold replicas fed from both local rails, range decode |
| `ribe_predrive` | in en out vlocal vss | NAND of the carrier and a segment enable |
| `ribe_core` | a_p1..a_p4 a_n1..a_n4 vlocal_p vlocal_n vbias vbias_aux bank drain_p drain_n vss | last inverters, coupling caps, gate returns, switch segments, segment 1 resistors, banks |
| `ribe_network` | drain_p drain_n vdrain rfout vss | feed coils, L-matches, balun |

Each side has four segments of `sg13_hv_nmos` at L = 0.45 um: segment 1 is 136 um and segments 2 to 4 are 104 um each. Each segment's gate is driven through a 1.8 pF (segment 1) or 1.36 pF cap_cmim from a two-stage chain on the local rail and returned to its bias through 1.2 or 1.6 kohm of rppd, so it swings about half a volt above and below the bias. Segment 1 returns to `vbias` and segments 2 to 4 to `vbias_aux`, each from a replica of its own that sits about 0.19 V above the switch threshold at tt. Segment 1 has a 6 ohm rppd in its drain.

| `range` | Segments | Drain supply | Bank (2.5 um cap_cmim, about 10 fF a side) |
|---|---|---|---|
| 1 (high) | 1 to 4 | `vdrain_high`, 0.80 to 0.90 V | on |
| 0 (low) | 1 | `vdrain_low`, 0.30 V +/- 5% | off |

The coils are on-chip spirals outside the drawn core. The kit has no inductor model, so each is written as an inductor with the series resistance that gives Q = 12 at 2.44 GHz.

## Drawn core

`ribe_core` is drawn by `layout/ribe_core.py` from the kit's PCells, with the n side the mirror image of the p side. It measures 217.71 x 111.15 um (24,198 um²), passes DRC and LVS in `signoff/ribe_core.toml`, and adds about 70 fF of wiring to each drain. Magic's netlist has every finger as a transistor of its own, so `make extract` merges the fingers back into multi-finger devices (`layout/merge_fingers.py`) and keeps all of Magic's capacitance, and that netlist is simulated in every bench (design note "ribe_core layout").

![ribe_core layout](doc/ribe_core.png)

## Results

Every figure below is from the whole sign-off run in `.ci/run` on a clean clone of commit 2166ac8, with `ribe_core` extracted (capacitance only, fingers merged) and the other blocks as schematics with junction areas and estimated wire loads. Its transistor figures are the same as those of the earlier runs of commits 429bbb8, 67271e6 and 67ed959, whose circuit is the same. The `model` bench runs at tt only, where its rows are. signoff words the status of every row as "on the schematic", because four of the five blocks are schematics. The figures without a row are the other lines that the benches print.

| Figure | Row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| high.pout_dbm | at least +4 dBm | 5.99 | 5.18 | 4.02 | 6.58 |
| high.eff_pct | at least 15% | 18.9 | 19.4 | 16.0 | 18.1 |
| high.pdc_mw | at most 25 mW (tt) | 21.0 | 17.0 | 15.7 | 25.1 |
| high.vds_peak_v | at most 3.4 V (ff_cold) | 2.62 | 2.13 | 1.92 | 3.18 |
| high.zvs_pct | at most 20% | 16.0 | **27.2** | **32.8** | 3.7 |
| high.settle_db | at most 0.1 dB (project row) | 0.010 | 0.041 | 0.058 | 0.002 |
| high.drain_eff_pct | | 43.4 | 38.8 | 33.8 | 45.8 |
| high.pvdd_mw | | 11.82 | 8.46 | 8.26 | 15.14 |
| high.h2_dbc (no mismatch) | | -114 | -110 | -111 | -120 |
| high.h3_dbc | stretch, at most -30 dBc | -27.0 | -31.0 | -31.6 | -22.2 |
| high.gate_overdrive_v | | 0.49 | 0.42 | 0.41 | 0.53 |
| low.pout_dbm | -8 to -4 dBm | -5.55 | -6.34 | -7.97 | -4.51 |
| low.eff_pct | at least 6% | 6.37 | 7.16 | **5.19** | 6.25 |
| low.zvs_pct | at most 20% (tt, project row) | **34.3** | 41.8 | 50.5 | 20.0 |
| low.settle_db | at most 0.1 dB (project row) | 0.005 | 0.014 | 0.021 | 0.001 |
| pushing.sideband_dbc | at most -30 dBc | -38.5 | -33.8 | -35.4 | -41.7 |
| quiet.max_line_dbm | at most -60 dBm | -255 | -254 | -257 | -257 |
| quiet.max_drain_line_dbm | at most -60 dBm (project row) | -207 | -206 | -207 | -209 |
| quiet.idle_vdd_mw | | 0.82 | 0.42 | 0.42 | 1.46 |
| quiet.idle_drain_mw | | 8.52 | 4.54 | 4.51 | 14.7 |
| model.pout_error_db (model less transistors) | -0.5 to +0.5 dB (tt) | +0.30 | | | |
| model.drain_eff_pct (model) | stretch, at least 40% (tt) | 45.8 | | | |
| model.sideband_dbc (model) | at most -30 dBc (tt, project row) | -39.7 | | | |

The mismatch row runs `high` with eight fixed-seed samples at tt. The second harmonic at the load read -70.6 to -45.4 dBc over the samples, so the stretch row `h2_mismatch` (at most -40 dBc) is met at every sample.

Bold figures miss their row. They, the crossings that miss and every part not built yet are listed in `signoff/pending`, which CI prints. The carrier settles within 0.06 dB by cycle 80 at every corner (design note "Settling after the carrier starts"). The high range switches within 16% of its peak at tt and 4% at ff_cold, but at the slow corners the off-state ring is slower and shallower and the drain is still at 0.56 to 0.61 V when the gate crosses its bias (design note "Zero-voltage switching at tt"). The low range meets its window at every corner with 0.03 dB to spare at ss_hot, and its efficiency at ss_hot is held down by segment 1's pre-driver (design note "Low range at tt"). The crossings outside CI are in the design note "Corner crossings".

With the carrier off the switches sit at their bias, so the drain supply draws 10 mA at tt (8.5 mW) and 16 mA at ff_cold. The drain supply should therefore be off whenever the carrier is.

## Model

`ribe/model.py` solves the periodic steady state of the class-E pair from the parameters of block runs at one corner: the extracted core's switch tables, drain capacitance and gate coupling, the pre-drivers' gate waveforms and rail charge against the rail, the output network as a scikit-rf three-port, and the rail filters' response in place. The `model` bench (`ribe/model_bench.py`, decks in `benches/model/`) makes those runs through signoff, writes the parameter file, runs the model, and runs the high-range transient for the comparison. The design note "The model" gives its equations and how it was brought within the specification's 0.5 dB.

| Figure | Row | tt |
|---|---|---|
| model.pout_dbm | | 6.29 |
| model.pout_error_db | -0.5 to +0.5 dB (model_agreement) | +0.30 |
| model.drain_eff_pct | stretch, at least 40% (drain_eff_model) | 45.8 |
| model.eff_pct | | 21.1 |
| model.sideband_dbc | at most -30 dBc (model_pushing, project row) | -39.7 |

The model's load-pull and its sweeps of the drain supply, the rail and the frequency at tt, ss_hot and ff_cold are in the datasheet, with the points that were also run on transistors.

## Sign-off

The project needs the `signoff` command that is installed on the development machines. It runs every bench at the four corners and the mismatch samples, holds each figure to the specification's rows, checks the drawn core's DRC and LVS, and plants the faults listed in `signoff/ribe.toml` and `signoff/ribe_core.toml`. The last line it prints is the verdict, and only `SIGNOFF PASS` is signed off. While rows are on the pending list it ends in `SIGNOFF OPEN`.

Five planted faults are each applied to a copy of the project and must fail an item that passes without them. The figures below are from the faults check of the whole sign-off run in `.ci/run` on a clean clone of commit 2166ac8 (extracted core).

| Fault | Slip | Item it fails |
|---|---|---|
| `segment1_enable_swapped` | segment 1's NANDs take the range-gated enable, so nothing switches in the low range | `pout_low`, -64.1 to -67.9 dBm at the four corners |
| `bank_control_inverted` | the bank inverter takes `range` instead of its complement, so the bank is off in the high range | none: the peak at ff_cold reads 3.19 V against 3.18 V without it, because the bank is only 10 fF; a listed miss |
| `rail_ports_swapped` | both local rails are placed with `vdd` and `vlocal` swapped, so nothing filters the pre-driver rail | `pushing`, -21.6 dBc at ss_cold and -27.5 dBc at tt |
| `rail_ports_swapped_model` | the same slip as `rail_ports_swapped`, judged on the model | `model_pushing`, -28.2 dBc at tt, because the model's in-place run of the rail filters reads their gain at 30.5 MHz as about 1 |
| `bank_plate_unconnected` | the bank cap's top plate is drawn without its via to the drain spine | `lvs:ribe_core` |

The release check, `signoff run signoff/ribe.toml --release`, was run once on the same clean clone of commit 2166ac8 after `.ci/run` (959 s). At release the pending list excuses nothing, and it ended in `SIGNOFF FAIL`: the spec check fails on `eff_low` (5.19% at ss_hot), `function` (32.8% at ss_hot) and `function_low` (34.3% at tt), and the faults check on `bank_control_inverted`. Every other check passed or did not apply. No release can be cut while these stand.

In the first fault the low range's gates only ripple, so the measurement leaves out `zvs_pct` and says why, and the output is still judged. A row that reads a figure left out fails for want of a value.

Ribe has no logic. The range decode is static CMOS inside `ribe_bias`, so no logic bench, reset test or digital flow applies. No start-up row applies, because no block is self-biased: each bias is a diode-connected replica fed from the local rails through resistors. Stability is shown by the `quiet` bench. With the carrier off and both switches sitting at the bias with gain, it starts from the DC operating point, kicks one drain with 10 fC before the kept window and reads the largest line at the load and at both drains. The drains are read as well as the load because the balun cancels a common-mode oscillation of the two sides. The measurement refuses a `quiet` run whose supply currents still move across the kept window.

## Use

```
make sim        # high range at tt with the extracted core, prints its figures
make check      # unit tests, then the whole sign-off of every configuration
make layout     # build/gds/ribe_core.gds
make extract    # the core's merged extracted netlist in build/extracted/
make crossings  # the crossings outside CI (make -k -j2 crossings to get every run)
make model      # the model bench at tt, ss_hot and ff_cold into build/model/CORNER
make loadpull   # the model's load-pull at those corners: doc/loadpull.csv and .png
make sweep      # the model against drain supply, rail and frequency: doc/sweep_*.csv and .png
make model-checks  # transistor runs at a few sweep points: doc/model_checks.csv
make plots      # the datasheet's waveform, spectrum and pushing plots from runs at tt
```

`make loadpull sweep` on the same clean clone of commit 2166ac8 ran the model bench at the three corners and both records in 819 s and rewrote the committed CSVs and PNGs under `doc/` byte for byte. `make model-checks` takes about 15 minutes more. `make sim` and `make check` install `requirements.txt` first. `.ci/run` checks for ngspice, signoff, KLayout, Magic and Netgen, installs the Python packages and runs `make check`. On a clean clone of commit 2166ac8 with an empty HOME it took 850 s (14.2 minutes) on 8 cores with nothing else running and ended with exit 0, `SIGNOFF OPEN` for `ribe` and `SIGNOFF PASS` for `ribe_core`. The same check on a clean clone of commit ebdd123, whose model bench and sweeps share their ngspice runner, gave the same figures and verdicts in 1,157 s. The measurement code and the model are the package `ribe/` (`spectrum.py`, `measure.py`, `model.py`, `model_bench.py` and `sweeps.py`), and their tests are in `tests/`.

## Documents

The [datasheet](doc/datasheet.md) gives the pins, operating conditions, characteristics over the corners, curves and application notes. The design review table ("Design review") lists the cases found in the plan and the run that covers each. The design notes under `doc/notes` hold the block designs and every failure met on the way, with its cause and fix.
