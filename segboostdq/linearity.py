# ------------------------------------------------------------------------------
# linearity.py  transmit edge timing and level linearity
# ------------------------------------------------------------------------------

import numpy as np

LEVELS = 4


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def _waveform(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise ValueError("time and volts must be 1-D arrays of equal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(volts)):
        raise ValueError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    return time, volts


def _symbols(symbols):
    symbols = np.asarray(symbols, dtype=int)
    if symbols.ndim != 1 or symbols.size < 2:
        raise ValueError("symbols must be a 1-D sequence")
    if np.any((symbols < 0) | (symbols >= LEVELS)):
        raise ValueError("symbols must be level indices 0 to 3")
    return symbols


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def edges(time, volts, symbols, t0, ui):
    """50 % crossing of every symbol transition, relative to its UI boundary.

    Symbol n occupies t0 + n ui to t0 + (n + 1) ui at the pad. The threshold of
    an edge is the midpoint of the pad at the centres of the two UIs it joins,
    so the figure does not depend on a level model. Returns a list of
    (index, previous symbol, symbol, crossing time - boundary).
    """
    time, volts = _waveform(time, volts)
    symbols = _symbols(symbols)
    if ui <= 0:
        raise ValueError("ui must be positive")
    if t0 - ui < time[0] or t0 + (len(symbols) + 1) * ui > time[-1]:
        raise ValueError("the symbols do not fit inside the waveform")
    found = []
    for n in range(1, len(symbols)):
        before, after = symbols[n - 1], symbols[n]
        if before == after:
            continue
        boundary = t0 + n * ui
        start = np.interp(boundary - ui / 2, time, volts)
        end = np.interp(boundary + ui / 2, time, volts)
        middle = (start + end) / 2
        window = (time >= boundary - ui / 2) & (time <= boundary + ui / 2)
        t = time[window]
        v = volts[window] - middle
        rising = after > before
        crossing = None
        for index in range(len(t) - 1):
            if (rising and v[index] < 0 <= v[index + 1]) or (not rising and v[index] > 0 >= v[index + 1]):
                share = v[index] / (v[index] - v[index + 1])
                crossing = t[index] + share * (t[index + 1] - t[index])
                break
        if crossing is None:
            raise ValueError(f"edge {n} ({before} to {after}) does not cross its midpoint within its UI")
        found.append((n, int(before), int(after), crossing - boundary))
    if not found:
        raise ValueError("no transitions in the symbols")
    return found


def edge_spread(found):
    """Largest minus smallest mean crossing over the transition classes.

    Returns the spread, the class means relative to their overall mean, and
    the number of edges.
    """
    classes = {}
    for _, before, after, offset in found:
        classes.setdefault((before, after), []).append(offset)
    if not classes:
        raise ValueError("no edges")
    means = {key: float(np.mean(values)) for key, values in classes.items()}
    centre = float(np.mean(list(means.values())))
    relative = {key: value - centre for key, value in means.items()}
    return max(relative.values()) - min(relative.values()), relative, len(found)


def slot_skew(found, slots=4):
    """Largest minus smallest mean crossing over the 4:1 slots (index mod 4)."""
    groups = {}
    for index, _, _, offset in found:
        groups.setdefault(index % slots, []).append(offset)
    if len(groups) < slots:
        raise ValueError(f"edges fall in only {len(groups)} of {slots} slots")
    means = {slot: float(np.mean(values)) for slot, values in sorted(groups.items())}
    return max(means.values()) - min(means.values()), means, len(found)


def without_slot_skew(found, slots=4):
    """The edges with the mean of their slot taken out, so that the class
    spread shows the level-dependent timing alone."""
    _, means, _ = slot_skew(found, slots)
    return [(index, before, after, offset - means[index % slots])
            for index, before, after, offset in found]


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def level_error(samples, symbols, taps=4):
    """Settled-level error left by a linear fit on the present and past symbols.

    samples[n] is the pad at the centre of symbol n. The fit is a constant plus
    one weight for each of the present and the taps past symbols. Residuals are
    averaged over each pair (symbol, previous symbol), and the largest mean is
    returned with the pair means and the number of symbols fitted.
    """
    samples = np.asarray(samples, dtype=float)
    symbols = _symbols(symbols)
    if samples.shape != symbols.shape:
        raise ValueError("one sample per symbol is needed")
    if not np.all(np.isfinite(samples)):
        raise ValueError("a sample is not a number")
    if taps < 1 or len(symbols) <= 4 * (taps + 2):
        raise ValueError("too few symbols for the fit")
    rows = np.arange(taps, len(symbols))
    design = np.column_stack([np.ones(len(rows))] + [symbols[rows - k] for k in range(taps + 1)])
    weights, *_ = np.linalg.lstsq(design, samples[rows], rcond=None)
    residual = samples[rows] - design @ weights
    pairs = {}
    for row, error in zip(rows, residual):
        pairs.setdefault((int(symbols[row]), int(symbols[row - 1])), []).append(error)
    means = {key: float(np.mean(values)) for key, values in pairs.items()}
    worst = max(abs(value) for value in means.values())
    return worst, means, len(rows), weights
