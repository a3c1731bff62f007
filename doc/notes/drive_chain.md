# Drive chain, local rail and gate bias

Each side of Ribe drives four switch segments from the 2.44 GHz carrier. A segment's carrier passes a NAND with the segment enable (`ribe_predrive`) and then a last inverter in the core, which drives the switch gate through a cap_cmim coupling capacitor. An rppd resistor returns the gate to `vbias`, so the gate swings about `vbias` by roughly half the coupled swing. `ribe_bias` makes `vbias` from a diode-connected replica of the switch, which puts it just above the switch threshold at every corner. The NANDs, the last inverters and the bias block run from `vlocal`, which `ribe_rail` filters from the 1.2 V logic rail. All eight NANDs are one drawn block, `ribe_predrive`, placed once at the top level: the p side's four on `vlocal_p` and `inp`, the n side's four on `vlocal_n` and `inn`. Segment 1's two NANDs take the enable port `en_seg1` and the other six take `en_seg234`, and the top level ties these to `en_main` and `en_aux` (design note "ribe_predrive layout").

## Sizes

The table gives the sizes as built. The chain, rail and bias tables further down were run on the first cut's sizes (segments of 92 um, a 12 / 24 um last inverter, a 2.8 kohm return, a 15 ohm rail and one 4 um replica) and were not rerun after the changes in "Later changes".

| Item | Value | Why |
|---|---|---|
| NAND (`ribe_predrive`) | nmos 6 um stack, pmos 9 um, 2 fingers each, L = 0.13 um, times 1.5 for segment 1 (9 / 13.5 um) and 1.17 for segments 2 to 4 (7.02 / 10.53 um) | delay target at tt and rail drop together, 9 um pull-up balances the stack |
| Last inverter, segment 1 | nmos 22 um (11 fingers), pmos 30 um (15 fingers), L = 0.13 um | scaled with the 136 um segment; pull-down strengthened for the low range at ss and pull-up weakened to hold the low range's turn-on back (design note "Switching over the corners") |
| Last inverter, segments 2 to 4 | nmos 14 um (7 fingers), pmos 22 um (11 fingers), L = 0.13 um | scaled with the 104 um segments, pull-up weakened to hold the turn-on back at the slow corners |
| Coupling capacitor | cap_cmim 34.7 um square (1.8 pF) for segment 1, 30.1 um square (1.36 pF) for the others | about seven times the gate, coupling at least 0.86 at cap_bcs |
| Gate return | rppd l = 10.6 um, w = 2.25 um (1.24 kohm) for segment 1 and 1.7 um (1.64 kohm) for the others | gate bias time constant about 2.5 ns, so the returns settle long before cycle 80 (design note "Settling after the carrier starts") |
| Switch segment | sg13_hv_nmos 136 um (segment 1) and 104 um (segments 2 to 4), L = 0.45 um, 2 um fingers | output at ss_hot |
| Rail resistor | rppd w = 36 um, l = 1.1 um, 10 ohm at res_typ | 18.5 ns with half the capacitor (design note "Local rail filter") |
| Rail capacitor | 240 x cap_cmim 71.6 x 71.6 um, 1.85 nF at cap_typ | half the area of the 3.7 nF before |
| Replicas | sg13_hv_nmos 20 um (`vbias`) and 40 um (`vbias_aux`), L = 0.45 um, 2 um fingers, fed by pmos mirrors of a constant-gm core, half from each rail | design note "Gate bias" |
| vbias and vbias_aux decoupling | one cap_cmim 25.8 um square (1 pF) on each | filters the carrier ripple, which the two sides mostly cancel |

For a fingered device the drain and source areas and perimeters follow the kit's own formulas for an even finger count (z1 = 0.34 um, z2 = 0.38 um). For the switch this gives as = 18.08 pm2, ad = 17.48 pm2, ps = 114.08 um and pd = 109.48 um.

The switch's gate capacitance was measured with an AC run at 100 MHz, drain at 0.85 V (`cg_tt.sp`, first-cut 92 um segment). At tt it rises from 88 fF at 0.4 V to 137 fF at 0.7 V and 175 fF at 1.2 V. The coupling capacitor was 6.9 times the on-state value, and both have since grown together with the segment. A 1.1 pF capacitor (6.3 times) left only 0.853 of coupling at ff_cold, so it was raised to 1.2 pF.

