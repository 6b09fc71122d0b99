# ------------------------------------------------------------------------------
# test_model_bathtub.py  error-rate estimate against phase and reference
# ------------------------------------------------------------------------------

import json
import math
import pathlib

import numpy as np
import pytest

from segboostdq.model import bathtub

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CODES = {"count_pu": 50, "count_pd": 50, "post_count": 12, "tapen": 0, "cm_c": [0, 0, 0, 0],
         "cm_p": [0, 0, 0, 0], "vref": [128] * 12, "phase": [31] * 4}
THRESHOLDS = [0.400, 0.500, 0.600]


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def ideal():
    return json.loads((CASES / "model_set_ideal.json").read_text())


# ------------------------------------------------------------------------------
# Gaussian estimate
# ------------------------------------------------------------------------------

def test_known_gaussian_answers():
    # 1 mV under the first threshold with 1 mV of noise
    chances = bathtub.crossing_chances([0.399], [0], THRESHOLDS, [0.0], 1.0, 0.0)
    assert chances[0, 0] == pytest.approx(q(1.0), rel=1e-9)
    assert chances[0, 1] == 0 and chances[0, 2] == 0
    assert bathtub.bit_error_rate(chances) == pytest.approx(q(1.0) / 2, rel=1e-9)

    # jitter alone: 2 mV from the threshold on 1 mV/ps with 1 ps rms
    chances = bathtub.crossing_chances([0.502], [2], THRESHOLDS, [1e9], 0.0, 1.0)
    assert chances[0, 1] == pytest.approx(q(2.0), rel=1e-9)
    assert chances[0, 2] == pytest.approx(q(98.0), abs=1e-300)

    # 3 mV of noise and 4 mV of jitter add to 5 mV
    chances = bathtub.crossing_chances([0.495], [1], THRESHOLDS, [-4e9], 3.0, 1.0)
    assert chances[0, 0] == pytest.approx(q(19.0), rel=1e-6)
    assert chances[0, 1] == pytest.approx(q(1.0), rel=1e-9)
    chances = bathtub.crossing_chances([0.405], [1], THRESHOLDS, [4e9], 3.0, 1.0)
    assert chances[0, 0] == pytest.approx(q(1.0), rel=1e-9)


def test_twice_the_sigma_shows():
    narrow = bathtub.crossing_chances([0.396], [0], THRESHOLDS, [0.0], 1.0, 0.0)[0, 0]
    wide = bathtub.crossing_chances([0.396], [0], THRESHOLDS, [0.0], 2.0, 0.0)[0, 0]
    assert narrow == pytest.approx(q(4.0), rel=1e-9)
    assert wide == pytest.approx(q(2.0), rel=1e-9)
    assert wide > 100 * narrow
    narrow = bathtub.crossing_chances([0.396], [0], THRESHOLDS, [1e9], 0.0, 1.0)[0, 0]
    wide = bathtub.crossing_chances([0.396], [0], THRESHOLDS, [1e9], 0.0, 2.0)[0, 0]
    assert wide / narrow == pytest.approx(q(2.0) / q(4.0), rel=1e-9)


def test_wrong_side_counts_more_than_half():
    below = bathtub.crossing_chances([0.399], [1], THRESHOLDS, [0.0], 1.0, 0.0)
    above = bathtub.crossing_chances([0.401], [1], THRESHOLDS, [0.0], 1.0, 0.0)
    assert below[0, 0] == pytest.approx(q(-1.0), rel=1e-9)
    assert above[0, 0] == pytest.approx(q(1.0), rel=1e-9)
    # per-sample thresholds: the same samples on their own thresholds
    both = bathtub.crossing_chances([0.399, 0.401], [1, 1], [THRESHOLDS, THRESHOLDS], [0.0, 0.0], 1.0, 0.0)
    assert both[:, 0] == pytest.approx([q(-1.0), q(1.0)], rel=1e-9)
    assert bathtub.eye_error_rates(both)[0] == pytest.approx((q(-1.0) + q(1.0)) / 4, rel=1e-9)


