# ------------------------------------------------------------------------------
# test_lane_bench.py  lane bench solver fallback
# ------------------------------------------------------------------------------

import pathlib

import pytest

from segboostdq import spice

from fake_spice import FakeRun
import scripts

CELLS = pathlib.Path(__file__).parent / "cases" / "slice_cells.spice"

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
    result = lane_bench.run_lane("header.spice", CELLS, CODES, 0.7, symbols, 1000.0,
                                 "lane.dat", tmp_path, tx_delay_ps=100.0)
    return result, fake


def test_klu_operating_point_that_converges_takes_no_retry(tmp_path, monkeypatch):
    (probes, retries), fake = run(tmp_path, monkeypatch, [{"nodes": NODES}, {}])
    assert retries == 0
    assert [name for name, _ in fake.calls] == ["lane_op_klu", "lane"]
    assert ".option rshunt=1e9 klu" in fake.calls[0][1]
    assert "wrnodev lane_op.ic" in fake.calls[0][1]
    assert ".option rshunt=1e9 klu" in fake.calls[1][1]
    assert ".include lane_nodeset.sp" in fake.calls[1][1]
    assert "v(rxpad)" in probes


def test_operating_point_places_every_slice_and_the_transient_the_merged_bank(tmp_path, monkeypatch):
    _, fake = run(tmp_path, monkeypatch, [{"nodes": NODES}, {}])
    op_units = [line for line in fake.calls[0][1].splitlines() if line.startswith("xmain_m_")]
    tran_units = [line for line in fake.calls[1][1].splitlines() if line.startswith("xmain_m_")]
    assert len(op_units) == 32 and all(line.endswith("weight=1") for line in op_units)
    assert [line.split()[-1] for line in tran_units] == ["weight=23", "weight=9"]


def test_failed_klu_operating_point_restarts_klu_from_default_solver_nodes(tmp_path, monkeypatch):
    (_, retries), fake = run(tmp_path, monkeypatch, [{"log": OP_FAILED, "fail": True},
                                                    {"nodes": NODES}, {}])
    assert retries == 1
    names = [name for name, _ in fake.calls]
    assert names == ["lane_op_klu", "lane_op", "lane_klu_nodeset"]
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
        run(tmp_path, monkeypatch, [{"log": OP_FAILED, "fail": True}, {"fail": True}, {"fail": True}])


def test_missing_node_file_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, [{}])
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, [{"log": OP_FAILED, "fail": True}, {}])


def test_garbled_node_file_fails(tmp_path, monkeypatch):
    with pytest.raises(ValueError):
        run(tmp_path, monkeypatch, [{"log": OP_FAILED, "fail": True}, {"nodes": ".ic v(txpad) 0.5\n"}])


def test_failed_klu_run_from_the_nodes_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, [{"nodes": NODES}, {"log": OP_FAILED, "fail": True}])
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, [{"log": OP_FAILED, "fail": True}, {"nodes": NODES},
                                    {"log": OP_FAILED, "fail": True}])


def test_model_agreement_known_answer(capsys):
    lane_bench.print_model_agreement(45.0, 127, 50.0)
    out = capsys.readouterr().out
    assert "model_error_pct = 10.0" in out and "model_symbols = 127" in out
    lane_bench.print_model_agreement(50.0, 127, 45.0)
    assert "model_error_pct = 11.1" in capsys.readouterr().out


def test_closed_lane_eye_leaves_the_agreement_without_a_figure(capsys):
    lane_bench.print_model_agreement(12.0, 127, -3.5)
    captured = capsys.readouterr()
    assert "model_eye1_height_mv = 12.00" in captured.out
    assert "model_error_pct" not in captured.out and "closed" in captured.err
