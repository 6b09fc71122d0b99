#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cm_boost_cell.py  writes the cm_boost schematic from its device table
# ------------------------------------------------------------------------------
"""Write cells/cm_boost.sch, the three-branch current stage.

The cell is regular (three branches of six binary bits), so its schematic is
drawn from the table below rather than by hand. Run it after a sizing change,
then `python3 tools/draw_symbol.py cm_boost` if the pins moved, and
`make cells`.
"""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BITS = 6
BRANCHES = 3
FULL = (1 << BITS) - 1

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
SINK_SOURCE = 32       # fins per LSB at VBN (cm_bias sets 2.5 uA a fin)
PUSH_SOURCE = 16       # fins per LSB at VBP (5 uA a fin)
SINK_SWITCH = 8        # fins per LSB, about 60 mV at 63 LSB
PUSH_SWITCH = 4        # fins per LSB of the branch push switch, corrections only
PUSH_CODE = 8          # fins per LSB of the static push code switch

CHAIN = [(3, 2), (6, 4), (16, 11)]   # input chain, (pmos, nmos) fins, as predrv's first stages
SINK_SELECT = {2: (34, 12), 1: (24, 16), 0: (20, 16)}
PUSH_SELECT = {2: (5, 8), 1: (5, 4), 0: (10, 4)}
PUSH_GATE = (32, 42)   # the per-bit NAND3 sizes of the 392-device cell, summed
STATIC_STACK = 4       # static series device against the data devices it serves


def sink_gate(bit):
    """NOR2 pull-up pair and pull-down, sized like a slice's NOR (FO8 rising)."""
    switch = SINK_SWITCH << bit
    return max(1, round(switch / 6)), max(1, round(switch / 12))


# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------

