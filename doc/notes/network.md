# Output network

`ribe_network` takes the two drains of the class-E pair to the 50 ohm load. Each side has a DC feed coil from its drain to `vdrain` and an L-match (a series coil from the drain into a shunt capacitor). The shunt capacitor sits across the pair, between the two L-match outputs, and the balun's primary sits across the same two nodes. The secondary runs from its cap_cmim at `rfout` to `vss`, so the capacitor sits in series with the load. The 50 ohm load is placed by the testbench.

| Port | Use |
|---|---|
| `drain_p`, `drain_n` | switch drains |
| `vdrain` | drain supply, reached only through the feed coils |
| `rfout` | secondary's capacitor, to the 50 ohm load |
| `vss` | cold end of the secondary |

The balun has no centre tap. Both drains sit at the same DC voltage, so no DC flows in the primary, and the load has no DC path through the secondary's capacitor. Even harmonics are common to both drains, so they put no voltage across the primary. Since the shunt capacitor is across the pair too, the common mode sees nothing but the feed coils and the switches, which is what the class-E waveform assumes at the even harmonics.

## Design

Every coil is an inductor with a series resistance of w0 L / 12, which gives Q = 12 at 2.44 GHz. The balun's coupling is k = 0.8.

1. The feed coil resonates the drain capacitance near 1.4 f0 (q = 1.41 in "Analytical design equations for class-E power amplifiers", Acar, Annema and Nauta, IEEE TCAS-I, 2007). It is 8.5 nH, chosen on the extracted core (design note "Switching over the corners").
2. The balun's secondary carries its capacitor in series with the load. The drain's reactance then has a stationary point against the capacitors' value close to the design point, so it holds within about 5 ohm over the MIM corner. With the capacitor across the load, as first built, the same network near resonance moved the drain load from 149 + j74 to 178 + j138 ohm between cap_wcs and cap_bcs.
3. The series coil is held at 8 nH, which keeps the drain inductive and high at the third harmonic. The shunt capacitor, the primary, the secondary and its capacitor were solved together in a numpy nodal model of the same circuit at 0.9, 1.0 and 1.1 times every MIM, for 148, 158 and 172 ohm of resistance with 105 ohm of reactance at each drain in the differential mode. The resistance is allowed to fall at cap_wcs because the slow corners, which use cap_wcs, need the output. The reason for the inductive part is in the design note "Zero-voltage switching at tt".

| Element | Value | Reason |
|---|---|---|
| `Lfeed_p`, `Lfeed_n` | 8.5 nH, 10.86 ohm | zero-voltage switching and the peak at ff_cold, on the extracted core |
| `Lmatch_p`, `Lmatch_n` | 8.0 nH, 10.22 ohm | impedance at the third harmonic |
| `Xshunt` | cap_cmim 11.72 x 11.72 um, 0.208 pF at cap_typ | drain load |
| `Lpri` | 13.976 nH, 2 x 8.93 ohm | drain load |
| `Lsec` | 5.02 nH, 6.41 ohm | drain load |
| `Kbalun` | 0.8 | coupling of the pair |
| `Xsec` | cap_cmim 28.44 x 28.44 um, 1.217 pF at cap_typ, in series with the load | drain load, and its reactance held over the MIM corner |

## AC results

The `network` bench drives `ribe_network` alone with 1 A into each drain in antiphase, `vdrain` at AC ground and 50 ohm on `rfout`, and opens the feed coils at RF so that the load is read per side looking into the L-match coil. The loss is the power into both drains over the power in the load. It runs in the sign-off at every corner, and the corners carry the cap setting (tt typ, ss wcs, ff bcs). The figures below are from `signoff sim signoff/ribe.toml network --corner C --samples 0` on commit 0af3a63 ("now") and on the same bench run on the network of commit 4e3aae3 ("before", feed coil 8.8 nH).

| Figure | cap_typ, before / now | cap_wcs, before / now | cap_bcs, before / now |
|---|---|---|---|
| Drain load, f0 (ohm) | 169.8 + j100.3 / 158.5 + j104.2 | 148.5 + j73.7 / 148.4 + j100.5 | 178.3 + j138.0 / 172.6 + j109.4 |
| Drain load, 2 f0 (ohm) | 48.4 + j222.5 / 97.3 + j170.4 | 48.1 + j226.4 / 83.9 + j167.6 | 50.2 + j217.5 / 110.6 + j177.1 |
| Drain load, 3 f0 (ohm) | 54.3 + j296.5 / 32.7 + j294.4 | 38.0 + j301.6 / 27.2 + j302.6 | 75.8 + j300.6 / 41.2 + j284.6 |
| Loss, L-match and balun, f0 (dB) | 1.18 / 1.28 | 1.23 / 1.33 | 1.17 / 1.23 |

The reactance at f0 now spans 9 ohm over the MIM corner against 64 ohm before. The loss is 0.1 dB higher, because the secondary's larger coil carries more of the transformation. The second harmonic is common to both drains and sees the feed coils alone, so the differential figure at 2 f0 matters only for the pair's imbalance.

## History

The network was re-solved once more on the extracted core, with the secondary's capacitor moved into series with the load, so that the drain's reactance holds over the MIM corner (design note "Switching over the corners").


The first cut was solved for 200 + j0 ohm with a 0.457 pF shunt capacitor from each L-match output to `vss` and a 17.14 nH primary (199.8 + j0.4 ohm, 1.14 dB at cap_typ in the same kind of AC deck). Each side's series coil and shunt capacitor then made a series resonance to `vss` near 2.6 GHz in the common mode, which loaded the drains at the even harmonics. Moving the capacitor across the pair removed that path without changing the differential impedance (199.6 + j0.2 ohm). The load was then re-solved for 170 + j100 ohm for zero-voltage switching.

## Caveats

The drain load's resistance still moves with the cap corner (148 to 173 ohm), on purpose. The switch capacitance does not follow the cap corner, so the tuning must be judged on the whole circuit at each corner. The coils are an ideal inductance with a frequency-flat resistance, so their Q at 2 f0 and 3 f0 is higher than a real spiral's. Coil self-resonance, substrate loss and layout parasitics are not modelled.
