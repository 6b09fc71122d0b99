#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rtl_sim.py  shared Verilator build of the controller bench
# ------------------------------------------------------------------------------

"""Build the controller's cocotb bench in build/rtl_sim once, for every run."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from segboostdq import training                                 # noqa: E402


def main():
    try:
        _, folder = training.build(training.SHARED_BUILD, training.SHARED_BUILD)
    except training.TrainingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"controller bench built for {training.SIMULATOR} in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
