# ------------------------------------------------------------------------------
# test_slicer_bench.py  slicer bench solver fallback
# ------------------------------------------------------------------------------


import pytest

from segboostdq import spice

from fake_spice import FakeRun
import scripts

slicer_bench = scripts.load("benches/slicer.py", "slicer_bench")

OP_FAILED = "Error: The operating point could not be simulated successfully.\n"


def search(tmp_path, monkeypatch, outcomes):
    fake = FakeRun(outcomes, files={"check.rec": "records"})
    monkeypatch.setattr(slicer_bench.spice, "run", fake)
    monkeypatch.setattr(slicer_bench, "deck", lambda *args, solver="klu", **kwargs: f".option {solver}")
    monkeypatch.setattr(slicer_bench, "check_stops", lambda log, steps: 1e-9)
    monkeypatch.setattr(slicer_bench.offset, "read_records",
                        lambda log, seeds, steps: {seed: [(0.1, 1), (0.2, 0)] for seed in seeds})
    monkeypatch.setattr(slicer_bench.offset, "trip_point", lambda records: 0.15)
    result = slicer_bench.search("header.spice", "cells.spice", [], {}, 0.7, 0.01, 2, tmp_path, "check")
    return result, fake


def test_klu_run_that_converges_takes_no_retry(tmp_path, monkeypatch):
    result, fake = search(tmp_path, monkeypatch, [{}])
    assert result[-1] == 0
    assert [name for name, _ in fake.calls] == ["check"]
    assert fake.calls[0][1] == ".option klu"


def test_failed_klu_operating_point_reruns_with_the_default_solver(tmp_path, monkeypatch):
    result, fake = search(tmp_path, monkeypatch, [{"log": OP_FAILED, "fail": True}, {}])
    assert result[-1] == 1
    assert [name for name, _ in fake.calls] == ["check", "check_default_solver"]
    assert fake.calls[1][1] == ".option "


def test_klu_failure_other_than_the_operating_point_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError):
        search(tmp_path, monkeypatch, [{"log": "Error: Timestep too small\n", "fail": True}])


def test_failed_default_solver_run_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError):
        search(tmp_path, monkeypatch, [{"log": OP_FAILED, "fail": True}, {"fail": True}])
