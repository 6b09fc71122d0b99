# ------------------------------------------------------------------------------
# test_netlist_compare.py  flattened device comparison of two netlists
# ------------------------------------------------------------------------------

import pathlib

import pytest

import scripts

CASES = pathlib.Path(__file__).parent / "cases"
compare_tool = scripts.load("tools/netlist_compare.py", "netlist_compare")


def cells(tmp_path, name, replace=()):
    text = (CASES / name).read_text()
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return compare_tool.read_subcircuits([path])


def run(tmp_path, replace=()):
    return compare_tool.compare("stage", cells(tmp_path, "compare_flat.sp"),
                                cells(tmp_path, "compare_unit.sp", replace))


def test_unit_cell_with_weight_equals_flat_drawing(tmp_path):
    result = run(tmp_path)
    assert (result["old_devices"], result["new_devices"]) == (6, 6)
    assert not result["missing"] and not result["extra"]
    assert result["mapped"] == result["nets"] == 7
    # A, B and OUT are loaded once by each placed leg.
    loads = {row[0]: (round(row[2] * 1e15, 3), round(row[3] * 1e15, 3)) for row in result["wire_rows"]}
    assert loads == {"A": (0.15, 0.3), "B": (0.15, 0.3), "OUT": (0.15, 0.3)}


def test_fins_expand_with_the_weight():
    flat = compare_tool.flatten("stage", compare_tool.read_subcircuits([CASES / "compare_unit.sp"]))[0]
    fins = sorted(signature[2] for signature, _ in flat if signature[0] == "N")
    assert fins == [2.0, 4.0, 8.0, 16.0]


@pytest.mark.parametrize("replace", [
    ("xleg1 A B OUT VSS leg weight=2", "xleg1 A B OUT VSS leg weight=4"),
    ("N2 OUT B X VSS", "N2 OUT X B VSS"),
    ("xleg1 A B OUT VSS leg", "xleg1 B A OUT VSS leg"),
    ("nmos_lvt nfin='8*weight'", "nmos_rvt nfin='8*weight'"),
    ("'3600/2*rscale'", "'3600*rscale'"),
    ("'3600/2*rscale'", "'1800'"),
    ("'10f*cscale' m=2", "'10f*cscale' m=1"),
])
def test_any_slip_differs(tmp_path, replace):
    result = run(tmp_path, [replace])
    assert result["missing"] or result["extra"]


def test_cli_verdicts(tmp_path, capsys, monkeypatch):
    flat, unit = CASES / "compare_flat.sp", CASES / "compare_unit.sp"
    slipped = tmp_path / "slipped.sp"
    slipped.write_text(unit.read_text().replace("weight=2", "weight=1"))
    for new, code, verdict in ((unit, 0, "devices: same"), (slipped, 1, "devices: DIFFER"),
                               (tmp_path / "none.sp", 1, "")):
        monkeypatch.setattr("sys.argv", ["netlist_compare.py", "stage", "--old", str(flat), "--new", str(new)])
        assert compare_tool.main() == code
        assert verdict in capsys.readouterr().out


@pytest.mark.parametrize("replace", [
    ("leg weight=1\n", "leaf weight=1\n"),
    ("N1 X A VSS VSS nmos_lvt nfin='2*weight'", "N1 X A VSS nmos_lvt nfin='2*weight'"),
    ("nfin='2*weight'", "nfin='2*width'"),
    ("xleg1 A B OUT VSS leg weight=2", "xleg1 A B OUT VSS leg weight=2 m=2"),
    ("xleg1 A B OUT VSS leg", "xleg1 A B OUT leg"),
    ("R1 OUT VDD", "E1 OUT VDD"),
    (".ends stage", ""),
])
def test_garbled_netlist_fails(tmp_path, replace):
    with pytest.raises(compare_tool.CompareError):
        run(tmp_path, [replace])
