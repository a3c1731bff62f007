# Ribe datasheet

Differential class-E power amplifier for the 2.4 GHz transmitter of a wearable patch, IHP SG13G2.

## Description

Ribe turns a complementary 2.44 GHz CMOS carrier into about +6 dBm into 50 ohm in its high range and about -5.5 dBm in its low range (typical corner). Each side has a switch of four `sg13_hv_nmos` segments (136 um for segment 1, 104 um for each of segments 2 to 4, L = 0.45 um). Every segment is driven by a NAND and a last inverter on a filtered local rail, through a coupling capacitor, and its gate is returned to a bias that a constant-gm core holds about 0.2 V above the switch threshold. The drains reach the load through 8.5 nH feed coils, an L-match per side and a transformer balun with its secondary capacitor in series with the load, which present 158 + j104 ohm to each drain at the carrier and hold the reactance within 9 ohm over the MIM corner.

The `range` pin selects the output level. In the high range all four segments switch and the drains run from 0.80 to 0.90 V. In the low range only segment 1 switches and the drains run from 0.30 V. The pre-driver and bias take their power from the patch's 1.2 V logic rail, and the drain supply comes from the patch regulator. The `en` pin puts Ribe to sleep between bursts with both supplies up. Asleep, the bias is unfed and every switch is held off, so both supplies draw leakage alone. That is well under 1 uA at the four corners, but the 1.2 V rail draws more than 1 uA with fast devices at 85 C and the rail at 1.32 V. On waking, the carrier at the load settles within 100 ns.

The design notes under `doc/notes` give the reasons for each value, and the design review ("Design review") lists the cases checked and the run that covers each.

## Block diagram

```
 vdd (1.2 V) ---> ribe_rail (x2) ---> vlocal_p, vlocal_n
                  ribe_bias (drawn) > vbias, vbias_aux, en_main, en_aux, bank
 en, range -----> ribe_bias

 inp --> ribe_predrive ------+                                              vdrain
         (drawn, 8 NANDs)    +---> ribe_core (drawn) --> drain_p, drain_n --> ribe_network --> rfout
 inn --> ribe_predrive ------+     last inverters, coupling caps,              feed coils, L-matches,
                                   gate returns, switches, banks               balun
```

| Block | Contents |
|---|---|
| `ribe_rail` | 10 ohm rppd and 1.85 nF of cap_cmim from `vdd` to each side's local rail (18 ns) |
| `ribe_bias` | constant-gm core with its start-up, mirrored from both local rails into two threshold replicas (`vbias` for segment 1, `vbias_aux` for segments 2 to 4), sleep, enable and range decode (drawn) |
| `ribe_predrive` | NAND of the carrier and a segment enable for each of the eight segments, the n side's four the mirror image of the p side's (drawn) |
| `ribe_core` | last inverters, coupling capacitors, gate returns, switch segments, segment 1 series resistors, drain banks (drawn, with the last inverters' ground on a pin of its own, `vss_drive`, tied to `vss` at the top level) |
| `ribe_network` | feed coils, L-match coils, shunt capacitor across the pair, balun with its secondary capacitor in series with the load |

## Pins

| Pin | Type | Level | Use |
|---|---|---|---|
| `inp` | input | 0 to `vdd`, 2.44 GHz | carrier, p side |
| `inn` | input | 0 to `vdd`, 2.44 GHz | carrier, n side, the complement of `inp` |
| `en` | input, static | 0 or `vdd` | 1 transmits and 0 sleeps. It draws only leakage. |
| `range` | input, static | 0 or `vdd` | 1 selects the high range and 0 the low range. It draws only leakage (under 0.1 nA). |
| `vdd` | supply | 1.2 V | the patch's logic rail, feeds the local rails and the bias |
| `vdrain` | supply | 0.80 to 0.90 V, or 0.30 V | drain supply, reached only through the two feed coils |
| `rfout` | output | | single-ended output to the 50 ohm load, DC-blocked by the balun secondary's series capacitor (1.2 pF) |
| `vss` | ground | 0 V | ground of every block and the cold end of the balun secondary |

## Absolute maximum ratings

No breakdown, hot-carrier or ageing check against the kit's rules has been run. The ratings below are the specification's stress limit and the extremes at which Ribe has been simulated. Beyond them its behaviour is unknown.

| Item | Limit | Basis |
|---|---|---|
| Peak drain-source voltage of the switches (inside, at `drain_p` and `drain_n`) | 3.4 V | the specification's stress limit. The switches reach 3.28 V at ff_cold with the drain at 0.90 V into 50 ohm, and up to 3.635 V into VSWR 2:1 (section "Ruggedness"). |
| `vdd` | 1.32 V | highest rail simulated. The pre-driver uses the kit's thin-oxide devices, which are meant for 1.2 V logic (kit documentation "IHP Open Source PDK", section "SG13G2 Process Node"). |
| `vdrain`, high range | 0.90 V | highest drain supply simulated. The drain peak above grows with it. |
| `vdrain`, low range | 0.315 V | highest low-range drain supply simulated |
| `inp`, `inn`, `en`, `range` | 0 to `vdd` | CMOS levels from the 1.2 V logic |
| DC on `rfout` | none simulated | the balun secondary's series capacitor blocks DC; its voltage rating was not checked |
| Temperature | -20 to 85 C | corners simulated |

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| `vdd` | 1.08 | 1.20 | 1.32 | V |
| `vdrain`, high range (`range` = 1) | 0.80 | 0.85 | 0.90 | V |
| `vdrain`, low range (`range` = 0) | 0.285 | 0.300 | 0.315 | V |
| Temperature | -20 | 27 | 85 | C |
| Carrier frequency | 2.400 | 2.44 | 2.4835 | GHz |
| Carrier edges (10 to 90%) | | 30 | | ps |
| Carrier source impedance | | 50 | | ohm |
| Load at `rfout` | | 50 | | ohm |

The transistor benches run the carrier at 2.44 GHz only, with exact complements on `inp` and `inn`. The band edges are covered by the model alone (section "Curves").

## Electrical characteristics

Every figure is taken at the specification's four corners below. Typ is the tt figure, and min and max are the extremes over the four corners, each with its corner. The crossings of these corners (slow transistors with fast passives, and so on) are in the design note "Corner crossings".

| Corner | Process | `vdd` (V) | Temperature (C) | res, cap, hbt | `vdrain` high / low (V) |
|---|---|---|---|---|---|
| tt | tt | 1.20 | 27 | typical | 0.85 / 0.300 |
| ss_cold | ss | 1.08 | -20 | wcs | 0.80 / 0.285 |
| ss_hot | ss | 1.08 | 85 | wcs | 0.80 / 0.285 |
| ff_cold | ff | 1.32 | -20 | bcs | 0.90 / 0.315 |

The column "From" says what was simulated. "Extracted" means `ribe_core`, `ribe_bias` and `ribe_predrive` from their drawn layouts with their wiring capacitance and fingers merged (every device parameter kept, so each capacitance is counted once), and the rail filters and the output network as schematics. signoff words these figures "on the schematic" because those two blocks are schematics. "Model" means `ribe/model.py`. The column "Run" names the run that made the figure:

- W: the whole sign-off run that CI made on a clean clone of commit 7b74a8b (`signoff run signoff/ribe.toml`). The circuit has not changed since commit 1e6e1b1, and CI's runs of commits 1e6e1b1, 11fa550 and 7b74a8b gave the same figure for every transistor row to the printed digit. The commits after 7b74a8b change documents, add the model's curves and tables under `doc/`, which were made on 7b74a8b, and share code between the model's command, its bench and the sweeps without changing a figure (the model's figures at tt and the model columns of `doc/model_checks.csv` were recomputed on commit c2f1351 and read the same).
- P: the runs made for this datasheet on commit 1e6e1b1, each named where it is quoted.

