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

3 Calibration path and slicer bench
===================================

3.1 Cal comparator decided by SWAP alone
----------------------------------------

The first cal path run at tt gave 6 of 12 correct decisions with the reading 15 mV above or below the reference: OUTP followed SWAP whatever the inputs. The inputs were right at the comparator (364 and 349 mV in a probe run), but near VDDQ/2 the input pair is weak, and the comparator's kickback moved the two inputs unequally, because the reading passed two transmission gates into a few femtofarads while the reference passed one gate from its 2 pF. cal_swap now takes the reference through an always-on gate of the same size, so both inputs see two equal gates, and holds each comparator input with 20 fF. The same run then gave 12 of 12, and 12 of 12 at 4 mV. Shown by ``signoff sim signoff/segboostdq.toml zq --corner tt`` (schematic) and a probe copy of its cal deck.

3.2 Slicer transient stopped at a 3 ps step
-------------------------------------------

The first slicer deck (20 seeded slicers, their references, seven phase_dly at mid-range code) stopped at 293 ps with ``Timestep too small`` at a switched load node of phase_dly, with a 3 ps and a 5 ps step limit, with trapezoidal and with gear integration. A 2 ps limit ran through at tt, ss_hot and ss_cold, but at ff_cold the transient stopped the same way at 239 ps, and with gear integration at 1.235 ns. With phase_dly at code 0, so that no load switch conducts, a 2 ps limit still stopped at ff_cold (438 ps, at phase_dly's last inner node), while 1.5 ps ran through. The bench now runs phase_dly at code 0, with a 2 ps limit and a 1.5 ps limit at the fast process. A 1 ps limit would cost 59 CPU seconds per simulated nanosecond against 35 at 2 ps. Shown by private copies of the untrimmed deck at tt and ff_cold, and by ``signoff sim signoff/segboostdq.toml slicer --corner ff_cold`` (schematic).

3.3 A ramp search did not fit the CPU budget
--------------------------------------------

A cost run of the 20 slicers at 1 ps took 74 CPU seconds for 1 ns, so a ramp of 1 mV a cycle over 80 mV (20 ns) would have cost about 25 CPU minutes a corner against the budget of 2. The bench instead moves each slicer's input by successive approximation inside one transient: the control script pauses 150 ps after each clock edge, reads every slicer and sets its next input, so each decision halves the interval. Five decisions find the untrimmed trip point to 2 mV and four more check the trimmed one to 0.75 mV, 89 to 116 CPU seconds a corner. Shown by a private cost deck at tt and ``signoff sim signoff/segboostdq.toml slicer --corner tt`` (schematic).

3.4 Operating point of the trimmed slicer deck
----------------------------------------------

The check run at the trimmed codes stopped in its operating point at tt: dynamic gmin, true gmin and source stepping all failed, with singular nodes at the slicers' tail drains, which float while the clock is low. The untrimmed deck had converged by gmin stepping. Both decks now carry ``rshunt=1e12``, 1 Tohm from every node to ground (0.7 pA at most). Raising ``itl1`` or ``gmin`` did not help. At ff_cold the trimmed deck failed again in the same way; without KLU it converged after 2,323 iterations (47 CPU seconds). Node hints for each slicer's SR latch outputs, which are bistable, and for its tail made it converge by gmin stepping with KLU, and both decks carry them at every corner. Shown by ``signoff sim signoff/segboostdq.toml slicer`` at tt and ff_cold and op-only copies of the trimmed deck (schematic).

3.5 Records split in the ngspice log
------------------------------------

In the first slicer run the decision record of one slicer step was missing, because ngspice's progress lines had cut the echoed line in the log (``ord seed=20 step=3``). The bench failed on the missing step as it should. The records now go to a file of their own by echo redirection. Shown by the first untrimmed run at tt.
