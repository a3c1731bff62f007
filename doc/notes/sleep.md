# Sleep mode

Between bursts a patch wants Ribe to draw nothing while its supplies stay up. Before the sleep mode there was no off state. With the carrier held low the switches sat at their bias, just above threshold, so the drain supply drew about what it draws while transmitting (12.3 mA at tt) and the 1.2 V rail fed the bias (0.9 mA). The static pin `en` now puts Ribe to sleep with both supplies up and the carrier still running.

## How it works

`en` comes from the 1.2 V logic. `ribe_bias` buffers it on `vlocal_p` into `en_n` and `en_main`, and every device that gates the sleep is a kit device in that cell.

| Net | Awake (`en` = 1) | Asleep (`en` = 0) |
|---|---|---|
| `en_main`, segment 1's two NAND enables | high | low, so segment 1's NANDs hold their outputs high and its last inverters low |
| `en_aux`, segments 2 to 4 | `range` | low |
| `pgate`, the core mirror's gate | set by the constant-gm core | held at `vlocal_p` by XSP, so XPD, XPC and both `vbias` outputs are off |
| `gate_aux`, the aux mirror's gate | set by XMA (high range) | held at `vlocal_p` by XOFF |
| start-up kick | XS3 through XS4 | XS4 off, so XS3 cannot pull against XSP |
| `vbias` | about 0.87 V at tt | held at vss by XSB |
| `vbias_aux` | about 0.88 V at tt (high range) | held at vss by XNDS |

Asleep every switch gate returns to vss through its rppd and sees only the ripple that the carrier couples through the stopped NANDs (a few millivolts), so the switches are off with the drain at its supply. Nothing conducts but leakage. The core's nodes drop to zero current, which is the state the start-up exists for, so the start-up is gated too. Otherwise XS1 keeps `sense` high while the core is off, and XS3 would pull `pgate` down against XSP for as long as Ribe sleeps.

The gating adds no device in series with the switch, the chain or the mirror outputs. Awake, the only change is that segment 1's NAND enables come from an inverter rather than straight from the rail. The high range at tt gave +6.220 dBm and 20.07% before the aux mirror was resized for the wake (below) and +6.220 dBm and 20.02% after, against +6.220 dBm and 20.07% on commit 75d289c (bench `high`, `signoff sim signoff/ribe.toml high --corner tt --samples 0`, extracted core). The resize costs 0.05 mW from the rail.

| Device | Size | Reason |
|---|---|---|
| XSP | sg13_lv_pmos 1 um | holds `pgate` at the rail, where no current flows |
| XSB | sg13_lv_nmos 2 um | takes `vbias` and segment 1's gates (about 4 pF) to vss within a few ns |
| XNDS | sg13_lv_nmos 1 um | beside XND, which holds `vbias_aux` in the low range |
| XS4 | sg13_lv_nmos 1 um | in series with the kick, so as not to slow it |
| XPS, XNS and XPM, XNM | 1 / 0.5 um and 2 / 1 um | `en_n` and `en_main`; the second drives four NAND gates |
| XPE1, XPE2, XNE1, XNE2 | 2 um in series, 0.5 um in parallel | `en_aux` as the NOR of `range_n` and `en_n` |

## Waking

When `en` rises, the NANDs start switching at once, XSP and XSB let go, and the kick turns the core on. The carrier then follows `vbias` and, in the high range, `vbias_aux` as they charge the switch gates. The benches `wake` and `wake_low` start asleep with the carrier running, raise `en` after 40 cycles and run 400 cycles more. `settle_ns` is the time from `en` to the last carrier cycle at the load outside 0.1 dB of the level over the last 40 cycles, and the project rows `wake` and `wake_low` hold it to 100 ns. The measurement refuses a run whose last 40 cycles are not flat to 0.02 dB between their two halves. The runs also print the drains' peak over the whole run (row `wake_peak`, 3.4 V at ff_cold) and the start-up's `sense` node at the end (rows `wake_released` and `wake_low_released`, which show the bias start-up in both ranges).

