.. ----------------------------------------------------------------------------
.. design_review.rst  faults found in the plan, their fixes and coverage
.. ----------------------------------------------------------------------------

=============
Design review
=============

1 Findings on the plan
======================

Before design work, the plan was checked for cases in which it fails. Each finding below is such a case worked through the plan, with its severity, the fix that went into the plan and the test or run that covers it. Status says whether that test exists in the project now.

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
     - zq bench, replica count against the driver's 50 ohm count at every corner (built); driver bench zout rows (not built yet)
   * - 4
     - With TAPEN low, POST carried MAIN into an inverting predriver, so post slices fought the main slices.
     - blocks level trim
     - POST equals MAIN with TAPEN low and carries NOT D(q-1) only with TAPEN high.
     - qmux bench, MAIN and POST against the bits sent at both TAPEN values (built)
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
     - 64 steps per phase, range at least 80 ps at ff_cold; since the first lane, 128 steps, at least 100 ps at ff_cold, at most 2.5 ps a step at ss_hot, and a buffer for the slicer clock pins.
     - phase_dly bench over all 128 codes under three slicers (built; range, step, monotonicity and clock edge met at the four corners)
   * - 8
     - The cal comparator has no known input for its own trim, and level 3 sits at the ladder's top code.
     - misses level_ratio, zout
     - cal_swap exchanges the comparator inputs and readings are averaged; level 3 is taken as VDDQ.
     - zq bench, cal path decisions on known inputs with SWAP low and high (built); logic bench case with a 20 mV comparator offset (not built yet)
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

2 Cases from a second reading
=============================

A second reading of the plan against the specification gave four more cases. Each was checked with the shortest simulation that shows it, where the part exists. The table below gives the case, what was run, and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 36 26

   * - No.
     - Case
     - Run and finding
     - Status
   * - 13
     - Sampling phase drifts with temperature but is neither tracked in refresh windows nor modelled, so a lane trained cold can fail hot after idle exit without retraining.
     - phase_dly bench at ss_cold and ss_hot, with its slicer loads: for the 7-bit cell the delay at code 64 moves from 248.1 to 273.4 ps, so a trained code moves by about 25 ps (22 codes) over 0 to 100 C, far more than the 1 ps left in the timing budget (the 6-bit cell moved by about 9 ps at code 0). The case holds.
     - still open, listed: the model must take the strobe and transmit path delays at 0 and 100 C, and the refresh windows must track the phase codes.
   * - 14
     - The ZQ replica has one code and PDMODE, so pull-up and pull-down can never be on with their own counts, and the pull-down step cannot find its count.
     - zq_replica has a second node, ZQPD, where a pull-up copy under count_pu meets pull-down legs under count_pd, with both counts on their own ports; cal_swap selects ZQPD with PDSEL. The zq bench finds the pull-down count on ZQPD within one count of the driver's 50 ohm pull-down count at every corner.
     - fixed in the cells; the controller must drive PDSEL (cal_sel of two bits)
   * - 15
     - Nothing makes the four sampling phases take consecutive symbols: with per-phase alignment two phases can sample the same symbol and both show zero errors.
     - The transistor lane compares all twelve slicers against one sent sequence with one latency common to the lane (``segboostdq/decisions.py``); a test moves one phase by one UI and shows errors. The phase codes of the nominal set keep every phase within half a UI of the first one's shift.
     - fixed in the lane comparison; the training step that searches one common offset is not built yet, listed
   * - 16
     - Slicer references are set on held levels with the FFE off, so they sit far from the equalized eye centres, and held level 3 is at the top of the DAC range.
     - Held levels at the far pad at tt: with TAPEN low they are about 133 mV apart (0.30 to 0.70 V); with TAPEN high and the post current on they are 392, 461, 530 and 601 mV, about 70 mV apart, and level 3 sits well inside the DAC range. The case holds for the plan.
     - fixed in the nominal code set (references from TAPEN high); the training logic is not built yet, listed
