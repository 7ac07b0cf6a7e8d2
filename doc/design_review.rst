Design review
=============

The architecture was reviewed by hand calculation before design work started, and read
once more after its revision. A second reading of the plan followed, whose case is
entered as SR1. Each row gives the failing case, its severity, the fix in the design and
the test or run that covers it. Rows marked pending are not covered yet.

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
     - threshold_10vms and threshold_0p25vms at every corner. The off-corner crossings
       are pending.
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
     - width_1vns at the three corners. The crossing run is pending.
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
       the first crossing. Without it the schematic gives two pulses at ff_hot at two of
       twelve sine phases.
     - glitch_phases, the glitch bench at twelve phases counted from VDD = 0.8 V at
       every corner, and the planted fault that removes the keeper.
