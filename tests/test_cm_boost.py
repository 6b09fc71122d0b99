# ------------------------------------------------------------------------------
# test_cm_boost.py  drawn current stage, flattened from its netlists
# ------------------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys

import pytest

import scripts

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "cm_boost_branch_select.patch"
compare_tool = scripts.load("tools/netlist_compare.py", "netlist_compare")

ANALOG = {"PAD", "VBN", "VBP"}
SWAP = {"SELB1": "SELB2", "SELB2": "SELB1", "xsel/SEL1": "xsel/SEL2", "xsel/SEL2": "xsel/SEL1"}


def build(root, out):
    """Leaf netlists of cm_sel and cm_bit from the schematics under root."""
    result = subprocess.run([sys.executable, str(root / "tools" / "netlist.py"), "cm_sel", "cm_bit",
                             "--out", str(out)], cwd=root, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return [out / "cm_sel.sp", out / "cm_bit.sp", ROOT / "spice" / "cm_boost.sp"]


def rows(paths):
    devices, _ = compare_tool.flatten("cm_boost", compare_tool.read_subcircuits(paths))
    assert all(signature[0] == "N" for signature, _ in devices)
    return [(signature[1], int(signature[2]), *ends) for signature, ends in devices]


@pytest.fixture(scope="module")
def paths(tmp_path_factory):
    return build(ROOT, tmp_path_factory.mktemp("cells"))


@pytest.fixture(scope="module")
def drawn(paths):
    return rows(paths)


@pytest.fixture(scope="module")
def faulty(tmp_path_factory):
    copy = tmp_path_factory.mktemp("project")
    shutil.copytree(ROOT / "cells", copy / "cells")
    shutil.copytree(ROOT / "xschem", copy / "xschem")
    (copy / "tools").mkdir()
    shutil.copy(ROOT / "tools" / "netlist.py", copy / "tools")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True, timeout=60)
    return rows(build(copy, copy / "build" / "cells"))


def logic_levels(table, inputs):
    """Switch-level values of the logic nets for one set of inputs."""
    known = {"VDD": 1, "VDDQ": 1, "VSS": 0, **inputs}
    logic = [r for r in table if not ({r[2], r[4]} & ANALOG)
             and not r[2].startswith("PX") and not r[2].endswith(("/SX", "/PC"))]
    for _ in range(20):
        links = {}
        for model, _, drain, gate, source, _ in logic:
            if gate not in known:
                continue
            if (known[gate] == 1) == model.startswith("nmos"):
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


def symbol_inputs(symbol, sign, code=0b101101, enable=1):
    inputs = {"M": symbol >> 1, "L": symbol & 1, "EN": enable}
    for k in range(3):
        inputs.update({f"B{k}_{j}": (code >> j) & 1 for j in range(6)})
        inputs[f"B{k}_6"] = sign
    return inputs


def test_device_count_and_pad_devices(drawn):
    assert len(drawn) == 257
    assert len([r for r in drawn if r[2].startswith("xsel/") or r[3].startswith("xsel/")
                or r[4].startswith("xsel/")]) == 77
    at_pad = [r for r in drawn if "PAD" in (r[2], r[4])]
    sinks = sorted(r[1] for r in at_pad if r[0] == "nmos_slvt")
    pushes = [r[1] for r in at_pad if r[0] == "pmos_slvt"]
    assert sinks == sorted([8 << j for j in range(6)] * 3)
    assert pushes == [252] * 3
    assert len(at_pad) == 21


@pytest.mark.parametrize("k", range(3))
@pytest.mark.parametrize("j", range(6))
def test_each_bit_is_ten_devices_at_its_weight(drawn, k, j):
    bit = f"xbit{k}_{j}/"
    own = sorted((r[0], r[1]) for r in drawn if any(n.startswith(bit) for n in r[2:]))
    pull_up, pull_down = [1, 3, 5, 11, 21, 43][j], [1, 1, 3, 5, 11, 21][j]
    assert own == sorted([("pmos_rvt", 1), ("nmos_rvt", 1), ("pmos_lvt", pull_up), ("pmos_lvt", pull_up),
                          ("nmos_lvt", pull_down), ("nmos_rvt", 1), ("nmos_slvt", 8 << j),
                          ("nmos_slvt", 32 << j), ("pmos_slvt", 8 << j), ("pmos_slvt", 16 << j)])
    sink = [r for r in drawn if r[2] == f"{bit}SX" and r[4] == "VSS"]
    push = [r for r in drawn if r[2] == f"{bit}PC" and r[4] == "VDDQ"]
    assert [(r[3], r[1]) for r in sink] == [("VBN", 32 << j)]
    assert [(r[3], r[1]) for r in push] == [("VBP", 16 << j)]
    code = [r for r in drawn if r[2] == f"PX{k}" and r[4] == f"{bit}PC"]
    assert [(r[3], r[1]) for r in code] == [(f"{bit}BN", 8 << j)]
    select = [r for r in drawn if r[2] == f"{bit}GN" and r[0] == "nmos_lvt"]
    assert [r[3] for r in select] == [f"SELB{k}"]


@pytest.mark.parametrize("symbol", range(4))
@pytest.mark.parametrize("sign", [0, 1])
def test_branch_gates_follow_the_thermometer(drawn, symbol, sign):
    inputs = symbol_inputs(symbol, sign)
    nets = logic_levels(drawn, inputs)
    for k in range(3):
        on = symbol <= k
        assert nets[f"xsel/GP{k}"] == int(not (on and sign == 1))
        for j in range(6):
            bit = inputs[f"B{k}_{j}"]
            assert nets[f"xbit{k}_{j}/BN"] == 1 - bit
            assert nets[f"xbit{k}_{j}/GN"] == int(on and sign == 0 and bit == 1)


def test_disabled_stage_holds_every_switch_off(drawn):
    inputs = symbol_inputs(0, 1, code=0b111111, enable=0)
    nets = logic_levels(drawn, inputs)
    assert [nets[f"xbit{k}_{j}/GN"] for k in range(3) for j in range(6)] == [0] * 18
    assert [nets[f"xsel/GP{k}"] for k in range(3)] == [1, 1, 1]


def test_branch_select_fault_exchanges_only_the_select_outputs(drawn, faulty):
    assert len(faulty) == len(drawn)
    changed = [(a, b) for a, b in zip(drawn, faulty) if a != b]
    assert len(changed) == 12
    for before, after in changed:
        assert after == (before[0], before[1], SWAP[before[2]], *before[3:])


@pytest.mark.parametrize("symbol", range(4))
def test_branch_select_fault_moves_branches_1_and_2(faulty, symbol):
    nets = logic_levels(faulty, symbol_inputs(symbol, 0))
    conducting = [k for k in range(3) if nets[f"xbit{k}_0/GN"] == 1]
    assert conducting == {0: [0, 1, 2], 1: [1, 2], 2: [1], 3: []}[symbol]


def test_every_net_carries_one_wire_load(paths):
    devices, wires = compare_tool.flatten("cm_boost", compare_tool.read_subcircuits(paths))
    nets = {n for _, ends in devices for n in ends} - {"VDD", "VDDQ", "VSS"}
    assert len(nets) == 155
    assert {n: round(wires[n][0] * 1e15, 6) for n in nets} == {n: 0.15 for n in nets}
    assert set(wires) == nets
