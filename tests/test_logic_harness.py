# ------------------------------------------------------------------------------
# test_logic_harness.py  port decoding of the logic bench
# ------------------------------------------------------------------------------

import json
import pathlib

import pytest

from segboostdq import harness, training
from segboostdq.model.plant import Plant
import scripts

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_bench():
    return scripts.load("benches/logic.py", "logic_bench")


def packed(**fields):
    value = 0
    for name, first, width in harness.FIELDS:
        value |= (fields.get(name, 0) & ((1 << width) - 1)) << first
    return value


# ------------------------------------------------------------------------------
# Static ports
# ------------------------------------------------------------------------------

def test_decode_known_lane():
    # B0 = -7 (sink), B1 = +9 (push), B2 = -9; post branches 2, 0, 5
    cm_b = 7 | ((0x40 | 9) << 7) | (9 << 14)
    cm_pb = 2 | (0 << 7) | (5 << 14)
    vref = sum(code << (8 * s) for s, code in enumerate(range(100, 112)))
    phase = 20 | (127 << 7) | (0 << 14) | (64 << 21)
    ports = harness.decode_static(packed(count_pu=47, count_pd=46, post_count=12, tapen=1,
                                         cm_b=cm_b, cm_pb=cm_pb, cm_en=1, vref=vref, phase=phase,
                                         cal_dac=171, cal_sel=2, cal_swap=1))
    assert ports["count_pu"] == 47 and ports["count_pd"] == 46
    assert ports["post_count"] == 12 and ports["tapen"] == 1 and ports["cm_en"] == 1
    assert ports["cm_b"] == [-7, 9, -9]
    assert ports["cm_pb"] == [2, 0, 5]
    assert ports["vref"] == list(range(100, 112))
    assert ports["phase"] == [20, 127, 0, 64]
    assert (ports["cal_dac"], ports["cal_sel"], ports["cal_swap"]) == (171, 2, 1)


def test_decode_rejects_garbled_value():
    with pytest.raises(ValueError):
        harness.decode_static(1 << harness.STATIC_BITS)
    with pytest.raises(ValueError):
        harness.decode_static(-1)


def test_level_codes_from_branches():
    # C = (-25, -18, -9) gives B0 = -7, B1 = -9, B2 = -9
    assert harness.level_codes([-7, -9, -9]) == [-25, -18, -9]
    assert harness.level_codes([-9, -9, -7]) == [-25, -16, -7]
    with pytest.raises(ValueError):
        harness.level_codes([-7, -9])


def test_word_symbols_planes():
    # symbol j = 2 m + l, slot 0 first
    word = 0b0101 | (0b0011 << 16)
    assert harness.word_symbols(word)[:4] == [3, 1, 2, 0]
    assert harness.word_symbols(0xFFFF) == [2] * 16


def test_pack_bits():
    assert harness.pack_bits([1, 0, 0, 1]) == 9
    assert harness.pack_bits([0, 1]) == 2
    with pytest.raises(ValueError):
        harness.pack_bits([1, 2])


# ------------------------------------------------------------------------------
# Bench figures and runner
# ------------------------------------------------------------------------------

def test_level_figures_known_answer():
    bench = load_bench()
    swing, ratio = bench.level_figures([280.0, 420.0, 560.0, 700.0])
    assert swing == pytest.approx(420.0)
    assert ratio == pytest.approx(1.0)
    # the same short step first and last gives the same ratio
    low = bench.level_figures([280.0, 406.0, 553.0, 700.0])[1]
    high = bench.level_figures([280.0, 427.0, 574.0, 700.0])[1]
    assert low == pytest.approx(126.0 / 140.0)
    assert high == pytest.approx(126.0 / 140.0)
    with pytest.raises(ValueError):
        bench.level_figures([280.0, 420.0, 560.0])


def test_missing_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "RTL", tmp_path)
    with pytest.raises(training.TrainingError):
        training.sources()


# ------------------------------------------------------------------------------
# Case judgement
# ------------------------------------------------------------------------------

def training_result():
    import json
    return json.loads((ROOT / "tests" / "cases" / "logic_training_tt.json").read_text())


def test_training_case_passes_and_fails():
    bench = load_bench()
    good = training_result()
    assert bench.check_training(good, "tt") == []

    errors = training_result()
    errors["actions"][1]["errors"]["0"] = 1
    assert bench.check_training(errors, "tt")

    unfinished = training_result()
    unfinished["actions"][0]["train_done"] = 0
    assert bench.check_training(unfinished, "tt")

    # a level 0 raised by 10 mV shrinks the swing and the first step
    low_swing = training_result()
    low_swing["actions"][0]["lanes"]["0"]["levels_mv"][0] += 10.0
    assert bench.check_training(low_swing, "tt")

    short = training_result()
    short["actions"][1]["words"] = 10
    assert bench.check_training(short, "tt")


