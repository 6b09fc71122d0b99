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
