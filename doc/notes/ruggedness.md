# Ruggedness into a mismatched load

A patch antenna on a wrist or chest detunes by a VSWR of 2:1 or more, and the drain peak of the class-E pair follows the load. The stress limit of the switch is 3.4 V at ff_cold with the 0.90 V drain supply. `make -j2 ruggedness` runs the high range on transistors at ff_cold into VSWR 2:1 at eight phases and into VSWR 3:1 at the two phases of 2:1 with the highest peak, runs the model at the same loads, and writes `doc/ruggedness.csv` and `doc/ruggedness.png`.

## The load

The bench (`benches/ruggedness.sp`) is `benches/high.sp` with the 50 ohm resistor replaced by a resistor at the end of a lossless 50 ohm line, as an antenna on its feed looks when it detunes. The resistor sets the magnitude (100 ohm for 1/3, 150 ohm for 0.5) and the line's delay sets the phase at the carrier. Harmonic k then sees the same magnitude at k times the phase. At 0 degrees the line is half a wavelength long, because ngspice's lossless line needs a delay. The drive, supplies, settling and the 400-cycle run are those of `high`, with the three drawn blocks extracted as `signoff/ribe.toml` gives them. The bench limits its step to 1 ps where `high` takes 4 ps (section "Time step").

The corners live in `ruggedness/ribe_ruggedness.toml`, which includes `signoff/ribe.toml`. Each is ff_cold (ff, 1.32 V, -20 C, bcs passives, 0.90 V and 0.315 V drain supplies) with the load's `gamma_mag` and `gamma_deg` added as parameters, which signoff passes to the deck as `.param` lines. The corners `drain084_PHASE` and `drain085_PHASE` are the same VSWR 2:1 loads with `vdrain_high` at 0.84 and 0.85 V.

Output power is the mean of v(rfout) times the current into the line, harmonics included (`pout_dbm`). The carrier alone (`carrier_dbm`) is what the model is compared with. A run counts as settled when the carrier moves less than 0.1 dB and the drain peak less than 10 mV between kept cycles 80 to 120 and 360 to 400.

## Running

`make -j2 -o .venv/requirements.txt ruggedness` in a worktree, `make -j2 ruggedness` in the main tree. The target extracts the drawn blocks, clears `build/ruggedness`, and runs the model bench at ff_cold, the eight VSWR 2:1 runs and the same eight phases with the drain supply at 0.84 V. It then asks `ribe/ruggedness.py worst` for the phases of VSWR 2:1 with the highest peak at 0.90 V, runs VSWR 3:1 at the worst two and the 0.85 V supply at the worst one, and collects. The model bench is rerun each time, so the model always sees the present network. A run that fails or does not settle fails the target after the table and figure are written, and so does a figure that does not read back. The table's header states the highest supply run at which every phase of VSWR 2:1 holds under 3.4 V.

## Results

The figures below are from `make -j2 -o .venv/requirements.txt ruggedness` on commit e15f5a9 (feed coils 8.5 nH, core extracted alone, the other blocks as schematics), which wrote `doc/ruggedness.csv` and `doc/ruggedness.png` of commit 0b620af. The target took 24 min on two jobs. The rows at 0.90 V repeat those of the first run on commit 2d3e629 to the printed digit.

