#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# draw_symbol.py  box symbol for a leaf cell from its schematic pins
# ------------------------------------------------------------------------------
"""Write cells/NAME.sym from the pins of cells/NAME.sch."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SUPPLIES = {"VDD", "VDDQ", "VSS"}
PITCH = 20


def schematic_pins(path):
    pins = []
    for line in path.read_text().splitlines():
        match = re.match(r"^C \{(ipin|opin|iopin)\.sym\}.*lab=([^\s}]+)", line)
        if match:
            pins.append((match.group(2), match.group(1)))
    return pins


def schematic_parameters(path):
    match = re.search(r'^K \{.*?template="([^"]*)"', path.read_text(), flags=re.MULTILINE | re.DOTALL)
    if not match:
        return []
    return [word for word in match.group(1).split() if "=" in word and not word.startswith("name=")]


def draw(cell, pins, parameters=()):
    left = [p for p in pins if p[1] == "ipin" or p[0] in SUPPLIES]
    right = [p for p in pins if p not in left]
    rows = max(len(left), len(right), 1)
    height = (rows + 1) * PITCH
    passed = "".join(f" {word.split('=')[0]}=@{word.split('=')[0]}" for word in parameters)
    lines = [
        "v {xschem version=3.4.6 file_version=1.2}",
        "G {}",
        'K {type=subcircuit',
        f'format="@name @pinlist @symname{passed}"',
        f'template="{" ".join(["name=x1", *parameters])}"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"B 4 -60 -10 60 {height - 10} {{}}",
        f"T {{@symname}} -55 {height} 0 0 0.25 0.25 {{}}",
        "T {@name} -55 -30 0 0 0.25 0.25 {}",
        f"T {{drawn by tools/draw_symbol.py}} -55 {height + 15} 0 0 0.12 0.12 {{}}",
    ]
    place = {}
    for index, (name, kind) in enumerate(left):
        place[name] = (-80, index * PITCH + PITCH // 2, "in" if kind == "ipin" else "inout", 0)
    for index, (name, kind) in enumerate(right):
        place[name] = (80, index * PITCH + PITCH // 2, "out" if kind == "opin" else "inout", 1)
    for name, _ in pins:
        x, y, direction, side = place[name]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
    for name, _ in pins:
        x, y, _, side = place[name]
        edge = -60 if side == 0 else 60
        lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
        if side == 0:
            lines.append(f"T {{{name}}} -55 {y - 6} 0 0 0.15 0.15 {{}}")
        else:
            lines.append(f"T {{{name}}} 55 {y - 6} 0 1 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main():
    for cell in sys.argv[1:]:
        schematic = ROOT / "cells" / f"{cell}.sch"
        pins = schematic_pins(schematic)
        if not pins:
            print(f"error: {cell}: schematic has no pins", file=sys.stderr)
            return 1
        (ROOT / "cells" / f"{cell}.sym").write_text(draw(cell, pins, schematic_parameters(schematic)))
        print(f"drew {cell}.sym")
    return 0


if __name__ == "__main__":
    sys.exit(main())
