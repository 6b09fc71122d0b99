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

The table below gives the lane's figures at tt. They come from the schematic (the leaf cells' xschem netlists with estimated wire loads, no layout), by the run ``signoff sim signoff/segboostdq.toml lane --corner tt`` with the nominal code set of section 5. The transient covers 11.7 ns at a 1 ps step and counts 127 PRBS7 symbols (254 bits) after 40 symbols of lead-in, with both neighbours driven by PRBS7 at the victim's swing. A short run of this kind proves no low error rate, and ngspice adds no device noise in transient.

.. list-table::
   :header-rows: 1
   :widths: 40 22 20 18

   * - Figure
     - tt
     - Specification
     - Status
   * - PRBS7 bit errors
     - 0 of 254
     - 0
     - met
   * - Eye heights at the far pad (eyes 0, 1, 2)
     - 9.09, 12.16, 23.95 mV
     - at least 16 mV each
     - not met
   * - Eye widths at the far pad (eyes 0, 1, 2)
     - 0.125, 0.250, 0.406 UI
     - at least 0.25 UI each
     - not met
   * - Energy per bit, all IP supplies with clock buffers
     - 0.257 pJ/bit
     - at most 0.6 pJ/bit (stretch)
     - met
   * - TX pad levels, held symbols, TAPEN low
     - 280.6, 420.5, 558.7, 700.0 mV
     - 360 mVpp outer swing at least
     - 419 mVpp (DC run of the code script, not the driver bench)

The lower two eyes are the small ones. Level 0 spreads from 407 to 463 mV at the sampling point while level 3 spreads from 595 to 626 mV, because the pulse response of the channel and of the current stage has a long tail that one post tap does not cancel. The far-pad eye is plotted below.

.. image:: eye_tt.png
   :alt: Far-pad eye at tt over 127 symbols

The lane also runs at the other corners with the tt codes, since the codes of each corner come from the controller's training, which is not built yet. The table below gives those runs (``signoff run``, schematic). Impedance, levels, references and phases all move with the corner, so the tt codes do not serve there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bit errors of 254
     - Smallest eye height
     - Smallest eye width
     - Energy
     - ngspice CPU time
   * - tt
     - 0
     - 9.09 mV
     - 0.125 UI
     - 0.257 pJ/bit
     - 1,637 s
   * - ss_hot
     - 24
     - -32.83 mV (closed)
     - 0 UI
     - 0.198 pJ/bit
     - 1,493 s
   * - ss_cold
     - 18
     - -14.75 mV (closed)
     - 0 UI
     - 0.198 pJ/bit
     - 1,579 s
   * - ff_cold
     - 20
     - 26.71 mV
     - 0.297 UI
     - 0.330 pJ/bit
     - 1,743 s The block benches' figures at every corner are in the report of ``signoff run`` (``build/signoff/segboostdq/report.json``).

The block benches give the figures below at each corner (``signoff run`` on the block benches, schematic). Their rows are in section 6.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - qmux: POST errors, TAPEN low and high (48 UI each)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - qmux: MAIN to POST skew
     - 0.13 ps
     - 0.31 ps
     - 0.21 ps
     - 0.07 ps
   * - cm_ripple: VBN ripple under PRBS
     - 0.73 mV
     - 0.51 mV
     - 0.53 mV
     - 1.02 mV
   * - cm_step: largest step of one code at level 0
     - 2.25 mV
     - 2.14 mV
     - 2.04 mV
     - 2.43 mV
   * - cm_step: full scale at 0.245 V
     - 5.40 mA
     - 5.16 mA
     - 4.95 mA
     - 5.78 mA
   * - cm_step: output resistance at level 0, full scale
     - 311 ohm
     - 270 ohm
     - 355 ohm
     - 290 ohm
   * - strongarm: decisions right of 16, CK to output at 2 mV
     - 16, 24.6 ps
     - 16, 34.0 ps
     - 16, 32.5 ps
     - 16, 18.9 ps
   * - phase_dly: delay at code 0, range
     - 64.8, 142.3 ps
     - 89.5, 222.6 ps
     - 80.9, 215.3 ps
     - 50.9, 87.5 ps
   * - phase_dly: smallest and largest step
     - -0.02, 2.99 ps
     - 0.09, 4.37 ps
     - 0.77, 4.46 ps
     - -0.90, 1.93 ps
   * - strobe: largest spacing error before and after trim
     - 0.45, 0.45 ps
     - 5.17, 1.39 ps
     - 4.54, 1.86 ps
     - 2.73, 0.65 ps

