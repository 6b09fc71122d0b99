# ------------------------------------------------------------------------------
# test_training.py  training runs and the steps a bench asks for
# ------------------------------------------------------------------------------

import copy
import json
import pathlib

import pytest

from segboostdq import training

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def transmit_set():
    model_set = json.loads((CASES / "model_set_ideal.json").read_text())
    for key in ("pulses", "timing", "slicer", "aggressors"):
        del model_set[key]
    model_set["parts"] = ["transmit"]
    return model_set


def test_transmit_set_trains_up_to_the_post_step_only(tmp_path):
    # each refusal comes before any simulation starts
    for last_step in (None, "offsets", "check"):
        with pytest.raises(training.TrainingError):
            training.train(copy.deepcopy(transmit_set()), 25.0, workdir=tmp_path, last_step=last_step)
    assert not (tmp_path / "scenario.json").exists()


def test_last_step_must_be_a_training_step(tmp_path):
    for last_step in ("traffic", "wait_start", "zq", "idle"):
        with pytest.raises(training.TrainingError):
            training.train(transmit_set(), 25.0, workdir=tmp_path, last_step=last_step)


def test_bench_steps_name_their_parts():
    assert training.BENCH_STEPS["transmit"] == (("transmit",), "post")
    assert training.BENCH_STEPS["all"][1] is None
    with pytest.raises(training.TrainingError):
        training.bench_codes(pathlib.Path("/nonexistent"), "test", steps="receive")


# ------------------------------------------------------------------------------
# A training that ends in cal-fail
# ------------------------------------------------------------------------------

CODES = {"count_pu": 47, "count_pd": 46, "post_count": 12, "term_count": 47, "tapen": 1,
         "cm_c": [-25, -18, -9, 0], "cm_p": [6, 4, 2, 0], "vref": [128] * 12, "phase": [64] * 4}


def trained(train_done, cal_fail, **codes):
    return dict(CODES, **codes, words=5321, train_done=train_done, cal_fail=cal_fail,
                fail_step="levels" if cal_fail else None, steps_done=train_done)


def test_report_training_prints_the_flags():
    lines, warnings = [], []
    assert not training.report_training(trained(1, 0), lines.append, warnings.append)
    assert lines == ["train_done = 1", "train_cal_fail = 0", "train_words = 5321"]
    assert warnings == []

    lines = []
    assert training.report_training(trained(0, 1), lines.append, warnings.append)
    assert lines == ["train_done = 0", "train_cal_fail = 1", "train_words = 5321"]
    assert len(warnings) == 1 and "step levels" in warnings[0]


def test_report_training_without_either_flag_fails():
    lines = []
    with pytest.raises(training.TrainingError):
        training.report_training(trained(0, 0), lines.append, lines.append)
    assert lines == []


class FakeCorner:
    temp_c = 25.0
    cpu_s = {"pulse": 3.0, "levels": 4.0}
    fallbacks = []


def bench_codes_with(monkeypatch, result):
    from segboostdq.model import characterize

    monkeypatch.setattr(characterize.Corner, "from_environment", staticmethod(lambda folder: FakeCorner()))
    monkeypatch.setattr(characterize, "characterize", lambda corner, generator, temps, parts, noise_runs: {"parts": parts})
    monkeypatch.setattr(training, "train", lambda *args, **kwargs: dict(result))
    lines, warnings = [], []
    outcome = training.bench_codes(pathlib.Path("/nonexistent"), "test", lines.append, warn=warnings.append)
    return outcome, lines, warnings


def test_bench_codes_go_on_with_the_codes_left_after_cal_fail(monkeypatch):
    # level codes left where the level loop stopped
    (_, codes, result), lines, warnings = bench_codes_with(monkeypatch, trained(0, 1, cm_c=[-40, -40, -2, 0]))
    assert codes["cm_c"] == [-40, -40, -2, 0] and codes["vref"] == [128] * 12
    assert "train_cal_fail = 1" in lines and "train_done = 0" in lines
    assert "block_runs = 2" in lines
    assert len(warnings) == 1 and result["fail_step"] == "levels"

    (_, codes, _), lines, warnings = bench_codes_with(monkeypatch, trained(1, 0))
    assert "train_cal_fail = 0" in lines and warnings == []
    assert codes["cm_c"] == CODES["cm_c"]


