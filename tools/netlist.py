#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# netlist.py  xschem leaf cells to SPICE subcircuits with wire loads
# ------------------------------------------------------------------------------
"""Netlist the leaf cells with xschem and add wire loads."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
SUPPLIES = {"VDD", "VDDQ", "VSS", "0"}
WIRE_LOAD = "{0.15f*cscale}"
TWO_TERMINAL = {"R": 2, "C": 2}
FOUR_TERMINAL = {"N": 4}


class NetlistError(Exception):
    pass


def symbol_pins(symbol_path):
    pins = []
    for line in symbol_path.read_text().splitlines():
        match = re.match(r"^B 5 .*\{name=(\S+)", line)
        if match:
            pins.append(match.group(1))
    if not pins:
        raise NetlistError(f"{symbol_path}: no pins")
    return pins


def symbol_parameters(symbol_path):
    match = re.search(r'^K \{.*?template="([^"]*)"', symbol_path.read_text(), flags=re.MULTILINE | re.DOTALL)
    if not match:
        return []
    return [word for word in match.group(1).split() if "=" in word and not word.startswith("name=")]


def run_xschem(cell, out_dir):
    home = pathlib.Path(os.environ.get("HOME") or tempfile.mkdtemp())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{cell}.spice"
    if target.exists():
        target.unlink()
    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(ROOT / "xschem" / "xschemrc"),
        "--tcl", "set undo_type memory",
        "-o", str(out_dir),
        str(ROOT / "cells" / f"{cell}.sch"),
    ]
    # xschem's exit code is not a verdict here (it returns 10 on a good
    # netlist), so the written netlist itself is checked below.
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    if not target.exists():
        raise NetlistError(f"{cell}: xschem wrote no netlist")
    return target.read_text()


def convert(cell, text, pins, parameters=(), wire_load=WIRE_LOAD):
    body, ports, closed, in_header = [], None, False, False
    for line in text.splitlines():
        if in_header and line.startswith("*+"):
            ports += line[2:].split()
            continue
        in_header = False
        if "IS MISSING" in line:
            raise NetlistError(f"{cell}: {line.strip()}")
        header = re.match(r"^\*\*\.subckt\s+(\S+)\s*(.*)$", line)
        if header:
            if header.group(1) != cell:
                raise NetlistError(f"{cell}: subcircuit is named {header.group(1)}")
            ports = header.group(2).split()
            in_header = True
            continue
        if line.startswith("**.ends"):
            closed = True
            continue
        if ports is None or closed or not line.strip():
            continue
        if line.startswith("*") or line.startswith("**"):
            continue
        if line.strip() == ".end":
            continue
        if line.startswith("+") and body:
            body[-1] += " " + line[1:].strip()
            continue
        body.append(line)
    if ports is None or not closed:
        raise NetlistError(f"{cell}: no top-level subcircuit in the netlist")
    if ports != pins:
        raise NetlistError(f"{cell}: ports {ports} differ from the symbol's {pins}")

    nets = []
    for line in body:
        tokens = line.split()
        kind = tokens[0][0].upper()
        if kind in FOUR_TERMINAL:
            count = FOUR_TERMINAL[kind]
        elif kind in TWO_TERMINAL:
            count = TWO_TERMINAL[kind]
        else:
            raise NetlistError(f"{cell}: device {tokens[0]} is not a FinFET, resistor or capacitor")
        if len(tokens) < count + 2:
            raise NetlistError(f"{cell}: short device line: {line}")
        for net in tokens[1:count + 1]:
            if net not in nets:
                nets.append(net)
    if not body:
        raise NetlistError(f"{cell}: no devices")

    # A unit cell placed with its weight loads its inner nets only. The level
    # that places it loads each net it joins once, as the flat drawing did.
    unloaded = SUPPLIES | (set(ports) if parameters else set())
    loads = [f"Cwire_{index} {net} VSS {wire_load}"
             for index, net in enumerate(nets) if net not in unloaded]
    lines = [
        f"* {cell}: netlisted from cells/{cell}.sch by tools/netlist.py (generated)",
        f".subckt {cell} {' '.join([*ports, *parameters])}",
        *body,
        "* wire loads",
        *loads,
        f".ends {cell}",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build" / "cells"))
    parser.add_argument("--wire-load", help="capacitance on each local net in place of 0.15f, e.g. 0.30f")
    args = parser.parse_args()
    wire_load = WIRE_LOAD
    if args.wire_load is not None:
        if not re.fullmatch(r"\d+(\.\d+)?f", args.wire_load):
            print(f"error: --wire-load {args.wire_load!r} is not a capacitance in fF such as 0.30f", file=sys.stderr)
            return 2
        wire_load = f"{{{args.wire_load}*cscale}}"
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for cell in args.cells:
        try:
            symbol = ROOT / "cells" / f"{cell}.sym"
            pins = symbol_pins(symbol)
            text = run_xschem(cell, ROOT / "build" / "xschem")
            (out / f"{cell}.sp").write_text(convert(cell, text, pins, symbol_parameters(symbol), wire_load))
            print(f"netlisted {cell}")
        except (NetlistError, OSError, subprocess.SubprocessError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