The section "Core alone drawn and three blocks drawn" below sets these figures beside those of the whole sign-off run of commit 34c342a, in which only the core was drawn.

Limits marked "project" are the project's own rows and limits marked "stretch" gate nothing. The bold figures miss their row and stand on `signoff/pending`.

| Figure | Bench figure | Min | Typ | Max | Unit | Limit | From | Run |
|---|---|---|---|---|---|---|---|---|
| **High range**, `range` = 1, `en` = 1 | | | | | | | | |
| Output power | `high.pout_dbm` | 4.08 (ss_hot) | 6.21 | 7.21 (ff_cold) | dBm | at least 4 | extracted | W |
| Overall efficiency | `high.eff_pct` | 15.6 (ss_hot) | 19.8 | 21.1 (ff_cold) | % | at least 15 | extracted | W |
| Power-added efficiency | `high.pae_pct` | 14.6 (ss_hot) | 18.8 | 20.2 (ff_cold) | % |  | extracted | W |
| Input power into `inp` and `inn` | `high.pin_mw` | 0.156 (ss_hot) | 0.199 | 0.239 (ff_cold) | mW |  | extracted | W |
| Drain efficiency | `high.drain_eff_pct` | 30.9 (ss_hot) | 41.2 | 46.3 (ff_cold) | % |  | extracted | W |
| Total DC power | `high.pdc_mw` | 16.4 (ss_hot) | 21.1 | 24.9 (ff_cold) | mW | at most 25 at tt | extracted | W |
| Power from the 1.2 V rail, steady | `high.pvdd_mw` | 7.88 (ss_cold) | 10.97 | 13.53 (ff_cold) | mW |  | extracted | W |
| Power from the drain supply | `high.pdrain_mw` | 8.28 (ss_hot) | 10.14 | 11.38 (ff_cold) | mW |  | extracted | W |
| Peak drain voltage | `high.vds_peak_v` | 2.14 (ss_hot) | 2.82 | 3.28 (ff_cold) | V | at most 3.4 at ff_cold | extracted | W |
| Drain voltage at turn-on, share of its peak, worst segment and side | `high.zvs_pct` | 1.5 (ff_cold) | 5.2 | 15.3 (ss_hot) | % | at most 20 | extracted | W |
| Second harmonic, matched pair | `high.h2_dbc` | -100 (ff_cold) | -93 | -88 (ss_hot) | dBc |  | extracted | W |
| Third harmonic | `high.h3_dbc` | -30.7 (ss_hot) | -25.5 | -22.2 (ff_cold) | dBc | at most -30 (stretch) | extracted | W |
| Carrier change over the kept window | `high.settle_db` | 0.003 (ff_cold) | 0.014 | 0.066 (ss_hot) | dB | at most 0.1 (project) | extracted | W |
| Gate overdrive above the bias | `high.gate_overdrive_v` | 0.45 (ss_hot) | 0.52 | 0.54 (ff_cold) | V |  | extracted | W |
| Sidebands from 50 mV at 30.5 MHz on `vdd` | `pushing.sideband_dbc` | -43.8 (ff_cold) | -39.1 | -34.0 (ss_cold) | dBc | at most -30 | extracted | W |
| **Low range**, `range` = 0, `en` = 1 | | | | | | | | |
| Output power | `low.pout_dbm` | -7.76 (ss_hot) | -5.52 | -4.14 (ff_cold) | dBm | -8 to -4 | extracted | W |
| Overall efficiency | `low.eff_pct` | **5.18** (ss_hot) | 6.47 | 7.13 (ff_cold) | % | at least 6 | extracted | W |
| Power-added efficiency | `low.pae_pct` | 3.33 (ss_hot) | 4.77 | 5.46 (ff_cold) | % |  | extracted | W |
| Input power into `inp` and `inn` | `low.pin_mw` | 0.060 (ss_hot) | 0.074 | 0.090 (ff_cold) | mW |  | extracted | W |
| Power from the 1.2 V rail, steady | `low.pvdd_mw` | 2.42 (ss_cold) | 3.45 | 4.35 (ff_cold) | mW |  | extracted | W |
| Power from the drain supply | `low.pdrain_mw` | 0.69 (ss_hot) | 0.89 | 1.05 (ff_cold) | mW |  | extracted | W |
| Drain voltage at turn-on, share of its peak | `low.zvs_pct` | 13.3 (ff_cold) | 18.8 | 24.9 (ss_hot) | % | at most 20 at tt (project) | extracted | W |
| Carrier change over the kept window | `low.settle_db` | 0.003 (ff_cold) | 0.009 | 0.033 (ss_hot) | dB | at most 0.1 (project) | extracted | W |
| **Asleep**, `en` = 0, carrier running, high-range drain supply | | | | | | | | |
| Current from the 1.2 V rail | `sleep.idd_ua` | 0.013 (ss_cold) | 0.035 | 0.056 (ff_cold) | uA | at most 1 (project) | extracted | W |
| Current from the drain supply | `sleep.idrain_ua` | 0.0000 (ss_cold) | 0.0003 | 0.0004 (ff_cold) | uA | at most 1 (project) | extracted | W |
| Carrier leaking to the load | `sleep.leak_dbm` | -89.2 (ff_cold) | -85.8 | -81.6 (ss_hot) | dBm |  | extracted | W |
| **Waking**, `en` rising with the carrier running | | | | | | | | |
| Time to within 0.1 dB of the final level, high range | `wake.settle_ns` | 5.7 (ff_cold) | 11.8 | 30.7 (ss_hot) | ns | at most 100 (project) | extracted | W |
| Time to within 0.1 dB of the final level, low range | `wake_low.settle_ns` | 14.3 (ss_cold) | 23.3 | 23.3 (tt) | ns | at most 100 (project) | extracted | W |
| Peak drain voltage over the wake, high range | `wake.vds_peak_v` | 2.16 (ss_hot) | 2.84 | 3.28 (ff_cold) | V | at most 3.4 at ff_cold (project) | extracted | W |
| **Standby**, `en` = 1, carrier held low | | | | | | | | |
| Current from the 1.2 V rail, high range | `quiet.idle_ma` | 0.447 (ss_cold) | 0.924 | 1.161 (ff_cold) | mA |  | extracted | W |
| Current from the drain supply, high range | `quiet.idle_drain_ma` | 5.84 (ss_cold) | 12.25 | 15.75 (ff_cold) | mA |  | extracted | W |
| Current from the 1.2 V rail, low range | `quiet_low.idle_ma` | 0.150 (ss_cold) | 0.290 | 0.341 (ff_cold) | mA |  | extracted | W |
| Current from the drain supply, low range | `quiet_low.idle_drain_ma` | 1.50 (ss_cold) | 2.97 | 3.57 (ff_cold) | mA |  | extracted | W |
| Largest line at the load, 50 MHz to 10 GHz, one drain kicked, high range | `quiet.max_line_dbm` | -283 (ff_cold) | -283 | -279 (ss_cold) | dBm | at most -60 | extracted | W |
| Largest line at either drain, high range | `quiet.max_drain_line_dbm` | -208 (tt) | -208 | -198 (ff_cold) | dBm | at most -60 (project) | extracted | W |
| Largest line at the load, low range | `quiet_low.max_line_dbm` | -296 (ss_hot) | -296 | -289 (ss_cold) | dBm | at most -60 (project) | extracted | W |
| Largest line at either drain, low range | `quiet_low.max_drain_line_dbm` | -322 (ff_cold) | -192 | -192 (tt) | dBm | at most -60 (project) | extracted | W |
| Lowest real part at the drains, differential, 10 MHz to 10 GHz | `zdrain.min_real_diff_ohm` | 13.7 (ff_cold) | 13.7 | 13.8 (ss_cold) | ohm | at least 0 (project) | extracted | W |
| Lowest real part at the drains, common mode | `zdrain.min_real_cm_ohm` | 5.52 (ff_cold) | 5.54 | 5.57 (ss_cold) | ohm | at least 0 (project) | extracted | W |
| **Bias start-up** | | | | | | | | |
| `vbias` | `startup.vbias_op_v` | 0.815 (ff_cold) | 0.880 | 0.931 (ss_hot) | V |  | extracted | W |
| Distance from the operating point at 1.5 us, ramped or already-up rail | `startup.error_mv` | 0.0003 (ss_cold) | 0.017 | 0.025 (ss_hot) | mV | at most 5 (project) | extracted | W |
| Start-up's `sense` node at the end of the wake, larger of the two ranges | `wake.sense_v`, `wake_low.sense_v` | 0.013 (ss_hot) | 0.017 | 0.022 (ff_cold) | V | at most 0.1 (project) | extracted | W |
| Second harmonic, 8 mismatch samples at tt | `high.h2_dbc` | -62.9 | | -40.5 | dBc | at most -40 (stretch) | extracted | W |
| **Carrier input** | | | | | | | | |
| Capacitance at `inp`, carrier held low | `input.cin_low_ff` | 70.9 (ss_hot) | 73.0 | 75.1 (ff_cold) | fF | | extracted | P |
| Capacitance at `inp`, carrier held high | `input.cin_high_ff` | 70.6 (ss_hot) | 73.0 | 75.4 (ff_cold) | fF | | extracted | P |

