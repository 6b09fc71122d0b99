.. ----------------------------------------------------------------------------
.. datasheet.rst  segboostdq PAM4 DQ lane datasheet
.. ----------------------------------------------------------------------------

=====================================
segboostdq PAM4 DQ lane on ASAP7
=====================================

1 Description
=============

segboostdq is one DQ bit of a GDDR6X-style DRAM controller PHY on ASAP7 at 0.7 V, pre-layout. It sends PAM4 at 16 GBd (32 Gb/s) through a lossy, coupled single-ended channel and receives it back through a POD termination. The write driver is a 63-slice SST driver with a 2-tap FFE (main and one post-cursor). An auxiliary push-pull current stage at the pad extends the swing beyond what the SST driver can reach into the POD load, and its current is trimmed for each PAM4 level. A second, sink-only current stage on the post buses de-emphasizes the current part of the signal like the SST part. The read side terminates the pad with a calibrated 50 ohm to VDDQ, slices it with twelve StrongARM comparators against trimmed references, and clocks them from a forwarded 4 GHz strobe that is split into four phases with a trimmed delay each.

The current-stage technique follows the paper "A High-Speed PAM2 and PAM4 Voltage-Mode Transmitter With Auxiliary Push-Pull Current-Mode Swing Enhancement", which adds a push-pull current stage at the pad of a voltage-mode driver.

The lane in the testbench is a loopback: the transmitter drives the channel model and the receiver terminates it. Two neighbouring lines carry PRBS at the victim's swing.

2 Operating conditions
======================

Every row holds at the four corners in the table below unless a row names one corner. VDD (core, clocks, slicers) and VDDQ (driver, current stage, termination, references) are separate nets at the corner's voltage. Resistors and capacitors are ideal and scaled by rscale and cscale. Every local net of a leaf cell carries 0.15 fF times cscale of wire load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD, VDDQ
     - Temperature
     - rscale, cscale
   * - tt
     - TT
     - 0.700 V
     - 25 C
     - 1.00
   * - ss_hot
     - SS
     - 0.665 V
     - 100 C
     - 1.15
   * - ss_cold
     - SS
     - 0.665 V
     - 0 C
     - 1.15
   * - ff_cold
     - FF
     - 0.735 V
     - 0 C
     - 0.85

3 Results
=========

Every figure in this section comes from the CI run of this release (``bash .ci/run``, which runs ``signoff run signoff/segboostdq.toml`` at the four corners) on the schematic: the leaf cells' xschem netlists with estimated wire loads, no layout. Figures marked model come from the Python lane model. At each corner the lane, driver and model benches run their own block characterization, build the model from it, and train the byte controller on that model, so every code below is the controller's.

3.1 Lane
--------

The table below gives the transistor lane at each corner. Each transient counts 127 PRBS7 symbols (254 bits) after 24 symbols of lead-in, with both neighbours carrying PRBS7 at the victim's swing, rotated by 42 and 85 symbols and launched in step with the victim at the TX pads (section 3.4). A run of this length proves no low error rate, and ngspice adds no device noise in transient.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Bit errors of 254
     - 0
     - 0
     - 0
     - 0
   * - Eye heights 0, 1, 2 (mV)
     - 49.57, 51.55, 48.08
     - 51.12, 49.12, 47.73
     - 52.74, 52.12, 50.01
     - 38.14, 38.27, 34.93
   * - Eye widths 0, 1, 2 (UI)
     - 0.469, 0.500, 0.406
     - 0.406, 0.453, 0.375
     - 0.422, 0.469, 0.391
     - 0.391, 0.484, 0.328
   * - Model's middle eye against the lane's (model)
     - 3.9 %
     - 1.8 %
     - 5.3 %
     - 6.6 %
   * - Energy per bit, clock buffers included, strobe from 50 ohm sources between VDDQ and 0.35 V
     - 0.312 pJ/bit
     - 0.263 pJ/bit
     - 0.261 pJ/bit
     - 0.379 pJ/bit
   * - Trained counts pu, pd (post 12)
     - 47, 46
     - 59, 57
     - 56, 55
     - 38, 38
   * - Trained level codes C0, C1, C2
     - -28, -19, -11
     - -28, -19, -10
     - -29, -20, -12
     - -26, -18, -8
   * - Trained phase codes
     - 67, 68, 67, 65
     - 55, 55, 56, 49
     - 72, 71, 72, 66
     - 50, 55, 51, 56

Energy per bit is the energy that the IP's VDD and VDDQ draw over the 127 counted symbols, divided by their 254 bits, with the forwarded strobe driven from 50 ohm sources between VDDQ and 0.35 V. strobe_rx's termination draws in proportion to that swing, so a strobe of larger swing costs more; the neighbours' terminations are on their own supply and are not counted. Energy per bit at tt is 0.029 pJ/bit (0.93 mW) above the 0.2825 pJ/bit of the CI run of d5c17e2. About half of that is the twelve references' ladders, which draw about 55 uA each at code 128 since their resistance was cut tenfold (section 4); the rest was not traced. The smallest eye is 0.328 UI wide (eye 2 at ff_cold), so every eye meets the specification's 0.25 UI and the project's own row eye_width_margin of 0.30 UI at every corner. Against the CI run of 6b7c910, whose neighbours left at fixed bench times, the trained codes are the same, the smallest eye at tt rose from 33.82 to 47.58 mV and at ff_cold fell from 36.82 to 34.45 mV, and the transient took 8 to 12 % more time points (section 3.4). Two releases before, the narrowest eye was 0.250 UI at tt, because qmux merged its four slots in NAND4 pull-down stacks. qmux now gives each slot one pulse and places four equal two-high clocked inverters on one node for MAIN and for POST, so every slot has the same path (section 4). The lane's operating point is found in three steps on the deck with every slice separate: the receive half alone under KLU, the transmit half alone under the default solver, and then the whole lane under KLU from their merged node voltages in 9 or 10 iterations. The transient then runs with the merged slices under KLU from that point (Failures, section 29). The far-pad eyes at tt and ss_hot are plotted below from the lane runs of ``make margin-scan`` on 5a45faa (the code of the CI run) with the same trained codes (schematic), drawn by ``tools/plot_eye.py``.

.. image:: eye_tt.png
   :alt: Far-pad eye at tt over 127 symbols

.. image:: eye_ss_hot.png
   :alt: Far-pad eye at ss_hot over 127 symbols

The training trace below is the controller's run on the committed tt model set (``make training-plot``, model).

.. image:: training_trace.png
   :alt: Codes against training step at tt

3.2 Driver
----------

The table below gives the driver bench at each corner, with the trained codes: the DC decks hold each symbol with TAPEN low and the far end on rx_term, and the transient runs 40 counted PRBS7 symbols from the ser2 stages into the channel.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Outer swing, post tap at zero
     - 421.6 mVpp
     - 400.4 mVpp
     - 399.4 mVpp
     - 441.1 mVpp
   * - Level ratio
     - 0.991
     - 0.970
     - 0.989
     - 0.990
   * - Output impedance, four levels
     - 48.4 to 52.4 ohm
     - 47.3 to 52.8 ohm
     - 48.0 to 52.7 ohm
     - 48.4 to 51.6 ohm
   * - Edge spread over 12 transition classes (30 edges)
     - 4.99 ps
     - 10.51 ps
     - 7.91 ps
     - 9.73 ps
   * - Slot skew of the 4:1 stage
     - 2.61 ps
     - 5.01 ps
     - 4.58 ps
     - 2.71 ps
   * - Settled-level error after a linear fit (36 symbols)
     - 2.78 mV
     - 5.75 mV
     - 2.97 mV
     - 3.85 mV

The swing, level ratio and impedance rows are met at every corner. The edge spread and the slot skew are not met at any corner, and the settled-level error not at ss_hot and ff_cold; they stand in the pending list. Against the CI run of d5c17e2, this release's training left C2 at -10 instead of -11 at ss_hot, which moved the level ratio there from 0.986 to 0.970, and count_pd at 46 and C0 and C2 at -28 and -11 at tt, where the level error fell from 3.01 to 2.78 mV; at ss_hot it rose from 5.42 to 5.75 mV. The slot-pulse qmux brought the slot skew from 6.10 to 8.73 ps down to 2.60 to 5.04 ps and the edge spread from 10.59 to 15.56 ps down to 4.71 to 10.48 ps. At qmux's own buses the four slots lie within 0.74 to 1.19 ps at every corner, so what is left of the slot skew is the pad's rise and fall split taken through each slot's own mix of edges, and what is left of the edge spread is level-dependent timing at the pad (Failures, section 25). The settled-level error rose from 2.71 to 3.01 mV at tt, from 3.93 to 5.42 mV at ss_hot and from 2.93 to 3.85 mV at ff_cold with the new cell, and the cause was not traced. MAIN and POST now switch 1.2 to 2.8 ps apart where they switched within 0.3 ps before, which is the first suspect.

3.3 Every row at every corner
-----------------------------

.. include:: results.rst

The current stage's full scale misses 4.8 mA at the slow corners (4.79 mA at ss_hot, 4.59 mA at ss_cold), because its sink switches of 8 fins a LSB drop about 60 mV at full scale; it is listed. One branch's output resistance at full scale is 239 to 348 ohm, lower than the plan's 0.7 kohm, so the pull-down ZQ offset must be taken from these figures. phase_dly meets its rows at every corner. Its range is 123.0 ps at ff_cold against 100 ps, its largest step 1.35 ps at ss_hot against 2.5 ps, its smallest step 0.73 ps, and the clock edge at the slicer pins is 11.7 ps at ss_hot against 15 ps (the 6-bit cell gave 52 ps in the lane). The slicer aperture was not measured. The delay itself is long, 112 to 192 ps at code 0 and 174 to 273 ps at code 64, and at code 64 it moves by 25.3 ps from ss_cold to ss_hot, about 22 codes that phase tracking in refresh windows must follow, against the 11 ps of drift that the plan's 100 ps of range assumes. The code lines carry the varactors' channel charge on every clock edge, so they must be driven by stiff static outputs (the lane ties them to the supplies). A code change couples into the delay nodes and can disturb edges in flight, so a phase code should change only while that phase's decisions are not counted. The phase_dly bench gives each of its 128 codes one slot sized from the corner's own delays, 35.8 ns of transient at tt and 43.5 ns at ss_hot at a 1 ps step limit.

strobe_rx is band-limited at 1.6 to 2.8 GHz instead of the plan's 6 GHz. That keeps its third harmonic below -22 dB, but leaves 51 mV of differential output at ss_hot.

The channel model gives 7.000 dB of insertion loss and -30.000 dB of far-end crosstalk from each neighbour at 8 GHz, and its transient pulse differs from the FFT of its S21 by 0.20 % of the peak. Its description is in ``doc/channel.rst``.


3.4 Lane margins
----------------

In the byte the neighbours leave through drivers identical to the victim's, so they cross their TX ends in step with the victim's TX pad, within the lanes' skew. The lane bench therefore launches each neighbour symbol n so that it crosses its line's TX end when victim symbol n crosses the victim's TX pad. The victim's delay from its bench Q edge to the TX pad comes from the launch run of the model set that the bench builds at its own corner (printed as neighbour_tx_delay_ps, 103.5 ps at tt, 132.4 ps at ss_hot, 123.2 ps at ss_cold and 86.6 ps at ff_cold), and the neighbour's source edge reaches its TX end 5.2 ps after its middle, the RC of its 50 ohm source against the line and the 200 fF pad. In the lane runs of the crosstalk change with waveforms kept, the victim's TX pad crossed 96.2 ps after its Q edge at tt and 80.0 ps at ff_cold (16 full-swing edges each), so the neighbours reach the pads about 7 ps (0.11 UI) after the victim, because the launch run loads its TX pad with a resistor rather than the channel. Before this release each neighbour left at fixed bench times, and victim symbol n met neighbour symbol n - 8, so the neighbours carried the victim's pattern rotated by 34 and 77 symbols rather than the 42 and 85 of the model's crosstalk figures; both now hold 42 and 85.

The figure below gives the model's smallest far-pad eye against the neighbours' phase over one UI at every corner, from the committed model sets of 6b7c910 with the codes that the controller trains on each set, which match the trained counts and level codes of the CI run (``make crosstalk-plot``, model, 65 phases of 127 symbols each). The lane bench's phase is the dot at zero. The table below gives the smallest eye at the bench's phase and the worst over one UI, which is the stated crosstalk margin of this release. At ff_cold the worst phase leaves 0.71 mV above the 16 mV of the eye-height row. The eye rows stay on the bench's phase. The Plant, on which the controller trains, and the model bench's eye and FEXT figures still place the neighbours at the victim's bench Q edge.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Smallest eye (model)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - At the lane bench's phase
     - 47.86 mV
     - 48.43 mV
     - 49.37 mV
     - 31.44 mV
   * - Worst over one UI
     - 27.02 mV
     - 22.98 mV
     - 23.77 mV
     - 16.71 mV
   * - Neighbour phase of the worst
     - +0.406 UI
     - +0.469 UI
     - +0.469 UI
     - +0.328 UI

.. image:: crosstalk_phase.png
   :alt: Model's smallest eye against neighbour phase at the four corners

The bathtub below is the model's error-rate estimate against sampling phase and against reference offset at the slow corners, on the lane's pattern with its neighbours and the codes trained on the committed model sets of 6b7c910 (``make bathtub``, model, 127 symbols, 129 phase and 161 reference offsets). Its voltage noise and jitter are those derived from the sets' noise runs (1.67 mV and 3.93 ps rms at ss_hot, 1.29 mV and 2.54 ps at ss_cold, section 10.3). Each slicer's threshold is its reference less the offset that the model draws for it, which is what training trimmed against. At the trained point the estimate is 1e-5.9 at ss_hot and 1e-7.5 at ss_cold, both set by eye 0, and the best sampling phase gives 1e-6.2 (1 ps later) and 1e-10.6 (1.5 ps later), so no phase reaches 1e-12 at either corner. Eye 0's references sit low: moved 7.5 and 8 mV up they would give 1e-8.2 and 1e-11.3 (Failures, section 27.2). The low estimates stand in ``signoff/pending`` under plant_noise_assumed.

.. image:: bathtub.png
   :alt: Model error-rate estimate against sampling phase and reference at ss_hot and ss_cold

