# `eff_low`, attempt 2: segment 1's drive strength

Row: `eff_low`, the low range's overall efficiency at least 6%, missed at ss_hot.

## What was changed

Segment 1's drive chain, in three steps: a lighter chain (its NAND at scale 1.1 and its last inverter 12 / 28 um), a stronger last inverter (1.33 times, 22 / 36 um), and the stronger last inverter with the NAND at scale 2.0.

## Where and how it was run

The lighter chain: bench `low` at ss_hot on a copy of the tree with the core extracted, written down in commit 67ed959 (design note "Low range at tt", section "Efficiency at ss_hot"). Its as-built row is bench `low` at ss_hot in the whole sign-off run of commit 67271e6, and the note does not name the commit of the copy.

The stronger chain: bench `low`, `signoff sim signoff/ribe.toml low --corner C --samples 0`, extracted core, on copies of the tree with the constant-gm bias, the reference network of the design note "Switching over the corners" and the core's layout with the source bands. It is written down in commit 3324dd0 (design note "Low range at tt", section "Attempts on the efficiency at ss_hot"), which names the tree by those parts and not by a commit.

## Figures

| Case | pout_dbm at ss_hot | eff_pct at ss_hot |
|---|---|---|
| as built (commit 67271e6) | -7.97 | 5.19 |
| NAND at scale 1.1, last inverter 12 / 28 um | -8.57 | 5.16 |

| Case | pout_dbm ss_hot | eff_pct ss_hot | pout_dbm ff_cold | pout_dbm tt | eff_pct tt |
|---|---|---|---|---|---|
| reference (pull-ups of all last inverters 0.75 times) | -7.93 | 5.18 | -4.14 | -5.59 | 6.62 |
| last inverter 1.33 times (22 / 36 um) | -7.58 | 5.26 | -4.06 | -5.44 | 6.54 |
| the same and the NAND at scale 2.0 | -7.50 | 5.21 | -4.04 | -5.40 | 6.48 |

## Outcome

A lighter chain saves as much power as it costs output, and a stronger one buys output at the same efficiency: at ss_hot segment 1's gate is a slow triangle that stays above threshold for most of the period, so the low range behaves like a resistive path. The 22 um pull-down was kept, because it narrows the output's spread over the corners by 0.27 dB, and the pull-up later went from 36 to 30 um for the turn-on. The efficiency stays under 6% at ss_hot.
