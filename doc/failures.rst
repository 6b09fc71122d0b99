.. ----------------------------------------------------------------------------
.. failures.rst  design failures met, their causes and fixes
.. ----------------------------------------------------------------------------

========
Failures
========

Each entry is a failure met while building the lane: what failed, its cause, the fix, and the run that showed it. Runs outside the project's benches are named by their deck (the cell, what drove it and what was measured) and corner. Those decks were run on the schematic, the xschem netlist of the cell with its wire loads, and are not kept in the project.

1 Build and integration
=======================

1.1 Long port lists cut by the netlister
----------------------------------------

The first netlist of cm_boost failed the port check of tools/netlist.py: the subcircuit seemed to end at C2_1. xschem continues a long commented ``.subckt`` line on ``*+`` lines, which the build did not read. The build now joins those lines and device continuation lines. Shown by ``python3 tools/netlist.py cm_boost``.

1.2 A DC run stopped on a benign warning
----------------------------------------

The first impedance run of the code script stopped on ``Warning: singular matrix`` in a slice's NAND output, although ngspice then converged by gmin stepping. The run checker treated the warning as fatal. It now fails only on errors, aborted analyses and failed stepping. Shown by the code script's run ``z_up_48`` at tt.

1.3 Code bits tied to VDD read as low
-------------------------------------

The first transistor lane at tt swung the TX pad only from 0.59 to 0.73 V, and 118 of 254 bits were wrong. A held-symbol DC run of the driver showed 24 pull-down slices on instead of 47, and the current codes had no effect. On the long subcircuit calls of tx_driver, ngspice's parameter expansion rewrote the node name ``VDD`` into ``{vdd}``, the value of the corner parameter of the same name, from about the hundredth node on, so those code inputs floated to 0. The lane and code decks now name the supplies ``vdd_ip`` and ``vddq_ip`` and tie code bits to them, and no deck names a node after a parameter. Shown by the held-symbol run ``held_s0_t0`` of ``tools/nominal_codes.py`` at tt and by ``listing expand``.

1.4 Operating point of the whole lane
-------------------------------------

The second lane run at tt stopped before its transient: gmin and source stepping failed, with trouble at the IREF node. Two bench faults caused it. The 100 uA reference was an ideal current source with no compliance, so a node without a conducting path was driven far outside the rails during stepping. And every bench clock started low at t = 0, a state that the running clocks never give, so the qmux latches and their keepers started in contention. The reference now comes through a bench PMOS mirror (``bench_iref``), and every clock starts at the level that its phase gives at t = 0. The operating point then converged by gmin stepping. Shown by the lane deck with ``op`` alone at tt; the cm_step bench at ff_cold failed the same way and took the same fix.

1.5 Far-pad eyes measured at the wrong latency
----------------------------------------------

The lane run of the code script at tt reported every eye closed by about 200 mV, although the TX pad followed the sent symbols with a correlation of 0.997 in a short debug run with internal probes. The bench clocks run from t = 0, so the ser2 stages capture once in the operating point and every symbol leaves 8 symbols earlier than the bench assumed; the eye search window of 16 UI lay after the true latency. The window now spans 32 UI around the counted period. The same waveforms then gave eyes of 9.2, 12.2 and 24.1 mV. Shown by the code script's lane run (``build/codes/lane``) at tt and the debug run with probes on main_m, main_l, post_m and the ser2 outputs.

1.6 References from held levels miss the traffic eyes
-----------------------------------------------------

References set midway between held far-pad levels with TAPEN high and the post current on (426, 495 and 565 mV at tt) lay 20 to 40 mV below the eye centres in traffic (468, 519 and 582 mV): the lowest reference sat on the mean of level 0. Held levels with the FFE on are much closer to the traffic levels than those with the FFE off, but the current stage and the channel still move the levels in traffic. The nominal code set now takes its references from the thresholds of the far-pad eyes of a PRBS run, which is what reference centring on PRBS does in training. Shown by the code script's lane run at tt.

2 Circuits of the first lane
============================

2.1 Current stage full scale at ss_cold
---------------------------------------

The cm_step bench at ss_cold gave a full scale of 4.75 mA with 0.245 V across the cell, below the 4.8 mA of the plan. The mirror chain of cm_bias loses a few percent at the slow, cold corner. The VBN diode was cut from 168 to 160 fins, which sets 80 uA in the 32-fin unit by ratio, and the full scale at ss_cold became 4.95 mA (4.954 mA, with a pad of 0.2445 V). Shown by ``signoff sim signoff/segboostdq.toml cm_step --corner ss_cold``, schematic, on the same cells as the lane run of 3.7.
The cm_step bench at ss_cold gave a full scale of 4.75 mA with 0.245 V across the cell, below the 4.8 mA of the plan. The mirror chain of cm_bias loses a few percent at the slow, cold corner. The VBN diode was cut from 168 to 160 fins, which sets 80 uA in the 32-fin unit by ratio, and the full scale at ss_cold became 4.97 mA. Shown by ``signoff sim signoff/segboostdq.toml cm_step`` at ss_cold and ss_hot.

2.2 Current stage late against the slices
-----------------------------------------

From its own M and L pins, cm_boost takes 36 to 45 ps to the pad at tt, against about 15 ps for a slice from D, so the current part of the signal lagged by 0.3 to 0.5 UI when both hung on the predriver outputs. The two current stages now take their symbols from the qmux outputs, ahead of the predrivers, which adds about 24 ps to the slice path and none to the current path. Shown by two delay decks at tt on the schematic, one of cm_boost from M and L to the pad and one of sst_slice from D to the pad.

2.3 phase_dly not monotonic with slicer loads
---------------------------------------------

With three StrongARM clock inputs as its load in place of a 1.45 fF capacitor, phase_dly steps back by 0.90 ps at one code at ff_cold and by 0.02 ps at tt, and its smallest step at ss_hot is 0.09 ps. The switched loads of adjacent bit groups interact more under the heavier, nonlinear load. The row stood as a listed miss until the 7-bit cell of section 5 replaced this one. Shown by ``signoff run`` on the phase_dly bench at all four corners.

2.4 Block design iterations
---------------------------

The leaf cells went through these failures before their first netlists were kept. Each was found on the schematic by the deck named in the table, a deck of the cell alone outside the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 12 34 22 32

   * - Cell
     - Failure and cause
     - Deck and corner
     - Fix
   * - ser2
     - Setup of 22 to 30 ps at tt with 2-fin rvt input stages.
     - setup deck of ser2, tt
     - 3-fin lvt input stages.
   * - ser2
     - Rising and falling output edges differed by 2.6 ps at tt.
     - edge deck of ser2, tt
     - 4-fin selector pull-ups, 0.5 ps.
   * - cm_bias
     - Unit current 47 % high at tt: replica switches in the diodes dropped 0.2 V and put them in triode.
     - DC deck of cm_bias, tt
     - Replica switches removed.
   * - cm_bias
     - With EN low, VBN stayed at 0.69 V, because a 2-fin shunt cannot take the 100 uA reference.
     - DC deck of cm_bias with EN low, corner not recorded
     - 16-fin shunt.
   * - cm_boost
     - 56 to 65 ps from M to the pad with one-hot NOR selects at tt.
     - delay deck of cm_boost from M to the pad, tt
     - NMOS pass-tree selects, 36 to 45 ps.
   * - cm_boost
     - Level 2 and level 3 swapped: the upper pass gates took the wrong polarity of L (pad at 0.35 V for symbol 2 at tt).
     - DC deck of cm_boost, all four symbols and EN low, tt
     - Gates rewired; all four levels and EN low checked by a DC run.
   * - strongarm
     - Only 8 of 16 decisions right at tt: the latch-side NMOS of each output NAND sat at the top of its stack, and its load depended on the held state, which gave a strong hysteresis.
     - decision deck of strongarm at +-2 and +-10 mV, tt
     - That NMOS moved to the grounded end, 16 of 16.
   * - strongarm
     - Offset sigma 9.9 mV over 20 seeds at tt, the latch adding about 6 mV.
     - offset deck of strongarm over 20 seeds, tt
     - Pair 10 fins, latch 8 and 6 fins: 8.05 mV.
   * - strobe_rx
     - Gain of -10 dB at tt with the tail devices in triode.
     - AC deck of strobe_rx, tt
     - 32-fin slvt pairs and a tapped termination.
   * - strobe_rx
     - Third harmonic at -17.7 dB at ff_cold with two poles.
     - AC deck of strobe_rx, ff_cold
     - Four poles near 7 GHz and more degeneration, -22.1 dB.
   * - strobe_qgen
     - Phase spacing error of 12 ps at ff_cold: the CR arm and the coupling raised the third harmonic, and the arm amplitudes differ as the RC product moves.
     - transient deck of strobe_rx and strobe_qgen, ff_cold
     - Smaller coupling, 6.2 ps before trim, the rest left to phase_dly.
   * - phase_dly
     - A series NMOS above each load capacitor only charged it to VDD less a threshold: T3 gave 3.4 ps instead of about 17 ps at tt.
     - delay deck of phase_dly per code bit, tt
     - Switch moved to the ground side of the capacitor.
   * - phase_dly
     - Code 31 slower than code 32 at tt, because neighbouring loaded nodes interacted.
     - delay deck of phase_dly over its codes, tt
     - Isolation inverters between load groups.
   * - phase_dly
     - Duty cycle of 84 % at ss_hot with all loads on one polarity.
     - duty-cycle deck of phase_dly, ss_hot
     - Loads on stages of opposite polarity in pairs.

3 Lane deck and benches
=======================

3.1 Operating point without the node shunts
-------------------------------------------

With KLU and without the 1 Gohm shunt on every node, the operating point of the lane failed at tt as well: dynamic gmin, true gmin and source stepping all failed after 17,540 iterations and 7.7 CPU minutes. The shunt stays. With it, KLU solves the operating point in 2,129 iterations and about 40 CPU s, against 2,272 iterations and 84 s with the default solver. Shown by the lane deck with ``op`` alone at tt, schematic.

3.2 Partial initial guesses
---------------------------

Initial guesses (``.nodeset``) on part of the nodes did not shorten the operating point: 1,739 iterations with the 91 top-level nodes, 2,665 with the transmit side, 2,038 with the receive side and 3,675 with every node near a rail, against 2,129 without. A guess on all 7,497 nodes from an earlier solution converged in 5 iterations, but it would be a result carried over from another run, and every change of a netlist would break it, so the deck does not use it. Shown by the lane deck with ``op`` alone at tt, schematic.

3.3 Strobe phases settling from a static start
----------------------------------------------

The forwarded strobe started from its static levels at t = 0, so the coupling capacitors of the lagging arms in strobe_qgen held the wrong charge. With a time constant of about 2.4 ns, phases 1 and 3 came out 11 and 6 ps off their final timing at 1 ns and 0.5 ps off at 2 ns, and phases 1 to 3 lost one or two edges at the start. The lane's counted period started at about 2.5 ns, which hid this, but a shorter lead-in would not. The strobe now starts from its mean level and every phase is within 1 ps at 1 ns and 0.1 ps at 1.5 ns. Shown by a deck of the strobe sources, the strobe trace, strobe_rx, strobe_qgen and four phase_dly at code 20 with their twelve slicers, 9 ns at tt, schematic.

3.4 Channel memory against the lead-in
--------------------------------------

The step response of the channel between its pads, from 50 ohm into 50 ohm, still lacks 2.7 % of its final value after 24 UI and 1.5 % after 40 UI, because of the skin-effect tail of the ladder. The operating point holds the far pad at 393 mV, about 130 mV below its mean in traffic, so the far pad of every lane run still drifts slowly during the counted period. A linear estimate with the 2-tap FFE moved the eyes by about 0.2 mV for a lead-in of 32 symbols and by up to 0.6 mV for 24, so the lead-in was set to 32. Shown by a step run of the channel model with 200 fF pads and 50 ohm at each end.

3.5 Neighbour patterns
----------------------

The neighbours were meant to carry the PRBS7 period rotated by 42 and 85 symbols, but each rotation was taken over the 191-symbol record, which wrapped inside the counted period. Neighbour A switches to a rotation of 105 symbols at counted symbol 109, and neighbour B to a rotation of 21 at counted symbol 66. The shortened deck keeps these patterns by counted symbol, so that its figures stay comparable with the earlier runs. Shown by a comparison of the stimuli of both decks.

3.6 qmux bench judged POST against MAIN
---------------------------------------

The qmux bench compared POST with the MAIN it had measured, so an inversion of both outputs passed, and the window measures of its eye and dip figures kept their old values when they failed. The bench now compares MAIN and POST with the bits sent at both TAPEN values, resets each window measure and counts a failed one, and prints the UIs and windows that it compared. Shown by reading the bench; ``signoff sim signoff/segboostdq.toml qmux --corner tt`` then gave 0 errors of 48 UIs for MAIN and POST at both TAPEN values, and the same run on a copy with the planted fault ``qmux_post_polarity`` gave 12 POST errors of 48 with TAPEN high, the UIs of slot 0. A copy of the bench with an inverter ahead of both predrivers gave 48 errors of 48 for MAIN and for POST at both TAPEN values.

3.7 Lane run time over its budget
---------------------------------

The shortened lane took 1,138 CPU s of ngspice at tt. The lane bench has 22 CPU minutes a corner (segboostdq architecture, section 8), of which block runs and training leave about 14 minutes (840 s) for the transistor lane. With a 1 ps step, the 127 counted symbols (7.94 ns) alone cost about 830 s at the rate of this run, so a shorter record cannot meet that share. The run shared its 8 cores with up to seven other ngspice runs, which raises CPU time. Shown by ``signoff sim signoff/segboostdq.toml lane --corner tt``, schematic.

3.8 Solver options on the lane deck
-----------------------------------

The transistor lane spends its time in the BSIM-CMG evaluations, at a step count fixed by the 1 ps limit. A copy of the lane deck at tt, stopped at 1.6 ns, took 265 to 287 CPU s in two runs, with 1,785 time points, 6,158 transient iterations (3.45 a point, against a floor of 2) and 687 iterations for the operating point. The device load took 236 s of it, while factoring and solving the whole matrix took 11 s, so the channel ladder cannot account for more than about 4 %. None of the following options brought a usable gain. The 54 slicer decisions stayed equal in every case:

- ``bypass=1`` left every iteration count and the CPU time unchanged, so the OSDI devices are not bypassed in this ngspice.
- ``vntol=1e-5`` and ``abstol=1e-10`` cut the transient iterations by 3.2 % and 0.9 %, with the far pad within 0.01 mV, which is well inside the run-to-run spread of the CPU time (8 % between two runs of the same deck on the shared machine).
- ``method=gear`` took 1.9 % more transient iterations and moved the far pad by 1.73 mV, beyond the 0.3 mV accepted for a faster deck.
- ``noopiter`` saved 3 iterations of 687, since the first Newton attempt fails at once and dynamic gmin stepping does the work.

The static devices (reference DACs, code-driven branches of cm_boost and phase_dly) cannot be skipped without changing the cells, so the lane stays near 1,100 CPU s at tt. Keeping only the probes with ``save`` gives the same waveform with 70 MB of memory instead of 194 MB, at no measurable change in CPU time (249 and 276 CPU s).

3.9 Transient stopped at its stop time
--------------------------------------

The model's pulse run at ss_cold, with the three-branch current stage, stopped with "timestep too small" exactly at its stop time of 3,100 ps, after every point before it had been written, so the model set of that corner could not be made. The same deck ending half a step later finished cleanly. Every transient of the model, lane and driver decks now ends half a step past the step grid (``segboostdq/spice.py``, ``tran``). Shown by ``python3 tools/model_sets.py ss_cold``, pulse run ``pulse_0``, schematic.

3.10 Neighbours that were not PRBS7 rotations
---------------------------------------------

The neighbours' patterns of the first lane came from rotating the whole lane record, so they changed rotation inside the counted period (section 3.5), and the model built its neighbours from a 40-symbol lead-in of its own. Both now take the PRBS7 period rotated by 42 and 85 symbols from one function of the lane deck, so the transistor lane and the model see the same pattern. Found by reading the decks; the lane figures of section 3 of the datasheet come from runs with the plain rotations.

3.11 Operating point of the lane at ss_cold with trained codes
--------------------------------------------------------------

With the codes trained at ss_cold, the lane's operating point under KLU failed in dynamic gmin, true gmin and source stepping, with singular-matrix warnings at internal nodes of the main current stage's input chain, and the run stopped after two minutes. The same deck found its operating point in 196 CPU s with the default solver, while a stronger shunt (100 Mohm), more gmin and source steps, and longer iteration limits did not help under KLU. The lane bench now runs a deck whose operating point fails once more without KLU, and prints the number of such retries. Shown by ``bash .ci/run``, lane at ss_cold, schematic, and operating-point copies of its deck.

3.12 A failed gmin stepping taken as a failed run
-------------------------------------------------

The driver bench at ss_hot stopped on its transient deck with "Dynamic gmin stepping failed", although ngspice went on to source stepping, found the operating point and finished the transient. The run check of ``segboostdq/spice.py`` took every failed gmin stepping as fatal. It now takes a failed source stepping, an error line or a missing done marker as a failed run, and a failed gmin stepping alone as a step on the way. Shown by ``bash .ci/run``, driver bench at ss_hot, schematic.

4 Transmit linearity and the three-branch current stage
=======================================================

4.1 Current-stage sinks switched early
--------------------------------------

The first sizing of the three-branch cm_boost, with each per-bit NOR2 at a fan-out near 5, turned its sinks on 5.4 to 6.1 ps before the slices' pull-downs at tt on the transition from level 1 to level 0, and 3 to 4 ps early on the other falling transitions. The per-bit gates now drive their switches at a fan-out near 8, like a slice's NOR, and the select gates and the third input stage were made weaker. Every branch then moves within 2.4 ps of the slices at tt and 2.9 ps at ff_cold. Shown by a private delay run (predrv, 48 slices and cm_boost from one bench source, pad held at 0.35 V, pad currents compared at 50 % for all twelve transitions).

4.2 Light buses late at the slow corner
---------------------------------------

In the same delay run at ss_hot, the slices switched 3.5 ps later on transitions that move only the l plane than on those that move only the m plane, against 1.8 ps at tt and 0.7 ps at ff_cold, so cm_boost appeared up to 4.6 ps early on those transitions. The dummy capacitors that give the ML, PM and PL buses the MM bus's load are scaled by cscale, which the slices' gate inputs are not. Not fixed: the dummies need to track the gate load (gate-only devices or a load cell), listed in ``signoff/pending`` under the edge spread.

4.3 4:1 slots apart at the TX pad
---------------------------------

