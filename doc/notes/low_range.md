# Low range at tt

## What failed

With the plan's segment 1 (a quarter of the switch, 92 um) and its 35 ohm series rppd, the low range gave -9.51 dBm and 4.6% overall efficiency at tt, against -8 to -4 dBm and 6%. Shortening the resistor to about 17 ohm only reached -8.41 dBm and 5.7%.

## Cause

In the low range the only switch is segment 1, and its path (about 50 ohm of channel and 35 ohm of resistor) is half the 170 ohm load, so the drain swings only 2.3 times its 0.30 V supply. The pre-driver of segment 1 costs about 0.9 mW a side whatever the output, so the overall efficiency follows the output power almost one for one.

## Attempts

Each row is bench `low` at tt on the schematic (`signoff sim ... low --corner tt --samples 0`), with segment 1's switch, last inverter, coupling capacitor and gate return scaled together and its NAND given the same `scale`.

| Segment 1 | Series rppd | pout_dbm | eff_pct | pvdd_mw |
|---|---|---|---|---|
| 92 um | 35 ohm | -9.51 | 4.56 | 1.83 |
| 92 um | 17 ohm | -8.41 | 5.71 | 1.81 |
| 184 um | 35 ohm | -7.31 | 4.25 | 3.61 |
| 184 um | 20 ohm | -6.24 | 5.35 | 3.60 |
| 138 um | 20 ohm | -7.13 | 5.64 | 2.64 |
| 136 um | 12 ohm | -6.44 | 6.51 | 2.63 |

## Fix

Segment 1 is now 136 um (1.5 times the others) with a 12 ohm series rppd, which is about a third of its path. With the later bias change (10 kohm feed, 2 pF decoupling) the same bench read -6.61 dBm and 6.30% at tt, and with the top-level wire loads added it reads -6.62 dBm and 6.23% in the whole sign-off run.

## Bank setting

The low range runs with the bank off, because that puts the switching nearest zero voltage. Bench `low` at tt, before the top-level wire loads were added, with the bank's control swapped in a copy of `ribe_bias` for the second row:

| Bank in the low range | pout_dbm | eff_pct | zvs_pct |
|---|---|---|---|
| off (as built) | -6.61 | 6.30 | 25.8 |
| on | -6.40 | 6.67 | 34.9 |

The stopped segments keep their junction capacitance at the low range's small swing, so the drain already has more capacitance than the low range wants.

## What sets the level

The first cut assumed that the low range's spread over the corners comes from segment 1's channel resistance, and that a larger share of resistor in its path would steady it. The runs below do not bear that out. Bench `low` on copies of the tree (schematic, segments 2 to 4 at 104 um, a 76 fF drain load standing in for the drawn core, an intermediate bias and rail), with only segment 1's series rppd changed:

| Series rppd | tt pout_dbm | ss_hot pout_dbm | ff_cold pout_dbm | Spread (dB) | ss_hot eff_pct |
|---|---|---|---|---|---|
| 12 ohm (w = 16 um) | -6.07 | -8.25 | -5.04 | 3.21 | 5.58 |
| 6 ohm (w = 32 um) | -5.56 | -7.82 | -4.51 | 3.31 | 6.11 |
| 3 ohm (w = 64 um) | -5.29 | -7.59 | -4.24 | 3.35 | 6.43 |

Halving the resistor twice moves every corner up by about the same 0.8 dB and leaves the spread within 0.15 dB. The drain supply alone accounts for 0.87 dB of the spread (0.285 V at ss_hot against 0.315 V at ff_cold). The rest comes from the drive: at ss_hot segment 1's gate swings 0.91 V and its overdrive is the lowest, and the low-range drain rings through the junction capacitance of all four segments, so the switching is far from zero voltage there (`zvs_pct` 50% at ss_hot against 20% at ff_cold). A resistor spreads less than the channel, but no element in the path sets the level, so the window has to be met by centring.

We took 6 ohm (rppd w = 32 um, l = 0.5 um), which centres the four corners in the window. The 3 ohm resistor would put ff_cold within 0.25 dB of the -4 dBm limit, and the layout has no room for it beside segment 1 as drawn.

## Corners on the extracted core

Bench `low` in the whole sign-off run of commit 67271e6, extracted core:

| Corner | pout_dbm | eff_pct | pdrain_mw | pvdd_mw | zvs_pct | settle_db |
|---|---|---|---|---|---|---|
| tt | -5.55 | 6.37 | 0.84 | 3.53 | 34.3 | 0.005 |
| ss_cold | -6.34 | 7.16 | 0.78 | 2.46 | 41.8 | 0.014 |
| ss_hot | -7.97 | 5.19 | 0.65 | 2.43 | 50.5 | 0.021 |
| ff_cold | -4.51 | 6.25 | 0.96 | 4.71 | 20.0 | 0.001 |

