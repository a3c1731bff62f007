* Ribe output network: DC feed, L-match and balun to the 50 ohm load

* Coils are on-chip spirals outside the core. The kit has no inductor model, so each one is
* an L with a series R of w0*L/12 (Q = 12 at 2.44 GHz). The R is frequency-flat, so Q rises at the harmonics.

.subckt ribe_network drain_p drain_n vdrain rfout vss

* DC feed coils
* resonates the drain capacitance near 1.4 f0, the finite-feed class-E point at q = 1.41
Lfeed_p drain_p feed_p 8.8n
Rfeed_p feed_p vdrain 11.24
Lfeed_n drain_n feed_n 8.8n
Rfeed_n feed_n vdrain 11.24

* L-match series coils
* 8 nH keeps the drain inductive at 3f0 (about 300 ohm) for 0.23 dB of its own loss at f0
Lmatch_p drain_p match_p 8.0n
Rmatch_p match_p mid_p 10.22
Lmatch_n drain_n match_n 8.0n
Rmatch_n match_n mid_n 10.22

* L-match shunt cap, 0.275 pF at cap_typ
* with the primary, sets the drain load to 170 + j100 ohm
* It sits across the pair rather than to vss from each side, so it draws no common-mode
* current and the even harmonics at the drains see only the feed coil and the switch.
Xshunt mid_p mid_n cap_cmim w=13.52u l=13.52u

* balun primary across the two sides
* Its R is split in two halves to keep the primary symmetric for the common mode.
Rpri_p mid_p pri_p 6.63
Lpri pri_p pri_n 10.38n
Rpri_n pri_n mid_n 6.63

* balun secondary to the load
* 1.59 nH puts the 50 ohm load, after the secondary cap, at the optimum
* of the k = 0.8, Q = 12 pair (series R = 19.6 ohm = R2*sqrt(1 + k^2*Q^2))
Rsec rfout sec 2.03
Lsec sec vss 1.59n
Kbalun Lpri Lsec 0.8

* secondary cap, 1.63 pF at cap_typ
* cancels the secondary reactance (w0*Lsec), which the balun needs for its best efficiency (0.90 dB)
Xsec rfout vss cap_cmim w=32.91u l=32.91u

.ends ribe_network