Three notes on the figures:

- The transient figures are averaged over carrier cycles 80 to 400 of a run that starts the carrier at cycle 0. The carrier is settled by cycle 80 (`settle_db`), but the local rails are still drooping, so the power from the 1.2 V rail adds back the charge that the rail capacitors give up over the window (`high.rail_discharge_mw`, 0.21 mW at tt). The figures above are therefore the steady rail power of a long burst.
- The second harmonic of the matched pair is as low as the balun's symmetry and the bias mirrors allow. The mismatch row shows what a real pair gives.
- The input power is the mean of voltage times current at `inp` and `inn`, after the benches' 50 ohm source resistors, so it leaves out what those resistors dissipate. The power-added efficiency is the output less that input power, over all DC power.

### Input capacitance

The capacitance is the imaginary part of the small-signal admittance at `inp` at 2.44 GHz, divided by the angular frequency, with both carrier inputs held at a DC level through 50 ohm, the high range selected and the drains at `vdrain_high`. `inn` was not measured, but the two sides are one drawing and its mirror image. It contains the four extracted NAND inputs of one side and the drawn carrier bus across them. The runs are `signoff sim signoff/ribe.toml input --corner CORNER --samples 0 --out build/runs/input_CORNER`, bench `benches/input.sp`, on commit 1e6e1b1 (P).

| Corner | Carrier held low (fF) | Carrier held high (fF) |
|---|---|---|
| tt | 73.0 | 73.0 |
| ss_cold | 71.6 | 71.5 |
| ss_hot | 70.9 | 70.6 |
| ff_cold | 75.1 | 75.4 |

With the pre-drivers drawn the capacitance at tt fell from 110.5 fF (the same bench on commit 648dad8, core alone drawn) to 73.0 fF. The schematic's 10 fF estimate for the carrier line is gone, and the extracted devices leave out the kit's own estimate of overlap and fringe capacitance (`pre_layout=0`, about 36 fF on the four carrier gates) in favour of the drawn wiring (design note "ribe_predrive layout"). The two static states now read the same within 0.3 fF. With the 50 ohm source of the benches this is a time constant of under 4 ps, against the carrier's 30 ps edges. The figures are taken at the two static states. While the carrier switches, each NAND input also carries the Miller charge of its output swing, which this bench does not see.

