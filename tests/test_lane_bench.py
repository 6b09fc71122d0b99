# ------------------------------------------------------------------------------
# test_lane_bench.py  lane bench solver fallback
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

from segboostdq import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane_bench)

CODES = {"count_pu": 47, "count_pd": 47, "post_count": 12, "term_count": 47, "tapen": 1,
         "cm_c": [-25, -18, -9, 0], "cm_p": [6, 4, 2, 0], "vref": [143, 168, 199] * 4,
         "phase": [0, 127, 64, 1]}
OP_FAILED = "Error: The operating point could not be simulated successfully.\n"
NODES = "* Intermediate Transient Solution\n.ic v(txpad) = 0.5\n.ic v(rxpad) = 0.6\n"


class FakeSpice:
    """Stands in for spice.run: each call takes the next outcome, writes its
    log, and for the operating-point deck writes the node file."""

    def __init__(self, outcomes):
        self.outcomes = list(outcomes)
        self.calls = []

    def __call__(self, text, folder, name, timeout_s=3600, done_marker=None):
        self.calls.append((name, text))
        outcome = self.outcomes.pop(0)
        (folder / f"{name}.log").write_text(outcome.get("log", ""))
        if "nodes" in outcome:
            (folder / "lane_op.ic").write_text(outcome["nodes"])
        if outcome.get("fail"):
            raise spice.SpiceError(f"{name}: failed")
        return outcome.get("log", "")


def run(tmp_path, monkeypatch, outcomes):
    fake = FakeSpice(outcomes)
    monkeypatch.setattr(lane_bench.spice, "run", fake)
    symbols = [0, 1, 2, 3] * 10
    result = lane_bench.run_lane("header.spice", "cells.spice", CODES, 0.7, symbols, 1000.0,
                                 "lane.dat", tmp_path)
    return result, fake


def test_klu_run_that_converges_takes_no_retry(tmp_path, monkeypatch):
    (probes, retries), fake = run(tmp_path, monkeypatch, [{}])
    assert retries == 0
    assert [name for name, _ in fake.calls] == ["lane"]
    assert ".option rshunt=1e9 klu" in fake.calls[0][1]
    assert "v(rxpad)" in probes


def test_failed_klu_operating_point_restarts_klu_from_default_solver_nodes(tmp_path, monkeypatch):
    (_, retries), fake = run(tmp_path, monkeypatch, [{"log": OP_FAILED, "fail": True},
                                                    {"nodes": NODES}, {}])
    assert retries == 1
    names = [name for name, _ in fake.calls]
    assert names == ["lane", "lane_op", "lane_klu_nodeset"]
    assert ".option rshunt=1e9\n" in fake.calls[1][1]
    assert "wrnodev lane_op.ic" in fake.calls[1][1]
    assert ".option rshunt=1e9 klu" in fake.calls[2][1]
    assert ".include lane_nodeset.sp" in fake.calls[2][1]
    assert (tmp_path / "lane_nodeset.sp").read_text() == ".nodeset v(txpad)=0.5\n.nodeset v(rxpad)=0.6\n"


def test_klu_failure_other_than_the_operating_point_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, [{"log": "Error: Timestep too small\n", "fail": True}])


def test_failed_default_solver_operating_point_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, [{"log": OP_FAILED, "fail": True}, {"fail": True}])


def test_missing_node_file_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, [{"log": OP_FAILED, "fail": True}, {}])


def test_garbled_node_file_fails(tmp_path, monkeypatch):
    with pytest.raises(ValueError):
        run(tmp_path, monkeypatch, [{"log": OP_FAILED, "fail": True}, {"nodes": ".ic v(txpad) 0.5\n"}])


def test_failed_klu_run_from_the_nodes_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, [{"log": OP_FAILED, "fail": True}, {"nodes": NODES},
                                    {"log": OP_FAILED, "fail": True}])
