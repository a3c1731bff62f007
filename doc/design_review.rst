Design review
=============

The plan was reviewed before any circuit work by reading and arithmetic alone. Each finding below
names the case that failed, its severity, the fix taken into the design (or the reason for none),
and the run that covers it. Runs that do not exist yet name the work that brings them. Each
entry's figures name their run or are from the whole sign-off run of its time, with ``ribe_core``
extracted and the other blocks as schematics. Entries 1 to 17 were written against the whole
sign-off run of commit 67271e6, entries 30 to 36 against runs on commits 3d87fa1 to a0d9bf7
(design note "Sleep mode" and the README), entries 37 to 42 against the runs named in them, with
the bias or the pre-drivers drawn, and entries 43 to 48 against the model bench at tt and the runs
named in them, with the three blocks drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Supply pushing. A 5 ns rail filter and a three-stage chain of 150 to 200 ps let 36 mV of
       rail ripple move the switch edges by 6 to 9 ps, which gives carrier sidebands of -25 dBc
       at tt and -20 dBc at ss_hot against -30 dBc.
     - high
     - Two stages per segment (NAND and last inverter) and a 15 ohm, 1.2 nF local rail per side
       (18 ns).
     - ``pushing`` at the four corners (-38.5, -33.8, -35.4 and -41.7 dBc at tt, ss_cold, ss_hot
       and ff_cold); the chain's delay against its rail in the drive chain note (0.7 to 2.5 ps per
       10 mV at ss, first-cut sizes); ``high`` prints ``tail_sideband_dbc`` with no tone (-88 to
       -102 dBc).
   * - 2
     - Low-range window. With segment 1 an eighth of the switch, its on-resistance (about 0.5 R)
       spreads 2.5 times over the corners and the low-range power spreads 3.8 to 5.9 dB against a
       4 dB window. Efficiency at ss_hot falls to about 4.5%.
     - high
     - Segment 1 carries a series rppd. The plan's quarter-size segment with 35 ohm left the low
       range at -9.5 dBm at tt, so segment 1 is now 136 um with 6 ohm. The resistor turned out
       not to steady the spread (3.2 to 3.35 dB for 12 to 3 ohm), so the window is met by
       centring (design note "Low range at tt").
     - ``pout_low`` and ``eff_low`` at the four corners (-4.51 to -7.97 dBm, 5.2 to 7.2%, with
       ``eff_low`` missed at ss_hot and listed); the crossings in the design note "Corner
       crossings", three of which miss and are listed.
   * - 3
     - High-range margin at ss_hot. Taking the lossless drain power and only the output losses,
       R = 250 ohm gives +4.09 dBm at ss_hot, and +3.93 dBm with the shunt capacitance spread.
     - high
     - R = 200 ohm per side, with the switch, feed coil and capacitance scaled to it.
     - ``pout_high`` at ss_cold and ss_hot (+5.18 and +4.02 dBm); ``crossing_ss_hot_bcs``
       (+3.32 dBm, listed).
   * - 4
     - DC paths through a lattice balun. One DC block leaves either 0.43 V on the load or about
       19 mA to ground.
     - high
     - A transformer balun, primary across the two sides, which carries no DC to the load.
     - ``supply_power`` at tt (21.0 mW); ``high`` prints ``rfout_dc_mv`` (under 0.01 mV).
   * - 5
     - Second harmonic through a lattice balun. Both drains carry an in-phase second harmonic,
       which a lattice balun passes at about -16 dBc, so pair imbalance could not be seen.
     - medium
     - The transformer balun of finding 4 rejects what the sides share.
     - ``h2_mismatch`` (eight samples, -70.6 to -45.4 dBc); ``high`` prints ``h2_dbc`` without
       mismatch (-114 dBc at tt).
   * - 6
     - Signed turn-on voltage. At ff_cold the drain rings below zero before turn-on, and a signed
       figure of about -10% would fail a lone maximum by being negative.
     - high
     - ``zvs_pct`` is the magnitude. The tuning sits a few percent above the zero-voltage optimum.
     - unit test of the turn-on measure on a drain that dips below zero; ``function_typical``
       (16.0% at tt) and ``function`` (3.7% at ff_cold; 27.2 and 32.8% at the slow corners,
       listed).
   * - 7
     - Gate overdrive at ss. A coupling ratio of 0.8 on a loaded 1.03 V rail lifts the gate only
       0.38 to 0.415 V above threshold, so the on-resistance at ss_hot exceeds 0.1 R.
     - medium
     - Coupling at least 0.85 (the capacitor about six times the gate) and the switch sized for
       0.40 V of overdrive.
     - ``high`` prints ``gate_high_v`` and ``gate_overdrive_v`` at each corner (0.42 and 0.41 V
       above the bias at the slow corners); the drive chain note; ``pout_high`` at ss.
   * - 8
     - Peak drain voltage at ff_cold. The lossless peak is 3.28 V at 0.90 V, and 8% less shunt
       capacitance raises it by about 6%.
     - medium
     - The peak is budgeted at ff_cold with the low capacitance, and the tuning offset of finding 6
       lowers it.
     - ``vds_peak`` at ff_cold (3.18 V); the crossings (at most 2.95 V).
   * - 9
     - Bank switch. Its gate is a DC level from the local rail, so at ss_cold it has about 0.2 V of
       overdrive, and with the bank off the node under its capacitor floats.
     - medium
     - The bank switch is sized for 0.2 V of overdrive and an rppd bleed holds the node.
     - ``low`` prints ``zvs_pct`` at the four corners (20.0 to 50.5%). No block run of the
       bank's Q was made; the bank is now 10 fF, so its loss is small.
   * - 10
     - Bank direction. The stopped segments keep their junction capacitance, which grows by about
       18 fF at the low range's smaller swing, so adding capacitance in the low range may move
       away from zero-voltage switching.
     - medium
     - The bank takes whichever low-range setting puts the switching nearest zero voltage. It is
       on in the high range and off in the low range.
     - ``low`` with both bank settings at tt, kept in the low-range note (25.8% with the bank
       off, 34.9% on, in first-cut runs, so the low range runs with it off); ``function_low``
       at tt (34.3%, listed).
   * - 11
     - Pre-driver power. Gate charge and chain together come to 6.3 to 8 mW for both sides, not
       5.5 mW. No row fails.
     - low
     - Budgeted at 7.5 mW.
     - ``high`` prints ``pvdd_mw`` apart from ``pdrain_mw`` (11.82 and 9.15 mW at tt).
   * - 12
     - Common-mode oscillation. With the input off both switches sit near threshold with gain, and
       an in-phase oscillation of the two sides cancels in the balun, so a bench that reads only
       the load cannot see it. Nothing in a silent, symmetric bench excites the opposite mode
       either.
     - medium
     - ``quiet`` kicks one drain with 10 fC before the kept window and reads the largest line at
       both drains as well as at the load.
     - ``quiet`` at the four corners: ``quiet`` (at most -254 dBm) and the project's
       ``quiet_drains`` row (at most -206 dBm), both from the operating point; ``quiet_low``
       at three corners in the design note "Corner crossings".