### Standby, sleep and what a burst costs

Between bursts Ribe can wait in standby or asleep. In standby (`en` = 1, carrier held low) the switches sit at their bias, above threshold, so the drain supply draws nearly as much current as it does while transmitting (12.3 mA against 11.9 mA at tt in the high range), and the 1.2 V rail feeds the bias. Asleep (`en` = 0) the bias is unfed and the switch gates sit at vss, so both supplies draw leakage alone, with the drain supply still up and the carrier still running at the inputs. The figures are from run W: `quiet` and `quiet_low` for standby, `sleep` for sleep.

| State | Corner | From `vdd` (mA) | From `vdrain` (mA) |
|---|---|---|---|
| standby, high range | tt / ss_cold / ss_hot / ff_cold | 0.924 / 0.447 / 0.699 / 1.161 | 12.25 / 5.84 / 9.07 / 15.75 |
| standby, low range | tt / ss_cold / ss_hot / ff_cold | 0.290 / 0.150 / 0.237 / 0.341 | 2.97 / 1.50 / 2.37 / 3.57 |
| asleep, high-range drain | tt / ss_cold / ss_hot / ff_cold | 0.000035 / 0.000013 / 0.000055 / 0.000056 | under 0.000001 at every corner |

The sleep currents are averages over carrier cycles 480 to 800 of an 800-cycle transient that starts asleep, and the bench refuses a run whose current still moves by more than 0.1 uA across that window. ngspice's own operating point of the sleeping circuit does not converge (the core's nodes sit at zero current) and falls back to a transient one, which is why no figure is read from it. No pad or ESD device is in the circuit, so their leakage is not counted.

As an example, take a 1 ms burst in the high range every 100 ms at tt (a duty cycle of 1%). The burst itself takes 21.1 mW for 1 ms, 21.1 uJ. The 99 ms between bursts cost the following, and the average power follows from the sum.

| Between bursts | Energy in 99 ms | Average power over 100 ms |
|---|---|---|
| asleep, both supplies up | 0.004 uJ | 0.211 mW |
| standby, both supplies up | 1,140 uJ (11.5 mW) | 11.6 mW |
| standby, drain supply switched off | 110 uJ (1.11 mW) | 1.31 mW |

Waking takes at most 31 ns at any corner (`wake.settle_ns`), which is 0.65 nJ at the burst's power, so sleeping between bursts costs nothing that these figures can show. Standby with the drain supply left on costs 54 times the burst itself.

## Typical curves

The three plots below are made by `make plots`, which runs the benches `high`, `pushing` and `input` at tt into `build/plots/BENCH` (`signoff sim signoff/ribe.toml BENCH --corner tt --samples 0 --out build/plots/BENCH`, three blocks extracted) and then the plot scripts. Run P of these plots is `make plots` on commit 1e6e1b1.

![Drain, gate and bias waveforms, high range, tt](waveforms_tt.png)

*Drains, segment 1 gates and `vbias` over carrier cycles 398 to 400, high range, tt, run P. Made by `doc/plot_waveforms.py` from `build/plots/high/spec/high/tt/high.dat`.* Each drain peaks at 2.81 V and rests at 0.08 to 0.16 V while its switch conducts. The gate rises through `vbias` (0.873 V on average) as the drain reaches the bottom of its fall, at 0.15 V, which is the 5% of `high.zvs_pct`. The gate swings from 0.32 to 1.39 V. These two cycles differ from the two before them by under 0.1 mV.

![Spectrum at the load, high range, tt](spectrum_tt.png)

*Spectrum at the load from 0 to 10 GHz over kept cycles 80 to 400, high range, tt, with the carrier and its harmonics marked. Made by `doc/plot_spectrum.py` from `build/plots/high/spec/high/tt/high.dat` with `ribe.spectrum` (Hann window, 7.625 MHz bins).* The third harmonic is the largest at -25.5 dBc (run P). The even harmonics of the matched pair cancel in the balun. The floor near -140 dBm is the simulation's numerical floor.

![Supply pushing sidebands, tt](pushing_tt.png)

*Spectrum at the load within 100 MHz of the carrier with 50 mV at 30.5 MHz on `vdd`, high range, tt. Made by `doc/plot_pushing.py` from `build/plots/pushing/spec/pushing/tt/pushing.dat`.* The 30.5 MHz sidebands are at -39.1 and -39.2 dBc, and the second-order ones at 61 MHz near -77 dBc (run P). The Hann window spreads every line into its two neighbouring bins at -6 dB, which gives the lines at 7.6 MHz beside the carrier and at 22.9 and 38.1 MHz beside the sidebands.

## Model figures and curves

The figures and curves in this section are made by the Python model of Ribe (`ribe/model.py`, design note "The model"). The `model` bench takes the model's parameters from block runs of the extracted core, the pre-drivers, the network and the rail filters at one corner, in both ranges, and runs the `high`, `low` and `pushing` transients on the same netlists to compare against. The model then solves the periodic steady state of the class-E pair in about 30 ms, quickly enough to sweep the drain supply, the 1.2 V rail, the carrier frequency and the load, which the transistor benches do not.

The figures below are from the model bench at each corner (run M: `signoff sim signoff/ribe.toml model --corner CORNER --samples 0 --out build/model/CORNER`, as `make model` runs it, on commit 7b74a8b). CI's whole sign-off run of commit 7b74a8b printed the same figures at tt. Each error is the model less the transistors of the same bench run. The specification compares the model with the transistors at tt, where `model.pout_error_db` is a row, and the project holds the sideband's error within 3 dB there (`model_sideband`). At the other corners the errors are printed only.

