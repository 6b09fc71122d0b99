.. ----------------------------------------------------------------------------
.. failures.rst  design failures met, their causes and fixes
.. ----------------------------------------------------------------------------

========
Failures
========

Each entry is a failure met while building the lane: what failed, its cause, the fix, and the run that showed it. Runs named "private" were made in a scratch folder outside the project with the deck and corner given.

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

2 Circuits
==========

2.1 Current stage full scale at ss_cold
---------------------------------------

The cm_step bench at ss_cold gave a full scale of 4.75 mA with 0.245 V across the cell, below the 4.8 mA of the plan. The mirror chain of cm_bias loses a few percent at the slow, cold corner. The VBN diode was cut from 168 to 160 fins, which sets 80 uA in the 32-fin unit by ratio, and the full scale at ss_cold became 4.97 mA. Shown by ``signoff sim signoff/segboostdq.toml cm_step`` at ss_cold and ss_hot.

2.2 Current stage late against the slices
-----------------------------------------

From its own M and L pins, cm_boost takes 36 to 45 ps to the pad at tt, against about 15 ps for a slice from D, so the current part of the signal lagged by 0.3 to 0.5 UI when both hung on the predriver outputs. The two current stages now take their symbols from the qmux outputs, ahead of the predrivers, which adds about 24 ps to the slice path and none to the current path. Shown by the private delay runs of cm_boost and sst_slice at tt.

2.3 phase_dly not monotonic with slicer loads
---------------------------------------------

With three StrongARM clock inputs as its load in place of a 1.45 fF capacitor, phase_dly steps back by 0.90 ps at one code at ff_cold and by 0.02 ps at tt, and its smallest step at ss_hot is 0.09 ps. The switched loads of adjacent bit groups interact more under the heavier, nonlinear load. The row stays as a listed miss until the load groups are regrouped. Shown by ``signoff run`` on the phase_dly bench at all four corners.

2.4 Block design iterations
---------------------------

The leaf cells went through these failures before their first netlists were kept. Each was found in a private run at the corner given.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Cell
     - Failure and cause
     - Fix
   * - ser2
     - Setup of 22 to 30 ps at tt with 2-fin rvt input stages.
     - 3-fin lvt input stages.
   * - ser2
     - Rising and falling output edges differed by 2.6 ps at tt.
     - 4-fin selector pull-ups, 0.5 ps.
   * - cm_bias
     - Unit current 47 % high at tt: replica switches in the diodes dropped 0.2 V and put them in triode.
     - Replica switches removed.
   * - cm_bias
     - With EN low, VBN stayed at 0.69 V, because a 2-fin shunt cannot take the 100 uA reference.
     - 16-fin shunt.
   * - cm_boost
     - 56 to 65 ps from M to the pad with one-hot NOR selects at tt.
     - NMOS pass-tree selects, 36 to 45 ps.
   * - cm_boost
     - Level 2 and level 3 swapped: the upper pass gates took the wrong polarity of L (pad at 0.35 V for symbol 2 at tt).
     - Gates rewired; all four levels and EN low checked by a DC run.
   * - strongarm
     - Only 8 of 16 decisions right at tt: the latch-side NMOS of each output NAND sat at the top of its stack, and its load depended on the held state, which gave a strong hysteresis.
     - That NMOS moved to the grounded end, 16 of 16.
   * - strongarm
     - Offset sigma 9.9 mV over 20 seeds at tt, the latch adding about 6 mV.
     - Pair 10 fins, latch 8 and 6 fins: 8.05 mV.
   * - strobe_rx
     - Gain of -10 dB at tt with the tail devices in triode.
     - 32-fin slvt pairs and a tapped termination.
   * - strobe_rx
     - Third harmonic at -17.7 dB at ff_cold with two poles.
     - Four poles near 7 GHz and more degeneration, -22.1 dB.
   * - strobe_qgen
     - Phase spacing error of 12 ps at ff_cold: the CR arm and the coupling raised the third harmonic, and the arm amplitudes differ as the RC product moves.
     - Smaller coupling, 6.2 ps before trim, the rest left to phase_dly.
   * - phase_dly
     - A series NMOS above each load capacitor only charged it to VDD less a threshold: T3 gave 3.4 ps instead of about 17 ps at tt.
     - Switch moved to the ground side of the capacitor.
   * - phase_dly
     - Code 31 slower than code 32 at tt, because neighbouring loaded nodes interacted.
     - Isolation inverters between load groups.
   * - phase_dly
     - Duty cycle of 84 % at ss_hot with all loads on one polarity.
     - Loads on stages of opposite polarity in pairs.

