# ------------------------------------------------------------------------------
# test_logic_size.py  mapped size and slack reports of the controller
# ------------------------------------------------------------------------------

import pytest

import scripts

CASES = scripts.ROOT / "tests" / "cases"

logic_size = scripts.load("tools/logic_size.py", "logic_size")


@pytest.fixture(scope="module")
def kinds():
    return logic_size.cell_kinds([(CASES / "logic_size_cells.lib").read_text()])


def reversed_rows(text):
    """The endpoint report with each group's rows in the opposite order."""
    lines = text.splitlines()
    out, rows = [], []
    for line in lines:
        if logic_size.ENDPOINT.match(line):
            rows.append(line)
            continue
        out.extend(reversed(rows))
        rows = []
        out.append(line)
    out.extend(reversed(rows))
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def test_liberty_kinds(kinds):
    assert kinds["DFFASRHQNx1_ASAP7_75t_R"] == "flip-flop"
    assert kinds["DHLx1_ASAP7_75t_R"] == "latch"
    assert kinds["INVx1_ASAP7_75t_R"] == "logic"
    assert len(kinds) == 10


def test_liberty_without_cells_fails():
    with pytest.raises(logic_size.SizeError):
        logic_size.cell_kinds(["library (empty) { }"])


# ------------------------------------------------------------------------------
# Yosys stat
# ------------------------------------------------------------------------------

def test_stat_counts(kinds):
    size = logic_size.parse_stat((CASES / "logic_size_stat.txt").read_text(), "ser_gearbox", kinds)
    assert size["cells"] == 106
    assert size["flip_flops"] == 50
    assert size["latches"] == 2
    assert size["buffers"] == 2
    assert size["area"] == pytest.approx(24.1299)
    assert size["types"]["INVx1_ASAP7_75t_R"] == 17


def test_stat_with_exponent_areas(kinds):
    size = logic_size.parse_stat((CASES / "logic_size_stat_large.txt").read_text(), "regs", kinds)
    assert size["cells"] == 20133
    assert size["flip_flops"] == 1581
    assert size["area"] == pytest.approx(1410.79)


def test_stat_garbled_row_fails(kinds):
    with pytest.raises(logic_size.SizeError, match="add up"):
        logic_size.parse_stat((CASES / "logic_size_stat_garbled.txt").read_text(), "ser_gearbox", kinds)


def test_stat_of_another_module_fails(kinds):
    with pytest.raises(logic_size.SizeError, match="no section"):
        logic_size.parse_stat((CASES / "logic_size_stat.txt").read_text(), "regs", kinds)


def test_stat_without_area_fails(kinds):
    text = (CASES / "logic_size_stat.txt").read_text().replace("Chip area", "Area")
    with pytest.raises(logic_size.SizeError, match="chip area"):
        logic_size.parse_stat(text, "ser_gearbox", kinds)


def test_stat_with_unmapped_cell_fails(kinds):
    text = (CASES / "logic_size_stat.txt").read_text().replace("INVx1_ASAP7_75t_R", "$_NOT_")
    with pytest.raises(logic_size.SizeError, match="not in the Liberty"):
        logic_size.parse_stat(text, "ser_gearbox", kinds)


def test_stat_empty_fails(kinds):
    with pytest.raises(logic_size.SizeError):
        logic_size.parse_stat("", "ser_gearbox", kinds)


# ------------------------------------------------------------------------------
# OpenSTA endpoints
# ------------------------------------------------------------------------------

def test_worst_slack_per_group():
    groups = logic_size.parse_timing((CASES / "logic_size_endpoints.txt").read_text())
    assert set(groups) == {"clk_ser", "clk_word"}
    assert groups["clk_ser"]["worst_slack"] == pytest.approx(-60.35)
    assert groups["clk_ser"]["worst_endpoint"] == "_159_/D"
    assert groups["clk_ser"]["endpoints"] == 4
    assert groups["clk_ser"]["violated"] == 1
    assert groups["clk_word"]["worst_slack"] == pytest.approx(455.26)
    assert groups["clk_word"]["endpoints"] == 3
    assert groups["clk_word"]["violated"] == 0


