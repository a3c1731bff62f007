# Time step of the stability bench

`quiet` (and `quiet_low`) looks for a parasitic oscillation: the carrier is off, one drain is kicked with 10 fC at 25 ns, and the largest spectral line at the load and at both drains over the kept window must stay under -60 dBm. The bench runs under the sign-off's `method=gear reltol=1e-4`, and gear damps a ring numerically, more at larger steps and higher frequencies. So the bench must be able to see a ring of the kind it looks for at its own step.

## What failed

The bench ran with a 10 ps maximum step. A planted test case, a plain R, L and C tank at 5.000 GHz with Q = 320 (`tests/cases/quiet_tank.sp`), kicked exactly as the bench kicks the drain and run under the same method and options, kept 0.4% of the amplitude it should have after 30 ns (e^(-t w / 2Q) = 0.229). A marginal oscillation at several gigahertz would have read as quiet.

## Fix

The maximum step is now 2 ps. The test in `tests/test_measure.py` runs the case deck with ngspice, checks that its transient line, kick and options are the bench's and the sign-off's, and fails if the decay over 30 ns is more than 10% off the true one, or if ngspice is missing.

| Maximum step | 10 ps | 5 ps | 4 ps | 3 ps | 2 ps | 1.5 ps | 1 ps |
|---|---|---|---|---|---|---|---|
| Decay over 30 ns against the true 0.229 | -99.6% | -56% | -35% | -17% | -5.1% | -2.1% | -0.6% |

Under trap the same case stays within 3.3% at every step up to 10 ps, which shows that the loss is gear's. 2 ps is the largest step inside the 10% bound. A `quiet` run at tt now takes about 80 s instead of 20 s, and its figures did not change (the kicked drain rings down within about 2 ns at either step, since the circuit has no lightly damped mode).