| Figure | Bench figure | tt | ss_hot | ff_cold | Unit | Limit | From |
|---|---|---|---|---|---|---|---|
| Output power, high range | `model.pout_dbm` | 6.29 | 4.37 | 7.27 | dBm | | model |
| Model less transistors, output power | `model.pout_error_db` | +0.08 | +0.29 | +0.05 | dB | -0.5 to 0.5 at tt | model and extracted |
| Drain efficiency, high range | `model.drain_eff_pct` | 40.0 | 31.7 | 44.2 | % | at least 40 at tt (stretch) | model |
| Model less transistors, drain efficiency | `model.drain_eff_error_pct` | -1.2 | +0.8 | -2.0 | points | | model and extracted |
| Overall efficiency, high range | `model.eff_pct` | 20.07 | 16.60 | 21.06 | % | | model |
| Model less transistors, overall efficiency | `model.eff_error_pct` | +0.28 | +1.01 | -0.07 | points | | model and extracted |
| Peak drain voltage | `model.vds_peak_v` | 2.85 | 2.22 | 3.29 | V | | model |
| Model less transistors, peak drain voltage | `model.vds_peak_error_v` | +0.028 | +0.074 | +0.010 | V | | model and extracted |
| Sidebands from 50 mV at 30.5 MHz on `vdd` | `model.sideband_dbc` | -39.8 | -36.0 | -43.6 | dBc | at most -30 at tt (project) | model |
| Model less transistors, sidebands | `model.sideband_error_db` | -0.71 | -0.52 | +0.20 | dB | -3 to 3 at tt (project) | model and extracted |
| Output power, low range | `model.pout_low_dbm` | -5.78 | -8.12 | -4.32 | dBm | | model |
| Model less transistors, low-range output | `model.pout_low_error_db` | -0.26 | -0.36 | -0.17 | dB | | model and extracted |
| Overall efficiency, low range | `model.eff_low_pct` | 6.09 | 4.76 | 6.83 | % | | model |
| Model less transistors, low-range efficiency | `model.eff_low_error_pct` | -0.38 | -0.42 | -0.30 | points | | model and extracted |
| Rail power of the drains' motion, high range | `model.prail_moving_mw` | 0.46 | 0.62 | 0.17 | mW | | model |

The model reads the high range's output within 0.1 dB of the transistors at tt and ff_cold and 0.29 dB high at ss_hot, and the low range's 0.17 to 0.36 dB low. Its drain efficiency reads 1.2 points under the transistors' at tt, so the stretch row `drain_eff_model` (at least 40% on the model) is missed at 39.998%. It was met at 43.9% before the drain's loss was in the model (design review, entry 48). The model no longer prints a turn-on figure or harmonics, because no transistor run backed them.

### Transistor checks

Ten points were run on transistors at tt on the circuit of commit 7b74a8b with the model bench's netlists (`make model-checks`, which writes `doc/model_checks.csv`): seven of the high range, the pushing bench at the five of those whose rail is the corner's, and three of the low range. The frequency sweep is not checked, because the transistor benches' windows are fixed to 2.44 GHz. No point left the model's tables.

| Point | Output, model / transistors (dBm) | Error (dB) | Overall efficiency, model / transistors (%) | Error (points) | Drain efficiency error (points) | Drain peak error (V) | Sidebands, model / transistors (dBc) | Error (dB) |
|---|---|---|---|---|---|---|---|---|
| High, corner values | 6.29 / 6.21 | +0.08 | 20.07 / 19.78 | +0.28 | -1.2 | +0.028 | -39.8 / -39.1 | -0.71 |
| High, drain supply 0.70 V | 4.63 / 4.57 | +0.06 | 16.42 / 16.17 | +0.25 | -2.0 | +0.007 | -39.7 / -39.2 | -0.48 |
| High, drain supply 1.00 V | 7.65 / 7.55 | +0.10 | 22.88 / 22.53 | +0.35 | -0.6 | +0.059 | -39.9 / -39.0 | -0.94 |
| High, rail 1.08 V | 5.86 / 5.70 | +0.16 | 20.52 / 19.76 | +0.76 | -0.1 | +0.061 | | |
| High, rail 1.32 V | 6.54 / 6.49 | +0.06 | 18.96 / 18.95 | +0.01 | -1.9 | +0.010 | | |
| High, 150 ohm load (reflection +0.5) | 3.65 / 3.57 | +0.08 | 12.87 / 12.48 | +0.39 | -1.4 | +0.051 | -40.1 / -39.1 | -0.96 |
| High, 16.7 ohm load (reflection -0.5) | 6.35 / 6.33 | +0.01 | 16.86 / 17.08 | -0.22 | -0.5 | +0.004 | -39.2 / -38.6 | -0.56 |
| Low, drain supply 0.25 V | -7.28 / -6.95 | -0.32 | 4.62 / 4.96 | -0.34 | -4.0 | -0.029 | | |
| Low, drain supply 0.30 V | -5.78 / -5.52 | -0.26 | 6.09 / 6.47 | -0.38 | -3.1 | -0.029 | | |
| Low, drain supply 0.35 V | -4.53 / -4.30 | -0.23 | 7.54 / 7.98 | -0.44 | -2.5 | -0.028 | | |

The overall efficiency agrees within 0.76 points at every point. In the high range the model's drain supply power reads 0.3 to 0.6 mW high and its rail power 0.3 to 0.7 mW low at six of the seven points (0.1 mW high into 16.7 ohm), and the two nearly cancel. A likely cause, not shown by a run, is the switch's channel charge: the rail supplies it as the gate rises, the gate's fall hands part of it to the drain, and the model's constant gate-drain capacitance leaves that transfer out (design note "The model"). The pushing bench and the model's tone run hold the tone on the corner's rail, so the points at other rails have no sideband. At the load points the transistors' harmonics see the resistor while the model's see 50 ohm.

### Curves

The curves are made by `make sweep` and `make loadpull`, which run `ribe/sweeps.py` on the parameter files of run M at tt, ss_hot and ff_cold (commit 7b74a8b). No point of either failed to converge. Each row of their CSVs carries the drain's lowest and highest values and `out_of_table`, which names the table that a point leaves. Such a point is marked in the plots and its figures are kept.

![Output power and efficiency against the drain supply](sweep_vdrain.png)

*Output power, efficiency, peak and lowest drain voltage and pushing sidebands against the drain supply, high range, model, rail at each corner's value. Made by `ribe/sweeps.py` (`make sweep`), data in `doc/sweep_vdrain.csv`.* From 0.70 to 1.00 V the output rises from +4.63 to +7.65 dBm at tt, about 10 dB per volt, and the peak drain voltage from 2.33 to 3.35 V. At ff_cold the model's peak reaches 3.4 V at about 0.93 V of drain supply and 3.68 V at 1.00 V (the model reads the peak at 0.90 V 0.010 V above the transistors), so the drain supply must not exceed its 0.90 V maximum at the fast corner. The sidebands move by less than 0.6 dB over the sweep at every corner.

