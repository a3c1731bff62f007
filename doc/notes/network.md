# Output network

`ribe_network` takes the two drains of the class-E pair to the 50 ohm load. Each side has a DC feed coil from its drain to `vdrain` and an L-match (a series coil from the drain into a shunt capacitor). The shunt capacitor sits across the pair, between the two L-match outputs, and the balun's primary sits across the same two nodes. The secondary runs from `rfout` to `vss` with a cap_cmim across it. The 50 ohm load is placed by the testbench.

| Port | Use |
|---|---|
| `drain_p`, `drain_n` | switch drains |
| `vdrain` | drain supply, reached only through the feed coils |
| `rfout` | secondary, to the 50 ohm load |
| `vss` | cold end of the secondary and of its capacitor |

The balun has no centre tap. Both drains sit at the same DC voltage, so no DC flows in the primary, and the secondary has no DC path to it. Even harmonics are common to both drains, so they put no voltage across the primary. Since the shunt capacitor is across the pair too, the common mode sees nothing but the feed coils and the switches, which is what the class-E waveform assumes at the even harmonics.

## Design

Every coil is an inductor with a series resistance of w0 L / 12, which gives Q = 12 at 2.44 GHz. The balun's coupling is k = 0.8.

1. The feed coil was first 9.56 nH, the value that resonates the drain capacitance near 1.4 f0 (q = 1.41 in "Analytical design equations for class-E power amplifiers", Acar, Annema and Nauta, IEEE TCAS-I, 2007). It is now 8.8 nH, chosen on the extracted core together with the bank (design note "Zero-voltage switching at tt").
2. The balun is set for its best efficiency. For a coupled pair that efficiency depends only on k^2 Q1 Q2 (92 here). Its best value of 81% (0.90 dB) is reached when the secondary is loaded by a series resistance of R2 sqrt(1 + k^2 Q1 Q2) with its own reactance tuned out, where R2 is the secondary's coil resistance. A shunt capacitor across the 50 ohm load turns it into 19.6 ohm in series with a capacitive reactance, and the secondary coil cancels that reactance (1.59 nH, 1.63 pF). Without that capacitor the best network found in a nodal model lost 1.32 dB.
3. The primary and the shunt capacitor set the drain load. The series coil is held at 8 nH, which keeps the drain inductive and high at the odd harmonics for 0.23 dB of its own loss. The primary and the shunt capacitor were solved in a numpy nodal model of the same circuit for 170 + j100 ohm at each drain in the differential mode. The reason for the inductive part is in the design note "Zero-voltage switching at tt".

| Element | Value | Reason |
|---|---|---|
| `Lfeed_p`, `Lfeed_n` | 8.8 nH, 11.24 ohm | zero-voltage switching at tt and the peak at ff_cold, on the extracted core |
| `Lmatch_p`, `Lmatch_n` | 8.0 nH, 10.22 ohm | harmonic impedance at the drain |
| `Xshunt` | cap_cmim 13.52 x 13.52 um, 0.275 pF at cap_typ | 170 + j100 ohm at the drain |
| `Lpri` | 10.38 nH, 2 x 6.63 ohm | 170 + j100 ohm at the drain |
| `Lsec` | 1.59 nH, 2.03 ohm | best balun efficiency into 50 ohm |
| `Kbalun` | 0.8 | coupling of the pair |
| `Xsec` | cap_cmim 32.91 x 32.91 um, 1.63 pF at cap_typ | tunes out the secondary reactance |

## AC results

All figures come from one ngspice AC deck that drives one instance with 1 A into each drain in antiphase (differential mode) and a second instance with both drains in phase (common mode), `vdrain` at AC ground and 50 ohm on `rfout`, run once at each cap corner. The deck was run from a scratch folder and is not in the repository. Impedances are per side, looking into the L-match coil, so the side's own feed coil is left out. The loss is the power into both L-match coils over the power in the load.

| Figure | cap_typ | cap_wcs | cap_bcs |
|---|---|---|---|
| Differential mode, f0 (ohm) | 169.8 + j100.3 | 148.6 + j73.7 | 178.3 + j137.9 |
| Differential mode, 2 f0 (ohm) | 48.4 + j222.5 | 48.1 + j226.4 | 50.2 + j217.5 |
| Differential mode, 3 f0 (ohm) | 54.3 + j296.4 | 38.1 + j301.6 | 75.8 + j300.6 |
| Common mode, whole drain, f0 (ohm) | 12.2 + j146.6 | 12.2 + j146.6 | 12.2 + j146.6 |
| Loss, L-match and balun, f0 (dB) | 1.18 | 1.23 | 1.17 |

In the common mode the drain sees only its feed coil, so the figure is the same at every corner. The common-mode row was run with the first 9.56 nH feed coil; with 8.8 nH the coil alone is 11.2 + j135 ohm (computed, not run).

## History

The first cut was solved for 200 + j0 ohm with a 0.457 pF shunt capacitor from each L-match output to `vss` and a 17.14 nH primary (199.8 + j0.4 ohm, 1.14 dB at cap_typ in the same kind of AC deck). Each side's series coil and shunt capacitor then made a series resonance to `vss` near 2.6 GHz in the common mode, which loaded the drains at the even harmonics. Moving the capacitor across the pair removed that path without changing the differential impedance (199.6 + j0.2 ohm). The load was then re-solved for 170 + j100 ohm for zero-voltage switching.

## Caveats

The drain load moves with the cap corner (149 to 178 ohm, j74 to j138), because the shunt and secondary capacitors both take part in the tuning. The switch capacitance does not follow the cap corner, so the tuning must be judged on the whole circuit at each corner. The coils are an ideal inductance with a frequency-flat resistance, so their Q at 2 f0 and 3 f0 is higher than a real spiral's. Coil self-resonance, substrate loss and layout parasitics are not modelled.