The window of -8 to -4 dBm holds at every corner, with 0.03 dB to spare at ss_hot. The spread is 3.46 dB over the four corners. With the crossings (design note "Corner crossings", `make crossings` on the same commit) the output spans -8.42 dBm (ss_hot_bcs) to -3.75 dBm (ff_cold_wcs), 4.67 dB, so both ends of the window are missed there and listed.

## Efficiency at ss_hot

The overall efficiency misses 6% at ss_hot. Segment 1's pre-driver and its bias take 2.43 mW of the 3.08 mW there, and the output is at the bottom of the window. Attempts on the extracted core, bench `low` at ss_hot:

| Attempt | pout_dbm | eff_pct |
|---|---|---|
| as built | -7.97 | 5.19 |
| segment 1's NAND at scale 1.1 and its last inverter 12 / 28 um | -8.57 | 5.16 |
| segment 1's replica at twice the current | -7.55 | 5.43 |

A lighter chain saves as much power as it costs output, and a stronger bias raises the output but also the bias power and the high range's idle current. With the series resistor at 3 ohm (table above, schematic) the figure reached 6.43%, at the cost of the window's top at ff_cold. The row stays on the pending list at 5.19%.

## Bank setting and zero-voltage switching

The bank is now 2.5 um square, about 10 fF, because the drawn core's wiring took over the capacitance it used to add in the high range. It is still off in the low range. At tt the low range turns on with the drain at 34% of its peak (extracted), against the 20% of the project row `function_low`. The drain has the junction capacitance of all four segments (448 um) and only segment 1's current to ring it down. With the 12 ohm and 3 ohm resistors in the table above the figure was 33.9% and 30.5%, and the lighter segment 1 chain gave 36.7% (extracted), so none of these moves it near 20%. Removing capacitance in the low range would need a larger bank in the high range, which takes switch width away from the slow corners' output. The row was met later by holding segment 1's turn-on back instead (section "After the corner rework").

## After the corner rework

The network, bias and drive changes of the design note "Switching over the corners" moved the low range as well. The constant-gm bias lifts `vbias` at ss_hot (0.93 V against 0.87 V), which gave the low range 0.44 dB there on the first build's network and narrowed its spread over the four corners from 3.38 to 2.85 dB (design note "Gate bias"). The network whose reactance holds over the MIM corner took part of that back, because the first build's load had drawn more power at cap_wcs, which the slow corners use, and less at cap_bcs. The low-range output now spans about 3.5 dB, inside the -8 to -4 dBm window with little to spare at either end, and the efficiency at ss_hot is still under 6%.

### Attempts on the efficiency at ss_hot

Each row is bench `low` with the change named, on copies of the tree with the constant-gm bias, the reference network of the design note "Switching over the corners" and the layout with the source bands, `signoff sim signoff/ribe.toml low --corner C --samples 0`, extracted core.

| Attempt | pout_dbm ss_hot | eff_pct ss_hot | pout_dbm ff_cold | pout_dbm tt | eff_pct tt |
|---|---|---|---|---|---|
| reference (pull-ups of all last inverters 0.75 times) | -7.93 | 5.18 | -4.14 | -5.59 | 6.62 |
| segment 1's replica twice as wide (`vbias` about 40 mV lower) | -8.63 | 4.61 | -4.37 | -6.00 | 6.22 |
| segment 1's replica four times as wide | -9.34 | 4.07 | -4.57 | -6.38 | 5.84 |
| segment 1's last inverter 1.33 times (22 / 36 um) | -7.58 | 5.26 | -4.06 | -5.44 | 6.54 |
| the same and segment 1's NAND at scale 2.0 | -7.50 | 5.21 | -4.04 | -5.40 | 6.48 |
| as built: 22 / 30 um, the 10 ohm rail and the bias's own aux mirror (commit 3324dd0 with segment 1's pull-up at 30 um) | -7.73 | 5.24 | -4.14 | -5.51 | 6.55 |

At ss_hot segment 1's gate is a slow triangle (about 250 ps from low to high) that stays above threshold for most of the period, and the low range behaves like a resistive path: a lower bias lowers the output and the efficiency together, and a stronger chain buys output at the same efficiency. We kept a 22 um pull-down, which narrows the spread by 0.27 dB, and later took the pull-up from 36 to 30 um for the turn-on (below). Segment 1's chain and bias take about 2.6 mW at ss_hot against 0.18 mW of output, so a 6% efficiency there needs either about 0.6 dB more output, which the window's top at ff_cold does not leave, or a quarter less drive, which costs the output. `eff_low` stays on the pending list with these attempts and those of "Efficiency at ss_hot" above.

