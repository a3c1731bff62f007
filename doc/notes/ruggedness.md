# Ruggedness into a mismatched load

A patch antenna on a wrist or chest detunes by a VSWR of 2:1 or more, and the drain peak of the class-E pair follows the load. The stress limit of the switch is 3.4 V at ff_cold with the 0.90 V drain supply. `make -j2 ruggedness` runs the high range on transistors at ff_cold into VSWR 2:1 at eight phases and into VSWR 3:1 at the two phases of 2:1 with the highest peak, runs the model at the same loads, and writes `doc/ruggedness.csv` and `doc/ruggedness.png`.

## The load

The bench (`benches/ruggedness.sp`) is `benches/high.sp` with the 50 ohm resistor replaced by a resistor at the end of a lossless 50 ohm line, as an antenna on its feed looks when it detunes. The resistor sets the magnitude (100 ohm for 1/3, 150 ohm for 0.5) and the line's delay sets the phase at the carrier. Harmonic k then sees the same magnitude at k times the phase. At 0 degrees the line is half a wavelength long, because ngspice's lossless line needs a delay. The drive, supplies, settling and the 400-cycle run are those of `high`, with the three drawn blocks extracted as `signoff/ribe.toml` gives them. The bench limits its step to 1 ps where `high` takes 4 ps (section "Time step").

The corners live in `ruggedness/ribe_ruggedness.toml`, which includes `signoff/ribe.toml`. Each is ff_cold (ff, 1.32 V, -20 C, bcs passives, 0.90 V and 0.315 V drain supplies) with the load's `gamma_mag` and `gamma_deg` added as parameters, which signoff passes to the deck as `.param` lines. The corners `drain083_PHASE`, `drain084_PHASE` and `drain085_PHASE` are the same VSWR 2:1 loads with `vdrain_high` at 0.83, 0.84 and 0.85 V, with 60 and 70 degrees as well at 0.83 and 0.84 V.

Output power is the mean of v(rfout) times the current into the line, harmonics included (`pout_dbm`). The carrier alone (`carrier_dbm`) is what the model is compared with. A run counts as settled when the carrier moves less than 0.1 dB and the drain peak less than 10 mV between kept cycles 80 to 120 and 360 to 400.

## Running

`make -j7 ruggedness` in the main tree (`-o .venv/requirements.txt` in a worktree). The target extracts the drawn blocks, clears `build/ruggedness`, and runs the model bench at ff_cold, the eight VSWR 2:1 runs at 0.90 V, the same eight phases at 0.83 V, and 60 and 70 degrees at 0.83 and 0.84 V. It then asks `ribe/ruggedness.py worst` for the phases of VSWR 2:1 with the highest peak at 0.90 V, runs VSWR 3:1 at the worst two and 0.84 V at the worst one, and collects. The model bench is rerun each time, so the model always sees the present network. A run that fails or does not settle fails the target after the table and figure are written, and so does a figure that does not read back. The table's header states the highest supply at which all eight phases were run and every run, those between the phases too, holds under 3.4 V. On commit 11fa550 the target took about 45 minutes on seven jobs, with CI running beside it for part of that time.

## Results

The committed `doc/ruggedness.csv` and `doc/ruggedness.png` are from `make -j7 ruggedness` on commit 11fa550, run R, with the core, the bias and the pre-drivers extracted and the bench at 1 ps steps. Its table is in the datasheet (section "Ruggedness"), with the model beside each point. Four of its runs did not finish (section "Time step"), and they stand in the CSV as failed, with the reason, so the target exits with an error:

| Run | What happened | Figure used instead |
|---|---|---|
| VSWR 2:1, 0.90 V, 90 degrees | ngspice had not finished after signoff's 30 minutes | 3.620 V, +6.45 dBm from the target on commit ea2cecd (2 ps) |
| VSWR 2:1, 0.90 V, 270 degrees | stopped by hand after 27 minutes with no end in sight, to free the machine | 2.897 V, +6.72 dBm from the target on commit ea2cecd (2 ps) |
| VSWR 2:1, 0.83 V, 270 degrees | 'timestep too small' at `inp` 14.9 ns in | 2.661 V, +6.01 dBm, rerun by hand in a scratch copy of commit 11fa550 with `option trtol=1` added to the bench (`signoff sim ruggedness/ribe_ruggedness.toml ruggedness --corner drain083_270 --samples 0`) |
| VSWR 3:1, 0.90 V, 45 degrees | ngspice had not finished after signoff's 30 minutes | 3.775 V, +4.50 dBm from the target on commit ea2cecd (2 ps) |

Because the 90 degree run is missing, the target took 0 and 45 degrees as the worst two phases for VSWR 3:1 instead of 45 and 90, and it read 3.575 V at 0 degrees. At 90 degrees a hand run at 1 ps read 3.755 V (section "Time step").

