# Gate bias

`ribe_bias` sets the switch gates' bias from a constant-gm core. An rppd sets the gm of a small hv replica (XM1) in a beta multiplier, and pmos mirrors copy its current into the two diode-connected hv replicas that make `vbias` (segment 1) and `vbias_aux` (segments 2 to 4) at the same current density. Each replica then sits at the same overdrive as XM1, whose gm the resistor holds, so the switch's strength near its bias moves far less over the corners than it did with the resistor feed. The range decode is unchanged (pin table in the design note "Drive chain, local rail and gate bias").

The resistor feed that came before gave the slow, hot switch the least drive. Its current fell with the rail and rose with the threshold, so at ss_hot the replicas drew 0.37 mA against 1.08 mA at ff_cold, and `vbias` sat 0.15 V above threshold against 0.23 V. A constant-gm current rises when the mobility falls, so the hot corners now get more current and the cold ones less.

## Circuit

The core is a beta multiplier with the hv device on the bottom. XM1 (1 um) is diode-connected and fed from `vlocal_n` by XPC. XM2 (4 um) shares its gate, has the 34 um rppd XRC in its source, and pulls on the pmos diode XPD on `vlocal_p`. With XM2 four times XM1, the gm of XM1 is about 1/XRC in strong inversion. Putting the hv devices in the core rather than lv ones means the replicas copy XM1's gate voltage exactly, with no lv-to-hv tracking in between.

The headroom is what shapes the rest. An hv gate at up to 0.94 V and a pmos diode above it would need more than the 1.04 V that the local rail keeps at the ss corners with the carrier running. Only XM2's branch has a pmos diode, and XM2's drain sits about 0.4 V below the rail, which is enough for it. Every other pmos (XPC and the outputs) has only the rail less `vbias` across it, 0.12 V at ss_hot, which is about 30 mV short of saturation (section "Mirror headroom"). They are wide (2 um fingers at L = 0.3 um) to keep their overdrive low. XPC sits at nearly the same drain voltage as the outputs and loses the same share of current, so the replicas still copy XM1's density where the outputs leave saturation.

Each replica is fed by two equal pmos outputs, one on each local rail, so the two sides' rails carry the same bias current. The core's two branches are also split across the rails. The mirror for `vbias_aux` has a gate node of its own, `gate_aux`, held by a small pmos diode (XPA_P, XPA_N) that a copy of XM1 (XMA) feeds. In the low range `en_aux` opens XMA's source switch (XSA) and XOFF pulls `gate_aux` to `vlocal_p`, so the mirror is off at its gates. A switch in series with the outputs would have taken the headroom they need. XND still holds `vbias_aux` at vss.

The start-up is four small devices. XS1, a long lv pmos, pulls `sense` up with about 1 uA. While XM1 carries no current, XS2 is off, `sense` is high and XS3 pulls `pgate` down, which turns every mirror on. Once `core` is above the hv threshold, XS2 takes `sense` to vss and XS3 turns off. XS2 is an hv device so that it lets go only when XM1 really conducts (see "Problems met"). XS4, in series with XS3, is turned off by the sleep enable, because asleep the core is held at zero current and XS3 would otherwise pull against the device that holds `pgate` at the rail.

## Sizes

| Device | Size | Reason |
|---|---|---|
| XM1 | sg13_hv_nmos 1 um, L = 0.45 um | sets the density that the replicas copy, at 1/20 of the `vbias` replica to save current |
| XM2 | sg13_hv_nmos 4 x 1 um, L = 0.45 um | four times XM1, so gm(XM1) is about 1/XRC |
| XRC | rppd w = 1 um, l = 34 um (about 9 kohm) | puts `vbias` 0.21 V above threshold at tt, as the resistor feed did |
| XPD, XPC | sg13_lv_pmos 12 um (6 x 2 um), L = 0.3 um | mirror unit, one on each rail |
| XOP_P, XOP_N | sg13_lv_pmos 120 um, L = 0.3 um each | 10 units each, so the `vbias` replica runs 20 times XM1's current from both rails |
| XOA_P, XOA_N | sg13_lv_pmos 240 um, L = 0.3 um each | 20 units each for the 40 um `vbias_aux` replica |
| XPA_P, XPA_N | sg13_lv_pmos 24 um, L = 0.3 um each | the aux mirror's own diode, split over the two rails, four units to match XMA |
| XMA | sg13_hv_nmos 4 x 1.2 um, L = 0.45 um | copy of XM1; a 1.2 um unit puts `vbias_aux` within 3 mV of `vbias` at the slow corners (0.928 against 0.931 V at ss_hot, 15 mV high at tt and 28 mV high at ff_cold), and four of them slew `gate_aux` fast enough for the wake (design note "Sleep mode") |
| XSA | sg13_lv_nmos 16 um | switches XMA with `en_aux` |
| XMR, XMRA | sg13_hv_nmos 20 um and 40 um, L = 0.45 um | unchanged, about 10 uA/um at tt, and their 1/gm takes back the gate returns' charge |
| XS1 | sg13_lv_pmos 0.5 um, L = 10 um | about 1 uA, always on |
| XS2 | sg13_hv_nmos 1 um, L = 0.45 um | releases the start-up at the hv threshold |
| XS3 | sg13_lv_nmos 1 um, L = 0.5 um | lets the start-up go 5 ns after a wake at ss_hot (16 ns at 0.5 um, L = 2 um) |
| XS4 | sg13_lv_nmos 1 um | opens the kick's path asleep (design note "Sleep mode") |
| XCB1, XCA1 | cap_cmim 1 pF each | unchanged |

