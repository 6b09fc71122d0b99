# ------------------------------------------------------------------------------
# test_cm_boost_cell.py  device table of the current stage
# ------------------------------------------------------------------------------

import subprocess
import pathlib

import pytest

import scripts

ROOT = pathlib.Path(__file__).resolve().parent.parent
cell = scripts.load("tools/cm_boost_cell.py", "cm_boost_cell")

ANALOG = {"PAD", "VBN", "VBP"}


def rows():
    return cell.devices()


def logic_levels(inputs):
    """Switch-level values of the logic nets for one set of inputs."""
    known = {"VDD": 1, "VDDQ": 1, "VSS": 0, **inputs}
    logic = [r for r in rows()
             if not ({r[2], r[4]} & ANALOG) and not r[2].startswith(("SX", "PX", "PC"))]
    for _ in range(20):
        links = {}
        for model, _, drain, gate, source, _, _ in logic:
            if gate not in known:
                continue
            on = known[gate] == 1 if model.startswith("nmos") else known[gate] == 0
            if on:
                links.setdefault(drain, set()).add(source)
                links.setdefault(source, set()).add(drain)
        changed = False
        for rail in ("VDD", "VSS"):
            stack, seen = [rail], {rail}
            while stack:
                for net in links.get(stack.pop(), ()):
                    if net not in seen:
                        seen.add(net)
                        stack.append(net)
            for net in seen - {rail, "VDDQ"}:
                if net not in inputs and known.get(net) != known[rail]:
                    known[net] = known[rail]
                    changed = True
        if not changed:
            return known
    raise AssertionError("logic did not settle")


def test_device_count_and_pad_devices():
    table = rows()
    assert len(table) == 257
    at_pad = [r for r in table if "PAD" in (r[2], r[4])]
    sinks = sorted(r[1] for r in at_pad if r[0] == "nmos_slvt")
    pushes = [r[1] for r in at_pad if r[0] == "pmos_slvt"]
    assert sinks == sorted([8 << j for j in range(6)] * 3)
    assert pushes == [252] * 3
    assert len(at_pad) == 21


def test_sources_sit_at_their_bias():
    table = rows()
    for k in range(3):
        for j in range(6):
            sink = [r for r in table if r[2] == f"SX{k}{j}" and r[4] == "VSS"]
            push = [r for r in table if r[2] == f"PC{k}{j}" and r[4] == "VDDQ"]
            assert [(r[3], r[1]) for r in sink] == [("VBN", 32 << j)]
            assert [(r[3], r[1]) for r in push] == [("VBP", 16 << j)]
            code = [r for r in table if r[2] == f"PX{k}" and r[4] == f"PC{k}{j}"]
            assert [(r[3], r[1]) for r in code] == [(f"BN{k}{j}", 8 << j)]


@pytest.mark.parametrize("symbol", range(4))
@pytest.mark.parametrize("sign", [0, 1])
def test_branch_gates_follow_the_thermometer(symbol, sign):
    inputs = {"M": symbol >> 1, "L": symbol & 1, "EN": 1}
    for k in range(3):
        inputs.update({f"B{k}_{j}": (0b101101 >> j) & 1 for j in range(6)})
        inputs[f"B{k}_6"] = sign
    nets = logic_levels(inputs)
    for k in range(3):
        on = symbol <= k
        assert nets[f"GP{k}"] == int(not (on and sign == 1))
        for j in range(6):
            bit = inputs[f"B{k}_{j}"]
            assert nets[f"BN{k}{j}"] == 1 - bit
            assert nets[f"GN{k}{j}"] == int(on and sign == 0 and bit == 1)


def test_disabled_stage_holds_every_switch_off():
    inputs = {"M": 0, "L": 0, "EN": 0}
    for k in range(3):
        inputs.update({f"B{k}_{j}": 1 for j in range(7)})
    nets = logic_levels(inputs)
    assert [nets[f"GN{k}{j}"] for k in range(3) for j in range(6)] == [0] * 18
    assert [nets[f"GP{k}"] for k in range(3)] == [1, 1, 1]


def test_branch_select_fault_applies_and_swaps_only_the_selects(tmp_path):
    (tmp_path / "cells").mkdir()
    clean = (ROOT / "cells" / "cm_boost.sch").read_text()
    (tmp_path / "cells" / "cm_boost.sch").write_text(clean)
    patch = ROOT / "tests" / "faults" / "cm_boost_branch_select.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    faulty = (tmp_path / "cells" / "cm_boost.sch").read_text()
    swap = {"SELB1": "SELB2", "SELB2": "SELB1", "SEL1": "SEL2", "SEL2": "SEL1"}
    changed = [(a, b) for a, b in zip(clean.splitlines(), faulty.splitlines()) if a != b]
    assert len(changed) == 12
    for before, after in changed:
        net = before.rsplit("lab=", 1)[1].rstrip("}")
        assert after == before.replace(f"lab={net}}}", f"lab={swap[net]}}}")
