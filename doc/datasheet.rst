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
   * - cm_ripple: VBN and VBP ripple under PRBS (7 windows)
     - 0.91, 0.12 mV
     - not run
     - not run
     - 1.32, 0.18 mV
   * - cm_step: largest step of one code at level 0 (79 steps)
     - 2.17 mV
     - 2.00 mV
     - 1.89 mV
     - 2.41 mV
   * - cm_step: full scale of each branch at 0.245 V
     - 5.20 mA
     - 4.79 mA (not met)
     - 4.59 mA (not met)
     - 5.72 mA
   * - cm_step: output resistance of one branch at full scale
     - 292 ohm
     - 239 ohm
     - 348 ohm
     - 275 ohm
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

The current-stage rows come from the three-branch cm_boost (cm_ripple at tt and ff_cold only so far). One branch's output resistance at full scale is 239 to 348 ohm, lower than the plan's 0.7 kohm, so the pull-down ZQ offset must be taken from these figures. phase_dly is not monotonic at tt and ff_cold under its slicer loads, a listed miss.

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
     - VDD VDDQ VSS M L EN VBN VBP B0_0..B0_6 B1_0..B1_6 B2_0..B2_6 PAD
     - 392
     - Three unary branches with static signed branch codes, described in section 4.1. Both instances take their symbols from the qmux outputs beside the predrivers.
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

4.1 Current stage
-----------------

cm_boost is three branches switched by the thermometer of the symbol s = 2m + l: branch 2 conducts for s <= 2, branch 1 for s <= 1 and branch 0 for s = 0, so the current at level s is the sum of the branches from s up and level 3 carries none. Each branch holds a static signed code (sign on bit 6, a push when set, and six binary bits of 80 uA), so no code bit toggles in traffic and at most two branch selects move on any transition. The controller keeps the four level codes C0 to C3 and puts B2 = C2, B1 = C1 - C2 and B0 = C0 - C1 on the ports. On the post instance, which sinks only, a branch code that would push is held at zero.

Every bit has a sink (nmos_slvt source of 32 fins at VBN under an 8-fin switch) and a push (pmos_slvt source of 16 fins at VBP under a 4-fin switch), with the fins scaled by the bit weight. The sources sit at constant gate bias and only their switches move. M and L each pass three inverters that repeat the first stages of predrv, so each qmux output sees two equal 5-fin inputs. The sink select of each branch is one gate from the third stage (NOR2, inverter, NAND2) and the push select one gate from the second, and a NOR2 or NAND3 per bit with the static code bit drives each switch. Every branch therefore has the same depth from M and L to the pad. The push path is one stage shorter than the sink path, because a push switch turns on with its gate low while a sink switch turns on with its gate high. Its timing against the slices has not been measured, and the nominal codes use sinks only.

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

At ss_hot the slices' l-plane transitions lag their m-plane transitions by 3.5 ps, because the dummy capacitors of the lighter buses scale with cscale while the slice gates do not, and the current stage, whose M and L inputs are loaded alike, reads up to 4.6 ps early against them. The driver bench measures the whole transmit path at the TX pad (section 6). An edge is timed where the pad crosses the midpoint of its values at the centres of the two UIs it joins, the edge spread is the largest minus the smallest mean over the twelve transition classes, the slot skew the same over the four 4:1 slots, and the level error the largest mean residual over the pairs of present and previous symbol after a linear fit of the pad at mid-UI on the present and four past symbols. At tt it gave an edge spread of 10.26 ps over 30 edges in 12 classes, a slot skew of 5.79 ps and a level error of 3.08 mV over 36 symbols, against budgets of 3 ps, 2 ps and 3 mV. The slot skew follows the stack position of each slot's input in qmux's NAND4 output stage and dominates the edge spread, since each class holds only two or three edges. Both are listed in ``signoff/pending``.

With the three-branch stage, the lane run of ``tools/nominal_codes.py`` at tt (mid-range phase codes, all twelve slicers, aggressors on, 127 counted symbols, schematic) gave far-pad eyes of 26.15, 30.89 and 32.74 mV and widths of 0.250, 0.484 and 0.359 UI, against 9.09, 12.16 and 23.95 mV and 0.125 UI for the smallest width with the first current stage, and 0.276 pJ/bit. That run samples at mid-range phase codes before the references are moved, so its 20 bit errors in 254 do not judge the lane. The lane with the regenerated codes of section 5 has not been run yet, so the figures of section 3 are still those of the first current stage.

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
     - -26, -19, -9, 0
     - Held symbols with TAPEN low and the far end terminated, sink codes bisected until the TX pad sits at 279, 419 and 559 mV (targets 280, 420 and 560 mV below a level 3 of 700 mV, 420 mV outer swing). The stage takes the branch codes B0, B1, B2 = -7, -10, -9.
   * - cm_p
     - 7, 4, 2, 0
     - w (abs(C0) - abs(C(3-j))) for post symbol j, with w = 12/47. The post branches take -3, -2, -2.
   * - vref
     - 131, 159, 190 on every phase
     - Thresholds of the far-pad eyes in a PRBS run at mid-range phase codes (443, 500 and 565 mV), through the DC transfer of vref_dac.
   * - phase
     - 38, 38, 38, 38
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
     - cm_bias and cm_boost under 16 GBd PRBS at the pad, sinks on branches 0 and 1 and a push on branch 2, reference through bench_iref (finding 6)
     - vbn_ripple_mv, vbp_ripple_mv, ripple_windows
   * - cm_step
     - cm_boost at level 0: all 64 codes of branch 0 and the carry codes of branches 1 and 2, full scale of each branch at 0.245 V and its output resistance, reference through bench_iref (findings 9, 11)
     - step_max_mv, full_scale_ma, steps_measured, forced_points
   * - driver
     - ``benches/driver.py``: held-symbol DC decks of tx_driver on a code set (swing and level ratio with TAPEN low and the far end on rx_term, output impedance at each level with the pad forced 5 mV either side), and a PRBS7 transient from the ser2 stages through the pad into the channel with the far end on rx_term, 40 counted symbols after 12 of lead-in
     - swing_mvpp, level_ratio, zout_min_ohm, zout_max_ohm, edge_spread_ps, slot_skew_ps, level_error_mv and their counts
   * - phase_dly
     - phase_dly over all 64 codes, loaded by three slicers (finding 7)
     - range_ps, step_min_ps
   * - strobe
     - strobe trace, strobe_rx, strobe_qgen and four phase_dly with their slicers; spacings before and after per-phase trim (finding 1)
     - trimmed_spacing_error_max_ps
   * - strongarm
     - one slicer against a vref_dac reference at +-2 and +-10 mV
     - decisions_correct

The measurement code of the lane (``segboostdq/``) has its own tests in ``tests/``, run by ``make test``: signals with known answers, unequal eyes in both orders, and missing or garbled waveform files, which must fail. The planted fault ``tests/faults/qmux_post_polarity.patch`` takes the slot-0 POST data without its inversion; sign-off plants it in a copy and requires the qmux row to fail.

Mismatch is not simulated in the lane. The slicer bench with 20 fixed seeds, the driver bench, the model bench, the logic and its flow are not built yet, and their rows stand in ``signoff/pending`` with their reasons.
