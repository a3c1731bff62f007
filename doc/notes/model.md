# The model

`ribe/model.py` solves one drain of the pair over one carrier period and takes the other drain as the same waveform half a period later. The unknowns are the drain voltage `v` at 256 instants, and the equation at each instant is Kirchhoff's current law at the drain:

    I_sw(g1, g2, v) + dQ(v)/dt - C_gd1 dg1'/dt - C_gd2 dg2'/dt + (Y_net + Y_rest) v = (vdrain - v_dc) / R_feed at DC

Time derivatives are taken by FFT and the linear terms act harmonic by harmonic, so charge is conserved. The system is solved by damped Newton on its analytic Jacobian in 8 to 10 steps (about 30 ms). The output at `rfout` follows from the network's three-port admittance and the drain harmonics. Each term comes from a block run at the same corner, and each has a test in `tests/test_model.py` whose answer is known in closed form and which fails if the term is doubled or its sign is flipped.

| Term | Equation | Block run | Known-answer test |
|---|---|---|---|
| Switch | `I_sw = I_1(g1, v) + I_234(g2, v) - I_234(0, v)` from DC tables, gates -0.2 to 1.8 V, drain -1 to 4 V | `switch` | `test_ideal_class_e_power`, `test_nonlinear_switch_converges_with_power_balance` |
| Gates following the drain | `g = g' + K(kf) v` at each harmonic, `K` about 0.024 + j0.019 at the carrier at tt | `cdrain_high`, `cdrain_low` | `test_gates_follow_the_drain_through_a_constant_coupling` |
| Drain charge | `C(v) = C_fixed + C_j / (1 + v/phi)^m`, fitted to 15 points from -0.3 to 3.9 V with the gates free to follow | `cdrain_*` | `test_charge_is_the_integral_of_the_capacitance` |
| Drive edges | `C_gd dg'/dt`, 48 fF for segment 1 and 98 fF for segments 2 to 4 at tt | `cdrain_*` | `test_drive_edges_through_the_gate_drain_capacitance` |
| Rest of the drain admittance | `Y_rest(kf) = Y_dd(kf) - j k w C(vdrain)` at each harmonic, 0.21 mS at the carrier and 1.7 mS at the fourth harmonic at tt | `cdrain_*` | `test_drain_loss_joins_the_network_admittance`, `test_capacitive_drain_loss_is_a_larger_capacitance` |
| Network | `Y11(kf) + (-1)^k Y12(kf)` with `rfout` terminated in the load's reflection, the feed coil's resistance at DC | `network` | `test_ideal_network_as_each_drain_sees_it`, `test_load_reflection_moves_output_power` |
| Local rail | `V_local = V_rail - R_filter I / 2` | `rail` | `test_local_rail_and_rail_power_behind_the_filter` |
| Rail power | `P_rail = V_rail (Q_drive(V_local) f + I_static(V_local) + Q_moving f)` | `drive_*`, `moving_*` | `test_local_rail_and_rail_power_behind_the_filter`, `test_moving_charge_adds_its_rail_power` |
| Pushing | each cycle `c` of one tone period solved under that cycle's gates; `E_n = sum_c L_c e^(-j 2 pi n c / 80) / 80`; sideband `max(|E_1|, |E_-1|) / |E_0|` | `tone` | `test_amplitude_modulated_gate_gives_its_sideband`, `test_phase_modulated_gate_gives_its_sideband`, `test_sideband_is_the_larger_of_the_two` |

`g'` is the gate waveform that the pre-drivers make with the drains held still, taken from the drive run at the local rail. `I_234(0, v)` is subtracted because both switch sweeps hold every off segment's junction and leakage, so the bench stores segments 2 to 4 as what they add above their own gate at 0 V and the junction is counted once. The drain charge was measured with the gates free to follow, so only the drive's own edges are added through `C_gd`. `Y_rest` is what the switch's drain admittance has beyond the fitted capacitance: mostly the loss of the gate network (coupling caps, inverters and the switch's gate resistance) seen through `C_gd`, and the capacitance's fall with frequency. It is linear, so it joins the network's admittance at each harmonic. It is measured at the drain supply, where the real part at the carrier is within 22% of its value from 0.3 to 2 V (0.245 to 0.162 mS, gates at 0 V, an AC run on the netlists of 1e6e1b1).

