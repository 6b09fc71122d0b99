#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# unit_cells.py  weighted unit copies of netlisted leaf cells
# ------------------------------------------------------------------------------
"""Write build/units.sp with NAME_unit, a copy of each named cell that takes
a weight, for deck benches that place equal cells side by side."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from segboostdq import slicebank  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build" / "units.sp"))
    args = parser.parse_args()
    lines = ["* units.sp: weighted copies of netlisted cells, written by tools/unit_cells.py (generated)"]
    for cell in args.cells:
        source = ROOT / "build" / "cells" / f"{cell}.sp"
        if not source.is_file():
            print(f"error: no netlist {source}; run make cells", file=sys.stderr)
            return 1
        try:
            lines.append(slicebank.unit_cell(source.read_text(), cell, f"{cell}_unit"))
        except slicebank.BankError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    pathlib.Path(args.out).write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