![Output power and efficiency against the 1.2 V rail](sweep_rail.png)

*The same against the 1.2 V rail, high range, model, drain supply at each corner's value. Made by `ribe/sweeps.py` (`make sweep`), data in `doc/sweep_rail.csv`.* A higher rail drives the switch harder, which raises the output by 0.68 dB at tt from 1.08 to 1.32 V but costs more pre-driver power, so the overall efficiency falls from 20.5 to 19.0%. The model has no sidebands at a rail other than the corner's, because its tone run holds the rail there, so this plot has no sideband panel.

![Output power and efficiency against the carrier frequency](sweep_frequency.png)

*The same against the carrier frequency over the band, high range, model. Made by `ribe/sweeps.py` (`make sweep`), data in `doc/sweep_frequency.csv`.* The output moves by less than 0.04 dB across 2.400 to 2.4835 GHz at every corner, the sidebands by less than 0.2 dB, and the peak drain voltage falls by 0.06 to 0.16 V from the low to the high end. The model keeps the gate waveform's shape in phase at other frequencies, so it ignores the small change of the chain delay as a share of the period, and it takes the tone run's 80 cycles as one tone period at every carrier.

![Low range against the drain supply](sweep_vdrain_low.png)

*Output power, efficiency and peak and lowest drain voltage against the low range's drain supply, model, rail at each corner's value. Made by `ribe/sweeps.py` (`make sweep`), data in `doc/sweep_vdrain_low.csv`.* From 0.25 to 0.35 V the low range's output rises from -7.28 to -4.53 dBm at tt, -9.12 to -6.62 dBm at ss_hot and -6.29 to -3.42 dBm at ff_cold, about 27 dB per volt, and its overall efficiency from 4.6 to 7.5% at tt. The model reads the low range 0.23 to 0.32 dB under the transistors over this sweep at tt (section "Transistor checks").

![Load-pull contours](loadpull.png)

*Output power and overall efficiency against the load reflection at `rfout` (50 ohm reference, magnitude up to 0.5), high range, model, the harmonics at 50 ohm. Grey dots mark the loads whose drain goes below the capacitance sweep (-0.3 V), whose figures are kept but rest on the junction law beyond its points. Made by `ribe/sweeps.py` (`make loadpull`), data in `doc/loadpull.csv`.* At tt the output peaks at +6.84 dBm at a reflection of 0.35 at 210 degrees and falls to +3.40 dBm at 0.5 at 40 degrees. At ff_cold the highest peak drain voltage among the loads inside the tables is 3.46 V, and a reflection of 0.5 near 75 degrees reads 3.78 V, outside them. 63 of the 721 loads at tt (reflections of 0.35 and more, between 40 and 145 degrees) and 232 at ff_cold (0.15 and more) leave the tables, and none at ss_hot.

## Ruggedness

An antenna worn on the body detunes, and the drain peak of the class-E pair follows the load. The high range was run on transistors at ff_cold, the stress row's corner, into a resistor behind a lossless 50 ohm line at eight phases of VSWR 2:1, at two phases of VSWR 3:1, and with the drain supply lowered, and the model was run at the same loads (design note "Ruggedness into a mismatched load"). The line gives each harmonic the carrier's reflection magnitude at its own multiple of the phase, in the bench and the model alike. The table is run R (`make -j7 ruggedness` on commit 11fa550, with the core, the bias and the pre-drivers extracted and 1 ps steps), which writes `doc/ruggedness.csv` and the plot below. The carrier is the output at 2.44 GHz alone, which is what the model is compared with.

| VSWR | `vdrain` (V) | Phase (deg) | Load (ohm) | Drain peak, transistors / model (V) | Model error, peak (V) | Carrier, transistors / model (dBm) | Model error, carrier (dB) | Drain supply current (mA) |
|---|---|---|---|---|---|---|---|---|
| 2:1 | 0.90 | 0 | 100 | 3.484 / 3.544 | +0.060 | +5.53 / +5.72 | +0.19 | 9.9 |
| 2:1 | 0.90 | 45 | 69.5 + j36.8 | 3.645 / 3.695 | +0.050 | +5.69 / +5.86 | +0.17 | 11.6 |
| 2:1 | 0.90 | 135 | 28.1 + j14.9 | 3.475 / 3.525 | +0.050 | +7.43 / +7.63 | +0.20 | 16.5 |
| 2:1 | 0.90 | 180 | 25 | 3.079 / 3.145 | +0.065 | +7.99 / +8.28 | +0.28 | 16.4 |
| 2:1 | 0.90 | 225 | 28.1 - j14.9 | 2.782 / 2.832 | +0.050 | +7.64 / +7.82 | +0.17 | 13.1 |
| 2:1 | 0.90 | 315 | 69.5 - j36.8 | 3.203 / 3.282 | +0.079 | +5.88 / +6.12 | +0.23 | 9.1 |
| 3:1 | 0.90 | 0 | 150 | 3.575 / 3.629 | +0.054 | +4.25 / +4.42 | +0.17 | 8.7 |
| 2:1 | 0.84 | 45 | 69.5 + j36.8 | 3.388 / 3.434 | +0.046 | +5.08 / +5.26 | +0.18 | 10.7 |
| 2:1 | 0.84 | 60 | 57.1 + j37.1 | 3.402 / 3.447 | +0.046 | +5.25 / +5.43 | +0.18 | 11.4 |
| 2:1 | 0.84 | 70 | 50.3 + j35.5 | 3.397 / 3.443 | +0.046 | +5.40 / +5.58 | +0.18 | 11.9 |
| 2:1 | 0.83 | 0 | 100 | 3.192 / 3.249 | +0.057 | +4.80 / +5.01 | +0.20 | 8.9 |
| 2:1 | 0.83 | 45 | 69.5 + j36.8 | 3.345 / 3.391 | +0.046 | +4.97 / +5.16 | +0.18 | 10.5 |
| 2:1 | 0.83 | 60 | 57.1 + j37.1 | 3.359 / 3.404 | +0.045 | +5.15 / +5.33 | +0.18 | 11.2 |
| 2:1 | 0.83 | 70 | 50.3 + j35.5 | 3.354 / 3.399 | +0.045 | +5.29 / +5.48 | +0.18 | 11.7 |
| 2:1 | 0.83 | 90 | 40 + j30 | 3.330 / 3.372 | +0.041 | +5.67 / +5.85 | +0.18 | 12.7 |
| 2:1 | 0.83 | 135 | 28.1 + j14.9 | 3.195 / 3.240 | +0.045 | +6.73 / +6.94 | +0.21 | 15.1 |
| 2:1 | 0.83 | 180 | 25 | 2.832 / 2.888 | +0.057 | +7.30 / +7.58 | +0.28 | 15.0 |
| 2:1 | 0.83 | 225 | 28.1 - j14.9 | 2.558 / 2.600 | +0.042 | +6.96 / +7.12 | +0.16 | 12.1 |
| 2:1 | 0.83 | 315 | 69.5 - j36.8 | 2.933 / 3.005 | +0.072 | +5.16 / +5.39 | +0.23 | 8.3 |