The local rail sits below the pin by the filter's DC resistance times half the chain's current (42 mV at tt in the high range). The drive run holds the drains still, so the inverters never supply the charge that the drains' motion pulls through the switches' gate-drain capacitance and the channel's charge, which is larger with the drain low while the gate is high. The `moving` run measures that charge. It puts the drive block on a local rail that the model has solved, holds the drains still, drives them along the model's own drain waveform at that rail for 40 cycles and holds them still again for 40, and `Q_moving` is the rail current while moving less the current still again, over the carrier. In the high range it does so at three rails in one run, the local rails of pins at 1.06 V, the corner's rail and 1.34 V, so that every rail of the sweeps lies between them, and the model takes `Q_moving` linearly between them. The motion adds more at a low rail: 0.61 mA at a local rail of 1.02 V, 0.38 mA at 1.16 V and 0.24 mA at 1.29 V at tt. A local rail beyond the measured ones is flagged. In the low range the run is made at the corner's rail alone (0.06 mA at tt) and held at every point.

## Pushing

The `tone` run puts the pushing bench's rail on the drive block with both rail filters in place: 50 mV at 30.5 MHz on the 1.2 V pin through 0.2 ohm, drains held at the supply. The filters settle over the first two tone periods, and the gates of the third, one row for each of its 80 carrier cycles, go into the parameter file. The model solves each cycle as a periodic steady state under that cycle's gates, starting Newton from the previous cycle's drain, which holds while the drain settles in a few cycles against the tone's 80. The carrier phasor at the load over the 80 cycles is the envelope, and its first lines on either side of DC are the sidebands, read as the pushing bench reads them (the larger of the two). The tone run holds the rail at the corner's value, so the model has no sideband at another rail. Because the rail filters are in the run as the top level places them, a slip in their placement reaches the model's sideband (fault `rail_ports_swapped_model`).

## Low range

In the low range segment 1 switches alone, through its 6 ohm resistor, and the bank is off. The low range has its own drive run (range pin low, a staircase of three rails within 60 mV below the pin, drains held at `vdrain_low`), its own drain-admittance run with the bank off, and its own moving run. The switch tables and the network are the same for both ranges.

## Tables

A solution whose drain leaves the switch table or the capacitance sweep, or whose gates leave the gate table, is flagged: `out_of_table` names the waveform, its extreme and the table's edge. Newton's trial points go on along the tables' edge slopes, so the solver stays monotonic, but the flag stands on the solution. The bench and `python3 -m ribe.model` refuse a flagged solution at the corner's values, and every row of the load-pull, sweeps and transistor checks carries the drain's lowest and highest values and the flag. The capacitance fit ends at -0.3 V, because at -0.5 V the junctions' diffusion charge sets in (376 fF against 307 fF at -0.3 V), which the junction law cannot follow.

## Parameters

The `model` bench runs these decks from `benches/model/` through signoff's header and netlist, so the kit's corner and the extracted blocks carry into every parameter. It runs four ngspice processes at a time, each on one thread, and takes about 10 minutes at one corner.

| Run | Deck | Circuit | Gives |
|---|---|---|---|
| switch | `switch.sp` | extracted core, DC sweep of drain (-1 to 4 V) and each group's bias pin (-0.2 to 1.8 V) | `I_sw` tables |
| cdrain_high, cdrain_low | `cdrain.sp` | extracted core, switches off, bank on or off, AC | `C(v)`, `K(kf)`, `C_gd`, `Y_rest(kf)` |
| drive_high, drive_low | `drive.sp` | top level less rail filters and network, drains held, a staircase of rails | gate waveforms, rail charge per cycle, static current |
| moving_high, moving_low | `drive.sp` | the same, on the model's local rails (three in the high range), drains moved along the model's waveform at each | `Q_moving` |
| tone | `tone.sp` | top level less the network, the pushing tone on the pin | gates cycle by cycle over one tone period |
| network | `network.sp` | `ribe_network`, AC at the first 128 harmonics of five carriers in the band | `network.s3p` |
| rail | `rail.sp` | one filter at DC | filter DC resistance |

The bench also runs `benches/high.sp`, `benches/low.sp` and `benches/pushing.sp` on the same netlists and prints the model's figures beside the transistors' and the errors.

## Agreement

