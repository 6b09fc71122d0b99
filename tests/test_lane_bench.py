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
RECEIVE = ".ic v(rxpad) = 0.46\n.ic v(xrx.vref1) = 0.5\n.ic v(wckt) = 0.61\n"
TRANSMIT = ".ic v(rxpad) = 0.37\n.ic v(txpad) = 0.37\n.ic v(xtx.dm0) = 0.7\n"
PARTS_OK = [{"files": {"lane_receive_op.ic": RECEIVE}}, {"files": {"lane_transmit_op.ic": TRANSMIT}}]


def run(tmp_path, monkeypatch, outcomes):
    fake = FakeRun([dict(outcome, files={"lane_op.ic": outcome["nodes"]}) if "nodes" in outcome else outcome
                    for outcome in outcomes])
    monkeypatch.setattr(lane_bench.spice, "run", fake)
    symbols = [0, 1, 2, 3] * 10
    result = lane_bench.run_lane("header.spice", CELLS, CODES, 0.7, symbols, 1000.0,
                                 "lane.dat", tmp_path, tx_delay_ps=100.0)
    return result, fake


def test_halves_then_klu_on_the_whole_lane_take_no_retry(tmp_path, monkeypatch):
    (probes, retries, transient), fake = run(tmp_path, monkeypatch, PARTS_OK + [{"nodes": NODES}, {}])
    assert retries == 0 and transient == "lane"
    names = [name for name, _ in fake.calls]
    assert names == ["lane_receive_op_klu", "lane_transmit_op_default", "lane_op_klu", "lane"]
    receive, transmit, whole, transient_deck = [text for _, text in fake.calls]

    # each half alone, the other half's pad on a resistor
    assert "\nxrx " in receive and "\nxtx " not in receive and "\nRtx_stand_in txpad 0 50" in receive
    assert "\nxtx " in transmit and "\nxrx " not in transmit and "xsload" not in transmit
    assert "\nRrx_stand_in rxpad VTT 50" in transmit
    assert ".option rshunt=1e9 klu\n" in receive and ".option rshunt=1e9\n" in transmit
    assert "wrnodev lane_receive_op.ic" in receive and "wrnodev lane_transmit_op.ic" in transmit

    # the whole lane from the merged nodes, the receive half's first
    assert "\nxtx " in whole and "\nxrx " in whole and "stand_in" not in whole
    assert whole.index(".include lane_hints.sp") < whole.index(".control") < whole.index("wrnodev lane_op.ic")
    assert (tmp_path / "lane_hints.sp").read_text() == (
        ".nodeset v(rxpad)=0.46\n.nodeset v(xrx.vref1)=0.5\n.nodeset v(wckt)=0.61\n"
        ".nodeset v(txpad)=0.37\n.nodeset v(xtx.dm0)=0.7\n")
    assert ".include lane_nodeset.sp" in transient_deck and "lane_hints" not in transient_deck
    assert "v(rxpad)" in probes


def test_operating_point_places_every_slice_and_the_transient_the_merged_bank(tmp_path, monkeypatch):
    _, fake = run(tmp_path, monkeypatch, PARTS_OK + [{"nodes": NODES}, {}])
    op_units = [line for line in fake.calls[2][1].splitlines() if line.startswith("xmain_m_")]
    tran_units = [line for line in fake.calls[3][1].splitlines() if line.startswith("xmain_m_")]
    assert len(op_units) == 32 and all(line.endswith("weight=1") for line in op_units)
    assert [line.split()[-1] for line in tran_units] == ["weight=23", "weight=9"]


def test_failed_klu_on_the_receive_half_moves_to_the_default_solver(tmp_path, monkeypatch):
    outcomes = [{"log": OP_FAILED, "fail": True}, PARTS_OK[0], PARTS_OK[1], {"nodes": NODES}, {}]
    (_, retries, transient), fake = run(tmp_path, monkeypatch, outcomes)
    assert retries == 1 and transient == "lane"
    names = [name for name, _ in fake.calls]
    assert names == ["lane_receive_op_klu", "lane_receive_op_default", "lane_transmit_op_default",
                     "lane_op_klu", "lane"]
    assert ".option rshunt=1e9\n" in fake.calls[1][1]