3 Transmit linearity and the three-branch current stage
=======================================================

3.1 Current-stage sinks switched early
--------------------------------------

The first sizing of the three-branch cm_boost, with each per-bit NOR2 at a fan-out near 5, turned its sinks on 5.4 to 6.1 ps before the slices' pull-downs at tt on the transition from level 1 to level 0, and 3 to 4 ps early on the other falling transitions. The per-bit gates now drive their switches at a fan-out near 8, like a slice's NOR, and the select gates and the third input stage were made weaker. Every branch then moves within 2.4 ps of the slices at tt and 2.9 ps at ff_cold. Shown by a private delay run (predrv, 48 slices and cm_boost from one bench source, pad held at 0.35 V, pad currents compared at 50 % for all twelve transitions).

3.2 Light buses late at the slow corner
---------------------------------------

In the same delay run at ss_hot, the slices switched 3.5 ps later on transitions that move only the l plane than on those that move only the m plane, against 1.8 ps at tt and 0.7 ps at ff_cold, so cm_boost appeared up to 4.6 ps early on those transitions. The dummy capacitors that give the ML, PM and PL buses the MM bus's load are scaled by cscale, which the slices' gate inputs are not. Not fixed: the dummies need to track the gate load (gate-only devices or a load cell), listed in ``signoff/pending`` under the edge spread.

3.3 4:1 slots apart at the TX pad
---------------------------------

The driver bench at tt gave a slot skew of 5.79 ps over 30 edges, slot 3 latest and slot 0 earliest, in the order of the slot inputs down the four-high pull-down stack of qmux's MAIN and POST NAND4. The same skew, spread over the few edges of each transition class, gives an edge spread of 10.26 ps. Not fixed: the output stage needs inputs of equal stack position. Shown by ``signoff sim signoff/segboostdq.toml driver --corner tt``.

3.4 Code steps read in a transient
----------------------------------

A first cm_step that stepped the branch codes through a transient, 100 ps a code, read steps from -55.8 to 30.2 mV: after a carry through all six bits the pad and the switched source nodes had not settled in 70 ps. The bench now solves an operating point for each code. Shown by ``signoff sim signoff/segboostdq.toml cm_step --corner tt``.

3.5 Benches past their time
---------------------------

The driver bench with the whole PRBS7 period ran past sign-off's 20-minute limit at tt, and cm_ripple took 8.4 CPU minutes once the stage held 392 devices. The driver bench now counts a 40-symbol PRBS7 window that holds every transition at least twice and uses KLU (7.4 CPU minutes at tt, still above its 3-minute budget), and cm_ripple starts its traffic after 3 ns of level 0 instead of 20 ns, since the operating point already settles the bias (4.3 CPU minutes, same figures). Shown by ``signoff sim`` of both benches at tt.

3.6 Operating point with a push code
------------------------------------

The level search of ``tools/nominal_codes.py`` at tt stopped on its held-symbol deck for level 2 with C2 = +17 (branch 2 pushing 17 codes, branch 1 sinking 36): gmin stepping, source stepping and the transient operating point all failed, with and without KLU, with singular-matrix warnings at nodes of the disabled post instance. The deck with sink codes converges, and so does cm_ripple with a push of 10 codes on branch 2. Not resolved; the code search now covers sinks only, which holds at tt because every level below 3 lies under the SST driver's own level. Shown by the code script's run ``held_s2_t0_-26_-19_17_0`` at tt.

3.7 Branch full scale at ss_cold
--------------------------------

With its reference through bench_iref, cm_step at ss_cold gave a full scale of 4.59 mA for each branch with 0.245 V across the cell, and 4.79 mA at ss_hot, below the 4.8 mA of the plan (5.20 mA at tt, 5.72 mA at ff_cold). A private DC run of one branch with an exact 100 uA reference had given 4.88 mA at ss_cold with the same 8-fin switches per LSB, so the bench mirror's lower reference and the switch drop (about 60 mV at full scale, against 40 mV with the first stage's 12-fin switches) together take the margin. Not fixed in this run: wider switches or a smaller VBN diode in cm_bias must be checked at all four corners. Shown by ``signoff sim signoff/segboostdq.toml cm_step`` at ss_cold and ss_hot.
