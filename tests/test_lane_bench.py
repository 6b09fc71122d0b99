# ------------------------------------------------------------------------------
# test_lane_bench.py  lane bench solver fallback
# ------------------------------------------------------------------------------


import pytest

from segboostdq import spice

from fake_spice import FakeRun
import scripts

lane_bench = scripts.load("benches/lane.py", "lane_bench")

CODES = {"count_pu": 47, "count_pd": 47, "post_count": 12, "term_count": 47, "tapen": 1,
         "cm_c": [-25, -18, -9, 0], "cm_p": [6, 4, 2, 0], "vref": [143, 168, 199] * 4,
         "phase": [0, 127, 64, 1]}
OP_FAILED = "Error: The operating point could not be simulated successfully.\n"
NODES = "* Intermediate Transient Solution\n.ic v(txpad) = 0.5\n.ic v(rxpad) = 0.6\n"


def run(tmp_path, monkeypatch, outcomes):
    fake = FakeRun([dict(outcome, files={"lane_op.ic": outcome["nodes"]}) if "nodes" in outcome else outcome
                    for outcome in outcomes])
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


def test_failed_klu_operating_point_restarts_klu_from_its_own_operating_point(tmp_path, monkeypatch):
    (_, retries), fake = run(tmp_path, monkeypatch, [{"log": OP_FAILED, "fail": True},
                                                    {"nodes": NODES}, {}])
    assert retries == 1
    names = [name for name, _ in fake.calls]
    assert names == ["lane", "lane_op_klu", "lane_klu_nodeset"]
    assert ".option rshunt=1e9 klu\n" in fake.calls[1][1]
    assert "wrnodev lane_op.ic" in fake.calls[1][1]
    assert ".option rshunt=1e9 klu" in fake.calls[2][1]
    assert ".include lane_nodeset.sp" in fake.calls[2][1]
    assert (tmp_path / "lane_nodeset.sp").read_text() == ".nodeset v(txpad)=0.5\n.nodeset v(rxpad)=0.6\n"


def test_failed_klu_operating_points_restart_klu_from_default_solver_nodes(tmp_path, monkeypatch):
    (_, retries), fake = run(tmp_path, monkeypatch, [{"log": OP_FAILED, "fail": True},
                                                    {"log": OP_FAILED, "fail": True},
                                                    {"nodes": NODES}, {}])
    assert retries == 2
    names = [name for name, _ in fake.calls]
    assert names == ["lane", "lane_op_klu", "lane_op", "lane_klu_nodeset"]
    assert ".option rshunt=1e9\n" in fake.calls[2][1]
    assert "wrnodev lane_op.ic" in fake.calls[2][1]
    assert ".include lane_nodeset.sp" in fake.calls[3][1]


def test_klu_failure_other_than_the_operating_point_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, [{"log": "Error: Timestep too small\n", "fail": True}])


def test_failed_default_solver_operating_point_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, [{"log": OP_FAILED, "fail": True}, {"fail": True}, {"fail": True}])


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