| Load | Drain supply (V) | Phase (deg) | Load (ohm) | Drain peak (V) | Lowest drain (V) | pout (dBm) | Drain supply current (mA) | Model peak (V) | Model less transistors, peak (V) | Model less transistors, carrier (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| VSWR 2:1 | 0.90 | 0 | 100 | 3.475 | -0.28 | +5.56 | 9.8 | 3.548 | +0.073 | +0.20 |
| VSWR 2:1 | 0.90 | 45 | 69.5 + j36.8 | 3.635 | -0.46 | +5.73 | 11.5 | 3.698 | +0.063 | +0.19 |
| VSWR 2:1 | 0.90 | 90 | 40 + j30 | 3.618 | -0.50 | +6.44 | 13.8 | 3.673 | +0.055 | +0.19 |
| VSWR 2:1 | 0.90 | 135 | 28.1 + j14.9 | 3.470 | -0.39 | +7.45 | 16.4 | 3.528 | +0.058 | +0.21 |
| VSWR 2:1 | 0.90 | 180 | 25 | 3.079 | 0.08 | +8.03 | 16.4 | 3.148 | +0.069 | +0.28 |
| VSWR 2:1 | 0.90 | 225 | 28.1 - j14.9 | 2.781 | 0.05 | +7.67 | 13.2 | 2.834 | +0.053 | +0.17 |
| VSWR 2:1 | 0.90 | 270 | 40 - j30 | 2.895 | 0.04 | +6.73 | 10.0 | 2.965 | +0.070 | +0.19 |
| VSWR 2:1 | 0.90 | 315 | 69.5 - j36.8 | 3.196 | 0.03 | +5.92 | 9.1 | 3.285 | +0.089 | +0.23 |
| VSWR 3:1 | 0.90 | 45 | 69.1 + j65.1 | 3.769 | -0.55 | +4.49 | 10.8 | 3.826 | +0.057 | +0.17 |
| VSWR 3:1 | 0.90 | 90 | 30 + j40 | 3.750 | -0.58 | +5.45 | 13.8 | 3.801 | +0.051 | +0.18 |
| VSWR 2:1 | 0.84 | 0 | 100 | 3.226 | -0.23 | +4.94 | 9.0 | 3.294 | +0.068 | +0.21 |
| VSWR 2:1 | 0.84 | 45 | 69.5 + j36.8 | 3.377 | -0.42 | +5.12 | 10.6 | 3.438 | +0.061 | +0.19 |
| VSWR 2:1 | 0.84 | 90 | 40 + j30 | 3.367 | -0.46 | +5.84 | 12.8 | 3.418 | +0.050 | +0.19 |
| VSWR 2:1 | 0.84 | 135 | 28.1 + j14.9 | 3.230 | -0.37 | +6.85 | 15.2 | 3.284 | +0.054 | +0.22 |
| VSWR 2:1 | 0.84 | 180 | 25 | 2.868 | 0.07 | +7.44 | 15.2 | 2.927 | +0.059 | +0.28 |
| VSWR 2:1 | 0.84 | 225 | 28.1 - j14.9 | 2.589 | 0.04 | +7.09 | 12.3 | 2.635 | +0.045 | +0.15 |
| VSWR 2:1 | 0.84 | 270 | 40 - j30 | 2.690 | 0.03 | +6.13 | 9.3 | 2.752 | +0.062 | +0.18 |
| VSWR 2:1 | 0.84 | 315 | 69.5 - j36.8 | 2.966 | 0.03 | +5.31 | 8.4 | 3.047 | +0.081 | +0.23 |
| VSWR 2:1 | 0.85 | 45 | 69.5 + j36.8 | 3.423 | -0.43 | +5.23 | 10.8 | 3.481 | +0.059 | +0.19 |
Four of the eight phases of VSWR 2:1 at 0.90 V put the drain above 3.4 V, by up to 0.24 V at 45 degrees. The drains ring down to -0.28 to -0.50 V before turn-on at those phases, so the switch's body diode conducts briefly each cycle. Every run settled (the peak held to within 6 mV over the kept window). We looked at the 90 degree run at 0.90 V and the 45 degree run at 0.84 V: the cycle peak reaches its level by cycle 30 and stays there.

## Model against transistors

The model takes the same load at every harmonic (a new `reflections` argument of `ribe.model.solve`), so the two put the same impedance on the harmonics. Without the argument the model solves as before: the model bench at tt on commit 391887e (`signoff sim signoff/ribe.toml model --corner tt --samples 0 --out build/rugged/model_tt`) reads `model.pout_error_db` +0.33 dB, as in the README, and the unit tests pass. The model reads the carrier 0.17 to 0.28 dB high and the drain peak 0.05 to 0.09 V high over the ten loads, the same sign and size as its error into 50 ohm at ff_cold (+0.25 dB). With every harmonic at 50 ohm instead, as in `doc/loadpull.csv`, the model's peak moves by at most 0.03 V, so the harmonics' load matters little here. The model also gives the peak between the eight phases. Over 5 degree steps its highest peak at VSWR 2:1 was 3.711 V at 60 degrees against 3.698 V at 45 degrees, so the eight phases miss at most about 15 mV of the worst case. At 0.84 V the same sweep gives 3.451 V at 60 degrees against 3.438 V at 45 degrees.

## Attempts

Attempt 1 ran on a copy of the tree of commit 98aa16e, attempts 2 and 3 on copies of commit 391887e, whose circuit is the same, each with the change named, first at the worst phases and then at the rest, with `signoff sim ruggedness/ribe_ruggedness.toml ruggedness --corner vswr2_PHASE --samples 0` and `signoff sim signoff/ribe.toml high|low --corner C --samples 0`, extracted core.

### 1. Larger feed coils (8.5 to 9.6 nH)

A larger feed coil moves the pair away from the finite-feed tuning (q = 1.41) towards a choke feed, which lowers the peak against the supply (design note "Switching over the corners" saw 0.09 V at ff_cold from 8.8 to 8.4 nH). The coil's resistance was scaled with it (12.27 ohm, Q = 12). It brings every phase of VSWR 2:1 under the limit, but it breaks zero-voltage switching in the low range at tt, so it was not kept.

| Figure | 8.5 nH (now) | 9.6 nH |
|---|---|---|
| Drain peak, VSWR 2:1, 0 / 45 / 90 / 135 deg (V) | 3.475 / 3.635 / 3.618 / 3.470 | 3.199 / 3.377 / 3.390 / 3.252 |
| Drain peak, VSWR 2:1, 180 / 225 / 270 / 315 deg (V) | 3.079 / 2.781 / 2.895 / 3.196 | 2.875 / 2.579 / 2.654 / 2.919 |
| high at ff_cold, 50 ohm: vds_peak_v, pout_dbm, zvs_pct | 3.28, +7.22, 1.5 | 3.03, +6.95, 8.1 |
| high at tt: pout_dbm, eff_pct, zvs_pct | +6.22, 20.0, 5.1 | +6.04, 20.1, 11.3 |
| high at ss_cold: pout_dbm, eff_pct, zvs_pct | +5.07, 19.2, 9.4 | +4.97, 19.9, 14.3 |
| high at ss_hot: pout_dbm, eff_pct, zvs_pct | +4.13, 15.8, 15.0 | +4.14, 16.6, 18.1 |
| low at tt: pout_dbm, eff_pct, zvs_pct | -5.50, 6.57, 18.7 | -5.42, 6.78, **25.0** |
| low at ss_hot: pout_dbm, eff_pct | -7.72, 5.26 | -7.50, 5.59 |

The 8.5 nH column is the CI run of a0d9bf7 (README), whose circuit is the same. Bold misses a row (`function_low`, at most 20% at tt). The margin at VSWR 2:1 would also have been thin, 10 mV at 90 degrees, with the model's finer sweep putting the worst phase between 45 and 90 degrees.

### 2. Feed coils 9.6 nH and a weaker pull-up on segment 1

Attempt 1 lost the low range's zero-voltage switching because the larger coil slows the drain's fall, so the drain is higher when segment 1 turns on. A later turn-on of segment 1 had already taken the low range from 20.4 to 18.6% once (design note "Switching over the corners"). We kept the 9.6 nH coils and took segment 1's last-inverter pull-up from 30 to 20 um on both sides, in the schematic and the layout. It holds the low range at tt, but the high range at ss_hot loses 0.23 dB and misses its output row, so it was not kept.

| Figure | 8.5 nH (now) | 9.6 nH, pull-up 20 um |
|---|---|---|
| Drain peak, VSWR 2:1, 45 / 90 deg (V) | 3.635 / 3.618 | 3.378 / 3.390 |
| low at tt: pout_dbm, eff_pct, zvs_pct | -5.50, 6.57, 18.7 | -5.58, 6.88, 18.6 |
| high at ss_hot: pout_dbm, eff_pct, zvs_pct | +4.13, 15.8, 15.0 | **+3.90**, 16.0, 19.3 |

Bold misses a row (`pout_high`, at least +4 dBm). At ss_hot segment 1's gate is a slow triangle, and with the weaker pull-up it swings only 0.75 V (0.89 V in attempt 3's run, whose gates are unchanged), so the switch conducts less. The other six phases and the rows at tt, ss_cold, ff_cold (high) and ss_hot, ff_cold (low) were not run. The margin would again have been 10 mV at 90 degrees.