The project row `function_low` (at most 20% at tt) moved from 34.3% to 20.4% with the weaker pull-ups of segments 2 to 4 and the new network (whole sign-off run of commit 3324dd0), and to 18.6% once segment 1's pull-up was taken from 36 to 30 um as well, which holds its turn-on back until the drain has rung further down (figure in the README).

## Levers on the sleep-mode design

The review of commit 75d289c ("Design review of the Ribe plan", section "Low-range efficiency", findings 12 to 15) put `eff_low` out of reach at ss_hot after two levers, a tilted bias for segment 1 and the shunt bank switched into the low range. Both were run again on commit 3d87fa1, which added the sleep pin `en`. Every row below is bench `low`, `signoff sim signoff/ribe.toml low --corner C --samples 0 --out build/levers/RUN`, extracted core, run from the root of a checkout of commit 3d87fa1, or for a lever from a copy of it with the named change and its own `make extract`. The `vbias` column is the mean of the deck's `vbias` over the kept cycles 80 to 400.

For the tilt, a DC voltage source was placed between segment 1's replica and the `vbias` port of `ribe_bias`. In the copy the replica's mirror outputs (XOP_P, XOP_N) and its diode (XMR) sit on a node of their own, and the source holds the port 60 mV above that node at ss_hot and 35 mV below it at ff_cold. The decoupling (XCB1) and the sleep pull-down (XSB) stay on the port. The source is a probe in a copy of the tree and is no part of the product cells. For the bank, the copy draws the bank capacitors (xcb_p, xcb_n) 7 um square in the layout and the schematic, which still match in LVS, and its inverter (XPK, XNK) takes `range` in place of `range_n`, so the bank is on in the low range.

| Lever | Corner | Run | vbias (mV) | pout_dbm | eff_pct | zvs_pct | Change in pout (dB) | Change in eff (points) |
|---|---|---|---|---|---|---|---|---|
| none (as built) | ss_hot | `base_ss_hot` | 927.8 | -7.72 | 5.26 | 24.9 | | |
| none (as built) | ff_cold | `base_ff_cold` | 813.4 | -4.13 | 7.24 | 13.3 | | |
| `vbias` +60 mV at the port | ss_hot | `port_ss_hot` | 987.7 | -7.38 | 5.51 | 21.7 | +0.33 | +0.25 |
| `vbias` -35 mV at the port | ff_cold | `port_ff_cold` | 778.4 | -4.22 | 7.16 | 13.4 | -0.09 | -0.08 |
| bank on, 7 um square | ss_hot | `bank_ss_hot` | 927.7 | -7.65 | 5.40 | 35.2 | +0.06 | +0.14 |
| bank on, 7 um square | ff_cold | `bank_ff_cold` | 813.3 | -4.25 | 7.14 | 27.2 | -0.11 | -0.10 |
| 60 mV under XMR's source | ss_hot | `tilt_ss_hot` | 973.1 | -7.45 | 5.50 | 22.5 | +0.26 | +0.24 |
| -35 mV under XMR's source | ff_cold | `tilt_ff_cold` | 779.6 | -4.22 | 7.15 | 13.4 | -0.09 | -0.08 |

The port rows moved `vbias` by +59.9 mV and -35.0 mV. The last two rows are a first try with the source in series with XMR's source, which lifts the mirror outputs along with `vbias`. At ss_hot that moved `vbias` by only 45 mV, because the mirror outputs were left with about 95 mV across them on the 1.067 V local rail (140 mV as built) and their current fell. This is the headroom limit of finding 13, so the bias as drawn cannot deliver the full +60 mV.

The figures repeat those of commit 75d289c to within 0.01 dB and 0.01 points. There, +60 mV gave 5.51% at -7.39 dBm at ss_hot, -35 mV gave -4.22 dBm at ff_cold, and the 7 um bank gave 5.39% at -7.66 dBm at ss_hot with ff_cold 0.11 dB lower. The as-built 5.26% at ss_hot is also the review's figure, so the sleep pin leaves the awake low range as it was. The tilt narrows the output's spread over the two corners from 3.58 to 3.16 dB and the bank to 3.40 dB, but neither comes near 6% at ss_hot, and the bank takes the turn-on further from zero voltage at both corners. `eff_low` stays on the pending list.

The waveforms behind every row look sound. The carrier is within 0.1 dB of its final level by cycle 63 at the latest (as built at ss_hot) and within 0.06 dB at cycle 80, where the kept cycles start. At the carrier's start `vbias` jumps by about 100 mV, as the gate returns push segment 1's gate charge into it, and it is back within 5 mV of its resting value by cycle 80. At ss_hot segment 1's gate is a slow triangle centred on `vbias`, from 0.51 to 1.40 V as built and from 0.58 to 1.46 V with the tilt, and the drain never falls below about 0.09 V, so the low range still behaves like the resistive path described above.