The driver bench at tt gave a slot skew of 5.79 ps over 30 edges, slot 3 latest and slot 0 earliest, in the order of the slot inputs down the four-high pull-down stack of qmux's MAIN and POST NAND4. The same skew, spread over the few edges of each transition class, gives an edge spread of 10.26 ps. Not fixed: the output stage needs inputs of equal stack position. Shown by ``signoff sim signoff/segboostdq.toml driver --corner tt``.

4.4 Code steps read in a transient
----------------------------------

A first cm_step that stepped the branch codes through a transient, 100 ps a code, read steps from -55.8 to 30.2 mV: after a carry through all six bits the pad and the switched source nodes had not settled in 70 ps. The bench now solves an operating point for each code. Shown by ``signoff sim signoff/segboostdq.toml cm_step --corner tt``.

4.5 Benches past their time
---------------------------

The driver bench with the whole PRBS7 period ran past sign-off's 20-minute limit at tt, and cm_ripple took 8.4 CPU minutes once the stage held 392 devices. The driver bench now counts a 40-symbol PRBS7 window that holds every transition at least twice and uses KLU (7.4 CPU minutes at tt, still above its 3-minute budget), and cm_ripple starts its traffic after 3 ns of level 0 instead of 20 ns, since the operating point already settles the bias (4.3 CPU minutes, same figures). Shown by ``signoff sim`` of both benches at tt.

4.6 Operating point with a push code
------------------------------------

The level search of ``tools/nominal_codes.py`` at tt stopped on its held-symbol deck for level 2 with C2 = +17 (branch 2 pushing 17 codes, branch 1 sinking 36): gmin stepping, source stepping and the transient operating point all failed, with and without KLU, with singular-matrix warnings at nodes of the disabled post instance. The deck with sink codes converges, and so does cm_ripple with a push of 10 codes on branch 2. Not resolved; the code search now covers sinks only, which holds at tt because every level below 3 lies under the SST driver's own level. Shown by the code script's run ``held_s2_t0_-26_-19_17_0`` at tt.

4.7 Branch full scale at ss_cold
--------------------------------

With its reference through bench_iref, cm_step at ss_cold gave a full scale of 4.59 mA for each branch with 0.245 V across the cell, and 4.79 mA at ss_hot, below the 4.8 mA of the plan (5.20 mA at tt, 5.72 mA at ff_cold). A private DC run of one branch with an exact 100 uA reference had given 4.88 mA at ss_cold with the same 8-fin switches per LSB, so the bench mirror's lower reference and the switch drop (about 60 mV at full scale, against 40 mV with the first stage's 12-fin switches) together take the margin. Not fixed in this run: wider switches or a smaller VBN diode in cm_bias must be checked at all four corners. Shown by ``signoff sim signoff/segboostdq.toml cm_step`` at ss_cold and ss_hot.

5 Receive clock
===============

5.1 Switched-capacitor phase_dly under its slicers
--------------------------------------------------

The 6-bit phase_dly of section 2.3 drove the three slicer clock pins, about 60 fins, from a 3P/2N inverter. Its clock edge was 36 ps (10-90 %) at tt and 52 ps at ss_hot in the lane, which set a slicer aperture of 7.4 to 8.9 ps at ss_hot against the plan's 5 ps, and the same load made it step back at a major code transition. A buffer per phase (5P/4N, then 15P/12N lvt) gave steps of +0.65 to 2.40 ps and 85.1 ps of range at ff_cold, too little range for a 7-bit code. The cell was redesigned (sections 5.2 to 5.5). Shown by ``signoff run`` on the phase_dly bench and the lane at tt and ss_hot, schematic.

5.2 Merged switched capacitors are not binary
---------------------------------------------

A 7-bit draft with NMOS-switched capacitors spread over eight nodes stepped by 6.93 ps from code 63 to 64 at ff_cold, against 0.9 ps on average. Every switched cell has its own floating bottom-plate net, and the wire load of that net and the switch junctions are fixed per cell rather than per unit, so the off-state load of a merged cell is not that of its units in parallel. Cells of one unit each gave a step of 0.72 ps there. Shown by a private sweep of that draft under three slicers at ff_cold.

5.3 Step spread of capacitor loads over corners
-----------------------------------------------

With one-unit switched cells the average step was 0.88 ps at ff_cold for 112 ps of range and 2.3 ps at ss_hot, a ratio of 2.6, because the capacitors follow cscale (0.85 to 1.15) on top of the transistors' spread. That leaves no room for 100 ps at ff_cold within 2.5 ps a step at ss_hot. PMOS varactors with their channel on the code line, whose capacitance does not follow cscale, gave a ratio of 1.3. Shown by private sweeps of both drafts at ff_cold and ss_hot.

5.4 Varactor weight depends on edge polarity
--------------------------------------------

With each unit on one node, a unit on a node that rises with the output edge added 1.03 ps at ff_cold and one on a falling node 0.45 to 0.7 ps, since the PMOS varactor holds its channel through the low half of the swing. Steps at codes 8k ran down to 0.36 ps. Each unit is now split into two halves on a rising and a falling node of one pair, and steps over all codes lie within 0.76 to 1.04 ps at ff_cold. Shown by a private full sweep at ff_cold and the phase_dly bench.

5.5 Varactors tied at zero drain-source voltage
-----------------------------------------------

With drain and source on the same code net, the strobe bench at tt stopped at 112 ps with a time step too small at the code line of phase 3, and the phase_dly bench did so at a 2 ps step limit. A 1 ohm strap between drain and code line lets both run. The benches keep a 1 ps step limit, since the phase_dly bench still stopped at its first clock fall with 2 ps. Shown by the strobe bench at tt and the phase_dly bench at ff_cold, schematic.

5.6 Strobe bench settling
-------------------------

The strobe bench drove the strobe differentially from the operating point, so the RC arms of strobe_qgen started from the saturated level of strobe_rx, and their AC-coupled limiters (400 kohm and 5 fF) settled over several nanoseconds: phases 1 and 3 gave no edge at all before 1.2 ns, and the bench waited 3.5 ns in each of its five runs, about 14 CPU minutes a corner. Both strobe lines now start low and toggle from 100 and 225 ps, so the operating point sees no differential input, and the phase offsets settle within 0.3 ps of their final value by 2 ns. The bench trims in three segments of one transient. Shown by a private run of the strobe bench at tt with edges timed every period.

5.7 Strobe bench operating point at ff_cold
-------------------------------------------

With both strobe lines low at the start, the operating point of the strobe bench failed at ff_cold (time step too small at the initial time point, trouble in the bench driver), since every limiter of strobe_qgen then sits at its trip point. A 1 Gohm shunt on every node, as in the lane deck, lets it converge; it draws under 1 nA. Shown by the strobe bench at ff_cold, schematic.

6 Calibration path and slicer bench
===================================

6.1 Cal comparator decided by SWAP alone
----------------------------------------

The first cal path run at tt gave 6 of 12 correct decisions with the reading 15 mV above or below the reference: OUTP followed SWAP whatever the inputs. The inputs were right at the comparator (364 and 349 mV in a probe run), but near VDDQ/2 the input pair is weak, and the comparator's kickback moved the two inputs unequally, because the reading passed two transmission gates into a few femtofarads while the reference passed one gate from its 2 pF. cal_swap now takes the reference through an always-on gate of the same size, so both inputs see two equal gates, and holds each comparator input with 20 fF. The same run then gave 12 of 12, and 12 of 12 at 4 mV. Shown by ``signoff sim signoff/segboostdq.toml zq --corner tt`` (schematic) and a probe copy of its cal deck.

6.2 Slicer transient stopped at a 3 ps step
-------------------------------------------

