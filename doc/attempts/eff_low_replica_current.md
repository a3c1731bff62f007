# `eff_low`, attempt 1: segment 1's replica at twice the current

Row: `eff_low`, the low range's overall efficiency at least 6%, missed at ss_hot.

## What was changed

Segment 1's bias replica was fed at twice its current, a stronger bias for segment 1's switch gate.

## Where and how it was run

Bench `low` at ss_hot on a copy of the tree with the core extracted and the other blocks as schematics. The attempt is written down in commit 67ed959 (design note "Low range at tt", section "Efficiency at ss_hot"). Its as-built row is bench `low` at ss_hot in the whole sign-off run of commit 67271e6, and the note does not name the commit of the copy.

## Figures

| Case | pout_dbm at ss_hot | eff_pct at ss_hot |
|---|---|---|
| as built | -7.97 | 5.19 |
| replica at twice the current | -7.55 | 5.43 |

The same lever the other way, a replica two and four times as wide (`vbias` lower), is in the design note "Low range at tt", section "Attempts on the efficiency at ss_hot", and in commit 3324dd0; it lowered the output and the efficiency together.

## Outcome

Not kept. The stronger bias raises the output at ss_hot, but it also raises the bias power and the high range's idle current, and the efficiency stays 0.57 points under 6%.