The current stage's output resistance at level 0 is 270 to 355 ohm at full scale, lower than the plan's 0.7 kohm, so the pull-down ZQ offset must be taken from these figures. phase_dly is not monotonic at tt and ff_cold under its slicer loads, a listed miss.

The channel model gives 7.000 dB of insertion loss and -30.000 dB of far-end crosstalk from each neighbour at 8 GHz, and its transient pulse differs from the FFT of its S21 by 0.20 % of the peak (``python3 benches/channel.py``). Its description is in ``doc/channel.rst``.

4 Blocks
========

Each leaf cell is an xschem schematic in ``cells/`` with its symbol, netlisted by ``tools/netlist.py``, which adds the wire load. The levels above are hand-written SPICE: ``spice/tx_driver.sp`` (slices, both current stages, bias), ``spice/tx_lane.sp`` (clock buffers, 2:1 and 4:1 stages, predrivers, driver) and ``spice/rx_lane.sp`` (termination, strobe path, references, slicers). The table below lists the cells as built, with their device counts and where they depart from the plan's first sizing targets.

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
     - 114
     - Four transmission-gate latches (stream q open while Q(q+2) is high), a TAPEN select per slot, NAND3 and NAND4 selectors with equal paths for MAIN and POST.
   * - predrv
     - VDD VSS A Y
     - 8
     - Four tapered lvt inverters. The lighter buses carry dummy capacitors to match the main m bus's 32 slice inputs.
   * - sst_slice
     - VDDQ VSS D ENPU ENPD PAD
     - 12 + 2 R
     - NAND and NOR gated pull-up (pmos_rvt 16 fins) and pull-down (nmos_rvt 12 fins), each with 1800 ohm. 12 devices against the plan's 8 to 10, the smallest static form with active-high enables.
   * - cm_boost
     - VDD VDDQ VSS M L EN VBN VBP C0_0..C3_6 PAD
     - 143
     - Pass-tree level decoder, binary sinks (nmos_slvt 32 fins per unit under a 12-fin switch) and sources (pmos_slvt 16 fins under a 6-fin switch). Both instances take their symbols from the qmux outputs, ahead of the predrivers, because the decoder is one predriver slower than a slice.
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
     - 50
     - R-2R of 40 kohm units from VSS to VDDQ with a 3R resistor to VDDQ, which places code 0 at VDDQ/4. 50 devices against the plan's 40, because each of the eight non-inverting switches takes four transistors; 34 devices would invert the code.
   * - strongarm
     - VDD VSS CK INP INN OUTP OUTN
     - 19
     - NMOS input pair of 10 lvt fins, NAND SR latch.
   * - strobe_rx
     - VDD VSS WCKT WCKC OUTP OUTN
     - 9 + 15 R + 8 C
     - POD termination split 25 + 25 ohm with the gate on the tap, two degenerated stages, four poles near 7 GHz. The -3 dB bandwidth is 1.6 to 2.8 GHz against the plan's 6 GHz; the third harmonic at 4 GHz stays below -22 dB at every corner run.
   * - strobe_qgen
     - VDD VSS INP INN P0 P1 P2 P3
     - 32 + 8 R + 8 C
     - RC and CR arms (4 kohm, 10 fF) on each input, AC-coupled into self-biased four-inverter limiters.
   * - phase_dly
     - VDD VSS A T0..T5 Y
     - 38 + 10 C
     - Fourteen inverters, eight of them with binary switched capacitor loads on stages of opposite polarity.
   * - zq_replica
     - VDDQ VSS EN U0..U5 D0..D5 ZQ ZQPD
     - 78 + 18 R
     - Binary 1:4 copy of the slices: two pull-up copies under U (count_pu), one to ZQ against RZQ and one to ZQPD, and pull-down legs under D (count_pd) on ZQPD. Separate U and D ports and a second node replace the plan's PDMODE (section 7).
   * - cal_swap
     - VDD VSS SEL PDSEL SWAP PAD ZQ ZQPD VREF INP INN
     - 34 + 2 C
     - Select decode and LVT transmission gates; PDSEL picks ZQPD over ZQ, which the plan's single SEL could not.

