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
     - logic bench cases slicer_offsets_3sigma_a and slicer_offsets_3sigma_b (built)
   * - 3
     - A ten-slice ZQ replica balances only near tt; at ss the driver is left near 60 ohm.
     - misses zout rows
     - binary 1:4 replica of the driver's slice count against 200 ohm.
     - zq bench, replica count against the driver's 50 ohm count at every corner (built); driver bench zout rows at every corner (built)
   * - 4
     - With TAPEN low, POST carried MAIN into an inverting predriver, so post slices fought the main slices.
     - blocks level trim
     - POST equals MAIN with TAPEN low and carries NOT D(q-1) only with TAPEN high.
     - qmux bench, MAIN and POST against the bits sent at both TAPEN values (built)
   * - 5
     - A current stage that follows only the main symbol leaves 110 mV of swing unequalized.
     - misses eye and agreement
     - second cm_boost on the post buses, sinking w(abs(C0) - abs(C(s-1))).
     - lane eye rows (built); lane model_agreement (built)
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
     - zq bench, cal path decisions on known inputs with SWAP low and high (built); logic bench cases cal_offset_plus_20mv and cal_offset_minus_20mv (built, pass)
   * - 9
     - The current stage's output resistance at level 0 puts the level-0 impedance 7 % low.
     - misses zout_low
     - output resistance taken from the block run and offset in the pull-down ZQ target.
     - cm_step bench prints it (built); driver bench zout_low at every corner (built)
   * - 10
     - Refresh-window level steps in idle walk C0 to full scale.
     - misses idle_exit
     - no level step while the stage is off; the first window after exit only measures.
     - logic bench case refresh_idle (built, pass); model bench idle_exit (built, met at the four corners)
   * - 11
     - A 150 uA step is 3.8 mV at the pad, so the level loop toggles and settles one code off.
     - misses level_ratio
     - LSB 80 uA, sign and 6 bits, one-code dead band.
     - cm_step bench, step per code at the pad (built)
   * - 12
     - Refresh steps have no clamp: an RZQ that opens walks the pull-up count to 0.
     - blocks the lane in that error
     - clamps of 4 counts and 8 codes; freeze and raise cal-fail.
     - logic bench case rzq_open (built)

2 Findings on the changed plan
==============================

The first transistor lane showed two faults in the plan itself: the current stage chose one of four binary codes per symbol through a decoder, and each phase_dly drove three slicer clocks directly. The plan changed cm_boost to unary branches with static codes, gave phase_dly seven bits and an output buffer, and added the symbol-offset step, phase tracking and a CPU budget. The changed plan was checked again against the specification. The table below gives each finding with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - 13
     - The CPU caps summed to more than CI can afford on two cores once the fault reruns are counted, and branch subtractors in the cell would add hundreds of devices.
     - CI misses its time on 2 cores
     - branch codes formed in the controller's register block and put on the ports; one CPU budget for every run, corner and fault rerun
     - datasheet CPU table from the CI run (built); the total is over budget and listed
   * - 14
     - References from held levels with TAPEN high follow the FFE's DC gain, not its main cursor, so the outer references miss the eye centres and phase centring finds no error-free span.
     - blocks training at ss_hot
     - only the middle reference comes from DC; phases are centred on the middle slicer, references on PRBS, then phases again on all slicers
     - logic bench cases training_tt, training_ss_hot, training_ss_cold, training_ff_cold on the characterized model sets (built, pass); lane at every corner with trained codes (built)
   * - 15
     - At ff_cold 64 steps leave 22.5 ps beyond one UI, so drift pins the code or wraps a 6-bit increment.
     - misses idle_exit and prbs at ff
     - offset with centres nearest mid-range; 7-bit phase code, at least 100 ps at ff_cold and at most 2.5 ps a step at ss_hot; codes saturate and raise cal-fail
     - phase_dly bench rows phase_range, phase_step_max, phase_monotonic, phase_codes (built, met at the four corners); logic bench ramp_0_100c (built, pass); model bench idle_exit (built, met at the four corners)
   * - 16
     - Phase tracking in idle windows runs with the current stage off, so both edge checks fail and the rule has no side to move to.
     - misses idle_exit
     - no phase check while the stage is off; after exit, settle, then check each phase once; when both checks fail, search outward
     - logic bench cases refresh_idle, phase_outward, idle_exit_65c and idle_exit_0_100c (built, pass); model bench idle_exit (built, met at the four corners)
   * - 17
     - A level ratio of 0.95 leaves 7 mV on a 140 mV step, and a one-count dead band with reading error uses most of it.
     - misses level_ratio
     - level loop equalizes steps with swap-averaged readings and a half-count dead band
     - driver bench level_ratio at every corner (built, met); model bench ramp_level_ratio (built, met)
   * - 18
     - At ff_cold with a 45 ohm driver the level-2 code can go negative, so the sink-only post branch would have to push.
     - small eye error at ff
     - post branch codes that would push are held at zero, in the register block and in the code package alike
     - tests of the branch-code rule (built); lane model_agreement at ff_cold (built)