With the drain at 0.90 V the peak passes 3.4 V at four phases of VSWR 2:1: 3.484 V at 0, 3.645 V at 45, 3.620 V at 90 and 3.475 V at 135 degrees. These are 5 to 10 mV above the runs with the core alone drawn, which used 4 ps steps, and the step accounts for most of that. Every run that finished settled (the peak held to within 6 mV over the kept window). We looked at one cycle and the envelope of the 45 degree run at 0.90 V on commit ea2cecd: each drain peaks at 3.64 V and rings down to -0.46 V before its switch turns on, and the cycle peak reaches its level by cycle 30 and stays there.

## Results with the core alone drawn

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

The model takes the same load at every harmonic (a new `reflections` argument of `ribe.model.solve`), so the two put the same impedance on the harmonics. Without the argument the model solves as before: the model bench at tt on commit 391887e (`signoff sim signoff/ribe.toml model --corner tt --samples 0 --out build/rugged/model_tt`) reads `model.pout_error_db` +0.33 dB, as in the README, and the unit tests pass. Over the loads of run R that finished, the model reads the carrier 0.16 to 0.28 dB high and the drain peak 0.041 to 0.079 V high, the same sign and size as its error into 50 ohm at ff_cold (+0.25 dB). With every harmonic at 50 ohm instead, as in `doc/loadpull.csv`, the model's peak moves by at most 0.03 V, so the harmonics' load matters little here. The model also gives the peak between the eight phases. Over 5 degree steps its highest peak at VSWR 2:1 and 0.90 V is 3.708 V at 60 degrees against 3.695 V at 45 degrees (run R), so the eight phases miss about 13 mV of the worst case, which is why the target also runs 60 and 70 degrees.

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

None of the three attempts holds every row, so the design stays as it is, and the high range must be held at a lower drain supply where the antenna can detune to VSWR 2:1 at the fast corner. The peak moves by about 45 mV for each 10 mV of drain supply. The model's phase sweep puts the worst point between the eight phases near 60 degrees, so the target runs 60 and 70 degrees as well at the supply it tests and at the step above it.

| Drain supply | Runs | Highest peak (V) | Verdict |
|---|---|---|---|
| 0.90 V | eight phases | 3.645 at 45 degrees | four phases over 3.4 V |
| 0.84 V | 45, 60 and 70 degrees | 3.402 at 60 degrees | over at 60 degrees (3.388 V at 45) |
| 0.83 V | eight phases, 60 and 70 degrees | 3.359 at 60 degrees | every run under 3.4 V |

The 0.84 V supply holds at the eight phases (the target on commit ea2cecd read at most 3.384 V there at 2 ps), but at 60 degrees it reads 3.398 V at 2 ps and 3.402 V at 1 ps, at the limit within what the simulation can tell. The highest drain supply at which every phase of VSWR 2:1 stays under 3.4 V at ff_cold is therefore 0.83 V, which leaves 41 mV at the worst point. The high range then gives +4.83 to +7.33 dBm into VSWR 2:1 at ff_cold, about 0.7 dB under the 0.90 V supply at every load. Earlier, with the core alone drawn and 4 ps steps, the same question gave 0.84 V (section "Results with the core alone drawn").

## Time step

With the pre-drivers drawn, the first `make ruggedness` on the merged tree (commit 1e6e1b1, 4 ps step limit as in `high`) lost one run: at 0.84 V and 0 degrees ngspice stopped 41 ns in with 'timestep too small', trouble at node `inp`. A 2 ps limit ran that load through, but the next target (commit ea2cecd) lost VSWR 3:1 at 90 degrees 30 ns in, again at `inp`. Each failing run was repeated by hand in a scratch folder with the step options varied:

| Step limit, option | 0.84 V, 0 degrees (V) | VSWR 3:1, 90 degrees (V) |
|---|---|---|
| 4 ps | stops at 41 ns | 3.747 |
| 4 ps, maxord=2 | stops at 41 ns | 3.747 |
| 4 ps, trtol=1 | 3.231 | not run |
| 2 ps | 3.230 | stops at 30 ns |
| 2 ps, trtol=1 | not run | 3.754 |
| 1 ps | 3.234 | 3.755 |

The failures have no pattern in load or step, so the bench takes 1 ps, where both run through and the peak has converged to about 1 mV. The 1 ps target on commit 11fa550 then lost four other runs of its own (section "Results"): one more 'timestep too small' at `inp`, and three runs that went on for half an hour. The cause was not found. The node named is the carrier input, which the drawn pre-drivers load with their gates alone, and only the ruggedness bench, with its line, meets it; the `high` bench at every corner of the sign-off runs through. Over the other loads, 4 ps read the peak 0.4 to 10 mV lower than 2 ps (the target on 1e6e1b1 against that on ea2cecd), which matters here because the highest safe supply is decided by a few millivolts. A run at 1 ps takes about five minutes on one core.

## Not covered

Only ff_cold was run into mismatched loads, and VSWR 3:1 only at the two phases named. The line model gives the harmonics a reflection of the same magnitude as the carrier's, which a real antenna need not. The coils are still ideal inductors with a flat Q of 12.
