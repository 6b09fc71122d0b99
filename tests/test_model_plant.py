# ------------------------------------------------------------------------------
# test_model_plant.py  lane model as the controller sees it
# ------------------------------------------------------------------------------

import copy
import json
import pathlib

import numpy as np
import pytest

from segboostdq import prbs
from segboostdq.model import levels, modelset
from segboostdq.model.plant import Plant, Settling

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 0.7
R_DRV = 2500.0 / 50
R_FAR = 2500.0 / 50 + 3.0


def ideal():
    return json.loads((CASES / "model_set_ideal.json").read_text())


def lane(model_set=None, **ports):
    plant = Plant(model_set or ideal())
    base = dict(count_pu=50, count_pd=50, post_count=12, tapen=0, cm_b=[0, 0, 0],
                cm_pb=[0, 0, 0], cm_en=0)
    base.update(ports)
    plant.apply(base)
    return plant


def divider(up_slices, down_slices):
    g_up = up_slices / 2500.0 + 1 / R_FAR
    g_down = down_slices / 2500.0
    return VDD * g_up / (g_up + g_down)


# ------------------------------------------------------------------------------
# Settled levels
# ------------------------------------------------------------------------------

def test_levels_follow_the_pod_divider():
    plant = lane()
    # 50 slices split 33 on the m plane and 17 on the l plane
    expected = [divider(0, 50), divider(17, 33), divider(33, 17), divider(50, 0)]
    for symbol in range(4):
        assert plant.level_mv(symbol) == pytest.approx(1e3 * expected[symbol], abs=0.01)
    assert plant.level_mv(0) == pytest.approx(1e3 * VDD * R_DRV / (R_DRV + R_FAR), abs=0.01)


def test_sink_lowers_and_push_raises_level_zero():
    thevenin = 1 / (1 / R_DRV + 1 / R_FAR)
    sink = lane(cm_b=[-10, 0, 0], cm_en=1)
    sink.advance_ns(1000)
    push = lane(cm_b=[10, 0, 0], cm_en=1)
    push.advance_ns(1000)
    bare = lane().level_mv(0)
    assert sink.level_mv(0) - bare == pytest.approx(-0.8 * thevenin, abs=0.05)
    assert push.level_mv(0) - bare == pytest.approx(+0.8 * thevenin, abs=0.05)
    # branch 0 serves level 0 alone
    assert sink.level_mv(1) == pytest.approx(lane().level_mv(1), abs=0.01)


def test_branches_add_up_to_level_codes():
    plant = lane(cm_b=levels.branch_codes([-25, -18, -9, 0]), cm_en=1)
    plant.advance_ns(1000)
    thevenin = 1 / (1 / R_DRV + 1 / R_FAR)
    bare = lane()
    for symbol, code in enumerate([-25, -18, -9]):
        shift = plant.level_mv(symbol) - bare.level_mv(symbol)
        g_drv = 50 / 2500.0
        assert shift == pytest.approx(code * 0.08 / (g_drv + 1 / R_FAR), abs=0.05)
    assert plant.level_mv(3) == pytest.approx(700.0, abs=0.01)
    assert thevenin > 0


def test_bias_settling_after_enable():
    plant = lane(cm_b=[-20, 0, 0])
    off = plant.level_mv(0)
    plant.apply({"cm_en": 1})
    assert plant.level_mv(0) == pytest.approx(off, abs=0.01)
    plant.advance_ns(10.0)
    on_settled = off - 1.6 / (1 / R_DRV + 1 / R_FAR)
    assert plant.level_mv(0) == pytest.approx(off + 0.99 * (on_settled - off), abs=0.05)


def test_post_tap_holds_the_inverse_of_the_held_symbol():
    plant = lane(post_count=12, tapen=1)
    # level 3 held: post slices pull down, so the pad sits below VDDQ
    assert plant.level_mv(3) < 690.0
    assert plant.level_mv(0) > lane().level_mv(0) + 10


