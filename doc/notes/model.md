# The model

`ribe/model.py` solves one drain of the pair over one carrier period and takes the other drain as the same waveform half a period later. The unknowns are the drain voltage at 256 instants, and the equation at each instant is Kirchhoff's current law at the drain:

    I_sw(v_g1, v) + I_sw(v_g2, v) + dQ(v)/dt - C_gd1 dv_g1'/dt - C_gd2 dv_g2'/dt + i_net(t) = 0

- `I_sw` is the DC drain current of segment 1 (with its 6 ohm resistor) and of segments 2 to 4 against gate and drain voltage, as tables from the extracted core.
- `Q(v)` is the charge of the off-state drain capacitance, fitted as `C(v) = C_fixed + C_j / (1 + v/phi)^m` to 15 AC points from -0.3 to 3.9 V.
- `v_g'` is the gate waveform that the pre-drivers make with the drains held still. The gate the switch sees is `v_g' + K(f) v`, where `K` is the gate's measured response to its own drain at each harmonic (about 0.027 + j0.027 at the carrier). The drain capacitance was measured with the gates free to follow, so only the drive's own edges are added, through `C_gd` (53 fF for segment 1 and 113 fF for segments 2 to 4 at tt).
- `i_net` is the network's current. Each harmonic `k` of the drain sees `Y11(kf) + (-1)^k Y12(kf)` of the output network with its output terminated by scikit-rf in the load reflection. DC sees the feed coil's resistance to `vdrain`.

Time derivatives are taken by FFT, so charge is conserved, and the system is solved by damped Newton on its analytic Jacobian in 8 to 10 steps (about 30 ms). The output at `rfout` follows from the network's three-port admittance and the drain harmonics, and the power of the 1.2 V rail is `vdd (Q_cycle f + I_static)`.

The local rail sits below `vdd` by the filter's DC resistance times half the chain's current, which the model solves for (22 mV at tt). Supply pushing is taken quasi-statically. The model moves the local rail by 25 mV either way, reads the change of the carrier's amplitude and phase at the load, and scales them by the tone that the rail filters pass (50 mV times the in-place gain at 30.5 MHz, 0.255 at tt).

## Parameters

The `model` bench runs these decks from `benches/model/` through signoff's header and netlist, so the kit's corner and the extracted core carry into every parameter.

| Run | Deck | Circuit | Gives |
|---|---|---|---|
| switch | `switch.sp` | extracted core, DC sweep of drain (-0.4 to 4 V) and bias pin (0 to 1.8 V) | `I_sw` tables |
| cdrain | `cdrain.sp` | extracted core, switches off, bank on, AC | `C(v)`, `K(kf)`, `C_gd` |
| drive | `drive.sp` | top level less rail filters and network, drains held at `vdrain_high`, a staircase of rail voltages | gate waveforms, chain delay, rail charge per cycle, static current |
| network | `network.sp` | `ribe_network`, AC at the first 128 harmonics of five carriers in the band | `network.s3p` |
| rail | `rail.sp` | the whole top level with the carrier off, AC at 30.5 MHz, and one filter alone at DC | in-place rail gain, filter DC resistance |

The rail gain is taken in place rather than from `ribe_rail` alone, so a slip in how the filters are placed in the top level reaches the model's sideband (fault `rail_ports_swapped_model`).

## Agreement

The bench also runs the high-range transient of `benches/high.sp` and prints the model's output power less the transistors'. At tt, in `signoff sim signoff/ribe.toml model --corner tt --samples 0`:

| Figure | Model | Transistors |
|---|---|---|
| Output power | 6.29 dBm | 5.99 dBm |
| Drain efficiency | 45.8% | 43.4% |
| Overall efficiency | 21.1% | 18.9% |
| Peak drain voltage | 2.71 V | 2.62 V |
| Drain at turn-on, share of peak | 4.5% | 16.0% |
| Sidebands, 50 mV at 30.5 MHz | -39.7 dBc | -38.5 dBc (pushing bench) |

The output power agrees within 0.30 dB, inside the specification's 0.5 dB. Laid over one cycle of the transistor run at tt (cycle 398), the model's gate of segment 1 follows the transistors' to within a few tens of millivolts, but its drain rings about 20 ps ahead: it peaks near 385 ps against 405 ps, and on its falling edge it passes straight through the 0.4 V shoulder where the transistors' drain waits for the gate. That is the 4.5% against 16% at turn-on. The model's rail power is also about 1 mW low, because the drive run holds the drains still, so the inverters never supply the charge that the drain swing pulls through the coupling capacitors. The overall efficiency therefore reads 2.2 points high, which matters for the efficiency curves of the sweeps more than for the output power.

## The first cut read 0.73 dB high

The first parameter file gave +6.72 dBm at tt against +5.99 dBm on the transistors, outside the 0.5 dB limit, with the peak at 2.89 V and the turn-on at 2% of the peak. Three things were missing, and each was put back.

- The drive run was not settled. Its 30 cycles left the gate high level at 1.420 V, but the bias decaps settle with a time constant of about 12 cycles and the level ends at 1.387 V. The drive run now holds its first rail for 80 cycles and each later step for 40, and refuses a step whose gate moves more than 2 mV between its last two cycles.
- The gates move with the drains. The drain swing reaches each gate through the switch's gate-drain capacitance (about 4% at the carrier), and the drive's own edges push current back into the drain through the same capacitance. The cdrain run now measures both.
- The local rail is not `vdd`. The filter drops 22 mV at tt.

With the settled drive run alone the model read +6.67 dBm. Taking out each of the other fixes from the final file in turn gives +6.55 dBm without the gate-drain current, +6.34 dBm without the gates following the drain and +6.36 dBm without the rail drop, so the gate-drain current was the largest of the three.
