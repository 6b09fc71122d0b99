# ------------------------------------------------------------------------------
# test_zq.py  replica crossings, driver counts and cal decisions
# ------------------------------------------------------------------------------

import pathlib

import pytest

from segboostdq.zq import ZqError, count_for_ohms, crossing_count, expected_decision, read_sweep

CASES = pathlib.Path(__file__).parent / "cases"


def test_crossing_rising_and_falling():
    rising = {46: 0.3401, 47: 0.3462, 48: 0.3521}
    assert crossing_count(rising, 0.35) == 48
    assert crossing_count(rising, 0.345) == 47
    falling = {46: 0.3521, 47: 0.3462, 48: 0.3401}
    assert crossing_count(falling, 0.35) == 46
    assert crossing_count(falling, 0.342) == 48


def test_crossing_fails_outside_or_not_monotonic():
    with pytest.raises(ZqError):
        crossing_count({46: 0.30, 47: 0.31}, 0.35)
    with pytest.raises(ZqError):
        crossing_count({46: 0.30, 47: 0.40, 48: 0.38}, 0.35)
    with pytest.raises(ZqError):
        crossing_count({46: 0.30, 48: 0.40}, 0.35)
    with pytest.raises(ZqError):
        crossing_count({46: 0.30}, 0.35)


def test_count_for_ohms():
    # 2355 ohm a slice: 47 gives 50.1 ohm, 48 gives 49.1 ohm
    assert count_for_ohms(2355.0, 50.0) == 47
    assert count_for_ohms(2400.0, 50.0) == 48
    assert count_for_ohms(2400.0, 100.0) == 24
    with pytest.raises(ZqError):
        count_for_ohms(-1.0, 50.0)


def test_expected_decision_with_swap():
    assert expected_decision(True, 0) == 1
    assert expected_decision(False, 0) == 0
    assert expected_decision(True, 1) == 0
    assert expected_decision(False, 1) == 1


def test_sweep_read_and_checked():
    values = read_sweep((CASES / "zq_sweep_good.txt").read_text(), "pu", [46, 47, 48])
    assert values == {46: 0.3401, 47: 0.3462, 48: 0.3521}
    with pytest.raises(ZqError):
        read_sweep((CASES / "zq_sweep_good.txt").read_text(), "pu", [45, 46, 47, 48])
    with pytest.raises(ZqError):
        read_sweep((CASES / "zq_sweep_garbled.txt").read_text(), "pu", [46, 47, 48])