The first slicer deck (20 seeded slicers, their references, seven phase_dly at mid-range code) stopped at 293 ps with ``Timestep too small`` at a switched load node of phase_dly, with a 3 ps and a 5 ps step limit, with trapezoidal and with gear integration. A 2 ps limit ran through at tt, ss_hot and ss_cold, but at ff_cold the transient stopped the same way at 239 ps, and with gear integration at 1.235 ns. With phase_dly at code 0, so that no load switch conducts, a 2 ps limit still stopped at ff_cold (438 ps, at phase_dly's last inner node), while 1.5 ps ran through. The bench now runs phase_dly at code 0, with a 2 ps limit and a 1.5 ps limit at the fast process. A 1 ps limit would cost 59 CPU seconds per simulated nanosecond against 35 at 2 ps. Shown by private copies of the untrimmed deck at tt and ff_cold, and by ``signoff sim signoff/segboostdq.toml slicer --corner ff_cold`` (schematic).

6.3 A ramp search did not fit the CPU budget
--------------------------------------------

A cost run of the 20 slicers at 1 ps took 74 CPU seconds for 1 ns, so a ramp of 1 mV a cycle over 80 mV (20 ns) would have cost about 25 CPU minutes a corner against the budget of 2. The bench instead moves each slicer's input by successive approximation inside one transient: the control script pauses 150 ps after each clock edge, reads every slicer and sets its next input, so each decision halves the interval. Five decisions find the untrimmed trip point to 2 mV and four more check the trimmed one to 0.75 mV, 89 to 116 CPU seconds a corner. Shown by a private cost deck at tt and ``signoff sim signoff/segboostdq.toml slicer --corner tt`` (schematic).

6.4 Operating point of the trimmed slicer deck
----------------------------------------------

The check run at the trimmed codes stopped in its operating point at tt: dynamic gmin, true gmin and source stepping all failed, with singular nodes at the slicers' tail drains, which float while the clock is low. The untrimmed deck had converged by gmin stepping. Both decks now carry ``rshunt=1e12``, 1 Tohm from every node to ground (0.7 pA at most). Raising ``itl1`` or ``gmin`` did not help. At ff_cold the trimmed deck failed again in the same way; without KLU it converged after 2,323 iterations (47 CPU seconds). Node hints for each slicer's SR latch outputs, which are bistable, and for its tail made it converge by gmin stepping with KLU, and both decks carry them at every corner. Shown by ``signoff sim signoff/segboostdq.toml slicer`` at tt and ff_cold and op-only copies of the trimmed deck (schematic).

6.5 Records split in the ngspice log
------------------------------------

In the first slicer run the decision record of one slicer step was missing, because ngspice's progress lines had cut the echoed line in the log (``ord seed=20 step=3``). The bench failed on the missing step as it should. The records now go to a file of their own by echo redirection. Shown by the first untrimmed run at tt.

7 Lane model
============

7.1 One DC deck for every block took minutes
--------------------------------------------

The first DC deck of the characterization held 16 slices, rx_term, eight cm_boost instances and nine vref_dac instances. Its operating point failed dynamic and true gmin stepping and fell back to source stepping, and the deck took 179 CPU seconds at tt. The DC runs are now three small decks a temperature (slices with rx_term, one sinking cm_boost stepped through its codes by `alter`, one vref_dac stepped the same way), and a fourth for the push at full scale, 9 CPU seconds in all. Shown by the deck ``dc_0`` in a scratch folder at tt.

7.2 Keepers of the level-code cm_boost fail gmin stepping
---------------------------------------------------------

Every operating point with today's cm_boost pushing fails gmin stepping, and source stepping then converges. The pass-tree decoder's cross-coupled keepers have two states. The project's run checker treats a failed stepping as fatal, so the model's runner accepts it only when every source stepping that follows completes and the done marker is printed. Shown by ``current_0`` and ``push_0`` of ``tools/model_sets.py`` at tt.

7.3 A qmux started from its operating point spoils the pulse
------------------------------------------------------------

The first pulse run launched one UI of symbol 0 through a qmux on the bench clocks. Its latches resolve at random in the operating point, so MAIN started low and rose 100 ps into the run, and the far pad was still settling from that step when the pulse came: it drifted 6 mV over the pulse window and gave the pulse a DC sum of the wrong sign. A MAIN output that drove both M and L of cm_boost also gave a runt pulse that did not switch the slices. The pulses now come from steps driven by bench buffers, whose operating point is the settled symbol 3, and a separate launch run times the qmux (bench Q0 edge to MAIN, both edges) with each output carrying one predriver and one current-stage input as in the lane. Shown by ``pulse_0`` and ``launch_0`` at tt in a scratch folder.

7.4 The return step started before the first had settled
--------------------------------------------------------

The rising step starts 1.5 ns after the falling one, when the far pad has moved 96 % of its way, so the rising step measured 5.7 % short at the end of its window against 3.9 % for the falling one. Spread over the 64-UI tail, that difference summed over a long alternating pattern to a peak-distortion eye of -178 mV. The falling step's ramped remainder is now taken out of the rising step, and from three UI after the main cursor both steps take their mean, because a linear channel settles both alike. The peak-distortion eyes at tt became -29, -22 and -24 mV. Shown by ``tools/model_sets.py tt`` runs before and after.

7.5 cm_bias enable run stopped on the bench mirror
--------------------------------------------------

With EN low, cm_bias shorts IREF to VSS, and the bench's PMOS mirror then leaves its compliance. When EN rose the run stopped on a time step too small at IREF, with a 10 ps and a 5 ps step limit. The settling run takes an ideal 100 uA with 1 Mohm and 50 fF, as the block benches of the current stage do, and runs cm_bias alone at a 1 ps step (6 CPU seconds against 83 with cm_boost attached). Shown by the run ``bias`` at tt.

7.6 Strobe delays wrapped between 0 and 100 C
---------------------------------------------

The strobe path's delay to each phase_dly input is found modulo one 250 ps strobe period. At tt it was 249.4 ps at 0 C and 5.1 ps at 100 C, the same edge 5.7 ps later, and the model interpolated between the two. In the model bench's first run the sampling instants then moved by about 4 UI between 0 and 100 C, so training at 0 C and exit from idle at 100 C gave 4879 errors in 7776 bits and the ramp 6437. The hot delays are now unwrapped about the cold ones. Shown by ``signoff sim signoff/segboostdq.toml model --corner tt``.

7.7 The last time point written twice
-------------------------------------

The longer pulse run's ``wrdata`` file held its last time point twice, which the waveform reader rejects. The characterization drops rows that repeat the row before them exactly. Shown by ``pulse_0`` at tt.

7.8 The Plant failed in the logic's training at the slow corners
----------------------------------------------------------------

The model bench's training stopped at ss_hot and ss_cold with no result: the Plant took the crosstalk pulse's slope from its cursors half a picosecond either side of the sampling instant, and where those two sets of cursors differed in number the subtraction failed. It now evaluates the pulse at both instants on one set of cursors, and a test sweeps every phase code. Shown by ``training.train`` on the ss_cold model set at 0 C (cocotb log of the scenario).

The entries below were met while building ``dq_byte_ctrl`` and its logic bench. Runs named "scratch" were made outside the project with the scenario given, on the stand-in model sets unless the entry names the characterized ones.

7.9 A ramp after failed training ran for minutes
------------------------------------------------

With the bench set to run the ramp even when training at 0 C had stopped with cal-fail, the ramp at ss_hot trained the same way and then sat in its refresh windows' time-outs; it was stopped after 735 s of the bench. The bench now stops after a failed training and reports that neither case is judged. Shown by ``signoff sim signoff/segboostdq.toml model --corner ss_hot``.

7.10 Phase delay window too short for the 7-bit cell
----------------------------------------------------

The model's phase run at ss_hot and 100 C failed its measure at code 127, because the 7-bit phase_dly takes about 350 ps there and its second output edge came after the 0.62 ns window. The window is now 0.9 ns. Shown by ``python3 tools/model_sets.py ss_hot``, run ``phase_100``, schematic.

8 Byte controller
=================

8.1 Icarus at 23 ms a word
--------------------------

The first RTL ran at 23 ms of Icarus time for each 1 ns word, so one training would have taken minutes of RTL time alone. The PRBS generator was a chain of 34 XOR assigns, whose intermediate changes rippled through the error counters several times a word, and the counters summed through functions called on every word. The generator now gives each bit as the parity of the state under a fixed mask, and the counters are plain sums of four bits. Eight lanes then run at 1.1 ms a word. Shown by a 2,000-word Icarus run of the testbench without cocotb (scratch).

8.2 Temporaries of clocked blocks without a reset value
-------------------------------------------------------

Yosys (read_slang, proc) warned "asynchronous load value missing" for 40 temporaries declared inside the clocked blocks of the loops, and Icarus does not accept ``automatic`` on them. They are declared at module scope and given a value in the reset branch. ``proc; check`` then reports no warning, no problem and no latch.

8.3 Cal decision inverted twice
-------------------------------

The first training at tt stopped in the pull-up ZQ step at count 0 with cal_fail. The reading inverted cal_cmp when the inputs were swapped, but the Plant already gives a 1 for a node above the reference in both swap states, with the offset's sign swapped. cal_reading takes cal_cmp as it comes, and the port table says so. If the cal_swap cell exchanges only the comparator inputs, the inversion belongs in the cell's output path. Shown by ``training.train`` at tt (scratch).

8.4 Symbol offsets below the receive latency
--------------------------------------------

The symbol offset step found no offset where all four phases had an eye, because it tried offsets 16 to 21 symbols while the receive latency is 48 symbols: one word in the Plant and two in the serialiser, the beat rebuild of the testbench and the checker's input register. SYMBOL_FIRST is now 46 with four offsets, and all four corners of the stand-in sets trained at offset 48 (46 at tt and 47 at ff_cold on the characterized sets). Shown by ``training.train`` at tt (scratch).

8.5 Phase tracking on the last passing codes
--------------------------------------------

With the tracking probes on the first and last passing codes of the step-9 sweep, six refresh windows at a constant 25 C moved phase codes by up to four codes from their trained values, and one decision error followed the first window. Those codes pass 16 samples by construction, so their probes fail at random. The probes now sit one code inside each end of the span. In the same run the codes then moved by up to three codes and the one error remained, which is the narrow eye of section 8.7. Scratch runs of six windows after training at tt.

8.6 Cal comparator offset judged on codes
-----------------------------------------

The +20 mV cal-offset case first failed on C2 = -7 against -9 in the run without offset. The pull-down count had landed one count away (47 against 46) and the level codes followed it, while the settled levels stayed within 0.9 mV of the run without offset. The case now compares the settled levels and the counts (within one), which is what swap averaging must hold. On the characterized sets the two runs settled one code apart on level 0 (2.2 mV), which the half-count dead band allows, so the levels are matched within 1.5 DAC steps (3.1 mV at tt); an offset left in the readings would move them by about ten steps. Logic bench, case cal_offset_plus_20mv, stand-in and characterized tt sets.

8.7 Decision errors in traffic on narrow eyes
---------------------------------------------

On the stand-in sets, one run of the logic bench gave 6 errors in 12,288 decisions after training at ss_cold, and the 0 to 100 C ramp at tt gave 9 errors in 14,784 decisions while the level ratio stayed at 0.976 or more. A sweep of the Plant with the trained codes (scratch) showed vertical margins of about two reference codes (4 mV) on several slicers at every temperature of the ramp. On the characterized sets the last run gives 1 error in 12,288 decisions after training at ff_cold, an error in the closing check with a -20 mV cal offset, 4 errors in 6,144 decisions after the refresh-in-idle case and 10 errors in 14,784 decisions over the ramp, while every loop rule of those cases holds. The references are not re-centred in refresh windows, and the refresh dead band of one count can leave a level one code from its trained value (C2 ended at -7 against -8 in the refresh-in-idle case). These cases stay listed misses. Logic bench, cases training_ff_cold, cal_offset_minus_20mv, refresh_idle and ramp_0_100c.

8.8 Controller area
-------------------

``yosys -p "read_slang rtl/*.sv; synth -top dq_byte_ctrl -flatten"`` gives 153,356 generic cells with 15,187 flip-flops and no latch, about ten times the 15,000 cells planned for the byte, because every lane has its own searches and counters. Synthesised alone, the modules of one lane take 16,400 cells (vref_search 5,277, phase_search 3,527, offset_search 2,421, level_loop 2,042, prbs_check 1,414, zq_loop 856, symbol_offset 673, the rest 227), and regs takes 18,839 cells with 1,575 flip-flops for the codes of eight lanes. Not fixed: sharing the searches among the lanes, which then train in turn, would leave about 46,000 cells with a checker per lane, so the register block and the checkers must shrink as well before the OpenROAD flow. With the reference tracking and the idle-exit search added (sections 8.12 and 8.13), the same command gives 208,830 cells with 17,841 flip-flops and no latch, most of the growth being the tracking state of the 96 references.

8.9 Plant stops on the characterized sets
-----------------------------------------

With the first model sets from block runs, training at ss_hot, ss_cold and ff_cold stopped in the Plant during the phase sweeps: ``Plant._weights`` subtracted the crosstalk cursors at tau + 0.5 ps and tau - 0.5 ps, which can differ in length by one (92 against 91), and numpy raised ``ValueError``. The bench counted each such run as a failed case. The Plant was fixed on the model side (section 7.8), and the runs now end normally. Logic bench, cases training_ss_hot, training_ss_cold and training_ff_cold.

8.10 Refresh-in-idle case on the characterized sets
---------------------------------------------------

On the characterized tt set, a 40 C rise in idle together with a C0 written two codes up let the level codes drift, so the second window after exit stepped C1 instead of C0, and the chained outward-search and RZQ checks that followed in the same run were spoiled by its cal_fail. The idle case now stays at 25 C and writes C0 four codes up, the 40 C rise has its own case (idle_exit_65c, which passes), and the outward search and RZQ cases run on their own. An outward search whose centre failed one noisy probe raised cal_fail at once; a failing centre now keeps its code for the next window, and cal_fail follows after 16 such windows in a row. Logic bench, cases refresh_idle, phase_outward and rzq_open.

8.11 No symbol offset at the slow corners
-----------------------------------------

On the characterized ss_hot and ss_cold sets, step 6 finds error-free spans on the middle slicers for phases 1 and 2 at offset 49 and none for phases 0 and 3, at every offset tried from 40 to 52 (offsets 46 to 49 in the bench, the rest through the SYMBOL_FIRST and SYMBOL_COUNT registers). At those corners the sampling instants lie 100 to 180 ps earlier than at tt over the phase range. Training stops with cal_fail in step 6. A sweep of the Plant at ss_hot with the codes of the failed run (scratch) shows the cause: with the middle references from the DC step, the middle slicers make 7 to 19 errors in 72 samples at every phase code, and the fewest errors (0 to 2 in 72) come with the middle references about 18 codes (36 mV) higher. The held levels 1 and 2 do not straddle the traffic eye symmetrically at that corner, so the middle reference from DC, which the plan trusts, is too far off for step 6 to see an eye. Not resolved: step 6 would need to search the middle reference together with the phase, and even then the middle eye at ss_hot is barely open on this model. Logic bench, cases training_ss_hot and training_ss_cold, and ``training.train`` with registers (scratch).

8.12 Idle exit after warming from 0 to 100 C
--------------------------------------------

Training at 0 C, idle while the Plant warmed to 100 C and exit without retraining gave 951 errors in 11,664 decisions on the committed ss_cold set, with an exit that checked each phase once. A sweep of the Plant with the trained codes (scratch) showed the cause. The error-free span of every phase moved from codes 61 to 84 at 0 C to 43 to 67 at 100 C, so the trained centres lay up to ten codes beyond the new upper edge and both inner probes and the centre failed, while the references kept 8 to 13 codes of margin on either side. The exit now re-centres before traffic. A phase whose inner probes do not both pass finds both edges again from its centre, and a failing centre first tries the codes on either side, up to PHASE_SPAN away. The references are then swept around their present codes and tracked, and both checks repeat until every inner code passes or EXIT_ROUNDS runs out.

Three attempts led there, each a ``training.idle_exit`` run on the committed sets (scratch). Repeated one-step tracking with the search on both sides left 3 errors at ss_cold, because phases that failed on one side only moved one code a round and ran out of rounds eight codes short of the centre. Walking to both edges on any failing probe gave no error at ss_cold but 14 at tt, where a 16-sample probe passed phase 0 at code 68, outside its 46 to 62 span. With the exit's probes on windows four times as long, the four corners gave no error in 11,760 decisions each, with exits of 2,167 to 4,033 words.

8.13 Ramp errors with reference tracking
----------------------------------------

With references tracked in refresh windows on probes of CHECK_WORDS (16 samples a slicer), the 0 to 100 C ramp at tt gave 2 errors in 14,784 decisions, against 7 before, and the phase codes trailed the eye. At 22 C a sweep of the Plant with that window's codes (scratch, 96 samples a code) put three phases 4 to 5 codes above the centre of their error-free spans, because spans measured on 16 samples reach past the edges of longer runs and a probe one code inside them keeps passing until the eye has moved by that excess. In the same run the outward-search case stopped searching, since 4 to 10 ps of jitter rarely failed both 16-sample probes in one window. Steps 5 and 6 and every tracking probe now count over four times CHECK_WORDS. The outward search runs again (one window of 822 words against 616 and 620) and the ramp gives 1 error in 14,784 decisions, in the window at 52 C. Logic bench, 18 cases, 17 pass.

With the codes of that window the Plant makes no error in 12,000 samples a slicer, and its smallest margin at one alignment of data and aggressors is 4.7 mV (scratch, noise and jitter off). The bench's Plant advances its aggressors through the words of a refresh window that it does not receive, so each window meets the data at another alignment. Over all 127 alignments the smallest margin of slicer 6 (phase 2, lower eye) is -1.4 mV, with its reference 2.5 codes above the centre of its span and phase 2 two codes late. The probes see one alignment per window, so they cannot centre on the worst one. Section 18.1 gives the cause that the replay showed later, and its fix.

9 Block run cost
================

9.1 Phase run stop lost between transients
------------------------------------------

The phase run ran its top code first and stopped each other code at 0.35 ns plus the top code's delay, taken from a vector made with ``let`` after the first transient. The vector belonged to that transient's plot, so the second ``tran`` found no such variable, ran no analysis, and the later measures printed the first code's delay again. The log's error lines failed the run, so no figure came from it. The stop is now copied into a control variable (``set``) before the next transient, and every code gives its own delay again (139.9 to 266.5 ps at tt, 0 C, as before the change). Model bench, tt, run ``phase_0``, schematic.

10 Block bench run time
=======================

10.1 Block benches over their CPU budget
----------------------------------------

In the CI run of this release, cm_ripple took about 380 CPU s a corner, cm_step 150 to 207, the strongarm bench about 55 and the zq bench 31 to 48, so these four alone needed about 45 CPU minutes for four corners against 16 for all block benches (segboostdq architecture, section 8). A copy of the cm_ripple deck at tt with ``rusage`` took 329 CPU s for 20,453 accepted time points over 19.4 ns, 2.9 iterations a point, of which 299 s were device loads. Its first PRBS7 period only served as warm-up: the ripple of the windows that start 51 or more symbols into the traffic came out within 0.001 mV of the same windows one period later, and the held level 0 read the same over 0.2 to 0.5 ns as over 1.5 to 2.9 ns. The bench now holds level 0 for 0.5 ns and runs 80 symbols of warm-up ahead of the measured period, whose 127 symbols, 7 windows and 31 level-0 symbols are unchanged, and the branch codes are tied to the rails as in the lane. It gives 0.912 and 0.123 mV of ripple at tt, as before, in 166 CPU s. The strongarm bench now uses KLU and stops 100 ps after its last read, which takes 4 % fewer iterations (15,037 against 15,718 at tt), while its 16 decisions still need 4.4 ns at a 1 ps step. Shown by ``signoff sim signoff/segboostdq.toml BENCH --corner tt -j 1`` before and after, schematic.

10.2 Operating points that always end in gmin stepping
------------------------------------------------------

Every operating point of cm_step, of the zq sweeps and of the slicer bench ended in dynamic gmin stepping, which starts again from zero each time, so a deck of many operating points pays for each one in full. In cm_step the first Newton pass meets a singular matrix (at internal nodes of cm_boost's devices and at VBN) and fails at once. In the zq sweeps the direct pass did not converge even with 1,000 iterations. A DC sweep with two code bits as its sources did not help, because ngspice went through gmin stepping at every point of it, and classic gmin stepping failed and fell back to source stepping. Skipping the direct pass (``noopiter``) cut the iterations of the zq pull-up sweep from 18,271 to 13,325 at tt, 7,185 to 2,744 at ss_hot, 10,738 to 2,891 at ss_cold and 12,605 to 7,832 at ff_cold, and those of cm_step by 1 %. Letting gmin fall by 100 a step (``gminfactor=100``) cut the slicer bench's operating point from 1,073 to 790 iterations at tt, 621 to 554 at ss_hot and 1,391 to 855 at ss_cold, but it cost cm_step 15 % more iterations at ss_hot and the zq sweep 78 % more at ss_hot, so only the slicer bench uses it. Every pad level, ZQ reading and slicer decision came out the same. cm_step now also drives its codes straight into the pins and solves code 0 once for all three branches, which leaves 97 operating points at 1.1 to 1.4 CPU s each. Shown by copies of the cm_step deck (8 codes), of the zq pull-up sweep and of the slicer bench's untrimmed operating point at the corners named, with ``rusage``.

11 Lane bench run time
======================

11.1 KLU operating point at ss_cold
-----------------------------------

With the trained codes of ss_cold, KLU's operating point of the lane deck failed in dynamic gmin stepping, true gmin stepping, source stepping and the transient ramp after 110 CPU s, and the bench then ran the whole transient with the default solver, about 30 % slower than KLU. The same ``op`` with ``itl1=500`` failed in the same way. The default solver finds the point in 168 CPU s, and KLU converges from its node voltages, written by ``wrnodev`` and read back as ``.nodeset``, in 4 CPU s including the parse. The bench now takes that route where KLU's operating point fails and keeps KLU for the transient. Lane deck of the CI run at ss_cold, schematic, ``op`` only (scratch). With it and the shorter record, the lane bench at ss_cold (``signoff sim signoff/segboostdq.toml lane --corner ss_cold``, same trained codes) spent 1,682 CPU s in ngspice against 2,183 s in the CI run, with no bit error in 254 and eyes within 0.4 mV of that run.
12 Driver bench run time
========================

12.1 Output impedance from a continued sweep
--------------------------------------------

To save four of the eight operating points of the output impedance, each level was run as a two-point DC sweep of the forcing source, so that the point 5 mV above the level started from the point 5 mV below it. The impedance came out 0.12 ohm low at tt, 0.17 ohm at ss_cold and 0.24 ohm at ss_hot on the lowest level, always in the same direction. ngspice converges a pad current near 8 mA only to about 8 uA, and the 0.2 mA difference between the two points carried the error. A transfer-function analysis at the forced level gives the resistance that the forcing source sees without that subtraction, matches the separate operating points to 0.01 ohm, and needs one operating point a level, so the bench now uses it. Shown by ``python3 benches/driver.py --codes`` with the CI codes at tt, ss_cold and ss_hot, schematic.
13 Transmit circuits, second pass
=================================

13.1 Slot order in qmux's output stack
--------------------------------------

A qmux timing deck at tt (the qmux bench's clocks, data and predriver loads, MAIN crossings timed against the Q0 edge of each slot) gave MAIN edges of 14.2, 15.9, 17.2 and 18.0 ps after the slot edge for slots 0 to 3 when MAIN rises, with the falling edges in the same order by the stack position of the slot that closes. A slot whose NMOS sits lower in the NAND4 stack must charge or discharge the internal nodes above it, about 1.3 ps a level. An attempt built the pull-downs of MAIN and POST as four stacks in parallel, in which slot q sits at depth (q - j) mod 4 of stack j, so the cell is unchanged under a shift of slot and clock phase by one. The same deck gave 16.9 to 17.0 ps for every slot rising and 17.3 ps falling with 1-fin nmos_slvt devices. 1-fin nmos_lvt made the falls 2.4 ps slower than the rises, and 2-fin nmos_lvt the rises 5 ps slower than the falls, so both were dropped.

The driver bench at tt with that cell gave a slot skew of 4.79 ps over 30 edges (slot 1 latest, slot 0 earliest), against 5.80 ps before. The slot means no longer follow the stack order. They carry the spread of the transition classes, which is 9.25 ps with each slot's mean taken out, because each slot holds a different mix of the 30 edges. Shown by ``signoff sim signoff/segboostdq.toml driver --corner tt``, schematic, trained codes. The cell was not kept, because of the lane run of 9.5.

13.2 Wider sink switches for the full scale
-------------------------------------------

A DC deck of cm_step at ss_cold with branch 0 at code 63 and the pad at 0.245 V gave 4.59 mA with the 8-fin switches per LSB, and 4.67, 4.70 and 4.74 mA with 12, 16 and 24 fins. The switch is not what limits the full scale. With the pad swept so that the source's drain reaches the VBN diode's 259 mV, the branch gives 4.83 mA, 4 % under 63 x 80 uA, which the bench mirror and the mirrors of cm_bias take. Below that the source's output resistance (about 340 ohm for the whole branch) costs 3 mA/V. An attempt with 16-fin switches and 33-fin sources per LSB gave 4.85 mA at ss_cold, but cm_step at ff_cold then gave a largest code step of 2.52 mV against 2.5 mV, so it was not kept.

A wider switch adds capacitance at the pad while it conducts. An AC deck of cm_boost at tt, all branches at code 63, gave 136 fF at level 0 (25.7 fF at level 3) with 8-fin switches, 181 fF with 12 and 224 fF with 16. A 12-fin switch was tried, with its select gates and the last two input stages scaled by 1.5, which keeps the switch gates within 0.4 ps of their old timing for bit 5 of every branch (delay deck at tt, M and L from bench buffers). cm_step then gives 4.92 mA at ss_hot, 4.67 mA at ss_cold and 5.79 mA at ff_cold, with a largest step of 2.43 mV at ff_cold. The driver bench at tt with the same codes gave an edge spread of 10.01 ps and a level error of 3.36 mV, against 9.76 ps and 3.17 mV with the 8-fin switches (driver.py with the codes of the tt training, scratch copy of the cells). The full scale at ss_cold needs a bias chain that meets 80 uA at the source's own drain voltage, which is outside cm_boost. The 12-fin switch was not kept, because of the lane run of 9.5.

13.3 Rising and falling edges apart at the TX pad
-------------------------------------------------

With the slots balanced, the driver bench at tt shows the edge spread as a split between rising and falling transitions. Over the twelve classes the rising ones average 2.5 ps early and the falling ones 2.5 ps late, and 1 to 2 and 1 to 0 sit at -5.4 and +4.7 ps. Without that split the classes would still spread over about 5.3 ps, with 0 to 1 the latest rise and 1 to 2 the earliest. The current stage loads the pad with 136 fF at level 0 and 26 fF at level 3 (8-fin switches, every branch at code 63), so the pad's time constant depends on the level. Not fixed in this pass. Shown by ``signoff sim signoff/segboostdq.toml driver --corner tt``.

13.4 Branch-select fault on the model bench
-------------------------------------------

With ``tests/faults/cm_boost_branch_select.patch`` applied to a copy of the project, the model bench at tt characterized the faulty cell in its 17 block runs and then stopped in the model's reference code search, which drove branch code B1 = C1 - C2 to -65, outside -63..63. The ramp_level_ratio row was not measured and fails. Shown by ``signoff sim signoff/segboostdq.toml model --corner tt`` on the patched copy of the 12-fin cell. The fault is not registered, since the committed cell has 8-fin switches and the run has not been repeated on it.

13.5 Lane at ss_hot with both changes
-------------------------------------

The lane at ss_hot with the rotated qmux stacks and the 12-fin sink switches, trained on the model of that corner, gave far-pad eyes of 45.12, 47.51 and 48.48 mV and 0.391, 0.484 and 0.438 UI, against 44.38 mV and 0.359 UI for the smallest eye before, a model agreement of 5.6 % and 0.239 pJ/bit. It made 1 bit error in 254 bits compared, where the run before made none. The waveform was not kept, so the error was not traced to a slicer or to either change, and both cells were returned to their earlier sizing. Shown by ``signoff sim signoff/segboostdq.toml lane --corner ss_hot``, schematic, trained codes (1,970 CPU seconds, 1,494 of them in ngspice).

14 Crossed corners
==================

14.1 Driver transient at ss, 0 C and 0.735 V
--------------------------------------------

The driver bench's PRBS7 transient stopped at its operating point at ss, 0 C and 0.735 V: KLU's dynamic and true gmin stepping and source stepping all failed, and the bench exited with no figure. The DC decks of the same run had converged. The cause is the one met by the lane at ss_cold (section 11.1), and the fix is the same: where KLU's operating point fails, the default solver finds it, its node voltages are written with ``wrnodev`` and read back as ``.nodeset``, and the transient runs under KLU from there. Both benches now share that restart (``spice.run_klu``), and the driver prints how often it was needed (operating_point_retries). The rerun gave swing 441.2 mVpp, level ratio 0.985 and 48.3 to 51.8 ohm at that crossing. ``make crossed``, driver bench, crossing ss_cold_high, schematic.

14.2 Slicer bench at ss, 0 C and 0.735 V
----------------------------------------

The slicer bench's untrimmed search failed in the same way at ss, 0 C and 0.735 V (``Transient op failed``, trouble at the clock buffer's inner node), with KLU and gmin falling by 100 a step, and also with the default gmin factor. The same deck without KLU converged (104 CPU s). Its control script runs many transients with the mismatch kept across them, so the bench reruns the whole search without KLU where KLU's operating point fails, and prints operating_point_retries. The rerun gave a residual offset of 3.38 mV and a sigma of 9.85 mV over 20 seeds at that crossing. ``make crossed`` and ``signoff sim signoff/segboostdq.toml slicer --corner ss_cold --at vdd=0.735``, schematic.

14.3 Output impedance at ss with fast passives
----------------------------------------------

At ss, 100 C and 0.665 V with rscale and cscale at 0.85, the driver's output impedance spans 46.16 to 56.13 ohm over the four levels, against 45 to 55 ohm, with the codes trained at that crossing. With 15 % less series resistance in every slice, the ZQ loop turns on fewer slices against the external reference (49 pull-up slices against 59 at ss_hot), each slice's transistors carry a larger share of its impedance, and the spread over the levels grows from at most 5.5 ohm at the locked corners to 10 ohm, with levels 1 and 2 highest (56.13 and 54.35 ohm). Not mended in this release; the case is listed in ``signoff/pending``. ``make crossed``, driver bench, crossing ss_rc_fast, schematic.

15 Lane and driver run length
=============================

15.1 First frame inside the first Q period
------------------------------------------

The bench clocks run from t = 0, and the first Q0 edge moves the TX pad from its operating point (370 mV at tt with the trained codes of the CI run) to about 610 mV, a level that it holds until the first frame reaches it. With the first frame at 62.5 ps instead of 300 ps, everything from the first frame on ran 237.5 ps earlier, but the step then came 250 ps ahead of the driver deck's first counted symbol instead of 500 ps. The far end's reflection and the channel's tail moved the TX pad by up to 8.3 mV at the counted edges and by 1.1 to 2.9 mV on the levels, so that cut was not kept. With the first frame at 250 ps the first Q0 edge falls at t = 0 and the step keeps its 500 ps ahead of the driver's counted symbols (1.25 ns in the lane). The TX and far pads then matched the deck with the first frame at 300 ps, shifted by 50 ps, within 0.002 mV. Driver transient deck at tt with the codes of the CI run, stopped at 1.3 ns, schematic (scratch). The driver bench with the first frame at 250 ps then printed every figure of the CI run of b46816b unchanged at tt and ss_hot, with the same trained codes and 3,623 time points against 3,676 (``signoff sim signoff/segboostdq.toml driver --corner tt`` and ``--corner ss_hot``, schematic). For the lane, a first frame inside the first Q period would leave the step 1.0 ns instead of 1.25 ns to settle ahead of the counted period, and the 1.1 to 2.9 mV that it left on the driver's TX pad levels 0.4 to 1.0 ns after the step make a change of the far-pad eyes likely, so the lane was not run that way.

15.2 Time points after source corners
-------------------------------------

The lane transient at tt of the CI run wrote 10,833 time points for 9,738 ps, 11 % more than one a ps. After every corner of a PULSE or PWL source, ngspice takes its next step at a tenth of the one before and doubles it back to 1 ps, which adds about three time points a corner. The Q clocks, the strobe and the neighbours put their corners at the same instants, the start and the end of an edge every 62.5 ps, and the 2:1 clocks and the streams add two every 250 ps, so the deck has 2.5 such instants a UI. In a small deck with the same sources, ``.option minbreak`` of 20 to 70 ps left the 2,200 time points of 2 ns unchanged, because each source sets its next corner only when it reaches the one before. The corners belong to the edges of the bench clocks and streams, which cannot lose them without changing their timing, so the deck keeps them. The 2:1 clocks would share the Q clocks' instants if the capture moved 12.25 ps earlier, which would save 2 of every 10 instants, but it would also move the ser2 outputs that far from the middle between two Q edges, so that was not tried. The lane at ss_hot of section 15.3 took 10,736 time points for 9,650 ps, and the lane and driver benches now print transient_ps and time_points. Both decks save only their probes. The lane's TX pad is not measured, but it stays among them for tracing a failed run, since a saved vector costs no measurable CPU time (section 3.8).

15.3 Lane at ss_hot with the shorter run
----------------------------------------

With the first frame at 250 ps and the stop 8.4 UI after the last counted symbol leaves, the lane transient is 9,650 ps long against 9,738 ps. At ss_hot with the trained codes, which were the same as those of the CI run, the lane made no bit error in 254 bits as before. The table below gives its figures against the CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - CI run
     - Shorter run
   * - eye0_height_mv, eye1_height_mv, eye2_height_mv
     - 44.61, 44.41, 48.11
     - 44.62, 44.42, 48.27
   * - eye0_width_ui, eye1_width_ui, eye2_width_ui
     - 0.359, 0.422, 0.438
     - 0.359, 0.422, 0.438
   * - energy_pj_per_bit
     - 0.2363
     - 0.2363
   * - model_error_pct
     - 9.3
     - 9.3
   * - far_pad_t0_ps
     - 1581.25
     - 1531.20
   * - time points
     - 10,833
     - 10,736
   * - ngspice_cpu_s
     - 1,457
     - 1,418

The far pad runs 50 ps earlier, as the deck does. The eyes differ by at most 0.16 mV. The far pad sees the same history, so the difference can only come from the strobe's first half period, which now starts high where it started low, from 50 ps less settling of the references and bias ahead of the traffic, and from the time grid. latency_symbols moved from -6 to -9, because the slicers now take three decisions fewer ahead of the counted period; it is an index into the decisions, not a delay. The whole bench took 1,570 CPU s (user and system time of ``signoff sim``): 1,418 s in the transient, of which 22 s in its operating point, 126 s in the block runs and the rest in training. The CI run's figure is from eight runs at once, so part of the 39 s is load. ``signoff sim signoff/segboostdq.toml lane --corner ss_hot``, schematic.

15.4 Lane bench time outside the transient
------------------------------------------

The per-bench seconds in the results of a CI run are wall time, from the first to the last file of the run folder, not CPU time. In the CI run of b46816b the lane at tt took 1,823 s that way: 148 s of block runs, 44 s of training, 1,630 s of transient for 1,554 CPU s of ngspice, and 1 s for the figures. Run alone at tt, the parts outside the transient took 116 CPU s of block runs, 24 s of training (the Icarus build of the controller 0.6 s, the cocotb run with the Plant the rest) and 2 s in the bench's own Python, and every part used as much CPU time as wall time to within 1 %, so no BLAS or OpenMP thread spins in numpy's calls. No thread setting was added. Shown by the lane bench's steps run from a script at tt with the cells of the CI run, ``/usr/bin/time -v``.
16 Block bench run time, second pass
====================================

16.1 phase_dly codes held for two clock periods
-----------------------------------------------

The phase_dly bench held each of its 128 codes for two 4 GHz periods (64.2 ns), because the delay reaches 351 ps at ss_hot and no code may change while a timed edge is in flight. At tt code 127 is through Y (90 %) 317 ps after its change and code 0 after about 190 ps, and at ss_hot code 127 after 396 ps. The bench now runs two probe slots at codes 0 and 127 in a 1 ns transient, takes each one's time from the change to Y at 90 %, and sizes slot j of the sweep as the straight line between them at code j plus 20 ps, never under 250 ps. The delay lies within 0.7 ps of that line at tt. A timed edge that is not through Y before the next change is not counted, so a short slot fails the rows instead of moving a figure. The sweep takes 35.8 ns at tt and 43.5 ns at ss_hot.

A first version held the clock low between slots and timed the rising edge of a 125 ps high pulse. The delays at ss_hot then came out up to 2.8 ps longer at the top codes, with the smallest step down from 1.09 to 0.42 ps, because a timed edge that follows a long low phase sees the cell's inner nodes more fully settled than at 4 GHz. The clock now idles high and each slot has one 125 ps low pulse ending in the timed rising edge, as at 4 GHz in the lane. Every code's delay then agrees with the two-period bench within -0.07 to +0.23 ps at tt and -0.44 to +0.02 ps at ss_hot. Shown by ``signoff sim signoff/segboostdq.toml phase_dly --corner C`` at tt and ss_hot before and after, schematic.

16.2 qmux bench sent its words twice
------------------------------------

The qmux bench sent the same 15 PRBS7 words twice in 7.4 ns, first with TAPEN low and then high, while a second qmux with idle data stood in for the other plane's load on the clock buffers. That second cell now takes the same words with TAPEN high, with its own predrivers and bus loads, and the first keeps TAPEN low, so both values are timed in one pass of 3.9 ns. Each count (48 UIs, 49 eye windows, 24 dip windows, 24 and 12 skew edges) is unchanged. The clock buffers now drive two switching cells instead of one, and the qmux delay grew by 0.23 ps at tt and 0.26 ps at ss_cold. On a copy with the planted fault ``qmux_post_polarity`` the bench at tt gave 12 POST errors of 48 with TAPEN high, as before, and none with TAPEN low. Shown by ``signoff sim signoff/segboostdq.toml qmux --corner C`` at tt and ss_cold before and after, schematic.

16.3 cm_ripple warm-up
----------------------

The bias settles within 51 symbols of traffic at tt (section 10.1), while the bench ran 80 symbols of warm-up. It now runs 57, the first count over 51 whose first symbol steps from level 0 to level 3, and simulates 12.06 ns instead of 13.5 ns. The VBN ripple moved by 0.001 mV and the level-0 shift in traffic by 0.0006 mV at tt. Shown by ``signoff sim signoff/segboostdq.toml cm_ripple --corner C`` at tt and ss_cold before and after, schematic.

16.4 Attempts not kept
----------------------

The strobe bench was driven from ideal 50 ohm sources that start from the lines' mean level, as the lane deck does, with its first trim at 1.5 ns instead of 2.15 ns. At tt the untrimmed spacings then erred by up to 3.7 ps against 0.42 ps, and the trimmed error rose from 0.27 to 1.39 ps, so the phases had not settled by 1.5 ns with this bench's wider line swing, or the new source moved them, and the two causes were not separated. The bench keeps its driver and lead-in. ``signoff sim signoff/segboostdq.toml strobe --corner tt`` on a copy of the deck, schematic.

cm_step's 97 operating points each end in dynamic gmin stepping, after singular matrices at VBN, PAD and internal drain nodes of cm_boost's devices. A copy of the deck with seven of its operating points took 2,022 Newton iterations as it stands, 2,239 with ``gshunt=1e-12`` and the direct Newton pass, and 1,959 with ``gshunt=1e-9``, which moved the pad by up to 0.5 uV. Without KLU and with ``gshunt=1e-12``, the first point failed dynamic and true gmin stepping and went on to source stepping, and the run was stopped. None of these was kept. Copies of the cm_step deck at tt, schematic, ``rusage``.
16.5 qmux fault without an operating point
-----------------------------------------

In the CI run of 31f7635 the planted qmux fault was not counted as caught. With the POST input of slot 0 taken from the latch without its inversion, the one-pass bench's two qmux cells found no operating point at ss_cold (gmin and source stepping failed), so that corner gave no figure, and a fault check needs every corner's figure. The other three corners gave 12 POST errors in 48 UI with TAPEN high. The bench now puts a 1 Gohm shunt on every node, as the lane deck does. With it the patched copy found its operating point at ss_cold and gave 12 errors in 48 UI at all four corners, and the bench without the fault gave the same counts as before, its delays within 0.015 ps (``signoff sim signoff/segboostdq.toml qmux --corner C``, schematic, on a patched copy and on the project).

17 Model and logic bench run time
=================================

17.1 Training on the model over its CPU budget
----------------------------------------------

The model bench took 344 CPU s at tt in the CI run against the plan's 3 CPU minutes, 133 s of them in training, idle exit and the ramp on Icarus, and the logic bench took 382 CPU s. A profile of the idle-exit scenario at tt (13,612 words, cProfile and ``time.process_time`` inside the cocotb process, model set of the model bench) split its 34 CPU s into about 20 s of Icarus for the eight lanes of RTL (15.5 s for the same words with no Python loop at all, 1.1 ms a word), 10.3 s in the Plant's receive path (1.36 ms for each of 7,587 received words) and about 3 s of cocotb and the harness. Three parts of that were waste. The Plant ran some 30 array operations on small arrays for each of the four sampling instants of a word. It now keeps one plan for each set of sampling instants, with every slot's step and crosstalk weights on one cursor range, and reads a word with one set of array operations (0.32 ms a word in a steady pattern, 0.62 ms in training). Both scenarios of the model bench trained the same way from reset before going their own ways, and in the logic bench five cases at tt and two on the ss_cold set trained the same way, each in its own run with its own Icarus build. A run now trains once and each scenario goes on in a copy of the simulator made by ``fork`` at the end of the shared actions, while the first copy waits. That leaves about 36,100 simulated words of 45,470 in the model bench, and 13 simulations of 18 with one Icarus build in the logic bench. The harness looked up the step register through the hierarchy on every word and wrote the receive inputs even when they did not change. Every printed figure came out the same, and every scenario's result file (codes, trace, windows and errors) equals that of its separate run. Each run shared the machine with about six others, which moved the block runs of the same bench between 147 and 207 CPU s at tt, so the old and the new training were also run in turn on the model bench's set at tt: 139 and 146 CPU s before, 95 and 101 s after. Inside the model bench training took 77 to 94 s in three runs at tt and 67 s at ss_hot, against 96 and 123 s and 92 s before, and the logic bench with one worker took 352 and 400 CPU s in two runs against 460 s. Model bench at tt and ss_hot and logic bench, before and after (``signoff sim signoff/segboostdq.toml model --corner tt``, schematic block runs, and ``logic``).

17.2 Block runs of the model
----------------------------

Of the 16 block runs only the current run held a point that no model equation reads: the model takes the sink's Early voltage, headroom knee and branch map from the temperature of the step runs alone, but the run at the other temperature made the four map operating points and the 21-point sweep as well. That run now makes the push and the four sink codes only, 3.6 against 8.0 CPU s at tt. Every other run feeds the model at its length: the launch run's TX minimum, the strobe run's fifth frame, the pulse run's two 1.5 ns windows, the five phase codes and the slicer's 24 edges. The model sets of the bench at tt and ss_hot are the same before and after in every number but the run notes and CPU seconds. Model bench at tt and ss_hot, schematic.
18 Ramp tracking, third attempt
===============================

18.1 Refresh probes that covered half of the PRBS7 period
---------------------------------------------------------

The explanation of section 8.13 did not hold. The probes of a refresh window and the traffic after it meet the Plant's aggressors at one alignment, because the Plant receives every word from the window's phase check on. A replay of the Plant with the codes, temperature and data history of each window of the ramp, noise and jitter off, gave the cause (scratch, all 127 alignments of the aggressors). In the window at 52 C, slicer 6 failed at exactly one of the 127 positions of the PRBS7 period, at that window's own alignment, by 2.1 mV. Its reference (125) lay two codes above its error-free span of 116 to 123, and phase 2 (code 67) three codes past its span of 55 to 64. A probe over four times CHECK_WORDS gives a slicer 64 samples, half of the positions that its phase sees, so both inner probes had passed without meeting the failing pattern.

Every probe of a refresh window now counts over eight times CHECK_WORDS, 128 samples a slicer, which cover the whole period. Training and idle exit keep their windows, so the first training gives the same codes at all four corners. The ramp then made no error, with at least 1.3 mV of noise-free margin on every slicer at each window's alignment, but the same case with Plant seed 4 made 1 error in the window at 41 C. There the lower edge of slicer 5 had moved up by 7 codes at the new alignment, and one step a window left its reference a code below that edge. The reference check of a window now repeats while a reference still steps, up to four rounds. In a later round a reference whose probes both fail is left alone, so a span is narrowed and a lost window counted once a window, as before. Repeating the phase check as well was tried and dropped, because with 4 ps of jitter the repeated one-sided steps walked phase 3 five codes from its centre and phase_outward failed (logic bench, 17 of 18). The ramp then makes no error at seeds 1 to 4 (14,784 decisions each), the smallest margin is 1.9 mV at seed 1 and 2.5 mV at seed 4 (from -0.4 mV), and a window with its 24 words of traffic takes 678 to 1,787 words against 610 to 1,241 before. Over all 127 alignments the final codes still leave some slicers up to 5.2 mV short, so they fit the alignment that the window probed, and a change of alignment between windows is only followed in the next window. Logic bench, 18 cases, 18 pass (``signoff sim signoff/segboostdq.toml logic``), and ramp_0_100c with seeds 2 to 4 on a scratch copy of the bench.

The model bench's ramp at tt gives no error either (ramp_errors 0, ramp_level_ratio_min 0.984, idle exit without error). The same Yosys command as in section 8.8 gives 210,101 cells with 17,857 flip-flops and no latch, 1,271 cells and 16 flip-flops more than before (one timer bit and one step flag a lane).

19 Transmit edges, third pass
=============================

19.1 No rise and fall split in the slices
-----------------------------------------

The driver bench at tt reads rising transitions about 2.5 ps early and falling ones 2.5 ps late (section 13.3), so the slice's gate logic was timed first. In a copy of the driver transient at tt (codes of the CI run, probes on slice 0 of the main m bus and slice 32 of the main l bus), the gate nodes cross 50 % at the following times after the bus. With the bus rising, GPU falls after 8.8 ps (pull-up on through the NAND stack) and GPD falls after 14.6 ps (pull-down off through its 1-fin NMOS). With the bus falling, GPD rises after 7.4 ps (pull-down on through the NOR stack) and GPU rises after 20.4 ps (pull-up off through its 1-fin PMOS). The predriver takes 24.7 ps rising and 25.1 ps falling from the qmux output. The two turn-on edges lie within 1.4 ps of each other and only the turn-off edges differ, and the pad does not show it: 0 to 3 crossed 19.5 and 20.1 ps after the buses and 3 to 0 crossed 19.8 ps.

A unit deck confirmed this. Two predrivers driven from bench buffers carry 31 and 16 enabled slices (main l with 16 dummy loads as in tx_driver), the pad sits on 50 ohm to VDDQ and 200 fF, and the 40 counted PRBS7 symbols of the driver bench are sent at 16 GBd. Its rising classes average 0.1 ps early and its falling ones 0.1 ps late. The driver bench at tt with every current-stage code at zero gave nearly the same classes as with the trained codes (spread 10.60 ps against 10.04, ``python3 benches/driver.py --codes`` with the codes of the CI run), so the current stage does not make the split either. The slice and predriver sizes were therefore kept.

The bench's class means hold two or three edges each and carry the slot skew of qmux: the three 2 to 3 edges all fall in slot 0, the earliest slot. With each class corrected by the mean of its edges' slots, the rising classes at tt average 1.1 ps early and the falling ones 1.1 ps late, and the largest terms are 1 to 0 (+5.7 ps over two edges, section 19.3) and 1 to 2 (-3.4 ps). These two move in opposite directions when the l plane lags the m plane, which section 19.2 takes up.

19.2 Bus dummies heavier than the slices they stand for
-------------------------------------------------------

The dummy capacitors of the main l, post m and post l buses stood for 0.76 fF a missing slice. A slice's D takes 0.54 fF over a full-swing edge when enabled and 0.34 fF when disabled, because only an enabled slice's gate nodes swing against D (tt, pad held at 0.49 V, charge integrated at D). The main l bus therefore carried 3.5 fF too much, post m 4.8 fF and post l 5.9 fF, and in the copy of the driver transient the gate nodes of the l plane switched 1.2 to 1.7 ps after those of the m plane, while the two qmux outputs switched within 0.4 ps of each other. In the unit deck the l bus lagged by 1.1 ps and spread the twelve classes over 4.81 ps, with 1 to 0 at +2.1 ps, 0 to 1 at +1.6, 1 to 2 at -2.0 and 2 to 1 at -2.7. With 0.50 fF a dummy slice the same deck spread them over 2.14 ps. cslice_d is now 0.48 fF, which matches the main m bus's mix of enabled and disabled slices at the trained counts of tt, ss_hot and ff_cold within 0.7 fF on the main l bus.

The driver bench figures moved little, since the slot skew and the history of the few edges in each class dominate them. The table below compares the CI run with the driver bench on this change (``signoff sim signoff/segboostdq.toml driver --corner CORNER``, schematic, trained codes, the same codes as in the CI run at every corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge spread (ps), CI run / change
     - Slot skew (ps), CI run / change
     - Level error (mV), CI run / change
   * - tt
     - 10.04 / 10.25
     - 5.80 / 6.09
     - 3.46 / 2.74
   * - ss_hot
     - 15.04 / 15.50
     - 7.91 / 8.69
     - 3.76 / 4.00
   * - ss_cold
     - 13.01 / 13.01
     - 7.03 / 7.42
     - 4.13 / 3.32
   * - ff_cold
     - 14.31 / 14.27
     - 7.94 / 7.94
     - 2.86 / 2.96

Every figure counts 30 edges in 12 classes and 36 symbols. The spread with each slot's mean taken out went from 9.08 to 8.38 ps at tt, and the pad latency from 91.9 to 91.4 ps (``python3 benches/driver.py --codes`` with the codes of the CI run before the change). Swing, level ratio and output impedance did not move (47.26 to 52.77 ohm over the four corners). At ss_hot the slot-corrected classes still put 1 to 0 at +8.0 ps and 1 to 2 at -5.7 ps. The slot skew is qmux's (section 13.1), and the edge spread will not reach 3 ps while it stands. The model's pulse deck still loads its predriver buses with 0.76 fF a slice, 7 to 9 fF more than the slices of tx_driver, which puts its slice pulses an estimated 2 ps late.

The lane at ss_hot with this change made no bit error in 254 bits and gave eyes of 45.62, 44.13 and 47.26 mV and 0.359, 0.406 and 0.438 UI, against 44.61, 44.41 and 48.11 mV and 0.359, 0.422 and 0.438 UI in the CI run, with a model agreement of 8.7 % and 0.235 pJ/bit. The smallest eye is 0.28 mV lower than before. Shown by ``signoff sim signoff/segboostdq.toml lane --corner ss_hot``, schematic, trained codes (1,703 CPU seconds, 1,512 of them in ngspice).

19.3 Small pad steps behind large ones
--------------------------------------

A copy of the driver bench at tt that kept its edges (codes of the CI run, bus dummies at 0.48 fF) shows which edges set the spread. With the post tap on, the pad moves by only 53 to 66 mV on three of the 30 edges (1 to 0 at symbols 1 and 8, 2 to 3 at symbol 4), against 140 mV for a level step, because the post tap takes back part of the symbol before. Each follows a large step (3 to 1 of 294 mV before symbol 8), whose settling still moves the pad while the small step crosses its midpoint. The 1 to 0 edge at symbol 8 crosses 7.4 ps after the mean of all edges and the 2 to 3 edge at symbol 4 crosses 8.8 ps before it, and these two alone span 16 ps. With two or three edges to a class, such edges move their class means by several picoseconds, whatever the slices do. Scratch run of ``python3 benches/driver.py --codes`` with the edge list printed.

20 Current stage with fewer devices
===================================

20.1 Series code switches under one switch a branch
---------------------------------------------------

A first cut of the smaller cm_boost gave each branch one sink and one push switch at the pad, with the sign and EN folded into their gates, and put a static code switch (nmos gated by the bit, 16 fins a LSB) between the sink switch's shared node and each bit's source (188 devices). cm_step at ss_cold gave a full scale of 4.47 mA against 4.59 mA with the switch per bit, because the code switch's drop comes off a source that is already below its saturation voltage. Code switches of 32 and 64 fins a LSB gave 4.53 and 4.56 mA. An AC deck of cm_boost at tt (cm_bias through bench_iref, pad forced at 0.245 V, every branch at the same sink code, pad capacitance at 1 GHz) gave 214 fF at level 0 with code 20 on every branch, against 81 fF for the 392-device cell, because every set bit's code switch adds its channel to the pad. The drain-side code switch was kept for the pushes only.

20.2 One sink switch a branch loads the pad at every code
---------------------------------------------------------

With the sink bits chosen at the source gate instead (VBN through a static nmos pass or VSS through a 1-fin pull-down, 206 devices), cm_step at ss_cold gave 4.58 mA and the same AC deck gave 278 fF at level 0 with code 63, as before, but 181 fF with code 20 against 81 fF. The branch switch has 504 fins that conduct at levels 0 to 2 whatever the code, so the pad's capacitance and time constant depend on the level while the current they serve is only the code's. The driver bench at tt gave a level error of 13.13 mV over 36 symbols, an edge spread of 15.95 ps over 30 edges and a slot skew of 9.07 ps, against 3.46 mV, 10.04 ps and 5.80 ps (``signoff sim signoff/segboostdq.toml driver --corner tt``, schematic, trained codes, branch codes -8, -10 and -8). A transient deck of cm_boost alone (bench buffers on M and L, 64 random symbols, the same codes, pad on 25 ohm and 200 fF) spread the mid-UI samples of one level over 3.8 mV, against 0.9 mV for the 392-device cell. A pass of 2 fins a LSB from VBN also let the source gates follow the branch node, which raised the level-0 capacitance to 526 fF at code 63. The sinks again have a switch a bit, each driven by a NOR2 of its branch select and the inverted code bit, and the sink enable of each branch now sits in its select gate. The pushes keep one switch a branch. With 257 devices the same decks give 81 fF at code 20, 278 fF at code 63 and a mid-UI spread of 0.9 mV, and the driver bench at tt gives 3.43 mV, 10.52 ps and 5.81 ps.

20.3 Push gate pulled down by its own stack
-------------------------------------------

The lane at ss_hot with the 257-device cell made no error in 254 bits, but its far-pad eye between levels 0 and 1 was 40.95 mV and 0.344 UI, against 44.61 mV and 0.359 UI in the CI run with the same trained level codes (``signoff sim signoff/segboostdq.toml lane --corner ss_hot``, schematic). A transient deck of cm_boost alone at tt, with the pad driven through 25 ohm by a PAM4 source of the driver's swing and the stage's current read at the pad pin, gave 2.161 mA at level 0 with a spread of 0.37 mA at 40 ps into the UI, against 2.244 mA and 0.06 mA for the 392-device cell (branch codes -9, -8, -11). The push gate of each branch is a NAND3 whose data input sat at the output end, above the static EN and sign devices. With the sign low, the stack's inner nodes leak towards VSS while the select is low and take charge from the gate at every rising select, and one 1-fin pull-up held 252 fins of push switch, so the gate of branch 0 fell to 0.38 V and the push switch conducted in traffic. The sign device now sits at the output end, so a sink-signed branch's gate never sees the inner nodes, and EN and the sign hold the gate through 4 fins each. The same deck then gives 2.235 mA with a spread of 0.05 mA, and the gate stays above 0.62 V. The driver bench at tt then gives a level error of 3.42 mV, an edge spread of 10.41 ps and a slot skew of 5.82 ps, with the same swing (421.6 mVpp), level ratio (0.9824) and trained codes as the CI run.

With both changes the lane at ss_hot made no error in 254 bits, with far-pad eyes of 44.20, 44.18 and 48.05 mV and 0.359, 0.422 and 0.438 UI, against 44.61, 44.41 and 48.11 mV and the same widths in the CI run, and a model agreement of 6.9 % (``signoff sim signoff/segboostdq.toml lane --corner ss_hot``, schematic, the same trained level codes, 1,463 CPU s).

20.4 Branch-select fault on the smaller cell
--------------------------------------------

With ``tests/faults/cm_boost_branch_select.patch`` rebased on the 257-device cell and applied to a copy of the project, the model bench at tt characterized the faulty cell and stopped in the model's reference code search with branch code B1 at -66, outside -63..63, so ramp_level_ratio was not measured and fails. The same bench without the patch gave 0.9821. Both runs used the cell before the push-gate change of section 20.3, which leaves the select gates and the patch as they are. Shown by ``signoff sim signoff/segboostdq.toml model --corner tt``, schematic. On the final cell, with the model sets and bus dummies of this release, the patched copy stopped in the same way with B1 at -66 after 156 CPU s of block runs (same command, schematic). Registered for the ramp row, the fault failed sign-off's fault check in the CI run of 31f7635, because the bench gave no ramp figure at any corner and a missing figure is not a row that moved from pass to fail. The model's reference search now keeps each level code within the range that holds the branch code below it on the ports (lanemodel.code_bounds, with a test). With that search the patched copy at tt reached the controller's training, which raised cal-fail at the level step (train_done 0), so the bench again judged neither idle exit nor the ramp. The fault stays unregistered and listed in signoff/pending.

20.5 Push level shift in traffic
--------------------------------

cm_ripple, whose branch 2 pushes 10 codes, reads the level-0 pad 0.63 mV away from its held value in traffic at tt with the 257-device cell, and 1.25 mV at ss_hot, against 0.02 mV at tt with the 392-device cell (``signoff sim signoff/segboostdq.toml cm_ripple``, schematic, level0_traffic_shift_mv; 0.53 mV at tt before the change of section 20.3). The push switch of a branch shares one node with every push code switch under it. That node rises to VDDQ while the branch is off and falls to the pad's level when it turns on, and the charge it gives the pad depends on how long the branch was off. VBP ripple rose from 0.12 to 0.15 mV. The trained codes sink only, so the lane and driver runs do not see it. Not mended; a push switch per bit would remove the shared node.

21 Drawn current stage and ZQ replica
=====================================

21.1 A weight as m= on a subcircuit is lost
-------------------------------------------

A scratch deck at tt with nmos_slvt at 0.5 V gate and 0.3 V drain gave 1.59529 mA for eight copies of 8 fins, 1.59529 mA for one device of 8 fins with m=8 and 1.59528 mA for one device of 64 fins, but 0.19941 mA for a subcircuit of one 8-fin device placed with m=8. ngspice passes m into the subcircuit's devices only for its own device types, so the expanded FinFET line carries no m. cm_bit and zq_leg therefore take their weight as a subcircuit parameter, with each size written as fins a LSB times the weight, and no instance in the project uses m. Shown by ``ngspice -b`` on the scratch deck with the OSDI models.

21.2 Wire loads of a split array
--------------------------------

With cm_boost split into cm_sel and 18 cm_bit, and every leaf loading every net it touches, the flattened cell carried 36.45 fF of wire load against 23.25 fF drawn flat: 2.85 fF on PAD instead of 0.15 fF, 2.70 fF on VBN and VBP, and 1.05 fF on each SELB and PX net. cm_ripple at tt moved its stage delay from 51.34 to 52.23 ps, its level-0 traffic shift from 0.64 to 0.69 mV, and its VBN and VBP ripple from 0.9139 and 0.1471 mV to 0.9130 and 0.1460 mV, over the same 7 windows and 31 level-0 symbols. cm_step and zq did not move. A cell placed with a weight now loads its inner nets only, and the SPICE level that places it loads once each net that no other leaf loads. The flattened cells then carry the same load on every net as before (23.25 fF for cm_boost, 9.45 fF for zq_replica), and cm_ripple gives 51.336 ps, 0.6369 mV, 0.9139 mV and 0.1471 mV again. cm_step, zq, and the driver, model and lane benches at tt then print the same figures as on 3b4ec5d (lane: 254 bits without error, eye 29.93 mV and 0.25 UI, 10,736 time points). Shown by ``python3 tools/netlist_compare.py`` against the netlists of 3b4ec5d and ``signoff sim signoff/segboostdq.toml cm_ripple --corner tt`` (and cm_step, zq, driver, model, lane) on both trees, schematic.

22 Current-stage fault and trainings that end in cal-fail
==========================================================

22.1 Benches that stopped at a cal-fail
---------------------------------------

With the branch-select fault of section 20.4 the controller raised cal-fail at the level step on the faulty model, and the model bench then stopped with an error, so it printed neither the idle-exit nor the ramp figure and the fault moved no row. The lane and driver benches went on after a cal-fail but each handled it on its own, and they refused level codes whose differences leave -63..63, which is what the fault leaves. In the model bench at tt the level loop ran C2 to -63 and left the level codes at 56, 63 and -63, so C1 - C2 is 126, outside -63..63, while the controller's ports hold each branch code within that range and drive branch codes of -7, 63 and -63.

A training that ends in cal-fail is now a result. One routine of the training module prints train_done, train_cal_fail and train_words for the lane, driver and model benches, warns with the step that failed, and fails only a run that ended with neither train_done nor cal-fail. The transistor benches take the level codes that the ports drive (-7, 0 and -63 for the codes above). A controller stopped by a failed training takes no idle request and serves no refresh window, so the model bench does not measure idle exit then (idle_exit_bits = 0 and no idle_exit_errors, so that row has no figure), and its ramp holds the codes left while the plant goes from 0 to 100 C, without waiting out each window. The bench prints ramp_windows_served beside ramp_windows, and ramp_decisions, with ramp_errors only when traffic was counted. A simulation that writes no result, a missing or garbled code and a ramp without held levels still fail the bench. Tests in ``tests/`` cover each of these cases, with fakes of the training and of the controller. The lane bench now leaves model_error_pct out with a note when the transistor eye between levels 1 and 2 is closed, as the codes of a failed training may leave it, instead of failing the run and losing its other figures.

The driver bench at tt on the patched copy went on in the same way. Its transmit training at 25 C raised cal-fail at the level step with level codes of -4, 8 and 63, and the bench printed every figure with them, among them train_cal_fail = 1, a level ratio of 0.8489 against 0.95, a smallest output impedance of 37.30 ohm against 45 and a level error of 20.80 mV over 36 symbols (``signoff sim signoff/segboostdq.toml driver --corner tt``, schematic, 402 CPU s). The lane bench at tt on the patched copy trained to the same cal-fail and codes, ran the transistor lane with them and with the phase and reference codes still at their reset values (64 and 128), and gave 96 bit errors in 254 bits, 64 symbol errors, far-pad eyes of 26.77, 54.42 and 20.79 mV and train_cal_fail = 1, with a model error of 163.2 % on the middle eye (model -34.38 mV) (``signoff sim signoff/segboostdq.toml lane --corner tt``, schematic, 1,594 CPU s, 1,430 of them in ngspice).

22.2 The fault registered on a model row at tt
----------------------------------------------

The patch relabels the drains of the two branch-select gates of cm_boost, and keeps every input of those gates and every device that reads the selects. The sink gate of branch 2 (N32 to N35, inputs L3, M3 and SINKEN2) now drives SELB1, and the sink gate of branch 1 (N37 to N39, inputs M3 and SINKEN1) drives SELB2. The push gate of branch 2 (N47 to N49, inputs M2 and L2) drives SEL1, and the push inverter of branch 1 (N51, N52, input M2) drives SEL2. Branch 1 then conducts for symbols 0 to 2 and branch 2 for symbols 0 and 1, so level 2 carries B1 = C1 - C2 instead of C2. The level loop, which sets level 2 through C2, ran that code to the end of its range and raised cal-fail at every corner.

The fault is registered for the project row ramp_level_ratio_typical, which holds model.ramp_level_ratio_min at 0.95 or more at tt alone, so that its rerun is one model bench. A second project row, model_train_cal_fail, holds model.train_cal_fail at 0 at every corner. Three planted faults are now registered (qmux_post_polarity, logic_level_clamp and cm_boost_branch_select), and the flow's fault is not built yet.

The table below gives the model bench with and without the patch at each corner (``signoff sim signoff/segboostdq.toml model --corner CORNER``, schematic block runs, the patched cell on a copy of the project). Every clean run trained without cal-fail, met idle exit with 0 errors in 7,840 bits and made no error in 16,896 ramp decisions over 32 served windows. Every faulty run raised cal-fail at the level step after 14,493 words, served none of the 32 windows, and gave no idle-exit figure, and its level ratio is that of the codes left, held from 0 to 100 C. The CPU seconds are user and system time of the whole bench on a machine shared with other runs.

23 Noise and jitter of the receive path
=======================================

23.1 Seeded noise transient of the clock path too slow for the bench
--------------------------------------------------------------------

The first jitter run put a seeded ``trrandom`` current source on every inverter output of a copy of strobe_qgen and phase_dly, sized from the device noise at an inverter's crossing and run at ten times that size so that the edge shifts would stand clear of the crossing interpolation, and measured the spread of the CK edges about a smooth trend. Four strobe periods at tt took 154 s and 31,000 time points for 2 ns, because the sources' 1 ps samples held the step far below 1 ps, against a budget of under 20 CPU s for all the noise runs of a corner. The switching stages are now taken one by one from the noise charge that each stage's pulling device gathers over its measured edge window, over that device's current (datasheet, section 10.3), and the five noise runs take 10 to 14 CPU s a corner. Scratch run at tt, schematic.

23.2 Every noise analysis of a deck wrote the first one's spectrum
------------------------------------------------------------------

The first device and strobe noise decks ran one ``noise`` analysis per output and wrote each spectrum after ``setplot noise1``, so every output got the first analysis's spectrum: nmos_lvt and pmos_lvt both gave 1.94 pA per root hertz at 10 GHz, and the four limiter inputs the same 0.946 mV. ngspice names the spectrum of the k-th analysis noise(2k - 1). Each analysis now selects its own plot, and pmos_lvt gives 1.46 pA per root hertz and the lagging limiter inputs 0.72 mV (unwindowed). A test checks the plot names. Scratch runs at tt, schematic.

23.3 The limiter inputs of strobe_qgen set the sampling jitter
--------------------------------------------------------------

With noise and jitter from the block runs, sigma_t is 2.10 ps at tt and 3.93 ps at ss_hot, against the 0.5 ps that the model assumed, and nearly all of it comes from the four limiter inputs of strobe_qgen. The RC-CR network's sine reaches each limiter through a 5 fF coupling capacitor into a self-biased inverter, whose input capacitance its own gain of about 14 multiplies, so the input swings about 26 mVpp at tt, with a slope of 0.32 to 0.38 mV/ps at its crossing (0.18 to 0.25 mV/ps at ss_hot), against 0.66 to 0.76 mV rms of noise there. The same noise over slope taken one node later, at the first inverter's output (8.6 mV over 4.57 mV/ps), gives 1.88 ps for phase 0 at tt against 1.84 ps at its input. The model bench's error-rate estimate of the worst eye is now 1e-6.2 at tt and 1e-4.8 at ss_hot, against about 1e-57 and 1e-80 with the assumed values.

With the Plant drawing the derived figures, the model bench at tt made 15 errors in 7,840 bits after idle exit, against none before, and missed its idle_exit row (``signoff sim signoff/segboostdq.toml model --corner tt``, schematic block runs, model); at ss_hot it made none. The training and idle exit of that bench's model set, rerun with one figure at a time, made no error with 1.5 mV and 0.5 ps and 3 errors with 0.5 mV and 2.1 ps, so the jitter causes them. The logic bench on model sets regenerated with the derived figures failed 2 of its 18 cases: cal_offset_minus_20mv made 1 error in 6,144 decisions after training, and ramp_0_100c 113 traffic errors in 14,784 decisions over the ramp, while the other 16 cases passed, cal_fail_flagged was 1 and no output was unknown (``signoff sim signoff/segboostdq.toml logic``). The Plant therefore keeps the assumed 0.5 mV and 0.5 ps (``PLANT_NOISE`` in ``segboostdq/model/characterize.py``), and the model sets carry both. With that, the logic bench on the regenerated sets passed all 18 cases, and the model bench met its rows at tt and ss_hot. Not mended in this part: a larger coupling capacitor or a differential first limiter stage would raise the slope at the limiter input, after which the Plant can take the derived figures.

23.4 Edge swing taken over the start of the run
-----------------------------------------------

The first edges run stopped after three strobe periods and took each node's swing over the two periods before its edge, which reached back into the start, where the AC-coupled limiter inputs had not settled. The first limiter stage's edge window came out 48.6 ps at tt against 34.1 ps over one settled period. The run now lasts four periods and each node's swing is taken from one period before its edge to half a period after, so that it also holds the whole of the last CK edge. Model bench and scratch run at tt, schematic.

23.5 The last CK rise was missed by its own mid-swing
-----------------------------------------------------

The edges run traces the chain back from CK's last rise at VDD/2, but it times each node at the middle of its own swing. CK's swing ends a little above VDD, so its mid-swing lay above VDD/2 and was crossed after the time looked at, and the trace took CK's fall before it: the last stage was timed on the wrong edge and pulled by the wrong device. It was found in the phase_dly check of the datasheet's section 10.3. CK's rise is now looked for 5 ps past its VDD/2 crossing, with a test on a CK that swings to 0.72 V, and the model sets were made again. Scratch runs at tt, schematic.

24 Run time, equal cells placed by weight
=========================================

24.1 A weight on a subcircuit call leaves its FinFETs single
------------------------------------------------------------

To place equal slices as one unit slice with a weight, a scratch deck at tt drove ten slices on one pad (five with both enables set, three with the pull-up alone, two with neither, D from bench buffers, the pad on 50 ohm to 0.35 V and 300 fF) and compared them with three instances of sst_slice carrying m = 5, 3 and 2. ngspice 45 passed the multiplier to the cell's resistors and capacitors but not to its OSDI FinFETs, which kept m = 1 (``show`` of the instance), so the pad moved by up to 24 mV and D by 190 mV against the ten slices. A FinFET line takes m itself: one line with m = 5 drew five times the drain current of one. The deck builders now write a copy of the netlisted cell, sst_slice_unit, that carries m = {weight} on every element (``segboostdq/slicebank.py``). With it the three weighted units matched the ten slices within 4.9 uV on the pad, 14 uV on D and 0.23 uA of supply current, with the same 932 time points and 2,148 iterations. Any unit cell drawn in a schematic and placed with a weight meets the same limit, since the netlist then carries the weight on the subcircuit call.

24.2 No operating point with the slices merged
----------------------------------------------

With the trained codes of tt (47 and 47, post 12) the driver transient places 8 units for the 63 slices. Its operating point with KLU failed in dynamic and true gmin stepping, source stepping and the transient ramp after 39 CPU s, and with the default solver it failed in the same steps after 656 CPU s, while the same deck with every slice on its own converges with KLU in 728 iterations. Each unit bears the name of its class's first slice, so the transient can read that slice's node voltages from the operating point of the unmerged deck as ``.nodeset``, and ngspice passes over the lines of the slices that it does not place. From there KLU converged in 7 iterations, and 1.5 ns of the transient gave the same 1,673 time points and 5,556 iterations as the deck with 63 slices, the TX pad within 35 uV (4.6 uV rms) and the VDDQ current within 3.9 uA of its 2.4 to 11.2 mA, for 99 CPU s against about 125 s (scratch copies of the driver deck at tt with the CI codes, run side by side). The lane and driver benches now find the operating point on the slices one by one, with KLU and, where that fails, with the default solver, and start the merged transient from it. operating_point_retries still counts the default solver's runs. The driver's DC decks keep the slices one by one.

24.3 Lane and driver with the slices merged
-------------------------------------------

The table below gives the benches before and after the change, run here with ``signoff sim signoff/segboostdq.toml BENCH --corner C`` (schematic) on a machine shared with other runs at a load of 6 to 10 on 8 cores. CPU is the user and system time of ``signoff sim``, with ngspice's share in brackets. Where no run before the change was made here, the figures are compared with the CI run of e3915c4, whose trained codes came out the same. A second pair of lane runs at tt, started together from clean copies of the project before and after the change, took 1,678 and 1,377 CPU s (ngspice 1,506 and 1,207) and printed the same figures, and a pair of driver runs at tt took 392 and 287 CPU s (ngspice 363 and 258), with the same figures and the same four class means within 0.01 ps as in the table.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Bench, corner
     - Before
     - After
   * - lane, tt
     - 1,603 CPU s (1,444); 0 errors in 254 bits, eyes 29.93, 36.87, 31.99 mV and 0.406, 0.516, 0.250 UI, 0.2802 pJ/bit, model 11.7 %, 10,736 time points, 37,703 iterations
     - 1,318 CPU s (1,156); every figure the same, 10,736 time points, 37,699 iterations
   * - lane, ss_cold
     - CI run: 0 errors, eyes 46.32, 48.00, 44.66 mV and 0.344, 0.453, 0.422 UI, model 6.1 %
     - 1,319 CPU s (1,160); 0 errors, eyes 46.33, 48.00, 44.66 mV, widths and model the same, retries 0 as in the CI run
   * - lane, ss_hot
     - CI run: 0 errors, eyes 44.56, 43.53, 47.69 mV and 0.359, 0.406, 0.422 UI, model 2.5 %, 0.235 pJ/bit
     - 1,252 CPU s (1,112); 0 errors, eyes 44.56, 43.54, 47.70 mV, widths, model and energy the same
   * - lane, ff_cold
     - CI run: 0 errors, eyes 34.36, 37.03, 37.79 mV and 0.344, 0.422, 0.312 UI, model 7.5 %, 0.333 pJ/bit
     - 1,463 CPU s (1,297); every figure the same
   * - driver, tt
     - 357 CPU s (330 with 19 of DC decks); edge spread 10.59 ps, slot skew 6.10 ps, level error 2.71 mV, swing 421.56 mVpp, level ratio 0.9824, 47.51 to 51.42 ohm
     - 292 CPU s (262 with 21 of DC decks); every figure the same, four class means within 0.01 ps
   * - driver, ss_cold
     - CI run: 13.25 ps, 7.43 ps, 3.31 mV, 399.4 mVpp, 0.9886, 48.04 to 52.73 ohm
     - 257 CPU s (227 with 18 of DC decks); every figure the same
   * - driver, ss_hot
     - CI run: 15.56 ps, 8.73 ps, 3.93 mV, 400.4 mVpp, 0.9864, 47.31 to 52.78 ohm
     - 337 CPU s; every figure the same
   * - driver, ff_cold
     - CI run: 14.35 ps, 8.00 ps, 2.93 mV, 441.1 mVpp, 0.9899
     - 302 CPU s (271 with 26 of DC decks); 14.36 ps, 7.99 ps, the rest the same

The lane runs at tt, ss_hot and ss_cold made their block runs with the model's slices merged as in section 24.4, and trained to the same codes as the runs without. At ss_hot the operating point of the driver deck with the slices one by one needs source stepping, 3,178 iterations and 76 CPU s as an operating point alone and 3,290 iterations and 84 CPU s at the start of a transient, as before the change, so finding it on its own deck costs no more than inside the transient.

24.4 Slices merged in the model's block runs
--------------------------------------------

The slices, pulse and launch runs of the model place 8 equal slices side by side. Placed as one weighted unit each (one unit a side in the slices run), the pulse run's operating point at tt needed source stepping, 630 iterations and 3.1 CPU s against 191 iterations and 1.2 s, and the block runs of the model bench at tt took 189 against 200 CPU s. The model moved by up to 0.1 ohm, 0.1 ps and 0.01 mV, within the solver's tolerance, but the controller's ramp then ended with a level ratio of 0.9839 against 0.9821 (``signoff sim signoff/segboostdq.toml model --corner tt``, schematic, both). A figure that moves is not kept for 11 CPU s, so the model's block runs keep their slices one by one.

24.5 Slicer loads of the phase_dly and strobe benches
-----------------------------------------------------

The phase_dly bench loads its cell with three slicers, and the strobe bench each of its four phases with three, all on the same clock and the same held inputs, so the three of a clock are the same circuit. A deck bench has no Python to write a weighted copy, so ``make cells`` now writes ``build/units.sp`` with strongarm_unit, the netlisted strongarm with its weight on every element (``tools/unit_cells.py``, section 24.1), and both benches place one unit of weight 3 for each clock. ``make cells`` rebuilds the copy whenever the netlisted strongarm changes, so it follows the schematic. Run side by side at tt, the phase_dly bench took 131 against 187 CPU s, with its 128 code delays within 0.01 ps of the bench with three slicers (range 131.469 against 131.479 ps, every other row figure the same), and the strobe bench took 81 against 108 CPU s with every printed figure the same (trimmed spacing error 0.273 ps over 12 edges). ``signoff sim signoff/segboostdq.toml BENCH --corner tt``, schematic. At ss_hot, ss_cold and ff_cold the phase_dly bench took 157, 149 and 127 CPU s and gave every row figure of the CI run of e3915c4, and the strobe bench took 77, 80 and 95 CPU s at ss_hot, ss_cold and ff_cold with trimmed spacing errors of 0.426, 0.086 and 0.231 ps, as in that run.

     - Slot spread (ps), NAND4 / pulses
     - Rise minus fall (ps), NAND4 / pulses
   * - tt
     - 3.85 / 0.91
     - -1.95 / +0.03
   * - ss_hot
     - 6.03 / 1.17
     - -3.99 / -0.69
   * - ss_cold
     - not run / 1.19
     - not run / -0.10
   * - ff_cold
     - not run / 0.74
     - not run / +0.29

A rising MAIN edge still moves by up to 2.6 ps at ss_hot with the symbol four slots back, the one its own branch sent last. The qmux bench passes at all four corners with 0 errors in 48 UIs for MAIN and POST at both TAPEN values. Its MAIN to POST skew with TAPEN high (12 edges) is 1.74, 2.78, 2.39 and 1.17 ps at tt, ss_hot, ss_cold and ff_cold, against 0.07 to 0.32 ps with the NAND4 cell, since the two outputs see different histories. The pulse gate adds a stage, so the delay from the Q edge to MAIN is 20.6, 28.3, 26.0 and 16.3 ps, against 19.7 ps at ss_hot with the NAND4 cell; training takes the longer latency up in its phase codes. With ``tests/faults/qmux_post_polarity.patch`` made again on this cell, the bench on a patched copy gives 12 POST errors in 48 UIs with TAPEN high at tt and at ss_hot and none with TAPEN low. qmux timing decks at each corner, ``signoff sim signoff/segboostdq.toml qmux --corner C``, schematic.

The pad's own split remains. With the pulse cell the driver transient at tt reads rising edges at +2.42 ps and falling ones at +4.20 ps (15 edges each), while the qmux outputs and the buses keep rise and fall within 0.2 to 1.2 ps. Two trims of qmux's output inverters were tried against it in copies of the driver transient at tt. A 3-fin pull-up put the rising bus edges 2.0 ps behind the falling ones and the pad's rising edges 1.72 ps behind its falling ones, with an edge spread of 6.31 ps and a slot skew of 2.18 ps. A 4-fin pull-down put them 1.41 ps behind, with 5.70 and 2.21 ps, against 1.78 ps ahead, 4.71 and 2.60 ps for the 4:3 inverter. Neither was kept, since each traded the slot figure for the class spread at tt alone, and the split at the other corners was not measured. Scratch copies of the driver transient at tt with the trained codes, schematic.

25 4:1 slot skew
================

25.1 What separates the slots on the way to the pad
---------------------------------------------------

A copy of the driver transient at tt (trained codes of this run, the same as the CI run's) with probes on the clock buffer outputs, the ser2 outputs, the four qmux outputs, the four predriver buses and the TX pad timed every edge against the Q edge that opens its slot. The table below gives what each stage adds with the NAND4 cell.

.. list-table::
   :header-rows: 1

   * - Stage
     - Finding
   * - Clock buffers Q0..Q3
     - Each Q rises within 0.53 to 0.66 ps of its complement's fall, and the four rises are 62.43 to 62.55 ps apart. Every clkbuf drives the same two qmux pins, so the clocks add at most 0.1 ps.
   * - ser2 data against the retime latches
     - The streams change 33.0 ps (at least 31.6 ps) before slot 0 opens, 94.6, 159.1 and 221.3 ps before slots 1 to 3. Latch 0 passes its data in 5 to 8 ps, so LATCH0 crosses half the supply 28 ps (31 ps at ss_hot) ahead of slot 0.
   * - qmux outputs
     - Rising MAIN left 15.8, 17.5, 18.7 and 19.5 ps after the Q edge of slots 0 to 3, and falling edges in the order of the slot that closes, 2.6 to 4.0 ps apart over the slots; rising edges 0.9 to 1.5 ps ahead of falling ones.
   * - Predrivers
     - The same order, 2.7 to 5.2 ps apart over the slots, rising edges 1.4 to 2.2 ps ahead.
   * - Current stage inputs
     - CMM, CML, CPM and CPL are the four qmux outputs, each loaded by one predriver and one cm_boost input alike, so they add no skew between slots.
   * - TX pad
     - Rising edges +1.47 ps and falling +4.98 ps from the mean boundary (15 edges each), slot skew 6.10 ps over 30 edges.

The slots therefore part in qmux's output stage. The pad adds a rise and fall split of its own of about 2 ps, which, with two or three edges a class and a different mix of rising and falling edges in each slot, shows as slot skew even when the slots leave together. Scratch copies of the driver transient and a qmux timing deck (the qmux bench's clocks, data and predrivers, one more predriver on each output for the current stage's input), schematic.

25.2 Clocked branches with three-high stacks
--------------------------------------------

A first cell gave each slot a clocked inverter on a shared node, its pull-down Q(q), data, Q(q-1) from the node down and its pull-up Q(q+2), data, Q(q+1), followed by an inverter (102 devices). With the data device at the rail instead of the middle, slot 0 left 3.8 ps after slot 3 in the qmux timing deck, because the stack's inner nodes had not settled from the late LATCH0; in the middle it left within 1.4 ps of the others at the bus at tt and 1.6 ps at ss_hot. The driver bench gave a slot skew of 1.90 ps and an edge spread of 3.31 ps at tt, but 5.63 and 12.72 ps at ss_hot with a level error of 5.03 mV, against 8.73 ps, 15.56 ps and 3.93 mV for the NAND4 cell. At ss_hot a rising MAIN edge moved by up to 6.6 ps with the symbols three and four slots back, because the opposite start device is on during the slot and hangs an inner node that still holds an older symbol on the shared node. At ss_hot MAIN's falling edges came 3.6 ps later than its rising ones, and a pull-up one fin wider turned that into 3.1 ps the other way. The operating point of the driver deck failed under KLU and under the default solver (gmin and source stepping and the transient ramp), and that of the lane deck too, where the NAND4 cell's converged in dynamic gmin stepping. The two-high cell of section 25.3 converges in the driver deck, so the many inner nodes between two off devices are the likely cause. The cell was not kept. ``signoff sim signoff/segboostdq.toml driver --corner tt`` and ``--corner ss_hot``, qmux timing decks at tt and ss_hot, schematic.

25.3 Slot pulses and two-high branches
--------------------------------------

qmux now forms one pulse a slot, high while Q(q) and Q(q-1) are high, from a NAND2 whose opening input Q(q) sits next to its output, and an inverter. MAIN and POST each have four clocked inverters on one node, the pulse device at the node and the data device at the rail, and an output inverter (110 devices). Every slot has the same gates, loads and stack positions, and each Q pin drives two NAND2 inputs and the latches, 22 fins a cell against 28 before. In the driver deck the operating point converges in dynamic gmin stepping under KLU. The qmux timing deck gives the spread of the slot means at the predriver bus below, with rising and falling edges pooled, and the mean rising edge against the mean falling one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp level ratio, clean / faulty
     - Level codes left by the faulty training
     - Training words, clean
     - CPU s, clean / faulty
   * - tt
     - 0.9821 / 0.5015
     - 56, 63, -63
     - 9,370
     - 288 / 198
   * - ss_hot
     - 0.9821 / 0.5655
     - 57, 63, -63
     - 7,726
     - 283 / 228
   * - ss_cold
     - 0.9825 / 0.5399
     - 58, 63, -63
     - 7,726
     - 310 / 236
   * - ff_cold
     - 0.9786 / 0.0974
     - -9, 4, 63
     - 8,000
     - 322 / 240

At ff_cold C2 went to +63 instead of -63, and level 2 ended 14 mV above level 1 at 0 C (454.8 against 440.5 mV), so the smallest step is a tenth of the mean. Block runs took 164 to 202 CPU s of each run, training and its scenarios 85 to 116 s clean and 24 to 32 s faulty. Both runs at tt were repeated on the committed change, the faulty one on a fresh copy patched from it, and gave the same figures in 325 and 229 CPU s, with sign-off reporting ramp_level_ratio_typical met at 0.9821 and missed at 0.5015.

25.4 qmux bench with stopped clocks
-----------------------------------

The qmux bench started its four Q phases low and raised them from 200 ps on, a state that the running clocks never give. No slot pulse was then high, no branch drove MAIN_BAR or POST_BAR, and the operating point failed at ss_hot in gmin stepping, source stepping and the transient ramp, so no figure came out. The clocks now run from t = 0 with Q0 and Q3 high, and every edge from 75 ps on is where it was. The bench then gives 0 errors in 48 UIs at ss_hot and the same delays at tt to 0.1 ps. A 1-fin keeper on each output node would have found the point too, but it slowed the falling MAIN edge by 6 ps at tt (2 ps with nmos_sram and pmos_sram keepers) and put rise and fall 2.5 to 5.4 ps apart, so the cell has none. The nodes float whenever the Q clocks stop, which the lane's clocks never do. ``signoff sim signoff/segboostdq.toml qmux --corner ss_hot`` before and after, scratch copies of the bench with the keepers, schematic.

25.5 Operating point of the transmit decks
------------------------------------------

With either clocked cell the KLU transient of the driver deck at tt failed in its operating point, and so did the default solver's, which went through gmin and source stepping into the transient ramp and was stopped after 20 CPU minutes. An operating point alone under KLU converged by source stepping, to the same logic levels on main_m, main_l, post_m and post_l as with the NAND4 cell, so the restart in ``spice.run_klu`` now tries it before the default solver and prints 1 where it served and 2 where the default solver was needed. With the pulse cell the driver deck at tt converges in KLU's own operating point, while the lane deck at tt needed the default solver (operating_point_retries 2) and at ss_hot converged in KLU's source stepping. The model bench at tt stopped in its launch run at 100 C, whose operating point failed under both solvers. Every stream of that run starts high with TAPEN low, so MAIN and POST start high, and with that as a ``.nodeset`` on the two outputs the default solver finds the point in dynamic gmin stepping; the launch and slots runs now carry it. The model bench at tt then gave no idle-exit error and a ramp level ratio of 0.9802, with 231 CPU s of block runs. Driver and lane benches at tt and ss_hot, model bench at tt, a copy of the launch deck at 100 C, schematic.

25.6 Slot delays in the model
-----------------------------

The model gave every symbol the launch delay of slot 0, so its pattern eyes could not see the slot skew. A slots run now times the four slots at the pulse run's temperature: bench clocks through clkbuf into qmux, whose streams step with PRBS7 bits 88 to 151 as the ser2 stages step them, and MAIN through a predriver into 32 slice inputs. Each slot's delay is the mean of its rising and falling edges from its own Q edge (at least three of each), and the set holds each slot's delay against slot 0 in ``timing.slot_ps``. In the pattern eyes a symbol that leaves in slot q moves its steps by that amount. With the pulse cell the slots run gave 0, +0.04, -0.40 and +0.32 ps at tt, 0, +0.03, -0.64 and +0.46 ps at ss_hot, 0, -0.05, -0.59 and +0.44 ps at ss_cold and 0, +0.01, -0.25 and +0.21 ps at ff_cold, each over 30 edges, in 35 to 42 CPU s. The Plant that the controller trains on does not carry the slot delays yet. Lane bench at each corner, schematic.

25.7 Transmit path and lane with the pulse cell
-----------------------------------------------

The table below gives the driver bench with the pulse cell against the NAND4 cell in the CI run of e3915c4 (``signoff sim signoff/segboostdq.toml driver --corner C``, schematic, trained codes). Every figure counts 30 edges in 12 classes and 36 symbols, and swing, level ratio and output impedance are met at every corner (399.4 to 441.1 mVpp, 0.982 to 0.990, 47.31 to 52.78 ohm).

.. list-table::
   :header-rows: 1

   * - Corner
     - Slot skew (ps), NAND4 / pulses
     - Edge spread (ps), NAND4 / pulses
     - Level error (mV), NAND4 / pulses
     - ngspice CPU s, pulses
   * - tt
     - 6.10 / 2.60
     - 10.59 / 4.71
     - 2.71 / 3.01
     - 350
   * - ss_hot
     - 8.73 / 5.04
     - 15.56 / 10.48
     - 3.93 / 5.42
     - 375
   * - ss_cold
     - 7.43 / 4.58
     - 13.25 / 7.91
     - 3.31 / 2.97
     - 444
   * - ff_cold
     - 8.00 / 2.72
     - 14.35 / 9.73
     - 2.93 / 3.85
     - 482

At the slow corners slot 0, which holds 6 rising edges and 1 falling one, reads 1.1 to 1.3 ps early and slot 1, with 1 rising and 8 falling, 3.5 to 3.7 ps late, while the qmux timing deck puts the slots within 1.2 ps at the bus. The slot figure there is the pad's level-dependent timing (9.46 ps of class spread at ss_hot with each slot's mean taken out) seen through each slot's mix of edges. The level error rose at tt, ss_hot and ff_cold and fell at ss_cold; its cause was not traced. The driver deck's operating point needed the default solver at ss_cold and ff_cold.

The lane made no bit error in 254 bits at any corner. Its eyes are given below with those of the CI run of e3915c4 (``signoff sim signoff/segboostdq.toml lane --corner C``, schematic, codes trained on the model of each corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye widths 0, 1, 2 (UI), CI / pulses
     - Eye heights 0, 1, 2 (mV), pulses
     - Model's eye 1, energy, ngspice CPU s
   * - tt
     - 0.406, 0.516, 0.250 / 0.469, 0.516, 0.391
     - 33.82, 37.77, 35.43
     - 2.3 %, 0.2825 pJ/bit, 1,715
   * - ss_hot
     - 0.359, 0.406, 0.422 / 0.391, 0.453, 0.438
     - 51.26, 47.22, 48.58
     - 1.7 %, 0.2384 pJ/bit, 1,500
   * - ss_cold
     - 0.344, 0.453, 0.422 / 0.391, 0.469, 0.406
     - 49.89, 52.25, 47.60
     - 2.0 %, 0.2358 pJ/bit, 1,686
   * - ff_cold
     - 0.344, 0.422, 0.312 / 0.359, 0.422, 0.312
     - 37.92, 36.82, 41.76
     - 5.2 %, 0.3352 pJ/bit, 1,601

The smallest eye is 0.391 UI at tt, ss_hot and ss_cold and 0.312 UI at ff_cold, so eye_width_margin (0.30 UI) is met at every corner. The lane's operating point needed the default solver at tt and ss_cold and converged under KLU at ss_hot and ff_cold; the ngspice CPU time includes those restarts. The block runs took 164 to 181 CPU s, the slots run among them. From each run's model set and trained codes, the model's pattern eyes with the slot delays are 0.484, 0.578 and 0.453 UI at tt, 0.375, 0.438 and 0.562 UI at ss_hot, 0.375, 0.500 and 0.547 UI at ss_cold and 0.328, 0.406 and 0.312 UI at ff_cold. The slot delays of this cell are within 1.1 ps, so they move the model's widths by at most 1/32 UI, and eye 2 at ss_cold stays 0.14 UI wider in the model than in the lane; that gap has another cause. Scratch evaluation of ``lanemodel.pattern_eyes`` on each run's set and codes, model.

The edges run traces the chain back from CK's last rise at VDD/2, but it times each node at the middle of its own swing. CK's swing ends a little above VDD, so its mid-swing lay above VDD/2 and was crossed after the time looked at, and the trace took CK's fall before it: the last stage was timed on the wrong edge and pulled by the wrong device. It was found in the phase_dly check of the datasheet's section 10.3. CK's rise is now looked for 5 ps past its VDD/2 crossing, with a test on a CK that swings to 0.72 V, and the model sets were made again. Scratch runs at tt, schematic.

26 Sampling-clock jitter of the strobe path
===========================================

26.1 The strobe, not the coupling capacitor, was small at the limiter inputs
----------------------------------------------------------------------------

Section 23.3 put the small slope at strobe_qgen's limiter inputs down to the 5 fF coupling capacitor against the limiter's input capacitance. A transient of the noise_edges deck at tt with the strobe path's nodes probed showed otherwise: strobe_rx's output swung 44 mVpp on each line, the RC-CR nodes 26 to 28 mVpp, and the limiter inputs behind the 5 fF capacitors 26 to 29 mVpp, so the coupling passed nearly all of the sine. strobe_rx, with 700 and 800 ohm of degeneration and four poles, gave less than its input at 4 GHz (127 mVpp at the pad, half of it at the gate tap). A ``.noise`` breakdown at one limiter input showed that its noise came from the quadrature network's own 4 kohm resistors (0.58 mV of the 1 MHz to 100 GHz total from the CR arm's resistor alone), strobe_rx's 500 ohm output resistors, and the first limiter inverter with its self-bias resistor. That noise does not fall with a larger coupling capacitor, and the RC and CR arms keep their 90 degrees under any equal load, so only a larger sine could raise the slope against it. Scratch runs at tt, schematic.

26.2 Gain before the quadrature network
---------------------------------------

strobe_rx now has a third stage like its second, every stage has 100 ohm of degeneration, the pole capacitors are 8 fF, and the gate tap's 1 kohm and 21 fF are 250 ohm and 84 fF, the same RC at a quarter of the resistor's noise power. The output resistors R14 and R15 are the third stage's loads. The limiter inputs now swing 152 to 176 mVpp at tt and 88 to 92 mVpp at ss_hot, and sigma_t is 0.66, 1.16, 0.78 and 0.75 ps at tt, ss_hot, ss_cold and ff_cold, against 2.10, 3.93, 2.54 and 1.92 ps (``tools/model_sets.py``, schematic block runs, model). The third harmonic at strobe_rx's output stays below -21 dB, and the supply current of strobe_rx and strobe_qgen rises from 4.36 to 4.80 mA at tt. The strobe bench still meets its rows, but with less margin: the trimmed spacing error is 0.62, 1.17, 1.69 and 0.48 ps at tt, ss_hot, ss_cold and ff_cold against 2.3 ps, over 12 edges each, where the CI run of e3915c4 gave 0.27, 0.43, 0.09 and 0.23 ps, and the spacing error before trim is up to 13.0 ps at ff_cold (``signoff sim signoff/segboostdq.toml strobe``, schematic, 113 CPU s at tt). Two other changes were run and dropped. A self-biased inverter amplifier at strobe_rx's output raised its swing four- to sixfold, but its own wideband noise doubled the noise at the limiter inputs, and sigma_t at tt stayed at 1.8 to 2.1 ps. A quadrature network of 2 kohm and 20 fF, with or without 20 fF coupling capacitors, loaded strobe_rx so much that sigma_t at ss_hot rose from 1.24 to 1.32 and 1.38 ps. At ss_hot the lag arms stay the weakest, at 0.89 mV/ps against 1.30 mV/ps for the lead arms. In a run with a 300 ohm output resistor still in place, the lag resistor alone gave 0.50 mV of the 0.98 mV of noise at a lag arm's limiter input over 1 MHz to 100 GHz. Scratch runs of the five noise runs at each corner with edited netlists, schematic.

26.3 The Plant on the derived figures still fails two logic cases
-----------------------------------------------------------------

With the three-stage strobe_rx the Plant was given the derived figures of its set (1.50 mV and 0.66 ps at tt, 1.67 mV and 1.16 ps at ss_hot) with no assumed values left in the product. The model bench met every row at tt and ss_hot: no error in 7,840 bits after idle exit, ramp level ratio 0.984 and 0.974, no cal-fail in training (``signoff sim signoff/segboostdq.toml model --corner tt`` and ``--corner ss_hot``, schematic block runs, model, 330 and 308 CPU s). The logic bench on model sets regenerated that way failed 2 of its 18 cases (``signoff sim signoff/segboostdq.toml logic``, 431 CPU s). In refresh_idle_outward, the phase_outward check found that the windows under the case's 4 ps jitter stress kept their lengths (926 to 930 words), so no phase searched outward. In ramp_0_100c the traffic made 1 error in 14,784 decisions over the ramp, against 113 with the two-stage strobe_rx. Run with one derived figure at a time on scratch copies of those sets, the derived sigma_v with 0.5 ps passed all 18 cases, and the derived sigma_t with 0.5 mV failed refresh_idle_outward in the same way (windows of 926 to 930 words) while ramp_0_100c passed (376 and 370 CPU s). Why the case's 4 ps stress no longer forces an outward search once the Plant carries the derived jitter was not found in this part. The Plant therefore keeps the assumed 0.5 mV and 0.5 ps, and the model sets were made again with them. On those sets the logic bench passed all 18 cases (356 CPU s), and the model bench met its rows at tt and ss_hot (ramp level ratio 0.966 and 0.974, 301 and 254 CPU s).

26.4 Lane errors with the three-stage strobe_rx
-----------------------------------------------

With the three-stage strobe_rx, the slot-pulse qmux and the merged slices together, the clean-clone CI run of e2ae2f7 made 0, 7, 10 and 2 bit errors in 254 at tt, ss_hot, ss_cold and ff_cold. The far-pad eyes stayed open (47.8, 47.8 and 36.5 mV high, 0.406, 0.375 and 0.312 UI wide at the three failing corners), and every error was a whole symbol with no bubble, so the slicers sampled away from the eye centres that training had found on the model. The slot-pulse qmux and the merged slices had each given no error at all four corners before the new strobe_rx joined them, so strobe_rx was put back to its two stages. The cause was not traced: the new cell's strobe bench passed, so the model's strobe run and the lane differ in some way that the short strobe run does not show. The jitter figures of section 23 hold again.

27 Margins of the lane
======================

27.1 The trained references carry the model's slicer offsets onto the transistors
----------------------------------------------------------------------------------

A software slicer on the far pad of the lane run at ss_hot made no error in 127 symbols at the trained instants and references, as the slicers themselves did (0 of 254 bits), but slicer 3 (phase 1, eye 0) made errors once its reference fell by 1 mV, and phase 1 once its instant came 1 ps earlier. Slicer 3's trained code 115 gives 390.2 mV, 12 to 16 mV below the eye-0 references of the other three phases. The training on the model trims each reference against the offset that the model set draws for that slicer (-16.5 mV for slicer 3 at ss_hot, 6.7 mV rms over the twelve), and the lane then runs those codes on transistor slicers that carry no offset, because ASAP7 has no mismatch models and the lane deck adds none. Each trained reference thus sits off its eye's middle by its slicer's drawn offset. At tt slicer 3's drawn offset is -8.8 mV, and its reference keeps 5 mV to the first error. Not fixed in this part. Lane runs at tt and ss_hot with ``SEGBOOSTDQ_KEEP_WAVES=1`` on aa90351, schematic, read by ``tools/margin_scan.py``.

27.2 Eye 0's references sit low at the slow corners
---------------------------------------------------

On the model, the codes trained on the ss_hot and ss_cold sets place eye 0's references, less their drawn offsets, 8.7 and 5.4 mV below the middle of eye 0 (between its highest level-0 and lowest level-1 sample at the trained instants on the lane's pattern), while eyes 1 and 2 are within 2 mV of theirs. The error-rate estimate of eye 0 is then 1e-5.6 at ss_hot and 1e-6.4 at ss_cold, and it would fall to 1e-8.3 and 1e-10.4 with the references 9.5 and 10 mV higher (``make bathtub``, model sets of 6b7c910, model). The lane run at ss_hot agrees: the error-free spans of slicers 0, 6 and 9 have their middles 9 to 12 mV above their trained references, against 1 mV for slicer 0 at tt (schematic). The cause in the controller's reference search was not traced in this part.

28 Driver at doubled wire loads
===============================

28.1 Edge timing and level error grow with the wire load
--------------------------------------------------------

In the wireload run of f73ff97 (``make wireload``, Driver margins at doubled wire loads), with 0.30 fF on every local net of predrv, sst_slice, cm_sel, cm_bit and cm_bias and on cm_boost's own nets, the driver's level error at ss_cold rose from 2.97 to 3.21 mV over 36 symbols against 3 mV, so that row is missed at all four corners at doubled loads. The edge spread grew by 2.39, 3.14, 3.88 and 0.75 ps at tt, ss_hot, ss_cold and ff_cold (to 7.10, 13.62, 11.79 and 10.48 ps over 30 edges in 12 classes) and the slot skew by 0.82 to 1.03 ps, two rows already missed at nominal loads. The swing, level ratio, output impedance, cm_step's figures and the trained ZQ and level codes did not move, since the added loads are capacitors. Scratch runs of the driver bench at doubled loads split the growth. The bus load dummies of tx_driver are sized for a slice's D input with 0.15 fF of wire load (``cslice_d``, 0.48 fF), so the main m bus with 32 slices gained 4.8 fF and the post l bus with 5 slices 0.75 fF. With ``cslice_d`` at 0.63 fF the edge spread fell to 6.17 and 12.69 ps at tt and ss_hot, and the level error at ss_hot from 6.30 to 5.65 mV. With cm_sel, cm_bit and cm_boost's own nets back at 0.15 fF as well, the spread was 5.73 and 12.74 ps, and with only the pad's own wire loads back at 0.15 fF (those of sst_slice and cm_sel, 9.75 fF at nominal loads against the pad's 200 fF) it was 6.14 ps at tt. The rest, about 1.5 ps at tt and 2.2 ps at ss_hot, comes with the slower inner nets of the slices and predrivers, which add 6 to 10 ps of pad latency and widen the level-dependent timing in the classes that were already furthest apart (2 to 1 and 2 to 3). Not mended, because the run binds nothing; drawn dummies would be sized for the drawn wire load. Scratch runs of ``signoff sim signoff/segboostdq.toml driver`` at tt and ss_hot with ``SEGBOOSTDQ_LEVELS`` and ``-D cells`` on edited copies of the doubled netlists, schematic, 224 to 248 CPU s of ngspice each.

29 Run time of the operating points
===================================

29.1 Why the lane's operating point was slow
--------------------------------------------

The lane bench found its operating point on the deck with every slice on its own (section 24.2). With the trained codes of the CI run of aa90351, KLU's direct Newton iteration failed at all four corners. At tt and ss_cold KLU then failed in dynamic and true gmin stepping, source stepping and the transient ramp, with singular-matrix warnings at the internal drain nodes of cm_sel's MOS-capacitor dummies N13 to N16 and of qmux's N17, and at ss_cold also at qmux's MAIN_BAR. The default solver then found the point in dynamic gmin stepping. At ss_hot KLU converged in dynamic gmin stepping, and at ff_cold too, though more slowly. Run one after the other on copies of the CI decks, on this machine at a load of 5 to 9 on 8 cores, the failed KLU run and the default solver's run took 81 and 95 CPU s at tt and 74 and 95 CPU s at ss_cold, and KLU's own run took 21 CPU s at ss_hot and 101 CPU s at ff_cold.

Given the whole operating point as ``.nodeset``, KLU converged in 5 iterations (3.4 CPU s at tt), so the cost lies in reaching the point and not in solving at it. Hints on part of the nodes did not help. Each node within 50 mV of a rail set to that rail, with the other nodes left free, failed at tt after 9,556 iterations and 344 CPU s. On the whole lane at tt, KLU also failed with the exact voltages of all transmit nodes and the top level, or of all receive nodes. On the transmit half alone at ss_cold (section 29.2), KLU failed with the exact voltages of the driver's nodes, of all other transmit nodes, of the 4:1 stages, of the 4:1 and 2:1 stages, or of the bench parts and the channel. On the transmit half at tt, the exact voltages of the bench buffers made the default solver's gmin and source stepping fail, where it converges in dynamic gmin stepping without them, and that run was stopped in the transient ramp after 154 CPU s. Partial hints therefore do not bring the lane to its operating point.

29.2 Operating point from the two halves of the lane
----------------------------------------------------

The two halves of the lane meet only at the channel and the ideal supplies, and each half on its own converges. The lane bench now runs the receive half (the transmit half's pad on 50 ohm to ground) with KLU, and the transmit half (the receiver's pad on 50 ohm to VDDQ) with the default solver. KLU then solves the whole lane from their node voltages as ``.nodeset``, each node taking the receive half's voltage where both halves hold it (``spice.part_hints``). On scratch copies of the transmit half, KLU's run took 14 and 21 CPU s at tt and ff_cold, failed at ss_cold after 31 s and needed source stepping at ss_hot (59 s), while the default solver's took 32 to 42 CPU s at every corner, 150 s over the four corners against 159 s with KLU first. The transmit half therefore runs with the default solver alone. At all four corners KLU found the whole lane in 9 or 10 iterations. In the bench runs of section 29.4 its node voltages agreed with those of the CI run within 0.07 mV at tt, ss_cold and ss_hot and within 0.33 mV at ff_cold, where four slicer tail nodes, whose DC paths are weak, moved the most. Where a half finds no point, the whole lane starts with no hints, and where KLU fails on it, the default solver runs as before. operating_point_retries counts the runs that had to move to the default solver. The driver bench keeps its operating point as it was, with KLU first (10 to 27 s of the CI run's wall time at tt, ss_hot and ff_cold) and the default solver where that fails (ss_cold). Its deck holds the same transmit half, whose operating point costs 32 to 42 CPU s with the default solver, so the split would not save any time there.

The table below gives the operating point's CPU time before and after, from the decks that the benches wrote, run one after the other with ``/usr/bin/time`` on this machine at a load of 5 to 9 on 8 cores. The decks after the change at tt, ss_cold and ss_hot are those of the lane runs below. At ff_cold they were written with ``lanedeck.deck`` from the CI run's trained codes, and the whole-lane deck is the CI run's, line for line, apart from the project's path and the ``.include`` of the hints.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Corner
     - Before (KLU, then the default solver where KLU failed)
     - After (receive half, transmit half, whole lane)
   * - tt
     - 81.0 + 94.8 = 176 CPU s
     - 4.8 + 40.4 + 3.5 = 49 CPU s
   * - ss_cold
     - 74.0 + 95.1 = 169 CPU s
     - 3.9 + 32.4 + 3.8 = 40 CPU s
   * - ss_hot
     - 21.0 CPU s
     - 5.9 + 33.9 + 3.8 = 44 CPU s
   * - ff_cold
     - 100.6 CPU s
     - 4.0 + 31.3 + 4.2 = 40 CPU s

Over the four corners the operating points took 172 CPU s against 467 CPU s before. The change costs 23 CPU s at ss_hot, the one corner where KLU found the whole lane quickly.

29.3 Noise runs left out of the lane's model set
------------------------------------------------

The lane bench's model set ran the five noise runs, 8.8 to 10.5 CPU s a corner in the CI run. The lane prints no noise figure, and the Plant trains on the assumed noise, so the lane bench now leaves them out, and its set carries the assumed noise as a transmit-only set does (``characterize(noise_runs=False)``). The runs come back if the Plant is set to draw the derived noise. The model bench keeps them, since it prints their figures, and the driver bench's set has no receive part. The lane then makes 11 block runs instead of 16 and trains to the same codes.

29.4 Lane and driver benches after the change
---------------------------------------------

The lane runs below were made with ``signoff sim signoff/segboostdq.toml lane --corner C`` (schematic, trained codes), the runs at tt, ss_cold and ss_hot started together on this machine at a load of 5 to 9 on 8 cores, and the run at ff_cold later at a load below 2. CPU is the user and system time of ``signoff sim``, with ngspice's share of the lane decks and the block runs' share in brackets. Each printed figure was compared with the CI run of aa90351 at the same corner. Every figure of the lane, its trained codes and its 10,736 time points came out the same to the last digit. Only the run's own counts changed: block_runs is 11 instead of 16, and operating_point_retries is 0 instead of 1 at tt and ss_cold. The transient took 2 to 6 iterations more or fewer than in the CI run (38,254 against 38,252 at tt), since it starts from a slightly different operating point.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Corner
     - CI run of aa90351 (8-core host)
     - After the change
   * - tt
     - ngspice 1,137 CPU s, block runs 145 s
     - 1,380 CPU s (ngspice 1,172, block runs 176)
   * - ss_cold
     - ngspice 1,084 CPU s, block runs 140 s
     - 1,301 CPU s (ngspice 1,119, block runs 156)
   * - ss_hot
     - ngspice 944 CPU s, block runs 135 s
     - 1,289 CPU s (ngspice 1,105, block runs 152)
   * - ff_cold
     - ngspice 1,104 CPU s, block runs 136 s
     - 1,188 CPU s (ngspice 1,018, block runs 146)

The load of this machine raised every CPU figure against the CI run, the block runs most of all, so a pair of lane runs at tt was started side by side at a load of 4 to 8, one from a clean copy of aa90351 and one after the change. The run before the change took 1,333 CPU s (ngspice 1,180, block runs 124), and the run after it took 1,183 CPU s (ngspice 1,042, block runs 116), 150 CPU s less, and both printed the figures of the CI run. The driver bench at tt, whose operating point did not change, took 253 CPU s (ngspice 231 with 21 of DC decks, block runs 11) and printed every figure of the CI run (``signoff sim signoff/segboostdq.toml driver --corner tt``, schematic). The model bench at tt, whose runs did not change, took 246 CPU s at a load below 1 (block runs 160, training 74) and printed every figure of the CI run (``signoff sim signoff/segboostdq.toml model --corner tt``, schematic).

30 CI time after the lane margins
=================================

30.1 The neighbours in step add time points
-------------------------------------------

The clean-clone CI run of 44f6655 took 11,101 CPU s (185.0 CPU minutes, 1,676 s wall on 8 cores) against 10,585 s for 6b7c910 and the 9,300 s that leave the flow and its fault their 30 minutes. The lane's operating point fell from 467 to about 200 CPU s over the four corners (section 29), but the neighbours' source edges now fall between the victim's bench edges, and ngspice cuts its step to a tenth after every breakpoint, so the lane transient took 11,630 to 12,077 time points against 10,736 (8 to 12 % more). The same work also cost up to a fifth more CPU time than in the run before: the driver's transient took 247 against 203 CPU s of ngspice at tt for the same 3,623 time points, with no change to its deck. The CPU rows stay in ``signoff/pending``. CI run of 44f6655, ``bash .ci/run`` on a clean clone with an empty HOME.

31 Mapped size of the byte controller
=====================================

31.1 The controller maps to twelve times its cell limit and misses 1 ns
-----------------------------------------------------------------------

``make logic-size`` (``tools/logic_size.py``) maps a controller module with Yosys onto the kit's RVT Liberty at the slow corner (SS, 0.63 V, 100 C), with the flow's adder and latch maps, don't-use cells and abc speed script, and times the netlist with OpenSTA at 1 GHz on clk_word and 2 GHz on clk_ser, without wire load, with ideal clocks and with a fifth of the period on each port. On the RTL of a363b7b, in which every lane has its own searches, the whole byte mapped to 181,613 cells and 17,857 flip-flops (22,826 um^2), against at most 15,000 cells and 4,000 flip-flops, and the run took 1,290 CPU s and 2.4 GB. The register block alone mapped to 20,133 cells and 1,581 flip-flops, and the modules of one lane to 21,431 cells and 2,018 flip-flops, of which vref_search holds 9,308 and 812 (the stock flow's trial on that module gave 9,557 cells and 812 flip-flops, segboostdq architecture, section 6). The cause is the one of the design review's finding 19. The fix is one training engine for the byte and a register block paged by lane, and the rebuilt controller is judged by the same target.

The setup slack misses 1 ns in eight of the twelve modules mapped alone, by 152 ps in phase_search up to 1,515 ps in the register block, whose worst path starts at paddr. The worst paths are 21 to 49 cells deep, with ripple adders and comparators in series inside one word. Only the serialiser runs in the 2 GHz domain, and it meets 500 ps with 194 ps to spare in the byte. The byte's own worst clk_word path (-5,267 ps) and its reset recovery (-106,974 ps) come from nets that synthesis leaves unbuffered, a half adder's output at a fanout of 83 and the reset synchroniser's inverter at a fanout of 17,717. The flow buffers such nets in its repair after placement, which was not run here, and OpenROAD's repair_design on the unplaced netlist resized 10 cells and left the worst clk_word path at -5,173 ps. The figures come from ``make logic-size`` and ``make logic-size TOP="regs ser_gearbox prbs_gen prbs_check cal_reading zq_loop level_loop offset_search symbol_offset phase_search vref_search train_seq"`` on this branch, the byte under a limit of 30 CPU minutes and 4 GB.

32 Controller trainings in Icarus
=================================

32.1 Icarus took most of the training time in CI
------------------------------------------------

In the CI run of c1a8616 the model bench spent 82 to 110 CPU s a corner in its trainings (``training_cpu_s``), the lane bench about 60 s a corner outside ngspice and its block runs, and the logic bench about 470 CPU s over its 18 cases, all in Icarus under cocotb. Icarus evaluates every process of the eight lanes' RTL on each clock edge, about 1.1 ms a word, whatever lanes are enabled. The trainings now run in Verilator under cocotb, from one build in ``build/rtl_sim`` that ``make rtl-sim`` makes before sign-off and that every run takes while the SHA-256 stamp in it matches the present RTL and testbench; a run builds its own otherwise, so a patched copy of the RTL never runs on an older build. The reset test stays in Icarus, whose four-state values show an unknown output. The logic bench printed every case's codes and figures as in the CI run of c1a8616 and took 134 CPU s, the model bench at tt gave every figure of that run with 35 CPU s of training against 110, and the driver bench at tt gave every figure of that run, and ``make training-plot`` redrew ``doc/training_trace.png`` bit for bit. The shared build takes about 100 CPU s once. ``python3 benches/logic.py`` and ``signoff sim signoff/segboostdq.toml model --corner tt`` and ``driver --corner tt`` on this change.

33 Reference settling
=====================

33.1 The cal and slicer references settled in tens of nanoseconds
-----------------------------------------------------------------

cal_reading sets a new cal DAC code at every SAR bit and decides CAL_SETTLE words later, 4 at reset. The comparator is clocked by cal_clk at half the word rate, so the decision it uses was sampled 2 or 3 ns after its code changed. vref_dac held 2 pF on VREF behind its R-2R ladder of 40.5 kohm units, about 30 kohm at the output, so its time constant was about 61 ns at tt. The reference therefore stood near the previous code at every decision, and the controller's calibration could not reach its codes. The slicer references are the same cell and are moved RX_SETTLE words (3) before each error count. No bench had stepped a DAC at the controller's pace: the model decided the cal comparator and the slicers against the DAC's static transfer at once, and the slicer bench gave each code set its own operating point.

Two benches now show it. The calsettle bench (``benches/cal_settle.py``) runs two swap-averaged readings of the cal path on transistors with the codes stepped on a 1 GHz word grid as cal_reading steps them, and reads each decision where the controller takes it. On the old cell (f930a3c, ``signoff sim signoff/segboostdq.toml calsettle`` at each corner, schematic) 14 of 32 decisions were right at every corner, and the reference at the comparator's input stood up to 396.5, 392.7, 392.9 and 393.8 mV from its code's settled voltage at tt, ss_hot, ss_cold and ff_cold. The model's block runs now step vref_dac from code 128 to 64 under a slicer input and give the Plant that time constant. On the old cell at tt (51831d5, ``signoff sim signoff/segboostdq.toml model --corner tt``, schematic block runs, model) the step run gave a time constant of 60.8 ns and 337 ns to a quarter code, and the controller raised cal-fail at the level step after 14,493 words. The ramp's lowest level ratio with the codes it left was 0.0957, and idle exit was not measured. The driver bench at tt on the same commit raised cal-fail at the level step with count_pu 37 and count_pd 44 (47 and 47 with the DAC settled at once) and level codes 63, -56, -40, and stopped without figures, because the TX pad's eye was closed under those codes.

33.2 Fix: a ten times lower ladder, a smaller capacitor and a faster cal_swap
-----------------------------------------------------------------------------

vref_dac's resistors were divided by ten (8 kohm legs, 4.05 kohm units, 12.15 kohm to VDDQ) and its switches widened ten times to 80 pmos_lvt and 60 nmos_lvt fins, which keeps the switch at 1.2 % of the leg, as the ladder's resistor values allow for. The DC transfer moved by at most 0.04 mV at any code, and the largest differential and integral nonlinearity stayed within 0.01 LSB of the old cell's at every corner, at most 0.19 and 0.11 LSB at ff_cold (operating points of both cells at all 256 codes, private deck under KLU, schematic). A DAC now draws about 55 uA from VDDQ at code 128 at tt, against 5 uA. VREF carries 30 fF instead of 2 pF, and the input inverters are 4P/3N fins instead of 1/1, so that the 140-fin switches turn within 0.1 ns. The step run gives a time constant of 0.07 to 0.13 ns and a quarter code in 0.39 to 0.72 ns over the corners.

A first cut with 50 fF and 1-fin input inverters settled the DAC alone within a quarter code in 0.99 ns at tt and 1.33 ns at ss_hot, but in the cal path the reference at the comparator's input still stood 9.1 mV off at ss_hot on the first decision of a reading, 2 ns after a step of 127 codes. The two LVT transmission gates of cal_swap in the reference's path, 2 fins each into the 20 fF hold capacitors, had a time constant of about 0.6 ns there at mid-rail, and the input inverters took 0.5 ns to turn the switches. cal_swap's sixteen pass devices are now 8 fins each, equal on both comparator inputs as before. The calsettle bench then gave 32 of 32 decisions at every corner, with the DAC's output within 0.053, 0.169, 0.162 and 0.051 mV of its code at tt, ss_hot, ss_cold and ff_cold (CI run of 52f473d, schematic). At the comparator's own input the clock edge moves the reference through cal_swap by up to 1.07 mV at ff_cold, growing with the code and alike with SWAP low and high, so the bench's row is taken at the DAC's output and prints the input's figure beside it.

With 30 fF the slicer's kickback moves VREF by up to 5.1, 3.8, 3.8 and 7.1 mV between decisions at tt, ss_hot, ss_cold and ff_cold (strongarm bench, vref_kickback_mv, CI run of 52f473d, schematic), against 0.1 mV with 2 pF, and every decision of that bench stayed right. The reference then stands high at the slicer's clock edge while the decision follows its quiet value: with the 50 fF cut the model's slicer run at tt gave an offset of 1.23 mV against the reference at each clock edge but 0.02 mV against its quiet value (private rerun of the run's record). The model now takes the slicer offset against the quiet value, which is the code's voltage, so that the kickback is part of it, as it is for the controller.