### 3. Larger bank in the high range

More shunt capacitance on each drain slows the off-state ring and lowers the peak. The bank is switched on in the high range only, so it can add capacitance there without touching the low range, which already has more than it wants. We aimed it with the model at ff_cold, with a capacitor in series with 30 ohm added to each drain of the network's touchstone: 40 fF took the model's highest peak at VSWR 2:1 from 3.71 to 3.32 V and cost 0.11 dB at ss_hot. The bank capacitors went from 2.5 to 5.5 um square (about 10 to 46 fF at cap_typ) in the schematic and the layout. The worst phases drop well under the limit and the high range at ss_hot keeps its rows, but the low range's zero-voltage switching at tt misses, so it was not kept.

| Figure | Bank 2.5 um (now) | Bank 5.5 um |
|---|---|---|
| Drain peak, VSWR 2:1, 45 / 90 deg (V) | 3.635 / 3.618 | 3.290 / 3.306 |
| high at ss_hot: pout_dbm, eff_pct, zvs_pct | +4.13, 15.8, 15.0 | +4.08, 16.2, 18.1 |
| low at tt: pout_dbm, eff_pct, zvs_pct | -5.50, 6.57, 18.7 | -5.50, 6.60, **21.3** |

Bold misses a row (`function_low`, at most 20% at tt). With the bank switch off, the bank capacitor still reaches ground through the switch's drain junction, and the larger capacitor makes that series pair larger, so the low range's drain is at 0.169 V when segment 1 turns on, against 0.150 V with the 2.5 um bank. A bank switch of half the width (40 um) lowers that capacitance and raises the bank's loss in the high range. We ran it once beside the 5.5 um bank (`build/rugged/attempt4`, a copy of commit 391887e, benches `low` at tt and `high` at ss_hot only): the low range read 20.4% at tt and the high range +4.00 dBm at ss_hot, so it misses one row and meets the other with nothing to spare. The other six phases and the rows at tt, ss_cold, ff_cold (high) and ss_hot, ff_cold (low) were not run.

