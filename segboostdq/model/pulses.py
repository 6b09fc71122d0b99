# ------------------------------------------------------------------------------
# pulses.py  sampled pulse responses and their cursors
# ------------------------------------------------------------------------------

import numpy as np


class PulseError(Exception):
    pass


class Pulse:
    """A pulse response sampled every dt_ps from t0_ps, zero outside."""

    def __init__(self, values, t0_ps, dt_ps):
        self.values = np.asarray(values, dtype=float)
        if self.values.ndim != 1 or len(self.values) < 2 or not np.all(np.isfinite(self.values)):
            raise PulseError("a pulse needs at least two finite samples")
        if dt_ps <= 0:
            raise PulseError("pulse sample step must be positive")
        self.t0 = float(t0_ps)
        self.dt = float(dt_ps)
        self.t_end = self.t0 + self.dt * (len(self.values) - 1)

    def at(self, t_ps):
        t_ps = np.asarray(t_ps, dtype=float)
        index = (t_ps - self.t0) / self.dt
        result = np.interp(index, np.arange(len(self.values)), self.values, left=0.0, right=0.0)
        return result

    def cursors(self, tau_ps, ui_ps):
        """Samples at tau + k UI for every k that meets the pulse, as (k_first, values).

        values[i] is the weight of the symbol sent (k_first + i) UI before
        the sampled one."""
        k_first = int(np.floor((self.t0 - tau_ps) / ui_ps))
        k_last = int(np.ceil((self.t_end - tau_ps) / ui_ps))
        ks = np.arange(k_first, k_last + 1)
        return k_first, self.at(tau_ps + ks * ui_ps)

    def peak_time(self):
        return self.t0 + self.dt * int(np.argmax(np.abs(self.values)))

    def dc_sum(self, ui_ps, tau_ps=None):
        """Sum of the UI-spaced samples: 1 for a pulse normalized to its step."""
        tau = self.peak_time() if tau_ps is None else tau_ps
        return float(np.sum(self.cursors(tau, ui_ps)[1]))


def from_set(model_set, group):
    pulses = model_set["pulses"]
    return Pulse(pulses[group], pulses["t0_ps"], pulses["dt_ps"])


def pulse_from_step(time_ps, step, ui_ps, dt_ps, t_first_ps, t_last_ps):
    """Pulse of one UI from a step response: s(t) - s(t - UI), resampled."""
    time_ps = np.asarray(time_ps, dtype=float)
    step = np.asarray(step, dtype=float)
    if len(time_ps) != len(step) or len(time_ps) < 2:
        raise PulseError("step response needs matching time and value arrays")
    if np.any(np.diff(time_ps) <= 0):
        raise PulseError("step response time must rise")
    grid = np.arange(t_first_ps, t_last_ps + dt_ps / 2, dt_ps)
    if grid[0] - ui_ps < time_ps[0] or grid[-1] > time_ps[-1]:
        raise PulseError("step response does not cover the pulse window")
    now = np.interp(grid, time_ps, step)
    before = np.interp(grid - ui_ps, time_ps, step)
    return grid, now - before