At tt, in `signoff sim signoff/ribe.toml model --corner tt --samples 0 --out build/model/tt` on commit 7b74a8b (CI's whole sign-off run of commit 7b74a8b printed the same figures):

| Figure | Model | Transistors | Error |
|---|---|---|---|
| Output power, high | 6.29 dBm | 6.21 dBm | +0.08 dB |
| Drain efficiency, high | 39.998% | 41.2% | -1.2 points |
| Overall efficiency, high | 20.07% | 19.78% | +0.28 points |
| Peak drain voltage, high | 2.85 V | 2.82 V | +0.03 V |
| Sidebands, 50 mV at 30.5 MHz | -39.8 dBc | -39.1 dBc | -0.71 dB |
| Output power, low | -5.78 dBm | -5.52 dBm | -0.26 dB |
| Overall efficiency, low | 6.09% | 6.47% | -0.38 points |

Laid over one cycle of the transistor run (cycle 399), the model's drain has the transistors' amplitude and on-state level, but it leaves the switch about 25 ps early at turn-off and comes down about 10 ps early. The switch's gate-drain capacitance grows from 47 fF with the gate off to 124 to 310 fF with it on (segment 1), which the model's constant `C_gd` leaves out (section "Gate-drain charge against bias" below).

## Failures and fixes

### The first cut read 0.73 dB high

The first parameter file gave +6.72 dBm at tt against +5.99 dBm on the transistors (core alone drawn), with the peak at 2.89 V. Three things were missing. The drive run was not settled: its 30 cycles left the gate's high level at 1.420 V against 1.387 V settled, because the bias decaps settle with a time constant of about 12 cycles. The drive run now holds its first rail for 80 cycles and each later step for 40, and refuses a step whose gate moves more than 2 mV between its last two cycles. The gates move with the drains, and the drive's edges push current into the drain, both through the switch's gate-drain capacitance. The local rail is not the pin. With the three fixes the model read +0.30 dB.

### The output still read 0.33 dB high

With three blocks drawn the model read +6.54 dBm against +6.21 dBm at tt (CI's whole sign-off run of 1e6e1b1), the drain efficiency 43.9% against 41.2% and the overall efficiency 22.1% against 19.8%. Fed the transistor run's own gates, the model still read +0.27 dB, so the drive was not the cause. The network reproduced the transistors' output from their drain waveforms to 0.0005 dB, so the network was not the cause either. The switch's drain admittance at the drain supply has a real part of 0.21 mS at the carrier, 0.64 mS at twice it and 1.7 mS at four times, which the cdrain run had dropped by reading the imaginary part alone. About 0.33 mW a side is lost there. The cdrain run now records the whole admittance at each harmonic and the model adds what is beyond the fitted capacitance (`Y_rest`). The output then read +6.29 dBm.

### The rail power read 0.84 mW low

The model's rail power was 10.1 mW against 11.0 mW on the transistors. A drive run with the drains driven along the transistor run's own drain waveform drew 9.13 mA against the transistors' 9.14 mA, while one with the drains still drew 8.38 mA, so the drains' motion was the cause. It is not linear in the swing: half the swing drew 0.30 mA more rather than 0.38 mA, and drains held still at 0.15 V drew 0.29 mA more than at 0.85 V. A charge from the gate-drain capacitance at the gate's edges and the channel charge at the gate's high level (from drains held at four levels) accounted for 60 to 80% of it and depended on where the edges were taken. The moving run measures it whole instead. Measured at the corner's values alone and held at every rail, it left the transistor check at a 1.08 V rail 1.007 points high in overall efficiency, against the 0.29 points at the corner's values, because the motion adds more at a low rail. The high range's moving run now measures it at three rails.

### Gate-drain charge against bias

AC runs of the drain's response to the gate over gate and drain voltage (37 by 51 points) give a gate-drain capacitance of 47 fF for segment 1 with the gate off, 124 fF with the gate high and the drain at 0 V, and 310 fF with the drain above 1 V. Three ways of putting that into the drain charge were tried at tt on commit 1e6e1b1's netlists. A charge fitted by least squares to both partial capacitances is not integrable (27 fF rms left for segment 1, 57 fF for segments 2 to 4) and gave +6.17 dBm with a drain that came down 20 ps late. The capacitances used as products of the derivatives gave +6.58 dBm, and a charge integrated along the gate alone +6.55 dBm. The last two moved the turn-off to the transistors' time but not the output. None was kept, and the model keeps the constant `C_gd` with the drain loss above.

### Capacitance fit and gate table

With the capacitance sweep taken down to -0.5 V the fit missed its points by 1.4% rms against the bench's 1% limit, because of the junctions' diffusion charge. The sweep starts at -0.3 V again. With the switch table starting at 0 V, the low range's held-off gates of segments 2 to 4, which ripple 14 mV below ground, were flagged as outside the table at the corner's values. The sweep now starts at -0.2 V.

### Rail currents that had not settled

In the first moving runs the still reference was the 80th cycle from power-up, where the rail current was still falling by about 1 uA a cycle, which put the moving charge 4% low. The run now ends with 40 still cycles after the motion, where the current is flat, and refuses a change of more than 2 uA between the last two cycles. The tone run's local rail still drifted by 7 mV over the second tone period, so the third is kept.
