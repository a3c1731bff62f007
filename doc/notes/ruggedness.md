# Ruggedness into a mismatched load

A patch antenna on a wrist or chest detunes by a VSWR of 2:1 or more, and the drain peak of the class-E pair follows the load. The stress limit of the switch is 3.4 V at ff_cold with the 0.90 V drain supply. `make -j2 ruggedness` runs the high range on transistors at ff_cold into VSWR 2:1 at eight phases and into VSWR 3:1 at the two phases of 2:1 with the highest peak, runs the model at the same loads, and writes `doc/ruggedness.csv` and `doc/ruggedness.png`.

## The load

The bench (`benches/ruggedness.sp`) is `benches/high.sp` with the 50 ohm resistor replaced by a resistor at the end of a lossless 50 ohm line, as an antenna on its feed looks when it detunes. The resistor sets the magnitude (100 ohm for 1/3, 150 ohm for 0.5) and the line's delay sets the phase at the carrier. Harmonic k then sees the same magnitude at k times the phase. At 0 degrees the line is half a wavelength long, because ngspice's lossless line needs a delay. The drive, supplies, settling and the 400-cycle run are those of `high`, with the extracted core as `signoff/ribe.toml` gives it.

The corners live in `ruggedness/ribe_ruggedness.toml`, which includes `signoff/ribe.toml`. Each is ff_cold (ff, 1.32 V, -20 C, bcs passives, 0.90 V and 0.315 V drain supplies) with the load's `gamma_mag` and `gamma_deg` added as parameters, which signoff passes to the deck as `.param` lines.

Output power is the mean of v(rfout) times the current into the line, harmonics included (`pout_dbm`). The carrier alone (`carrier_dbm`) is what the model is compared with. A run counts as settled when the carrier moves less than 0.1 dB and the drain peak less than 10 mV between kept cycles 80 to 120 and 360 to 400.

## Running

`make -j2 -o .venv/requirements.txt ruggedness` in a worktree, `make -j2 ruggedness` in the main tree. The target extracts the core, clears `build/ruggedness`, runs the model bench at ff_cold and the eight VSWR 2:1 runs, asks `ribe/ruggedness.py worst` for the two phases with the highest peak, runs VSWR 3:1 there, and collects. The model bench is rerun each time, so the model always sees the present network. A run that fails or does not settle fails the target after the table and figure are written, and so does a figure that does not read back.

## Before the change

The first `make -j2 ruggedness` ran on the circuit of commit 2d3e629 (feed coils 8.5 nH). Its table is `doc/ruggedness.csv` of commit 98aa16e. The target took 14 min 50 s on two jobs.

| Load | Phase (deg) | Load (ohm) | Drain peak (V) | Model peak (V) | pout (dBm) | Model less transistors, carrier (dB) |
|---|---|---|---|---|---|---|
| VSWR 2:1 | 0 | 100 | 3.475 | 3.548 | +5.56 | +0.20 |
| VSWR 2:1 | 45 | 69.5 + j36.8 | 3.635 | 3.698 | +5.73 | +0.19 |
| VSWR 2:1 | 90 | 40 + j30 | 3.618 | 3.673 | +6.44 | +0.19 |
| VSWR 2:1 | 135 | 28.1 + j14.9 | 3.470 | 3.528 | +7.45 | +0.21 |
| VSWR 2:1 | 180 | 25 | 3.079 | 3.148 | +8.03 | +0.28 |
| VSWR 2:1 | 225 | 28.1 - j14.9 | 2.781 | 2.834 | +7.67 | +0.17 |
| VSWR 2:1 | 270 | 40 - j30 | 2.895 | 2.965 | +6.73 | +0.19 |
| VSWR 2:1 | 315 | 69.5 - j36.8 | 3.196 | 3.285 | +5.92 | +0.23 |
| VSWR 3:1 | 45 | 69.1 + j65.1 | 3.769 | 3.826 | +4.49 | +0.17 |
| VSWR 3:1 | 90 | 30 + j40 | 3.750 | 3.801 | +5.45 | +0.18 |

Four of the eight phases of VSWR 2:1 put the drain above 3.4 V, by up to 0.24 V at 45 degrees. Every run settled (the peak held to within 5 mV), and the drains ring down to -0.28 to -0.50 V before turn-on at the phases above the limit. We looked at the 90 degree run's waveforms: the cycle peak reaches its level by cycle 30 and stays there.

## Model against transistors

The model takes the same load at every harmonic (a new `reflections` argument of `ribe.model.solve`), so the two put the same impedance on the harmonics. The model reads the carrier 0.17 to 0.28 dB high and the drain peak 0.05 to 0.09 V high over the ten loads, the same sign and size as its error into 50 ohm at ff_cold (+0.25 dB). With every harmonic at 50 ohm instead, as in `doc/loadpull.csv`, the model's peak moves by at most 0.03 V, so the harmonics' load matters little here. The model also gives the peak between the eight phases. Over 5 degree steps its highest peak at VSWR 2:1 was 3.711 V at 60 degrees against 3.698 V at 45 degrees, so the eight phases miss at most about 15 mV of the worst case.

## Attempts

Each attempt ran on a copy of the tree of commit 98aa16e with the change named, first at the worst phase and then at the rest, with `signoff sim ruggedness/ribe_ruggedness.toml ruggedness --corner vswr2_PHASE --samples 0` and `signoff sim signoff/ribe.toml high|low --corner C --samples 0`, extracted core.

### 1. Larger feed coils (8.5 to 9.6 nH)

A larger feed coil moves the pair away from the finite-feed tuning (q = 1.41) towards a choke feed, which lowers the peak against the supply (the corners note saw 0.09 V from 8.8 to 8.4 nH). The coil's resistance was scaled with it (12.27 ohm, Q = 12). It brings every phase of VSWR 2:1 under the limit, but it breaks zero-voltage switching in the low range at tt, so it was not kept.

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

ATTEMPTS_LEFT

## Not covered

Only ff_cold was run into mismatched loads, and only at the two VSWR 3:1 phases named. The line model gives the harmonics a reflection of the same magnitude as the carrier's, which a real antenna need not. The coils are still ideal inductors with a flat Q of 12.