## Results

The bias figures come from a DC run of `ribe_bias` alone, with both local rails at the corner's vdd less 15 mV. The threshold is the gate voltage at which a 20 um replica conducts 1 uA/um at a 0.1 V drain. The bias current is the total from both rails. The bench figures come from `signoff sim signoff/ribe.toml BENCH --corner C --samples 0` with `ribe_core` extracted and the other blocks as schematics, on a copy of the tree before and after the change. The in-circuit `vbias` is the mean over cycles 360 to 400 of bench `low`.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| vbias, DC (V) | 0.869 / 0.879 | 0.869 / 0.864 | 0.867 / 0.926 | 0.848 / 0.813 |
| vbias, in bench `low` (V) | 0.871 / 0.880 | 0.872 / 0.866 | 0.871 / 0.930 | 0.850 / 0.814 |
| vbias less threshold (V) | 0.196 / 0.206 | 0.108 / 0.103 | 0.149 / 0.208 | 0.232 / 0.196 |
| Bias current, low range (mA) | 0.241 / 0.286 | 0.137 / 0.146 | 0.136 / 0.229 | 0.388 / 0.337 |
| Bias current, high range (mA) | 0.664 / 0.801 | 0.373 / 0.408 | 0.371 / 0.642 | 1.084 / 0.946 |
| Small-signal conductance at `vbias`, low range (mS) | 2.47 / 1.87 | 2.13 / 1.49 | 1.75 / 1.60 | 3.37 / 2.34 |
| low.pout_dbm | -5.46 / -5.42 | -6.16 / -6.20 | -7.79 / -7.35 | -4.41 / -4.50 |
| low.eff_pct | 7.00 / 6.95 | 7.84 / 7.76 | 5.68 / 5.88 | 6.90 / 6.92 |
| low.settle_db | 0.004 / 0.009 | 0.012 / 0.032 | 0.018 / 0.030 | 0.001 / 0.002 |
| low.zvs_pct | 27.0 / 26.9 | 35.2 / 35.2 | 44.3 / 43.2 | 12.5 / 12.3 |
| high.pout_dbm | | | 4.37 / 4.81 | 6.79 / 6.78 |
| high.eff_pct | | | 17.7 / 18.1 | 20.0 / 20.2 |
| high.zvs_pct | | | 25.7 / 26.8 | 0.8 / 1.2 |
| high.settle_db | | | 0.046 / 0.046 | 0.002 / 0.003 |
| high.vds_peak_v | | | 2.08 / 2.09 | 3.385 / 3.387 |
| high.h2_dbc | | | -111 / -97 | -123 / -107 |

Each cell gives the value before and after. The low range's spread over the four corners fell from 3.38 dB to 2.85 dB, and ss_hot moved from 0.21 dB to 0.65 dB inside the window. The low range's efficiency at ss_hot rose from 5.68% to 5.88%, which still misses the 6% row. The extra output is partly spent on the bias current, which at ss_hot is now 0.23 mA in the low range against 0.14 mA. The bias draws 0.05 mA more than before at tt and 0.05 mA less at ff_cold in the low range.

The constant-gm core does not hold the gm exactly. The conductance at `vbias` still spreads by 1.6 times over the corners (against 1.9 times before), because XRC itself is 10% high at res_wcs and the outputs lose current near the edge of saturation at ss_hot. ss_cold gets slightly less overdrive than before (0.103 V against 0.108 V) because the mobility is highest there, but its output is 1.8 dB inside the window. Zero-voltage switching barely moves, as expected, since the bias sets the levels and not the drain's ring. The mirror lets more of the local rail through to `vbias` than the resistor feed did (about 0.4 V/V at ss_hot in the DC run), but bench `pushing` at ss_hot read -35.85 dBc before and -35.82 dBc after.

