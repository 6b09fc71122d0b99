# ------------------------------------------------------------------------------
# energy.py  supply energy per bit over a window
# ------------------------------------------------------------------------------

import numpy as np


def _rows(values, length):
    """One row per supply. A list or tuple holds one entry per supply, and a
    scalar entry is held over the whole time axis.
    """
    if not isinstance(values, (list, tuple)):
        array = np.asarray(values, dtype=float)
        values = list(array) if array.ndim == 2 else [array]
    try:
        return np.array([np.broadcast_to(np.asarray(row, dtype=float), (length,))
                         for row in values])
    except ValueError:
        raise ValueError(f"every supply waveform must have {length} samples") from None


def energy_per_bit_pj(time, currents, volts, t_start, t_stop, bits):
    """Energy drawn from the supplies over [t_start, t_stop] in pJ per bit.

    currents and volts are one array each, or a list with one entry per
    supply (a voltage may be a constant). A current is positive when it
    flows out of the supply into the IP. Note that ngspice gives i(V) the
    opposite sign.
    """
    if bits <= 0:
        raise ValueError(f"bit count {bits} must be positive")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must be an increasing 1-D array")
    if not t_stop > t_start:
        raise ValueError(f"empty window {t_start:g} s to {t_stop:g} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window {t_start:g} s to {t_stop:g} s is outside "
                         f"the waveform ({time[0]:g} s to {time[-1]:g} s)")

    current = _rows(currents, time.size)
    voltage = _rows(volts, time.size)
    if current.shape != voltage.shape:
        raise ValueError(f"{current.shape[0]} currents against "
                         f"{voltage.shape[0]} voltages")
    power = (current * voltage).sum(axis=0)

    # Trapezoid over the window, ends interpolated
    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    watts = np.interp(points, time, power)
    joules = float(np.sum(0.5 * (watts[1:] + watts[:-1]) * np.diff(points)))

    # A negative total raises. The IP always draws net energy from its
    # supplies, so a negative sum means that i(V) kept the ngspice sign.
    if joules < 0:
        raise ValueError(f"negative supply energy {joules:g} J, check the current sign")
    return joules / bits * 1e12
