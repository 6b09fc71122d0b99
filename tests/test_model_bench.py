# ------------------------------------------------------------------------------
# test_model_bench.py  training figures of the model bench
# ------------------------------------------------------------------------------

import pytest

from segboostdq import training

import scripts


def load_bench():
    return scripts.load("benches/model.py", "model_bench")


class FakeTraining:
    TrainingError = training.TrainingError
    report_training = staticmethod(training.report_training)

    def __init__(self, train_done=1, cal_fail=0, levels=None):
        self.codes = {"words": 9000, "train_done": train_done, "cal_fail": cal_fail,
                      "fail_step": "levels" if cal_fail else None}
        self.levels = levels
        self.calls = []

    def idle_exit_and_ramp(self, model_set, temp_c, temp_to, seed, workdir, build_dir):
        self.calls.append((temp_c, temp_to, seed))
        clean = self.codes["train_done"] and not self.codes["cal_fail"]
        idle = {"codes": self.codes, "words": 245, "errors": 0, "decisions": 11760, "cal_fail": 0}
        levels = self.levels or [([280.0, 420.0, 560.0, 700.0], 0.0, 0), ([280.0, 410.0, 560.0, 700.0], 100.0, 1)]
        windows = [{"lanes": {"0": {"levels_mv": held, "temp_c": temp}}, "errors": {"0": errors},
                    "decisions": 384 if clean else 0, "served": bool(clean)}
                   for held, temp, errors in levels]
        return (idle if clean else None), {"codes": self.codes, "windows": windows}


def test_one_shared_run_gives_idle_exit_and_ramp_figures(tmp_path, capsys):
    bench = load_bench()
    fake = FakeTraining()
    assert bench.run_training(fake, {}, tmp_path) == 0
    assert fake.calls == [(0.0, 100.0, 1)]
    out = capsys.readouterr().out
    assert "train_done = 1" in out and "train_cal_fail = 0" in out
    assert "idle_exit_errors = 0" in out and "idle_exit_bits = 7840" in out
    # steps 130, 150, 140 against a mean of 140
    assert "ramp_level_ratio_min = 0.9286" in out
    assert "ramp_windows = 2" in out and "ramp_windows_served = 2" in out
    assert "ramp_decisions = 768" in out and "ramp_errors = 1" in out
    assert "ramp_temp_last_c = 100.0" in out


def test_training_ended_in_cal_fail_gives_the_ramp_on_the_codes_left(tmp_path, capsys):
    # level 2 held 20 mV under level 1 at 100 C: a step that falls gives 0
    levels = [([280.0, 400.0, 520.0, 700.0], 0.0, 0), ([280.0, 440.0, 420.0, 700.0], 100.0, 0)]
    bench = load_bench()
    assert bench.run_training(FakeTraining(train_done=0, cal_fail=1, levels=levels), {}, tmp_path) == 0
    captured = capsys.readouterr()
    assert "train_done = 0" in captured.out and "train_cal_fail = 1" in captured.out
    assert "ramp_level_ratio_min = 0.0000" in captured.out
    assert "ramp_windows = 2" in captured.out and "ramp_windows_served = 0" in captured.out
    assert "idle_exit_bits = 0" in captured.out
    # nothing was checked, so no error count stands for it
    assert "idle_exit_errors" not in captured.out and "ramp_errors" not in captured.out
    assert "cal-fail at step levels" in captured.err


def test_cal_fail_ramp_ratio_known_answer(tmp_path, capsys):
    # steps 120, 120, 180 against a mean of 140, then 150, 130, 140
    levels = [([280.0, 400.0, 520.0, 700.0], 0.0, 0), ([280.0, 430.0, 560.0, 700.0], 100.0, 0)]
    bench = load_bench()
    assert bench.run_training(FakeTraining(train_done=0, cal_fail=1, levels=levels), {}, tmp_path) == 0
    assert "ramp_level_ratio_min = 0.8571" in capsys.readouterr().out
    levels.reverse()
    assert bench.run_training(FakeTraining(train_done=0, cal_fail=1, levels=levels), {}, tmp_path) == 0
    assert "ramp_level_ratio_min = 0.8571" in capsys.readouterr().out


def test_training_without_either_flag_fails(tmp_path, capsys):
    bench = load_bench()
    with pytest.raises(training.TrainingError):
        bench.run_training(FakeTraining(train_done=0, cal_fail=0), {}, tmp_path)
    assert "ramp_level_ratio_min" not in capsys.readouterr().out


def test_ramp_without_held_levels_fails(tmp_path, capsys):
    bench = load_bench()
    fake = FakeTraining(train_done=0, cal_fail=1)
    fake.levels = [([], 0.0, 0)]
    original = fake.idle_exit_and_ramp

    def no_levels(*args, **kwargs):
        idle, ramp = original(*args, **kwargs)
        for window in ramp["windows"]:
            del window["lanes"]["0"]["levels_mv"]
        return idle, ramp

    fake.idle_exit_and_ramp = no_levels
    assert bench.run_training(fake, {}, tmp_path) == 1
    assert "ramp_level_ratio_min" not in capsys.readouterr().out