5 Codes
=======

The transistor lane runs with a nominal code set for tt, ``codes/lane_tt.toml``, written by ``tools/nominal_codes.py`` (``make codes``) from short runs of the schematic at tt. The byte controller will replace it with the codes that its training finds on the model. The table below gives each code and how it was found.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Code
     - Value
     - Found by
   * - count_pu, count_pd
     - 47, 47
     - DC run of tx_driver with the pad forced to VDDQ/2: 50.1 ohm pull-up and 49.6 ohm pull-down at 47 slices.
   * - post_count
     - 12
     - Post share of 25 %, split 8 and 4 between the planes.
   * - term_count
     - 47
     - The pull-up count, as the replica and the termination share it.
   * - cm_c
     - -25, -18, -9, 0
     - Held symbols with TAPEN low and the far end terminated, codes bisected until the TX pad sits at 280, 420 and 560 mV below a level 3 of 700 mV (420 mV outer swing).
   * - cm_p
     - 6, 4, 2, 0
     - w (abs(C0) - abs(C(3-j))) for post symbol j, with w = 12/47.
   * - vref
     - 143, 168, 199 on every phase
     - Thresholds of the far-pad eyes in a PRBS run at mid-range phase codes (468, 519 and 582 mV), through the DC transfer of vref_dac.
   * - phase
     - 20, 20, 20, 20
     - Eye centre in the same run against each phase's rising edge, moved by phase_dly's delay against code (17 codes run, about 2.2 ps a code).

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
     - ``benches/lane.py``: the transistor lane with every leaf cell, pads, channel and aggressors, PRBS7 with 40 symbols of lead-in and 127 counted symbols; slicer decisions of all twelve slicers against one sent sequence with one latency
     - bit_errors, bits_compared, eye_height_mv, eye_width_ui, energy_pj_per_bit
   * - channel
     - ``benches/channel.py``: AC and pulse of the channel model, no corners
     - loss_8ghz_db, fext_8ghz_db, pulse_error_pct
   * - qmux
     - qmux and predrivers under their bus load, TAPEN low and high (review finding 4)
     - post_vs_main_tapen0_errors, post_vs_main_tapen1_errors, post_vs_main_tapen1_uis
   * - cm_ripple
     - cm_bias and cm_boost under 16 GBd PRBS at the pad (finding 6)
     - vbn_ripple_mv, vbp_ripple_mv
   * - cm_step
     - cm_boost step per code at level 0, full scale at 0.245 V, output resistance (findings 9, 11)
     - step_max_mv, full_scale_ma
   * - phase_dly
     - phase_dly over all 64 codes, loaded by three slicers (finding 7)
     - range_ps, step_min_ps
   * - strobe
     - strobe trace, strobe_rx, strobe_qgen and four phase_dly with their slicers; spacings before and after per-phase trim (finding 1)
     - trimmed_spacing_error_max_ps
   * - strongarm
     - one slicer against a vref_dac reference at +-2 and +-10 mV
     - decisions_correct
   * - zq
     - ``benches/zq.py``: unit slices, zq_replica count sweeps against RZQ and against the pull-up, and the cal path on known inputs (review findings 3, 8, 9)
     - pu_count_error, pd_count_error, counts_swept, cal_decisions_correct
   * - slicer
     - ``benches/slicer.py``: 20 seeded slicers with their own seeded vref_dac, clocked through phase_dly, untrimmed and trimmed searches (section 8)
     - residual_offset_mv, offset_sigma_mv, seeds, trimmed_decisions

