# ------------------------------------------------------------------------------
# test_model_lanemodel.py  pattern eyes, peak distortion and error rates
# ------------------------------------------------------------------------------

import json
import math
import pathlib

import pytest

from segboostdq.model import lanemodel

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CODES = {"count_pu": 50, "count_pd": 50, "post_count": 12, "tapen": 0, "cm_c": [0, 0, 0, 0],
         "cm_p": [0, 0, 0, 0], "vref": [128] * 12, "phase": [31] * 4}


def ideal():
    return json.loads((CASES / "model_set_ideal.json").read_text())


def spacings(plant):
    far = [plant.far_level_mv(s) for s in range(4)]
    return [far[k + 1] - far[k] for k in range(3)]


def test_ideal_pulse_eyes_equal_level_spacing():
    plant = lanemodel.settled_plant(ideal(), CODES)
    counted = lanemodel.prbs7_pattern()
    eyes, _ = lanemodel.pattern_eyes(plant, counted, counted[-40:])
    for height, spacing in zip(eyes["heights"], spacings(plant)):
        assert height * 1e3 == pytest.approx(spacing, abs=0.01)
    assert min(eyes["widths"]) >= 0.9


def test_isi_closes_the_eye_by_its_cursor():
    model_set = ideal()
    # a step that takes 0.8 in its first UI and the rest in the next: a
    # second cursor of 0.2
    dt = model_set["pulses"]["dt_ps"]
    step = [0.0 if i * dt < 200 else (0.8 if i * dt < 262.5 else 1.0) for i in range(128)]
    for name in ("sst_rise", "sst_fall", "cm_rise", "cm_fall"):
        model_set["pulses"][name] = list(step)
    plant = lanemodel.settled_plant(model_set, CODES)
    counted = lanemodel.prbs7_pattern()
    eyes, _ = lanemodel.pattern_eyes(plant, counted, counted[-40:])
    space = spacings(plant)
    outer = (plant.far_level_mv(3) - plant.far_level_mv(0))
    # worst ISI of one 0.2 cursor spans the whole outer swing
    expected = 0.8 * space[1] - 0.2 * outer
    assert eyes["heights"][1] * 1e3 == pytest.approx(expected, abs=0.3)
    worst = lanemodel.peak_distortion(plant, 231.0, aggressors=False)
    assert worst[1] * 1e3 == pytest.approx(expected, abs=0.3)


def test_lane_middle_eye_and_error():
    height, count = lanemodel.lane_middle_eye_mv(ideal(), CODES)
    assert count == 127
    assert height == pytest.approx(spacings(lanemodel.settled_plant(ideal(), CODES))[1], abs=0.01)
    assert lanemodel.model_error_pct(10.0, 12.0) == pytest.approx(100 * 2 / 12)
    assert lanemodel.model_error_pct(14.0, 12.0) == pytest.approx(100 * 2 / 12)
    with pytest.raises(lanemodel.LaneModelError):
        lanemodel.model_error_pct(10.0, -1.0)


def test_error_rate_known_answer():
    q1 = 0.5 * math.erfc(1 / math.sqrt(2))
    # one level-0 sample 1 mV under the first threshold, 1 mV rms noise
    ber = lanemodel.error_rate([0.399], [0], [0.400, 0.5, 0.6], [0.0], 1.0, 0.0)
    assert ber == pytest.approx(q1 / 2, rel=1e-6)
    # a level-1 sample sees both of its thresholds
    ber = lanemodel.error_rate([0.401], [1], [0.400, 0.402, 0.6], [0.0], 1.0, 0.0)
    assert ber == pytest.approx(q1, rel=1e-6)
    with pytest.raises(lanemodel.LaneModelError):
        lanemodel.error_rate([0.4], [0], [0.5, 0.6, 0.7], [0.0], 0.0, 0.0)


def test_codes_must_be_complete():
    broken = dict(CODES)
    del broken["cm_p"]
    with pytest.raises(lanemodel.LaneModelError):
        lanemodel.ports_from_codes(broken)
    with pytest.raises(lanemodel.LaneModelError):
        lanemodel.far_waveform(lanemodel.settled_plant(ideal(), CODES), [0, 5, 1])