33.3 The Plant's time in quiet words and the comparator's redraw
----------------------------------------------------------------

Two faults of the harness came out with the settling model. Words on which no step reads the receive word used to enter the Plant six words late, so its time stood still for the first six words of each quiet stretch, and a code set there would have seen no settling at all. Every word now moves the Plant's time and history by one word. The cal comparator then decided only for a new setting of the cal path, at the plant time of that word. A decision drawn on the edge that moved the code saw the reference where it stood, and was kept once a fast reference had settled before the next edge: training on the tt set with a 0.18 ns DAC raised cal-fail at the level step with count_pu 42 (``python3 benches/logic.py`` on this change, 13 of 18 cases failed). The comparator now decides on each rising edge of cal_clk, and draws again at the next edge whenever the reference was still moving at its last decision; the logic bench then passed its 18 cases.

33.4 The outward search under the jitter stress moves a phase by five codes at some seeds
-----------------------------------------------------------------------------------------

On the regenerated sets the logic bench failed phase_outward at its Plant seed 1: under the case's 4 ps of jitter the outward search moved phase 2 from 68 to 73, one code more than the case allows, with no traffic error (``python3 benches/logic.py``, 17 of 18). Seeds 2 to 6 of the same case passed (scratch copies of the case). The cal comparator drew its noise from the Plant's one generator, so that the number of cal decisions, which now depends on how long the reference moves, reshuffled every later noise and jitter sample of the traffic. The comparator now draws from a stream of its own, and the bench passes all 18 cases (``python3 benches/logic.py`` on this change). The case stays marginal: at seeds 1 to 4 of the case it then passed at 1 to 3 and moved phase 2 by 5 codes at seed 4. The walk of an outward search ends each side at its first failing code, so one noisy failure near the centre moves the centre by half of what it cuts off. This is not mended here and stands in ``signoff/pending`` under phase_outward_seeds.

33.5 The calsettle transient stopped at ss_cold in CI
-----------------------------------------------------

In the clean-clone CI run of d65cc02 the calsettle readings at ss_cold stopped at 116 ps on a time step too small at the inner node of the bench buffer that drove code bit 0, and the bench's two rows had no figure there; every other row passed. The same fault had stopped the model's DAC step run at ss_cold and ff_cold behind bench buffers with 10 and 20 ps step limits. With the controls driven through 200 ohm (the clock through 100 ohm) with 15 ps edges, the readings still stopped at ss_cold with reltol 1e-3, now at the DAC's code pin, and at ff_cold with a 10 ps limit, while reltol 3e-4 with gear integration ran at all four corners. The bench now uses those, and the DAC step run drives its pins through 200 ohm as well. The clean-clone CI run of 52f473d then passed (``bash .ci/run``, SIGNOFF OPEN, every failing item listed).