The measurement code of the lane (``segboostdq/``) has its own tests in ``tests/``, run by ``make test``: signals with known answers, unequal eyes in both orders, and missing or garbled waveform files, which must fail. The planted fault ``tests/faults/qmux_post_polarity.patch`` takes the slot-0 POST data without its inversion; sign-off plants it in a copy and requires the qmux row to fail.

Mismatch is not simulated in the lane, only in the slicer bench. The driver bench, the model bench, the logic and its flow are not built yet, and their rows stand in ``signoff/pending`` with their reasons.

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

The cal comparator path, ``spice/cal_path.sp``, is a strongarm behind ``cal_swap``, with its own vref_dac as reference. cal_swap selects the reading and can exchange the comparator's inputs, so that every reading can be taken twice and the two trip codes averaged. The reference passes through an always-on gate of the same size as the select gates, so both comparator inputs pass two equal gates, and each input is held by 20 fF against the comparator's kickback (Failures, section 3.1). The table below gives the controls.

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

At tt the unit slices give 50.07 ohm pull-up and 49.63 ohm pull-down at 47 slices, as the whole tx_driver did in the DC run of the code script (50.1 and 49.6 ohm). Both replica nodes cross VDDQ/2 at the driver's own 50 ohm count at every corner, except the pull-down at ff_cold, which lands one count low: there the pull-up count leaves the replica 1.1 % above 200 ohm, and the pull-down follows it, as it is meant to. One count moves ZQ by 2.9 to 5.0 mV, above the 2 mV step of the cal reference, so the loop can resolve every count. The counts run up to 59 of 63 at ss_hot. Mismatch is not applied in this bench, so the cal comparator's own offset, which swap averaging cancels, is not exercised here.

8 Slicer offset
===============

The slicer bench (``benches/slicer.py``) measures the offset of 20 slicers with mismatch, before and after trim, on transistors. Seeds 1 to 20 each draw a threshold shift for every FinFET of one strongarm and of its own vref_dac (51 devices, 1,020 in all) with a sigma of 15 mV / sqrt(nfin), in netlist order, and set it as the instance parameter ``delvtrand`` of the BSIM-CMG model. A two-device deck showed that ngspice takes the parameter on an OSDI instance: +50 mV raised the drain current of a 2-fin nmos_lvt at 0.35 V gate bias from 12.8 to 21.7 uA, so a positive value lowers the threshold. The sign does not matter for a symmetric draw.

Each seeded slicer reads its input through 25 ohm and 200 fF, like the pad, against its own seeded reference, and its OUTP drives a bench buffer as in the lane. The slicers are clocked at 4 GHz as in the lane: a bench buffer and a phase_dly drive each group of three, and the last group carries a plain slicer as its third load. phase_dly runs at code 0, so that none of its load switches conducts (Failures, section 3.2), and its output buffer, which shapes the slicers' clock edge, is the same at every code. The bench reads phase_dly's ports from the built netlist, so it runs with six or seven trim bits. The trip target is 0.72 VDDQ (504 mV at tt), near the middle reference, and the nominal code is 160.

Each search is one transient in which the control script pauses 150 ps after every clock edge of the slicers, reads OUTP and OUTN of each slicer, and sets that slicer's next input by successive approximation. The first run, at code 160, takes five decisions over +-32 mV (2 mV resolution). Each seed's code then moves by the rounded difference between the target and its trip point, in steps of 0.75 VDDQ / 256. The second run, at the trimmed codes, takes four decisions over +-6 mV (0.75 mV resolution), and the residual offset is its trip point less the target. The trip point is placed between the highest input decided low and the lowest decided high (``segboostdq/offset.py``); a record that does not cross, or whose outputs are not complementary, fails the bench. Each code set has its own operating point, because the reference takes about 60 ns (30 kohm, 2 pF) to settle. The step limit is 2 ps, and 1.5 ps at ff_cold, where 2 ps stopped the transient.

