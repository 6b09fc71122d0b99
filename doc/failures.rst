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

3 Lane model
============

3.1 One DC deck for every block took minutes
--------------------------------------------

The first DC deck of the characterization held 16 slices, rx_term, eight cm_boost instances and nine vref_dac instances. Its operating point failed dynamic and true gmin stepping and fell back to source stepping, and the deck took 179 CPU seconds at tt. The DC runs are now three small decks a temperature (slices with rx_term, one sinking cm_boost stepped through its codes by `alter`, one vref_dac stepped the same way), and a fourth for the push at full scale, 9 CPU seconds in all. Shown by the deck ``dc_0`` in a scratch folder at tt.

3.2 Keepers of the level-code cm_boost fail gmin stepping
---------------------------------------------------------

Every operating point with today's cm_boost pushing fails gmin stepping, and source stepping then converges. The pass-tree decoder's cross-coupled keepers have two states. The project's run checker treats a failed stepping as fatal, so the model's runner accepts it only when every source stepping that follows completes and the done marker is printed. Shown by ``current_0`` and ``push_0`` of ``tools/model_sets.py`` at tt.

3.3 A qmux started from its operating point spoils the pulse
------------------------------------------------------------

The first pulse run launched one UI of symbol 0 through a qmux on the bench clocks. Its latches resolve at random in the operating point, so MAIN started low and rose 100 ps into the run, and the far pad was still settling from that step when the pulse came: it drifted 6 mV over the pulse window and gave the pulse a DC sum of the wrong sign. A MAIN output that drove both M and L of cm_boost also gave a runt pulse that did not switch the slices. The pulses now come from steps driven by bench buffers, whose operating point is the settled symbol 3, and a separate launch run times the qmux (bench Q0 edge to MAIN, both edges) with each output carrying one predriver and one current-stage input as in the lane. Shown by ``pulse_0`` and ``launch_0`` at tt in a scratch folder.

3.4 The return step started before the first had settled
--------------------------------------------------------

The rising step starts 1.5 ns after the falling one, when the far pad has moved 96 % of its way, so the rising step measured 5.7 % short at the end of its window against 3.9 % for the falling one. Spread over the 64-UI tail, that difference summed over a long alternating pattern to a peak-distortion eye of -178 mV. The falling step's ramped remainder is now taken out of the rising step, and from three UI after the main cursor both steps take their mean, because a linear channel settles both alike. The peak-distortion eyes at tt became -29, -22 and -24 mV. Shown by ``tools/model_sets.py tt`` runs before and after.

3.5 cm_bias enable run stopped on the bench mirror
--------------------------------------------------

With EN low, cm_bias shorts IREF to VSS, and the bench's PMOS mirror then leaves its compliance. When EN rose the run stopped on a time step too small at IREF, with a 10 ps and a 5 ps step limit. The settling run takes an ideal 100 uA with 1 Mohm and 50 fF, as the block benches of the current stage do, and runs cm_bias alone at a 1 ps step (6 CPU seconds against 83 with cm_boost attached). Shown by the run ``bias`` at tt.

3.6 Strobe delays wrapped between 0 and 100 C
---------------------------------------------

The strobe path's delay to each phase_dly input is found modulo one 250 ps strobe period. At tt it was 249.4 ps at 0 C and 5.1 ps at 100 C, the same edge 5.7 ps later, and the model interpolated between the two. In the model bench's first run the sampling instants then moved by about 4 UI between 0 and 100 C, so training at 0 C and exit from idle at 100 C gave 4879 errors in 7776 bits and the ramp 6437. The hot delays are now unwrapped about the cold ones. Shown by ``signoff sim signoff/segboostdq.toml model --corner tt``.

3.7 The last time point written twice
-------------------------------------

The longer pulse run's ``wrdata`` file held its last time point twice, which the waveform reader rejects. The characterization drops rows that repeat the row before them exactly. Shown by ``pulse_0`` at tt.

3.8 The Plant failed in the logic's training at the slow corners
----------------------------------------------------------------

The model bench's training stopped at ss_hot and ss_cold with no result: the Plant took the crosstalk pulse's slope from its cursors half a picosecond either side of the sampling instant, and where those two sets of cursors differed in number the subtraction failed. It now evaluates the pulse at both instants on one set of cursors, and a test sweeps every phase code. Shown by ``training.train`` on the ss_cold model set at 0 C (cocotb log of the scenario).

3.9 A ramp after failed training ran for minutes
------------------------------------------------

With the bench set to run the ramp even when training at 0 C had stopped with cal-fail, the ramp at ss_hot trained the same way and then sat in its refresh windows' time-outs; it was stopped after 735 s of the bench. The bench now stops after a failed training and reports that neither case is judged. Shown by ``signoff sim signoff/segboostdq.toml model --corner ss_hot``.