``make margin-scan CORNER=C`` runs the lane with its waveforms kept and moves a software slicer on the far pad around the trained instants and references, counting symbol errors against the 127 symbols sent (``tools/margin_scan.py``). The software slicer samples at each slicer clock's rising crossing of VDD/2 and leaves out the strongarm's aperture, so its spans lie after that crossing by about the strongarm's integration time, which was not checked. In the lane runs of ``make margin-scan`` on 5a45faa, the code of the CI run, whose lane figures came out the same as CI's, the software slicer made no error in 127 symbols at the trained point at tt and at ss_hot, as the slicers did (0 of 254 bits, 146 and 143 edges timed). With all four phases moved together, its error-free span was 22.5 ps (21.7 phase codes) at tt, from 4.5 ps before to 18.0 ps after the trained instants, and 9.0 ps (7.1 codes) at ss_hot, from 1.5 ps before to 7.5 ps after. With each eye's four references moved together, the spans were 39.5, 47.5 and 41.0 mV for eyes 0, 1 and 2 at tt (19 to 23 DAC codes) and 26.5, 29.0 and 36.0 mV at ss_hot (14 to 19 codes). At ss_hot phase 1 keeps only 1.5 ps before its trained instant, and slicer 3 (phase 1, eye 0) only 2 mV below its reference against 49 mV above it (schematic, 161 phase and 241 reference points).

.. image:: margin_scan_tt.png
   :alt: Symbol errors of a software slicer around the trained point at tt

.. image:: margin_scan_ss_hot.png
   :alt: Symbol errors of a software slicer around the trained point at ss_hot

The trained references carry the model's slicer offsets onto the transistor lane. Training trims each reference against the offset that the model set draws for its slicer (6.7 mV rms over the twelve), and the lane runs those codes on transistor slicers that carry no offset, because ASAP7 has no mismatch models and the lane deck adds none. Each reference in the lane therefore sits off its eye's middle by its slicer's drawn offset, -16.5 mV for slicer 3 at ss_hot (Failures, section 27.1). The lane bench does not yet give its slicers the offsets that the model drew, and this stands in ``signoff/pending`` under lane_slicer_offsets.

3.5 Driver at doubled wire loads
--------------------------------

Nothing analog is drawn on ASAP7, so the layout step of the driver, its current stage and the pad is a run with every local wire load of predrv, sst_slice, cm_sel, cm_bit and cm_bias, and of the nets that cm_boost loads itself, doubled to 0.30 fF times cscale (``make wireload``, which builds the doubled netlists in a folder of their own and leaves CI's netlists unchanged). The driver, cm_step and cm_ripple benches run at the four corners and the lane at tt and ss_hot, each on its own block runs of the doubled netlists and with codes trained on the model built from them. The report Driver margins at doubled wire loads (``doc/wireload.rst``, written by ``tools/wireload.py``) gives every driver margin at nominal and doubled loads, per corner, from the wireload run of f73ff97 against the CI run of 6b7c910 (schematic). The run took 77.0 CPU minutes and 36.3 minutes wall on three cores, and binds nothing.

The DC figures do not move. Swing, level ratio, output impedance, the current stage's step and full scale and the trained ZQ and level codes are the same at all four corners to the last printed digit, because the added loads are capacitors. The timing margins move. The three that moved most, as a share of their limit, are the driver's edge spread at ss_cold (7.91 to 11.79 ps against 3 ps, 129 % of the limit), its slot skew at tt (2.60 to 3.63 ps against 2 ps, 52 %) and the model's agreement with the lane at tt (2.3 to 11.1 % against 20 %, 44 %, cause not traced). Edge spread grows by 0.75 to 3.88 ps and slot skew by 0.82 to 1.03 ps, and both rows, already missed at nominal loads, stay missed. The level error rises by 0.11 to 0.88 mV and misses its 3 mV at ss_cold as well (3.21 mV), so that margin is negative at all four corners. The lane still makes no error in 254 bits at tt and ss_hot, and its smallest eye falls from 33.82 to 28.48 mV at tt and from 47.89 to 41.63 mV at ss_hot, its narrowest from 0.391 to 0.359 UI and from 0.406 to 0.375 UI, all within their rows (neighbours at the former bench times).

The cause is the predriver load, not the edge rate at the pad. The pad gains about 10 fF against its 200 fF, and restoring the pad nets alone to their nominal loads changed the edge spread at tt by 0.03 ps. The transmit path reaches the pad 3.7 to 9.6 ps later, which training takes up by moving the phase codes six to eight codes later. About 0.9 ps of the added edge spread comes from the bus load dummies of tx_driver, which are sized for a slice input with 0.15 fF of wire load, so the main m bus with 32 slices gains more than the lighter buses and the m plane arrives after the l plane. The current stage's switch delay grows by 1.7 to 4.3 ps (cm_ripple's stage delay), less than the slice path, and accounts for about 0.4 ps of the spread at tt and none at ss_hot. The rest comes from the slower inner nets of the slices and predrivers, which widen the level-dependent timing of transitions out of level 2 (Failures, section 28). In a drawn layout the predriver and the slices' gate nets need attention first, and the bus dummies must be sized for the drawn wire load.

4 Blocks
========

Each leaf cell is an xschem schematic in ``cells/`` with its symbol, netlisted by ``tools/netlist.py``, which adds the wire load. A regular array is a unit cell placed with its weight. The levels above are hand-written SPICE: ``spice/cm_boost.sp`` (cm_sel and 18 cm_bit), ``spice/zq_replica.sp`` (six zq_leg), ``spice/tx_driver.sp`` (slices, both current stages, bias), ``spice/tx_lane.sp`` (clock buffers, 2:1 and 4:1 stages, predrivers, driver) and ``spice/rx_lane.sp`` (termination, strobe path, references, slicers). The table below lists the cells as built, with their device counts and where they depart from the plan's first sizing targets.

.. list-table::
   :header-rows: 1
   :widths: 13 33 10 44

   * - Cell
     - Ports
     - Devices
     - Function, and changes from the plan
   * - clkbuf
     - VDD VSS A Y
     - 4
     - Two inverters (3P/2N, 12P/8N) for CK2P, CK2N and Q0..Q3.
   * - ser2
     - VDD VSS CK CKB DA DB Y
     - 40
     - C2MOS latches with clocked keepers and a clocked-inverter selector. The DB re-latch is transparent while CK is high and closes on its fall, because the input latches are open while CK is low.
   * - qmux
     - VDD VSS Q0 Q1 Q2 Q3 TAPEN D0 D1 D2 D3 MAIN POST
     - 110
     - Four transmission-gate latches (stream q open while Q(q+2) is high), a TAPEN select per slot, and a pulse per slot from a NAND2 of Q(q) and Q(q-1) and an inverter. MAIN and POST each have four equal clocked inverters on one node, the slot's pulse device at the node and its data device at the rail, and an output inverter, so every slot has the same path.
   * - predrv
     - VDD VSS A Y
     - 8
     - Four tapered lvt inverters. The lighter buses carry dummy capacitors to match the main m bus's 32 slice inputs.
   * - sst_slice
     - VDDQ VSS D ENPU ENPD PAD
     - 12 + 2 R
     - NAND and NOR gated pull-up (pmos_rvt 16 fins) and pull-down (nmos_rvt 12 fins), each with 1800 ohm. 12 devices against the plan's 8 to 10, the smallest static form with active-high enables.
   * - cm_sel
     - VDD VDDQ VSS M L EN B0_6 B1_6 B2_6 SELB0..SELB2 PX0..PX2 PAD
     - 77
     - Input chains, branch selects and the push switch of each branch of cm_boost, described in section 4.1. Both cm_boost instances take their symbols from the qmux outputs beside the predrivers.
   * - cm_bit
     - VDD VDDQ VSS VBN VBP SELB B PX PAD
     - 10
     - One code bit of a cm_boost branch, placed with its weight (1 to 32): bit inverter, sink NOR2, sink switch and source, push code switch and source. cm_boost (``spice/cm_boost.sp``) is cm_sel and six cm_bit a branch, 257 devices.
   * - cm_bias
     - VDD VSS IREF EN VBN VBP
     - 10 + 2 C
     - Mirror chain from the 100 uA reference, VBN and VBP each decoupled by 5 pF.
   * - rx_term
     - VDDQ VSS N0..N5 PAD
     - 18 + 6 R
     - Binary legs of the slice's pull-up, leg k of 2^k units.
   * - vref_dac
     - VDDQ VSS B0..B7 VREF
     - 32
     - R-2R of 4.05 kohm units from VSS to VDDQ with a 3R resistor to VDDQ, which places code 0 at VDDQ/4, and 30 fF on VREF. Each leg's switch is an inverter of 80 pmos_lvt and 60 nmos_lvt fins (about 100 ohm, 1.2 % of the leg, as the ladder's resistors allow for) behind a 4P/3N input inverter, which keeps the code from being inverted. The output resistance of about 3 kohm settles VREF within a quarter code of a 64-code step in 0.39 to 0.72 ns over the corners (time constant 0.07 to 0.13 ns, section 10.1), inside the 2 ns that the controller leaves between a code change and the cal decision that reads it (section 7.1). About 55 uA from VDDQ at code 128 at tt. 32 devices against the plan's 40.
   * - strongarm
     - VDD VSS CK INP INN OUTP OUTN
     - 19
     - NMOS input pair of 10 lvt fins, NAND SR latch.
   * - strobe_rx
     - VDD VSS WCKT WCKC OUTP OUTN
     - 9 + 15 R + 8 C
     - POD termination split 25 + 25 ohm with the gate on the tap, two degenerated stages, four poles near 7 GHz. The -3 dB bandwidth is 1.6 to 2.8 GHz against the plan's 6 GHz. The third harmonic at 4 GHz stays below -22 dB at every corner run, and the differential output at 4 GHz is 51 mV at ss_hot.
   * - strobe_qgen
     - VDD VSS INP INN P0 P1 P2 P3
     - 32 + 8 R + 8 C
     - RC and CR arms (4 kohm, 10 fF) on each input, AC-coupled into self-biased four-inverter limiters.
   * - phase_dly
     - VDD VSS A T0..T6 Y
     - 70 + 46 R
     - Input inverter, eight 5P/4N lvt inverters loaded by PMOS slvt varactors with their channel on the code lines, and a 3P/2N, 7P/5N, 15P/12N lvt buffer for the three slicer clock pins. A unit is 5 fins on each node of a pair (one rising, one falling node); bits 2 to 6 put 2^(k-2) units on each of the four pairs, bit 1 one unit on pairs 0 and 3, bit 0 one unit on pair 2, so each code step adds one unit in net. Each varactor's drain is strapped to its code line by 1 ohm (Failures, section 3.5).
   * - zq_leg
     - VDDQ VSS EN U D ZQ ZQPD
     - 13 + 3 R
     - One leg of zq_replica (``spice/zq_replica.sp``, 78 devices and 18 R), placed with its weight 2^k in quarter slices. The replica is a binary 1:4 copy of the slices: two pull-up copies under U (count_pu), one to ZQ against RZQ and one to ZQPD, and pull-down legs under D (count_pd) on ZQPD. Separate U and D ports and a second node replace the plan's PDMODE (section 7).
   * - cal_swap
     - VDD VSS SEL PDSEL SWAP PAD ZQ ZQPD VREF INP INN
     - 34 + 2 C
     - Select decode and LVT transmission gates of 8 fins a device; PDSEL picks ZQPD over ZQ, which the plan's single SEL could not.

4.1 Current stage
-----------------

cm_boost is three branches switched by the thermometer of the symbol s = 2m + l: branch 2 conducts for s <= 2, branch 1 for s <= 1 and branch 0 for s = 0, so the current at level s is the sum of the branches from s up and level 3 carries none. Each branch holds a static signed code (sign on bit 6, a push when set, and six binary bits of 80 uA), so no code bit toggles in traffic and at most two branch selects move on any transition. The controller keeps the four level codes C0 to C3 and puts B2 = C2, B1 = C1 - C2 and B0 = C0 - C1 on the ports. On the post instance, which sinks only, a branch code that would push is held at zero.