def test_temperature_moves_levels():
    model_set = ideal()
    model_set["slice"]["r_pu_ohm"] = [2000, 3000]
    model_set["slice"]["r_pd_ohm"] = [2000, 3000]
    model_set["term"]["r_unit_ohm"] = [2000, 3000]
    plant = lane(model_set)
    plant.temperature_c = 50.0
    assert plant.level_mv(0) == pytest.approx(1e3 * divider(0, 50), abs=0.01)
    plant.temperature_c = 100.0
    cold = lane(model_set)
    cold.temperature_c = 0.0
    assert plant.level_mv(0) > cold.level_mv(0)


# ------------------------------------------------------------------------------
# Cal path
# ------------------------------------------------------------------------------

def trip_code(plant):
    """Lowest DAC code at which the decision says the node is below."""
    for code in range(256):
        plant.apply({"cal_dac": code})
        if plant.cal_decision() == 0:
            return code
    return 256


def test_zq_pull_up_node_balances_at_half_vddq():
    plant = lane(cal_sel=1)
    assert plant.cal_node_volts() == pytest.approx(0.35, abs=1e-6)
    # code 85 sits at 349.3 mV and code 86 at 351.4 mV
    assert trip_code(plant) == 86
    plant.apply({"count_pu": 40})
    assert plant.cal_node_volts() < 0.35


def test_zq_pull_down_node_and_open_rzq():
    plant = lane(cal_sel=2, count_pd=60)
    assert plant.cal_node_volts() == pytest.approx(VDD * 50 / 110, abs=1e-6)
    plant.apply({"cal_sel": 1})
    plant.rzq_open = True
    plant.apply({"cal_dac": 255})
    assert plant.cal_decision() == 1


def test_swap_inverts_offset_and_averaging_cancels_it():
    plant = lane(cal_sel=1)
    plant.cal_offset_mv = 20.0
    straight = trip_code(plant)
    plant.apply({"cal_swap": 1})
    swapped = trip_code(plant)
    assert straight > 86 + 7
    assert swapped < 86 - 7
    assert (straight + swapped) / 2 == pytest.approx(86, abs=0.5)


def test_cal_on_held_tx_pad():
    plant = lane(cal_sel=0)
    plant.hold(0)
    level = plant.level_mv(0) / 1e3
    code = trip_code(plant)
    assert levels.dac_volts(plant.model_set, code) > level
    assert levels.dac_volts(plant.model_set, code - 1) <= level


def settling(tau_ns):
    model_set = ideal()
    model_set["dac"]["settle_tau_ns"] = tau_ns
    return model_set


def test_settling_moves_from_where_it_stands():
    outputs = Settling([0.4, 0.3], 2.0)
    outputs.move([0.2, 0.3], 1.0)
    assert outputs.at(3.0) == pytest.approx([0.2 + 0.2 / np.e, 0.3])
    assert outputs.at(0.0) == pytest.approx([0.4, 0.3])
    outputs.move([0.4, 0.3], 3.0)
    assert outputs.at(5.0)[0] == pytest.approx(0.4 - (0.2 - 0.2 / np.e) / np.e)
    assert outputs.at([3.0, 5.0]).shape == (2, 2)
    assert outputs.moving(5.0, 1e-3) and not outputs.moving(60.0, 1e-9)
    instant = Settling([0.4], 0.0)
    instant.move([0.2], 1.0)
    assert instant.at(1.0) == pytest.approx([0.2])
    with pytest.raises(ValueError):
        Settling([0.4], -1.0)


def test_cal_decision_sees_the_reference_as_it_settles():
    # node 350 mV; code 128 sits at 437.5 mV, code 64 at 306.3 mV
    plant = lane(settling(2.0), cal_sel=1)
    plant.advance_ns(100.0)
    plant.apply({"cal_dac": 64})
    assert plant.cal_settling()
    assert plant.cal_decision() == 0
    plant.advance_ns(1.0)
    assert plant.cal_decision() == 0
    plant.advance_ns(3.0)
    assert plant.cal_decision() == 1
    plant.advance_ns(30.0)
    assert not plant.cal_settling()
    instant = lane(settling(0.0), cal_sel=1)
    instant.apply({"cal_dac": 64})
    assert instant.cal_decision() == 1 and not instant.cal_settling()


