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
   * - model
     - ``benches/model.py``: the model's block runs at the corner (section 8.1), then the controller trained on the model at 0 C, idle while warming to 100 C, exit without retraining and traffic; training at 0 C again and a 0 to 100 C ramp over 32 refresh windows
     - idle_exit_errors, ramp_level_ratio_min

The measurement code of the lane (``segboostdq/``) has its own tests in ``tests/``, run by ``make test``: signals with known answers, unequal eyes in both orders, and missing or garbled waveform files, which must fail. The planted fault ``tests/faults/qmux_post_polarity.patch`` takes the slot-0 POST data without its inversion; sign-off plants it in a copy and requires the qmux row to fail.

Mismatch is not simulated in the lane. The slicer bench with 20 fixed seeds, the driver bench and the logic's flow are not built yet, and their rows stand in ``signoff/pending`` with their reasons.

7 Byte controller
=================

The byte controller ``dq_byte_ctrl`` trains and tracks the eight lanes of a byte. It is synthesisable SystemVerilog in ``rtl/``, one module a file: the sequencer ``train_seq``, the loops ``zq_loop``, ``level_loop``, ``offset_search``, ``symbol_offset``, ``phase_search`` and ``vref_search``, the cal comparator reading ``cal_reading``, the PRBS7 source ``prbs_gen`` and checker ``prbs_check``, the serialiser ``ser_gearbox`` and the register block ``regs``. Every lane has its own loops, so the lanes train at the same time. The word clock ``clk_word`` runs at 1 GHz and carries 16 symbols a lane. ``clk_ser`` at 2 GHz comes from the same source with its rising edges on those of ``clk_word``, and the serialiser hands each lane's word to the ser2 stages as two beats of eight symbols, oldest first.

7.1 Ports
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
     - Register block of section 7.2; pready is always high
   * - refresh_window, idle_req
     - 1, 1
     - clk_word
     - A rising refresh_window starts one refresh sequence; idle_req high turns the current stages off
   * - tx_m, tx_l
     - 8, 8 per lane
     - clk_ser
     - m and l planes of eight symbols a beat (s = 2m + l), bit 0 first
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
     - Current stage enable, low in reset, ZQ training and idle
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
     - Status of section 7.4

Note that cal_sel is two bits wide, because the pull-down node is a third selection of the cal path.

7.2 Registers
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
     - Bits 3:0 step (table 7.3), 7:4 failing step, 8 train_done, 9 cal_fail, 10 traffic, 11 idle, 12 time-out, 14:13 refresh sub-step, 23:16 failing lanes, 31 bad write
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
     - Words of one error count (16 samples a slicer); the closing check counts four times as many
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
     - 46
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
     - Bit 0 pull-up frozen, 1 pull-down frozen, 2 levels frozen, 4 lane failed

A bad write is refused as a whole: the register keeps its value, STATUS bit 31 is set until a write of CTRL bit 1, and BAD_ADDRESS holds the address. A write is bad when its address is not word aligned, not mapped or read only, or when its value lies outside the accepted range, including a 32-bit value that would fit the register's width only by truncation. The bus sees no wait state and no error response.

7.3 Training
------------

A write of CTRL bit 0 starts training on every enabled lane. The steps run in the order of the table below, each on all enabled lanes together, and each with its own time-out. A failing step or a time-out raises cal_fail, records the step in STATUS and stops training. After the closing check train_done is raised and the lanes send PRBS7 in traffic, counting decision errors in their ERRORS registers.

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

7.4 Refresh, idle and cal-fail
------------------------------

In traffic, each rising edge of refresh_window runs one refresh sequence on every enabled lane: one ZQ step for each count, one level step (TAPEN low while the levels are read), the post codes, and one phase check. A count moves by one when its reading is more than one count's reading step away from its target, and a level code moves by one when its error exceeds one count. A phase check probes each phase one code inside each end of its error-free span and moves the code and the span one code toward the side that still passes; when both probes fail, it searches outward from the present code for both ends and takes their centre. A sequence takes about 700 words at tt and completes even if the window closes first.

