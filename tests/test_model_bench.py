# ------------------------------------------------------------------------------
# test_model_bench.py  training figures of the model bench
# ------------------------------------------------------------------------------

import scripts



def load_bench():
    return scripts.load("benches/model.py", "model_bench")


class FakeTraining:
    class TrainingError(Exception):
        pass

    def __init__(self, train_done=1, cal_fail=0):
        self.codes = {"words": 9000, "train_done": train_done, "cal_fail": cal_fail, "fail_step": None}
        self.calls = []

    def idle_exit_and_ramp(self, model_set, temp_c, temp_to, seed, workdir, build_dir):
        self.calls.append((temp_c, temp_to, seed))
        idle = {"codes": self.codes, "words": 245, "errors": 0, "decisions": 11760, "cal_fail": 0}
        if not self.codes["train_done"] or self.codes["cal_fail"]:
            return idle, None
        windows = [{"lanes": {"0": {"levels_mv": levels, "temp_c": temp}}, "errors": {"0": errors}}
                   for levels, temp, errors in (([280.0, 420.0, 560.0, 700.0], 0.0, 0),
                                                ([280.0, 410.0, 560.0, 700.0], 100.0, 1))]
        return idle, {"codes": self.codes, "windows": windows}


def test_one_shared_run_gives_idle_exit_and_ramp_figures(tmp_path, capsys):
    bench = load_bench()
    fake = FakeTraining()
    assert bench.run_training(fake, {}, tmp_path) == 0
    assert fake.calls == [(0.0, 100.0, 1)]
    out = capsys.readouterr().out
    assert "idle_exit_bits = 7840" in out
    # steps 130, 150, 140 against a mean of 140
    assert "ramp_level_ratio_min = 0.9286" in out
    assert "ramp_windows = 2" in out and "ramp_errors = 1" in out
    assert "ramp_temp_last_c = 100.0" in out


def test_failed_training_judges_neither_scenario(tmp_path, capsys):
    bench = load_bench()
    assert bench.run_training(FakeTraining(cal_fail=1), {}, tmp_path) == 1
    captured = capsys.readouterr()
    assert "idle_exit_errors" not in captured.out and "ramp_level_ratio_min" not in captured.out
    assert "neither idle exit nor the ramp" in captured.err