## Mirror headroom

`vbias` is highest at the slow, hot corners, and the local rails sit about 40 mV below vdd while the pre-drivers run, so XPC and the outputs have the least drain-source voltage there. Bench `headroom` runs `ribe_bias` alone at its operating point in the high range, with both local rails at vdd less the mean droop that bench `high` reads over cycles 360 to 400 at the same corner. We do not use the whole circuit's operating point, because it has no carrier and leaves the rails within 5 mV of vdd. The bias alone gives bench `high`'s mean `vbias` within 0.2 mV at every corner below, so it stands for the loaded circuit. The saturation voltage is the `vdss` that the kit's PSP model reports for each instance, and the margin is vds less vdss.

| Device | ss_hot vds (V) | ss_hot vdsat (V) | ss_hot margin (mV) | ff_hot_lowrail vds (V) | ff_hot_lowrail vdsat (V) | ff_hot_lowrail margin (mV) |
|---|---|---|---|---|---|---|
| XPD (diode) | 0.444 | 0.154 | 290 | 0.378 | 0.169 | 209 |
| XPC | 0.119 | 0.154 | -35 | 0.173 | 0.169 | 4 |
| XOP_P, XOP_N | 0.123 | 0.154 | -31 | 0.177 | 0.169 | 8 |
| XPA_P, XPA_N (diodes) | 0.441 | 0.153 | 287 | 0.381 | 0.170 | 210 |
| XOA_P, XOA_N | 0.130 | 0.153 | -23 | 0.172 | 0.170 | 2 |

The local rails were at 1.039 V at ss_hot and 1.038 V at ff_hot_lowrail, with `vbias` at 0.916 V and 0.861 V. The devices on the two rails agree within 0.1 mV, so each pair shares a row. The diodes have 0.2 V or more to spare. At ss_hot the outputs and XPC run about 30 mV short of saturation, and at ff_hot_lowrail, where `vbias` is 55 mV lower, just inside it.

Short of saturation an output carries less than its size gives. At ss_hot XOP_P carries 8.6 times the current of XPD, against 10 by size. XPC loses the same share, so the two `vbias` outputs together still carry 20.2 times XM1's current, and `vbias` still copies XM1's gate. The other corners, on the same testbench with each corner's own droop:

| Corner | Rail droop (mV) | vbias (V) | Least margin of XPC and the outputs (mV) | XOP_P / XPD current | (XOP_P + XOP_N) / XPC current |
|---|---|---|---|---|---|
| tt | 46 | 0.873 | 129 (XOA) | 9.51 | 20.05 |
| ss_cold | 40 | 0.860 | 64 (XPC) | 8.85 | 20.10 |
| ss_hot | 41 | 0.916 | -35 (XPC) | 8.60 | 20.17 |
| ss_hot_bcs | 36 | 0.941 | -60 (XPC) | 8.11 | 20.26 |
| ff_hot_lowrail | 42 | 0.861 | 2 (XOA) | 9.21 | 20.07 |
| ff_cold | 48 | 0.809 | 307 (XOA) | 10.12 | 20.04 |

ss_hot_bcs is the tightest corner, because the low rppd of res_bcs raises the core's current and `vbias` with it. Even there the replica's copy ratio is within 1.3% of the 20 that the sizes give.

