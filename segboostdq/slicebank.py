# ------------------------------------------------------------------------------
# slicebank.py  driver slices placed as weighted unit cells
# ------------------------------------------------------------------------------

import re

from . import codes as codebook
from . import offset

CELL = "sst_slice"
UNIT = "sst_slice_unit"
BANK = "tx_slices"
BUSES = {"main_m": "MM", "main_l": "ML", "post_m": "PM", "post_l": "PL"}
WEIGHTED_LETTERS = ("N", "R", "C")


class BankError(ValueError):
    pass


def bank_ports():
    ports = ["VDDQ", "VSS", "MM", "ML", "PM", "PL", "PAD"]
    return ports + [f"ENPU{i}" for i in range(codebook.SLICES)] + [f"ENPD{i}" for i in range(codebook.SLICES)]


def unit_cell(netlist_text, cell=CELL, name=UNIT):
    """Copy of a netlisted cell whose every element carries m={weight}.

    ngspice 45 hands an X line's m= to the resistors and capacitors of the
    subcircuit but not to its OSDI FinFETs, so a weight on the X line alone
    would scale the wire loads and leave the transistors single. The copy
    puts the weight on each element instead, times any m it already had.
    """
    try:
        block = offset.subckt_block(netlist_text, cell)
    except offset.OffsetError as error:
        raise BankError(str(error)) from error
    ports = block[0].split()[2:]
    if not ports or any("=" in port for port in ports):
        raise BankError(f"{cell}: the subcircuit line has parameters or no ports: {block[0]}")
    out = [" ".join([".subckt", name, *ports, "weight=1"])]
    elements = 0
    for line in block[1:-1]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            out.append(line)
            continue
        letter = tokens[0][0].upper()
        if letter not in WEIGHTED_LETTERS:
            raise BankError(f"{cell}: cannot weight the element {tokens[0]}")
        kept, factor = [], None
        for token in tokens:
            found = re.fullmatch(r"m=(\S+)", token, flags=re.IGNORECASE)
            if found is None:
                kept.append(token)
                continue
            if factor is not None:
                raise BankError(f"{cell}: {tokens[0]} has m twice")
            factor = found.group(1).strip("{}'")
        weight = "{weight}" if factor in (None, "1") else f"{{weight*({factor})}}"
        out.append(" ".join(kept + [f"m={weight}"]))
        elements += 1
    if elements == 0:
        raise BankError(f"{cell}: no element to weight")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def classes(codes):
    """Slices of each bus group that share one enable state.

    Slices of one group see the same bus, pad and supplies, so slices whose
    ENPU and ENPD are tied alike are the same circuit. Each class is
    (group, ENPU level, ENPD level, first slice, count), in slice order.
    """
    pull_up = codebook.slice_enables(codes["count_pu"], codes["post_count"])
    pull_down = codebook.slice_enables(codes["count_pd"], codes["post_count"])
    found = []
    for group, (first, size) in codebook.GROUPS.items():
        members = {}
        for index in range(first, first + size):
            state = (pull_up[index], pull_down[index])
            if state not in members:
                members[state] = [index]
            else:
                members[state].append(index)
        for (up, down), slices in members.items():
            found.append((group, up, down, slices[0], len(slices)))
    return found


def bank(codes, netlist_text, merged=True):
    """tx_slices: the 63 slices, merged into one weighted unit per class.

    Each unit takes the enable ports of its class's first slice, since every
    slice of a class has its enables tied to the same rail. With merged
    False every slice is its own unit of weight 1, as drawn.
    """
    lines = [unit_cell(netlist_text), ".subckt " + " ".join([BANK, *bank_ports()])]
    if merged:
        for group, up, down, first, count in classes(codes):
            lines.append(f"x{group}_{first} VDDQ VSS {BUSES[group]} ENPU{first} ENPD{first} PAD "
                         f"{UNIT} weight={count}")
    else:
        for group, (first, size) in codebook.GROUPS.items():
            for index in range(first, first + size):
                lines.append(f"x{group}_{index} VDDQ VSS {BUSES[group]} ENPU{index} ENPD{index} PAD "
                             f"{UNIT} weight=1")
    lines.append(f".ends {BANK}")
    return "\n".join(lines) + "\n"


def bank_for_deck(codes, netlist_path, merged=True):
    return bank(codes, offset.expand_includes(netlist_path), merged)