A count may move 4 counts and a level code 8 codes from its trained value. A step that would go further, or a sixteenth window in a row that asks for a move in the same direction, freezes that loop and raises cal_fail; the codes then stay where they are. A phase code that would leave 0 to 127, or a phase whose present code fails in an outward search, raises cal_fail as well.

idle_req in traffic turns the current stages off and keeps every code. Refresh windows in idle run the ZQ steps only, with no level step and no phase check. When idle_req falls, the stage is turned on, the controller waits EXIT_SETTLE words, checks each phase once by the rule above and returns to traffic. The first refresh window after idle exit reads the levels without stepping them.

7.5 Logic bench
---------------

The logic bench, ``benches/logic.py`` (``make logic``), runs the controller in Icarus Verilog under cocotb with the lane model's Plant on lane 0, one Plant for each populated lane, from the committed model sets ``segboostdq/model/sets/CORNER.json``. The sets used here are hand-typed stand-ins on the model branch, not characterization runs. A testbench module rebuilds each lane's sent word from the two beats of the serialiser, and the cocotb loop hands the Plant the static ports on every change, the sent symbols and a held symbol when all sixteen are equal, and returns its decisions and the cal comparator output once a word. The Plant's receive path is skipped on words where no step reads it (reset, ZQ, levels, idle and the cal part of a refresh window), with the last six of those words sent through it before the next word that is read, so its history stays unbroken. The reset test holds rst_n low for 8 words and then checks every bit of every output on each of 64 words for an unknown or floating value.

8 Lane model
============

The lane model (``segboostdq/model/``) describes the lane as the byte controller and the lane bench see it. It is built at each corner from short ngspice block runs through the corner's header and the built cell netlists, and it is written as a model set (JSON). ``tools/model_sets.py`` (``make model-sets``) writes the four committed sets ``segboostdq/model/sets/{tt,ss_hot,ss_cold,ff_cold}.json``, which the logic bench reads, and the ``model`` bench (``benches/model.py``) builds its own set at the corner it runs, with no file shared between benches. Every figure in this section comes from the model, built from schematic block runs.

8.1 Block runs
--------------

The table below lists the block runs of one corner. Runs marked 0 and 100 C are made at both temperatures with the corner's process, supply and RC scale, and the model interpolates linearly between them. The step runs are made at whichever of 0 and 100 C lies nearer the corner's temperature. The CPU seconds are those of ngspice at tt in ``tools/model_sets.py`` on a machine shared with other runs, 173 s in all.

.. list-table::
   :header-rows: 1
   :widths: 14 36 36 14

   * - Run
     - Circuit
     - Gives
     - CPU s at tt
   * - slices, 0 and 100 C
     - 8 sst_slice pulling up, 8 pulling down, rx_term at code 48, pad swept over 0 to VDDQ
     - Unit pull-up, pull-down and termination resistance at VDDQ/2 and their slope against the pad voltage
     - 0.6, 3.0
   * - current, push, 0 and 100 C
     - cm_bias and cm_boost at symbol 0, branch 0 at codes 8, 16, 32 and 63 sinking at 0.245 V, full scale swept from 0.02 to 0.42 V, full-scale push with 0.245 V of headroom; a second cm_boost with branch codes 8, 16 and 32 at each of the four symbols
     - Current against code, Early voltage, headroom knee, push against sink, and which branches each symbol switches on
     - 14.2, 14.0
   * - dac, 0 and 100 C
     - vref_dac at nine codes from 0 to 255
     - DAC transfer
     - 0.4, 0.2
   * - launch, 0 and 100 C
     - Bench quarter-rate clocks through clkbuf into qmux, one UI of symbol 0 in slot 0; MAIN and POST each drive a predriver and one cm_boost input; 8 slices and cm_boost on a resistive pad
     - Bench Q edge to MAIN for falling and rising symbols; bench Q edge to the TX pad, whose drift over temperature moves every sampling instant
     - 20.5, 18.3
   * - pulse, one temperature
     - Symbol steps from 3 to 0 and back from bench buffers: 8 slices behind a predriver with the rest of the calibrated driver as its DC resistance, and cm_boost sinking code 32, each through spice/channel.sp to rx_term at the nominal count; one neighbour pulsed by one level
     - Falling and rising far-pad steps of the SST and current-stage groups, FEXT pulse
     - 38.5
   * - strobe, 0 and 100 C
     - Bench strobe through the strobe trace, strobe_rx and strobe_qgen into four phase_dly inputs
     - Delay from the bench strobe edge to each phase_dly input
     - 11.0, 12.0
   * - phase, 0 and 100 C
     - phase_dly at five codes from 0 to full scale, loaded by three strongarm clock inputs
     - Delay against code
     - 12.0, 11.6
   * - bias
     - cm_bias alone, EN rising, ideal 100 uA reference
     - Settling of VBN and VBP to 0.2 % of their moves, which is 1 % of a square-law current near 0.1 V of overdrive
     - 7.1
   * - slicer
     - strongarm against vref_dac at code 128, INP ramped by 16 mV over 24 clock edges
     - Systematic slicer offset
     - 9.4

