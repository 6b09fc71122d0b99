# ------------------------------------------------------------------------------
# margins.py  software slicer on the far pad and its margin scans
# ------------------------------------------------------------------------------

import json
import pathlib

import numpy as np

from . import decisions, eye, lanedeck, waveform
from .model import bathtub, levels, modelset

PHASES = 4
EYES = 3
PROBES = (["v(rxpad)", "v(txpad)"] + [f"v(s{s})" for s in range(12)] + [f"v(cks{q})" for q in range(PHASES)]
          + ["i(Vvdd)", "i(Vvddq)"])


class MarginError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Lane run
# ------------------------------------------------------------------------------

def load_run(folder):
    """Far-pad waveform, trained codes and model set of one lane run kept
    with SEGBOOSTDQ_KEEP_WAVES=1: its lane.dat, and the result and scenario
    of the training it ran on its own model set."""
    folder = pathlib.Path(folder)
    try:
        data = waveform.read_wrdata(folder / "lane.dat", PROBES)
    except waveform.WaveformError as error:
        raise MarginError(str(error)) from error
    try:
        result = json.loads((folder / "train" / "result.json").read_text())
        scenario = json.loads((folder / "train" / "scenario.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MarginError(f"{folder}: the run's training result cannot be read: {error}") from error
    try:
        trained = result["actions"][0]
        lane = trained["lanes"]["0"]
        codes = {"vref": [int(v) for v in lane["vref"]], "phase": [int(v) for v in lane["phase"]]}
        done = trained["train_done"]
        model_set = scenario["model_set"]
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise MarginError(f"{folder}: the training result lacks {error}") from error
    if len(codes["vref"]) != PHASES * EYES or len(codes["phase"]) != PHASES:
        raise MarginError(f"{folder}: the training result holds {len(codes['vref'])} references "
                          f"and {len(codes['phase'])} phases")
    try:
        modelset.check(model_set)
    except modelset.ModelSetError as error:
        raise MarginError(f"{folder}: the run's model set: {error}") from error
    return data, dict(codes, train_done=done), model_set


def trained_thresholds(model_set, vref):
    """Each slicer's reference in volts from its DAC code, indexed [phase, eye]."""
    if len(vref) != PHASES * EYES:
        raise MarginError(f"{len(vref)} reference codes, not {PHASES * EYES}")
    try:
        return np.array([levels.dac_volts(model_set, code) for code in vref]).reshape(PHASES, EYES)
    except levels.LevelError as error:
        raise MarginError(str(error)) from error


# ------------------------------------------------------------------------------
# Slicer
# ------------------------------------------------------------------------------

def clock_edges(time, clocks, vdd):
    """Rising crossings of VDD/2 of each phase's slicer clock, one array a phase."""
    if len(clocks) != PHASES:
        raise MarginError(f"{len(clocks)} slicer clocks given, not {PHASES}")
    edges = [waveform.crossings(time, clock, vdd / 2, "rise") for clock in clocks]
    for q, found in enumerate(edges):
        if len(found) == 0:
            raise MarginError(f"slicer clock {q} never rises")
    return edges


def check_thresholds(thresholds):
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (PHASES, EYES):
        raise MarginError(f"thresholds must be 3 a phase for 4 phases, not {thresholds.shape}")
    if not np.all(np.isfinite(thresholds)):
        raise MarginError("a threshold is not a finite number")
    return thresholds


def slice_pad(time, pad, edges, thresholds, phase_s=0.0, shifts_v=(0.0, 0.0, 0.0)):
    """Symbols and bubbles of a software slicer on the pad.

    Phase q samples the pad phase_s after each of its edges and compares it
    with its three thresholds, each moved by its shift; the symbol is the
    count of thresholds exceeded, and a pattern other than a thermometer
    code is a bubble. phase_s is one shift or one a phase, shifts_v three
    or three a phase. The symbols come in time order of the edges."""
    time = np.asarray(time, dtype=float)
    pad = np.asarray(pad, dtype=float)
    try:
        phase_s = np.broadcast_to(np.asarray(phase_s, dtype=float), (PHASES,))
        shifts_v = np.broadcast_to(np.asarray(shifts_v, dtype=float), (PHASES, EYES))
    except ValueError as error:
        raise MarginError(f"shifts must be one a phase or three an eye: {error}") from error
    thresholds = check_thresholds(thresholds) + shifts_v
    if time.ndim != 1 or time.shape != pad.shape or time.size < 2:
        raise MarginError("time and pad must be 1-D arrays of equal length")
    rows = []
    for q, found in enumerate(edges):
        at = np.asarray(found, dtype=float) + phase_s[q]
        if at.size and (at.min() < time[0] or at.max() > time[-1]):
            raise MarginError(f"phase {q} samples outside the waveform at a shift of {phase_s[q] * 1e12:.1f} ps")
        volts = np.interp(at, time, pad)
        above = volts[:, None] > thresholds[q][None, :]
        rows += [(float(t), tuple(int(b) for b in bits)) for t, bits in zip(found, above)]
    rows.sort()
    bits = [row[1] for row in rows]
    if not bits:
        raise MarginError("no slicer edges")
    return decisions.symbols_from_slicers([b[0] for b in bits], [b[1] for b in bits], [b[2] for b in bits])


# ------------------------------------------------------------------------------
# Scans
# ------------------------------------------------------------------------------

class Scan:
    """A software slicer on one lane run's far pad, at the trained instants
    and thresholds, compared with the symbols sent.

    The latency is the one found at the trained point, and every shifted
    point keeps it, so that a shift of whole symbols shows as errors.
    Edges are kept when every shift up to reach_s samples inside the
    waveform."""

    def __init__(self, time, pad, clocks, thresholds, sent, vdd, reach_s, offsets=None):
        self.time = np.asarray(time, dtype=float)
        self.pad = np.asarray(pad, dtype=float)
        self.thresholds = check_thresholds(thresholds)
        self.sent = list(sent)
        edges = clock_edges(self.time, clocks, vdd)
        self.edges = [e[(e - reach_s >= self.time[0]) & (e + reach_s <= self.time[-1])] for e in edges]
        received, bubbles = slice_pad(self.time, self.pad, self.edges, self.thresholds)
        if offsets is None:
            offsets = self.expected_offsets()
        found = decisions.compare(received, self.sent, lanedeck.COUNTED_SYMBOLS, offsets,
                                  first=lanedeck.LEAD_SYMBOLS)
        self.offset = found["offset"]
        self.trained = dict(found, bubbles=bubbles)

    def expected_offsets(self):
        """Latencies near the far pad's own timing, as the lane bench searches."""
        ui = lanedeck.UI_PS * 1e-12
        counted = self.sent[lanedeck.LEAD_SYMBOLS:lanedeck.LEAD_SYMBOLS + lanedeck.COUNTED_SYMBOLS]
        t_first, t_last = lanedeck.eye_window()
        t0 = eye.align(self.time, self.pad, counted, ui, t_first, t_last)
        first_edge = min(float(e[0]) for e in self.edges)
        expected = round((t0 - first_edge) / ui) - lanedeck.LEAD_SYMBOLS
        return range(expected - 8, expected + 9)

    def point(self, phase_s=0.0, shifts_v=(0.0, 0.0, 0.0)):
        received, bubbles = slice_pad(self.time, self.pad, self.edges, self.thresholds, phase_s, shifts_v)
        found = decisions.compare(received, self.sent, lanedeck.COUNTED_SYMBOLS, [self.offset],
                                  first=lanedeck.LEAD_SYMBOLS)
        return dict(found, bubbles=bubbles)

    def phase_scan(self, shifts_s, phase_index=None):
        """Symbol errors with one phase's instants moved, or all four's
        with phase_index None."""
        counts = []
        for shift in shifts_s:
            moved = [shift if phase_index in (None, q) else 0.0 for q in range(PHASES)]
            counts.append(self.point(phase_s=moved)["symbol_errors"])
        return counts

    def threshold_scan(self, shifts_v, eye_index=None, phase_index=None):
        """Symbol errors with the thresholds of one eye moved, or of all
        three with eye_index None, on one phase or on all four with
        phase_index None."""
        counts = []
        for shift in shifts_v:
            moved = [[shift if eye_index in (None, e) and phase_index in (None, q) else 0.0
                      for e in range(EYES)] for q in range(PHASES)]
            counts.append(self.point(shifts_v=moved)["symbol_errors"])
        return counts


def zero_span(shifts, counts):
    """Contiguous span of shifts around zero with no error, as (first,
    last), or None when the trained point itself errs."""
    try:
        return bathtub.open_span(shifts, counts, 0)
    except bathtub.BathtubError as error:
        raise MarginError(str(error)) from error
