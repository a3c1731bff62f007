# `eff_low`, attempt 3: segment 1's gate bias tilted over the corners, and the bank in the low range

Row: `eff_low`, the low range's overall efficiency at least 6%, missed at ss_hot.

## What was changed

Two levers, each alone:

- Tilt: segment 1's gate bias `vbias` 60 mV higher at ss_hot and 35 mV lower at ff_cold, from a DC source between segment 1's replica and the `vbias` port of `ribe_bias`. The source is a probe in a copy of the tree and no part of the product cells.
- Bank: the bank capacitors drawn 7 um square in the layout and the schematic, and the bank's inverter fed from `range` in place of `range_n`, so that the bank is on in the low range. The bank was also tried at 10, 14 and 20 um square.

## Where and how it was run

First on copies of commit 75d289c, for the review of that commit ("Design review of the Ribe plan", section "Low-range efficiency"), extracted core. Then again on copies of commit 3d87fa1, which added the sleep pin, with `signoff sim signoff/ribe.toml low --corner C --samples 0 --out build/levers/RUN`, extracted core, each lever with its own `make extract` (design note "Low range at tt", section "Levers on the sleep-mode design", written down in commit c1c79bb).

## Figures

On copies of commit 75d289c: the tilt gave 5.51% at -7.39 dBm at ss_hot (+30 mV gave 5.40% at -7.54 dBm) and -4.22 dBm at ff_cold; the 7 um bank gave 5.39% at -7.66 dBm at ss_hot, with ff_cold 0.11 dB lower. Larger banks lowered both corners.

On copies of commit 3d87fa1:

| Lever | Corner | Run | vbias (mV) | pout_dbm | eff_pct |
|---|---|---|---|---|---|
| none (as built) | ss_hot | `base_ss_hot` | 927.8 | -7.72 | 5.26 |
| none (as built) | ff_cold | `base_ff_cold` | 813.4 | -4.13 | 7.24 |
| `vbias` +60 mV at the port | ss_hot | `port_ss_hot` | 987.7 | -7.38 | 5.51 |
| `vbias` -35 mV at the port | ff_cold | `port_ff_cold` | 778.4 | -4.22 | 7.16 |
| bank on, 7 um square | ss_hot | `bank_ss_hot` | 927.7 | -7.65 | 5.40 |
| bank on, 7 um square | ff_cold | `bank_ff_cold` | 813.3 | -4.25 | 7.14 |

## Outcome

Neither lever was kept. The tilt narrows the output's spread over the two corners from 3.58 to 3.16 dB and the bank to 3.40 dB, but neither comes near 6% at ss_hot, and the bank takes the low range's turn-on further from zero voltage at both corners. A tilt beyond +60 mV has no headroom left in the bias's mirror outputs at ss_hot ("Design review of the Ribe plan", section "Low-range efficiency").