def test_slicer_references_settle_after_a_code_change():
    plant = lane(settling(5.0), phase=[31] * 4)
    set_references(plant)
    plant.advance_ns(200.0)
    run_pattern(plant, 3)
    plant.apply({"vref": [0] * 12})
    sent, got = run_pattern(plant, 3)
    # the word sampled before the change still sees the settled references
    assert got[0] == sum((thermometer(s) for s in prbs.symbols_from_bits(prbs.prbs7(254))[32:48]), [])
    assert sum(got[1]) < 48
    plant.advance_ns(200.0)
    _, late = run_pattern(plant, 2)
    assert sum(late[1]) == 48
    instant = lane(settling(0.0), phase=[31] * 4)
    set_references(instant)
    instant.apply({"vref": [0] * 12})
    _, got = run_pattern(instant, 2)
    assert sum(got[1]) == 48


def test_cal_draws_leave_the_traffic_noise_alone():
    # 30 mV of noise decides many samples, so a shifted stream shows
    model_set = ideal()
    model_set["noise"].update(rms_mv=30.0, jitter_rms_ps=3.0, cal_rms_mv=0.3)

    def noisy(seed):
        plant = Plant(model_set, seed=seed)
        plant.apply(dict(count_pu=50, count_pd=50, post_count=12, tapen=0, cm_b=[0, 0, 0],
                         cm_pb=[0, 0, 0], cm_en=0, phase=[31] * 4))
        set_references(plant)
        return plant

    quiet, busy, other = noisy(1), noisy(1), noisy(2)
    for _ in range(5):
        busy.cal_decision()
    expected = run_pattern(quiet, 4)[1]
    assert run_pattern(busy, 4)[1] == expected
    assert run_pattern(other, 4)[1] != expected


def test_skipped_words_keep_time_and_history():
    read, skipped = lane(phase=[31] * 4), lane(phase=[31] * 4)
    for plant in (read, skipped):
        set_references(plant)
    symbols = prbs.symbols_from_bits(prbs.prbs7(254)) * 2
    for word in range(6):
        chunk = symbols[16 * word:16 * word + 16]
        read.rx_therm(chunk)
        skipped.skip_word(chunk)
    assert skipped.elapsed_ns == pytest.approx(read.elapsed_ns)
    chunk = symbols[96:112]
    assert skipped.rx_therm(chunk) == read.rx_therm(chunk)
    with pytest.raises(ValueError):
        skipped.skip_word(chunk[:15])


# ------------------------------------------------------------------------------
# Receive path
# ------------------------------------------------------------------------------

def run_pattern(plant, words=10):
    symbols = prbs.symbols_from_bits(prbs.prbs7(254)) * 2
    sent, got = [], []
    for word in range(words):
        chunk = symbols[16 * word:16 * word + 16]
        sent.append(chunk)
        got.append(plant.rx_therm(chunk))
    return sent, got


def thermometer(symbol):
    return [1 if symbol > k else 0 for k in range(3)]


def set_references(plant):
    far = [plant.far_level_mv(s) / 1e3 for s in range(4)]
    mids = [(far[k] + far[k + 1]) / 2 for k in range(3)]
    codes = [round((mid - 0.175) / (0.525 / 256)) for mid in mids]
    plant.apply({"vref": codes * 4})


def test_decisions_one_word_late_at_the_pulse():
    plant = lane(phase=[31] * 4)
    set_references(plant)
    sent, got = run_pattern(plant)
    assert got[0] == [1, 1, 1] * 16
    for word in range(1, len(sent)):
        expected = sum((thermometer(s) for s in sent[word - 1]), [])
        assert got[word] == expected


def test_late_phase_samples_the_next_symbol():
    plant = lane(phase=[31, 94, 31, 31])
    set_references(plant)
    sent, got = run_pattern(plant)
    flat_sent = sum(sent, [])
    for word in range(1, len(sent) - 1):
        for slot in range(1, 16, 4):
            index = 16 * (word - 1) + slot
            assert got[word][3 * slot:3 * slot + 3] == thermometer(flat_sent[index + 1])