## Where the drive power goes

The 1.2 V rail's power in the high range at tt, split by element. NANDs and bias are measured with zero-volt sources in their supply lines in a copy of the top level, and the last inverters' share is the rest of the current into the two local rails. Within the last inverters, the charge through each coupling capacitor is its capacitance times the change of the voltage across it between the plateaus of the inverter's output, and each part's power is that charge times the rail voltage and the carrier frequency. The wiring parts use Magic's capacitance on the inverter outputs and on the gates, and the gate-side wiring is charged through the coupling capacitor, so it is split off the coupling capacitors' part by the gate swing. Bench `high` at tt, extracted core, on copies of commit d4f94f8 (before, the circuit of abe0016 counted once) and of commit 648dad8 (now).

| Element | Before (mW) | Now (mW) |
|---|---|---|
| NANDs, eight | 2.23 | 2.02 |
| Bias | 0.77 | 0.96 |
| Switch gates, through the coupling capacitors | 5.11 | 5.06 |
| Gate-side wiring and the capacitors' plates there | 1.09 | 1.00 |
| Inverter-output wiring and plates | 0.58 | 0.78 |
| Last inverters' own capacitance and crowbar current | 0.59 | 0.50 |
| Rail resistors, less the rail capacitors' discharge over the window | -0.03 | 0.20 |
| Total, as measured at `vdd` over the kept window | 10.33 | 10.52 |