3 Cases from a second reading
=============================

A second reading of the plan against the specification gave four more cases. Each was checked with the shortest simulation that shows it. The table below gives the case, what was run, and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 36 26

   * - Case
     - Failing case
     - Run and finding
     - Status
   * - A
     - Sampling phase drifts with temperature but is neither tracked in refresh windows nor modelled, so a lane trained cold can fail hot after idle exit without retraining.
     - phase_dly bench at ss_cold and ss_hot with its slicer loads: the 7-bit cell's delay at code 64 moves from 248.1 to 273.4 ps, about 22 codes over 0 to 100 C. The model now takes the transmit, strobe and phase delays at 0 and 100 C from block runs, the controller tracks each phase code and each reference in refresh windows, and on idle exit it finds the edges of every phase and reference again before traffic.
     - built: model bench idle_exit (met at the four corners), logic bench cases idle_exit_65c and idle_exit_0_100c (pass), logic bench case ramp_0_100c (pass, 0 errors in 14,784 decisions)
   * - B
     - The ZQ replica has one code and PDMODE, so pull-up and pull-down can never be on with their own counts, and the pull-down step cannot find its count.
     - zq_replica has a second node, ZQPD, where a pull-up copy under count_pu meets pull-down legs under count_pd, each count on its own ports; cal_swap selects ZQPD with PDSEL. The zq bench finds the pull-down count on ZQPD within one count of the driver's 50 ohm pull-down count at every corner.
     - built: zq bench rows zq_pull_up_count and zq_pull_down_count, met at the four corners
   * - C
     - Nothing makes the four sampling phases take consecutive symbols: with per-phase alignment two phases can sample the same symbol and both show zero errors.
     - The transistor lane compares all twelve slicers against one sent sequence with one latency common to the lane; a test moves one phase by one UI and shows errors. The controller's symbol-offset step keeps one offset for the four phases and checks every later step against that one sequence.
     - built: logic bench case phase_one_ui; lane comparison and its test
   * - D
     - Slicer references set on held levels with the FFE off sit far from the equalized eye centres, and held level 3 is at the top of the DAC range.
     - Held far-pad levels at tt are about 133 mV apart with TAPEN low and about 70 mV apart with TAPEN high and the post current on, with level 3 inside the DAC range. The offset step runs with TAPEN high and the post current on, and only its middle reference is kept.
     - built: logic bench training cases, which pass at the four corners

4 Repairs after the first lane
==============================

The netlists and runs of the first lane were read against the plan. The table below gives each repair with the run that showed the fault and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Fault and the run that showed it
     - Repair
     - Covered by (status)
   * - R1
     - Transmit linearity (lane at tt and ss_hot): rising transitions crossed 50 % about 17 to 22 ps before falling ones, because cm_boost took its symbols off the qmux outputs, and its binary decoder took 36 to 45 ps and did not settle within one UI.
     - cm_boost rebuilt as three unary branches with static branch codes and equal depth to the pad, fed from its own buffers; post instance sink only
     - driver bench rows driver_edge_spread, driver_level_error and driver_slot_skew at every corner (built; listed where missed); cm_step and cm_ripple rows (built)
   * - R2
     - Slicer clocks (lane at tt and ss_hot): each phase_dly output inverter drove three slicer clock pins, giving 36 to 52 ps edges and steps backwards.
     - phase_dly with seven bits and a clock buffer for its three slicers
     - phase_dly bench rows phase_edge, phase_step_max, phase_monotonic (built, met); strongarm bench clocked through phase_dly (built)
   * - R3
     - Benches that could not fail: cm_ripple never switched a push source, phase_dly and strobe printed figures from failed measures, qmux judged POST against the measured MAIN, the code script reused an older run, an E source fed the strongarm bench, cm_step and cm_ripple took an ideal reference, vref_dac had resistors outside rscale, and the run helper fell back to a fixed kit path.
     - each bench prints the count it measured and compares with what was sent; bench parts only; the reuse path removed; every resistor scaled; a missing PDK_ROOT fails
     - count rows of each bench (built); tests of the run checks, the lane measurement and the narrowest-eye pick (built)
   * - R4
     - Documents gave a wrong run length, device count and full-scale figure, and named runs as private.
     - figures corrected from the runs that made them
     - datasheet and failure notes (built)
   * - R5
     - CPU: CI took 270 CPU minutes against the 200 budgeted.
     - KLU, a lead-in of 24 and a tail of 8 symbols, KLU started from the default solver's operating point, block runs at the corner's temperature, transmit-only training for the driver, shorter block benches, a current stage of 257 devices instead of 392, one shared training on the model
     - datasheet CPU table from the CI run (built); CI took 176 CPU minutes, within the 200 budgeted; the lane, driver, model and block benches each still exceed their own share and are listed in the pending list

