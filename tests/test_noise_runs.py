# ------------------------------------------------------------------------------
# test_noise_runs.py  noise runs left out of a bench's model set
# ------------------------------------------------------------------------------

import pytest

from segboostdq.model import characterize, modelset


class FakeCorner:
    name, process, vdd, temp_c, rscale, cscale = "tt", "tt", 0.7, 25.0, 1.0, 1.0
    ports = {"cm_boost": ["B0_0"]}

    def __init__(self):
        self.runs, self.cpu_s, self.fallbacks = {}, {}, []

    def dc(self, temp_c, shape=True):
        return {"r_pu": 2400.0, "r_pd": 2300.0, "slope_pu": 0.1, "slope_pd": 0.1, "r_term": 2350.0,
                "dac": [0.3, 0.6], "branch_map": [], "sink_ma": [1.0], "push_ma": [1.0],
                "v_early": 1.0, "v_knee": 0.1}

    def bias(self):
        return 5.0

    def dac_step(self):
        return {"step_codes": [128, 64], "settle_tau_ns": 0.2, "settle_ns": 1.1}


def model_set(monkeypatch, plant_noise, **options):
    calls = []

    def noise_runs(corner, count, laws, dac_v):
        calls.append(count)
        return {"rms_mv": 1.7, "jitter_rms_ps": 0.9}

    monkeypatch.setattr(characterize, "PLANT_NOISE", plant_noise)
    monkeypatch.setattr(characterize, "receive_noise", noise_runs)
    monkeypatch.setattr(characterize, "receive_runs", lambda *args: {})
    monkeypatch.setattr(modelset, "check", lambda value: value)
    result = characterize.characterize(FakeCorner(), "test", temps=(25.0,), **options)
    return result["noise"], calls


def test_model_set_without_noise_runs_carries_the_assumed_noise(monkeypatch):
    noise, calls = model_set(monkeypatch, "assumed", noise_runs=False)
    assert calls == []
    assert noise["assumed"] is True
    assert noise["rms_mv"] == characterize.NOISE_MV and noise["jitter_rms_ps"] == characterize.JITTER_PS
    assert noise["plant_rms_mv"] == characterize.NOISE_MV


def test_model_set_with_noise_runs_carries_their_figures(monkeypatch):
    noise, calls = model_set(monkeypatch, "assumed")
    assert calls == [47]
    assert noise["rms_mv"] == 1.7 and noise["jitter_rms_ps"] == 0.9 and "assumed" not in noise
    assert noise["plant_rms_mv"] == characterize.NOISE_MV


def test_plant_on_the_derived_noise_keeps_the_noise_runs(monkeypatch):
    noise, calls = model_set(monkeypatch, "derived", noise_runs=False)
    assert calls == [47]
    assert noise["plant_rms_mv"] == 1.7 and noise["plant_jitter_rms_ps"] == 0.9


def test_transmit_set_takes_no_noise_runs(monkeypatch):
    noise, calls = model_set(monkeypatch, "derived", parts=("transmit",))
    assert calls == [] and noise["assumed"] is True
    with pytest.raises(characterize.CharacterizationError):
        model_set(monkeypatch, "neither", parts=("transmit",))