The figures come from `signoff sim signoff/ribe.toml headroom --corner C --samples 0 --at rail_droop=D` on commit 3c3d43f (with crossings/ribe_crossings.toml for ff_hot_lowrail and ss_hot_bcs, and without `--at` at ss_hot, whose 41 mV is the testbench's default). `ribe_bias` is a schematic and the devices are the kit's PSP models. The droops are the means of `vlocal_p` and `vlocal_n` over cycles 360 to 400 in `signoff sim CONFIG high --corner C --samples 0` on commit 3d87fa1, with `ribe_core` extracted. The aux mirror's resize for the wake (design note "Sleep mode") left every figure of the ss_hot and ff_hot_lowrail columns unchanged to the millivolt (the same two runs on commit 69b1d19). The testbench prints the same figures as `xpc_vds_v`, `xpc_vdsat_v`, `xpc_margin_v` and so on for every device in the table, and the two current ratios as `output_ratio` and `replica_ratio`.

## Start-up

The `startup` testbench holds three copies of `ribe` with the carrier off in the high range, so both replicas must come up. In the ramp copy the supply rises from 0 to vdd over 1 us from an operating point at zero. In the up copy the supply and local rails are up, and a pmos in the testbench holds `pgate` at the rail through the operating point (no mirror conducts) and lets go at 10 ns. The up case is the harder one, because no rail edge kicks the core. The third copy is an ordinary one whose operating point is the reference. The row holds the larger distance of `vbias` and `vbias_aux` from that reference at 1.5 us to 5 mV. The testbench also prints the start levels of the up copy, and a copy whose `pgate` did not start at the rail counts as an error of 1 V.

| Corner | startup.error_mv | Ramp: within 5 mV at (us) | Up: within 5 mV after (us) |
|---|---|---|---|
| tt | 0.0047 | 0.98 | 0.18 |
| ss_cold | 1.54 | 1.22 | 0.28 |
| ss_hot | 0.0068 | 1.05 | 0.22 |
| ff_cold | 0.0037 | 0.96 | 0.13 |

In the ramp case the core comes up only near the end of the ramp, once the rail leaves the outputs and XM2 enough headroom. At ss_cold `vbias_aux` was still 1.5 mV low at 1.5 us. The figures are from `signoff sim signoff/ribe.toml startup --corner C --samples 0` on commit 0af3a63 with the testbench's hold device (extracted core; the up copy's time runs from the start of the transient and so includes the 10 ns hold). The resistor-fed bias had no zero-current state and was not run on this testbench.

## Stability

The core is a positive-feedback loop whose gain is below one at its operating point, set by XRC's degeneration, so it cannot oscillate. The replicas are plain diodes fed by current sources. Bench `quiet` (drain kicked, carrier off, high range) met both of its rows at all four corners after the change: the largest line at the load was -255 to -259 dBm and at the drains -198 to -212 dBm. Those runs used the quiet testbench with a 10 ps maximum step.

## Problems met

- The first cut switched the aux mirror onto `pgate` through a transmission gate. A change of the range pin from low to high with the carrier running then put the 480 um mirror's gate charge onto the core's loop node: `pgate` jumped from 0.74 to 1.04 V, the core fell to zero current, the start-up fired, `vbias` sagged from 0.88 to 0.68 V and the carrier took 87 ns (tt) and over 120 ns (ss_cold) to come within 0.1 dB (a copy of bench `high` with the range pin rising at 40 ns, commit cb52cd0). The design review found it by reading. The aux mirror now has its own gate node, and the same run shows `pgate` and `sense` unmoved and the carrier within 0.1 dB after 51 ns (tt) and 106 ns (ss_cold), set by `vbias_aux` charging the gates of segments 2 to 4. The case `range_up_running` of `make modes` keeps it, now with the drain supply ramping too (datasheet section "Range pin and the two drain levels").

- The first start-up had XS3 from `pgate` into `core` and an lv XS2. With the rails already up it stopped at ss_hot with `core` at 0.5 V, because XS3 is a follower and cannot lift `core` above `sense` less an lv threshold, while XS2 (lv) turned `sense` off before the hv XM1 conducted. `vbias` stayed at 0.34 V (startup.error_mv 596 at ss_hot). XS3 now pulls `pgate` to vss and XS2 is an hv device.
- Holding `core`, `vbias` and `vbias_aux` at zero through the operating point did not converge at ss_cold, and ngspice then started from the unheld operating point without a warning in the figures. An `.ic` on `pgate` alone worked until the inverter ground got its own pin and the network and inverters changed, and then its operating point failed at ss_hot (dynamic gmin, true gmin and source stepping all failed, `startup.error_mv` 1000). A pmos in the testbench now holds `pgate` through an ordinary operating point and lets go at 10 ns.
- A uic start from zero with the supply up started even the faulty core, because the rails' 20 ns rise kicks it. That case was dropped in favour of the held `pgate`.
- Pmos outputs at L = 0.15 um lowered `vbias` by 40 mV at ss because of their low output resistance at 0.2 V. L = 0.3 um keeps the mirror within a few millivolts.
- `vbias` settles somewhat more slowly after the carrier starts. When the gate returns push `vbias` up, the outputs' gate-drain capacitance kicks `pgate`, and the core takes a few tens of nanoseconds to restore it. `low.settle_db` rose to 0.03 dB at the ss corners, against the 0.1 dB row. A core four times larger would halve the tail and cost about 0.03 mA in the low range.
- A shorter XRC raises the overdrive at tt and ff_cold but hardly at ss_hot, where the outputs run out of headroom (l = 30 um gave +0.03 V at tt and +0.02 V at ss_hot in the DC run).
