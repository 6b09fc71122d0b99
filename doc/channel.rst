.. ----------------------------------------------------------------------------
.. channel.rst  bench model of the DQ trace and strobe trace
.. ----------------------------------------------------------------------------

=======
Channel
=======

1 Model
=======

The channel is the bench's own model of a single-ended DRAM trace. It is not part of the IP and does not move with corners. The victim line runs between two neighbours, and each line is a coupled RLGC ladder of 15 sections followed by a lossless T line that carries the bulk delay. The ladder is sized for 48 ohm without loss. Its skin branches (series R in parallel with L) follow a resistance of sqrt(Rdc^2 + Rs^2 f / 8 GHz), and its dielectric branches (R in series with C, shunt) follow a conductance that rises in proportion to frequency. The inductance and capacitance left after the branches are trimmed so that the delay and impedance hold at 8 GHz.

Each section couples the victim to each neighbour by a mutual inductance and a coupling capacitance, and the neighbours are not coupled to each other. The capacitive coefficient is half the inductive one, as on a microstrip, so the far-end crosstalk is negative-going. Coupling is placed in the ladder only. To first order the far-end crosstalk depends on the product of the coupled delay and the difference of the coefficients, so the coefficients are those that give the crosstalk of the whole length.

The generator (``tools/channel_ladder.py``) holds the physical parameters. It computes the three-line response with 50 ohm ports from the ABCD matrices of the sections, solves the skin resistance for 7.0 dB of insertion loss and the inductive coefficient for -30 dB of far-end crosstalk at 8 GHz, and writes ``spice/channel.sp``. The loss per unit of delay is much higher than on a real trace of 150 ps, because the delay was kept short so that the lane transient stays short.

The lossless T line is used for the delay because ngspice gives no usable lossy line here. LTRA stalls in transient, and TXL and CPL give no valid AC response. The pads (200 fF at each end) are not part of this model and are added by the lane deck.

2 Subcircuits
=============

The file ``spice/channel.sp`` defines the two subcircuits below.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Subcircuit
     - Ports (in order)
     - Contents
   * - dq_trace
     - TXV TXA TXB RXV RXA RXB VSS
     - victim V between neighbours A and B, coupled
   * - wck_trace
     - TXT TXC RXT RXC VSS
     - two uncoupled copies of the victim line for WCK_T and WCK_C

In wck_trace the coupling capacitance of the victim is returned to VSS, so each strobe line has the victim's impedance and delay. It has slightly less loss than the victim, because no power is coupled into neighbours.

3 Parameters
============

The generator was run with the parameters and results in the table below. The results in the lower rows are from the generator's own frequency-domain model of the ladder.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Parameter
     - Value
   * - Ladder sections per line
     - 15
   * - Delay of the ladder and of the T line (rel=10)
     - 75 ps and 75 ps, 150 ps in all
   * - DC resistance of a line
     - 3.0 ohm
   * - Dielectric share of the AC attenuation at 8 GHz
     - 25 %
   * - Capacitive over inductive coupling coefficient
     - 0.5
   * - Skin resistance Rs at 8 GHz (solved)
     - 56.85 ohm
   * - Dielectric conductance at 8 GHz (solved)
     - 8.22 mS
   * - Inductive and capacitive coupling coefficients (solved)
     - 0.1453 and 0.0727
   * - Characteristic impedance at 8 GHz
     - 48.8 - j5.0 ohm

4 Measured figures
==================

The channel bench (``python3 benches/channel.py``) runs two ngspice decks. The AC deck sweeps 0 to 100 GHz in steps of 125 MHz with every port at 50 ohm and the source behind 50 ohm, and S21 is 2 V(out) / V(source). The far-end crosstalk is measured from each neighbour's near end to the victim's far end, and the worse of the two is reported. The pulse deck drives the victim with a pulse of one UI (62.5 ps at half height, 10 ps edges) through 50 ohm, over 8 ns with a 1 ps time step. Its far-end response is compared with the inverse FFT of the AC transfer times the spectrum of the same pulse, on the same 8 ns record. The error is the largest difference, as a percentage of the transient pulse peak, after an alignment search of at most 2 ps.

The table below gives the figures from the bench model (command ``python3 benches/channel.py --plot``, and the same figures from ``signoff sim signoff/segboostdq.toml channel --corner tt``). They hold at every corner because the model has no corner parameters.

.. list-table::
   :header-rows: 1
   :widths: 30 14 20 36

   * - Figure
     - Value
     - Specification
     - Count printed beside it
   * - loss_8ghz_db
     - 7.000
     - 6.8 to 7.2 dB
     - loss_8ghz_count = 801 AC points
   * - fext_8ghz_db
     - -30.000
     - -31 to -29 dB
     - fext_8ghz_count = 2 neighbours
   * - pulse_error_pct
     - 0.201
     - at most 5 %
     - pulse_error_count = 8000 samples
   * - pulse_shift_ps
     - 0.0
     -
     -
   * - wck_loss_8ghz_db
     - 6.886
     -
     -

The bench exits non-zero when ngspice fails, when a log lacks the end of its analysis or holds an error, when an output file is missing or garbled, or when the applied pulse differs from the one that the reference assumes. With ``--plot`` it writes the figure below, the insertion loss and the far-end crosstalk from each neighbour up to 20 GHz, with the 8 GHz points marked.

.. image:: channel_loss.png
   :alt: Insertion loss and far-end crosstalk of dq_trace against frequency
