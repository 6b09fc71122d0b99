# ------------------------------------------------------------------------------
# test_pwl.py  PWL source lines and their levels
# ------------------------------------------------------------------------------

from segboostdq import pwl


def test_lines_hold_the_pairs_in_order():
    points = [("0", "0"), ("10p", "{vdd}"), ("25p", "{vdd}"), ("40p", "0"), ("55p", "0")]
    lines = pwl.source_lines("VA", "A", points, 2)
    assert lines == ["VA A 0 pwl(", "+ 0 0  10p {vdd}", "+ 25p {vdd}  40p 0", "+ 55p 0", "+ )"]


def test_level_at_steps_at_each_corner():
    corners = [(0.0, 0), (100.0, 1), (250.0, 0)]
    assert pwl.level_at(corners, 99.9) == 0
    assert pwl.level_at(corners, 100.0) == 1
    assert pwl.level_at(corners, 249.0) == 1
    assert pwl.level_at(corners, 300.0) == 0