The characterization reads every port list from the built netlists. It drives cm_boost through its branch code ports (B0_0 to B2_6) or, on today's cell, through the level-code ports (C0_0 to C3_6) with C(s) the sum of the branches on at s, and it runs phase_dly through as many code bits as the cell has, mapping a 6-bit cell onto the 7-bit code by its upper six bits. Every run in this section was made on today's cells: the level-code cm_boost and the 6-bit phase_dly. zq_replica and cal_swap are not built, so the replica is taken as the unit slice at 1:4 against 200 ohm, and the cal path as an ideal swap.

8.2 Equations
-------------

The settled TX pad is found by balancing the currents into it. Each enabled slice of a group pulls up or down as its group's data bit says, through a unit resistance R(V) = r (1 + k (V - VDDQ/2)) divided by the number of slices. The termination pulls towards VDDQ through the channel's 3 ohm. Each current-stage branch that the symbol switches on, as the branch map of the current run found, adds its code's current from the code table, scaled by 1 + (headroom - 0.245 V)/V_A and cut off linearly below the knee of headroom. The far pad divides the TX pad's distance from VDDQ between the termination and the channel. With TAPEN high the post slices and the post branches see the inverse of the previous symbol, and a post branch code that would push is held at zero.

In traffic, each symbol's far-pad level is split into an SST part, indexed by the symbol and the post bus symbol, and a current-stage part. The two parts are exact for any held pair of symbols. The far pad is the level of the oldest symbol in the window plus each later change of level times the group's rising or falling step at the sampling delay. Each step is divided by the settled shift that the DC laws give for its run, and what the 1.5 ns window misses (3 to 6 %) is ramped in over the next 64 UI. From three UI after the main cursor both steps of a group take their mean. Each step starts at the qmux delay of its own edge, so the time axis begins at the bench Q edge of the launching slot. The two neighbours add their levels times the FEXT pulse.

Phase q samples its slot at the strobe delay of phase q plus the phase_dly delay of its code, less the drift of the TX delay from the step run's temperature, plus one frame offset common to the four phases. A slicer decides 1 when the far pad plus its offset and noise is above its DAC reference. The cal comparator decides on the selected node against the cal DAC with its offset, and the swap exchanges its inputs, which inverts the offset's sign. After EN rises, the current stage's currents rise as 1 - exp(-t/tau), with tau the settling time over ln 100.

Peak distortion is the worst case of the same sum over every symbol sequence, found by dynamic programming over pairs of symbols, with each neighbour's FEXT taken at its worst. The error-rate estimate adds a Gaussian tail for every sample of the 127-symbol pattern at each eye's centre, with the noise and the jitter times the local slope of the far pad. Gray mapping makes one symbol error one bit error.

8.3 Assumed noise and jitter
----------------------------

