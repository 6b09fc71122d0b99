# ------------------------------------------------------------------------------
# calsettle.py  cal reading timing, SAR path and reference settling
# ------------------------------------------------------------------------------

import dataclasses
import re

import numpy as np

from . import waveform


class CalSettleError(ValueError):
    pass


class MissingCode(CalSettleError):
    """The SAR path reached a code whose static output is not known yet."""

    def __init__(self, code):
        super().__init__(f"no static output for code {code}")
        self.code = code


WORD_S        = 1e-9        # clk_word period
FIRST_EDGE_S  = 200e-12     # word edge 0 at the bench sources
EDGE_S        = 15e-12      # bench source edges
READ_BEFORE_S = 50e-12      # outputs read ahead of the capturing word edge
RISE_EARLY_S  = 100e-12     # a clock rise belongs to a word edge within
RISE_LATE_S   = 400e-12     # this window around it
RAIL_SHARE    = 0.2         # a rail level lies within this share of vdd of its rail
BITS          = 8
TRIALS        = BITS        # trials in each swap pass
FIRST_CODE    = 0x80


# ------------------------------------------------------------------------------
# Controller timing
# ------------------------------------------------------------------------------

SETTLE_RESET = re.compile(r"^\s*cal_settle\s*<=\s*\d*'d(\d+)\s*;", re.MULTILINE)


def settle_words(text):
    """CAL_SETTLE at reset, from the reset assignment of the register block."""
    found = SETTLE_RESET.findall(text)
    if len(found) != 1:
        raise CalSettleError(f"{len(found)} assignments of the form cal_settle <= 4'dN; found, one expected")
    words = int(found[0])
    if not 2 <= words <= 15:
        raise CalSettleError(f"CAL_SETTLE {words} at reset lies outside the register's range 2 to 15")
    return words


def bench_time(edge):
    return FIRST_EDGE_S + edge * WORD_S


def trial_edges(start, index, settle):
    """Word edges of a trial: where its code is set, and where cmp_sampled
    captures the cal_cmp that decides it (one edge ahead of the decision)."""
    change = start + (settle + 1) * index
    return change, change + settle


def clock_edge_used(capture, clock_first):
    """Word edge of the cal_clk rise whose decision is captured at capture.

    cal_clk rises at clock_first and at every second word edge after it. A
    rise at the capturing edge itself comes too late for that capture, so
    the decision is the latch's from the last rise before it.
    """
    latest = capture - 1
    if latest < clock_first:
        raise CalSettleError(f"no cal_clk rise ahead of word edge {capture}")
    return latest - (latest - clock_first) % 2


def reading_end(start, settle):
    """Word edge of the last decision of a reading, where done rises."""
    return start + (settle + 1) * 2 * TRIALS


# ------------------------------------------------------------------------------
# SAR path against the static transfer
# ------------------------------------------------------------------------------

def sar_pass(static, pad):
    """One pass of cal_reading that decides right against the static transfer.

    Returns [(bit, code, above)] in trial order and the trip code. above is
    1 when the pad lies above the code's static output.
    """
    trial, code, steps = 0, FIRST_CODE, []
    for bit in range(BITS - 1, -1, -1):
        if code not in static:
            raise MissingCode(code)
        above = int(pad > static[code])
        steps.append((bit, code, above))
        kept = code if above else trial
        if bit:
            trial, code = kept, kept | (1 << (bit - 1))
    return steps, kept


def ideal_path(trip):
    """Codes of a pass that trips at trip on a monotonic transfer."""
    steps, _ = sar_pass({code: float(code) for code in range(1 << BITS)}, trip + 0.5)
    return [code for _, code, _ in steps]


def midpoint(static, low):
    """Pad level halfway between the static outputs of low and low + 1."""
    for code in (low, low + 1):
        if code not in static:
            raise MissingCode(code)
    return (static[low] + static[low + 1]) / 2


@dataclasses.dataclass(frozen=True)
class Decision:
    reading: str
    swap: int
    bit: int
    code: int
    expected: int       # 1: pad above the code's static output
    change: int         # word edge that sets the code
    capture: int        # word edge at which cmp_sampled takes the decision
    clock: int          # word edge of the cal_clk rise that made it


