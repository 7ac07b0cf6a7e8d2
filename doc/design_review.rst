Design review
=============

The architecture was reviewed by hand calculation before design work started, and read
once more after its revision. A second reading of the plan followed, whose case is
entered as SR1, and a review of the first cut, whose cases are entered as RV1 to RV7.
The plan for the brown-out detector was read once more in the same way, and its cases are
entered as BR1 to BR4. The brown-out circuit as built departs from that plan in its foot
bias, assert path and boost enable, so its schematic was read once more, by hand calculation
and by a reader that had no part in it, and its cases are entered as BC1 to BC5. The built
brown-out detector was then read with short runs, and its cases are entered as BL1 to
BL6. Each row gives the failing case, its severity, the fix in the design and the test or run
that covers it. Rows marked pending are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Four drops in the trip path, one of them with body effect, put the ss_cold trip
       above the 3.0 V supply and spread the corners over the whole window.
     - Serious
     - The trip path is P1, P2 and the diode M6, none with body effect. M5 mirrors M6
       with its source at vss.
     - threshold_10vms and threshold_0p25vms at every corner, and the seven crossings
       of runs/crossings.txt (10 V/ms releases from 1.72 V to 2.45 V).
   * - DR2
     - At 1 V/ns, X lags VDD through R3 and the gates on X, M7 turns on and the latch
       sets with no pulse.
     - Serious
     - A MOS coupling device from X to vdd, R3 over an n-well on vdd, and a release
       stage that gives a pulse even if the detector trips early.
     - x_lag printed by ramp_1vns at every corner, and pulses_1vns.
   * - DR3
     - No diode stack can set a 200 ns width at 1 V/ns over the corners.
     - Serious
     - The width comes from the first buffer stage, a starved pull-up into MOS gate
       capacitance.
     - width_1vns and the release delay printed by ramp_1vns at every corner.
   * - DR4
     - hold read samples on the release edge, so a working circuit failed
       hold_0p25vms.
     - Serious
     - hold is read from VDD = 1.0 V up to 1 us before the release crossing.
     - Measurement tests for an edge sampled on its slope (1.0) and a 20% sag (0.8),
       and hold_0p25vms at every corner.
   * - DR5
     - A reset that never releases counted as one pulse and passed the pulse rows.
     - Serious
     - The count starts outside a pulse, and a run that ends inside one prints no
       figures.
     - Measurement tests for a reset that never releases and a first sample above
       VDD/2, and the planted fault on M6, which fails function_tt.
   * - DR6
     - A 2.05 V tt trip left ff_hot near 1.53 V, under its target.
     - Minor
     - The tt target is 2.10 V.
     - The threshold rows, read against the targets.
   * - DR7
     - R3 at 660 kohm and a bleeder exceeded the 5 uA standing target.
     - Minor
     - The stack carries no current after release, and R3 is 800 kohm.
     - idle_current at tt.
   * - DR8
     - After 50 us at 0 V the latch nodes keep about 0.6 V, so the re-arm target could
       not be met.
     - Minor
     - The target is every latch node 0.2 V below the NMOS threshold, or a discharge
       device.
     - The rearm stretch row at every corner.
   * - DR9
     - The run lengths were underestimated, and a 1 ns step through the holds gives
       about 10^5 points a run.
     - Minor
     - The decks set the step from the hold, not from the ramp.
     - The time of the whole sign-off run in CI.
   * - DR10
     - x_lag read the whole supply, because X falls by design once the ramp has
       settled.
     - Serious
     - x_lag is read only while VDD is below 99% of its settled value.
     - x_lag at every corner and its measurement tests.
   * - DR11
     - A switched R3 lets the chain wake released after a collapse, so no second pulse
       comes.
     - Serious
     - R3 is never switched, and M8 is a long, weak device.
     - The rearm stretch row at every corner.
   * - DR12
     - The shortest release delay is at ff, -40 C and 3.6 V, not at ff_hot.
     - Serious
     - The delay is sized for 400 ns at that crossing.
     - width_1vns at the three corners, and width_1vns_ff_cold at ff, 3.6 V, -40 C
       (515 ns on the extracted layout).
   * - DR13
     - M7 regenerates before the first buffer stage switches, so the trip sits lower
       than the first equation.
     - Minor
     - The trip condition is I5 R3 near the threshold of M7, and the tt trip is set by
       simulation.
     - The threshold rows at tt.
   * - SR1
     - The slow node had no hysteresis. A sine trough during the release delay can let
       it cross the threshold of the next stage, and the next peak lift that threshold
       again, which gives two pulses.
     - Serious
     - A keeper PMOS from vdd to the slow node, gated by the second stage, regenerates
       the first crossing. Without it the first cut gave two pulses at ff_hot at the
       phases 340 and 350 of 36. With the present chain the schematic without the
       keeper gave one pulse at all 36 phases at every corner, so the planted fault that
       removes it is no longer caught and stands in the pending list.
     - glitch_phases, the glitch bench at 36 phases, 10 degrees apart, counted from
       VDD = 0.8 V at every corner.
   * - RV1
     - The lowest release (ff_hot, 1.508 V) lay 108 mV above the floor and the highest
       (ss_cold, 2.535 V) 165 mV below the ceiling.
     - Minor
     - P1, P2, M6 and M5 are 4 um by 2 um. The margins are 140 mV and 136 mV on the
       schematic, and 139 mV and 140 mV on the extracted layout.
     - threshold_10vms and threshold_0p25vms at every corner.
   * - RV2
     - threshold_sigma ran 40 mismatch samples at tt only.
     - Minor
     - The same 40 samples run at ss_cold and ff_hot, at 10 V/ms and 0.25 V/ms, on the
       extracted layout. Every sample lies inside the window, the nearest 105 mV above
       the floor (ff_hot, 0.25 V/ms).
     - `make mismatch`, recorded in runs/mismatch.txt.
   * - RV3
     - The table above named twelve glitch phases where the bench runs 36, and the
       README named its run only by date.
     - Minor
     - The text of SR1 is mended, and the README names the commit and the command of
       each run that it copies.
     - Reading of the two documents.
   * - RV4
     - At 1 V/ns a chain node went to -7 V when the detector tripped, on the node that
       times the pulse.
     - Serious
     - A quasi-static artefact of a 10 um device switched in 5 ns, shown with the kit's
       non-quasi-static mode and by splitting the device into 1 um parts. The chain is
       now 24 devices of 2 um, and every inner node stays within 8 mV of the rails on
       the extracted layout.
     - nodes_low_1vns and nodes_high_1vns at every corner, in ramp_1vns.
   * - RV5
     - A slow power cycle stopped ngspice with "timestep too small" at the trip at tt,
       and the run gave no figures.
     - Moderate
     - The stall followed the chain devices whose wells sat away from their sources.
       Each chain device now has its own well on its source, and the switch sits at the
       foot of the chain, so every chain node has a DC path. The last stall (tt at
       125 C, the latch letting go near 0.5 V on the way down) went once the
       power_cycle deck shunted every node with 1 Tohm.
     - power_cycle_pulses at every corner, and power_cycle in runs/crossings.txt.
   * - RV6
     - Dips to 1.0 V, and at the extreme corners to 0.5 V, gave no second pulse.
     - Limitation
     - The re-arm level is recorded per corner and dwell (0.60 V at tt, 0.35 V and
       0.70 V at ss_cold for 100 us and 1 ms, 0.40 V at ff_hot, on the extracted layout).
       It stays below the sine troughs that the latch must hold through. The brown-out
       detector will cover dips above it.
     - `make rearm-level`, recorded in runs/rearm_level.txt.
   * - RV7
     - Each 10 fF more on X raised x_lag by about 0.2 V, and the estimate of 4 fF was
       low for a net that joins R3 and six gates.
     - Moderate
     - X is routed short. The extracted net has 15.8 fF of wiring, 4.3 fF of it to vss
       and 7.4 fF to vdd, which helps the coupling. x_lag on the extracted layout is
       0.30 V at tt, 0.26 V at ss_cold and 0.35 V at ff_hot, within the 0.4 V target,
       so the coupling device is unchanged.
     - x_lag printed by ramp_1vns at every corner.
   * - BR1
     - A foot bias gated by FB acts as a resistor at the brown-out level, the stack then
       carries about 25 times less than its settled current, and V_bod at ff_hot lands
       on the 1.1 V floor of the brownout bench.
     - Serious
     - The foot bias mf1 has its gate on node a, not on FB or VDD, so with m6 it forms
       a source-degenerated diode and m5 carries the stack current over a fixed size
       ratio. The hysteresis is two PMOS drops at two currents in that ratio.
     - bod_function, bod_level and bod_hysteresis at every corner, and the crossings of
       runs/crossings.txt.
   * - BR2
     - With the cut device on x alone, x falls again only at the release level, so the
       sine troughs add up to a second pulse, and an assert current from a device gated
       by VDD changes about 12 times between a trough and the 1.1 V dip.
     - Serious
     - The cut path has a second device on n2, so the stack stays on its foot bias
       through a short dip. The assert current comes from a device whose gate holds a
       sample of a, taken while x is low.
     - glitch_pulses and glitch_phases at every corner, bod_function and bod_delay at
       every corner, and runs/brownout_dip.txt.
   * - BR3
     - The area target of the plan sat below the area of the drawn macro, and long
       devices gated by VDD for the brown-out currents would need about 3,000 um2.
     - Moderate
     - Every small current comes from a biased device of ordinary size (mf1 by its
       ratio to m6, the assert device by the sample of a), and the area target is
       2,000 um2 with both additions.
     - The area row of the extracted cell.
   * - BR4
     - hold_lv read from time zero reads near 0 for any circuit, since no output stage
       lifts 1 pF from VDD_LV below about 0.4 V.
     - Moderate
     - hold_lv is read while VDD_LV is at 1.0 V or more, up to 1 us before release.
     - lv_hold at every corner on the extraction, and tests of the measurement with an
       output that rises late and one that never asserts. The default-pull fault passes
       lv_hold and lv_function, because the latch settles asserted on its own at power-up.
       It is caught by lv_absent_hold, which reads RST_LV after VDD is lost with VDD_LV up
       (design notes, Default-pull fault not caught at power-up).
   * - BC1
     - The stack carries about 4 uA after release at 3.3 V, 27 C, so the standing current
       is 7.8 uA against the plan's 5 uA, and about 12 uA at ff_hot.
     - Minor
     - None in the circuit: a limiter gated by VDD would act as a resistor at the
       brown-out level, as in BR1. The specification's 20 uA holds.
     - idle_current at tt; the datasheet gives the figure.
   * - BC2
     - mf1 at 0.3 um by 2 um has a threshold sigma near 9 mV, which moves the brown-out
       level about twice over, so the hysteresis of a 3-sigma die could fall below 0.1 V.
     - Minor
     - mf1 is 0.6 um by 4 um, the same ratio with four times the area.
     - The 40-sample mismatch set of brownout_slow at tt, ss_cold and ff_hot in
       runs/mismatch.txt.
   * - BC3
     - The assert device (0.5 um by 20 um) and the boost-enable device (0.3 um by 20 um)
       were longer than the 10 um up to which the kit's models are fitted.
     - Minor
     - The assert device is two 0.5 um by 10 um devices in series, each node clamped
       while x is low, and the boost-enable device is 0.3 um by 10 um.
     - bod_delay, nodes_low_1vns and nodes_high_1vns at every corner.
   * - BC4
     - Comments gave 0.23 pF for the slow node's load (0.5 pF once inverted), 800 kohm
       for R3 (870 kohm) and the cut path's state the wrong way round.
     - Minor
     - The comments were corrected.
     - Read in cells/.
   * - BC5
     - Not settled by hand: dips to 0.4 V to 0.7 V at ss_cold, where the assert switch's
       gate at VDD is below its threshold and the assert current falls to about 1 nA.
     - Open
     - Measured rather than argued.
     - runs/brownout_dip.txt, which starts at 0.5 V.
   * - BL1
     - A short deep dip asserts RST on the rising edge: the slow node is stored a few
       hundred millivolts above the floor, below the second stage's threshold near VDD/2.
     - Serious
     - Hysteresis: reset pull-ups on fbn and FB, released pull-up mirrored from G.
     - deep_dip_pulses, dip_release_pulses and the glitch_jump rows.
   * - BL2
     - The brown-out delay follows the fall rate and the temperature, because the assert
       current comes from the level of a sampled as x rises.
     - Serious
     - Pending: a held level of defined current.
     - bod_delay (1 V/us, 58.0 to 75.1 us) and bod_delay_slow_edge (0.05 V/us, 28.5 to
       40.4 us) at every corner on the extraction; the crossings are not run again.
   * - BL3
     - The stack carries about 3.7 uA after release at 3.3 V, tt, with nothing to limit it.
     - Moderate
     - Pending: a limiter in series with the degenerated foot, biased from the stack.
     - idle_current at tt (8.30 uA against the specification's 20 uA).
   * - BL4
     - A plain deck stalls the solver at nodes that sit between two devices that are both
       off (boost, cut and nsm once released).
     - Moderate
     - Pending in the circuit; ties of boost and cut were tried (design notes).
     - droop_pulses, a plain deck with no supply capacitance, step cap or options of its
       own, at every corner on the extraction (droop toward 1.1 V).
   * - BL5
     - Runs of the crossings that stalled were not run again, and the re-arm level record
       predates the brown-out detector.
     - Minor
     - Pending, with the circuit changes of BL1 to BL4.
     - make crossings and make rearm-level, not run in this revision.
   * - BL6
     - The datasheet's smallest 1 V/ns width, the count of the supply-dip record at 1 V/ns
       edges and the model's v_bod do not follow every run that they cite.
     - Minor
     - Pending, with the records of BL5.
     - doc/datasheet.py and the model bench, not changed in this revision.