## Problems met

### Slow wake in the high range

The first cut woke the high range in 107 ns at ss_cold and 87 ns at ss_hot, against 54 ns at tt and 32 ns at ff_cold (`signoff sim signoff/ribe.toml wake --corner C --samples 0` on the circuit of commit 3d87fa1, extracted core). The low range took 34 to 59 ns.

Two delays added up. XS3 (0.5 / 2 um) took 16 ns at ss_hot to pull `pgate` down, so the core let go of its start-up only then. After that, `gate_aux` had to fall from the rail with the current of XMA alone, one 1.2 um copy of XM1 (about 12 uA), against the gates of the 480 um aux outputs. `vbias_aux` came within 10 mV of its final value 114 ns after `en` at ss_cold, and the carrier followed it. The same node set the 106 ns of the range change at ss_cold on the circuit before the sleep mode (bias note, "Problems met").

XS3 is now 1 / 0.5 um, and XMA, its switch XSA and the aux diodes XPA_P and XPA_N are four times as wide, which keeps their ratio and so `vbias_aux`. On the same runs `sense` now lets go after 4 to 5 ns, `vbias_aux` is within 10 mV after 40 ns (ss_hot) and 43 ns (ss_cold), and the carrier settles in 34 ns at ss_hot and 36 ns at ss_cold, with the output unchanged to 0.003 dB. The larger kick also pulled the start-up bench's held `pgate` 30 mV below the rail at ss_cold, which the bench counts as a core that was not held off, so the testbench's hold device went from 10 to 40 um.

### Sleep current read too early

The first `sleep` bench read the usual kept cycles 80 to 400. The rail current moved from -0.24 to +0.07 uA across them at tt, as the local rails settled from the operating point with the carrier's ripple on them, and two runs of the same circuit that differed only in their length disagreed by 0.2 uA over the same cycles. The bench now runs 800 cycles and reads the last 320, and the measurement refuses a run whose first and last tenths of that window differ by more than 0.1 uA (a tenth of the rows) or 2%. At tt the rail then reads 0.03 uA and the drain supply under 0.001 uA. Both currents are that close to zero that they may print slightly negative, so `signoff/ribe.toml` judges them as printed.

## Results

The whole sign-off run that CI made on a clean clone of commit a0d9bf7, extracted core:

| Figure | Row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| sleep.idd_ua | at most 1 uA | 0.032 | 0.011 | 0.052 | 0.056 |
| sleep.idrain_ua | at most 1 uA | 0.0002 | -0.0001 | 0.0002 | 0.0003 |
| sleep.gate_swing_mv |  | 3.1 | 3.5 | 3.9 | 2.6 |
| sleep.leak_dbm |  | -83.4 | -81.1 | -79.3 | -86.7 |
| wake.settle_ns | at most 100 ns | 14.3 | 36.0 | 33.6 | 6.5 |
| wake_low.settle_ns | at most 100 ns | 11.9 | 23.3 | 32.4 | 5.3 |
| wake.vds_peak_v | at most 3.4 V at ff_cold | 2.84 | 2.42 | 2.17 | 3.29 |
| wake.sense_v | at most 0.1 V | 0.017 | 0.017 | 0.013 | 0.021 |
| wake_low.sense_v | at most 0.1 V | 0.017 | 0.018 | 0.013 | 0.022 |

The planted fault `sleep_segment1_enabled` leaves segment 1's NANDs enabled from the local rail, as they were before the sleep mode. Its chain then runs on while the rest of Ribe sleeps, and `sleep_idd` reads 1651 to 2331 uA over the four corners in the same run.

signoff notes that the operating points of `sleep`, `wake` and `startup` converged only through ngspice's transient fallback. Asleep, the core's nodes sit at zero current and float on leakage, so this is expected, and no figure is read from an operating point. `sleep` waits 480 cycles and checks that its currents are still, and `wake` rests 40 cycles asleep, in which `vbias` and `vbias_aux` stay within 0.02 mV of vss at tt (the deck's columns over cycles 10 to 40).