def devices():
    rows = []

    def nmos(d, g, s, fins, why, model="nmos_lvt"):
        rows.append((model, fins, d, g, s, "VSS", why))

    def pmos(d, g, s, fins, why, model="pmos_lvt", body="VDD"):
        rows.append((model, fins, d, g, s, body, why))

    # input chains
    for name in ("M", "L"):
        previous = name
        for stage, (p, n) in enumerate(CHAIN, start=1):
            out = f"{name}{stage}"
            pmos(out, previous, "VDD", p, f"{p} fins: predrv's stage {stage}, same load on the bus")
            nmos(out, previous, "VSS", n, f"{n} fins: P/N of predrv's stage {stage}")
            previous = out

    # L drives one select gate less than M: a gate-only dummy evens the load
    p, n = SINK_SELECT[1]
    pmos("VDD", "L3", "VDD", p, f"{p} fins: dummy gate, L3 load equals M3")
    nmos("VSS", "L3", "VSS", n, f"{n} fins: dummy gate, L3 load equals M3")
    p, n = PUSH_SELECT[1]
    pmos("VDD", "L2", "VDD", p, f"{p} fins: dummy gate, L2 load equals M2")
    nmos("VSS", "L2", "VSS", n, f"{n} fins: dummy gate, L2 load equals M2")

    # static enables: a branch sinks when EN is high and its sign is low
    pmos("ENB", "EN", "VDD", 1, "1 fin: static")
    nmos("ENB", "EN", "VSS", 1, "1 fin: static", model="nmos_rvt")
    for k in range(BRANCHES):
        sign = f"B{k}_6"
        pmos(f"SINKENX{k}", "ENB", "VDD", 1, "1 fin: static NOR2", model="pmos_rvt")
        pmos(f"SINKEN{k}", sign, f"SINKENX{k}", 1, "1 fin: static NOR2", model="pmos_rvt")
        nmos(f"SINKEN{k}", "ENB", "VSS", 1, "1 fin: static", model="nmos_rvt")
        nmos(f"SINKEN{k}", sign, "VSS", 1, "1 fin: static", model="nmos_rvt")

    # Sink selects from the inverted symbol (stage 4): high turns a branch
    # off. The sink enable is folded in here, once a branch, so that each
    # bit needs only its code bit beside the select.
    p, n = SINK_SELECT[2]
    wide = STATIC_STACK * 2 * n
    pmos("SELB2X", "M3", "VDD", p, f"{p} fins: OAI21 series pull-up, branch 2 off at s = 3")
    pmos("SELB2", "L3", "SELB2X", p, f"{p} fins: same stack")
    pmos("SELB2", "SINKEN2", "VDD", 1, "1 fin: holds a branch off that does not sink", model="pmos_rvt")
    nmos("SELB2", "M3", "SELB2Y", n, f"{n} fins: OAI21 pull-down")
    nmos("SELB2", "L3", "SELB2Y", n, f"{n} fins: OAI21 pull-down")
    nmos("SELB2Y", "SINKEN2", "VSS", wide, f"{wide} fins: static, wide so the fall stays a NOR2's")
    p, n = SINK_SELECT[1]
    wide = STATIC_STACK * n
    pmos("SELB1", "M3", "VDD", p, f"{p} fins: NAND2, branch 1 off at s >= 2")
    pmos("SELB1", "SINKEN1", "VDD", 1, "1 fin: holds a branch off that does not sink", model="pmos_rvt")
    nmos("SELB1", "M3", "SELB1X", n, f"{n} fins: matches the OAI21 and NAND3 edges")
    nmos("SELB1X", "SINKEN1", "VSS", wide, f"{wide} fins: static, wide so the fall stays an inverter's")
    p, n = SINK_SELECT[0]
    wide = STATIC_STACK * n
    pmos("SELB0", "M3", "VDD", p, f"{p} fins: NAND3 pull-up, branch 0 off at s >= 1")
    pmos("SELB0", "L3", "VDD", p, f"{p} fins: NAND3 pull-up")
    pmos("SELB0", "SINKEN0", "VDD", 1, "1 fin: holds a branch off that does not sink", model="pmos_rvt")
    nmos("SELB0", "M3", "SELB0X", n, f"{n} fins: NAND3 series pull-down")
    nmos("SELB0X", "L3", "SELB0Y", n, f"{n} fins: same stack")
    nmos("SELB0Y", "SINKEN0", "VSS", wide, f"{wide} fins: static, wide so the fall stays a NAND2's")

    # push selects from the true symbol (stage 3): high turns a branch on
    p, n = PUSH_SELECT[2]
    pmos("SEL2", "M2", "VDD", p, f"{p} fins: NAND2 pull-up, branch 2 on at s <= 2")
    pmos("SEL2", "L2", "VDD", p, f"{p} fins: NAND2 pull-up")
    nmos("SEL2", "M2", "SEL2X", n, f"{n} fins: NAND2 series pull-down")
    nmos("SEL2X", "L2", "VSS", n, f"{n} fins: same stack")
    p, n = PUSH_SELECT[1]
    pmos("SEL1", "M2", "VDD", p, f"{p} fins: inverter, branch 1 on at s <= 1")
    nmos("SEL1", "M2", "VSS", n, f"{n} fins: matches the NAND2 and NOR2 edges")
    p, n = PUSH_SELECT[0]
    pmos("SEL0X", "M2", "VDD", p, f"{p} fins: NOR2 series pull-up, branch 0 on at s = 0")
    pmos("SEL0", "L2", "SEL0X", p, f"{p} fins: same stack")
    nmos("SEL0", "M2", "VSS", n, f"{n} fins: NOR2 pull-down")
    nmos("SEL0", "L2", "VSS", n, f"{n} fins: NOR2 pull-down")

    for k in range(BRANCHES):
        sign = f"B{k}_6"

        # Pushes are small corrections and never used by the post instance,
        # so a branch has one push switch over drain-side code switches.
        # The sign sits at the output end of the NAND3: with the data input
        # there, the stack's floating nodes pulled a sink-signed branch's
        # gate down to 0.38 V at every select edge and the push switch leaked.
        p, n = PUSH_GATE
        pmos(f"GP{k}", f"SEL{k}", "VDD", p, f"{p} fins: turns {PUSH_SWITCH * FULL} push fins off")
        pmos(f"GP{k}", "EN", "VDD", 4, "4 fins: holds a disabled branch off")
        pmos(f"GP{k}", sign, "VDD", 4, "4 fins: holds a sink-signed branch off against the pad")
        nmos(f"GP{k}", sign, f"GPX{k}", 2 * n, f"{2 * n} fins: static, wide so the stack stays fast")
        nmos(f"GPX{k}", "EN", f"GPY{k}", 2 * n, f"{2 * n} fins: static, same")
        nmos(f"GPY{k}", f"SEL{k}", "VSS", n, f"{n} fins: data at the rail end of the stack")
        fins = PUSH_SWITCH * FULL
        pmos("PAD", f"GP{k}", f"PX{k}", fins, f"{fins} fins: push switch of the branch",
             model="pmos_slvt", body="VDDQ")

        for j in range(BITS):
            code = f"B{k}_{j}"
            tag = f"{k}{j}"
            weight = 1 << j

            pmos(f"BN{tag}", code, "VDD", 1, "1 fin: static bit inverter", model="pmos_rvt")
            nmos(f"BN{tag}", code, "VSS", 1, "1 fin: static", model="nmos_rvt")

            # A sink switch per bit: only set bits load the pad and move
            # their gates, so the pad capacitance and the gate kick scale
            # with the code as the current does.
            p, n = sink_gate(j)
            pmos(f"GNX{tag}", f"BN{tag}", "VDD", p,
                 f"{p} fins: static side of the stack, always on for a set bit")
            pmos(f"GN{tag}", f"SELB{k}", f"GNX{tag}", p,
                 f"{p} fins: data next to the output, FO8 like a slice's NOR")
            nmos(f"GN{tag}", f"SELB{k}", "VSS", n, f"{n} fins: turns {SINK_SWITCH * weight} switch fins off")
            nmos(f"GN{tag}", f"BN{tag}", "VSS", 1, "1 fin: holds a cleared bit off", model="nmos_rvt")
            fins = SINK_SWITCH * weight
            nmos("PAD", f"GN{tag}", f"SX{tag}", fins,
                 f"{fins} fins: sink switch, about 60 mV at full scale", model="nmos_slvt")
            fins = SINK_SOURCE * weight
            nmos(f"SX{tag}", "VBN", "VSS", fins,
                 f"{fins} fins: {weight} x 80 uA at constant VBN", model="nmos_slvt")

            fins = PUSH_CODE * weight
            pmos(f"PX{k}", f"BN{tag}", f"PC{tag}", fins, f"{fins} fins: static push code switch, drain side",
                 model="pmos_slvt", body="VDDQ")
            fins = PUSH_SOURCE * weight
            pmos(f"PC{tag}", "VBP", "VDDQ", fins,
                 f"{fins} fins: {weight} x 80 uA at constant VBP", model="pmos_slvt", body="VDDQ")
    return rows


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def pins():
    names = [("VDD", "iopin"), ("VDDQ", "iopin"), ("VSS", "iopin"), ("M", "ipin"), ("L", "ipin"),
             ("EN", "ipin"), ("VBN", "ipin"), ("VBP", "ipin")]
    names += [(f"B{k}_{j}", "ipin") for k in range(BRANCHES) for j in range(BITS + 1)]
    return names + [("PAD", "iopin")]


