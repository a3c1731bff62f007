* Ribe output network: DC feed, L-match and balun to the 50 ohm load

* Coils are on-chip spirals outside the core. The kit has no inductor model, so each one is
* an L with a series R of w0*L/12 (Q = 12 at 2.44 GHz). The R is frequency-flat, so Q rises at the harmonics.

.subckt ribe_network drain_p drain_n vdrain rfout vss

* DC feed coils
* resonate the extracted drain capacitance near 1.4 f0
Lfeed_p drain_p feed_p 8.5n
Rfeed_p feed_p vdrain 10.86
Lfeed_n drain_n feed_n 8.5n
Rfeed_n feed_n vdrain 10.86

* L-match series coils
* 8 nH keeps the drain inductive at 3f0 (about 295 ohm)
Lmatch_p drain_p match_p 8.0n
Rmatch_p match_p mid_p 10.22
Lmatch_n drain_n match_n 8.0n
Rmatch_n match_n mid_n 10.22

* L-match shunt cap, 0.208 pF at cap_typ
* Across the pair, so it draws no common-mode current.
Xshunt mid_p mid_n cap_cmim w=11.72u l=11.72u

* balun primary across the two sides
* R split in halves to keep the primary symmetric for the common mode
Rpri_p mid_p pri_p 8.93
Lpri pri_p pri_n 13.976n
Rpri_n pri_n mid_n 8.93

* balun secondary and its series cap, 1.217 pF at cap_typ
* In series with the load, the cap holds the drain's reactance within about 5 ohm over
* the MIM corner, where a cap across the load moved it from j74 to j138 ohm.
Xsec rfout sec_cap cap_cmim w=28.44u l=28.44u
Rsec sec_cap sec 6.41
Lsec sec vss 5.02n
Kbalun Lpri Lsec 0.8

.ends ribe_network
