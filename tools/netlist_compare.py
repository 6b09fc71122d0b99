#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# netlist_compare.py  flattened devices of two netlists, net by net
# ------------------------------------------------------------------------------
"""Compare two netlists of one subcircuit device by device."""

import argparse
import collections
import math
import pathlib
import re
import sys

SCALES = ({"rscale": 1.0, "cscale": 1.0}, {"rscale": 1.3, "cscale": 0.7})
SUFFIX = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
LISTED = 12
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[fpnumkg])?(?!\w)", re.IGNORECASE)


class CompareError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CompareError(f"continuation without a line: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths):
    cells, current = {}, None
    for path in paths:
        for line in logical_lines(pathlib.Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise CompareError(f"{path}: .subckt {words[1]} inside {current}")
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                cells[current] = {"ports": ports, "params": params, "lines": []}
            elif head == ".ends":
                current = None
            elif head.startswith("."):
                if current is not None:
                    raise CompareError(f"{path}: {words[0]} inside {current} is not read")
            elif current is not None:
                cells[current]["lines"].append(words)
    if current is not None:
        raise CompareError(f"subcircuit {current} has no .ends")
    return cells


def evaluate(expression, scope):
    text = expression.strip().strip("'").strip("{}").strip("'")
    text = NUMBER.sub(lambda m: repr(float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)), text)
    try:
        return float(eval(text, {"__builtins__": {}}, {"nint": lambda x: math.floor(x + 0.5), **scope}))
    except Exception as error:
        raise CompareError(f"cannot evaluate {expression!r}: {error}") from error


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

def values(expression, scope):
    return tuple(float(f"{evaluate(expression, {**scope, **s}):.9g}") for s in SCALES)


def flatten(cell, cells, scope=None, prefix="", nets=None, out=None):
    """Devices as (signature, nets) and wire loads as {net: values} of cell."""
    if cell not in cells:
        raise CompareError(f"subcircuit {cell} is not defined")
    spec = cells[cell]
    scope = dict(scope or {})
    nets = nets or {port: port for port in spec["ports"]}
    devices, wires = out or ([], collections.defaultdict(lambda: (0.0, 0.0)))

    def net(name):
        return nets.get(name, name if name == "0" else f"{prefix}{name}")

    for words in spec["lines"]:
        name, kind = words[0], words[0][0].upper()
        options = dict(word.split("=", 1) for word in words if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        if kind == "N":
            if len(positional) != 5 or "nfin" not in options:
                raise CompareError(f"{cell}: FinFET line not read: {' '.join(words)}")
            if "m" in options and values(options["m"], scope)[0] != 1:
                raise CompareError(f"{cell}: {name} has m={options['m']}")
            fins = values(options["nfin"], scope)[0]
            devices.append((("N", positional[4], fins), tuple(net(n) for n in positional[:4])))
        elif kind in "RC":
            if len(positional) != 3:
                raise CompareError(f"{cell}: {kind} line not read: {' '.join(words)}")
            value = values(positional[2], scope)
            multiple = values(options.get("m", "1"), scope)[0]
            value = tuple(v / multiple if kind == "R" else v * multiple for v in value)
            ends = tuple(net(n) for n in positional[:2])
            if kind == "C" and name.lower().startswith("cwire_"):
                if "VSS" not in positional[:2] and "0" not in positional[:2]:
                    raise CompareError(f"{cell}: wire load {name} not to ground")
                end = ends[0] if positional[1] in ("VSS", "0") else ends[1]
                wires[end] = tuple(a + b for a, b in zip(wires[end], value))
            else:
                devices.append(((kind, value), ends))
        elif kind == "X":
            child = positional[-1]
            if child not in cells:
                raise CompareError(f"{cell}: {name} places {child}, which is not defined")
            if "m" in options:
                raise CompareError(f"{cell}: {name} has m=, which is not expanded here")
            inner = cells[child]
            if len(positional) - 1 != len(inner["ports"]):
                raise CompareError(f"{cell}: {name} has {len(positional) - 1} nets for {len(inner['ports'])} ports")
            child_scope = {key: evaluate(value, scope) for key, value in inner["params"].items()}
            child_scope.update({key: evaluate(value, scope) for key, value in options.items()})
            child_nets = {port: net(outer) for port, outer in zip(inner["ports"], positional[:-1])}
            flatten(child, cells, child_scope, f"{prefix}{name}/", child_nets, (devices, wires))
        else:
            raise CompareError(f"{cell}: element {name} is not read")
    return devices, wires


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------

def colour(graphs, fixed):
    """Net colours refined jointly over both graphs; fixed nets keep their names."""
    colours = []
    for devices in graphs:
        nets = {n for _, ends in devices for n in ends}
        colours.append({n: ("port", n) if n in fixed else ("inner",) for n in nets})
    classes = None
    while True:
        keyed = []
        for devices, current in zip(graphs, colours):
            incident = collections.defaultdict(list)
            for signature, ends in devices:
                pins = tuple(current[n] for n in ends)
                for role, n in enumerate(ends):
                    incident[n].append((repr(signature), role, repr(pins)))
            keyed.append({n: (repr(current[n]), tuple(sorted(incident[n]))) for n in current})
        table = {key: index for index, key in enumerate(sorted({k for m in keyed for k in m.values()}))}
        colours = [{n: table[k] for n, k in m.items()} for m in keyed]
        count = len(table)
        if count == classes:
            return colours
        classes = count


def compare(cell, old_cells, new_cells):
    old_devices, old_wires = flatten(cell, old_cells)
    new_devices, new_wires = flatten(cell, new_cells)
    if old_cells[cell]["ports"] != new_cells[cell]["ports"]:
        raise CompareError(f"{cell}: ports differ: {old_cells[cell]['ports']} and {new_cells[cell]['ports']}")
    fixed = set(old_cells[cell]["ports"]) | {"0"}
    old_colour, new_colour = colour([old_devices, new_devices], fixed)

    def keyed(devices, colours):
        return collections.Counter((signature, tuple(colours[n] for n in ends)) for signature, ends in devices)

    old_keys, new_keys = keyed(old_devices, old_colour), keyed(new_devices, new_colour)
    names = collections.defaultdict(lambda: ([], []))
    for side, colours in enumerate((old_colour, new_colour)):
        for n, c in colours.items():
            names[c][side].append(n)
    unique = {names[c][0][0]: names[c][1][0] for c in names if len(names[c][0]) == len(names[c][1]) == 1}
    ambiguous = sum(len(pair[0]) for pair in names.values() if not (len(pair[0]) == len(pair[1]) == 1))

    wire_rows = []
    for c, (old_nets, new_nets) in sorted(names.items(), key=lambda item: sorted(item[1][0] + item[1][1])[0]):
        old_sum = sum(old_wires.get(n, (0.0, 0.0))[0] for n in old_nets)
        new_sum = sum(new_wires.get(n, (0.0, 0.0))[0] for n in new_nets)
        if not math.isclose(old_sum, new_sum, rel_tol=1e-9, abs_tol=1e-21):
            wire_rows.append((",".join(sorted(old_nets)), ",".join(sorted(new_nets)), old_sum, new_sum))
    return {
        "old_devices": len(old_devices),
        "new_devices": len(new_devices),
        "missing": old_keys - new_keys,
        "extra": new_keys - old_keys,
        "nets": len(old_colour),
        "mapped": len(unique),
        "ambiguous": ambiguous,
        "wire_old": sum(v[0] for v in old_wires.values()),
        "wire_new": sum(v[0] for v in new_wires.values()),
        "wire_rows": wire_rows,
        "names": names,
    }


def describe(key, names, side):
    signature, pins = key
    nets = [names[c][side][0] + ("" if len(names[c][side]) == 1 else "~") for c in pins]
    return f"{signature} {' '.join(nets)}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--old", nargs="+", required=True)
    parser.add_argument("--new", nargs="+", required=True)
    args = parser.parse_args()
    try:
        result = compare(args.cell, read_subcircuits(args.old), read_subcircuits(args.new))
    except (CompareError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    names = result["names"]
    print(f"{args.cell}: {result['old_devices']} devices old, {result['new_devices']} new; "
          f"{result['nets']} nets, {result['mapped']} mapped one to one, {result['ambiguous']} in symmetric groups")
    # One slip recolours every net that it reaches, so only the first rows are printed.
    for label, side, rows in (("only old", 0, result["missing"]), ("only new", 1, result["extra"])):
        for key, count in list(rows.items())[:LISTED]:
            print(f"  {label} ({count}): {describe(key, names, side)}")
        if len(rows) > LISTED:
            print(f"  {label}: {len(rows) - LISTED} more")
    same = not result["missing"] and not result["extra"] and result["old_devices"] == result["new_devices"]
    print(f"  wire load {result['wire_old'] * 1e15:.2f} fF old, {result['wire_new'] * 1e15:.2f} fF new")
    for old_nets, new_nets, old_sum, new_sum in result["wire_rows"] if same else []:
        print(f"  wire load on {old_nets}: {old_sum * 1e15:.2f} fF old, {new_sum * 1e15:.2f} fF new")
    print("devices: same" if same else "devices: DIFFER")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main())