def reading_plan(name, start, static, pad, settle, clock_first):
    """The 2 x 8 trials of a swap-averaged reading from word edge start,
    with the trip code of each pass."""
    steps, trip = sar_pass(static, pad)
    plan = []
    for swap in (0, 1):
        for offset, (bit, code, above) in enumerate(steps):
            change, capture = trial_edges(start, swap * TRIALS + offset, settle)
            plan.append(Decision(name, swap, bit, code, above, change, capture,
                                 clock_edge_used(capture, clock_first)))
    return plan, trip


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def stepped_points(initial, changes):
    """PWL (time, level) points of a level that steps at word edges.

    changes is [(edge, level)] in edge order; a change to the level already
    held adds nothing.
    """
    points, level, last = [(0.0, initial)], initial, -1
    for edge, value in changes:
        if edge <= last:
            raise CalSettleError(f"word edge {edge} does not follow edge {last}")
        last = edge
        if value == level:
            continue
        points += [(bench_time(edge), level), (bench_time(edge) + EDGE_S, value)]
        level = value
    return points


def code_changes(plan):
    """[(edge, code)] of cal_dac, which holds its last trial code after done."""
    return [(decision.change, decision.code) for decision in plan]


def swap_changes(plan, ends):
    """[(edge, swap)]: SWAP follows each trial and falls at each done."""
    changes = [(decision.change, decision.swap) for decision in plan] + [(end, 0) for end in ends]
    return sorted(changes)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Result:
    decision: Decision
    above: int              # decision read: OUTP xor SWAP
    sampled_s: float        # cal_clk rise that the decision used
    reference_v: float      # the DAC's output at that rise
    error_mv: float         # reference_v less the code's static output
    input_error_mv: float   # the same at the comparator's reference input


def rail(value, vdd):
    """1 or 0 for a value near a rail, None between."""
    if value >= (1 - RAIL_SHARE) * vdd:
        return 1
    if value <= RAIL_SHARE * vdd:
        return 0
    return None


def sample(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise CalSettleError(f"{at * 1e9:.3f} ns lies outside the record, {time[0] * 1e9:.3f} to "
                             f"{time[-1] * 1e9:.3f} ns")
    return float(np.interp(at, time, values))


def read_outputs(time, outp, outn, at, vdd):
    """OUTP at time at, as 1 or 0; OUTP and OUTN must sit on opposite rails."""
    high, low = sample(time, outp, at), sample(time, outn, at)
    levels = (rail(high, vdd), rail(low, vdd))
    if None in levels or levels[0] == levels[1]:
        raise CalSettleError(f"at {at * 1e9:.3f} ns OUTP {high:.3f} V and OUTN {low:.3f} V "
                             "are not complementary rail levels")
    return levels[0]


def rise_at(rises, edge):
    """Time of the measured cal_clk rise that belongs to word edge edge."""
    nominal = bench_time(edge)
    near = rises[(rises >= nominal - RISE_EARLY_S) & (rises <= nominal + RISE_LATE_S)]
    if near.size != 1:
        raise CalSettleError(f"{near.size} cal_clk rises at word edge {edge} ({nominal * 1e9:.3f} ns), one expected")
    return float(near[0])


PROBES = {"clock": "v(ck)", "outp": "v(outp)", "outn": "v(outn)", "reference": "v(xcal.calref)",
          "inp": "v(xcal.inp)", "inn": "v(xcal.inn)"}


def measure(path, plan, static, vdd, probes=PROBES):
    """Each planned decision read from a wrdata record, with the reference
    error at the clock rise it used, at the DAC's output and at the
    comparator's reference input (INN with SWAP low, INP with SWAP high).

    The comparator's kickback reaches its inputs through cal_swap alone:
    at the VDD/2 crossing it has moved the reference input by up to 1.1 mV
    over the corners, against under 0.2 mV at the DAC's output, which
    settling alone leaves there.
    """
    try:
        data = waveform.read_wrdata(path, list(probes.values()))
    except waveform.WaveformError as error:
        raise CalSettleError(str(error)) from None
    time = data["time"]
    rises = waveform.crossings(time, data[probes["clock"]], vdd / 2, "rise")
    results = []
    for decision in plan:
        outp = read_outputs(time, data[probes["outp"]], data[probes["outn"]],
                            bench_time(decision.capture) - READ_BEFORE_S, vdd)
        sampled = rise_at(rises, decision.clock)
        reference = sample(time, data[probes["reference"]], sampled)
        at_input = sample(time, data[probes["inp" if decision.swap else "inn"]], sampled)
        if decision.code not in static:
            raise MissingCode(decision.code)
        results.append(Result(decision, outp ^ decision.swap, sampled, reference,
                              (reference - static[decision.code]) * 1e3,
                              (at_input - static[decision.code]) * 1e3))
    return results


def worst(values):
    """Index and value of the largest magnitude; the first of equal ones."""
    values = list(values)
    if not values:
        raise CalSettleError("no values to take the largest of")
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return index, values[index]