Every bit has a sink, an nmos_slvt source of 32 fins at VBN under an 8-fin switch, with the fins scaled by the bit weight. Each branch has one push switch of 252 pmos_slvt fins, and under it every bit has a pmos_slvt source of 16 fins at VBP behind a static code switch of 8 fins, both scaled by the bit weight. The sources sit at constant gate bias and only the switches move. M and L each pass three inverters that repeat the first stages of predrv, so each qmux output sees two equal 5-fin inputs. The sink select of each branch is one gate from the third stage (OAI21, NAND2, NAND3, each with the branch's static sink enable) and the push select one gate from the second. A NOR2 per bit of the sink select and the inverted code bit drives each sink switch, so only set bits load the pad, and a NAND3 per branch of the push select, EN and the sign drives the push switch. Every branch therefore has the same depth from M and L to the pad. The push path is one stage shorter than the sink path, because a push switch turns on with its gate low while a sink switch turns on with its gate high. Its timing against the slices has not been measured, and the nominal codes use sinks only.

The table below gives the stage's figures at tt (schematic). The delay figures come from a private run in which one bench source drives a predriver with 48 slices and cm_boost, all branch codes at -20, with the pad held at 0.35 V, and compare the 50 % points of the pad currents for all twelve transitions.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - tt
   * - Largest step of one code at level 0 (63 steps of branch 0, 8 carry steps each of branches 1 and 2)
     - 2.17 mV
   * - Full scale of each branch with 0.245 V across the cell
     - 5.20 mA
   * - Output resistance of one branch at full scale
     - 292 ohm
   * - VBN and VBP ripple under PRBS, branch codes -18, -20, +10 (7 windows)
     - 0.91 mV, 0.12 mV
   * - Branch current against slice current at 50 %, twelve transitions
     - -2.0 to +2.4 ps (ff_cold -0.5 to +2.9 ps, ss_hot -4.6 to +1.8 ps)

At ss_hot the slices' l-plane transitions lag their m-plane transitions by 3.5 ps, because the dummy capacitors of the lighter buses scale with cscale while the slice gates do not, and the current stage, whose M and L inputs are loaded alike, reads up to 4.6 ps early against them. The driver bench measures the whole transmit path at the TX pad (section 6). An edge is timed where the pad crosses the midpoint of its values at the centres of the two UIs it joins, the edge spread is the largest minus the smallest mean over the twelve transition classes, the slot skew the same over the four 4:1 slots, and the level error the largest mean residual over the pairs of present and previous symbol after a linear fit of the pad at mid-UI on the present and four past symbols. With the trained codes at tt it gives an edge spread of 10.04 ps over 30 edges in 12 classes, a slot skew of 5.80 ps and a level error of 3.46 mV over 36 symbols, against budgets of 3 ps, 2 ps and 3 mV (section 3.2). The slot skew follows the stack position of each slot's input in qmux's NAND4 output stage and dominates the edge spread, since each class holds only two or three edges. Both are listed in ``signoff/pending``.

With the three-branch stage and trained codes, the lane's far-pad eyes at tt are 29.45, 38.65 and 31.46 mV, against 9.09, 12.16 and 23.95 mV with the first current stage and its nominal codes (section 3.1).

5 Codes and training
====================

Every code of the lane comes from the byte controller's training on the lane model of the corner (section 9.3). The lane, driver and model benches each run the block characterization of section 10.1 at their corner, build a model set from it, run ``dq_byte_ctrl`` in Verilator under cocotb on that model (``segboostdq/training.py``), and take lane 0's codes from its registers. Benches share no results, so each bench trains on its own. They share one build of the simulator, ``build/rtl_sim`` from ``make rtl-sim``, which a run takes only while the SHA-256 stamp in it matches the present RTL and testbench, and a run builds its own otherwise, so a patched copy of the RTL never runs on an older build. The lane and driver benches train at the corner's temperature only, so their block runs are made at that temperature alone, and their model sets hold that one temperature and refuse any other. Training that stops after the post levels (``bench_codes`` with steps ``transmit``) needs the transmit part of the model only: the slices, the termination, the current stage, the DAC and the bias settling. A training that stops early (cal-fail) leaves its codes in the registers, and the bench runs with those, so that its figures show what the stopped training gives. The table below lists the codes and the training step that sets each.

.. list-table::
   :header-rows: 1
   :widths: 20 18 62

   * - Code
     - Width
     - Set by
   * - count_pu, count_pd
     - 6, 6
     - ZQ with TAPEN low: the pull-up count against RZQ on the replica's ZQ node, then the pull-down count against the calibrated pull-up on its ZQPD node, each reading swap-averaged.
   * - post_count
     - 4
     - Register, 12 of 47 slices (25 %), split 8 and 4 between the planes.
   * - term_count
     - 6
     - The pull-up count, as the replica and the termination share it.
   * - cm_c
     - 4 x 7
     - Levels with TAPEN low and the post stage off: the held levels are read with the cal comparator and the codes stepped until the outer swing meets its target and the three steps are equal. The stage takes the branch codes B2 = C2, B1 = C1 - C2, B0 = C0 - C1 (``segboostdq/codes.py`` and the register block form them alike).
   * - cm_p
     - 4 x 7
     - w (abs(C0) - abs(C(s-1))) with w the post share; a post branch code that would push is held at zero.
   * - vref
     - 12 x 8
     - Middle references from held levels with TAPEN high and the post stage on; all references centred on PRBS after the phases.
   * - phase
     - 4 x 7
     - Symbol offset nearest mid-range on the middle slicers, phase centring on the middle slicer, then again on all three slicers of each phase.

The codes that each corner's training found are given with the lane's figures in section 3.

6 Verification
==============

The configuration ``signoff/segboostdq.toml`` (kind models, kit asap7) holds the locked rows of ``signoff/segboostdq.limits.toml`` and the project's own rows for the block benches. ``signoff run`` runs every bench that a row names at every corner. The benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Bench
     - What it runs
     - Figures held to a row
   * - lane
     - ``benches/lane.py``: block runs and training at the corner, then the transistor lane with every leaf cell, pads, channel and aggressors with the trained codes, PRBS7 with 24 symbols of lead-in and 127 counted symbols, stopped 8.4 UI after the last counted symbol leaves; slicer decisions of all twelve slicers against one sent sequence with one latency; the model's middle eye on the same pattern and codes
     - bit_errors, bits_compared, eye_height_mv, eye_width_ui (also against the project's 0.30 UI), energy_pj_per_bit, model_error_pct; train_cal_fail printed
   * - channel
     - ``benches/channel.py``: AC and pulse of the channel model, no corners
     - loss_8ghz_db, fext_8ghz_db, pulse_error_pct
   * - qmux
     - two qmux cells on the same clock buffers, each with its predrivers under their bus load, one with TAPEN low and one with TAPEN high, both fed the same PRBS7 words in one transient; MAIN and POST against the bits sent (finding 4)
     - main_tapen0_errors, main_tapen1_errors, post_tapen0_errors, post_tapen1_errors, post_tapen0_uis, post_tapen1_uis
   * - cm_ripple
     - cm_bias and cm_boost under 16 GBd PRBS at the pad, sinks on branches 0 and 1 and a push on branch 2, reference through bench_iref; one PRBS7 period measured after 0.5 ns of level 0 and 57 symbols of warm-up (finding 6)
     - vbn_ripple_mv, vbp_ripple_mv, ripple_windows
   * - cm_step
     - cm_boost at level 0, one operating point a code: all 64 codes of branch 0 and the carry codes of branches 1 and 2, full scale of each branch at 0.245 V and its output resistance, reference through bench_iref (findings 9, 11)
     - step_max_mv, full_scale_ma, steps_measured, forced_points
   * - driver
     - ``benches/driver.py``: block runs and training at the corner, then held-symbol DC decks of tx_driver with the trained codes (swing and level ratio with TAPEN low and the far end on rx_term, output impedance at each level from a transfer-function analysis with the pad forced to that level), and a PRBS7 transient from the ser2 stages through the pad into the channel with the far end on rx_term, 40 counted symbols after 12 of lead-in, stopped one UI after the counted symbols
     - swing_mvpp, level_ratio, zout_min_ohm, zout_max_ohm, edge_spread_ps, slot_skew_ps, level_error_mv and their counts
   * - phase_dly
     - phase_dly loaded by three slicers, all 128 codes in one transient, each code held for one 4 GHz clock pulse in a slot sized from the corner's own delays at codes 0 and 127 (findings 7 and 15)
     - range_ps, step_min_ps, step_max_ps, edge_ps, codes_measured, edges_measured
   * - strobe
     - strobe trace, strobe_rx, strobe_qgen and four phase_dly with their slicers; spacings at code 64 and after two per-phase trims, in three segments of one transient (finding 1)
     - trimmed_spacing_error_max_ps, edges_measured
   * - strongarm
     - three slicers clocked through phase_dly at code 64, one of them against a vref_dac reference at +-2 and +-10 mV, the others against the end codes
     - decisions_correct
   * - zq
     - ``benches/zq.py``: unit slices, zq_replica count sweeps against RZQ and against the pull-up, and the cal path on known inputs (review findings 3, 8, 9)
     - pu_count_error, pd_count_error, counts_swept, cal_decisions_correct
   * - calsettle
     - ``benches/cal_settle.py``: the cal path on transistors through two swap-averaged readings, its codes stepped on a 1 GHz word grid as cal_reading steps them with CAL_SETTLE at its reset value, each decision read where the controller takes it (section 7.1)
     - decisions_correct, reference_error_max_mv
   * - slicer
     - ``benches/slicer.py``: 20 seeded slicers with their own seeded vref_dac, clocked through phase_dly, untrimmed and trimmed searches (section 8)
     - residual_offset_mv, offset_sigma_mv, seeds, trimmed_decisions
   * - model
     - ``benches/model.py``: the model's block runs at the corner (section 10.1), then the controller trained on the model at 0 C, idle while warming to 100 C, exit without retraining and traffic; training at 0 C again and a 0 to 100 C ramp over 32 refresh windows
     - idle_exit_errors, ramp_level_ratio_min (also at tt alone, for the current-stage fault), train_cal_fail, dac_settle_ns (the step run of section 10.1)
   * - logic
     - ``benches/logic.py``: the byte controller in Verilator under cocotb with the Plant of each corner's model set, 18 cases, and a reset test in Icarus that fails on any unknown output, no corners (section 9.5)
     - failures, cal_fail_flagged, unknown_outputs

The lane deck runs its bench clocks from t = 0, so the 2:1 stages capture once in the operating point and the first 8 symbols of the record never leave. The lead-in of 24 symbols is a whole number of 2:1 captures, so every counted symbol keeps its 4:1 slot, its 2:1 half and its strobe phase, and it leaves 16 symbols of history ahead of the counted period. The channel's pulse lasts about 89 UI, so no lead-in of practical length gives the eye of an endless PRBS7 pattern. On the committed model sets with the trained codes of the CI run, the three eyes with 16 symbols of history stay within 0.6 mV and 1/64 UI of those with 24 and within 3.2 mV of the periodic eyes at all four corners, while 12 to 15 symbols move them by up to 6 mV. The first frame leaves at 250 ps, one Q period after t = 0. The Q0 edge at t = 0 moves the TX pad from its operating point to a level that it holds until the first frame reaches it, and that step has 1.25 ns to settle ahead of the counted period, as it had when the first frame left at 300 ps. The run stops 8.4 UI after the last counted symbol leaves, which carries it to the far pad (4.5 UI at ss_hot), to its sampling edge and through the latch read with half a UI to spare, and also covers the last sample of the eye search. The transient is 9.65 ns long, against 9.74 ns with the first frame at 300 ps and a stop when the last tail symbol left. The forwarded strobe starts from its mean level, so that the AC-coupled limiters of strobe_qgen start with their running bias. The operating point needs a 1 Gohm shunt on every node. Neither solver finds it cheaply for the whole lane at once: at tt and ss_cold KLU's failed after about 86 CPU s and the default solver then took about 92 s. Each half of the lane, which meet only at the channel and the ideal supplies, converges on its own, so the bench solves the receive half with KLU (the TX pad on 50 ohm to ground), the transmit half with the default solver (the RX pad on 50 ohm to VDDQ), and the whole lane with KLU from their node voltages as ``.nodeset``. Over the four corners this took 172 CPU s against 467 s, and the node voltages agree with those of the former point within 0.33 mV (Failures, section 29.2). Where a half finds no point, the whole lane starts with no hints, and where KLU fails on it, the default solver runs and operating_point_retries counts it.

The driver deck uses the lane deck's clocks and streams, but no symbol reaches its TX pad ahead of the counted ones. The Q0 edge at t = 0 steps the pad from its operating point at about 100 ps, after which it holds one level, and the far end's reflection of that step has died out by about 470 ps, so the first counted symbol arrives at 592 ps at tt on a settled pad. A first frame inside the first Q period would leave the step only 250 ps to settle, which moved the counted edges by up to 8 mV (Failures, section 15.1). Its latency behind the bench Q edge is 92 ps at tt and 113 ps at ss_cold, and it is searched over 3 UI. The transient stops one UI after the counted symbols, at 3,250 ps, which takes 3,623 time points at tt against 3,676 with the first frame at 300 ps and 4,788 for a stop at 4,300 ps, with the same figures. The held levels run as four operating points in one deck. The output impedance runs as a transfer-function analysis at each level in a second deck, with the pad forced to the level, and gives the small-signal resistance that the forcing source sees. It matches the former difference of two operating points 5 mV either side of the level to 0.01 ohm at tt and ss_hot, but needs four operating points instead of eight. A two-point sweep in place of the two operating points, whose second point starts from the first, moved the impedance by up to 0.24 ohm, because ngspice converges a pad current near 8 mA only to about 8 uA. With the codes of the CI run at tt, the transient deck took 345 CPU s (12,227 Newton iterations) against 400 CPU s (15,777) for the former stop, run one after the other on this machine, and the DC decks about 26 CPU s against 35 (``python3 benches/driver.py --codes``, schematic). The part cut off was mostly the quiet pad after the last symbol, whose iterations cost less CPU than those in traffic. With the first frame at 250 ps, the driver bench at tt printed the same figures to the last digit as the CI run of b46816b, with the same trained codes, and its transient deck took 350 CPU s (12,900 Newton iterations, 20 s of it in the operating point) against 376 s in that run (``signoff sim signoff/segboostdq.toml driver --corner tt``, schematic).

The measurement code (``segboostdq/``) has its own tests in ``tests/``, run by ``make test``: signals with known answers, unequal values in both orders where a worst is picked, and missing or garbled inputs, which must fail. Three faults are planted by sign-off in a copy of the project. ``tests/faults/qmux_post_polarity.patch`` takes the slot-0 POST data without its inversion and must fail the qmux row qmux_post_tapen_high. ``tests/faults/logic_level_clamp.patch`` centres the refresh clamp of every level code on the trained C0 and must fail the logic bench. ``tests/faults/cm_boost_branch_select.patch`` exchanges the select outputs of cm_boost's branches 1 and 2 in cm_sel and must fail the project row ramp_level_ratio_typical, which holds the model bench's ramp level ratio at tt alone, so that its rerun is one model bench. On the faulty stage the controller raises cal-fail at the level step, and the model bench goes on with the codes that training left and prints train_cal_fail beside its figures. Run by hand on a patched copy, the fault moved the locked ramp row at every corner, from 0.9821, 0.9821, 0.9825 and 0.9786 to 0.5015, 0.5655, 0.5399 and 0.0974 at tt, ss_hot, ss_cold and ff_cold, and left idle exit without a figure, because a controller in cal-fail accepts no idle request (Failures, section 22.2).

The CI run of this release (``bash .ci/run`` on a clean clone of 52f473d, 8 cores, eight runs at once, empty HOME) passed and took 1,347 s of wall time and 9,214 CPU seconds (153.6 CPU minutes, user and system time of ``/usr/bin/time``) with the three registered faults. That is within the 155 CPU minutes that leave the flow and its fault their 30 of the plan's 185, and the lane and slicer benches are within their shares, but the driver, model and block benches still exceed theirs, and one run does not show the margin, so the CPU rows stay in ``signoff/pending``. The calsettle bench adds 295 CPU s, which the plan's table does not hold. Against the CI run of d5c17e2 the lane's transient took the same 11,630 to 12,077 time points and 839 to 958 CPU s of ngspice a corner against 1,095 to 1,196 s, and the block benches 1,742 s against 2,267 s, with the same cells but for vref_dac and cal_swap. The difference is more than the variation between runs seen before (below), and its cause was not traced. The model bench's DAC step run took 2.1 to 3.7 CPU s a corner. The last table of section 3.3 gives each bench run's span from its first to its last file. Sign-off starts one run a core, so for the single-process benches the span is close to their CPU time, while the logic bench runs two simulations side by side and takes about twice its span. The table below sets each run against its budget, beside the CI run of d5c17e2.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - Budget, CPU s
     - CI run of 52f473d, s
     - CI run of d5c17e2, s
   * - lane, four corners
     - 4,560
     - 4,249 (987 to 1,112 a corner)
     - 6,313 (1,506 to 1,633 a corner)
   * - driver, four corners
     - 600
     - 898 (194 to 256)
     - 1,272 (282 to 381)
   * - model, four corners
     - 840
     - 932 (223 to 239)
     - 1,448 (342 to 392)
   * - slicer, four corners
     - 600
     - 406 (88 to 124)
     - 853 (182 to 262)
   * - block benches, four corners
     - 1,320
     - 1,742
     - 2,267
   * - calsettle, four corners
     - none in the plan
     - 295 (66 to 77)
     - not built
   * - logic
     - 480
     - 63 (span; two simulations)
     - 95 (span; two simulations)
   * - channel
     - 6
     - 3
     - 6
   * - fault reruns
     - 900
     - 182 (three, span of the check)
     - 250 (three, span of the check)
   * - whole of CI, user and system
     - 9,300 (the plan's 185 minutes less the flow and its fault)
     - 9,214
     - 11,019

The same work costs different CPU time from run to run. In the CI runs of 44f6655 and 6b7c910 the driver's transient took the same 3,623 time points at tt, but 247 against 203 CPU s of ngspice, and its block runs 15 against 9 s, while between the runs of 7cfeecf and c1a8616, with the same benches, the driver rose from 1,030 to 1,181 s and the block benches fell from 2,180 to 1,625 s. The machine's speed a CPU second thus varies by up to a fifth between runs with eight runs at once, and a change smaller than that cannot be read from one CI run.

The lane's operating point now costs 40 to 49 CPU s a corner in three steps from the two halves of the lane, against 21 to 176 s (Failures, section 29), and the lane's model set leaves out the five noise runs, which it prints no figure of. The neighbours in step with the victim at the TX pads (section 3.4) put their edges between the victim's bench edges, so the transient takes 8 to 12 % more time points. The model bench grew by its five noise runs and the 4:1 slot run.

The phase_dly, strobe and qmux benches spend about 90 % of their CPU time evaluating devices at the 1 ps step limit, with 3.1 to 3.3 Newton iterations a time point, so their cost follows the number of devices and the simulated time. KLU gave no measurable gain on them, because factoring and solving take about 5 % of the time. The phase_dly bench holds each code for one slot sized from the corner's own delays at codes 0 and 127, which a 1 ns run times ahead of the sweep, so the sweep takes 35.8 ns at tt and 43.5 ns at ss_hot instead of 64 ns. Each timed edge follows a 125 ps low pulse, as at 4 GHz, and every code's delay stayed within 0.44 ps of the former bench, which held each code for two clock periods, at tt and ss_hot (Failures, section 16.1). The strobe bench keeps a lead-in of 2.15 ns, because the phase spacings settle with a time constant of about 250 ps after the lines leave the idle level. The qmux bench times both TAPEN values in one pass of 3.9 ns on the two qmux cells that share the clock buffers, one with TAPEN low and one with TAPEN high, both fed the same PRBS7 words. Its counts are unchanged, and the qmux delay grew by 0.23 to 0.28 ps because the second cell now switches (Failures, section 16.2). CPU times on this machine vary with its load by up to half, and the same 2 ns of the phase_dly deck took 6.6 to 10.0 CPU s in six runs.
The cm_ripple, cm_step, strongarm, zq and slicer benches were shortened without changing what their rows hold (Failures, sections 10.1 and 10.2). cm_ripple simulates 12.06 ns instead of 19.4 ns with 57 symbols of warm-up (Failures, section 16.3), cm_step solves 97 operating points instead of 99, both tie their static codes to the rails as the lane does, the strongarm bench uses KLU and stops 100 ps earlier, and the zq sweeps and the slicer bench's operating points take fewer gmin steps. Every row's figure came out the same at tt and ss_hot in runs of ``signoff sim`` before and after, except cm_ripple's ripple, which moved by less than 0.001 mV, and its level-0 shift in traffic, which moved by 0.0014 mV at tt.

Mismatch is simulated in the slicer bench only, with 20 fixed seeds. The OpenROAD flow of the controller is not built, and its rows stand in ``signoff/pending``.

6.1 Lane transient profile
--------------------------

The lane transient at tt, before the slices were merged, took 1,444 CPU s of ngspice for 10,736 accepted time points over 9,650 ps, with no time point rejected. It made 37,703 Newton iterations in the transient (3.5 a time point) and 824 in the operating point, on 8,877 circuit equations (``signoff sim signoff/segboostdq.toml lane --corner tt``, schematic, trained counts 47 and 47 with post 12, on a machine shared with other runs, ``rusage all``). ngspice's timers put 91 % of the analysis in loading the matrix, 3.5 % in factoring it, 1 % in solving and 3 % in truncation error control. The load is device evaluation. The FEXT deck, which holds the DQ trace and no transistor, took 0.44 CPU s for 1,600 time points, so the channel costs well under 1 ms of the 134 ms that the whole lane takes a time point. ngspice evaluates every FinFET at every iteration whether it switches or not, and the ``bypass`` option changes nothing for the OSDI models, so each block's share of device evaluation is its share of the 2,973 FinFETs that the deck evaluates. The table below gives those shares (``tools/count_devices.py`` and the lane deck's bench parts).

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Block
     - Instances x FinFETs
     - FinFETs
     - Share
   * - sst_slice
     - 63 x 12
     - 756
     - 25 %
   * - cm_boost
     - 2 x 257
     - 514
     - 17 %
   * - vref_dac
     - 12 x 32
     - 384
     - 13 %
   * - ser2
     - 8 x 40
     - 320
     - 11 %
   * - phase_dly
     - 4 x 70
     - 280
     - 9 %
   * - strongarm
     - 12 x 19
     - 228
     - 8 %
   * - qmux
     - 2 x 114
     - 228
     - 8 %
   * - bench buffers and reference
     - 34 x 4 and 1 x 2
     - 138
     - 5 %
   * - strobe_qgen, predrv, clkbuf, rx_term, cm_bias, strobe_rx
     - 1 x 32, 4 x 8, 6 x 4, 1 x 18, 1 x 10, 1 x 9
     - 125
     - 4 %

Slices of one bus group whose enables are tied alike are the same circuit, so the lane and driver transients now place each such class as one unit slice with that weight, 8 to 12 units for the 63 slices, and find their operating point on the slices one by one (Failures, section 24). The lane deck at tt then evaluates 2,313 FinFETs on 7,172 equations, and the same run took 1,156 CPU s of ngspice for the same 10,736 time points and 37,699 iterations, with every figure the same. The cost fell by 20 % where the FinFETs fell by 22 %, and a second pair of runs started side by side gave 1,506 and 1,207 CPU s of ngspice. The driver bench's transient merges its slices in the same way. The phase_dly and strobe benches place the three equal slicers of each clock as one strongarm unit of weight 3, which took them from 187 to 131 CPU s and from 108 to 81 CPU s at tt with the same figures (Failures, section 24.5).

7 Calibration path
==================

The ZQ replica, ``zq_replica``, is a binary copy of the driver's slice count at 1:4 scale. Leg k holds 2^k/4 unit slices of sst_slice: its pull-up switch has 4 x 2^k pmos_rvt fins in series with 7200/2^k ohm, and its pull-down switch 3 x 2^k nmos_rvt fins with the same resistor. A count N therefore gives four times the driver's impedance at the same count, and the count that balances the external RZQ of 200 ohm at VDDQ/2 is the count that gives 50 ohm in the driver, at 2.9 to 4.9 mV per count at ZQ.

The replica has two nodes. At ZQ a pull-up copy under count_pu meets RZQ, and the controller steps count_pu until ZQ crosses VDDQ/2. At ZQPD a second pull-up copy, which shares the count_pu gates, meets the pull-down legs under count_pd, so the pull-down is calibrated against the calibrated pull-up (segboostdq architecture, section 6, step 1). Both counts sit on their own ports, so no mode switch stands in the measured path and both nodes are settled whenever the cal comparator reads them. A reference code away from VDDQ/2 on the ZQPD reading offsets the pull-down target, as design-review finding 9 requires. EN low turns every leg off, because the two nodes draw about 3.5 mA from VDDQ (2.5 mW) while enabled. The table below lists the ports.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Port
     - Function
   * - VDDQ, VSS
     - Driver supply and ground
   * - EN
     - High enables the replica; low turns every leg off
   * - U0..U5
     - count_pu, binary; both pull-up copies
   * - D0..D5
     - count_pd, binary; pull-down legs on ZQPD
   * - ZQ
     - Pull-up copy against the external RZQ (200 ohm to VSS)
   * - ZQPD
     - Second pull-up copy against the pull-down legs

The cal comparator path, ``spice/cal_path.sp``, is a strongarm behind ``cal_swap``, with its own vref_dac as reference. cal_swap selects the reading and can exchange the comparator's inputs, so that every reading can be taken twice and the two trip codes averaged. The reference passes through an always-on gate of the same size as the select gates, so both comparator inputs pass two equal gates, and each input is held by 20 fF against the comparator's kickback (Failures, section 6.1). The table below gives the controls.

.. list-table::
   :header-rows: 1
   :widths: 18 18 18 46

   * - SEL
     - PDSEL
     - SWAP
     - Comparator inputs
   * - low
     - any
     - low
     - INP = PAD, INN = VREF
   * - high
     - low
     - low
     - INP = ZQ, INN = VREF
   * - high
     - high
     - low
     - INP = ZQPD, INN = VREF
   * - any
     - any
     - high
     - INP and INN exchanged, so OUTP is high when the reading is below VREF

The controller's cal_sel therefore takes two bits (SEL and PDSEL) instead of one.

The zq bench (``benches/zq.py``) holds one unit slice's pad at VDDQ/2 in each direction. The driver's impedance at count N is the unit's resistance over N, because the enabled slices are identical and in parallel at DC, and the bench takes the count nearest 50 ohm. It sweeps count_pu over 16 to 63 with one operating point a count and takes the count whose ZQ lies nearest VDDQ/2, then holds that count and sweeps count_pd on ZQPD. The cal path then runs twelve decisions with a 1 GHz cal clock: each of PAD, ZQ and ZQPD is read 4 mV above and 4 mV below the ideal voltage of code 85 (near VDDQ/2), with SWAP low and high, while the two other inputs sit on the opposite side, so that a wrong selection gives a wrong decision. The table below gives the results from the schematic, run by ``signoff sim signoff/segboostdq.toml zq --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Unit slice at VDDQ/2, pull-up and pull-down
     - 2353, 2333 ohm
     - 2956, 2846 ohm
     - 2792, 2737 ohm
     - 1921, 1935 ohm
   * - Driver count nearest 50 ohm, pull-up (ohm)
     - 47 (50.07)
     - 59 (50.11)
     - 56 (49.85)
     - 38 (50.56)
   * - Driver count nearest 50 ohm, pull-down (ohm)
     - 47 (49.63)
     - 57 (49.93)
     - 55 (49.77)
     - 39 (49.62)
   * - Replica pull-up count at ZQ; ZQ there, step a count
     - 47; 349.8, 3.82 mV
     - 59; 332.1, 2.92 mV
     - 56; 333.0, 3.06 mV
     - 38; 365.5, 4.94 mV
   * - Replica pull-down count at ZQPD; ZQPD there, step a count
     - 47; 348.4, 3.88 mV
     - 57; 331.9, 3.10 mV
     - 55; 332.2, 3.18 mV
     - 38; 368.9, 5.00 mV
   * - Count error, pull-up and pull-down (row at most 1)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 1
   * - Cal path decisions correct (row at least 12)
     - 12 of 12
     - 12 of 12
     - 12 of 12
     - 12 of 12
   * - ngspice CPU time
     - 32 s
     - 23 s
     - 34 s
     - 40 s

At tt the unit slices give 50.07 ohm pull-up and 49.63 ohm pull-down at 47 slices, as the whole tx_driver did in an earlier DC run of it at tt (50.1 and 49.6 ohm). Both replica nodes cross VDDQ/2 at the driver's own 50 ohm count at every corner, except the pull-down at ff_cold, which lands one count low: there the pull-up count leaves the replica 1.1 % above 200 ohm, and the pull-down follows it, as it is meant to. One count moves ZQ by 2.9 to 5.0 mV, above the 2 mV step of the cal reference, so the loop can resolve every count. The counts run up to 59 of 63 at ss_hot. Mismatch is not applied in this bench, so the cal comparator's own offset, which swap averaging cancels, is not exercised here.

7.1 Settling of the cal reference
---------------------------------

cal_reading sets a new cal DAC code at every SAR bit and takes the bit's decision CAL_SETTLE words later (4 at reset, 2 to 15 by register), from cal_cmp registered once on clk_word. The comparator is clocked by cal_clk, a flip-flop toggled on every word edge, and samples on its rising edge, so the decision used for a bit was sampled 3 or 2 ns after the bit's code changed, the two alternating from bit to bit. The slicer references are moved RX_SETTLE words (3 at reset) before an error count starts. The reference must therefore settle within 2 ns. vref_dac does so within a quarter code in 0.39 to 0.72 ns after a step of 64 codes, and cal_swap passes it to the comparator through two 8-fin transmission gates into the 20 fF hold capacitor. A CAL_SETTLE of 2 leaves the comparator no time at all on every second bit, because cal_clk may rise on the same word edge as the code.

The calsettle bench (``benches/cal_settle.py``) checks the path as the controller uses it. It reads CAL_SETTLE's reset value from ``rtl/regs.sv`` and runs ``spice/cal_path.sp`` (vref_dac, cal_swap, strongarm) on transistors through two whole swap-averaged readings of PAD, one after the other: the pad halfway between the static outputs of codes 27 and 28, starting from code 255, then halfway between codes 200 and 201. Every code bit and SWAP comes through 200 ohm and the comparator clock through 100 ohm, each with 15 ps edges, on a 1 GHz word grid: codes and SWAP change on the word edges where cal_reading changes them, and the clock rises on every second word edge. The code sequence is the one that right decisions take against the static transfer, which operating points give at each code that the readings need, and each decision is read from OUTP and OUTN 50 ps before the word edge at which the controller registers it. The reference error is the DAC's output at the clock edge that the decision used, less the code's static output. The comparator's kickback reaches its reference input through cal_swap and lifts it at its clock edge by the amount printed as input_error_max_mv, common to every code, which the bench prints but does not hold. The table below gives the results from the schematic in the CI run of this release.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Decisions right (row at least 32)
     - 32 of 32
     - 32 of 32
     - 32 of 32
     - 32 of 32
   * - Largest reference error at the DAC's output (row at most 0.5 mV)
     - 0.053 mV
     - 0.169 mV
     - 0.162 mV
     - 0.051 mV
   * - Largest error at the comparator's reference input
     - 0.28 mV
     - 0.15 mV
     - 0.38 mV
     - 1.07 mV
   * - ngspice CPU time
     - 76 s
     - 65 s
     - 74 s
     - 76 s

Every decision is taken with the DAC's output within 0.17 mV of its code, a twelfth of a code. The pad lies 0.97 to 1.07 mV from the nearest trial code, so the comparator's own systematic offset is held to that margin as well. At the comparator's reference input the clock edge moves the reference by up to 1.07 mV at ff_cold, by an amount that grows with the code from 0.55 to 1.07 mV there and that is the same with SWAP low and high, so that swap averaging keeps it as a shift of the reference rather than cancelling it. On the former cell, with 2 pF on a 30 kohm ladder, 14 of 32 decisions were right at every corner and the reference at the comparator stood up to 396.5 mV from its code (Failures, section 33).

8 Slicer offset
===============

The slicer bench (``benches/slicer.py``) measures the offset of 20 slicers with mismatch, before and after trim, on transistors. Seeds 1 to 20 each draw a threshold shift for every FinFET of one strongarm and of its own vref_dac (51 devices, 1,020 in all) with a sigma of 15 mV / sqrt(nfin), in netlist order, and set it as the instance parameter ``delvtrand`` of the BSIM-CMG model. A two-device deck showed that ngspice takes the parameter on an OSDI instance: +50 mV raised the drain current of a 2-fin nmos_lvt at 0.35 V gate bias from 12.8 to 21.7 uA, so a positive value lowers the threshold. The sign does not matter for a symmetric draw.

Each seeded slicer reads its input through 25 ohm and 200 fF, like the pad, against its own seeded reference, and its OUTP drives a bench buffer as in the lane. The slicers are clocked at 4 GHz as in the lane: a bench buffer and a phase_dly drive each group of three, and the last group carries a plain slicer as its third load. phase_dly runs at code 0, so that none of its load switches conducts (Failures, section 6.2), and its output buffer, which shapes the slicers' clock edge, is the same at every code. The bench reads phase_dly's ports from the built netlist, so it runs with six or seven trim bits. The trip target is 0.72 VDDQ (504 mV at tt), near the middle reference, and the nominal code is 160.

Each search is one transient in which the control script pauses 150 ps after every clock edge of the slicers, reads OUTP and OUTN of each slicer, and sets that slicer's next input by successive approximation. The first run, at code 160, takes five decisions over +-32 mV (2 mV resolution). Each seed's code then moves by the rounded difference between the target and its trip point, in steps of 0.75 VDDQ / 256. The second run, at the trimmed codes, takes four decisions over +-6 mV (0.75 mV resolution), and the residual offset is its trip point less the target. The trip point is placed between the highest input decided low and the lowest decided high (``segboostdq/offset.py``); a record that does not cross, or whose outputs are not complementary, fails the bench. Each code set has its own operating point. The step limit is 2 ps, and 1.5 ps at ff_cold, where 2 ps stopped the transient.

The table below gives the results from the schematic in the CI run of this release. ngspice adds no noise, so each trip point is deterministic.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Seeds; seeded FinFETs
     - 20; 1020
     - 20; 1020
     - 20; 1020
     - 20; 1020
   * - Target (0.72 VDDQ)
     - 504.0 mV
     - 478.8 mV
     - 478.8 mV
     - 529.2 mV
   * - Untrimmed offset sigma (row at least 2 mV)
     - 9.91 mV
     - 10.28 mV
     - 9.59 mV
     - 10.89 mV
   * - Untrimmed offset mean; largest
     - 2.30; 21.00 mV
     - 2.40; 21.00 mV
     - 2.10; 21.00 mV
     - 1.90; 21.00 mV
   * - Residual offset after trim, worst seed (row at most 5 mV)
     - 1.88 mV (seed 7)
     - 2.62 mV (seed 18)
     - 2.62 mV (seed 4)
     - 2.62 mV (seed 2)
   * - Decisions untrimmed, high
     - 100, 40
     - 100, 39
     - 100, 41
     - 100, 40
   * - Decisions trimmed, high
     - 80, 27
     - 80, 31
     - 80, 28
     - 80, 31
   * - Step limit; first slicer clock edge
     - 2 ps; 175 ps
     - 2 ps; 225 ps
     - 2 ps; 211 ps
     - 1.5 ps; 141 ps
   * - ngspice CPU time (budget 120 s)
     - 105 s
     - 87 s
     - 87 s
     - 123 s

With the former reference (2 pF behind 30 kohm), a private run of the same bench at tt with a 1 ps limit (``--max-step 1p``, 161 CPU seconds) gave every untrimmed decision and every trimmed code of the 2 ps run, and moved two of the 20 residuals by one 0.75 mV bin, so the worst residual stayed at 1.88 mV. That check was not repeated on the present reference.

The untrimmed spread includes the reference's own mismatch, which the trim absorbs together with the slicer's. The untrimmed mean of 1.9 to 2.4 mV is the reference's error at code 160 against its ideal transfer, common to every seed. Every residual at tt lies between -1.88 and -0.38 mV, where those of the former reference spread over -1.88 to +1.87 mV, so the present reference adds a common shift of about -0.8 mV that the trim's 2 mV first search does not resolve; its cause was not separated. The residual is limited by the reference step (2.05 mV at tt) and the 2 mV resolution of the first search, and the check run measures it to 0.75 mV. The table below gives each seed at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - 1
     - +5.00 mV
     - 158
     - -0.38 mV
   * - 2
     - +13.00 mV
     - 154
     - -0.38 mV
   * - 3
     - +15.00 mV
     - 153
     - -0.38 mV
   * - 4
     - -1.00 mV
     - 160
     - -0.38 mV
   * - 5
     - +7.00 mV
     - 157
     - -0.38 mV
   * - 6
     - -19.00 mV
     - 169
     - -0.38 mV
   * - 7
     - -3.00 mV
     - 161
     - -1.88 mV
   * - 8
     - -7.00 mV
     - 163
     - -0.38 mV
   * - 9
     - -9.00 mV
     - 164
     - -1.13 mV
   * - 10
     - -3.00 mV
     - 161
     - -1.88 mV
   * - 11
     - -3.00 mV
     - 161
     - -0.38 mV
   * - 12
     - -1.00 mV
     - 160
     - -1.13 mV
   * - 13
     - +21.00 mV
     - 150
     - -1.13 mV
   * - 14
     - +5.00 mV
     - 158
     - -0.38 mV
   * - 15
     - +11.00 mV
     - 155
     - -0.38 mV
   * - 16
     - +3.00 mV
     - 159
     - -0.38 mV
   * - 17
     - -5.00 mV
     - 162
     - -1.88 mV
   * - 18
     - +19.00 mV
     - 151
     - -0.38 mV
   * - 19
     - -1.00 mV
     - 160
     - -1.88 mV
   * - 20
     - -1.00 mV
     - 160
     - -0.38 mV

9 Byte controller
=================

The byte controller ``dq_byte_ctrl`` trains and tracks the eight lanes of a byte. It is synthesisable SystemVerilog in ``rtl/``, one module a file: the sequencer ``train_seq``, the loops ``zq_loop``, ``level_loop``, ``offset_search``, ``symbol_offset``, ``phase_search`` and ``vref_search``, the cal comparator reading ``cal_reading``, the PRBS7 source ``prbs_gen`` and checker ``prbs_check``, the serialiser ``ser_gearbox`` and the register block ``regs``. Every lane has its own loops, so the lanes train at the same time. The word clock ``clk_word`` runs at 1 GHz and carries 16 symbols a lane. ``clk_ser`` at 2 GHz comes from the same source with its rising edges on those of ``clk_word``, and the serialiser hands each lane's word to the ser2 stages as two beats of eight symbols, oldest first.

The controller's size is measured by ``make logic-size`` (``tools/logic_size.py``). It maps the RTL with Yosys onto the ASAP7 RVT Liberty at the slow corner (SS, 0.63 V, 100 C), with the flow's adder and latch maps, don't-use cells and abc script, and times the netlist with OpenSTA at 1 GHz on clk_word and 2 GHz on clk_ser, with no wire load, ideal clocks and a fifth of the period on each port. On the controller of this release, where every lane has its own searches, the byte maps to 181,613 cells and 17,857 flip-flops (22,826 um2), against the plan's 15,000 cells and 4,000 flip-flops. The register block alone takes 20,133 cells and 1,581 flip-flops, and one lane's modules 21,431 cells and 2,018 flip-flops, of which the searches take 19,951 cells against the 4,000 planned for one engine serving all eight lanes. The serialiser's 2 GHz domain meets 500 ps with 194 ps to spare, while the 1 GHz domain misses by 5,267 ps over 19,296 endpoints, mostly on nets that no buffer drives yet (a half-adder output with a fanout of 83), and eight of the twelve modules mapped alone miss 1 ns by 152 to 1,515 ps on paths 21 to 49 cells deep. The run of the byte took 1,290 CPU s and 2.4 GB (Failures, section 31). The figures stand in ``signoff/pending`` under logic_area until the one training engine of the plan replaces the per-lane searches.

9.1 Ports
---------

The table below gives the ports. A per-lane bus holds lane l at bits ``[W*l +: W]``. Within a lane, slicer k of phase p is slicer ``3p + k``, and the branch codes are B0, B1, B2 from the low bits up.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 48

   * - Port
     - Width
     - Clock
     - Meaning
   * - clk_word, clk_ser
     - 1, 1
     -
     - Word clock (1 GHz) and serialiser clock (2 GHz), rising edges aligned
   * - rst_n
     - 1
     - async
     - Reset, asserted asynchronously and released through two flops in each clock domain
   * - psel, penable, pwrite, paddr, pwdata, prdata, pready
     - APB, paddr 12, data 32
     - clk_word
     - Register block of section 9.2; pready is always high
   * - refresh_window, idle_req
     - 1, 1
     - clk_word
     - A rising refresh_window starts one refresh sequence; idle_req high turns the current stages off
   * - tx_m, tx_l
     - 8, 8 per lane
     - clk_ser
     - m and l planes of eight symbols a beat (s = 2m + l), bit 0 first; bit j drives tx_lane's TXM(2j), TXL(2j) for j < 4 and TXM(2j - 7), TXL(2j - 7) for j of 4 and over
   * - rx_therm
     - 48 per lane
     - clk_word
     - Decisions of 16 symbols, bit 3n + k from slicer k of phase n mod 4
   * - cal_cmp
     - 1 per lane
     - clk_word
     - Cal comparator: 1 when the selected node is above the cal DAC in either swap state
   * - count_pu, count_pd, post_count, tapen
     - 6, 6, 4, 1 per lane
     - static
     - Slice counts, post share, tap enable
   * - cm_b, cm_pb
     - 3 x 7 per lane
     - static
     - Branch codes of the main and post current stages, magnitude in bits 0 to 5 and bit 6 set for a push
   * - cm_en
     - 1 per lane
     - static
     - Current stage enable, low in reset, ZQ training and idle; it drives tx_lane's CMENM, and cm_en AND tapen drives CMENP
   * - vref, phase
     - 12 x 8, 4 x 7 per lane
     - static
     - Slicer reference and phase delay codes
   * - cal_dac, cal_sel, cal_swap, cal_clk
     - 8, 2, 1, 1 per lane
     - static, cal_clk at clk_word / 2
     - Cal DAC code, node select (0 TX pad, 1 ZQ pull-up node against RZQ, 2 ZQ pull-down node), input swap, comparator clock
   * - cal_fail, train_done
     - 1, 1
     - clk_word
     - Status of section 9.4

Note that cal_sel is two bits wide, because the pull-down node is a third selection of the cal path.

The transmit lane ``tx_lane`` (``spice/tx_lane.sp``) takes three groups of its pins from the controller and its clocks. The table below gives them as the lane and driver benches wire them.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - tx_lane pins
     - From
     - Connection
   * - TXM0..TXM7, TXL0..TXL7
     - tx_m, tx_l
     - Bit j (bit 0 first) to TXM(2j) for j < 4 and to TXM(2j - 7) for j of 4 and over, and the same on TXL
   * - CK2P, CK2N, Q0..Q3
     - clk_ser and the 4:1 clocks
     - Q0 rises 50.25 ps after each rising edge of CK2P and of CK2N; Q1, Q2 and Q3 follow Q0 by 62.5, 125 and 187.5 ps
   * - TAPEN, CMENM, CMENP
     - tapen, cm_en
     - TAPEN from tapen, CMENM from cm_en, CMENP from cm_en AND tapen

ser2 sends DA while its clock is high and DB while it is low, and qmux takes slot q from ser2 q, so each 2 GHz beat leaves the pad as TXM0, TXM2, TXM4, TXM6, TXM1, TXM3, TXM5, TXM7, and the same on TXL. Wired bit k to TXMk, the symbols leave out of order. qmux's latch of stream q closes as Q(q+2) falls, which is as Q(q) rises, so Q0..Q3 must keep one phase against CK2P and CK2N. With Q0 rising 50.25 ps after a rising edge of CK2P or CK2N, ser2's output, which follows that edge by about 19 ps at tt, holds from 31.25 ps before slot 0 closes to 31.25 ps after slot 3 closes. With Q0 rising together with CK2P, slot 0 closes about 19 ps before ser2's output changes and takes the symbol of the beat before, so the 4:1 stage sends the symbols out of order. The controller's level step (section 9.3) reads the levels with TAPEN low and the post stage off; with CMENP from cm_en AND tapen, the post stage is off whenever TAPEN is low. Every bench in this release runs with the enable high, so its CMENM is high and its CMENP follows TAPEN.

9.2 Registers
-------------

The register block decodes byte addresses on 32-bit registers. The table below lists them with their reset values and the values a write may carry. Lane l's registers start at 0x400 + 0x80 l. Every code register reads back the code on the ports, and a write overrides it until a loop writes it again.

.. list-table::
   :header-rows: 1
   :widths: 12 18 10 14 46

   * - Address
     - Name
     - Reset
     - Accepted
     - Meaning
   * - 0x000
     - CTRL
     - 0
     - 0 to 3
     - Bit 0 starts training from step 1; bit 1 clears the bad-write flag and the traffic error counters. Reads 0.
   * - 0x004
     - STATUS
     - 0
     - read only
     - Bits 3:0 step (section 9.3), 7:4 failing step, 8 train_done, 9 cal_fail, 10 traffic, 11 idle, 12 time-out, 14:13 refresh sub-step, 23:16 failing lanes, 30 last idle exit ran out of rounds, 31 bad write
   * - 0x008
     - LANE_ENABLE
     - 0xFF
     - 0 to 255
     - Lanes that train and track
   * - 0x00C
     - SWING
     - 205
     - 16 to 250
     - Outer swing target in cal DAC codes (420 mV at tt)
   * - 0x010
     - ZQ_TARGET
     - 170
     - 2 to 508
     - ZQ node target as the sum of two trip codes (VDDQ/2)
   * - 0x014
     - ZQ_PD_OFFSET
     - 0
     - -32 to 31
     - Offset of the pull-down target in the same units, set from the current stage's output resistance
   * - 0x018
     - POST_COUNT
     - 12
     - 0 to 15
     - Post share in slices
   * - 0x01C
     - CAL_SETTLE
     - 4
     - 2 to 15
     - Words between a cal path change and its decision
   * - 0x020
     - RX_SETTLE
     - 3
     - 2 to 15
     - Words between a code change and an error count
   * - 0x024
     - CHECK_WORDS
     - 4
     - 1 to 63
     - Words of one error count (16 samples a slicer); the closing check counts four times as many, refresh probes eight times
   * - 0x028, 0x02C
     - SYMBOL_FIRST, SYMBOL_COUNT
     - 46, 4
     - 0 to 126, 1 to 8
     - Symbol offsets tried by step 3a, in symbols of receive latency
   * - 0x030
     - VREF_SPAN
     - 16
     - 1 to 63
     - Reference codes swept either side of the DC value in step 5
   * - 0x034
     - EXIT_SETTLE
     - 64
     - 1 to 65535
     - Words from idle exit to the phase check, from cm_bias's settling
   * - 0x038
     - TIMEOUT
     - 256
     - 1 to 65535
     - Time-out of every step in units of 256 words
   * - 0x03C
     - BAD_ADDRESS
     - 0
     - read only
     - Address of the last refused write
   * - 0x040
     - PHASE_SPAN
     - 16
     - 1 to 63
     - Phase codes swept either side of the present code in steps 4 and 6
   * - 0x044
     - EXIT_ROUNDS
     - 8
     - 1 to 63
     - Checks on idle exit for the phases, and again for the references, before traffic
   * - lane + 0x00, 0x04
     - COUNT_PU, COUNT_PD
     - 48
     - 0 to 63
     - Slice counts
   * - lane + 0x08 to 0x10
     - LEVEL_C0 to C2
     - 0
     - -63 to 63
     - Level codes; a value whose branch code against its neighbours would leave -63 to 63 is refused
   * - lane + 0x14 to 0x1C
     - POST_P0 to P2
     - 0
     - 0 to 63
     - Post level codes (sinks)
   * - lane + 0x20 to 0x4C
     - VREF0 to VREF11
     - 128
     - 0 to 255
     - Slicer references
   * - lane + 0x50 to 0x5C
     - PHASE0 to PHASE3
     - 64
     - 0 to 127
     - Phase codes
   * - lane + 0x60
     - SYMBOL_OFFSET
     - 45
     - 0 to 126
     - Symbol offset of the checker
   * - lane + 0x64
     - ERRORS
     - 0
     - read only
     - Decision errors counted in traffic, saturating at 65535
   * - lane + 0x68
     - LANE_STATUS
     - 0
     - read only
     - Bit 0 pull-up frozen, 1 pull-down frozen, 2 levels frozen, 3 a reference frozen, 4 lane failed

A bad write is refused as a whole: the register keeps its value, STATUS bit 31 is set until a write of CTRL bit 1, and BAD_ADDRESS holds the address. A write is bad when its address is not word aligned, not mapped or read only, or when its value lies outside the accepted range, including a 32-bit value that would fit the register's width only by truncation. The bus sees no wait state and no error response.

9.3 Training
------------

After reset the controller waits in step 0 with the current stages off and the codes at their reset values. A write of CTRL bit 0 starts training on every enabled lane. The steps run in the order of the table below, each on all enabled lanes together, and each must end within TIMEOUT x 256 words. A step fails when a count ends at 0 or 63, the levels do not settle in 48 passes, a trip code ends at 0 or 255, no symbol offset gives all four phases an eye, a phase or a reference has no error-free code, or the closing check sees an error. A failing step or a time-out raises cal_fail, records the step in STATUS and stops training. After the closing check train_done is raised and the lanes send PRBS7 in traffic, counting decision errors in their ERRORS registers.

.. list-table::
   :header-rows: 1
   :widths: 8 22 20 50

   * - Step
     - Name
     - TAPEN, current stage
     - Function
   * - 1
     - ZQ pull-up
     - low, off
     - Binary search of count_pu against RZQ, then the nearer of the found count and the next; every reading is the sum of the trip codes with and without swap, found by an 8-bit search of the cal DAC
   * - 2
     - ZQ pull-down
     - low, off
     - The same for count_pd against the calibrated pull-up, with the target moved by ZQ_PD_OFFSET
   * - 3
     - Levels
     - low, on, post off
     - Levels 0 to 2 held in turn and read; C0 is moved toward SWING below VDDQ and C1, C2 toward equal steps between level 0 and VDDQ, by an eighth of the error in thirds of a half code (at most 8 codes) until every error is within half a count; at most 48 passes
   * - 4
     - Post codes
     - high, on
     - P(j) = post_count (abs(C0) - abs(C(3-j))) / count_pd, rounded, by a sequential divider
   * - 5
     - Offsets
     - high, on
     - Each level held in turn; all twelve references searched for their trip codes by majority of 16 samples, each reference set midway between the trips on its two levels
   * - 6
     - Symbol offset (3a)
     - high, on
     - For each tried symbol offset, every fourth phase code over the whole range on the middle slicers; the offset whose four eye centres lie nearest code 64 is kept with those centres
   * - 7
     - Phases, middle slicers
     - high, on
     - Every code within PHASE_SPAN of the present one; the centre of the longest error-free run is kept
   * - 8
     - References
     - high, on
     - Every reference within VREF_SPAN of its DC value on PRBS; the centre of the longest error-free run is kept
   * - 9
     - Phases, all slicers
     - high, on
     - As step 7, a code passing only when all three slicers of its phase are error-free
   * - 10
     - Check
     - high, on
     - 16 words of PRBS7 with no decision error on any slicer

9.4 Refresh, idle and cal-fail
------------------------------

In traffic, each rising edge of refresh_window runs one refresh sequence on every enabled lane: one ZQ step for each count, one level step (TAPEN low while the levels are read), the post codes, one phase check and one reference check. A count moves by one when its reading is more than one count's reading step away from its target, and a level code moves by one when its error exceeds one count. A phase check probes each phase one code inside each end of its error-free span and moves the code and the span one code toward the side that still passes; when both probes fail, it searches outward from the present code for both ends and takes their centre. A reference check probes every slicer one code inside each end of the span that step 5 found, in the same way, and moves the reference and its span one code toward the side that still passes. When both probes fail, the span is narrowed by one code at each end. The reference check runs again while a reference still steps, up to four rounds in one window, so a reference that the aggressors' new alignment has left near an edge is brought back inside in the same window rather than one code a window. In a later round a reference whose probes both fail is left alone, so a span is narrowed and a lost window counted once a window. The phase check runs once, because repeated one-sided steps under jitter walk a phase away from its centre. Every probe of a refresh window counts errors over eight times CHECK_WORDS (32 words at the default). Each slicer then sees 128 samples, which cover every position of the 127-symbol PRBS7 period, because the four phases step through the period four symbols at a time. Shorter probes can miss the one data pattern that fails at an edge. In the ramp case at tt a sequence and the 24 words of traffic after it take 678 to 1,787 words. A sequence completes even if the window closes first.

A count may move 4 counts and a level code 8 codes from its trained value. A step that would go further, or a sixteenth window in a row that asks for a move in the same direction, freezes that loop and raises cal_fail; the codes then stay where they are. A phase code that would leave 0 to 127, or a phase whose present code fails in an outward search, raises cal_fail as well. A reference may move 8 codes from the value that step 5 or the last idle exit set. A step beyond that, or a sixteenth window in a row in which both probes fail on a span already narrowed to the reference itself, freezes that reference and raises cal_fail, and LANE_STATUS bit 3 shows it.

idle_req in traffic turns the current stages off and keeps every code. Refresh windows in idle run the ZQ steps only, with no level step and no phase check. When idle_req falls, the stage is turned on and the controller waits EXIT_SETTLE words. It then re-centres the phases. A phase whose inner probes do not both pass finds both ends of its span again by walking out from its code, and a code that fails itself first tries the codes on either side, one step further each probe, up to PHASE_SPAN away. The references are then swept as in step 5 and checked as in a refresh window. Each check repeats until every inner probe passes or EXIT_ROUNDS checks have run, and STATUS bit 30 is set when a check ran out of rounds. Every probe of the exit counts over four times CHECK_WORDS. Traffic resumes after the references. The first refresh window after idle exit reads the levels without stepping them.

9.5 Logic bench
---------------

The logic bench, ``benches/logic.py`` (``make logic``), runs the controller in Verilator under cocotb with the lane model's Plant on lane 0, one Plant for each populated lane, from the committed model sets ``segboostdq/model/sets/CORNER.json``. Those sets were written by ``tools/model_sets.py`` from schematic block runs. A testbench module rebuilds each lane's sent word from the two beats of the serialiser, and the cocotb loop hands the Plant the static ports on every change, the sent symbols and a held symbol when all sixteen are equal, and returns its decisions and the cal comparator output once a word. The Plant's receive path is skipped on words where no step reads it (reset, ZQ, levels, idle and the cal part of a refresh window), with the last six of those words sent through it before the next word that is read, so its history stays unbroken. The reset test runs in Icarus Verilog, whose four-state values show an unknown output that Verilator's two-state model would hide. It holds rst_n low for 8 words and then checks every bit of every output on each of 64 words for an unknown or floating value.

The table below gives the cases and their results in a run of the logic bench alone (``signoff sim signoff/segboostdq.toml logic``, 18 cases, 18 pass), made after the refresh probes were lengthened to the PRBS7 period. A training case passes when train_done is high, cal_fail is low, the settled TX levels of the found codes (TAPEN low, post off, on the Plant) give an outer swing within two DAC steps of SWING and a level ratio of at least 0.95, and traffic after training has no decision error.

.. list-table::
   :header-rows: 1
   :widths: 22 30 34 14

   * - Case
     - Model set and condition
     - Checked
     - Result
   * - training_tt
     - tt at 25 C
     - training from reset, then 256 words (12,288 decisions) of traffic
     - pass, 0 errors
   * - training_ss_hot, training_ss_cold
     - ss_hot at 100 C, ss_cold at 0 C
     - as training_tt
     - pass, 0 errors
   * - training_ff_cold
     - ff_cold at 0 C
     - as training_tt
     - pass, 0 errors
   * - cal_offset_plus_20mv, cal_offset_minus_20mv
     - tt, cal comparator offset of +20 and -20 mV
     - as training, with counts within one and settled levels within 1.5 DAC steps of the run without offset
     - pass at +20 mV (levels within 0.1 mV) and at -20 mV (levels within 2.3 mV)
   * - slicer_offsets_3sigma_a, _b
     - tt, slicer offsets of +3 and -3 sigma (20.1 mV) alternating, and the opposite pattern
     - as training
     - pass
   * - phase_one_ui
     - tt, strobe of phase 2 one UI (62.5 ps) late
     - as training; step 6 must find one offset for all phases
     - pass, phases 69, 68, 11, 67 at offset 49
   * - refresh_idle
     - tt, idle with three refresh windows, C0 written 4 codes up in idle, eight windows after exit
     - no code moves in idle; the first window after exit leaves the levels alone and the second steps C0 back by one; then 128 words of traffic with no error
     - pass, C0 back from -23 to -24 in the second window after exit
   * - phase_outward
     - tt, the same run, Plant jitter raised from 0.5 to 4 ps rms before three windows
     - one window searches outward (at least two probes longer than the shortest); no cal_fail and no phase moved by more than 4 codes
     - pass, windows of 969, 930 and 1,752 words
   * - idle_exit_65c
     - tt, trained at 25 C, idle with three windows while the Plant moves to 65 C
     - 256 words of traffic after exit with no error and no cal_fail
     - pass, 0 errors in 11,760 decisions, exit in 3,199 words
   * - idle_exit_0_100c
     - ss_cold, trained at 0 C, idle with three windows while the Plant moves to 100 C
     - as idle_exit_65c
     - pass, 0 errors in 11,760 decisions, exit in 2,092 words
   * - rzq_open
     - tt, RZQ opened after training, eight refresh windows
     - cal_fail raised; counts within 4 of their trained values and unchanged after the flag
     - pass, flagged in window 5 at 43 counts (trained 47)
   * - decision_streak
     - tt, RZQ opened after training, both counts written back to their trained values before each of 17 windows
     - the pull-up asks for the same move in every window and is frozen with cal_fail in window 16, not before
     - pass
   * - ramp_0_100c
     - tt, trained at 0 C, 28 refresh windows while the Plant moves to 100 C, 24 words between windows
     - no cal_fail, level ratio at least 0.95 in every window, no decision error between windows
     - pass, ratio 0.984 or more over 28 windows, 0 errors in 14,784 decisions
   * - timeout
     - tt, TIMEOUT of one unit (256 words)
     - the pull-up search overruns: cal_fail and the time-out flag raised, failing step 1, train_done low
     - pass
   * - bad_writes
     - no Plant
     - 21 refused writes of section 9.2 leave their register, set the flag and the address
     - pass

The ramp case made one error in the window at 52 C until the refresh probes covered the whole PRBS7 period and the checks were repeated while a code still stepped (Failures, sections 8.13 and 18.1). On the model sets of the first cells, training stopped at the slow corners in the symbol offset step; with the sets characterized from the present cells it passes at all four corners.

The codes that training found in the same run are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 14 40

   * - Corner
     - count_pu, count_pd
     - cm_c
     - cm_p
     - phase, symbol offset
   * - tt
     - 47, 47
     - -27, -19, -8, 0
     - 7, 5, 2, 0
     - 69, 69, 70, 67 at 49
   * - ss_hot
     - 59, 57
     - -28, -19, -11, 0
     - 6, 4, 2, 0
     - 55, 56, 56, 49 at 48
   * - ss_cold
     - 56, 55
     - -29, -20, -12, 0
     - 6, 4, 2, 0
     - 73, 73, 74, 69 at 48
   * - ff_cold
     - 38, 38
     - -26, -18, -8, 0
     - 8, 6, 3, 0
     - 53, 55, 53, 56 at 46

The bench prints failures = 0, cal_fail_flagged = 1 and unknown_outputs = 0, with 18 cases and 19 outputs checked over 64 words by the reset test. In Verilator it took 134 CPU s run alone on the working tree of this release, about 7 s a case, and printed every case's codes and figures as the Icarus bench did in the CI run of c1a8616, whose span was 237 s with two simulations side by side (about 470 CPU s). Its span in the CI run of d5c17e2 was 95 s. The planted fault ``tests/faults/logic_level_clamp.patch`` centres the refresh clamp of every level code on the trained C0. On a copy with the patch, five cases fail (refresh_idle, phase_outward, rzq_open, ramp_0_100c and decision_streak), because a C1 or C2 step freezes the level loop and raises cal_fail early, and cal_fail_flagged falls to 0 (``signoff sim signoff/segboostdq.toml logic`` on the patched copy), while the same bench without the patch passes every case. Synthesis with Yosys (``read_slang``, ``synth -flatten``) reports no latch and no problem; the size is given in Failures, section 8.8.

.. figure:: training_trace.png
   :width: 90 %

   Codes of lane 0 against the word during training on the tt model set at 25 C, seed 1, drawn by ``make training-plot`` from ``training.train``; RTL in Verilator with the Plant, which redraws the earlier Icarus figure bit for bit.

Other benches call ``segboostdq.training.train(model_set, temp_c, seed, workdir)`` for the code set of lane 0 at their own corner, with the keys of ``segboostdq/codes.py`` (phase codes of seven bits), the trace, train_done and cal_fail. ``training.idle_exit`` and ``training.ramp`` run the model bench's scenarios after the same training, and ``training.idle_exit_and_ramp`` runs both on one training, each going on from a copy of the simulator made at its end (``fork``), with the same result as two runs.

10 Lane model
=============

The lane model (``segboostdq/model/``) describes the lane as the byte controller and the lane bench see it. It is built at each corner from short ngspice block runs through the corner's header and the built cell netlists, and it is written as a model set (JSON). ``tools/model_sets.py`` (``make model-sets``) writes the four committed sets ``segboostdq/model/sets/{tt,ss_hot,ss_cold,ff_cold}.json``, which the logic bench reads, and the ``model`` bench (``benches/model.py``) builds its own set at the corner it runs, with no file shared between benches. Every figure in this section comes from the model, built from schematic block runs.

10.1 Block runs
---------------

The table below lists the block runs of one corner. Runs marked 0 and 100 C are made at both temperatures with the corner's process, supply and RC scale, and the model interpolates linearly between them. The step runs are made at whichever of 0 and 100 C lies nearer the corner's temperature. A model set made for the lane or driver bench holds the corner's own temperature alone, with every run made there once (section 5). Every deck runs with KLU, and a deck that fails under KLU is run again with the default solver (``block_runs_default_solver`` counts those). The CPU seconds are those of ngspice in the model bench at tt (``signoff sim`` on a machine shared with other runs, schematic), 190 s in all.

.. list-table::
   :header-rows: 1
   :widths: 14 36 36 14

   * - Run
     - Circuit
     - Gives
     - CPU s at tt, 0 and 100 C
   * - slices, 0 and 100 C
     - 8 sst_slice pulling up, 8 pulling down, rx_term at code 48, pad swept over 0 to VDDQ
     - Unit pull-up, pull-down and termination resistance at VDDQ/2 and their slope against the pad voltage
     - 0.5, 0.7
   * - current, 0 and 100 C
     - cm_bias and one cm_boost whose code, symbol and pad sources are stepped between operating points: full-scale push with 0.245 V of headroom and branch 0 at codes 8, 16, 32 and 63 sinking at 0.245 V at both temperatures; at the step runs' temperature only, branch codes 8, 16 and 32 at each of the four symbols and the full scale swept from 0.02 to 0.42 V
     - Current against code and push against sink at both temperatures; Early voltage, headroom knee and which branches each symbol switches on at one
     - 4.9, 6.4
   * - dac, 0 and 100 C
     - vref_dac at nine codes from 0 to 255
     - DAC transfer
     - 0.4, 0.3
   * - launch, 0 and 100 C
     - Bench quarter-rate clocks through clkbuf into qmux, running from t = 0, one UI of symbol 0 in slot 0 of the second frame; MAIN and POST each drive a predriver and one cm_boost input; 8 slices and cm_boost on a resistive pad
     - Bench Q edge to MAIN for falling and rising symbols; bench Q edge to the TX pad, whose drift over temperature moves every sampling instant
     - 14.9, 19.2
   * - pulse, one temperature
     - Symbol steps from 3 to 0 and back from bench buffers: 8 slices behind a predriver with the rest of the calibrated driver as its DC resistance, and cm_boost sinking code 32, each through spice/channel.sp to rx_term at the nominal count
     - Falling and rising far-pad steps of the SST and current-stage groups
     - 45.6
   * - slots, with the pulse run
     - Bench quarter-rate clocks through clkbuf into qmux, its four streams stepped with 64 PRBS7 bits as the ser2 stages step them; MAIN drives a predriver into 32 slice inputs and a second predriver for the current stage's input
     - Each slot's delay from its Q edge to the bus, the mean of its rising and its falling edges, against slot 0's
     - 35.1
   * - fext, with the pulse run
     - One neighbour pulsed by one level for one UI through spice/channel.sp, the victim held by 50 ohm at both ends, over the 1.5 ns window only
     - FEXT pulse
     - 0.4
   * - strobe, 0 and 100 C
     - Bench strobe through the strobe trace, strobe_rx and strobe_qgen into four phase_dly inputs
     - Delay from the bench strobe edge to each phase_dly input
     - 23.7, 21.8
   * - phase, 0 and 100 C
     - phase_dly at five codes from 0 to full scale, loaded by three strongarm clock inputs; the top code runs first, and the others stop 0.35 ns plus its delay after the start
     - Delay against code
     - 16.8, 15.6
   * - bias
     - cm_bias alone, EN rising, ideal 100 uA reference
     - Settling of VBN and VBP to 0.2 % of their moves, which is 1 % of a square-law current near 0.1 V of overdrive
     - 8.4
   * - dac_step, the corner's temperature
     - vref_dac under one strongarm input with its clock low, its code stepped from 128 to 64 through 200 ohm with 15 ps edges, beside a copy held at code 64; 20 ns at a 20 ps step limit
     - Time to a quarter code of the step, and the time constant that gives it for a first-order step
     - 2.6 (CI run of 52f473d)
   * - slicer
     - strongarm against vref_dac at code 128, INP ramped by 16 mV over 24 clock edges
     - Systematic slicer offset against the reference's quiet value, with the kickback that the reference carries at each decision
     - 10.7

The characterization reads every port list from the built netlists. It drives cm_boost through its branch code ports (B0_0 to B2_6) or, on today's cell, through the level-code ports (C0_0 to C3_6) with C(s) the sum of the branches on at s, and it runs phase_dly through as many code bits as the cell has, mapping a 6-bit cell onto the 7-bit code by its upper six bits. Every run in this section was made on today's cells: the level-code cm_boost and the 6-bit phase_dly. zq_replica and cal_swap are not built, so the replica is taken as the unit slice at 1:4 against 200 ohm, and the cal path as an ideal swap.

10.2 Equations
--------------

The settled TX pad is found by balancing the currents into it. Each enabled slice of a group pulls up or down as its group's data bit says, through a unit resistance R(V) = r (1 + k (V - VDDQ/2)) divided by the number of slices. The termination pulls towards VDDQ through the channel's 3 ohm. Each current-stage branch that the symbol switches on, as the branch map of the current run found, adds its code's current from the code table, scaled by 1 + (headroom - 0.245 V)/V_A and cut off linearly below the knee of headroom. The far pad divides the TX pad's distance from VDDQ between the termination and the channel. With TAPEN high the post slices and the post branches see the inverse of the previous symbol, and a post branch code that would push is held at zero.

In traffic, each symbol's far-pad level is split into an SST part, indexed by the symbol and the post bus symbol, and a current-stage part. The two parts are exact for any held pair of symbols. The far pad is the level of the oldest symbol in the window plus each later change of level times the group's rising or falling step at the sampling delay. Each step is divided by the settled shift that the DC laws give for its run, and what the 1.5 ns window misses (3 to 6 %) is ramped in over the next 64 UI. From three UI after the main cursor both steps of a group take their mean. Each step starts at the qmux delay of its own edge, so the time axis begins at the bench Q edge of the launching slot. In the pattern eyes, a symbol that leaves in 4:1 slot q moves its steps by that slot's delay against slot 0 from the slots run; the Plant that the training samples does not carry it. The two neighbours add their levels times the FEXT pulse.

Phase q samples its slot at the strobe delay of phase q plus the phase_dly delay of its code, less the drift of the TX delay from the step run's temperature, plus one frame offset common to the four phases. A slicer decides 1 when the far pad plus its offset and noise is above its DAC reference. The cal comparator decides on the selected node against the cal DAC with its offset, and the swap exchanges its inputs, which inverts the offset's sign. After EN rises, the current stage's currents rise as 1 - exp(-t/tau), with tau the settling time over ln 100.

Each DAC output, the cal reference and the twelve slicer references, moves from where it stands toward its new code's static voltage as exp(-t/tau_dac), with tau_dac the dac_step run's time to a quarter code over the log of the step over a quarter code. A slicer decides against its reference at its slot's sampling time, and the cal comparator against the cal reference at the time of its clock edge. In the logic harness (``segboostdq/harness.py``) the comparator decides on every rising edge of cal_clk at the Plant's time of that word edge, draws again for a new setting of the cal path, and draws again at the next edge while the reference was still moving at its last decision; between decisions it holds, as its latch does. Every word moves the Plant's time by one word, whether or not the receive path is read on it.

Peak distortion is the worst case of the same sum over every symbol sequence, found by dynamic programming over pairs of symbols, with each neighbour's FEXT taken at its worst. The error-rate estimate adds a Gaussian tail for every sample of the 127-symbol pattern at each eye's centre, with the noise and the jitter times the local slope of the far pad. Gray mapping makes one symbol error one bit error.

10.3 Noise and jitter
---------------------

ngspice's transient carries neither noise nor jitter, so the model takes both from five further block runs at the corner's own temperature: the voltage noise at the slicer input (sigma_v) and the random jitter of the sampling clock (sigma_t). Every model set with the receive part carries them, and the error-rate estimate uses them. The Plant, on which the model, lane and logic benches run training and traffic, still draws the assumed 0.5 mV and 0.5 ps with fixed seeds (``plant_rms_mv`` and ``plant_jitter_rms_ps`` in the set), because with the derived figures the model bench's idle exit at tt and two of the logic bench's cases made traffic errors (Failures, section 23.3). Setting ``PLANT_NOISE`` in ``segboostdq/model/characterize.py`` to ``derived`` hands the Plant the runs' figures. The runs are listed below with their CPU seconds in ``tools/model_sets.py`` at tt (schematic). The noise analyses run with the default solver, because KLU breaks ``.noise``, at 10 points a decade from 1 MHz to 1 THz (61 points); noise below 1 MHz is left to the offset calibration and the phase tracking.

.. list-table::
   :header-rows: 1
   :widths: 14 46 30 10

   * - Run
     - Circuit
     - Gives
     - CPU s at tt
   * - noise_pad
     - ``.noise`` of the RX pad against the slicer's reference: the channel behind the calibrated driver's DC resistance, which holds the pad at the middle reference, both neighbours terminated, 200 fF pads, rx_term at the nominal count, the twelve strongarm inputs with CK low, vref_dac at code 128
     - Noise of the termination and receive path at the slicer input
     - 1.3
   * - noise_slicer
     - ``.noise`` of the strongarm's input pair and tail, copied from the cell, CK high, inputs at the reference, drains held 0.1 V below VDD through noiseless sense resistors, referred to INP; one decision of the whole cell
     - The strongarm's input-referred noise density and its integration time
     - 0.3
   * - noise_strobe
     - ``.noise`` of the strobe trace, strobe_rx and strobe_qgen at their operating point, at each of the four limiter inputs
     - Noise of the linear strobe path
     - 0.8
   * - noise_edges
     - Transient of the bench strobe through strobe_rx and strobe_qgen into phase 0's phase_dly at its middle code and three strongarm CK pins, 1.3 ns
     - Slope of each limiter input and the edge of each of the 16 inverter outputs from the limiter input to CK
     - 11.5
   * - noise_devices
     - ``.noise`` of nmos_lvt and pmos_lvt of 4 fins, fully on with the drain at VDD/2
     - Drain current and its noise density per fin
     - 0.0

The strongarm integrates its input from CK's half swing until the common mode of its latch nodes has fallen to 70 % of VDD, where the cross-coupled PMOS begin to conduct. The pad's noise and the strongarm's input-referred noise are both taken through that window as an integrate-and-dump, ``|H(f)|^2 = sinc^2(pi f T)``, and added in power to give sigma_v. A seeded transient at tt checked this window: a ``trrandom`` source of the input pair's input-referred white density (5.5 nV per root hertz, 1 ps samples) on INP of one strongarm gave 294 decisions at -1.5, 0 and +1.5 mV, whose probit fit has a sigma of 1.56 +- 0.17 mV against 1.49 mV from the window (93 CPU s, a scratch run outside the bench).

The jitter of each phase has a linear part and a switching part, added in power, and sigma_t is the worst of the four phases. The linear part is the noise at the phase's limiter input, taken through the window of the first limiter stage's edge (from 10 % of its swing to its mid-swing), over the limiter input's slope at its mid-swing. Each of the 16 inverter outputs from there to the slicers' CK pins adds the noise charge that its pulling device gathers over its own edge window, over that device's current: sigma^2 = S tau / (2 n I^2) for n fins of one-sided current noise density S and current I a fin, which is the node's noise voltage over its slope with the node's capacitance cancelled. A seeded ``trrandom`` transient of these stages was tried and was too slow for the bench (Failures, section 23.1). As a check at tt, phase_dly alone behind a bench clock, with seeded sources of both devices' noise on its 12 inverter outputs at ten times their size, moved 15 CK edges by 0.39 +- 0.07 ps rms (scaled back) against the same deck without them, where the per-stage sum gives 0.27 ps for the same sources (160 CPU s, scratch runs outside the bench). The per-stage sum may thus be about a third low, which would move sigma_t by under 1 % at every corner. The table below gives the figures of ``tools/model_sets.py`` at the four corners (schematic block runs, model).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Temperature of the runs
     - 25 C
     - 100 C
     - 0 C
     - 0 C
   * - sigma_v at the slicer input
     - 1.50 mV
     - 1.67 mV
     - 1.29 mV
     - 1.49 mV
   * - Pad and reference, strongarm
     - 0.12, 1.49 mV
     - 0.13, 1.66 mV
     - 0.11, 1.29 mV
     - 0.12, 1.48 mV
   * - Strongarm integration time
     - 6.5 ps
     - 9.2 ps
     - 9.3 ps
     - 4.8 ps
   * - sigma_t, worst phase
     - 2.10 ps
     - 3.93 ps
     - 2.54 ps
     - 1.92 ps
   * - Linear part, worst phase
     - 2.08 ps
     - 3.91 ps
     - 2.52 ps
     - 1.91 ps
   * - Switching part, 16 stages
     - 0.26 ps
     - 0.40 ps
     - 0.31 ps
     - 0.20 ps
   * - Noise at the limiter inputs
     - 0.66 to 0.69 mV
     - 0.70 to 0.76 mV
     - 0.63 to 0.67 mV
     - 0.61 to 0.63 mV
   * - Slope of the limiter inputs
     - 0.32 to 0.38 mV/ps
     - 0.18 to 0.25 mV/ps
     - 0.25 to 0.35 mV/ps
     - 0.32 to 0.43 mV/ps
   * - CPU seconds of the five runs
     - 13.9
     - 11.1
     - 11.6
     - 9.9

The model bench prints these figures beside their counts (61 noise points, four phases, 17 edges). At tt and ss_hot it gave the same sigma_v and sigma_t as the table, and an error-rate estimate of the worst eye of 1e-6.2 and 1e-4.8, against 1e-57 and 1e-80 with the assumed values; its five noise runs took 13.7 and 11.7 CPU s of its 213 and 211 s of block runs, and its idle exit and ramp rows were met with the Plant's assumed values (``signoff sim signoff/segboostdq.toml model --corner tt`` and ``--corner ss_hot``, schematic block runs, model).

The strongarm gives nearly all of sigma_v. The limiter inputs of strobe_qgen give nearly all of sigma_t. strobe_rx's gain at 4 GHz is below one, so the sine reaches them at only about 26 mVpp at tt, and their slope is small against their noise. A three-stage strobe_rx cut sigma_t to 0.66 to 1.16 ps, but the lane made slicer errors with it at three corners and it was taken back (Failures, sections 23.3 and 26). The cal comparator's noise is still the model's assumption of 0.3 mV rms, and the slicers' default offsets are drawn with the assumed spread of 6.7 mV (15 mV over the square root of the input pair's 10 fins, times the square root of 2). A model set of the transmit part alone, as the driver bench makes, keeps the assumed 0.5 mV and 0.5 ps, marks them assumed and gives no error rate. The logic bench's case ``refresh_idle_outward`` sets its own 4 ps of jitter as a stress and keeps it.

10.4 Figures at the corners
---------------------------

The table below gives the model's figures at each corner in the CI run of this release, with a code set found on the model in Python (slice counts nearest 50 ohm, current codes for a 420 mV outer swing with equal steps, references and phases at the centres of the pattern eyes, slicer offsets trimmed). The eyes are those of the 127-symbol PRBS7 pattern with both neighbours driven by the pattern rotated by 42 and 85 symbols. Model sets from ``tools/model_sets.py``, figures from ``benches/model.py``'s evaluation of them (model).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Slice count nearest 50 ohm
     - 46
     - 58
     - 55
     - 39
   * - Eye heights on the pattern (eyes 0, 1, 2)
     - 38.2, 32.4, 34.7 mV
     - 50.3, 52.0, 50.5 mV
     - 55.2, 46.7, 50.7 mV
     - 35.3, 35.3, 34.6 mV
   * - Eye widths
     - 0.52, 0.55, 0.52 UI
     - 0.38, 0.44, 0.47 UI
     - 0.39, 0.42, 0.50 UI
     - 0.30, 0.45, 0.31 UI
   * - Peak-distortion eyes, FEXT at its worst
     - -17.0, -15.5, -18.7 mV
     - 5.4, 12.5, 15.3 mV
     - 5.9, 5.4, 7.1 mV
     - 10.0, 9.6, 9.6 mV
   * - Error-rate estimate, worst eye (derived noise and jitter)
     - 1e-5.1
     - 1e-5.1
     - 1e-8.7
     - 1e-5.3
   * - Middle eye on the lane's pattern and alignment
     - 50.2 mV
     - 54.8 mV
     - 52.8 mV
     - 34.0 mV
   * - Smallest eye with the codes held at 0 and at 100 C
     - 32.0, 33.7 mV
     - 48.7, 50.3 mV
     - 46.7, 48.3 mV
     - 34.6, 35.4 mV
   * - phase_dly range and largest step at 0 C
     - 127 ps, 1.01 ps
     - 137 ps, 1.10 ps
     - 137 ps, 1.10 ps
     - 123 ps, 0.98 ps
   * - Current-stage settling after EN
     - 9.2 ns
     - 12.4 ns
     - 11.6 ns
     - 7.0 ns
   * - Reference settling to a quarter code after 64 codes (time constant)
     - 0.54 ns (0.097 ns)
     - 0.72 ns (0.129 ns)
     - 0.71 ns (0.128 ns)
     - 0.39 ns (0.070 ns)
   * - ngspice CPU seconds of the block runs
     - 207
     - 196
     - 193
     - 197

The budget below is from the model bench of the CI run of e3915c4, before the noise and jitter were derived, and uses the assumed noise. The voltage and timing budget at tt follows, for each eye on the pattern with the same codes (model). The noise allowance is 2 x 7.03 sigma of the assumed noise, the width a bit error rate of 1e-12 needs.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Item at tt
     - Eye 0
     - Eye 1
     - Eye 2
   * - ISI on the pattern, neighbours quiet
     - -8.8 mV
     - -9.9 mV
     - -13.1 mV
   * - FEXT from both neighbours on the pattern
     - -14.1 mV
     - -19.7 mV
     - -15.1 mV
   * - Eye on the pattern
     - 37.8 mV
     - 31.1 mV
     - 33.8 mV
   * - Noise allowance
     - -7.0 mV
     - -7.0 mV
     - -7.0 mV
   * - Left against the specification's 16 mV
     - 14.8 mV
     - 8.1 mV
     - 10.8 mV
   * - Eye width
     - 30.2 ps
     - 31.2 ps
     - 34.2 ps
   * - Phase code step at 0 C, jitter allowance (2 x 7.03 x 0.5 ps)
     - 1.01, 7.0 ps
     - 1.01, 7.0 ps
     - 1.01, 7.0 ps

The drift of the sampling instant with codes held, 15 to 23 ps between 0 and 100 C over the phase codes in use (the model's timing tables at the four corners), takes a large share of the lower eyes' width, which is why the phase codes are tracked in refresh windows. The first table of this subsection comes from the model benches of the CI run of this release (6b7c910). Its error-rate estimates use the derived noise and jitter of section 10.3, and with a sampling jitter of 1.9 to 3.9 ps rms they come out at 1e-5.1 to 1e-8.7 for the worst eye, so the strobe path's slope must be raised before any low error rate is claimed (pending row plant_noise_assumed).

10.5 Model against transistors
------------------------------

``lanemodel.lane_middle_eye_mv(model_set, codes, temp_c=None, aggressors=True)`` returns the model's middle eye height in mV and the 127 symbols counted, on the lane's own pattern: the same sequence, lead-in and neighbours as the transistor lane, each neighbour symbol sent with the victim symbol of the same index and its crosstalk in step with the victim at the TX pads (``lane_pattern_eyes`` moves it by ``phase_ps``), taken from ``segboostdq/lanedeck.py``, and the same codes (``cm_c`` and ``cm_p`` become branch codes as the controller forms them). The far pad is measured with the lane's own eye functions. ``lanemodel.model_error_pct(model_mv, lane_mv)`` gives the difference in percent of the lane's eye. The lane bench prints it as model_error_pct at each corner, with the codes that the corner's training found.

The table below gives the model's middle eye against the transistor lane's in the CI run of this release (section 3.1).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Model against transistors, middle eye
     - 4.5 %
     - 1.7 %
     - 5.5 %
     - 6.6 %

With the first cells and their nominal codes the two stood 120 % apart, because the first current stage took its symbols through a level decoder whose delay depended on the pair of levels, which the model does not carry.

10.6 Model bench
----------------

The ``model`` bench builds its own model set at the corner, then runs the byte controller's RTL on the model through ``segboostdq/training.py``: one training at 0 C, after which the simulation is forked. One branch runs 64 words of traffic, idle with three refresh windows while the lane warms to 100 C, exit without retraining and 256 words of checked traffic; the other ramps to 100 C over 32 refresh windows with traffic between them. The level ratio of each window is taken on the held TX levels with TAPEN low. The table below gives its figures in the CI run of this release (``bash .ci/run`` on a clean clone of e3915c4, model).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Errors after idle exit of 7,840 bits
     - 0
     - 0
     - 0
     - 0
   * - Lowest level ratio over the ramp, 32 windows
     - 0.980
     - 0.972
     - 0.983
     - 0.985
   * - Traffic errors over the ramp
     - 0
     - 0
     - 0
     - 0
   * - Bench run time (span of the run)
     - 388 s
     - 327 s
     - 351 s
     - 375 s

Idle exit is error-free on the model at every corner. With the codes held from 0 C, every phase's error-free span lies about 17 codes earlier at 100 C, so the trained codes fall outside it, and the exit re-centring of section 9.4 finds the spans again before traffic (2,092 to 4,207 words in the logic bench). Without it, the same runs gave 628, 868, 951 and 230 errors in 7,776 bits. The level ratio holds over the whole ramp at every corner. The ramp at tt made one error before the refresh probes covered the PRBS7 period and none after (Failures, section 18.1); the ramp's errors are not a row of this bench.

11 Crossed corners
==================

Beyond the four locked corners, the specification's ranges allow crossings that no locked corner covers: slow and cold at high supply (ss, 0 C, 0.735 V), fast and hot at low supply (ff, 100 C, 0.665 V), and passives against transistors (ss at 100 C and 0.665 V with rscale and cscale 0.85, ff at 0 C and 0.735 V with 1.15). ``make crossed`` runs the block benches, the slicer bench and the driver bench once at each crossing through ``signoff sim --at`` and writes ``doc/crossed_corners.rst`` with every row and its status. It is a make target outside CI. The figures below come from its runs on the cells of this release, with the 257-device current stage and the matched bus dummies (schematic, runs made after the CI run of e3915c4); every code of the driver and slicer benches was trained or trimmed at the crossing itself.

At the two supply and temperature crossings every block row is met: qmux compares 48 UIs of MAIN and POST without error, the current stage's full scale is 4.99 mA at ss, 0 C and 0.735 V and 5.67 mA at ff, 100 C and 0.665 V with its largest step at 2.09 and 2.34 mV, phase_dly spans 128.0 and 148.8 ps with steps of at most 1.10 and 1.32 ps over 128 codes, the strobe's trimmed spacing error is 0.37 and 0.39 ps, the bias ripple is at most 1.06 mV, the ZQ counts are within one count of the driver's, and the slicers' residual offset after trim is 3.38 and 1.88 mV over 20 seeds. The driver meets swing, level ratio and output impedance there (441.2 and 397.8 mVpp, 0.985 and 0.985, 47.3 to 51.8 ohm), while its edge spread and slot skew miss as they do at the locked corners (11.3 and 11.5 ps, 6.5 and 6.0 ps) and its level error is met (2.93 and 2.65 mV; Failures, sections 13 and 19).

Two benches stopped at ss, 0 C and 0.735 V on their first run, because KLU's operating point failed: the driver bench's transient and the slicer bench's untrimmed search. Both now restart where that happens, the driver from the default solver's operating point and the slicer bench with the default solver throughout (Failures, sections 14.1 and 14.2), and the table holds their runs after that change.

At ss with fast passives the driver's output impedance reaches 56.13 ohm at level 1 against the specification's 55 ohm, with 46.20 ohm at level 3 (Failures, section 14.3), and its level error is 4.70 mV; at ff with slow passives the level error is 4.22 mV against 3 mV. The case is listed in ``signoff/pending`` and is not mended in this release. The slicer and ZQ benches meet every row at both passives crossings. Sign-off refused the passives crossings of the six deck benches (qmux, cm_ripple, cm_step, phase_dly, strobe and strongarm), because it requires the deck's own text to use every parameter that a run sets, and these decks take rscale and cscale only through their cells' netlists. The driver bench stands in for the transmit cells there and the slicer bench for strongarm and vref_dac, while phase_dly and strobe have no run at those crossings. This is listed in ``signoff/pending`` with a reason that starts with "tool:".
