# `eff_low`, attempt 1: segment 1's replica at twice the current

Row: `eff_low`, the low range's overall efficiency at least 6%, missed at ss_hot.

## What was changed

Segment 1's bias replica was fed at twice its current, which raises `vbias` and with it the bias of segment 1's switch gate. Nothing else was changed.

## Where and how it was run

Bench `low` at ss_hot on a copy of the tree with the core extracted and the other blocks as schematics. The attempt is written down in commit 67ed959 (design note "Low range at tt", section "Efficiency at ss_hot"). Its as-built row is bench `low` at ss_hot in the whole sign-off run of commit 67271e6, and the note does not name the commit of the copy.

## Figures

| Case | pout_dbm at ss_hot | eff_pct at ss_hot |
|---|---|---|
| as built | -7.97 | 5.19 |
| replica at twice the current | -7.55 | 5.43 |

The same lever the other way, on copies of the tree written down in commit 3324dd0 (design note "Low range at tt", section "Attempts on the efficiency at ss_hot"), with `signoff sim signoff/ribe.toml low --corner C --samples 0` on the extracted core:

| Case | pout_dbm ss_hot | eff_pct ss_hot | pout_dbm ff_cold | pout_dbm tt | eff_pct tt |
|---|---|---|---|---|---|
| reference | -7.93 | 5.18 | -4.14 | -5.59 | 6.62 |
| replica twice as wide (`vbias` about 40 mV lower) | -8.63 | 4.61 | -4.37 | -6.00 | 6.22 |
| replica four times as wide | -9.34 | 4.07 | -4.57 | -6.38 | 5.84 |

## Outcome

Not kept. The stronger bias raises the output at ss_hot, but it also raises the bias power and the high range's idle current, and the efficiency stays 0.57 points under 6%. A lower bias lowers the output and the efficiency together.