ngspice's transient carries neither noise nor jitter, so the model assumes the values below. They are the model's own assumptions, not results.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Value
     - Applies to
   * - Noise at the slicer input
     - 0.5 mV rms
     - Every slicer decision and the error-rate estimate
   * - Sampling jitter
     - 0.5 ps rms
     - Every slicer decision and the error-rate estimate
   * - Cal comparator noise
     - 0.3 mV rms
     - Every cal decision
   * - Slicer offset spread
     - 6.7 mV sigma
     - Default offsets of the twelve slicers, drawn with a fixed seed per corner; 15 mV over the square root of the input pair's 10 fins, times the square root of 2

8.4 Figures at the corners
--------------------------

The table below gives the model's figures at each corner with a code set found on the model in Python (slice counts nearest 50 ohm, current codes for a 420 mV outer swing with equal steps, references and phases at the centres of the pattern eyes, slicer offsets trimmed). The eyes are those of the 127-symbol PRBS7 pattern with both neighbours driven by the pattern rotated by 42 and 85 symbols. Model sets from ``tools/model_sets.py``, figures from ``benches/model.py``'s evaluation of them (model).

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
     - 24.8, 27.1, 23.8 mV
     - -38.1, -8.8, 18.3 mV
     - -29.1, -3.2, 19.1 mV
     - 26.8, 24.8, 15.4 mV
   * - Eye widths
     - 0.27, 0.28, 0.47 UI
     - 0, 0, 0.33 UI
     - 0, 0, 0.39 UI
     - 0.20, 0.31, 0.17 UI
   * - Peak-distortion eyes, FEXT at its worst
     - -29.3, -22.2, -24.5 mV
     - -103, -66, -31 mV
     - -87, -55, -27 mV
     - -23.7, -27.0, -20.8 mV
   * - Error-rate estimate, worst eye
     - 1e-37
     - 0.08 (closed)
     - 0.08 (closed)
     - 8e-6
   * - Middle eye on the lane's pattern and alignment
     - 27.0 mV
     - -14.8 mV
     - -8.0 mV
     - 17.0 mV
   * - Smallest eye with the codes held at 0 and at 100 C
     - 23.5, 23.7 mV
     - -33.7, -38.1 mV
     - -29.1, -34.0 mV
     - 15.4, 16.0 mV
   * - Phase_dly range and largest step, 0 C (6-bit cell)
     - 139 ps, 1.15 ps per 7-bit code
     - 215 ps, 1.76 ps
     - 215 ps, 1.76 ps
     - 87 ps, 0.74 ps
   * - Current-stage settling after EN
     - 9.2 ns
     - 12.4 ns
     - 11.6 ns
     - 7.0 ns
   * - ngspice CPU seconds of the block runs
     - 173
     - 130
     - 118
     - 163

The voltage and timing budget at tt follows, for each eye on the pattern with the same codes (model). The noise allowance is 2 x 7.03 sigma of the assumed noise, the width a bit error rate of 1e-12 needs.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Item at tt
     - Eye 0
     - Eye 1
     - Eye 2
   * - Spacing of the mean levels at the eye centre
     - 58.8 mV
     - 59.8 mV
     - 63.6 mV
   * - ISI on the pattern, neighbours quiet
     - -29.2 mV
     - -27.3 mV
     - -29.9 mV
   * - FEXT from both neighbours on the pattern
     - -4.8 mV
     - -5.5 mV
     - -10.0 mV
   * - Eye on the pattern
     - 24.8 mV
     - 27.1 mV
     - 23.8 mV
   * - Noise allowance
     - -7.0 mV
     - -7.0 mV
     - -7.0 mV
   * - Left against the specification's 16 mV
     - 1.8 mV
     - 4.1 mV
     - 0.8 mV
   * - Eye width
     - 16.6 ps
     - 17.6 ps
     - 29.3 ps
   * - Phase code step, jitter allowance (2 x 7.03 x 0.5 ps), drift of the sampling instant over 0 to 100 C with codes held
     - 1.2, 7.0, 7.3 ps
     - 1.2, 7.0, 7.3 ps
     - 1.2, 7.0, 7.3 ps

