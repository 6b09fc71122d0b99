# ------------------------------------------------------------------------------
# test_driverdeck.py  driver decks: level ratio and the counted window
# ------------------------------------------------------------------------------

import pytest

from segboostdq import codes, driverdeck


def test_equal_steps_give_a_ratio_of_one():
    ratio, steps = driverdeck.level_ratio([0.28, 0.42, 0.56, 0.70])
    assert ratio == pytest.approx(1.0)
    assert steps == pytest.approx([0.14, 0.14, 0.14])


@pytest.mark.parametrize("levels", [[0.28, 0.40, 0.56, 0.70], [0.28, 0.44, 0.58, 0.70]])
def test_smallest_step_sets_the_ratio_in_either_place(levels):
    ratio, _ = driverdeck.level_ratio(levels)
    assert ratio == pytest.approx(0.12 / 0.14)


@pytest.mark.parametrize("levels", [[0.28, 0.42, 0.56], [0.70, 0.56, 0.42, 0.28]])
def test_garbled_levels_fail(levels):
    with pytest.raises(ValueError):
        driverdeck.level_ratio(levels)


def test_counted_window_holds_every_transition_twice():
    sent = driverdeck.sent_symbols()
    counted = sent[driverdeck.LEAD_SYMBOLS:driverdeck.LEAD_SYMBOLS + driverdeck.COUNTED_SYMBOLS]
    pairs = {}
    for before, after in zip(counted, counted[1:]):
        if before != after:
            pairs[(before, after)] = pairs.get((before, after), 0) + 1
    assert len(pairs) == 12 and min(pairs.values()) >= 2
    assert driverdeck.LEAD_SYMBOLS % 4 == 0


def test_held_buses_follow_the_symbol_and_tap():
    assert driverdeck._held_buses(2, 0) == ["vdd_ip", "0", "vdd_ip", "0"]
    assert driverdeck._held_buses(2, 1) == ["vdd_ip", "0", "0", "vdd_ip"]


def test_driver_ports_carry_the_branch_codes():
    code_set = {"count_pu": 47, "count_pd": 47, "post_count": 12, "term_count": 47, "tapen": 0,
                "cm_c": [-25, -18, -9, 0], "cm_p": [6, 4, 2, 0],
                "vref": [128] * 12, "phase": [32] * 4}
    nets, ports = driverdeck.code_ports(code_set)
    assert len(ports) == 3 + 126 + 42
    assert ports[3 + 126:3 + 126 + 7] == [nets[f"B0_{b}"] for b in range(7)]
    assert codes.branch_codes(code_set["cm_c"]) == [-7, -9, -9]
