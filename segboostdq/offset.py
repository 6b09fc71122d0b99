# ------------------------------------------------------------------------------
# offset.py  slicer mismatch, trip points and trim codes
# ------------------------------------------------------------------------------

import math
import re

import numpy as np

SIGMA_ONE_FIN = 0.015


class OffsetError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist blocks
# ------------------------------------------------------------------------------

def expand_includes(path, depth=0):
    """Netlist text with its .include lines replaced by the files they name."""
    import pathlib
    path = pathlib.Path(path)
    if depth > 8:
        raise OffsetError(f"{path}: includes nest too deep")
    out = []
    for line in path.read_text().splitlines():
        tokens = line.split(None, 1)
        if tokens and tokens[0].lower() == ".include":
            if len(tokens) < 2:
                raise OffsetError(f"{path}: .include without a file")
            name = tokens[1].strip().strip("'\"")
            target = pathlib.Path(name)
            if not target.is_absolute():
                target = path.parent / target
            out.append(expand_includes(target, depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def subckt_block(text, cell):
    """Lines of `.subckt cell ... .ends` from a netlist, continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    start = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
            start = index
            break
    if start is None:
        raise OffsetError(f"no subcircuit {cell} in the netlist")
    for index in range(start + 1, len(lines)):
        if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends":
            return lines[start:index + 1]
    raise OffsetError(f"subcircuit {cell} has no .ends")


def subckt_ports(text, cell):
    return subckt_block(text, cell)[0].split()[2:]


def seeded_subckt(text, cell, name, rng, sigma_one_fin=SIGMA_ONE_FIN):
    """Copy of a cell named `name` with delvtrand on every FinFET.

    Each device draws sigma_one_fin / sqrt(nfin) from rng, in netlist order.
    Returns the subcircuit text and the list of (device, nfin, delvtrand).
    """
    block = subckt_block(text, cell)
    out = [" ".join([".subckt", name] + block[0].split()[2:])]
    drawn = []
    for line in block[1:-1]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            out.append(line)
            continue
        if tokens[0][0].upper() != "N":
            out.append(line)
            continue
        fins = [t for t in tokens if t.lower().startswith("nfin=")]
        if len(tokens) < 6 or len(fins) != 1 or any("delvtrand" in t.lower() for t in tokens):
            raise OffsetError(f"{cell}: cannot read FinFET line: {line}")
        try:
            nfin = int(fins[0].split("=", 1)[1])
        except ValueError as error:
            raise OffsetError(f"{cell}: fin count is not an integer: {line}") from error
        if nfin < 1:
            raise OffsetError(f"{cell}: fin count below 1: {line}")
        shift = float(rng.normal(0.0, sigma_one_fin / math.sqrt(nfin)))
        drawn.append((tokens[0], nfin, shift))
        out.append(f"{line} delvtrand={shift:.6e}")
    if not drawn:
        raise OffsetError(f"{cell}: no FinFET to seed")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n", drawn


# ------------------------------------------------------------------------------
# Decision records
# ------------------------------------------------------------------------------

RECORD = re.compile(r"^record seed=(\d+) step=(\d+) input=(\S+) outp=(\S+) outn=(\S+)\s*$")


def read_records(text, seeds, steps):
    """{seed: [(input, decision), ...]} from the bench's record lines.

    Every seed must have exactly `steps` records, each with OUTP and OUTN
    on opposite sides of mid-rail; anything else fails.
    """
    records = {seed: {} for seed in seeds}
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if not match:
            if line.strip().startswith("record"):
                raise OffsetError(f"garbled record: {line.strip()}")
            continue
        seed, step = int(match.group(1)), int(match.group(2))
        try:
            value, outp, outn = (float(match.group(k)) for k in (3, 4, 5))
        except ValueError as error:
            raise OffsetError(f"garbled record: {line.strip()}") from error
        if seed not in records:
            raise OffsetError(f"record of an unknown seed: {line.strip()}")
        if step in records[seed]:
            raise OffsetError(f"seed {seed} step {step} recorded twice")
        if {outp, outn} != {0.0, 1.0}:
            raise OffsetError(f"seed {seed} step {step}: OUTP {outp} and OUTN {outn} are not complementary")
        if not math.isfinite(value):
            raise OffsetError(f"seed {seed} step {step}: input {value}")
        records[seed][step] = (value, int(outp))
    result = {}
    for seed, by_step in records.items():
        if sorted(by_step) != list(range(steps)):
            raise OffsetError(f"seed {seed}: steps {sorted(by_step)} recorded, {steps} expected")
        result[seed] = [by_step[step] for step in range(steps)]
    return result


def trip_point(record):
    """Input at which the decision turns from 0 to 1.

    The threshold is placed where it leaves the fewest decisions on the
    wrong side, midway between the neighbouring inputs; one stray decision
    is taken, more fail. A record with no decision of one kind has no trip
    point inside it and fails.
    """
    if not record:
        raise OffsetError("empty decision record")
    inputs = np.array([float(value) for value, _ in record])
    decisions = np.array([int(bit) for _, bit in record])
    if not np.all(np.isfinite(inputs)) or not np.all((decisions == 0) | (decisions == 1)):
        raise OffsetError("garbled decision record")
    if decisions.min() == decisions.max():
        kind = "high" if decisions[0] else "low"
        raise OffsetError(f"every decision is {kind}: the trip point lies outside the inputs")
    order = np.argsort(inputs, kind="stable")
    values, bits = inputs[order], decisions[order]
    best, best_wrong = None, None
    for split in range(1, len(values)):
        if values[split] == values[split - 1]:
            continue
        wrong = int(np.sum(bits[:split] == 1) + np.sum(bits[split:] == 0))
        if best_wrong is None or wrong < best_wrong:
            best, best_wrong = split, wrong
    if best is None:
        raise OffsetError("decisions differ at one input value")
    if best_wrong > 1:
        raise OffsetError(f"{best_wrong} decisions disagree with any single trip point")
    return 0.5 * (values[best - 1] + values[best])


# ------------------------------------------------------------------------------
# Trim and figures
# ------------------------------------------------------------------------------

def trim_code(code, trip, target, lsb, bits=8):
    """Reference code that moves a trip point measured at `code` to target.

    The reference rises with the code, and the trip point follows it.
    """
    if not lsb > 0:
        raise OffsetError(f"DAC step {lsb} is not positive")
    new = code + int(round((target - trip) / lsb))
    if not 0 <= new < 2 ** bits:
        raise OffsetError(f"trim code {new} outside the DAC")
    return new


def worst(values):
    """(index, value) of the largest magnitude."""
    if len(values) == 0:
        raise OffsetError("no values")
    array = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(array)):
        raise OffsetError("non-finite value")
    index = int(np.argmax(np.abs(array)))
    return index, float(array[index])


def spread(values):
    """Sample standard deviation; at least two values."""
    array = np.asarray(values, dtype=float)
    if array.size < 2 or not np.all(np.isfinite(array)):
        raise OffsetError("spread needs two or more finite values")
    return float(np.std(array, ddof=1))
