# ------------------------------------------------------------------------------
# eye.py  PAM4 eye height and width at the far pad
# ------------------------------------------------------------------------------

import numpy as np

LEVELS = 4
EYES   = LEVELS - 1


def smallest(values):
    """The smallest value and the index of its first occurrence."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    index = min(range(len(values)), key=lambda i: (values[i], i))
    return values[index], index


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def _check_inputs(time, volts, symbols, ui, steps):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    symbols = np.asarray(symbols, dtype=int)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise ValueError("time and volts must be 1-D arrays of equal length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if symbols.ndim != 1 or np.any((symbols < 0) | (symbols >= LEVELS)):
        raise ValueError("symbols must be level indices 0 to 3")
    for level in range(LEVELS):
        if not np.any(symbols == level):
            raise ValueError(f"level {level} is never sent, so its eyes are undefined")
    if ui <= 0 or steps < 1:
        raise ValueError("ui and steps must be positive")
    return time, volts, symbols


def _sample(time, volts, times):
    if times.min() < time[0] or times.max() > time[-1]:
        raise ValueError(
            f"samples from {times.min():.4g} s to {times.max():.4g} s fall outside "
            f"the waveform ({time[0]:.4g} s to {time[-1]:.4g} s)")
    return np.interp(times, time, volts)


# ------------------------------------------------------------------------------
# Eye of one sample matrix
# ------------------------------------------------------------------------------

def _bounds(samples, symbols):
    """Lowest upper and highest lower sample of each eye at each phase.

    samples is indexed [phase, symbol]. Both results are indexed [eye, phase].
    """
    upper = np.empty((EYES, samples.shape[0]))
    lower = np.empty((EYES, samples.shape[0]))
    for eye in range(EYES):
        upper[eye] = samples[:, symbols > eye].min(axis=1)
        lower[eye] = samples[:, symbols <= eye].max(axis=1)
    return upper, lower


def _eye(samples, symbols, ui):
    steps = samples.shape[0]
    upper, lower = _bounds(samples, symbols)
    heights = upper - lower

    result = {"heights": [], "widths": [], "phases": [], "thresholds": []}
    for eye in range(EYES):
        best = int(np.argmax(heights[eye]))
        threshold = 0.5 * (upper[eye, best] + lower[eye, best])
        open_phases = (upper[eye] > threshold) & (lower[eye] < threshold)

        # Contiguous open span around the best phase, no wrap
        width = 0
        if open_phases[best]:
            first = best
            while first > 0 and open_phases[first - 1]:
                first -= 1
            last = best
            while last < steps - 1 and open_phases[last + 1]:
                last += 1
            width = last - first + 1

        result["heights"].append(float(heights[eye, best]))
        result["widths"].append(width / steps)
        result["phases"].append(best * ui / steps)
        result["thresholds"].append(float(threshold))

    result["min_height"], result["min_height_eye"] = smallest(result["heights"])
    result["min_width"], result["min_width_eye"] = smallest(result["widths"])
    return result


# ------------------------------------------------------------------------------
# Public measures
# ------------------------------------------------------------------------------

def pam4_eye(time, volts, symbols, t0, ui, steps=64):
    """Eyes of the symbols sent, symbol n occupying [t0 + n ui, t0 + (n+1) ui).

    Heights and thresholds are in volts, widths in UI, and each best phase
    in seconds after the start of its symbol. A closed eye keeps its negative
    height and has zero width.
    """
    time, volts, symbols = _check_inputs(time, volts, symbols, ui, steps)

    grid = np.arange(steps)[:, None] + steps * np.arange(symbols.size)[None, :]
    samples = _sample(time, volts, t0 + grid * (ui / steps))
    return _eye(samples, symbols, ui)


def align(time, volts, symbols, ui, t_first, t_last, steps=64):
    """The t0 on a grid of steps per UI in [t_first, t_last] that gives the
    highest smallest eye. The caller judges whether that eye is open.
    """
    time, volts, symbols = _check_inputs(time, volts, symbols, ui, steps)
    if t_last < t_first:
        raise ValueError("t_last is before t_first")
    candidates = int(np.floor((t_last - t_first) / (ui / steps) * (1 + 1e-12))) + 1

    # Every candidate draws from one common grid of samples, so that two
    # candidates which see the same phases give exactly the same heights.
    count = candidates - 1 + steps * symbols.size
    samples = _sample(time, volts, t_first + np.arange(count) * (ui / steps))
    window = np.arange(steps)[:, None] + steps * np.arange(symbols.size)[None, :]

    # Smallest eye at each t0
    scores = np.empty(candidates)
    for candidate in range(candidates):
        upper, lower = _bounds(samples[candidate + window], symbols)
        scores[candidate] = (upper - lower).max(axis=1).min()

    # A shift inside the UI leaves the heights unchanged as long as the best
    # phases stay in the window. Take the middle of the first tied run to keep
    # the eye clear of the window edge, where its width would be cut.
    tied = np.flatnonzero(scores == scores.max())
    end = 0
    while end + 1 < tied.size and tied[end + 1] == tied[end] + 1:
        end += 1
    return t_first + int(tied[end // 2]) * (ui / steps)