### Runs of the attempts

Attempts 2 and 3 ran on copies of commit 391887e in `build/rugged/attempt2` and `build/rugged/attempt3`, each with its core drawn and extracted again (`make -o .venv/requirements.txt extract`), with `signoff sim ruggedness/ribe_ruggedness.toml ruggedness --corner vswr2_045 --samples 0` (then `vswr2_090`) and `signoff sim signoff/ribe.toml high|low --corner C --samples 0`, each with `--out ../BENCH_CORNER`. The "now" columns are the CI run of a0d9bf7 and, for the drain peaks, the `make ruggedness` run of section "Results". Every run settled, and we looked at one cycle and the envelope of each run that missed a row.

## Highest drain supply

None of the three attempts holds every row, so the design stays as it is, and the high range must be held at a lower drain supply where the antenna can detune to VSWR 2:1 at the fast corner. The peak moves by about 45 mV for each 10 mV of drain supply. The model's sweep aimed at 0.84 V (3.451 V at its worst phase, less its error of about 0.06 V), and `make ruggedness` confirms it on transistors (table above): at 0.84 V every phase of VSWR 2:1 holds under 3.4 V, the highest being 3.377 V at 45 degrees, and one step of 10 mV above it the same phase reaches 3.423 V. The high range then gives +4.94 to +7.44 dBm into VSWR 2:1 at ff_cold.

Between the eight phases the model puts the worst case near 60 degrees, so two more runs at 0.84 V were made with a copy of the configuration that adds those corners (`signoff sim build/rugged/between.toml ruggedness --corner drain084_060 --samples 0 --out build/rugged/between/drain084_060`, and the same at 70 degrees, on commit 0b620af). They read 3.394 V at 60 degrees and 3.390 V at 70 degrees, under the limit by 6 mV. These two points are not part of the make target.

## Not covered

Only ff_cold was run into mismatched loads, and VSWR 3:1 only at the two phases named. The 0.84 V supply holds with 6 mV to spare and leaves no room for the bias and pre-driver layouts, whose wiring has not been extracted, so the target must be rerun once they are drawn. The line model gives the harmonics a reflection of the same magnitude as the carrier's, which a real antenna need not. The coils are still ideal inductors with a flat Q of 12.
