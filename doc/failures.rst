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