def reference_sample(plant, index, tau):
    """One far-pad sample summed cursor by cursor from the step shapes."""
    from segboostdq.model import pulses
    base, sst, cm_main, cm_post = plant._far_tables()
    tapen = plant.ports["tapen"]

    def symbol(j):
        return int(plant._symbols([j])[0])

    def post(j):
        return 3 - symbol(j - 1) if tapen else symbol(j)

    ui = plant.ui_ps
    value = base
    value += pulses.edge_sum(lambda j: sst[symbol(j), post(j)], index, tau, ui,
                             plant._sst_rise, plant._sst_fall)
    value += pulses.edge_sum(lambda j: cm_main[symbol(j)] + cm_post[post(j)], index, tau, ui,
                             plant._cm_rise, plant._cm_fall)
    k_first, fext = plant._fext.cursors(tau, ui)
    for k, weight in enumerate(fext):
        value += float(plant._aggressor_volts([index - k_first - k])[0]) * weight
    return value


@pytest.mark.parametrize("tapen", [0, 1])
def test_word_samples_match_a_cursor_by_cursor_sum(tapen):
    # four phases far apart, so the slots of one word meet different cursors
    model_set = modelset.load_corner("tt")
    plant = lane(model_set, tapen=tapen, cm_b=[-20, -12, -6], cm_pb=[4, 2, 1], cm_en=1,
                 phase=[0, 40, 90, 127])
    plant.advance_ns(1000)
    symbols = prbs.symbols_from_bits(prbs.prbs7(254)) * 2
    for word in range(12):
        plant.rx_therm(symbols[16 * word:16 * word + 16])
    first = (plant._words - 2) * 16
    taus = plant._slot_taus()
    got = plant.far_samples(first, 16, taus)
    expected = [reference_sample(plant, first + slot, taus[slot]) for slot in range(16)]
    assert got == pytest.approx(expected, abs=1e-9)
    assert max(expected) - min(expected) > 0.05
    with pytest.raises(ValueError):
        plant.far_samples(first, 16, taus[:15])


def test_slicer_offset_moves_the_trip_with_its_sign():
    plant = lane(phase=[31] * 4)
    set_references(plant)
    far = [plant.far_level_mv(s) for s in range(4)]
    # an offset larger than half a step makes slicer 0 read level 0 as level 1
    plant.slicer_offset_mv[0] = (far[1] - far[0]) / 2 + 5
    _, got = run_pattern(plant)
    assert all(bits[0] == 1 for bits in got[1:])
    plant = lane(phase=[31] * 4)
    set_references(plant)
    plant.slicer_offset_mv[0] = -((far[1] - far[0]) / 2 + 5)
    sent, got = run_pattern(plant)
    assert got[1][0] == (1 if sent[0][0] > 1 else 0)


def test_rx_therm_rejects_bad_words():
    plant = lane()
    with pytest.raises(ValueError):
        plant.rx_therm([0] * 15)
    with pytest.raises(ValueError):
        plant.rx_therm([0] * 15 + [4])


def test_apply_rejects_bad_ports():
    plant = lane()
    with pytest.raises(ValueError):
        plant.apply({"count_pu": 64})
    with pytest.raises(ValueError):
        plant.apply({"phase": [0, 0, 0]})
    with pytest.raises(ValueError):
        plant.apply({"cm_b": [0, 0, 70]})
    with pytest.raises(ValueError):
        plant.apply({"bogus": 1})


# ------------------------------------------------------------------------------
# Model sets
# ------------------------------------------------------------------------------

def test_missing_or_garbled_set_fails():
    broken = ideal()
    del broken["pulses"]["cm_fall"]
    with pytest.raises(modelset.ModelSetError):
        Plant(broken)
    broken = ideal()
    broken["slice"]["r_pu_ohm"] = [2500, "x"]
    with pytest.raises(modelset.ModelSetError):
        Plant(broken)
    with pytest.raises(modelset.ModelSetError):
        modelset.load(CASES / "model_set_garbled.json")
    with pytest.raises(modelset.ModelSetError):
        modelset.load(CASES / "no_such_set.json")


def test_slot_delays_of_a_set_need_four_against_slot_zero():
    good = ideal()
    good["timing"]["slot_ps"] = [0.0, 0.4, -0.6, 0.5]
    Plant(good)
    for slots in ([0.0, 0.4, -0.6], [0.3, 0.4, -0.6, 0.5], [0.0, 0.4, "x", 0.5]):
        broken = ideal()
        broken["timing"]["slot_ps"] = slots
        with pytest.raises(modelset.ModelSetError):
            Plant(broken)


