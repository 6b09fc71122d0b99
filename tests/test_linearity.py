# ------------------------------------------------------------------------------
# test_linearity.py  edge timing, slot skew and level fit
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from segboostdq import linearity, prbs

UI = 62.5e-12
T0 = 100e-12
LEVELS = (0.28, 0.42, 0.56, 0.70)


def pad(symbols, delay=lambda n, a, b: 0.0, ramp=20e-12, step=0.25e-12):
    """Settled levels joined by linear ramps centred on each delayed boundary."""
    time = np.arange(0.0, T0 + (len(symbols) + 2) * UI, step)
    volts = np.full_like(time, LEVELS[symbols[0]])
    for n in range(1, len(symbols)):
        a, b = symbols[n - 1], symbols[n]
        centre = T0 + n * UI + delay(n, a, b)
        share = np.clip((time - centre) / ramp + 0.5, 0.0, 1.0)
        inside = time >= centre - ramp / 2
        volts[inside] = LEVELS[a] + share[inside] * (LEVELS[b] - LEVELS[a])
    return time, volts


def symbols():
    return prbs.symbols_from_bits(prbs.prbs7(254))


def test_aligned_edges_have_no_spread():
    sent = symbols()
    found = linearity.edges(*pad(sent), sent, T0, UI)
    spread, _, count = linearity.edge_spread(found)
    assert spread < 0.05e-12
    assert count == sum(1 for n in range(1, len(sent)) if sent[n] != sent[n - 1])


@pytest.mark.parametrize("late, early", [((0, 3), (3, 0)), ((3, 0), (0, 3))])
def test_class_delays_are_found_in_both_orders(late, early):
    sent = symbols()
    shift = {late: 4e-12, early: -2e-12}
    found = linearity.edges(*pad(sent, lambda n, a, b: shift.get((a, b), 0.0)), sent, T0, UI)
    spread, relative, _ = linearity.edge_spread(found)
    assert spread == pytest.approx(6e-12, abs=0.1e-12)
    assert max(relative, key=relative.get) == late
    assert min(relative, key=relative.get) == early


@pytest.mark.parametrize("slot", [1, 2])
def test_slot_skew_picks_the_late_slot(slot):
    sent = symbols()
    found = linearity.edges(*pad(sent, lambda n, a, b: 3e-12 if n % 4 == slot else 0.0), sent, T0, UI)
    skew, means, count = linearity.slot_skew(found)
    assert skew == pytest.approx(3e-12, abs=0.1e-12)
    assert max(means, key=means.get) == slot
    assert count == len(found)


def test_slot_skew_is_taken_out_of_the_class_spread():
    sent = symbols()
    shift = {(0, 3): 2e-12}
    found = linearity.edges(*pad(sent, lambda n, a, b: shift.get((a, b), 0.0) + (6e-12 if n % 4 == 3 else 0.0)),
                            sent, T0, UI)
    raw, _, _ = linearity.edge_spread(found)
    spread, relative, _ = linearity.edge_spread(linearity.without_slot_skew(found))
    assert raw > 3.2e-12
    assert spread == pytest.approx(2e-12, abs=0.3e-12)
    assert max(relative, key=relative.get) == (0, 3)


def test_linear_levels_leave_no_error():
    sent = np.array(symbols())
    samples = 0.30 + 0.12 * sent - 0.02 * np.roll(sent, 1) + 0.005 * np.roll(sent, 2)
    worst, _, count, weights = linearity.level_error(samples, sent, taps=3)
    assert worst < 1e-9
    assert count == len(sent) - 3
    assert weights[1] == pytest.approx(0.12)
    assert weights[2] == pytest.approx(-0.02)


def test_level_offset_is_seen_and_scales():
    sent = np.array(symbols())
    linear = 0.30 + 0.12 * sent - 0.02 * np.roll(sent, 1)
    small, means, _, _ = linearity.level_error(linear + 0.005 * (sent == 1), sent)
    large, _, _, _ = linearity.level_error(linear + 0.010 * (sent == 1), sent)
    assert 0.003 < small < 0.005
    assert large == pytest.approx(2 * small)
    assert max(means, key=lambda key: abs(means[key]))[0] == 1


def test_garbled_inputs_fail():
    sent = symbols()
    time, volts = pad(sent)
    broken = volts.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        linearity.edges(time, broken, sent, T0, UI)
    with pytest.raises(ValueError):
        linearity.edges(time, volts[:-1], sent, T0, UI)
    with pytest.raises(ValueError):
        linearity.edges(time, volts, [0, 4, 1], T0, UI)
    with pytest.raises(ValueError):
        linearity.edges(time, np.full_like(volts, 0.5), sent, T0, UI)
    with pytest.raises(ValueError):
        linearity.edges(time, volts, [2] * 20, T0, UI)
    with pytest.raises(ValueError):
        linearity.edges(time, volts, sent, T0 + 50 * UI, UI)
    with pytest.raises(ValueError):
        linearity.level_error([0.3] * 10, [0, 1] * 5)
    with pytest.raises(ValueError):
        linearity.level_error([0.3] * 99, [0, 1, 2] * 33 + [1])
    with pytest.raises(ValueError):
        linearity.slot_skew([(4, 0, 1, 0.0), (8, 1, 2, 0.0)])
