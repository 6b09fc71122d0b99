# ------------------------------------------------------------------------------
# bathtub.py  error-rate estimate against sampling phase and reference
# ------------------------------------------------------------------------------

import math

import numpy as np
from scipy.special import erfc

from . import lanemodel, levels

EYES = 3


class BathtubError(Exception):
    pass


# ------------------------------------------------------------------------------
# Gaussian estimate
# ------------------------------------------------------------------------------

def set_noise(model_set):
    """sigma_v in mV and sigma_t in ps of the set's noise runs. A set whose
    figures are the assumed ones, or that has none, gives no error rate."""
    noise = model_set.get("noise")
    if not isinstance(noise, dict):
        raise BathtubError("the model set holds no noise entry")
    if noise.get("assumed"):
        raise BathtubError("the model set's noise and jitter are assumed, not from its noise runs")
    figures = []
    for key in ("rms_mv", "jitter_rms_ps"):
        value = noise.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BathtubError(f"the model set's noise entry lacks a finite {key}")
        if value < 0:
            raise BathtubError(f"{key} is negative ({value})")
        figures.append(float(value))
    if figures[0] == 0 and figures[1] == 0:
        raise BathtubError("noise and jitter are both zero, so no error rate follows")
    return figures[0], figures[1]


def crossing_chances(volts, symbols, thresholds, slopes, noise_mv, jitter_ps):
    """Chance that each sample falls on the wrong side of each threshold next
    to its level, indexed [sample, eye].

    volts and slopes (V/s) are one value a sample, thresholds either three
    values or three a sample. The noise is the rms of sigma_v and of sigma_t
    times the sample's slope. Thresholds not next to the sample's level
    count zero."""
    volts = np.asarray(volts, dtype=float)
    symbols = np.asarray(symbols)
    slopes = np.asarray(slopes, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if volts.ndim != 1 or volts.size == 0:
        raise BathtubError("no samples")
    if symbols.shape != volts.shape or slopes.shape != volts.shape:
        raise BathtubError(f"{volts.size} samples need as many symbols and slopes, "
                           f"got {symbols.size} and {slopes.size}")
    if not np.issubdtype(symbols.dtype, np.integer) or np.any((symbols < 0) | (symbols > EYES)):
        raise BathtubError("symbols must be levels 0 to 3")
    if thresholds.shape == (EYES,):
        thresholds = np.broadcast_to(thresholds, (volts.size, EYES))
    if thresholds.shape != (volts.size, EYES):
        raise BathtubError(f"thresholds must be 3 values or 3 a sample, not {thresholds.shape}")
    for name, array in (("volts", volts), ("slopes", slopes), ("thresholds", thresholds)):
        if not np.all(np.isfinite(array)):
            raise BathtubError(f"{name} hold a NaN or an infinite value")
    for name, value in (("noise_mv", noise_mv), ("jitter_ps", jitter_ps)):
        if value is None or not math.isfinite(value) or value < 0:
            raise BathtubError(f"{name} must be a finite figure of zero or more, not {value!r}")
    sigma = np.hypot(noise_mv * 1e-3, np.abs(slopes) * jitter_ps * 1e-12)
    if np.any(sigma <= 0):
        raise BathtubError("noise and jitter are both zero, so no error rate follows")

    eyes = np.arange(EYES)[None, :]
    level = symbols[:, None]
    above = level > eyes
    distance = np.where(above, volts[:, None] - thresholds, thresholds - volts[:, None])
    nearby = (eyes == level - 1) | (eyes == level)
    chances = 0.5 * erfc(distance / (sigma[:, None] * math.sqrt(2)))
    return np.where(nearby, chances, 0.0)


def bit_error_rate(chances):
    """Bit-error rate of the chances of crossing_chances: Gray mapping makes
    each crossing one bit error of the symbol's two."""
    chances = np.asarray(chances, dtype=float)
    if chances.ndim != 2 or chances.shape[0] == 0:
        raise BathtubError("no samples to count")
    return float(chances.sum() / (2 * chances.shape[0]))


def eye_error_rates(chances):
    """Each eye's share of the bit-error rate."""
    chances = np.asarray(chances, dtype=float)
    if chances.ndim != 2 or chances.shape[0] == 0:
        raise BathtubError("no samples to count")
    return chances.sum(axis=0) / (2 * chances.shape[0])


# ------------------------------------------------------------------------------
# Lane pattern on the model
# ------------------------------------------------------------------------------

class LanePattern:
    """The far pad of the lane's pattern with neighbours on the model, the
    trained sampling instants and the slicers' thresholds.

    Symbol n is sampled by phase n % 4 at that phase's instant after its
    launch, as the Plant samples its slots. A slicer decides one when the pad
    exceeds its DAC voltage less its seeded offset, so the threshold is the
    reference the training set less the offset it trained against."""

    def __init__(self, model_set, codes, temp_c=None):
        self.plant = lanemodel.settled_plant(model_set, codes, temp_c)
        self.ui_ps = self.plant.ui_ps
        symbols = lanemodel.lane_symbols()
        time, volts = lanemodel.far_waveform(self.plant, symbols, lanemodel.lane_aggressors(symbols))
        self.time_ps = time * 1e12
        self.volts = volts
        self.slopes = np.gradient(volts, time)
        first = lanemodel.LANE_LEAD
        self.indices = np.arange(first, first + 127)
        self.symbols = np.asarray(symbols)[self.indices]
        self.taus_ps = np.array([self.plant.sample_time_ps(q) for q in range(4)])
        references = np.array([levels.dac_volts(model_set, code) for code in self.plant.ports["vref"]])
        offsets = np.asarray(self.plant.slicer_offset_mv) / 1e3
        self.slicer_thresholds = (references - offsets).reshape(4, EYES)

    def sample_times_ps(self, phase_ps=0.0):
        return self.indices * self.ui_ps + self.taus_ps[self.indices % 4] + phase_ps

    def chances(self, noise_mv, jitter_ps, phase_ps=0.0, reference_mv=0.0):
        """crossing_chances of the counted symbols with every phase moved by
        phase_ps and every threshold by reference_mv."""
        times = self.sample_times_ps(phase_ps)
        if times.min() < self.time_ps[0] or times.max() > self.time_ps[-1]:
            raise BathtubError(f"a phase offset of {phase_ps:.1f} ps samples outside the pattern")
        volts = np.interp(times, self.time_ps, self.volts)
        slopes = np.interp(times, self.time_ps, self.slopes)
        thresholds = self.slicer_thresholds[self.indices % 4] + reference_mv * 1e-3
        return crossing_chances(volts, self.symbols, thresholds, slopes, noise_mv, jitter_ps)


def phase_bathtub(pattern, noise_mv, jitter_ps, offsets_ps):
    """Each eye's error rate at each phase offset, indexed [offset, eye]."""
    return np.array([eye_error_rates(pattern.chances(noise_mv, jitter_ps, phase_ps=p)) for p in offsets_ps])


def reference_bathtub(pattern, noise_mv, jitter_ps, offsets_mv):
    """Each eye's error rate at each reference offset, indexed [offset, eye]."""
    return np.array([eye_error_rates(pattern.chances(noise_mv, jitter_ps, reference_mv=v)) for v in offsets_mv])


def open_span(offsets, rates, limit):
    """Contiguous span of offsets around zero whose rate stays at or below
    limit, as (first, last), or None when the rate at zero exceeds it."""
    offsets = np.asarray(offsets, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if offsets.shape != rates.shape or offsets.size == 0:
        raise BathtubError("offsets and rates differ in length")
    if np.any(np.diff(offsets) <= 0):
        raise BathtubError("offsets must rise")
    centre = int(np.argmin(np.abs(offsets)))
    if abs(offsets[centre]) > 1e-9:
        raise BathtubError("the offsets do not hold zero")
    if rates[centre] > limit:
        return None
    first = last = centre
    while first > 0 and rates[first - 1] <= limit:
        first -= 1
    while last < offsets.size - 1 and rates[last + 1] <= limit:
        last += 1
    return float(offsets[first]), float(offsets[last])
