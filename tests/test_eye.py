# ------------------------------------------------------------------------------
# test_eye.py  PAM4 eyes of synthetic far-pad waveforms
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from segboostdq.eye import align, pam4_eye, smallest
from segboostdq.prbs import prbs7, symbols_from_bits

UI      = 62.5e-12
T0      = 100e-12
SYMBOLS = symbols_from_bits(prbs7(254))


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def flat_with_isi(levels, cursor):
    """Each UI flat at its level plus cursor times the previous level's
    distance from 0.45 V. The pattern is one period, so symbol 0 follows the
    last symbol.
    """
    time, volts = [], []
    for n, symbol in enumerate(SYMBOLS):
        value = levels[symbol] + cursor * (levels[SYMBOLS[n - 1]] - 0.45)
        time += [T0 + n * UI, T0 + (n + 1 - 1e-3) * UI]
        volts += [value, value]
    return np.array(time), np.array(volts)


def trapezoid(levels, rise, periods=1):
    """Linear move from the previous level over rise UI, then flat. Symbol 0
    of the last period starts at T0.
    """
    symbols = SYMBOLS * periods
    start = T0 - (periods - 1) * len(SYMBOLS) * UI
    time, volts = [], []
    for n, symbol in enumerate(symbols):
        time += [start + n * UI, start + (n + rise) * UI]
        volts += [levels[symbols[n - 1]], levels[symbol]]
    time.append(start + len(symbols) * UI)
    volts.append(levels[symbols[-1]])
    return np.array(time), np.array(volts)


# ------------------------------------------------------------------------------
# Heights
# ------------------------------------------------------------------------------

# The cursor of 0.1 moves every level by up to 15 mV either way, so each eye
# loses 30 mV of its spacing.
@pytest.mark.parametrize("levels, heights, worst", [
    ([0.30, 0.38, 0.50, 0.60], [0.05, 0.09, 0.07], 0),
    ([0.30, 0.40, 0.52, 0.60], [0.07, 0.09, 0.05], 2),
])
def test_heights_with_isi(levels, heights, worst):
    time, volts = flat_with_isi(levels, 0.1)
    eye = pam4_eye(time, volts, SYMBOLS, T0, UI)
    assert eye["heights"] == pytest.approx(heights, abs=1e-9)
    assert eye["thresholds"] == pytest.approx(
        [(levels[k] + levels[k + 1]) / 2 for k in range(3)], abs=1e-9)
    assert eye["widths"] == [1.0, 1.0, 1.0]
    assert eye["min_height"] == pytest.approx(0.05, abs=1e-9)
    assert eye["min_height_eye"] == worst


def test_closed_eye_is_negative():
    time, volts = flat_with_isi([0.30, 0.38, 0.50, 0.60], 1.0)
    eye = pam4_eye(time, volts, SYMBOLS, T0, UI)
    assert eye["heights"][0] == pytest.approx(0.08 - 0.30, abs=1e-9)
    assert eye["widths"][0] == 0.0


def test_samples_outside_raise():
    time, volts = flat_with_isi([0.30, 0.40, 0.50, 0.60], 0.0)
    with pytest.raises(ValueError):
        pam4_eye(time, volts, SYMBOLS, T0 - UI / 2, UI)


# ------------------------------------------------------------------------------
# Widths
# ------------------------------------------------------------------------------

# With a rise of 0.48 UI the 0 to 3 and 3 to 0 moves cross the outer
# thresholds at 5/6 of the rise (0.40 UI), the 0 to 2 and 3 to 1 moves cross
# the middle one at 3/4 (0.36 UI). With t0 at the symbol start the window ends
# at 1 UI and cuts the eyes there, so phases 26..63 and 24..63 are open.
def test_widths_of_trapezoid():
    time, volts = trapezoid([0.30, 0.40, 0.50, 0.60], 0.48)
    eye = pam4_eye(time, volts, SYMBOLS, T0, UI)
    assert eye["heights"] == pytest.approx([0.1, 0.1, 0.1], abs=1e-12)
    assert eye["widths"] == [38 / 64, 40 / 64, 38 / 64]
    assert eye["phases"] == pytest.approx([31 * UI / 64] * 3)
    assert (eye["min_width"], eye["min_width_eye"]) == (38 / 64, 0)


# Unequal spacings with a rise of 0.48 UI. For levels 0.30, 0.36, 0.50 and
# 0.60 V the 3 to 0 move crosses the lowest threshold at 0.9 of the rise
# (0.432 UI), the 3 to 1 move the middle one at 0.708 (0.34 UI) and the 0 to
# 3 move the highest one at 0.833 (0.40 UI): phases 28, 22 and 26 onwards
# are open. The mirrored levels swap the outer eyes.
@pytest.mark.parametrize("levels, widths, narrowest", [
    ([0.30, 0.36, 0.50, 0.60], [36 / 64, 42 / 64, 38 / 64], 0),
    ([0.30, 0.40, 0.54, 0.60], [38 / 64, 42 / 64, 36 / 64], 2),
])
def test_narrowest_eye_in_both_orders(levels, widths, narrowest):
    time, volts = trapezoid(levels, 0.48)
    eye = pam4_eye(time, volts, SYMBOLS, T0, UI)
    assert eye["widths"] == widths
    assert (eye["min_width"], eye["min_width_eye"]) == (36 / 64, narrowest)


# The flat top spans 31..63 of the true phases, and it stays in the window
# for offsets of -32 to +63 steps. The middle of that run is +15 steps. The
# window then holds the whole eye, which also stays open for the first 1/6
# (outer) and 1/4 (middle) of the next rise: 0.40 to 1.08 UI (44 phases) and
# 0.36 to 1.12 UI (48 phases).
def test_align_centres_the_eye():
    time, volts = trapezoid([0.30, 0.40, 0.50, 0.60], 0.48, periods=2)
    t0 = align(time, volts, SYMBOLS[:120], UI, T0 - 1.5 * UI, T0 + 1.5 * UI)
    assert t0 == pytest.approx(T0 + 15 * UI / 64, abs=1e-16)
    eye = pam4_eye(time, volts, SYMBOLS[:120], t0, UI)
    assert eye["widths"] == [44 / 64, 48 / 64, 44 / 64]


def test_smallest_takes_first():
    assert smallest([3.0, 1.0, 2.0, 1.0]) == (1.0, 1)
