.. ----------------------------------------------------------------------------
.. datasheet.rst  segboostdq PAM4 DQ lane datasheet
.. ----------------------------------------------------------------------------

=====================================
segboostdq PAM4 DQ lane on ASAP7
=====================================

1 Description
=============

segboostdq is one DQ bit of a GDDR6X-style DRAM controller PHY on ASAP7 at 0.7 V, pre-layout. It sends PAM4 at 16 GBd (32 Gb/s) through a lossy, coupled single-ended channel and receives it back through a POD termination. The write driver is a 63-slice SST driver with a 2-tap FFE (main and one post-cursor). An auxiliary push-pull current stage at the pad extends the swing beyond what the SST driver can reach into the POD load, and its current is trimmed for each PAM4 level. A second, sink-only current stage on the post buses de-emphasizes the current part of the signal like the SST part. The read side terminates the pad with a calibrated 50 ohm to VDDQ, slices it with twelve StrongARM comparators against trimmed references, and clocks them from a forwarded 4 GHz strobe that is split into four phases with a trimmed delay each.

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

RESULTS_SECTION

4 Blocks
========

BLOCKS_SECTION

5 Codes
=======

CODES_SECTION

6 Verification
==============

VERIFICATION_SECTION