def test_edge_sum_takes_each_edge_its_own_step():
    from segboostdq.model import pulses
    # rising step reaches 1 at once, falling step takes one more UI at half
    rise = pulses.Step([0.0, 1.0, 1.0, 1.0], 0.0, 62.5)
    fall = pulses.Step([0.0, 0.5, 1.0, 1.0], 0.0, 62.5)
    levels = {0: 0.0, 1: 1.0, 2: 0.0}

    def amplitude(j):
        return levels.get(j, 0.0)

    # one UI after symbol 2 launched the rise of symbol 1 is complete and
    # the fall of symbol 2 is half done
    assert pulses.edge_sum(amplitude, 2, 62.5, 62.5, rise, fall) == pytest.approx(0.5, abs=1e-9)
    # with the steps swapped the fall is complete and the sample is back at 0
    assert pulses.edge_sum(amplitude, 2, 62.5, 62.5, fall, rise) == pytest.approx(0.0, abs=1e-9)


def test_code_bounds_keep_the_branch_code_on_the_ports():
    assert lanemodel.code_bounds([-40, 0, 0, 0], 0) == (-63, 63)
    assert lanemodel.code_bounds([-40, 0, 0, 0], 1) == (-63, 23)
    assert lanemodel.code_bounds([-40, 30, 0, 0], 2) == (-33, 63)
    assert lanemodel.code_bounds([40, -30, 0, 0], 1) == (-23, 63)


def test_slot_delay_moves_only_its_own_symbols():
    plant = lanemodel.settled_plant(ideal(), CODES)
    symbols = [0] * 8 + [3] * 4 + [0] * 4
    _, plain = lanemodel.far_waveform(plant, symbols)
    model_set = ideal()
    # two of the steps' 3.90625 ps samples
    model_set["timing"]["slot_ps"] = [0.0, 7.8125, 0.0, 0.0]
    late = lanemodel.settled_plant(model_set, CODES)
    _, moved = lanemodel.far_waveform(late, symbols)
    # symbol 8 (slot 0) rises as before; symbol 12 (slot 0) falls as before
    assert max(abs(moved - plain)) < 1e-12
    symbols = [0] * 9 + [3] * 4 + [0] * 3
    _, plain = lanemodel.far_waveform(plant, symbols)
    _, moved = lanemodel.far_waveform(late, symbols)
    steps = lanemodel.STEPS
    shift = int(round(7.8125 / (plant.ui_ps / steps)))
    # slot 1 carries both edges, so the whole waveform moves by the slot's delay
    assert moved[shift:] == pytest.approx(plain[:-shift], abs=1e-9)
    assert max(abs(moved - plain)) > 0.05


def ramped_steps():
    # steps that ramp over 31.25 ps, so that the eye edges are not exact ties
    model_set = ideal()
    dt = model_set["pulses"]["dt_ps"]
    step = [min(1.0, max(0.0, (i * dt - 200.0) / 31.25)) for i in range(128)]
    for name in ("sst_rise", "sst_fall", "cm_rise", "cm_fall"):
        model_set["pulses"][name] = list(step)
    return model_set


def test_slot_skew_narrows_the_pattern_eyes():
    model_set = ramped_steps()
    counted = lanemodel.prbs7_pattern()
    eyes, _ = lanemodel.pattern_eyes(lanemodel.settled_plant(model_set, CODES), counted, counted[-40:])
    model_set["timing"]["slot_ps"] = [0.0, 0.0, 0.0, 12.5]
    skewed, _ = lanemodel.pattern_eyes(lanemodel.settled_plant(model_set, CODES), counted, counted[-40:])
    # 12.5 ps on one slot takes 0.2 UI off every eye, within one step of the search
    for wide, narrow in zip(eyes["widths"], skewed["widths"]):
        assert wide - narrow == pytest.approx(0.2, abs=1.5 / 64)


def test_lane_eye_widths_follow_a_late_slot():
    model_set = ramped_steps()
    even = lanemodel.lane_eye_widths(model_set, CODES)
    assert len(even) == 3 and min(even) > 0.5
    model_set["timing"]["slot_ps"] = [0.0, 6.25, 0.0, 0.0]
    late = lanemodel.lane_eye_widths(model_set, CODES)
    for wide, narrow in zip(even, late):
        assert wide - narrow == pytest.approx(0.1, abs=1.5 / 64)


# ------------------------------------------------------------------------------
# Neighbour phase
# ------------------------------------------------------------------------------

