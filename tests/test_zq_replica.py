# ------------------------------------------------------------------------------
# test_zq_replica.py  ZQ replica legs placed with their weights
# ------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

import scripts

ROOT = pathlib.Path(__file__).resolve().parent.parent
compare_tool = scripts.load("tools/netlist_compare.py", "netlist_compare")


@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "netlist.py"), "zq_leg", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    cells = compare_tool.read_subcircuits([out / "zq_leg.sp", ROOT / "spice" / "zq_replica.sp"])
    return compare_tool.flatten("zq_replica", cells)


@pytest.mark.parametrize("leg", range(6))
def test_leg_is_a_binary_share_of_quarter_slices(flat, leg):
    devices, _ = flat
    own = [(s, ends) for s, ends in devices if any(n.startswith(f"xleg{leg}/") for n in ends)]
    switches = sorted((s[1], s[2]) for s, _ in own if s[0] == "N" and s[2] > 1)
    assert switches == sorted([("pmos_rvt", 4 << leg), ("pmos_rvt", 4 << leg), ("nmos_rvt", 3 << leg)])
    resistors = [(s[1], ends) for s, ends in own if s[0] == "R"]
    assert [value for value, _ in resistors] == [(7200 / 2 ** leg, 7200 * 1.3 / 2 ** leg)] * 3
    assert {ends[1] for _, ends in resistors[:2]} == {"ZQ", "ZQPD"}
    gates = [s for s, _ in own if s[0] == "N" and s[2] == 1]
    assert len(gates) == 10
    count_inputs = {ends[1] for s, ends in own if s[0] == "N"} & {f"U{leg}", f"D{leg}", "EN"}
    assert count_inputs == {f"U{leg}", f"D{leg}", "EN"}


def test_counts_and_one_wire_load_a_net(flat):
    devices, wires = flat
    assert len([s for s, _ in devices if s[0] == "N"]) == 78
    assert len([s for s, _ in devices if s[0] == "R"]) == 18
    nets = {n for _, ends in devices for n in ends} - {"VDDQ", "VSS"}
    assert {n: round(wires[n][0] * 1e15, 6) for n in nets} == {n: 0.15 for n in nets}
