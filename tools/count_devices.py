#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# count_devices.py  FinFETs of the IP in the built netlists
# ------------------------------------------------------------------------------
"""Count the FinFET instances of tx_lane and rx_lane."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from segboostdq import codes as codebook  # noqa: E402
from segboostdq import slicebank  # noqa: E402
TOPS = ("tx_lane", "rx_lane")


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subcircuits(paths):
    """Per subcircuit: its FinFET count and the subcircuits it instantiates."""
    found = {}
    for path in paths:
        name = None
        for line in logical_lines(path):
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head in (".subckt", "**.subckt"):
                name = words[1]
                found[name] = {"devices": 0, "children": []}
            elif head in (".ends", "**.ends"):
                name = None
            elif name is not None and head.startswith("n"):
                found[name]["devices"] += 1
            elif name is not None and head.startswith("x"):
                child = [word for word in words[1:] if "=" not in word][-1]
                found[name]["children"].append(child)
    return found


def total(name, found, counts):
    if name not in found:
        raise KeyError(f"subcircuit {name} is not defined in the netlists read")
    cell = found[name]
    result = cell["devices"]
    for child in cell["children"]:
        result += total(child, found, counts)
    if cell["children"] == [] and cell["devices"]:
        counts[name] = counts.get(name, 0) + 1
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    leaves = sorted((ROOT / "build" / "cells").glob("*.sp"))
    if not leaves:
        print("error: no netlists in build/cells; run make cells", file=sys.stderr)
        return 1
    hierarchy = [ROOT / "spice" / name for name in ("cm_boost.sp", "tx_driver.sp", "tx_lane.sp", "rx_lane.sp")]
    found = subcircuits(leaves + hierarchy)
    found[slicebank.BANK] = {"devices": 0, "children": [slicebank.CELL] * codebook.SLICES}

    counts = {}
    try:
        totals = {top: total(top, found, counts) for top in TOPS}
    except KeyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for cell in sorted(counts):
        print(f"{cell:12s} {counts[cell]:4d} x {found[cell]['devices']:4d}")
    for top in TOPS:
        print(f"{top:12s} {totals[top]:6d}")
    print(f"{'total':12s} {sum(totals.values()):6d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