def schematic():
    lines = [
        "v {xschem version=3.4.6 file_version=1.2}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        "T {cm_boost: three-branch push-pull current stage at the pad} -200 -260 0 0 0.3 0.3 {}",
        "T {drawn by tools/cm_boost_cell.py} -200 -230 0 0 0.2 0.2 {}",
        "T {Sinks keep a switch per bit, because one switch a branch put all 504 of its fins on the pad "
        "at levels 0 to 2 whatever the code (181 fF against 81 fF at code 20), and the pad then settled "
        "by level. The sink enable is folded into the selects and the push has one switch a branch "
        "over static code switches, which leaves 10 devices a bit.} "
        "-200 -400 0 0 0.2 0.2 {}",
    ]
    for index, (name, kind) in enumerate(pins(), start=1):
        lines.append(f"C {{{kind}.sym}} -200 {-200 + 20 * (index - 1)} 0 0 {{name=p{index} lab={name}}}")
    label = 0
    for index, (model, fins, d, g, s, b, why) in enumerate(devices(), start=1):
        x = 200 + 400 * ((index - 1) % 8)
        y = 200 * ((index - 1) // 8)
        symbol = "asap7/pfet.sym" if model.startswith("pmos") else "asap7/nfet.sym"
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name=N{index} model={model} nfin={fins}}}")
        for dx, dy, net in ((20, -30, d), (-20, 0, g), (20, 30, s), (20, 0, b)):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label} lab={net}}}")
        lines.append(f"T {{{why}}} {x + 60} {y - 20} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main():
    (ROOT / "cells" / "cm_boost.sch").write_text(schematic())
    print(f"wrote cells/cm_boost.sch, {len(devices())} devices")


if __name__ == "__main__":
    main()
