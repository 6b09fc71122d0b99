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


def from_set(model_set, group):
    pulses = model_set["pulses"]
    return Pulse(pulses[group], pulses["t0_ps"], pulses["dt_ps"])


class Step:
    """A step response from 0 to 1 sampled every dt_ps from t0_ps: 0 before
    it, 1 after it."""

    def __init__(self, values, t0_ps, dt_ps):
        self.values = np.asarray(values, dtype=float)
        if self.values.ndim != 1 or len(self.values) < 2 or not np.all(np.isfinite(self.values)):
            raise PulseError("a step needs at least two finite samples")
        if dt_ps <= 0:
            raise PulseError("step sample step must be positive")
        self.t0 = float(t0_ps)
        self.dt = float(dt_ps)
        self.t_end = self.t0 + self.dt * (len(self.values) - 1)

    def at(self, t_ps):
        index = (np.asarray(t_ps, dtype=float) - self.t0) / self.dt
        return np.interp(index, np.arange(len(self.values)), self.values, left=0.0, right=1.0)

    def span(self, tau_ps, ui_ps):
        """k of the newest and oldest symbols whose step is still moving."""
        k_first = int(np.floor((self.t0 - tau_ps) / ui_ps))
        k_last = int(np.ceil((self.t_end - tau_ps) / ui_ps))
        return k_first, k_last

    def pulse(self):
        """The one-UI pulse of this step on its own grid, for display."""
        per_ui = int(round(62.5 / self.dt))
        earlier = np.concatenate([np.zeros(per_ui), self.values[:-per_ui]])
        return self.values - earlier


def steps_from_set(model_set, group):
    pulses = model_set["pulses"]
    return (Step(pulses[f"{group}_rise"], pulses["t0_ps"], pulses["dt_ps"]),
            Step(pulses[f"{group}_fall"], pulses["t0_ps"], pulses["dt_ps"]))


def edge_sum(amplitude, index, tau_ps, ui_ps, rise, fall):
    """Sample at tau after the launch of symbol index of a signal whose level
    amplitude(j) moves on each symbol with the rising or the falling step.

    Symbols older than both steps' spans count as settled."""
    k_first = min(rise.span(tau_ps, ui_ps)[0], fall.span(tau_ps, ui_ps)[0])
    k_last = max(rise.span(tau_ps, ui_ps)[1], fall.span(tau_ps, ui_ps)[1])
    total = amplitude(index - k_last - 1)
    for k in range(k_last, k_first - 1, -1):
        j = index - k
        change = amplitude(j) - amplitude(j - 1)
        if change == 0.0:
            continue
        step = rise if change > 0 else fall
        total += change * float(step.at(tau_ps + k * ui_ps))
    return total