def test_training_case_garbled_result_fails():
    bench = load_bench()
    garbled = training_result()
    del garbled["actions"][0]["lanes"]
    with pytest.raises(KeyError):
        bench.judge("training_tt", garbled, None)


def idle_exit_result(errors=0, cal_fail=0, back=True):
    trained = training_result()
    idle = {"back": back, "exit_words": 2000, "status": (1 << 30) | 0x50B,
            "inside": {"lanes": {"0": {"phase": [69, 68, 70, 67]}}}}
    after = {"words": 245, "decisions": 11760, "errors": {"0": errors}, "cal_fail": cal_fail}
    return {"actions": trained["actions"][:2] + [{"kind": "set"}, idle, after]}


def test_idle_exit_case_passes_and_fails():
    bench = load_bench()
    (case, problems, notes), = bench.judge("idle_exit_65c", idle_exit_result(), None)
    assert case == "idle_exit_65c" and problems == []
    assert "exit unsettled 1" in notes[0]
    assert bench.judge("idle_exit_65c", idle_exit_result(errors=1), None)[0][1]
    assert bench.judge("idle_exit_65c", idle_exit_result(cal_fail=1), None)[0][1]
    assert bench.judge("idle_exit_65c", idle_exit_result(back=False), None)[0][1]


def test_idle_exit_case_garbled_result_fails():
    bench = load_bench()
    garbled = idle_exit_result()
    del garbled["actions"][3]["status"]
    with pytest.raises(KeyError):
        bench.judge("idle_exit_65c", garbled, None)


# ------------------------------------------------------------------------------
# Shared runs
# ------------------------------------------------------------------------------

def test_cases_share_a_run_only_on_equal_specs_and_a_common_start():
    bench = load_bench()
    train, traffic = {"kind": "train"}, {"kind": "traffic", "words": 8}
    cases = {
        "a": {"temp_c": 25.0, "actions": [train, traffic]},
        "b": {"temp_c": 25.0, "actions": [train, {"kind": "wait", "words": 4}]},
        "c": {"temp_c": 0.0, "actions": [train, traffic]},
        "d": {"temp_c": 25.0, "actions": [train, traffic], "registers": [[0x38, 1]]},
        "e": {"temp_c": 25.0, "actions": [{"kind": "wait", "words": 4}]},
        "f": {"temp_c": 0.0, "actions": [train, traffic, traffic]},
    }
    runs = bench.shared_runs(cases)
    # a, b and e start differently, so each runs alone
    assert sorted(runs) == [(["a"], 0), (["b"], 0), (["c", "f"], 2), (["d"], 0), (["e"], 0)]
    cases["e"]["actions"] = [train]
    assert (["a", "b", "e"], 1) in bench.shared_runs(cases)


def test_trained_cleanly_needs_done_without_cal_fail():
    from segboostdq import logic_cases
    assert logic_cases.trained_cleanly([{"kind": "train", "train_done": 1, "cal_fail": 0}])
    assert not logic_cases.trained_cleanly([{"kind": "train", "train_done": 0, "cal_fail": 0}])
    assert not logic_cases.trained_cleanly([{"kind": "train", "train_done": 1, "cal_fail": 1}])
    assert not logic_cases.trained_cleanly([{"kind": "traffic", "words": 8}])


def test_branches_return_in_order_and_a_missing_one_fails(tmp_path, monkeypatch):
    import json
    written = {}

    def fake_run(spec, workdir, test, build_dir):
        written.update(spec)
        for index, branch in enumerate(spec["branches"]):
            if index != 1 or "drop" not in spec:
                pathlib.Path(branch["result"]).write_text(json.dumps({"branch": index}))

    monkeypatch.setattr(training, "_run", fake_run)
    results = training.simulate_branches({"actions": []}, [[], [{"kind": "wait"}]], tmp_path,
                                         after_clean_training=[False, True])
    assert results == [{"branch": 0}, {"branch": 1}]
    assert [b["after_clean_training"] for b in written["branches"]] == [False, True]
    with pytest.raises(training.TrainingError):
        training.simulate_branches({"actions": [], "drop": 1}, [[], []], tmp_path)
    with pytest.raises(training.TrainingError):
        training.simulate_branches({"actions": []}, [], tmp_path)
    with pytest.raises(training.TrainingError):
        training.simulate_branches({"actions": []}, [[]], tmp_path, after_clean_training=[True, True])