Four runs of R did not finish, and the CSV lists them as failed (design note "Ruggedness into a mismatched load", section "Results"). For those loads the transistor figures come from elsewhere, and they have no model column here. VSWR 2:1 at 0.90 V reads 3.620 V (+6.45 dBm) at 90 degrees and 2.897 V (+6.72 dBm) at 270 degrees in the same target at 2 ps on commit ea2cecd, and 2.661 V (+6.01 dBm) at 0.83 V and 270 degrees in a hand rerun at 1 ps. VSWR 3:1 at 0.90 V reads 3.775 V (+4.50 dBm) at 45 degrees at 2 ps (ea2cecd) and 3.755 V at 90 degrees in a hand rerun at 1 ps. Because the 90 degree run at VSWR 2:1 was missing, R chose 0 and 45 degrees for VSWR 3:1.

With the drain at 0.90 V, four of the eight phases of VSWR 2:1 take the drain above the specification's 3.4 V stress limit, up to 3.645 V at 45 degrees. Three design changes were tried (design note "Ruggedness into a mismatched load", section "Attempts"), and each one that held the peak made another row miss, so the design is unchanged and the miss stays on the pending list. The model puts the worst point between the eight phases near 60 degrees, where 0.84 V reads 3.402 V. The highest drain supply at which every phase of VSWR 2:1 holds under 3.4 V at ff_cold is therefore 0.83 V, with 3.359 V at 60 degrees. A system that can meet VSWR 2:1 at the fast corner must hold the high range's drain supply at 0.83 V or below, which costs about 0.7 dB of output at every load, or protect the amplifier by other means.

