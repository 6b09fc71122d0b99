# ------------------------------------------------------------------------------
# test_spice.py  ngspice run checks against a stand-in ngspice
# ------------------------------------------------------------------------------

import os
import stat

import pytest

from segboostdq import spice

DECK = "lane check\n.control\necho lane_transient_done\n.endc\n.end\n"


def fake_ngspice(folder, log, code=0):
    """An ngspice on PATH that prints log and exits with code."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{log}\nEND\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(folder)


@pytest.fixture
def kit(tmp_path, monkeypatch):
    (tmp_path / "pdk" / "asap7").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def use(monkeypatch, folder):
    monkeypatch.setenv("PATH", folder + os.pathsep + os.environ["PATH"])


def test_finished_run_passes(tmp_path, monkeypatch, kit):
    use(monkeypatch, fake_ngspice(tmp_path / "bin", "Doing analysis\nlane_transient_done"))
    text = spice.run(DECK, tmp_path / "run", "lane", done_marker="lane_transient_done")
    assert "lane_transient_done" in text


def test_exit_0_without_done_marker_fails(tmp_path, monkeypatch, kit):
    use(monkeypatch, fake_ngspice(tmp_path / "bin", "Doing analysis at TEMP = 25\nNote: run stopped"))
    with pytest.raises(spice.SpiceError, match="did not finish"):
        spice.run(DECK, tmp_path / "run", "lane", done_marker="lane_transient_done")


def test_exit_0_after_aborted_analysis_fails(tmp_path, monkeypatch, kit):
    log = "doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\nlane_transient_done"
    use(monkeypatch, fake_ngspice(tmp_path / "bin", log))
    with pytest.raises(spice.SpiceError, match="ngspice log: "):
        spice.run(DECK, tmp_path / "run", "lane", done_marker="lane_transient_done")


def test_operating_point_after_gmin_stepping_failed_passes(tmp_path, monkeypatch, kit):
    log = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
           "Note: Source stepping completed\nlane_transient_done")
    use(monkeypatch, fake_ngspice(tmp_path / "bin", log))
    assert "lane_transient_done" in spice.run(DECK, tmp_path / "run", "lane",
                                               done_marker="lane_transient_done")


def test_failed_source_stepping_fails(tmp_path, monkeypatch, kit):
    log = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nlane_transient_done"
    use(monkeypatch, fake_ngspice(tmp_path / "bin", log))
    with pytest.raises(spice.SpiceError, match="source stepping failed"):
        spice.run(DECK, tmp_path / "run", "lane", done_marker="lane_transient_done")


def test_nonzero_exit_fails(tmp_path, monkeypatch, kit):
    use(monkeypatch, fake_ngspice(tmp_path / "bin", "lane_transient_done", code=1))
    with pytest.raises(spice.SpiceError, match="exit code 1"):
        spice.run(DECK, tmp_path / "run", "lane", done_marker="lane_transient_done")


def test_missing_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.corner_header("tt", 0.7, 25, 1.0, 1.0)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.write_spiceinit(tmp_path)


def test_kit_root_without_asap7_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="no ASAP7 kit"):
        spice.corner_header("tt", 0.7, 25, 1.0, 1.0)


def test_values_need_every_name():
    assert spice.values("gain = 2.5\n", ["gain"]) == {"gain": 2.5}
    with pytest.raises(spice.SpiceError):
        spice.values("gain = 2.5\n", ["gain", "phase"])
    with pytest.raises(spice.SpiceError):
        spice.values("gain = nan?\n", ["gain"])


# ------------------------------------------------------------------------------
# Signoff environment of a command bench
# ------------------------------------------------------------------------------

def signoff_env(monkeypatch, **values):
    base = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": "/tmp/run",
            "SIGNOFF_VDD": "0.665"}
    base.update(values)
    for name, value in base.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


def test_signoff_environment_reads_every_setting(monkeypatch):
    signoff_env(monkeypatch)
    header, netlist, folder, vdd = spice.signoff_environment()
    assert (header, netlist, str(folder), vdd) == ("h.spice", "n.spice", "/tmp/run", 0.665)


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_signoff_environment_without_a_setting_fails(monkeypatch, name):
    signoff_env(monkeypatch, **{name: None})
    with pytest.raises(spice.SpiceError):
        spice.signoff_environment()


def test_signoff_environment_with_a_garbled_supply_fails(monkeypatch):
    signoff_env(monkeypatch, SIGNOFF_VDD="0.7V")
    with pytest.raises(spice.SpiceError):
        spice.signoff_environment()