The table below gives the results from the schematic, run by ``signoff sim signoff/segboostdq.toml slicer --corner CORNER``. ngspice adds no noise, so each trip point is deterministic.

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
     - 9.64 mV
     - 9.78 mV
     - 9.46 mV
     - 9.82 mV
   * - Untrimmed offset mean; largest
     - 2.50; 21.00 mV
     - 2.30; 21.00 mV
     - 2.00; 21.00 mV
     - 3.00; 21.00 mV
   * - Residual offset after trim, worst seed (row at most 5 mV)
     - 1.88 mV (seed 9)
     - 1.88 mV (seed 2)
     - 1.88 mV (seed 1)
     - 2.62 mV (seed 18)
   * - Decisions untrimmed, high
     - 100, 44
     - 100, 46
     - 100, 47
     - 100, 43
   * - Decisions trimmed, high
     - 80, 43
     - 80, 41
     - 80, 44
     - 80, 42
   * - Step limit; first slicer clock edge
     - 2 ps; 108 ps
     - 2 ps; 140 ps
     - 2 ps; 130 ps
     - 1.5 ps; 89 ps
   * - ngspice CPU time (budget 120 s)
     - 92 s
     - 97 s
     - 89 s
     - 116 s

A private run of the same bench at tt with a 1 ps limit (``--max-step 1p``, 161 CPU seconds): every untrimmed decision and every trimmed code came out the same, and two of the 20 residuals moved by one 0.75 mV bin (seed 11 from -1.88 to -1.13 mV, seed 19 from -1.13 to -1.88 mV), so the worst residual stayed at 1.88 mV.

The untrimmed spread includes the reference's own mismatch, which the trim absorbs together with the slicer's. The untrimmed mean of 2 to 3 mV is the reference's error at code 160 against its ideal transfer, common to every seed. The residual is limited by the reference step (2.05 mV at tt) and the 2 mV resolution of the first search, and the check run measures it to 0.75 mV. The table below gives each seed at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Seed
     - Untrimmed offset at code 160
     - Trimmed code
     - Residual offset
   * - 1
     - +3.00 mV
     - 159
     - +1.13 mV
   * - 2
     - +9.00 mV
     - 156
     - -0.38 mV
   * - 3
     - +19.00 mV
     - 151
     - +0.38 mV
   * - 4
     - +5.00 mV
     - 158
     - +0.38 mV
   * - 5
     - +7.00 mV
     - 157
     - +1.13 mV
   * - 6
     - -17.00 mV
     - 168
     - -1.13 mV
   * - 7
     - -3.00 mV
     - 161
     - -0.38 mV
   * - 8
     - -5.00 mV
     - 162
     - +0.38 mV
   * - 9
     - -7.00 mV
     - 163
     - -1.88 mV
   * - 10
     - -3.00 mV
     - 161
     - +0.38 mV
   * - 11
     - -5.00 mV
     - 162
     - -1.88 mV
   * - 12
     - -1.00 mV
     - 160
     - -0.38 mV
   * - 13
     - +21.00 mV
     - 150
     - +0.38 mV
   * - 14
     - -1.00 mV
     - 160
     - -1.13 mV
   * - 15
     - +11.00 mV
     - 155
     - +1.13 mV
   * - 16
     - +3.00 mV
     - 159
     - +0.38 mV
   * - 17
     - -5.00 mV
     - 162
     - +0.38 mV
   * - 18
     - +19.00 mV
     - 151
     - -0.38 mV
   * - 19
     - -1.00 mV
     - 160
     - -1.13 mV
   * - 20
     - +1.00 mV
     - 160
     - +1.87 mV
