# ------------------------------------------------------------------------------
# decisions.py  slicer decisions against the symbols sent
# ------------------------------------------------------------------------------

import numpy as np

from segboostdq.prbs import bits_from_symbols
from segboostdq.waveform import crossings


class AlignmentError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Slicer outputs
# ------------------------------------------------------------------------------

def sample(time, outp, clock, vdd, delay):
    """(t_edge, bit) for each rising clock edge through vdd/2, with outp read
    delay after the edge. Edges whose read time falls outside the waveform
    are dropped.
    """
    time = np.asarray(time, dtype=float)
    outp = np.asarray(outp, dtype=float)
    if outp.shape != time.shape:
        raise ValueError("time and outp must have equal length")

    decisions = []
    for edge in crossings(time, clock, vdd / 2, "rise"):
        when = edge + delay
        if time[0] <= when <= time[-1]:
            bit = int(np.interp(when, time, outp) > vdd / 2)
            decisions.append((float(edge), bit))
    return decisions


def symbols_from_slicers(low, mid, high):
    """Level index per sample as the count of ones of the three slicers.

    Returns the symbols and the number of bubbles, a bubble being any pattern
    other than the thermometer codes 000, 100, 110, 111 (low, mid, high).
    """
    low, mid, high = list(low), list(mid), list(high)
    if not len(low) == len(mid) == len(high):
        raise ValueError("slicer streams differ in length")

    symbols = []
    bubbles = 0
    for bits in zip(low, mid, high):
        if any(bit not in (0, 1) for bit in bits):
            raise ValueError("slicer decisions must be 0 or 1")
        if bits[1] > bits[0] or bits[2] > bits[1]:
            bubbles += 1
        symbols.append(int(sum(bits)))
    return symbols, bubbles


def interleave(phases):
    """One symbol stream in time order from per-phase lists of
    (t_edge, symbol) pairs.
    """
    merged = sorted(pair for phase in phases for pair in phase)
    return [symbol for _, symbol in merged]


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def _bit_errors(received, sent):
    return sum(a != b for a, b in zip(bits_from_symbols(received),
                                      bits_from_symbols(sent)))


def compare(received, sent, count, offsets, first=0):
    """Bit errors of sent[first:first + count] against the received stream,
    received[j] being sent[j - d].

    The common offset d is the one in offsets with the fewest bit errors,
    and a tie raises AlignmentError. Offsets that would run off either end
    of the received stream are skipped, and it raises when none is left.
    """
    received = list(received)
    sent = list(sent)
    if count < 1:
        raise ValueError("count must be at least 1")
    if first < 0 or first + count > len(sent):
        raise ValueError(f"{len(sent)} symbols sent, {first + count} needed")
    expected = sent[first:first + count]

    # Errors at each offset
    errors = {}
    for offset in offsets:
        start = first + offset
        if 0 <= start and start + count <= len(received):
            errors[offset] = _bit_errors(received[start:start + count], expected)
    if not errors:
        raise ValueError(f"no offset fits {count} symbols into the "
                         f"{len(received)} received")

    fewest = min(errors.values())
    best = [offset for offset, value in errors.items() if value == fewest]
    if len(best) > 1:
        raise AlignmentError(
            f"offsets {best} tie at {fewest} bit errors, so the alignment is ambiguous")

    offset = best[0]
    window = received[first + offset:first + offset + count]
    return {
        "bit_errors":    fewest,
        "bits_compared": 2 * count,
        "offset":        offset,
        "symbol_errors": sum(a != b for a, b in zip(window, expected)),
    }
