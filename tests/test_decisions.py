# ------------------------------------------------------------------------------
# test_decisions.py  slicer sampling, thermometer decode and bit comparison
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from segboostdq.decisions import (AlignmentError, compare, interleave, sample,
                                  symbols_from_slicers)
from segboostdq.prbs import prbs7, symbols_from_bits

PS   = 1e-12
SENT = symbols_from_bits(prbs7(2 * 254))
GRAY = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}


def distance(a, b):
    return sum(x != y for x, y in zip(GRAY[a], GRAY[b]))


# ------------------------------------------------------------------------------
# Sampling and decode
# ------------------------------------------------------------------------------

# Clock rises through 0.35 V at 105, 355 and 605 ps and falls at 230 and
# 480 ps. The output changes 5 ps after each rising crossing, so a read at
# the edge and a read 10 ps later give opposite bits.
def test_sample_after_rising_edge():
    time = np.arange(701) * PS
    clock = np.interp(time, np.array([0, 100, 110, 225, 235, 350, 360, 475, 485, 600, 610]) * PS,
                      [0, 0, 0.7, 0.7, 0, 0, 0.7, 0.7, 0, 0, 0.7])
    outp = np.interp(time, np.array([0, 110, 111, 360, 361, 610, 611]) * PS,
                     [0, 0, 0.7, 0.7, 0, 0, 0.7])

    late = sample(time, outp, clock, 0.7, 10 * PS)
    assert [edge for edge, _ in late] == pytest.approx([105 * PS, 355 * PS, 605 * PS])
    assert [bit for _, bit in late] == [1, 0, 1]
    assert [bit for _, bit in sample(time, outp, clock, 0.7, 0.0)] == [0, 1, 0]


def test_thermometer_and_bubbles():
    low  = [0, 1, 1, 1, 0, 1]
    mid  = [0, 0, 1, 1, 1, 0]
    high = [0, 0, 0, 1, 0, 1]
    symbols, bubbles = symbols_from_slicers(low, mid, high)
    assert symbols == [0, 1, 2, 3, 1, 2]
    assert bubbles == 2


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def test_known_offset_and_gray_errors():
    received = [0, 0, 0] + SENT
    received[50] = (received[50] + 2) % 4
    result = compare(received, SENT, 100, range(-20, 8), first=10)
    assert result == {"bit_errors": 2, "bits_compared": 200,
                      "offset": 3, "symbol_errors": 1}


def test_late_phase_gives_errors():
    offset = 3
    phases = [[], [], [], []]
    for j in range(offset + 1, 240):
        phase = j % 4
        late = 1 if phase == 2 else 0
        phases[phase].append((j * 62.5 * PS, SENT[j - offset - late]))
    received = [0] * (offset + 1) + interleave(phases)

    expected = sum(distance(SENT[j - offset], SENT[j - offset - 1])
                   for j in range(23, 223) if j % 4 == 2)
    result = compare(received, SENT, 200, range(8), first=20)
    assert result["offset"] == offset
    assert result["bit_errors"] == expected
    assert expected > 20


def test_ambiguous_alignment_raises():
    sent = [0, 3] * 100
    with pytest.raises(AlignmentError):
        compare(sent, sent, 50, range(4), first=10)


def test_no_offset_fits_raises():
    with pytest.raises(ValueError):
        compare(SENT[:50], SENT, 100, range(5), first=10)