class Signal:
    def __init__(self, value=0):
        self.value = value
        self.writes = []

    def __setattr__(self, name, value):
        if name == "value" and hasattr(self, "writes"):
            self.writes.append(value)
        object.__setattr__(self, name, value)


class RampPlant:
    temperature_c = 0.0


class RampBench:
    """A controller that sits in one step: 0 after a failed training, 11 in traffic."""

    def __init__(self, step):
        from types import SimpleNamespace
        self._step = step
        self.words = 0
        self.plants = {0: RampPlant()}
        self.tb = SimpleNamespace(refresh_window=Signal(), lanes_static=Signal())
        self.dut = SimpleNamespace(sequencer=SimpleNamespace(traffic=Signal(int(step == 11))))

    def step(self):
        return self._step

    def flags(self):
        return (0, 1) if self._step == 0 else (1, 0)

    async def tick(self, count=1):
        self.words += count

    async def read(self, address):
        return 0

    async def write(self, address, value):
        pass

    async def wait_for(self, condition, limit_words):
        await self.tick()
        return condition()


def run_ramp(monkeypatch, step):
    import asyncio
    from segboostdq import logic_cases

    ports = {"count_pu": 47, "count_pd": 46, "cm_b": [-7, -9, -9], "vref": [128] * 12, "phase": [64] * 4}
    monkeypatch.setattr(logic_cases, "lane_ports", lambda bench, lane: ports)
    # levels that follow the plant's temperature, so each window shows its own
    monkeypatch.setattr(logic_cases, "held_levels",
                        lambda plant, found: [280.0, 420.0 + plant.temperature_c / 10, 560.0, 700.0])
    bench = RampBench(step)
    action = {"kind": "refresh", "windows": 3, "gap_words": 24, "temp_c": [0.0, 100.0], "levels": True}
    return bench, asyncio.run(logic_cases.act_refresh(bench, action))


def test_ramp_after_failed_training_holds_the_codes_left(monkeypatch):
    bench, result = run_ramp(monkeypatch, 0)
    windows = result["windows"]
    assert [w["served"] for w in windows] == [False] * 3
    assert bench.tb.refresh_window.writes == []
    # only the gaps, no window waited out to its limit
    assert bench.words == 3 * 24
    assert [w["lanes"]["0"]["temp_c"] for w in windows] == [0.0, 50.0, 100.0]
    assert [w["lanes"]["0"]["levels_mv"][1] for w in windows] == [420.0, 425.0, 430.0]
    assert [w["lanes"]["0"]["cm_c"] for w in windows] == [[-25, -18, -9]] * 3
    assert all(w["cal_fail"] == 1 and w["decisions"] == 0 for w in windows)


def test_ramp_in_traffic_serves_every_window(monkeypatch):
    bench, result = run_ramp(monkeypatch, 11)
    windows = result["windows"]
    assert [w["served"] for w in windows] == [True] * 3
    assert bench.tb.refresh_window.writes == [1, 0] * 3
    assert all(w["decisions"] == 48 * 24 for w in windows)


# ------------------------------------------------------------------------------
# Cal comparator
# ------------------------------------------------------------------------------

def test_cal_comparator_redraws_after_a_moving_reference():
    # node 350 mV; code 128 sits at 437.5 mV and code 85 at 349.3 mV
    model_set = json.loads((ROOT / "tests" / "cases" / "model_set_ideal.json").read_text())
    model_set["dac"]["settle_tau_ns"] = 0.01
    plant = Plant(model_set)
    plant.apply(dict(count_pu=50, count_pd=50, cal_sel=1))
    comparator = harness.CalComparator()
    plant.advance_ns(100.0)
    assert comparator.clock(plant, "code 128") == 0
    plant.apply({"cal_dac": 85})
    # the edge that moved the code sees the reference where it stood
    assert comparator.clock(plant, "code 85") == 0
    plant.advance_ns(2.0)
    assert comparator.clock(plant, "code 85") == 1
    plant.advance_ns(2.0)
    assert comparator.clock(plant, "code 85") == 1


def test_cal_comparator_holds_its_decision_for_a_held_setting():
    class Counting:
        def __init__(self):
            self.draws = 0

        def cal_decision(self):
            self.draws += 1
            return self.draws % 2

        def cal_settling(self):
            return False

    plant, comparator = Counting(), harness.CalComparator()
    assert [comparator.clock(plant, "a") for _ in range(3)] == [1, 1, 1]
    assert comparator.clock(plant, "b") == 0
    assert plant.draws == 2