def test_bench_codes_take_the_branch_codes_the_ports_drive(monkeypatch):
    # C1 - C2 = 126 leaves the ports at B = (-7, 63, -63)
    (_, codes, _), lines, warnings = bench_codes_with(monkeypatch, trained(0, 1, cm_c=[56, 63, -63, 0]))
    assert codes["cm_c"] == [-7, 0, -63, 0]
    assert len(warnings) == 2 and "[-7, 0, -63]" in warnings[1]


def test_bench_codes_fail_on_a_training_without_result_or_bad_codes(monkeypatch):
    from segboostdq import codes as codebook

    with pytest.raises(training.TrainingError):
        bench_codes_with(monkeypatch, trained(0, 0))
    with pytest.raises(codebook.CodeError):
        bench_codes_with(monkeypatch, trained(0, 1, count_pu=70))
    with pytest.raises(codebook.CodeError):
        bench_codes_with(monkeypatch, trained(0, 1, cm_c=[-25, -18, -9]))
    broken = trained(0, 1)
    del broken["phase"]
    with pytest.raises(codebook.CodeError):
        bench_codes_with(monkeypatch, broken)


# ------------------------------------------------------------------------------
# Builds of the controller bench
# ------------------------------------------------------------------------------

class FakeRunner:
    def __init__(self, simulator, calls):
        self.simulator = simulator
        self.calls = calls

    def build(self, **settings):
        self.calls.append((self.simulator, settings["build_dir"]))
        settings["build_dir"].mkdir(parents=True, exist_ok=True)


@pytest.fixture
def sources(tmp_path, monkeypatch):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "a.sv").write_text("module a; endmodule\n")
    bench = tmp_path / "tb.sv"
    bench.write_text("module tb; endmodule\n")
    monkeypatch.setattr(training, "RTL", rtl)
    monkeypatch.setattr(training, "TESTBENCH", bench)
    monkeypatch.setattr(training, "SHARED_BUILD", tmp_path / "shared")
    calls = []
    import cocotb_tools.runner
    monkeypatch.setattr(cocotb_tools.runner, "get_runner", lambda name: FakeRunner(name, calls))
    return rtl, calls


def test_digest_follows_every_source_and_the_simulator(sources):
    rtl, _ = sources
    first = training.source_digest("verilator")
    assert training.source_digest("icarus") != first
    (rtl / "a.sv").write_text("module a; wire x; endmodule\n")
    assert training.source_digest("verilator") != first


def test_build_stamps_and_then_reuses(sources, tmp_path):
    _, calls = sources
    own = tmp_path / "own"
    _, folder = training.build(own, tmp_path / "log")
    assert folder == own.resolve() and len(calls) == 1
    assert (own / training.STAMP).read_text().strip() == training.source_digest()
    _, again = training.build(own, tmp_path / "log")
    assert again == own.resolve() and len(calls) == 1


def test_shared_build_taken_only_while_its_stamp_matches(sources, tmp_path):
    rtl, calls = sources
    training.build(training.SHARED_BUILD, tmp_path / "log")
    _, folder = training.build(tmp_path / "own", tmp_path / "log")
    assert folder == training.SHARED_BUILD.resolve() and len(calls) == 1

    # a patched source makes the shared build stale, so the run builds its own
    (rtl / "a.sv").write_text("module a; wire patched; endmodule\n")
    _, folder = training.build(tmp_path / "own", tmp_path / "log")
    assert folder == (tmp_path / "own").resolve() and len(calls) == 2


def test_garbled_stamp_rebuilds(sources, tmp_path):
    _, calls = sources
    own = tmp_path / "own"
    training.build(own, tmp_path / "log")
    (own / training.STAMP).write_text("not a digest\n")
    training.build(own, tmp_path / "log")
    assert len(calls) == 2


def test_icarus_never_takes_the_shared_build(sources, tmp_path):
    _, calls = sources
    training.build(training.SHARED_BUILD, tmp_path / "log")
    _, folder = training.build(tmp_path / "reset", tmp_path / "log", simulator="icarus")
    assert folder == (tmp_path / "reset").resolve()
    assert calls[-1][0] == "icarus"


def test_unknown_simulator_and_missing_sources_fail(sources, tmp_path):
    rtl, _ = sources
    with pytest.raises(training.TrainingError):
        training.build(tmp_path / "own", tmp_path / "log", simulator="nosim")
    (rtl / "a.sv").unlink()
    with pytest.raises(training.TrainingError):
        training.source_digest()
