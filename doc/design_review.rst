.. ----------------------------------------------------------------------------
.. design_review.rst  faults found in the plan, their fixes and coverage
.. ----------------------------------------------------------------------------

=============
Design review
=============

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is a failing case worked through the plan, with its severity, the fix that went into the plan and the test or run that covers it. Status says whether that test exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - 1
     - An RC-CR quadrature network fed by a CMOS square wave crosses 20 to 32 ps after the edge instead of 62.5 ps, so no single strobe delay centres all four phases.
     - blocks the lane
     - strobe_rx is linear and band-limited, so the RC-CR network sees a near-sine; each phase has its own 64-step phase_dly.
     - strobe bench, spacings before and after trim (built); lane rows (built)
   * - 2
     - Strobe centring with nominal references before offset trim: a slicer beyond half the eye at every delay code stops training.
     - blocks training
     - DC offset step on held levels before phase centring, reference centring on PRBS after it.
     - logic bench case with offsets of 3 sigma (not built yet)
   * - 3
     - A ten-slice ZQ replica balances only near tt; at ss the driver is left near 60 ohm.
     - misses zout rows
     - binary 1:4 replica of the driver's slice count against 200 ohm.
     - driver bench zout rows (not built yet)
   * - 4
     - With TAPEN low, POST carried MAIN into an inverting predriver, so post slices fought the main slices.
     - blocks level trim
     - POST equals MAIN with TAPEN low and carries NOT D(q-1) only with TAPEN high.
     - qmux bench, POST against MAIN at both TAPEN values (built)
   * - 5
     - A current stage that follows only the main symbol leaves 110 mV of swing unequalized.
     - misses eye and agreement
     - second cm_boost on the post buses, sinking w(abs(C0) - abs(C(s-1))).
     - lane eye rows (built); model agreement (not built yet)
   * - 6
     - Gate-switched current cells charge their gates from VBN every symbol, so traffic levels sag.
     - misses agreement, eye
     - sources at constant gate bias under switches; VBN and VBP decoupled by at least 5 pF.
     - cm_ripple bench (built)
   * - 7
     - A 32-step strobe delay cannot give 2 ps steps at ss_hot and one UI of range at ff_cold.
     - misses prbs at ff_cold
     - 64 steps per phase, range at least 80 ps at ff_cold.
     - phase_dly bench (built)
   * - 8
     - The cal comparator has no known input for its own trim, and level 3 sits at the ladder's top code.
     - misses level_ratio, zout
     - cal_swap exchanges the comparator inputs and readings are averaged; level 3 is taken as VDDQ.
     - logic bench case with a 20 mV comparator offset (not built yet)
   * - 9
     - The current stage's output resistance at level 0 puts the level-0 impedance 7 % low.
     - misses zout_low
     - output resistance taken from the block run and offset in the pull-down ZQ target.
     - cm_step bench prints it (built); driver bench zout_low (not built yet)
   * - 10
     - Refresh-window level steps in idle walk C0 to full scale.
     - misses idle_exit
     - no level step while the stage is off; the first window after exit only measures.
     - model bench, logic bench case (not built yet)
   * - 11
     - A 150 uA step is 3.8 mV at the pad, so the level loop toggles and settles one code off.
     - misses level_ratio
     - LSB 80 uA, sign and 6 bits, one-code dead band.
     - cm_step bench, step per code at the pad (built)
   * - 12
     - Refresh steps have no clamp: an RZQ that opens walks the pull-up count to 0.
     - blocks the lane in that error
     - clamps of 4 counts and 8 codes; freeze and raise cal-fail.
     - logic bench case (not built yet)
