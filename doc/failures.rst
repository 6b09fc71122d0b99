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

The cm_step bench at ss_cold gave a full scale of 4.75 mA with 0.245 V across the cell, below the 4.8 mA of the plan. The mirror chain of cm_bias loses a few percent at the slow, cold corner. The VBN diode was cut from 168 to 160 fins, which sets 80 uA in the 32-fin unit by ratio, and the full scale at ss_cold became 4.97 mA. Shown by ``signoff sim signoff/segboostdq.toml cm_step --corner ss_cold``.

2.2 Current stage late against the slices
-----------------------------------------

From its own M and L pins, cm_boost takes 36 to 45 ps to the pad at tt, against about 15 ps for a slice from D, so the current part of the signal lagged by 0.3 to 0.5 UI when both hung on the predriver outputs. The two current stages now take their symbols from the qmux outputs, ahead of the predrivers, which adds about 24 ps to the slice path and none to the current path. Shown by the private delay runs of cm_boost and sst_slice at tt.

2.3 phase_dly not monotonic with slicer loads
---------------------------------------------

With three StrongARM clock inputs as its load in place of a 1.45 fF capacitor, phase_dly steps back by 0.90 ps at one code at ff_cold and by 0.02 ps at tt, and its smallest step at ss_hot is 0.09 ps. The switched loads of adjacent bit groups interact more under the heavier, nonlinear load. The row stood as a listed miss until the 7-bit cell of section 3 replaced this one. Shown by ``signoff run`` on the phase_dly bench at all four corners.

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

3 Receive clock
===============

3.1 Switched-capacitor phase_dly under its slicers
--------------------------------------------------

The 6-bit phase_dly of section 2.3 drove the three slicer clock pins, about 60 fins, from a 3P/2N inverter. Its clock edge was 36 ps (10-90 %) at tt and 52 ps at ss_hot in the lane, which set a slicer aperture of 7.4 to 8.9 ps at ss_hot against the plan's 5 ps, and the same load made it step back at a major code transition. A buffer per phase (5P/4N, then 15P/12N lvt) gave steps of +0.65 to 2.40 ps and 85.1 ps of range at ff_cold, too little range for a 7-bit code. The cell was redesigned (section 3.2 to 3.5). Shown by ``signoff run`` on the phase_dly bench and the lane at tt and ss_hot, schematic.

3.2 Merged switched capacitors are not binary
---------------------------------------------

A 7-bit draft with NMOS-switched capacitors spread over eight nodes stepped by 6.93 ps from code 63 to 64 at ff_cold, against 0.9 ps on average. Every switched cell has its own floating bottom-plate net, and the wire load of that net and the switch junctions are fixed per cell rather than per unit, so the off-state load of a merged cell is not that of its units in parallel. Cells of one unit each gave a step of 0.72 ps there. Shown by a private sweep of that draft under three slicers at ff_cold.

3.3 Step spread of capacitor loads over corners
-----------------------------------------------

With one-unit switched cells the average step was 0.88 ps at ff_cold for 112 ps of range and 2.3 ps at ss_hot, a ratio of 2.6, because the capacitors follow cscale (0.85 to 1.15) on top of the transistors' spread. That leaves no room for 100 ps at ff_cold within 2.5 ps a step at ss_hot. PMOS varactors with their channel on the code line, whose capacitance does not follow cscale, gave a ratio of 1.3. Shown by private sweeps of both drafts at ff_cold and ss_hot.

3.4 Varactor weight depends on edge polarity
--------------------------------------------

With each unit on one node, a unit on a node that rises with the output edge added 1.03 ps at ff_cold and one on a falling node 0.45 to 0.7 ps, since the PMOS varactor holds its channel through the low half of the swing. Steps at codes 8k ran down to 0.36 ps. Each unit is now split into two halves on a rising and a falling node of one pair, and steps over all codes lie within 0.76 to 1.04 ps at ff_cold. Shown by a private full sweep at ff_cold and the phase_dly bench.

3.5 Varactors tied at zero drain-source voltage
-----------------------------------------------

With drain and source on the same code net, the strobe bench at tt stopped at 112 ps with a time step too small at the code line of phase 3, and the phase_dly bench did so at a 2 ps step limit. A 1 ohm strap between drain and code line lets both run. The benches keep a 1 ps step limit, since the phase_dly bench still stopped at its first clock fall with 2 ps. Shown by the strobe bench at tt and the phase_dly bench at ff_cold, schematic.

3.6 Strobe bench settling
-------------------------

The strobe bench drove the strobe differentially from the operating point, so the RC arms of strobe_qgen started from the saturated level of strobe_rx, and their AC-coupled limiters (400 kohm and 5 fF) settled over several nanoseconds: phases 1 and 3 gave no edge at all before 1.2 ns, and the bench waited 3.5 ns in each of its five runs, about 14 CPU minutes a corner. Both strobe lines now start low and toggle from 100 and 225 ps, so the operating point sees no differential input, and the phase offsets settle within 0.3 ps of their final value by 2 ns. The bench trims in three segments of one transient. Shown by a private run of the strobe bench at tt with edges timed every period.

3.7 Strobe bench operating point at ff_cold
-------------------------------------------

With both strobe lines low at the start, the operating point of the strobe bench failed at ff_cold (time step too small at the initial time point, trouble in the bench driver), since every limiter of strobe_qgen then sits at its trip point. A 1 Gohm shunt on every node, as in the lane deck, lets it converge; it draws under 1 nA. Shown by the strobe bench at ff_cold, schematic.