The drift of 6.4 to 7.3 ps between 0 and 100 C takes almost half of the two lower eyes' width, which is why the phase codes must be tracked in refresh windows.

The slow corners close the two lower eyes. In their step runs the rising and falling edges differ more, and the lower eyes carry the current stage's slower settling on top of it. The transistor lane with the tt codes also closed its eyes at both slow corners.

A scratch characterization at tt on the next cells, the three-branch cm_boost with static branch codes (392 devices) and the 7-bit phase_dly with its output buffer, ran through the same decks unchanged: the branch map came out as the thermometer, MAIN's falling and rising delays 49.8 and 47.0 ps at 0 C (67.1 and 51.6 ps with today's qmux loads), phase_dly 140 to 266 ps over its 128 codes at 0 C, and the model's eyes on the pattern at its own codes 37.8, 31.1 and 33.8 mV with 0.48 to 0.55 UI (model, not a committed set). Its block runs took 374 CPU seconds, because the larger cm_boost makes the current and launch runs slower.

8.5 Model against transistors
-----------------------------

``lanemodel.lane_middle_eye_mv(model_set, codes, temp_c=None, aggressors=True)`` returns the model's middle eye height in mV and the 127 symbols counted, on the lane's own pattern: the same 40 symbols of lead-in, the same neighbours rotated by 42 and 85 symbols and aligned as the lane drives them, and the codes of a lane code file (``cm_c`` and ``cm_p`` become branch codes as the controller forms them). The far pad is measured with the lane's own eye functions. ``lanemodel.model_error_pct(model_mv, lane_mv)`` gives the difference in percent of the lane's eye.

With the nominal tt codes of section 5, the model gives eyes of 20.1, 26.8 and 28.5 mV, against 9.09, 12.16 and 24.0 mV from the transistor lane at tt (section 3): 120 % apart on the middle eye. The transistor lane was run on the first cells, whose current stage takes its symbols from the qmux outputs through a level decoder. The model carries the qmux's different delays for falling and rising symbols (67.1 and 51.6 ps at 0 C) and the different steps of falling and rising far pads, but not the skew among the four qmux slots, the decoder's delay that depends on the pair of levels, or the current stage's dependence on the symbol before the one it carries, which the plan names as the causes of the lane's small eyes. The lane at its new cells has not been run here.

8.6 Model bench
---------------

The ``model`` bench builds its own model set at the corner, then runs the byte controller's RTL on the model through ``segboostdq/training.py``: training at 0 C, 64 words of traffic, idle with three refresh windows while the lane warms to 100 C, exit without retraining and 256 words of checked traffic; then training at 0 C again and a ramp to 100 C over 32 refresh windows with traffic between them. The level ratio of each window is taken on the held TX levels with TAPEN low. The table below gives its figures (``signoff sim signoff/segboostdq.toml model --corner CORNER``, model).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Training at 0 C
     - done in 7,756 words
     - cal-fail at the symbol offset step
     - cal-fail at the symbol offset step
     - done in 6,934 words
   * - Errors after idle exit (bits checked)
     - 48 (7,776)
     - not judged
     - not judged
     - 214 (7,776), cal-fail raised after exit
   * - Lowest level ratio over the ramp (windows)
     - 0.982 (32)
     - not judged
     - not judged
     - 0.987 (32)
   * - Traffic errors over the ramp
     - 8
     - not run
     - not run
     - 33
   * - CPU seconds: block runs and whole bench
     - 133, 227
     - 155, 319
     - 180, 320
     - 216, 335

Idle exit is not error-free on the model. At tt, with the codes held, the lane's sampling instants move by 7.5 ps from 0 to 100 C and the far-pad references by 3 to 6 mV, against eyes about 0.3 UI wide and 29 to 35 mV high. Refresh windows do not run the level loop while the stage is off, the first window after exit only measures, and the references are not tracked. The slow corners do not train, because the model's two lower eyes are closed with today's cells (section 8.4), so the bench stops there and neither row is judged. The CPU time is over the plan's 3 minutes a corner at every corner.