The model columns of this table and the plot's contours are the model as it stood at commit 11fa550, before its drain loss and the rail charge of the drains' motion (design note "The model"). That model read the drain peak 0.041 to 0.079 V high and the carrier 0.16 to 0.28 dB high at every load, the same sign and size as its error into 50 ohm at ff_cold (+0.25 dB in run R's model bench). Its peak could therefore aim a supply or a load, and the transistors confirm it. The ruggedness target was not run again on the present model, whose error into 50 ohm at ff_cold is +0.010 V on the drain peak and +0.05 dB on the carrier (run M).

![Drain peak at ff_cold into VSWR 2:1 and 3:1, drain at 0.90 V](ruggedness.png)

*Drain peak on transistors at each load of run R with the drain at 0.90 V, on the reflection plane at `rfout`, with the model's drain peak over the plane as grey contours (3.4 V drawn bold). Red rings mark the loads above 3.4 V. Made by `ribe/ruggedness.py` from the runs in `build/ruggedness/runs` and the model bench of the same run.*

## Layout

![ribe_core layout](ribe_core.png)

*`ribe_core`, with the p side on the left as the mirror image of the n side. The switch rows are at the top beside the drain spines, the coupling capacitors below them and the last inverters at the outer edges.*

![ribe_bias layout](ribe_bias.png)

*`ribe_bias`. The two local rails' mirror rows are at the top, one drawing and its mirror image, over a channel of Metal3 tracks. The replicas, the constant-gm pair and the decode sit in two guard rings below it, and the caps of `vbias` and `vbias_aux` at the lower left.*

![ribe_predrive layout](ribe_predrive.png)

*`ribe_predrive`, the eight NANDs, with the p side's four on the left as the mirror image of the n side's. The local rails run along the top and ground along the bottom.*

The plots are made by `doc/plot_layout.py` from `build/gds` (`make layout`).

| Block | Size | Area |
|---|---|---|
| `ribe_core` | 231.11 x 138.32 um | 31,967 um² |
| `ribe_bias` | 158.77 x 62.91 um | 9,988 um² |
| `ribe_predrive` | 36.02 x 19.72 um | 710 um² |

Each drawn block passes DRC and LVS in its own configuration in `signoff/`, and every bench simulates the three extracted. The coils, the local rails and the routes between the blocks are not drawn. The rail filters hold 2 x 240 cap_cmim plates of 71.6 um square, about 2.5 mm² (from the cell netlist), and the README's area table puts the whole amplifier near 2.85 mm² with the coils estimated.

## Application notes

### Burst sequence

Ribe waits between bursts asleep, with both supplies up and the carrier free to run at its inputs. The sequence below is the one that the benches `wake` and `wake_low` and the cases of `make modes` run (run W for the first two, `doc/modes.csv` for the others).

1. Bring up the 1.2 V rail and the drain supply with `en` low. The local rails follow with 18 ns, and no run covers the power-up itself, so allow about 100 ns (five time constants) before the first burst. Asleep both supplies draw under 0.06 uA at the four corners.
2. Set `range` for the next burst and move the drain supply to its level (table below). Asleep this costs nothing, and the order does not matter.
3. Raise `en` about 40 ns before the burst's first symbol. The bias starts from zero, and the carrier at the load is within 0.1 dB of its final level 12 ns (tt) to 31 ns (ss_hot) after `en` in the high range and 14 to 23 ns in the low range. The carrier may already be running when `en` rises. During the wake the drain peaks at 3.28 V at ff_cold, 8 mV above steady operation and inside the 3.4 V limit.
4. At the end of the burst, lower `en`. With the carrier still running, the output falls 60 dB within 2.5 ns at every corner in `make modes` on commit d16a1b9, before the bias was drawn. The drawn bias's decode is slower, so it takes longer at the slow corners in both ranges and at tt in the high range. Asleep, the carrier then leaks -82 to -89 dBm to the load (run W).

Standby, with `en` high and the carrier stopped, is the old way to wait and costs the drain supply's 12 mA at tt (section "Standby, sleep and what a burst costs"). If the carrier is stopped while `en` is high, it starts again within 0.07 dB of its final level by cycle 80 (33 ns) at every corner. The coupling capacitors block DC, so the gates return to their bias whichever level the carrier stops at.

### Range pin and the two drain levels

| `range` | Segments switching | Drain supply | Bank |
|---|---|---|---|
| 1 | 1 to 4 | `vdrain_high`, 0.80 to 0.90 V | on |
| 0 | 1 | `vdrain_low`, 0.30 V +/- 5% | off |

`range` is a static pin. The simplest change is made asleep (step 2 above). `make modes` also changes it with `en` high on the whole circuit at the four corners (extracted core, commit d16a1b9, `doc/modes.csv`). The range pin and the drain supply change at the same instant, and the drain ramps linearly between its two levels over 50 ns, as a patch regulator might move it. With the carrier running, the settling time counts from that instant. With the carrier stopped, the carrier starts 30 ns after the ramp ends and the time counts from its start. Either way it ends when the carrier stays within 0.1 dB of its final level.

| Case | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Low to high, carrier running | 49.2 ns | 49.6 ns | 48.8 ns | 49.2 ns |
| High to low, carrier running | 50.0 ns | 50.0 ns | 50.0 ns | 50.0 ns |
| Low to high, carrier stopped | 4.9 ns | 32.8 ns | 32.8 ns | 4.1 ns |
| High to low, carrier stopped | 16.8 ns | 26.2 ns | 25.8 ns | 10.2 ns |

With the carrier running, the output follows the drain ramp and settles as the ramp ends, so a slower regulator only stretches the change. `vbias_aux` comes up within the 50 ns ramp after a change to the high range. With the carrier stopped, the time is that of the carrier's own start, in which `vbias` takes back the charge that the gate returns push into it. No run takes a drain above 3.285 V, the steady high-range peak at ff_cold, or below -0.23 V (ff_cold, as `en` falls). Earlier revisions needed up to 106 ns after a change to the high range at ss_cold, before the aux mirror was resized for the wake (design note "Sleep mode").

### The 1.2 V rail

The rail must stay within 1.08 to 1.32 V. While transmitting in the high range it supplies 9.1 mA at tt and about 10 mA at ff_cold, and in the low range about 2.9 mA at tt (run W). When the carrier starts, this current rises from the idle 0.9 mA (tt) with the local filter's 18 ns time constant, so the rail sees a step of about 8 mA with an 18 ns rise rather than a sharp edge.

In the low range the rail's power grows faster than the output, so with the rail at 1.32 V the overall efficiency also fails 6% at tt and, at 85 C, with fast and slow devices, where it is lowest.

Ripple on the rail moves the switch edges and appears as carrier sidebands. 50 mV at 30.5 MHz gives -34.0 dBc at the worst corner (ss_cold) against the -30 dBc limit. For small tones the sidebands grow in proportion to the tone, so about 80 mV at 30.5 MHz would reach the limit at ss_cold (an estimate, not run). The local filter is 10 ohm and 1.85 nF, the same 18 ns as the 5 ohm and 3.7 nF before, whose rejection at 30.5 MHz the second design review put at 10.8 dB at tt and 9.3 dB at ff_cold. It rejects much less near and below its corner near 8.7 MHz, so ripple at a few megahertz reaches the chain almost whole. No tone other than 30.5 MHz has been run.

Every bench feeds the rail from an ideal source through 0.2 ohm. A regulator with a higher output impedance during the burst start has not been run.

### The drain supply

In the high range at tt the drain supply delivers 11.9 mA on average (run W). Its current also carries a few milliamperes at 4.88 GHz, because the even harmonics of the two drains are in phase and add at the feed coils' common node (4.1 mA peak on the circuit of commit 0bd33e0, not measured again). `vdrain` has no decoupling inside Ribe. Every bench feeds it from an ideal source through 0.2 ohm, so the chip must decouple `vdrain` close to the feed coils at the carrier's even harmonics. At those harmonics the drains see only the feed coils and the switches, which is what the class-E waveform assumes (design note "Output network"). A `vdrain` node that moves at 4.88 GHz adds to that load, and no run has one.

The output power follows the drain supply at about 10 dB per volt at tt (model, section "Curves"). The peak drain voltage follows it too, and at ff_cold it passes 3.4 V at about 0.93 V, so the 0.90 V maximum of the high range must hold at the fast corner. Into a load of VSWR 2:1 the peak passes 3.4 V above 0.83 V (section "Ruggedness").

### Carrier input

`inp` and `inn` take full-swing CMOS levels from the 1.2 V logic, exactly complementary. Each input presents 70.6 to 75.4 fF over the corners (section "Input capacitance"). Skew between the two inputs and a duty cycle other than 50% have not been run.

### Output

`rfout` is driven by the balun secondary through its 1.2 pF series capacitor, so it carries no DC from Ribe. It is meant for a 50 ohm load. The load that the drains see moves with the MIM corner in resistance only (148 + j100 to 173 + j109 ohm), and the crossings of the corners show what that leaves (design note "Corner crossings"). The third harmonic at the load is -22.2 to -30.5 dBc over the corners, so the antenna path needs its own filtering at 7.3 GHz. A load other than 50 ohm moves the output by about +0.55 to -2.9 dB at tt for reflections up to 0.5 (model load-pull). At ff_cold with the drain at 0.90 V, a reflection of 1/3 (VSWR 2:1) at four of eight phases drives the drain above its 3.4 V stress limit, so an antenna that can detune that far needs the drain supply held at 0.83 V or an isolator (section "Ruggedness").

## Not covered

- The coils are written as ideal inductors with Q = 12 at 2.44 GHz. Their self-resonance, substrate loss and layout are not modelled.
- The rail filters and the network are simulated as schematics, and the routes between the drawn blocks as a 5 fF estimate on each NAND output.
- No ESD, pad or package parasitic is included.
- At transistor level only 2.44 GHz has been run, and loads other than 50 ohm only at ff_cold (section "Ruggedness").
- No noise analysis has been run.
- Sleep has been run with `range` high and the drain at its high level only. The low range sleeps through the same devices, but no run shows its figure.