5 Findings on the trained lane
==============================

The trained lane was read as a design review: its netlists, its runs at the four corners, a clean-clone CI run and a synthesis of the controller. A second reading of the changed plan added findings 23 to 25. The table below gives each finding with the test or run that covers it and whether that test is built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by (status)
   * - 19
     - The controller gives every lane its own searches and keeps every slicer's search state in flip-flops (210,101 generic cells, 17,857 flip-flops), so the stock flow cannot run inside CI's time.
     - one training engine with a lane pointer serves the lanes in turn, and the twelve slicers' counts are taken one at a time; at most 15,000 ASAP7 cells and 4,000 flip-flops
     - mapped cell and flip-flop counts from a make target, then the flow's synthesis report (not built; pending row logic_area)
   * - 20
     - Every case of the logic bench enables lane 0 alone, and all eight lanes send one PRBS in step while the lane bench rotates its neighbours by 42 and 85 symbols.
     - a logic case trains all eight lanes with their own offsets, and one lane's RZQ opens while the others track; lane k's PRBS7 is rotated by 42 k symbols
     - logic bench eight-lane cases (not built); the lane bench's neighbours carry the rotations of 42 and 85 symbols, sent in step with the victim at the TX pads (built, datasheet, section 3.4)
   * - 21
     - The smallest far-pad eye at tt was 0.250 UI wide, because qmux merged its slots in NAND4 pull-down stacks and the slots reached the pad 6.1 to 8.7 ps apart.
     - the 4:1 output gives every slot the same path; a project row holds 0.30 UI at every corner; the model takes each slot's delay from a block run
     - lane row eye_width_margin (built, met at every corner, 0.328 UI at the narrowest in the CI run of 44f6655); driver rows driver_slot_skew and driver_edge_spread (built, missed at every corner and listed); the model's slot delays from a qmux block run (built)
   * - 22
     - The current-stage fault made the controller raise cal-fail at the level step, and the model bench then stopped without figures.
     - a training that ends in cal-fail is a result: the model, lane and driver benches go on with the codes left and print train_cal_fail beside every figure
     - fault cm_boost_branch_select caught by the project row ramp_level_ratio_typical at tt; row model_train_cal_fail at every corner (built)
   * - 23
     - The CPU table did not add up and kept the lane, driver and block benches over their shares, so CI with the flow and every fault would miss 120 minutes on two cores.
     - a budget of 185 CPU minutes with each run beside its measured maximum; the lane transient profiled first and cut where the profile points
     - the datasheet's CPU table and lane profile from the CI run, and CI's own time (built; the whole of CI took 185.0 CPU minutes against 155 in the CI run of 44f6655 and is listed)
   * - 24
     - A register block that reads and overrides all 1,344 code bits of the byte over APB does not fit 15,000 cells, and the branch-code bits were counted nowhere.
     - register block paged by lane; branch codes held per lane and written by one shared subtractor and scaler
     - mapped counts per module before the engine is written (not built)
   * - 25
     - At 2.5 ps a step a phase's error-free span can hold three codes, so the tracker's inner probe is the code itself.
     - phase_dly at most 2.0 ps a step at ss_hot; cal-fail for a span under five codes
     - phase_dly row phase_step_max at 2.0 ps (built); logic bench case with a narrow span (not built)
   * - 26
     - Three leaf schematics (cm_boost, zq_replica, cal_swap) were written by programs rather than drawn.
     - drawn by hand, the regular parts as unit cells (cm_bit, zq_leg) placed with their weights in SPICE levels; the writers removed
     - tools/netlist_compare.py, flattened device lists equal to the old cells'; cm_step, cm_ripple and zq figures unchanged at tt (built)
   * - 27
     - The stock flow on one lane's vref_search alone took 83 CPU minutes and ended 143 ps short of setup, so a flow fault that reruns the whole flow would not fit CI.
     - the flow at 25 CPU minutes on a timing-clean byte at low density; the flow fault is a slip that the flow stops on early
     - flow bench CPU in the datasheet, flow fault caught by flow_routing (not built)
   * - 28
     - The cal reference settled in about 61 ns while cal decisions are sampled 2 ns after each code.
     - vref_dac's ladder cut tenfold with 30 fF; cal_swap gates widened
     - calsettle rows cal_settle_decisions, cal_settle_reference; model row reference_settle (built)