Second review, of the changed bias, rail and tuning
---------------------------------------------------

The first cut did not settle before the kept window, so the bias, the gate returns, the local
rail, segments 2 to 4 and the tuning were changed (design notes "Settling after the carrier
starts" and "Zero-voltage switching at tt"). One reviewer who had no part in the design was given
only the specification and a description of the changed plan, after the change had been made
and before the corner figures were final. The review worked by arithmetic and by small ngspice
decks of its own (both sides with the plan's devices, each last inverter driven by an ideal
pulse, and the drain network written as the feed coil and a series R-L load set to the plan's
impedance at each capacitor corner). Its findings and what covers them:

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Peak drain voltage at ff_cold. With a series R-L load of 178 + j138 ohm (the network at
       cap_bcs) the review's deck peaked at 3.60 V against 3.4 V, and at 3.37 V with the tt
       load, so the larger reactance at cap_bcs raises the peak.
     - medium
     - None needed in this revision: with the real L-match and balun, whose harmonic loading
       the review's deck did not have, the peak at ff_cold is 3.18 V on the extracted core.
     - ``vds_peak`` at ff_cold (3.18 V); the crossings (2.95 V at ff_cold_wcs).
   * - 14
     - Low range between its window and its efficiency floor. With the pre-driver and bias as
       fixed cost, 6% needs the network to deliver at least 56% of the drain power at ss_hot and
       69% at ss_hot with bcs passives, while ff_cold with wcs passives allows at most 65%
       before the output passes -4 dBm. No single network meets both.
     - medium
     - Not mended. The misses are on the pending list with their figures. A network whose load
       moves less with the MIM corner, and less fixed low-range cost, are the next work.
     - ``eff_low`` at ss_hot (5.19%, listed); crossings ``ss_hot_bcs`` (-8.42 dBm, 4.60%) and
       ``ff_cold_wcs`` (-3.75 dBm), listed.
   * - 15
     - Bias current follows the rail and the resistor corner, because the replicas are fed by
       rppd. The plan quoted only tt.
     - low
     - Stated per corner: 0.63 mA at tt, 0.34 mA at ss_hot and 1.04 mA at ff_cold in the high
       range. No rail-independent feed was added.
     - DC operating point of ``ribe_bias`` in the settling note; ``high`` prints ``pvdd_mw``.
   * - 16
     - Drain current with the carrier stopped. The switches sit above threshold, so they
       conduct with no carrier, more at ff_cold than while running.
     - low
     - Stated in the README: the drain supply must be off whenever the carrier is. No row
       covers it.
     - ``quiet`` prints ``idle_drain_mw`` (8.52 mW at tt, 14.7 mW at ff_cold) and
       ``idle_vdd_mw``.
   * - 17
     - The bank works the other way round from the specification's sentence, which has it add
       capacitance in the low range. At 10 fF it is about 4% of the drain capacitance.
     - low
     - Kept: the low range switches nearer zero voltage with the bank off (first-cut runs in
       the low-range note), and the plan leaves the direction to the run.
     - ``low`` with both bank settings in the low-range note; ``function_low`` at tt (34.3%,
       listed).

Suspicions that the review checked and dropped: the settling itself (0.004 to 0.021 dB in its
deck), the replicas' headroom and start-up (no loop), the pmos feed switch's drop (56 to 93 mV),
the rail's rejection at 30.5 MHz (10.8 dB at tt, 9.3 dB at ff_cold), and the range change
(segments 2 to 4 re-bias in about 7 ns).

Third review, of the extracted figures and the corner rework
------------------------------------------------------------

A review of the built design read its extracted figures, measurement code and CI script against
the circuit, on copies of the tree with ``signoff sim ... --samples 0``. Its findings 18 to 25 are
below with the change each brought. After the bias, drive, network and rail were reworked, a
reviewer who had only the specification and the changed cells and benches read them for faults
between the blocks (start-up, range change, the corners' crossings) by reading and arithmetic
alone, for about ten minutes; its findings are 26 to 29. Figures without a named run are from the
whole sign-off run of commit 648dad8.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The merged core carried the kit's pre-layout capacitance on top of Magic's. The merge
       wrote only w, l, ng and the junction terms, so the merged devices fell back to
       ``pre_layout=1``. With it restored the ff_cold peak had 15 mV of margin and the slow
       corners' ``zvs_pct`` fell by 7 points.
     - high
     - The merge carries every parameter that it does not sum, keeps fingers with different
       settings apart and fails on one it does not know.
     - ``tests/test_merge_fingers.py`` (a dropped parameter, a swapped finger with unequal areas,
       unknown and unreadable parameters, every other line and the totals unchanged); the
       figures before and after in the tuning note ("Each capacitance counted once").
   * - 19
     - The bias amplified the switch's corner spread: replicas fed by rppd from the local rail
       drew 0.34 mA at ss_hot against 1.04 mA at ff_cold.
     - medium
     - A constant-gm core mirrored into the replicas (design note "Gate bias"), with a start-up
       shown by a bench.
     - ``startup`` at the four corners (0.006 mV worst, limit 5 mV); ``low`` at the four
       corners; the switch's on-resistance per corner in the design note "Switching over the
       corners".
   * - 20
     - The drive took 11.8 of the 21.0 mW at tt, and its current step set the two rail filters
       at 2 x 3.7 nF (4.9 mm2).
     - medium
     - Weaker pull-ups on segments 2 to 4, and a 10 ohm, 1.85 nF rail on half the area. A rail
       of MIM stacked over MOS capacitors met the rows on 42% of the area, but made every
       transient six times slower and was not kept (design note "Local rail filter").
     - The power table in the drive note; ``pushing`` (-34.0 dBc worst, at ss_cold) and ``settled``
       (0.069 dB worst, at ss_hot) at the four corners.
   * - 21
     - The switch sources returned on 0.26 um of Metal1 up to 59 um long (about 25 ohm), the
       inverters shared a 1 um ground strap, and there were no guard rings. No bench held any
       of that resistance.
     - medium
     - Metal2 and Metal3 source bands tied at both ends to a ptap guard ring, the inverters'
       ground on a pin of its own (``vss_drive``), a guard ring around the inverters.
     - The power-path table in the layout note; ``make ron`` (on-resistance 9.74 ohm extracted
       with routing resistance against 8.32 ohm on the schematic, 16.04 ohm on the old layout);
       ``signoff/ribe_core.toml`` (DRC, LVS, ``bank_plate_unconnected`` caught).
   * - 22
     - ``zvs_pct`` read segment 1's gate only and took the magnitude of the mean.
     - medium
     - Every segment group's gate on both sides, the mean of the magnitudes, the worst side
       and segment (``zvs_segment``).
     - Known-answer tests in ``tests/test_measure.py`` (segment 2 later than segment 1 in both
       orders and on both sides, readings of alternating sign); ``function`` rows.
   * - 23
     - ``pvdd_mw`` was averaged while the local rails were still discharging (2% at tt).
     - low
     - The charge the rail capacitors give up over the window is added back; a test holds the
       rail capacitance in the measurement to the cell.
     - ``high`` and ``low`` print ``rail_discharge_mw``; tests with a step before cycle 80 and a
       ripple in phase with ``vdd_src``.
   * - 24
     - ``quiet`` ran gear at a 10 ps step, at which a kicked 5 GHz tank with Q = 320 kept
       0.21% of its amplitude after 30 ns against the true 22.8%.
     - medium
     - The step is 2 ps, at which a planted tank reads its decay 5.1% low (design note
       "Time step of the stability bench").
     - ``tests/cases/quiet_tank.sp`` run by the tests under the bench's method and step;
       ``quiet`` and ``quiet_drains`` at the four corners; the new ``zdrain`` rows (real part of
       the drain impedance, carrier off, 5.52 ohm lowest).
   * - 25
     - ``.ci/run`` and ``make deps`` installed into the first ``python3`` on the PATH, which a
       fresh Debian system Python refuses.
     - high
     - The Makefile creates a virtual environment (``.venv``) and every bench's post step uses
       it; ``.ci/run`` installs python3-venv where it is missing.
     - ``make deps`` and ``make test`` with a PATH of the system's directories alone and an
       empty HOME; ``.ci/run`` on a clean clone with an empty HOME (README).
   * - 26
     - A change of the range pin from low to high put the 480 um aux mirror's gate charge onto
       the constant-gm core's loop node through its pass gate. The core fell to zero current
       and the carrier took over 100 ns to settle at ss_cold.
     - medium
     - The aux mirror has a gate node of its own, fed by a copy of the core's diode that
       ``en_aux`` switches at its source.
     - ``range_up`` in the crossings at the time (``vbias`` dipped 9.6 mV at tt and 11.8 mV at ss_cold, the
       start-up stayed released), now the case ``range_up_running`` of ``make modes``; the run before and
       after in the bias note.
   * - 27
     - ``startup`` compared each copy with an operating point of the same netlist, so a
       start-up that never lets go, or a wrong state that the operating point also finds,
       could pass.
     - medium
     - Every copy must have let go of its start-up (``sense`` low) at 1.5 us, and the reference
       must conduct.
     - ``startup`` at the four corners.
   * - 28
     - The bias mirror's outputs have about 0.12 V of headroom at ss_hot with the 10 ohm rail's
       droop, and about 0.08 V at ss with bcs passives.
     - low
     - None: the estimate moves ``vbias`` by about 5 mV.
     - The crossings (design note "Corner crossings").
   * - 29
     - The bank is on in the high range, the opposite of the specification's sentence.
     - low
     - Kept, as in finding 17.
     - ``low`` at the crossings with bcs and wcs passives.
   * - 30
     - A replica held at a set on-resistance sees its gate at ``vbias``, near threshold, while
       the switch conducts at ``vbias`` plus the coupled swing, so a loop on it would tilt
       ``vbias`` by only +31 mV at ss_hot and -17 mV at ff_cold.
     - high
     - No loop. A probe source on a copy tilted ``vbias`` by +60 mV at ss_hot (5.51%, -7.38 dBm)
       and -35 mV at ff_cold (-4.22 dBm), which narrows the low range by 0.42 dB at most.
     - ``low`` on copies of commit 3d87fa1 (design note "Low range at tt", section "Levers on the
       sleep-mode design").
   * - 31
     - The bias mirror's outputs have little headroom at ss_hot on the loaded 1.04 V local rail,
       so a tilt above about +60 mV has none left.
     - high
     - None needed for the bias as built. The outputs run 23 to 35 mV short of their saturation
       voltage at ss_hot and the copy ratio still holds (20.2 against 20.0 at tt). A source under
       the replica's own source lifted ``vbias`` by only 45 of the 60 mV.
     - ``headroom`` at every corner, and at ff_hot_lowrail and ss_hot_bcs in the crossings
       (design note "Gate bias", section "Mirror headroom").
   * - 32
     - The carrier's start pushes about 1.9 pC into ``vbias`` through segment 1's gate returns,
       which a bias fed at a small current would take about 190 ns to put back.
     - high
     - The replica keeps its current, so its 1/gm takes the charge back within the settling
       window.
     - ``settled`` and ``settled_low`` at every corner; ``wake`` and ``wake_low``, which start
       from a bias held at vss.
   * - 33
     - ``eff_low`` at ss_hot. The drive is gate charge from the 1.2 V rail and grows with the
       switch's conductance, which also sets the low range's level, so drive and output move
       together. With no bias at all the figure would be 5.7%.
     - high
     - Out of reach in this architecture. The row stays printed and unmet, with three attempts'
       records in the locked limits.
     - ``low`` at every corner (5.26% at ss_hot); ``signoff/pending``.
   * - 34
     - Mode changes. A change of the range pin with the carrier running had one run outside CI
       (low to high at tt and ss_cold), none from high to low, and the bias start-up was shown
       in the high range only.
     - medium
     - The sleep pin ``en``; its wake is run in both ranges at every corner, and every change of
       ``en`` and ``range`` with the supplies up is run at every corner.
     - ``wake``, ``wake_low``, ``wake_released`` and ``wake_low_released`` at every corner;
       ``make modes`` (``doc/modes.csv``).
   * - 35
     - The first cut of the sleep mode woke the high range in 107 ns at ss_cold and 87 ns at
       ss_hot, because one 1.2 um copy of the core's diode slewed the aux mirror's 480 um gate
       after a slow start-up kick.
     - medium
     - The copy, its switch and the aux diodes four times as wide, and a stronger kick: 36 ns at
       ss_cold and 34 ns at ss_hot.
     - ``wake`` at every corner (design note "Sleep mode", section "Problems met").
   * - 36
     - The sleep currents read over cycles 80 to 400 moved by 0.3 uA across the window while the
       local rails settled from the operating point, against rows of 1 uA.
     - medium
     - The ``sleep`` bench runs 800 cycles and reads the last 320, and refuses a window whose
       first and last tenths differ by more than 0.1 uA.
     - ``sleep_idd`` and ``sleep_idrain`` at every corner; tests in ``tests/test_measure.py``
       (a current that steps before the window, drifts of both signs).
   * - 37
     - The bias lines were first drawn at the small lines' 0.29 um with one via at each turn,
       which put 2.4 mA/um and 0.71 mA through one Via3 on ``vbias_aux`` at ff_cold, against the
       kit's 2 mA/um and 0.4 mA a via.
     - medium
     - ``vbias`` and ``vbias_aux`` are 1 um wide from the mirrors to the replicas, with 2 x 2
       vias at every turn (0.71 mA/um and 0.18 mA a via).
     - The current-density table of the design note "ribe_bias layout", from ``bias`` at ff_cold
       in ``signoff/ribe_bias.toml`` on commit 4dbab80.
   * - 38
     - The bias's rppd and one cap were drawn over the end of a guard ring, and DRC and LVS
       passed. The extraction showed one floating node, the resistor's body.
     - medium
     - The rings are placed after the caps, 1 um to their right.
     - ``lvs`` and ``drc`` in ``signoff/ribe_bias.toml``; the extracted netlist has no floating
       node (design note "ribe_bias layout").
   * - 39
     - The planted ``bank_control_inverted`` fault patched the bias schematic alone. Once the
       bias is simulated extracted, the patch no longer reaches the circuit that runs.
     - medium
     - The patch makes the same change in the layout script, and the fault draws, extracts and
       merges the bias again. A layout-only fault, ``bank_control_inverted_drawn``, is caught by
       ``lvs:ribe_bias``.
     - ``faults`` in ``signoff/ribe.toml`` (still a listed miss on ``vds_peak``) and in
       ``signoff/ribe_bias.toml``.
   * - 40
     - The first pre-driver drawing ran the NAND sources on the PCells' Metal1 alone, which
       carried 1.08 mA/um RMS in a segment 1 source strip and about 1.6 mA/um in the stack's
       middle strip, against 1 mA/um.
     - medium
     - Metal2 over every source strip, the middle net on Metal3 and its strip on Metal1 to
       Metal3 along the device. The outputs' wiring rose from 9.3 to 15.8 fF and the rail power
       in ``high`` at tt by 0.16 mW.
     - The current-density table of the design note "ribe_predrive layout"; ``seg1_skew`` in
       ``signoff/ribe_predrive.toml``; ``high`` at tt (19.78% on commit 7ff6388).
   * - 41
     - Ruggedness. Into VSWR 2:1 at ff_cold with the 0.90 V drain, four of eight phases take the
       drain above the 3.4 V stress limit, up to 3.645 V at 45 degrees, and VSWR 3:1 reaches
       3.78 V (45 degrees, 2 ps steps). The rows judge a 50 ohm load alone, where the peak is 3.28 V.
     - high
     - None kept. Three changes held the peak and each made another row miss: feed coils of
       9.6 nH (``function_low`` 25.0% at tt), the same with a weaker segment 1 pull-up
       (``pout_high`` +3.90 dBm at ss_hot) and a 5.5 um bank (``function_low`` 21.3% at tt).
       Every phase of VSWR 2:1, between the eight too, holds under the limit up to a 0.83 V
       drain supply. At 0.84 V the worst point, 60 degrees, reaches 3.402 V.
     - ``make ruggedness`` (``doc/ruggedness.csv``); ``ruggedness_vswr2`` on
       ``signoff/pending``; design note "Ruggedness into a mismatched load".
   * - 42
     - With the pre-drivers drawn, ruggedness runs stopped with 'timestep too small' at ``inp``,
       one load at the benches' 4 ps step limit (0.84 V, 0 degrees) and another at 2 ps
       (VSWR 3:1, 90 degrees).
     - medium
     - The ruggedness bench limits its step to 1 ps, where both loads run through. Where the
       coarser steps ran, 4 ps read the VSWR 3:1 peak 8 mV under 1 ps and 2 ps the 0 degree
       peak 4 mV under. The 1 ps target still lost four other runs, one to the same error and
       three that ran past half an hour. Their loads are taken from the 2 ps target or a hand
       rerun, and the cause is open.
     - ``make ruggedness`` on commit 11fa550 (design note "Ruggedness into a mismatched load",
       section "Time step").
   * - 43
     - The model read the output 0.33 dB high, the drain efficiency 2.7 points high and the overall
       efficiency 2.3 points high at tt (CI's whole sign-off run of 1e6e1b1). Fed the transistors'
       own gates it still read 0.27 dB high. The switch's drain admittance has a real part, 0.21 mS
       at the carrier and 1.7 mS at the fourth harmonic, which the drain-capacitance run dropped.
     - high
     - The drain-capacitance run records the whole admittance at each harmonic, and the model adds
       what lies beyond the fitted capacitance to the network's admittance. The output reads
       +0.08 dB.
     - ``model_agreement`` and the printed ``model.drain_eff_error_pct`` at tt; the known-answer
       tests of the drain loss in ``tests/test_model.py``; design note "The model".
   * - 44
     - The model's rail power was 0.84 mW low at tt, because its drive run holds the drains still.
       The drains' motion pulls charge through the switches' gate-drain capacitance and channel,
       and it is not linear in the swing.
     - medium
     - A drive run with the drains moved along the model's own waveform at the corner's values
       gives the charge per cycle that the motion adds (0.37 mA at tt), held at every operating
       point. The overall efficiency reads 0.29 points high.
     - ``model.eff_error_pct`` at tt; the seven transistor checks of ``make model-checks``;
       ``test_moving_charge_adds_its_rail_power``.
   * - 45
     - The model's pushing sideband was quasi-static, from the carrier's change between two rails
       25 mV apart, and nothing compared it with the pushing bench.
     - medium
     - A tone run puts the pushing bench's rail on the drive block with both filters in place,
       and the model solves each carrier cycle of one tone period under that cycle's gates and
       takes the sidebands from the envelope. It reads 0.71 dB under the pushing bench at tt.
     - Project row ``model_sideband`` (at most 3 dB either way, tt); known-answer tests of AM and PM
       gates; fault ``rail_ports_swapped_model``.
   * - 46
     - Both switch tables held every off segment's junction, so the model counted it twice, and
       they ended at -0.4 V while ruggedness loads take the drain to -0.55 V. Newton's edge slope
       carried a solution beyond the tables without a word.
     - medium
     - Segments 2 to 4 are stored as what they add above their own gate at 0 V. The drain sweep
       reaches -1 V and the gates -0.2 V. Every solution names where it leaves a table, the
       model's figures at the corner refuse such a solution, and every CSV row carries the drain's
       extremes and the flag.
     - ``test_switch_parameters_count_the_off_junction_once``; the out-of-table tests in
       ``tests/test_model.py``; the ``out_of_table`` column of ``doc/loadpull.csv`` and the sweeps.
   * - 47
     - The model printed a turn-on figure (``zvs_pct``, near 0% where the transistors read 1.5 to
       15%) and a second harmonic (``h2_dbc``) that no transistor run backed.
     - low
     - Both are gone from the model. The bench prints each model figure beside the transistors'
       and the error: output power and efficiencies in both ranges, the drain peak and the
       sideband.
     - ``model`` bench output; design note "The model".
   * - 48
     - The stretch row ``drain_eff_model`` (at least 40% on the model at tt) was met at 43.9% only
       because the model had no drain loss. With it the model reads 39.998% against the
       transistors' 41.2%.
     - low
     - None: a stretch row gates nothing. It is printed, and listed on the pending list.
     - ``drain_eff_model`` in the model bench at tt.