def test_committed_sets_load_and_open_an_eye():
    for corner in modelset.CORNERS:
        model_set = modelset.load_corner(corner)
        plant = Plant(copy.deepcopy(model_set))
        assert plant.ui_ps == 62.5
    assert modelset.at_temp([10.0, 20.0], 25.0) == pytest.approx(12.5)
    assert modelset.at_temp([10.0, 20.0], 100.0) == pytest.approx(20.0)


def test_branch_codes():
    assert levels.branch_codes([-25, -18, -9, 0]) == [-7, -9, -9]
    assert levels.post_branch_codes([6, 4, 2, 0]) == [2, 2, 2]
    assert levels.post_branch_codes([2, 4, 6, 0]) == [0, 0, 6]


def test_committed_tt_set_passes_prbs_at_its_reference_codes():
    from segboostdq.model import lanemodel
    model_set = modelset.load_corner("tt")
    plant = lanemodel.settled_plant(model_set, lanemodel.reference_codes(model_set))
    # reference codes take no slicer offsets, which training trims
    plant.slicer_offset_mv = [0.0] * 12
    symbols = prbs.symbols_from_bits(prbs.prbs7(254)) * 3
    got = []
    for word in range(20):
        got.extend(plant.rx_therm(symbols[16 * word:16 * word + 16]))
    decided = [sum(got[3 * n:3 * n + 3]) for n in range(len(got) // 3)]
    # one word of latency, then one symbol offset common to all phases
    errors = {offset: sum(decided[n] != symbols[n - 16 + offset] for n in range(32, 300))
              for offset in range(-4, 5)}
    assert min(errors.values()) == 0


def test_branch_map_sets_which_levels_carry_current():
    model_set = ideal()
    thermometer = lane(model_set, cm_b=[-10, -10, -10], cm_en=1)
    thermometer.advance_ns(1000)
    swapped_set = ideal()
    swapped_set["current"]["branch_map"][1], swapped_set["current"]["branch_map"][2] = (
        [False, False, True], [False, True, True])
    swapped = lane(swapped_set, cm_b=[-10, -10, -10], cm_en=1)
    swapped.advance_ns(1000)
    bare = lane()
    # level 1 carries two branches and level 2 one, or the other way round
    shift = [thermometer.level_mv(s) - bare.level_mv(s) for s in range(4)]
    shift_swapped = [swapped.level_mv(s) - bare.level_mv(s) for s in range(4)]
    assert shift[1] == pytest.approx(2 * shift[2], rel=0.02)
    assert shift_swapped[2] == pytest.approx(2 * shift_swapped[1], rel=0.02)
    broken = ideal()
    broken["current"]["branch_map"] = [[True, True, True]] * 3
    with pytest.raises(modelset.ModelSetError):
        Plant(broken)


def test_samples_at_any_instant_of_a_sweep():
    # every sampling instant over two UI, including those where the crosstalk
    # pulse's cursors change in number between neighbouring instants
    plant = lane(phase=[0] * 4)
    symbols = prbs.symbols_from_bits(prbs.prbs7(254))
    plant.rx_therm(symbols[:16])
    for code in range(128):
        plant.apply({"phase": [code] * 4})
        assert len(plant.rx_therm(symbols[16:32])) == 48


# ------------------------------------------------------------------------------
# Sets at one temperature and of the transmit part
# ------------------------------------------------------------------------------

def one_temperature(model_set, index):
    """The rows of one temperature of a two-temperature set."""
    single = copy.deepcopy(model_set)
    temp = single["temps_c"][index]
    single["temps_c"] = [temp]
    single["corner"]["temp_c"] = temp
    for part, key in (("slice", "r_pu_ohm"), ("slice", "r_pd_ohm"), ("slice", "slope_pu_per_v"),
                      ("slice", "slope_pd_per_v"), ("term", "r_unit_ohm"), ("current", "sink_ma"),
                      ("current", "push_ma"), ("timing", "phase_delay_ps"), ("timing", "strobe_ps"),
                      ("timing", "tx_ps")):
        single[part][key] = [single[part][key][index]]
    return single


def transmit_only(model_set):
    part = copy.deepcopy(model_set)
    for key in ("pulses", "timing", "slicer", "aggressors"):
        del part[key]
    part["parts"] = ["transmit"]
    return part


def test_one_temperature_set_answers_at_its_temperature_only():
    model_set = ideal()
    model_set["slice"]["r_pu_ohm"] = [2400.0, 2600.0]
    hot = one_temperature(model_set, 1)
    assert hot["temps_c"] == [100.0]
    assert modelset.at_temp([2600.0], 100.0, [100.0]) == 2600.0
    plant = Plant(hot)
    assert plant.temperature_c == 100.0
    assert levels.Laws(hot, 100.0).r_pu == 2600.0
    assert levels.Laws(model_set, 100.0).r_pu == 2600.0
    with pytest.raises(modelset.ModelSetError):
        levels.Laws(hot, 0.0)
    with pytest.raises(modelset.ModelSetError):
        modelset.at_temp([2600.0], 25.0, [100.0])

    # a one-temperature set at a temperature other than its corner's, or with two rows
    wrong = copy.deepcopy(hot)
    wrong["corner"]["temp_c"] = 25.0
    with pytest.raises(modelset.ModelSetError):
        Plant(wrong)
    wrong = copy.deepcopy(hot)
    wrong["slice"]["r_pd_ohm"] = [2500.0, 2500.0]
    with pytest.raises(modelset.ModelSetError):
        Plant(wrong)


def test_one_temperature_set_gives_the_levels_of_its_row():
    model_set = ideal()
    model_set["slice"]["r_pu_ohm"] = [2400.0, 2600.0]
    model_set["slice"]["r_pd_ohm"] = [2300.0, 2700.0]
    for index, temp in enumerate(model_set["temps_c"]):
        full = lane(model_set)
        full.temperature_c = temp
        single = lane(one_temperature(model_set, index))
        assert [single.level_mv(s) for s in range(4)] == pytest.approx([full.level_mv(s) for s in range(4)])
    cold, hot = lane(one_temperature(model_set, 0)), lane(one_temperature(model_set, 1))
    assert hot.level_mv(0) != pytest.approx(cold.level_mv(0), abs=1.0)


def test_transmit_set_has_levels_and_cal_path_but_no_receive_path():
    part = transmit_only(ideal())
    plant = lane(part, cm_b=[-10, -10, -10], cm_en=1)
    reference = lane(cm_b=[-10, -10, -10], cm_en=1)
    assert [plant.level_mv(s) for s in range(4)] == pytest.approx([reference.level_mv(s) for s in range(4)])
    plant.apply({"cal_sel": 0, "cal_dac": 0})
    plant.hold(0)
    assert plant.cal_decision() in (0, 1)
    with pytest.raises(modelset.ModelSetError):
        plant.rx_therm([0] * 16)
    with pytest.raises(modelset.ModelSetError):
        plant.sample_time_ps(0)

    # the receive part must be complete where it is claimed, and transmit is never left out
    claimed = transmit_only(ideal())
    claimed["parts"] = ["transmit", "receive"]
    with pytest.raises(modelset.ModelSetError):
        Plant(claimed)
    for parts in (["receive"], [], ["transmit", "spare"], "transmit"):
        broken = ideal()
        broken["parts"] = parts
        with pytest.raises(modelset.ModelSetError):
            Plant(broken)


def test_bisect_finds_the_crossing_or_an_end():
    # a divider of 1 kohm up and 3 kohm down from 0.7 V sits at 0.525 V
    def balance(node):
        return (0.7 - node) / 1e3 - node / 3e3
    assert levels.bisect(balance, 0.0, 0.7) == pytest.approx(0.525, abs=1e-12)
    assert levels.bisect(balance, 0.0, 0.7, steps=4) == pytest.approx(0.525, abs=0.7 / 16)
    # no crossing in the range: the end the node leans toward
    assert levels.bisect(balance, 0.6, 0.7) == 0.6
    assert levels.bisect(balance, 0.0, 0.3) == 0.3