def test_missing_or_garbled_input_fails():
    with pytest.raises(bathtub.BathtubError):
        bathtub.crossing_chances([0.4], [0], THRESHOLDS, [0.0], 0.0, 0.0)
    with pytest.raises(bathtub.BathtubError):
        bathtub.crossing_chances([0.4], [0], THRESHOLDS, [0.0], 1.0, None)
    with pytest.raises(bathtub.BathtubError):
        bathtub.crossing_chances([0.4, 0.5], [0], THRESHOLDS, [0.0, 0.0], 1.0, 0.0)
    with pytest.raises(bathtub.BathtubError):
        bathtub.crossing_chances([0.4], [4], THRESHOLDS, [0.0], 1.0, 0.0)
    with pytest.raises(bathtub.BathtubError):
        bathtub.crossing_chances([float("nan")], [0], THRESHOLDS, [0.0], 1.0, 0.0)
    with pytest.raises(bathtub.BathtubError):
        bathtub.crossing_chances([0.4], [0], THRESHOLDS[:2], [0.0], 1.0, 0.0)
    with pytest.raises(bathtub.BathtubError):
        bathtub.bit_error_rate(np.zeros((0, 3)))


def test_set_noise_takes_only_the_runs_figures():
    model_set = ideal()
    model_set["noise"] = {"rms_mv": 1.5, "jitter_rms_ps": 2.0, "cal_rms_mv": 0.3}
    assert bathtub.set_noise(model_set) == (1.5, 2.0)
    for broken in ({"rms_mv": 1.5, "jitter_rms_ps": 2.0, "assumed": True},
                   {"rms_mv": 1.5},
                   {"rms_mv": float("nan"), "jitter_rms_ps": 2.0},
                   {"rms_mv": -1.0, "jitter_rms_ps": 2.0},
                   {"rms_mv": 0.0, "jitter_rms_ps": 0.0}):
        model_set["noise"] = broken
        with pytest.raises(bathtub.BathtubError):
            bathtub.set_noise(model_set)
    del model_set["noise"]
    with pytest.raises(bathtub.BathtubError):
        bathtub.set_noise(model_set)


def test_open_span_both_orders():
    offsets = [-2.0, -1.0, 0.0, 1.0, 2.0]
    assert bathtub.open_span(offsets, [1e-3, 1e-13, 1e-15, 1e-14, 1e-13], 1e-12) == (-1.0, 2.0)
    assert bathtub.open_span(offsets, [1e-13, 1e-14, 1e-15, 1e-13, 1e-3], 1e-12) == (-2.0, 1.0)
    assert bathtub.open_span(offsets, [1e-13, 1e-14, 1e-9, 1e-13, 1e-3], 1e-12) is None
    with pytest.raises(bathtub.BathtubError):
        bathtub.open_span([-1.0, 1.0], [0.0, 0.0], 1e-12)
    with pytest.raises(bathtub.BathtubError):
        bathtub.open_span(offsets, [0.0] * 4, 1e-12)


# ------------------------------------------------------------------------------
# Lane pattern on an ideal set
# ------------------------------------------------------------------------------

def test_reference_moved_onto_a_level_halves_its_samples():
    pattern = bathtub.LanePattern(ideal(), CODES)
    level0 = pattern.plant.far_level_mv(0)
    level1 = pattern.plant.far_level_mv(1)
    threshold_mv = pattern.slicer_thresholds[0, 0] * 1e3
    assert level0 < threshold_mv < level1
    ones = int(np.count_nonzero(pattern.symbols == 1))
    count = len(pattern.symbols)
    assert count == 127

    # eye 0's threshold on level 1: half its samples fall below it
    rates = bathtub.reference_bathtub(pattern, 1.0, 0.0, [level1 - threshold_mv])[0]
    assert rates[0] == pytest.approx(0.5 * ones / (2 * count), rel=1e-3)
    # the other way it sits as far from level 0 and sees nothing
    rates = bathtub.reference_bathtub(pattern, 1.0, 0.0, [-(level1 - threshold_mv)])[0]
    assert rates[0] < 1e-6


def test_phase_moved_past_the_edge_errs():
    pattern = bathtub.LanePattern(ideal(), CODES)
    offsets = [-20.0, 0.0, 20.0, 40.0]
    # eye 0 alone: vref code 128 puts all three thresholds between levels 0 and 1
    rates = bathtub.phase_bathtub(pattern, 1.0, 1.0, offsets)[:, 0]
    # the ideal step moves at 200 ps after launch, 31 ps ahead of the 231 ps instant
    assert max(rates[:3]) < 1e-20
    assert rates[3] > 0.05
    with pytest.raises(bathtub.BathtubError):
        bathtub.phase_bathtub(pattern, 1.0, 1.0, [-1e5])