def with_crosstalk():
    # a triangular crosstalk pulse from 200 to 300 ps, 0.05 at 250 ps
    model_set = ideal()
    dt = model_set["pulses"]["dt_ps"]
    model_set["pulses"]["fext"] = [max(0.0, 0.05 * (1 - abs(i * dt - 250.0) / 50.0)) for i in range(128)]
    return model_set


def crosstalk(plant, symbols, neighbour, aggressor_ps):
    _, quiet = lanemodel.far_waveform(plant, symbols)
    _, loud = lanemodel.far_waveform(plant, symbols, [neighbour], aggressor_ps=aggressor_ps)
    return loud - quiet


NEIGHBOUR = [3, 3, 0, 3, 1, 3, 3, 2, 0, 3, 3, 3, 3, 3, 3, 3]
VICTIM = [3, 0, 1, 2] * 4


def test_unshifted_crosstalk_is_the_pulse_train():
    plant = lanemodel.settled_plant(with_crosstalk(), CODES)
    time, _ = lanemodel.far_waveform(plant, VICTIM)
    expected = sum(-0.42 * (3 - s) / 3 * plant._fext.at(time * 1e12 - n * 62.5) for n, s in enumerate(NEIGHBOUR))
    assert crosstalk(plant, VICTIM, NEIGHBOUR, 0.0) == pytest.approx(expected, abs=1e-12)
    # symbol 2's pulse (-0.42 V) peaks at -21 mV, 250 ps after its launch
    assert crosstalk(plant, VICTIM, NEIGHBOUR, 0.0)[int(round((2 * 62.5 + 250.0) / (62.5 / 64)))] == \
        pytest.approx(-0.021, abs=1e-6)


def test_a_later_neighbour_moves_its_crosstalk_later():
    plant = lanemodel.settled_plant(with_crosstalk(), CODES)
    plain = crosstalk(plant, VICTIM, NEIGHBOUR, 0.0)
    # 8 of the model's 0.977 ps steps, two of the pulse's samples
    late = crosstalk(plant, VICTIM, NEIGHBOUR, 7.8125)
    early = crosstalk(plant, VICTIM, NEIGHBOUR, -7.8125)
    assert late[8:] == pytest.approx(plain[:-8], abs=1e-12)
    assert early[:-8] == pytest.approx(plain[8:], abs=1e-12)
    assert max(abs(late - plain)) > 1e-3


def test_a_whole_ui_of_phase_is_one_symbol_of_index():
    plant = lanemodel.settled_plant(with_crosstalk(), CODES)
    later_index = [3] + NEIGHBOUR[:-1]
    earlier_index = NEIGHBOUR[1:] + [3]
    assert crosstalk(plant, VICTIM, NEIGHBOUR, 62.5) == pytest.approx(
        crosstalk(plant, VICTIM, later_index, 0.0), abs=1e-12)
    assert crosstalk(plant, VICTIM, NEIGHBOUR, -62.5) == pytest.approx(
        crosstalk(plant, VICTIM, earlier_index, 0.0), abs=1e-12)
    assert crosstalk(plant, VICTIM, NEIGHBOUR, 62.5 + 7.8125) == pytest.approx(
        crosstalk(plant, VICTIM, later_index, 7.8125), abs=1e-12)


def test_lane_neighbours_leave_with_the_victim_symbol_of_their_index():
    symbols = lanemodel.lane_symbols()
    for neighbour, shift in zip(lanemodel.lane_aggressors(symbols), (42, 85)):
        counted = neighbour[lanemodel.LANE_LEAD:lanemodel.LANE_LEAD + 127]
        assert counted == lanemodel.prbs7_pattern()[shift:] + lanemodel.prbs7_pattern()[:shift]


def test_lane_neighbours_follow_the_tx_delay_of_the_steps_temperature():
    model_set = ideal()
    model_set["timing"]["tx_ps"] = [100.0, 120.0]
    assert lanemodel.tx_delay_ps(model_set) == pytest.approx(105.0)
    assert lanemodel.tx_delay_ps(model_set, 100.0) == pytest.approx(120.0)
    assert lanemodel.lane_aggressor_ps(model_set) == pytest.approx(105.0 - 5.2)
    assert lanemodel.lane_aggressor_ps(model_set, -10.0) == pytest.approx(95.0 - 5.2)