The switch gates take half of the drive. A weaker drive there costs on-resistance at the slow corners, so the saving came from the pull-ups (0.4 mW at ss_hot in the runs of the design note "Switching over the corners") and was spent again on the constant-gm bias, which draws more at tt and ss_hot than the resistor feed did, and on the 10 ohm rail. Moving the coupling capacitors' Metal5 bottom plates from the gates to the inverter outputs lowered the gates' wiring by about 2 fF each (Magic's figures before and after), so the plates themselves cost under 0.05 mW on either side, and the gate swing gained a few millivolts of coupling. The inverter outputs' wiring grew mostly with the wider inverter ground and rail straps of the new layout.

## Chain results

The testbenches named in this note were run in the block's own run folder with ngspice and are not kept in the repository.

All rows come from the chain testbench `chain_CORNER_0.sp` (one segment, ideal `vlocal` at the corner's vdd, `ribe_bias` on its own source at the same voltage, drain at 0.85 V DC, 5 to 10 fF of estimated wire load on each node). The rail sensitivity comes from `chain_CORNER_25.sp` and `chain_CORNER_-25.sp`, the threshold from `vth_CORNER.sp`, and `vbias` is the DC operating point of the chain testbench.

| Corner | Delay rise / fall (ps) | Gate high (V) | Gate low (V) | vbias (V) | Threshold (V) | Overdrive (V) | Coupling ratio | Gate bias tau (ns) | Power per segment (mW) | Rail sensitivity rise / fall (ps per 10 mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 76.2 / 80.2 | 1.314 | 0.232 | 0.772 | 0.673 | 0.64 | 0.884 | 4.26 | 0.94 | 0.47 / 1.11 |
| ss_cold | 113.3 / 118.6 | 1.285 | 0.311 | 0.804 | 0.761 | 0.52 | 0.902 | 5.36 | 0.70 | 0.92 / 2.45 |
| ss_hot | 115.4 / 118.7 | 1.258 | 0.296 | 0.785 | 0.718 | 0.54 | 0.905 | 5.45 | 0.69 | 0.71 / 2.04 |
| ff_cold | 54.2 / 55.1 | 1.316 | 0.172 | 0.738 | 0.617 | 0.70 | 0.861 | 3.56 | 1.20 | 0.28 / 0.60 |

The figures are defined as follows:

- The delay runs from the NAND input's crossing of vdd/2 to the gate's crossing of its own mid-swing, averaged over eight periods after 56 ns. The falling edge is the slower one everywhere.
- The gate high level is taken 60 ps before the gate's falling mid-swing crossing, after the droop through the gate return. The peak is up to 32 mV higher (ff_cold). The low level is the minimum.
- The threshold is the gate voltage at which the 92 um switch conducts 1 uA/um (92 uA) at a 0.1 V drain, from a DC sweep.
- The overdrive is the gate high level less that threshold.
- The coupling ratio is the gate's swing over the last inverter's output swing.
- The gate bias tau is 1/(2 pi f) at the -3 dB point of the transfer from `vbias` to the gate, taken at the testbench's DC operating point (carrier input at mid-level, gate at `vbias`).
- The power is the average current of the chain's own supply (NAND and last inverter) times its voltage over the last ten periods. It does not include the bias block or the carrier source.

Because the real `vlocal` sits below vdd by the rail drop, the chain was also run with the rail lowered by the drop measured in the side testbench (`chainL_CORNER_-44.sp` and similar):

| Corner | Rail (V) | Delay rise / fall (ps) | Gate high (V) | Overdrive (V) | Power per segment (mW) |
|---|---|---|---|---|---|
| tt | 1.156 | 78.7 / 85.5 | 1.273 | 0.60 | 0.86 |
| ss_cold | 1.041 | 117.6 / 129.2 | 1.229 | 0.47 | 0.63 |
| ss_hot | 1.041 | 118.8 / 127.4 | 1.204 | 0.49 | 0.63 |
| ff_cold | 1.272 | 55.7 / 58.2 | 1.264 | 0.65 | 1.10 |

The delay targets (90 ps at tt, 140 ps at ss_hot) and the 0.40 V overdrive hold in both cases.

## Local rail

`ribe_rail` was checked alone with a 3 mA sink (`rail_CORNER.sp`, AC and DC) and loaded by a whole side (`side_CORNER_50.sp`). The side testbench holds four segments, each with its NAND, last inverter, coupling capacitor, gate return and switch, plus `ribe_bias` in the high range, all on the filtered rail. A 50 mV, 30.5 MHz tone rides on vdd. The drop and current are averages over the last two tone periods (134 to 200 ns).

| Corner | R (ohm) | Rejection at 30.5 MHz, 3 mA sink (dB) | Rejection at 30.5 MHz, side load (dB) | Side current (mA) | DC drop (mV) |
|---|---|---|---|---|---|
| tt | 14.8 | 11.23 | 11.24 | 2.97 | 44.1 |
| ss_cold | 16.1 | 12.64 | 12.65 | 2.42 | 38.8 |
| ss_hot | 16.0 | 12.62 | 12.63 | 2.41 | 38.5 |
| ff_cold | 13.7 | 9.76 | 9.80 | 3.48 | 47.7 |

The time constant is 18.3 ns at tt (-3 dB at 8.71 MHz). The worst drop is at ff_cold, where the chain draws the most current, and it leaves 2.3 mV of margin to the 50 mV limit. Any further load on `vlocal` must come out of that margin.

## Bias block

`range` is a static pin from the 1.2 V logic, and `en` puts the amplifier to sleep. Both are decoded on `vlocal` inside `ribe_bias`. `en_main` follows `en` and gates segment 1's two NANDs. `en_aux` is `en` AND `range`, and it gates the NANDs of segments 2 to 4 and switches the feed of the aux mirror, which has a gate node of its own (design note "Gate bias"). `bank` follows `range`. With `en` low, XSP holds `pgate` and XOFF holds `gate_aux` at the rail, so the core and both replicas are unfed, and XSB and XNDS hold `vbias` and `vbias_aux` at vss.

| Pin | High range, awake | Low range, awake | Asleep (`en` low) |
|---|---|---|---|
| en_main | vlocal | vlocal | vss |
| en_aux | vlocal | vss | vss |
| vbias | replica level | replica level | vss |
| vbias_aux | its own replica, near vbias | vss | vss |
| bank | vlocal | vss | follows `range` |

The first cut drove a pass gate from `vbias` to `vbias_aux` in place of the aux mirror and had no sleep. It was run at DC with `vlocal` 45 mV below vdd (`bias_CORNER.sp`):

| Corner | Bias current (uA) | vbias (V) | vbias less threshold (mV) |
|---|---|---|---|
| tt | 19.2 | 0.763 | 90 |
| ss_cold | 10.7 | 0.795 | 34 |
| ss_hot | 11.5 | 0.774 | 56 |
| ff_cold | 29.7 | 0.732 | 115 |

The `range` pin draws only leakage (under 0.1 nA). Nearly all of the bias current flows in the replica branch.

When the carrier starts from idle (carrier low, `drv` low), the average level of every gate steps up by about half the coupled swing. That charge flows through the gate returns into `vbias`. In the side testbench at tt (`start_tt.sp`) `vbias` rose by 74 mV within 5 ns and then settled slowly: it was still 37 mV high at 100 ns and 10 mV high at 400 ns. Adding 74 mV to the tt low level of 0.232 V still leaves the gate 0.37 V below the threshold, so the switch stays off, but the first few hundred nanoseconds of a burst run with more overdrive than the table shows. The chain and side testbenches avoid the step by starting the carrier at mid-level.

## Design problems met

- A taper of four over the NAND missed the delay target. With a 4 / 6 um NAND and a 14 / 28 um inverter the rising delay was 100.5 ps at tt. With the present 6 / 9 um NAND and a 20 / 40 um inverter it was 89.7 ps at tt, but each segment drew 1.14 mW. Four such segments draw about 3.8 mA, which gives about 56 mV across the rail resistor (scaled from the chain power, not run on the side testbench). The NAND was therefore made larger relative to the inverter (6 / 9 um with a 12 / 24 um inverter). The taper is 4 by pull-down strength but only 2.4 by input capacitance.
- The first NAND had a 4 um pull-up, equal to its 4 um stack. The chain then rose in 85 ps and fell in 115 ps at tt, because the NAND output rose slowly. With a 6 um pull-up on the same stack and a 12 / 24 um inverter the two were 95.9 and 95.4 ps, and the present 9 / 6 um ratio keeps that balance.
- With 1.1 pF of coupling the ratio was 0.853 at ff_cold, where cap_bcs shrinks the capacitor. At 1.2 pF it is 0.861.
- With a 3.0 kohm gate return the gate bias tau was 5.8 ns at ss_hot, too close to 6 ns. A 2.8 kohm return gives 5.45 ns.
- The first rail used eight 154 pF cap_cmim plates and the bias block one 20 pF plate each. The kit's cmim cell allows at most 8 pF per instance, so the rail now has 160 units of 7.7 pF and each bias node three of 6.7 pF. The figures in this note come from the split version.
- The first chain testbench started the carrier low, so the gate's average stepped at the first edge and `vbias` had not settled by the end of the run. The carrier now starts at mid-level. Even so `vbias` in the transient differs from its DC value by 4 to 12 mV at 60 ns (below it at tt and ss, 9 mV above at ff_cold), and the gate levels in the table carry the same offset.

## Not done

The aux segments on `vbias_aux` were not simulated with a load, and the low-range chain was checked only at DC. No extraction, layout or mismatch run was made. The drain was held at 0.85 V DC at every corner rather than switching at the corner's drain voltage, so the Miller part of the gate load during class-E operation is not in these figures.

## Later changes

Three changes were made after the figures above, in the whole-circuit work, and the tables were not rerun for them:

- The replica now takes 8 um from a 10 kohm feed (the same current density, so the same `vbias`), and `vbias` and `vbias_aux` each have one 2 pF capacitor instead of 20 pF. With 20 pF the bias took about 400 ns to settle after power-up, so the `quiet` bench would have judged the switches off rather than at their bias. The two sides' gate currents cancel at the carrier, and the high range at tt lost no zero-voltage margin (bench `high` at tt: `zvs_pct` 15.1% with 20 pF and 14.9% with 2 pF). The bias current is about 40 uA at tt.
- Segment 1 is 1.5 times the other segments, with its NAND 1.5 times the base, a 16 / 36 um last inverter, a 1.8 pF coupling capacitor and a 1.5 um wide gate return (design note "Low range at tt").
- The bank is on in the high range and off in the low range (`bank` follows `range`).

The bias, gate returns, rail and segments 2 to 4 were changed again so that the circuit settles before the kept window and the slow corners keep their output. The sizes table above is the design as built; the reasons and runs are in the design notes "Settling after the carrier starts" and "Zero-voltage switching at tt".