def test_half_without_operating_point_leaves_the_whole_lane_without_hints(tmp_path, monkeypatch):
    outcomes = [PARTS_OK[0], {"log": OP_FAILED, "fail": True}, {"nodes": NODES}, {}]
    (_, retries, transient), fake = run(tmp_path, monkeypatch, outcomes)
    assert retries == 0 and transient == "lane"
    assert [name for name, _ in fake.calls][2:] == ["lane_op_klu", "lane"]
    assert ".include lane_hints.sp" not in fake.calls[2][1]


def test_failed_klu_operating_point_restarts_klu_from_default_solver_nodes(tmp_path, monkeypatch):
    (_, retries, transient), fake = run(tmp_path, monkeypatch, PARTS_OK + [
        {"log": OP_FAILED, "fail": True}, {"nodes": NODES}, {}])
    assert retries == 1 and transient == "lane_klu_nodeset"
    names = [name for name, _ in fake.calls]
    assert names == ["lane_receive_op_klu", "lane_transmit_op_default", "lane_op_klu", "lane_op",
                     "lane_klu_nodeset"]
    assert ".option rshunt=1e9\n" in fake.calls[3][1]
    assert "wrnodev lane_op.ic" in fake.calls[3][1] and "lane_hints" not in fake.calls[3][1]
    assert ".option rshunt=1e9 klu" in fake.calls[4][1]
    assert ".include lane_nodeset.sp" in fake.calls[4][1]
    assert (tmp_path / "lane_nodeset.sp").read_text() == ".nodeset v(txpad)=0.5\n.nodeset v(rxpad)=0.6\n"


def test_klu_failure_other_than_the_operating_point_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, [{"log": "Error: Timestep too small\n", "fail": True}])
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, PARTS_OK + [{"log": "Error: Timestep too small\n", "fail": True}])


def test_failed_default_solver_operating_point_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, PARTS_OK + [{"log": OP_FAILED, "fail": True}, {"fail": True}, {"fail": True}])


def test_missing_node_file_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, PARTS_OK + [{}])
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, PARTS_OK + [{"log": OP_FAILED, "fail": True}, {}])


def test_half_that_writes_no_node_file_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, [{}])
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, [PARTS_OK[0], {}])


def test_garbled_node_file_fails(tmp_path, monkeypatch):
    with pytest.raises(ValueError):
        run(tmp_path, monkeypatch, PARTS_OK + [{"log": OP_FAILED, "fail": True},
                                               {"nodes": ".ic v(txpad) 0.5\n"}])
    with pytest.raises(ValueError):
        run(tmp_path, monkeypatch, [{"files": {"lane_receive_op.ic": ".ic v(rxpad) = nan\n"}}, PARTS_OK[1]])


def test_failed_klu_run_from_the_nodes_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, PARTS_OK + [{"nodes": NODES}, {"log": OP_FAILED, "fail": True}])
    with pytest.raises(spice.SpiceError):
        run(tmp_path, monkeypatch, PARTS_OK + [{"log": OP_FAILED, "fail": True}, {"nodes": NODES},
                                               {"log": OP_FAILED, "fail": True}])


def test_merged_nodesets_take_each_node_from_the_first_file_that_holds_it():
    first = ".ic v(a) = 0.1\n.ic v(b) = 0.2\n"
    second = ".ic v(b) = 0.7\n.ic v(c) = 0.3\n"
    assert spice.merged_nodesets([first, second]) == ".nodeset v(a)=0.1\n.nodeset v(b)=0.2\n.nodeset v(c)=0.3\n"
    assert spice.merged_nodesets([second, first]) == ".nodeset v(b)=0.7\n.nodeset v(c)=0.3\n.nodeset v(a)=0.1\n"
    with pytest.raises(ValueError):
        spice.merged_nodesets([first, ".ic v(c) 0.3\n"])
    with pytest.raises(ValueError):
        spice.merged_nodesets([first, ""])


def test_lane_half_runs_only_as_an_operating_point():
    from segboostdq import lanedeck

    symbols = [0, 1, 2, 3] * 10
    with pytest.raises(ValueError):
        lanedeck.deck("header.spice", CELLS, CODES, 0.7, symbols, 1000.0, "lane.dat", part="transmit")
    with pytest.raises(ValueError):
        lanedeck.deck("header.spice", CELLS, CODES, 0.7, symbols, 1000.0, "lane.dat", node_file="op.ic",
                      part="driver")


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