def test_worst_slack_in_either_order():
    text = (CASES / "logic_size_endpoints.txt").read_text()
    forward = logic_size.parse_timing(text)
    backward = logic_size.parse_timing(reversed_rows(text))
    assert backward["clk_word"]["worst_slack"] == pytest.approx(455.26)
    assert backward["clk_ser"]["worst_slack"] == pytest.approx(-60.35)
    assert backward == forward


def test_endpoints_garbled_row_fails():
    with pytest.raises(logic_size.SizeError, match="unparsed"):
        logic_size.parse_timing((CASES / "logic_size_endpoints_garbled.txt").read_text())


def test_endpoints_with_wrong_slack_fail():
    text = (CASES / "logic_size_endpoints.txt").read_text().replace("210.22 (MET)", "110.22 (MET)")
    with pytest.raises(logic_size.SizeError, match="inconsistent"):
        logic_size.parse_timing(text)


def test_endpoints_missing_fail():
    with pytest.raises(logic_size.SizeError):
        logic_size.parse_timing("No paths found.\n")


def test_clocks():
    clocks = logic_size.parse_clocks((CASES / "logic_size_clocks.txt").read_text())
    assert clocks == {"clk_word": 1000.0, "clk_ser": 500.0}


def test_no_clock_fails():
    with pytest.raises(logic_size.SizeError, match="no clock"):
        logic_size.parse_clocks("")


def test_group_without_table_fails():
    text = "max_delay/setup group clk_word\n\nNo paths found.\n"
    with pytest.raises(logic_size.SizeError, match="no endpoint table"):
        logic_size.parse_timing(text)


# ------------------------------------------------------------------------------
# Kit and tools
# ------------------------------------------------------------------------------

def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(logic_size.SizeError, match="FLOW_HOME"):
        logic_size.platform_dir()


def test_kit_without_config_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(logic_size.SizeError, match="config.mk"):
        logic_size.platform_dir()


def test_kit_naming_a_missing_liberty_fails(tmp_path):
    platform = tmp_path / "platforms" / "asap7"
    platform.mkdir(parents=True)
    settings = {name: "x" for name in logic_size.KIT_VARIABLES}
    settings["WC_NLDM_LIB_FILES"] = "$(PLATFORM_DIR)/lib/NLDM/missing_SS.lib.gz"
    (platform / "config.mk").write_text("".join(f"export {name} = {value}\n" for name, value in settings.items()))
    with pytest.raises(logic_size.SizeError, match="missing_SS.lib.gz is missing"):
        logic_size.kit_settings(platform)


def test_missing_tool_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["logic_size.py", "regs"])
    assert logic_size.main() == 1
    assert "not on the path" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# OpenSTA worst paths
# ------------------------------------------------------------------------------

def test_worst_path_depth_and_fanout():
    paths = logic_size.parse_paths((CASES / "logic_size_paths.txt").read_text())
    assert paths == {"clk_ser": {"cells": 4, "fanout": 10}, "clk_word": {"cells": 0, "fanout": 1}}


def test_worst_path_without_arrival_fails():
    text = (CASES / "logic_size_paths.txt").read_text().replace("data arrival time", "arrival")
    with pytest.raises(logic_size.SizeError, match="no arrival time"):
        logic_size.parse_paths(text)


def test_worst_path_without_stages_fails():
    text = (CASES / "logic_size_paths.txt").read_text().replace(" (XNOR2x1_ASAP7_75t_R)", "")
    text = "\n".join(line for line in text.splitlines() if "ASAP7_75t_R)" not in line or "/CLK" in line or "/D" in line)
    with pytest.raises(logic_size.SizeError, match="lists no stage"):
        logic_size.parse_paths(text)
