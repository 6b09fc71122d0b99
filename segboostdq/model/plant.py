# ------------------------------------------------------------------------------
# plant.py  one lane as the controller sees it
# ------------------------------------------------------------------------------

import math

import numpy as np

from .. import prbs
from . import levels, modelset, pulses
from .modelset import at_temp

WORD_SYMBOLS = 16
LATENCY_WORDS = 1
REST_SYMBOL = 3

RESET_PORTS = {
    "count_pu": 0, "count_pd": 0, "post_count": 0, "tapen": 0,
    "cm_b": [0, 0, 0], "cm_pb": [0, 0, 0], "cm_en": 0,
    "vref": [128] * 12, "phase": [64] * 4,
    "cal_dac": 128, "cal_sel": 0, "cal_swap": 0,
}


class Settling:
    """DAC outputs that each move from where they stand toward their code's
    voltage with one time constant."""

    def __init__(self, volts, tau_ns):
        if tau_ns < 0:
            raise ValueError(f"a settling time constant of {tau_ns} ns")
        self.tau_ns = float(tau_ns)
        self.target = np.array(volts, dtype=float)
        self.start = self.target.copy()
        self.since_ns = np.zeros(len(self.target))

    def at(self, now_ns):
        """Outputs at now_ns, one row a time when now_ns is a list. A time
        before an output's last change gives its value at that change."""
        now = np.asarray(now_ns, dtype=float)
        age = np.maximum(now[..., None] - self.since_ns, 0.0)
        if self.tau_ns == 0:
            return np.broadcast_to(self.target, age.shape).copy()
        return self.target + (self.start - self.target) * np.exp(-age / self.tau_ns)

    def move(self, volts, now_ns):
        volts = np.asarray(volts, dtype=float)
        changed = volts != self.target
        if not np.any(changed):
            return
        standing = self.at(now_ns)
        self.start[changed] = standing[changed]
        self.since_ns[changed] = now_ns
        self.target[changed] = volts[changed]

    def moving(self, now_ns, tolerance_v):
        return bool(np.max(np.abs(self.at(now_ns) - self.target)) > tolerance_v)


def _check_int(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} = {value!r} is not an integer")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low}..{high}")
    return int(value)


def _check_list(name, values, length, low, high):
    if not isinstance(values, (list, tuple)) or len(values) != length:
        raise ValueError(f"{name} needs {length} values, got {values!r}")
    return [_check_int(f"{name}[{index}]", value, low, high) for index, value in enumerate(values)]


class Plant:
    """What one lane looks like to the controller, from a model set.

    Decisions come back one word late: rx_therm() on word w returns the
    decisions of word w - 1, whose samples may reach into word w. Time moves
    one word (16 UI) per rx_therm() or skip_word() call, or by advance_ns().
    The cal reference and the twelve slicer references settle toward each
    new code with the DAC's time constant from its step run. Noise, jitter
    and the cal comparator's noise are seeded, so a run repeats exactly.
    """

    def __init__(self, model_set: dict, seed: int = 1):
        modelset.check(model_set)
        self.model_set = model_set
        self.seed = seed
        self._rng = np.random.default_rng(seed)
        # The cal comparator draws from a stream of its own, so that how
        # often it is clocked leaves the traffic's noise and jitter alone.
        self._cal_rng = np.random.default_rng([seed, 1])
        self.temperature_c = float(model_set["corner"]["temp_c"])
        self.rzq_open = False
        self.cal_offset_mv = 0.0
        self.receive = "receive" in modelset.parts(model_set)
        self.slicer_offset_mv = ([float(v) for v in model_set["slicer"]["seed_offsets_mv"]]
                                 if self.receive else [0.0] * 12)
        noise = model_set["noise"]
        self.noise_mv = float(noise.get("plant_rms_mv", noise["rms_mv"]))
        self.jitter_ps = float(noise.get("plant_jitter_rms_ps", noise["jitter_rms_ps"]))
        self.cal_noise_mv = float(model_set["noise"]["cal_rms_mv"])
        self.ui_ps = float(model_set["ui_ps"])
        self.elapsed_ns = 0.0

        if self.receive:
            self._sst_rise, self._sst_fall = pulses.steps_from_set(model_set, "sst")
            self._cm_rise, self._cm_fall = pulses.steps_from_set(model_set, "cm")
            self._fext = pulses.from_set(model_set, "fext")
            self._aggressor_period = prbs.symbols_from_bits(prbs.prbs7(254))
            self._aggressor_shifts = [int(s) for s in model_set["aggressors"]["shifts"]]
            self._aggressor_swing = float(model_set["aggressors"]["swing_v"])
            self._aggressor_table = -self._aggressor_swing * (3 - np.asarray(self._aggressor_period)) / 3
        self._settle_tau_ns = float(model_set["bias"]["settle_ns"]) / math.log(100.0)
        dac_tau_ns = float(model_set["dac"]["settle_tau_ns"])

        self.ports = {key: (list(value) if isinstance(value, list) else value)
                      for key, value in RESET_PORTS.items()}
        self._cal_reference = Settling([self._dac_volts(self.ports["cal_dac"])], dac_tau_ns)
        self._slicer_references = Settling([self._dac_volts(code) for code in self.ports["vref"]],
                                           dac_tau_ns)
        self.held = None
        self._history = [REST_SYMBOL] * (2 * WORD_SYMBOLS)
        self._first_index = -2 * WORD_SYMBOLS
        self._words = 0
        self._cm_on_since_ns = None
        self._tables = {}
        self._weight_cache = {}
        self._tau_cache = {}
        self._laws_cache = {}
        self._level_cache = {}
        self._reference_cache = {}
        self._plan_cache = {}
        self._driver_ports = None
        self._driver_key = None

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------

    def apply(self, ports: dict) -> None:
        new = dict(self.ports)
        for name, value in ports.items():
            if name in ("count_pu", "count_pd"):
                new[name] = _check_int(name, value, 0, 63)
            elif name == "post_count":
                new[name] = _check_int(name, value, 0, 15)
            elif name in ("tapen", "cm_en", "cal_swap"):
                new[name] = _check_int(name, value, 0, 1)
            elif name == "cm_b":
                new[name] = _check_list(name, value, 3, -63, 63)
            elif name == "cm_pb":
                new[name] = _check_list(name, value, 3, -63, 63)
            elif name == "vref":
                new[name] = _check_list(name, value, 12, 0, 255)
            elif name == "phase":
                new[name] = _check_list(name, value, 4, 0, 127)
            elif name == "cal_dac":
                new[name] = _check_int(name, value, 0, 255)
            elif name == "cal_sel":
                new[name] = _check_int(name, value, 0, 2)
            else:
                raise ValueError(f"unknown port {name!r}")
        if new["cal_dac"] != self.ports["cal_dac"]:
            self._cal_reference.move([self._dac_volts(new["cal_dac"])], self.elapsed_ns)
        if new["vref"] != self.ports["vref"]:
            self._slicer_references.move(self._references(new["vref"]), self.elapsed_ns)
        if new["cm_en"] and not self.ports["cm_en"]:
            self._cm_on_since_ns = self.elapsed_ns
        if not new["cm_en"]:
            self._cm_on_since_ns = None
        self.ports = new

    def hold(self, symbol) -> None:
        if symbol is not None:
            symbol = _check_int("symbol", symbol, 0, 3)
        self.held = symbol

    def advance_ns(self, ns):
        if ns < 0:
            raise ValueError("time runs forward only")
        self.elapsed_ns += float(ns)

    # --------------------------------------------------------------------------
    # Settled levels
    # --------------------------------------------------------------------------

    def _driver(self):
        p = self.ports
        return levels.Driver(p["count_pu"], p["count_pd"], p["post_count"], p["tapen"],
                             p["cm_b"], p["cm_pb"], p["cm_en"])

    def bias_factor(self):
        """Share of the current stage's final current, from cm_bias's settling."""
        if self._cm_on_since_ns is None:
            return 0.0
        return 1.0 - math.exp(-(self.elapsed_ns - self._cm_on_since_ns) / self._settle_tau_ns)

    def _laws(self):
        key = self.temperature_c
        if key not in self._laws_cache:
            if len(self._laws_cache) > 256:
                self._laws_cache.clear()
            self._laws_cache[key] = levels.Laws(self.model_set, self.temperature_c)
        return self._laws_cache[key]

    def _tx_level(self, driver, symbol, post_symbol):
        """Settled TX pad volts, kept for each setting: the cal loops ask
        for the same level on many words."""
        factor = self.bias_factor()
        p = self.ports
        key = (p["count_pu"], p["count_pd"], p["post_count"], p["tapen"], tuple(p["cm_b"]),
               tuple(p["cm_pb"]), p["cm_en"], symbol, post_symbol, self.temperature_c, factor)
        if key not in self._level_cache:
            if len(self._level_cache) > 4096:
                self._level_cache.clear()
            self._level_cache[key] = levels.tx_level(self._laws(), driver, symbol, post_symbol,
                                                     factor=factor)
        return self._level_cache[key]

    def level_mv(self, symbol) -> float:
        symbol = _check_int("symbol", symbol, 0, 3)
        driver = self._driver()
        post_symbol = levels.held_post_symbol(driver, symbol)
        return 1e3 * self._tx_level(driver, symbol, post_symbol)

    def far_level_mv(self, symbol) -> float:
        symbol = _check_int("symbol", symbol, 0, 3)
        driver = self._driver()
        laws = self._laws()
        tx = self._tx_level(driver, symbol, levels.held_post_symbol(driver, symbol))
        return 1e3 * levels.far_level(laws, driver, tx)

    # --------------------------------------------------------------------------
    # Cal path
    # --------------------------------------------------------------------------

    def cal_node_volts(self):
        p = self.ports
        laws = self._laws()
        if p["cal_sel"] == 0:
            if self.held is not None:
                return self.level_mv(self.held) / 1e3
            # The comparator is slow against traffic and sees the mean level.
            return float(np.mean([self.level_mv(s) for s in range(4)])) / 1e3
        return levels.zq_node(self.model_set, laws, p["count_pu"], p["count_pd"], p["cal_sel"],
                              self.rzq_open)

    def cal_decision(self) -> int:
        node = self.cal_node_volts()
        reference = float(self._cal_reference.at(self.elapsed_ns)[0])
        noise = self._cal_rng.normal(0.0, self.cal_noise_mv) if self.cal_noise_mv > 0 else 0.0
        offset = (self.cal_offset_mv + noise) / 1e3
        if self.ports["cal_swap"]:
            raw = reference - node + offset > 0
            return 0 if raw else 1
        return 1 if node - reference + offset > 0 else 0

    def cal_settling(self, tolerance_mv=1e-3) -> bool:
        """The cal reference is still further than tolerance_mv from its code."""
        return self._cal_reference.moving(self.elapsed_ns, tolerance_mv / 1e3)

    # --------------------------------------------------------------------------
    # Receive path
    # --------------------------------------------------------------------------

    def _need_receive(self):
        if not self.receive:
            raise modelset.ModelSetError("the model set holds the transmit part only, so the plant "
                                         "has no receive path")

    def sample_time_ps(self, phase, temp_c=None, code=None):
        """Sampling instant of a phase on the pulse time axis (after launch)."""
        self._need_receive()
        timing = self.model_set["timing"]
        temps = self.model_set["temps_c"]
        temp = self.temperature_c if temp_c is None else temp_c
        code = self.ports["phase"][phase] if code is None else code
        delay = float(np.interp(code, timing["phase_codes"], at_temp(timing["phase_delay_ps"], temp, temps)))
        strobe = at_temp(timing["strobe_ps"], temp, temps)[phase]
        tx_shift = (at_temp(timing["tx_ps"], temp, temps)
                    - at_temp(timing["tx_ps"], self.model_set["pulses"]["temp_c"], temps))
        return strobe + delay - tx_shift + float(timing["frame_offset_ps"])

    def _far_tables(self):
        factor = round(self.bias_factor(), 4)
        if self._driver_ports is not self.ports:
            self._driver_key = tuple(sorted((k, tuple(v) if isinstance(v, list) else v)
                                            for k, v in self.ports.items()
                                            if k not in ("vref", "phase", "cal_dac", "cal_sel", "cal_swap")))
            self._driver_ports = self.ports
        key = (self._driver_key, round(self.temperature_c, 3), factor)
        if key not in self._tables:
            if len(self._tables) > 256:
                self._tables.clear()
            self._tables[key] = levels.far_tables(self._laws(), self._driver(), factor)
        return self._tables[key]

    def _symbols(self, indices):
        positions = np.asarray(indices) - self._first_index
        history = np.asarray(self._history)
        inside = np.clip(positions, 0, len(history) - 1)
        return np.where(positions < 0, REST_SYMBOL, history[inside])

    def _aggressor_volts(self, indices):
        """Sum of both aggressors at each slot."""
        indices = np.asarray(indices)
        return (self._aggressor_table[(indices + self._aggressor_shifts[0]) % 127]
                + self._aggressor_table[(indices + self._aggressor_shifts[1]) % 127])

    def _weights(self, tau):
        """Step and crosstalk weights at one sampling instant, and their slopes
        per ps, cached by instant."""
        key = round(float(tau), 3)
        if key not in self._weight_cache:
            if len(self._weight_cache) > 4096:
                self._weight_cache.clear()
            ui = self.ui_ps
            steps = (self._sst_rise, self._sst_fall, self._cm_rise, self._cm_fall)
            spans = [step.span(tau, ui) for step in steps]
            ks = np.arange(min(s[0] for s in spans), max(s[1] for s in spans) + 1)
            times = tau + ks * ui
            weights = [step.at(times) for step in steps]
            slopes = [(step.at(times + 0.5) - step.at(times - 0.5)) for step in steps]
            k_fext, fext = self._fext.cursors(tau, ui)
            fext_times = tau + (k_fext + np.arange(len(fext))) * ui
            fext_slope = self._fext.at(fext_times + 0.5) - self._fext.at(fext_times - 0.5)
            self._weight_cache[key] = (ks, weights, slopes, k_fext, fext, fext_slope)
        return self._weight_cache[key]

    def _sample_plan(self, count, taus_ps):
        """Weights of every slot of a word on one cursor range, cached by the
        slots' sampling instants.

        Slots at different instants meet different cursors. Each slot's rows
        run over the union of them: a cursor newer than a step's span weighs
        0, an older one 1, so the sum telescopes to the same level."""
        key = (count, tuple(taus_ps))
        plan = self._plan_cache.get(key)
        if plan is not None:
            return plan
        if len(self._plan_cache) > 1024:
            self._plan_cache.clear()
        rows = {tau: self._weights(tau) for tau in taus_ps}
        k_first = min(row[0][0] for row in rows.values())
        k_last = max(row[0][-1] for row in rows.values())
        f_first = min(row[3] for row in rows.values())
        f_last = max(row[3] + len(row[4]) - 1 for row in rows.values())
        ks = np.arange(k_first, k_last + 1)
        f_ks = np.arange(f_first, f_last + 1)
        padded = {}
        for tau, (row_ks, weights, slopes, k_fext, fext, fext_slope) in rows.items():
            first, stop = row_ks[0] - k_first, row_ks[-1] - k_first + 1
            step_rows = np.zeros((4, len(ks)))
            step_rows[:, stop:] = 1.0
            step_rows[:, first:stop] = weights
            slope_rows = np.zeros((4, len(ks)))
            slope_rows[:, first:stop] = slopes
            fext_rows = np.zeros((2, len(f_ks)))
            first = k_fext - f_first
            fext_rows[0, first:first + len(fext)] = fext
            fext_rows[1, first:first + len(fext_slope)] = fext_slope
            padded[tau] = (step_rows, slope_rows, fext_rows)
        weights = np.stack([padded[tau][0] for tau in taus_ps], axis=1)
        slopes = np.stack([padded[tau][1] for tau in taus_ps], axis=1)
        fext = np.array([padded[tau][2][0] for tau in taus_ps])
        fext_slope = np.array([padded[tau][2][1] for tau in taus_ps])

        # Window of history from first_index - k_last - 2 on; sst and cm
        # changes side by side, the cm half offset by the window's length
        slots = np.arange(count)
        length = count - 1 - min(k_first, f_first) + k_last + 3
        change_at = slots[:, None] - ks[None, :] + k_last + 1
        plan = {
            "k_last": k_last, "length": length,
            "settled_at": slots + 1,
            "change_at": np.concatenate([change_at, change_at + length - 1], axis=1),
            "rise": np.concatenate([weights[0], weights[2]], axis=1),
            "fall": np.concatenate([weights[1], weights[3]], axis=1),
            "rise_slope": np.concatenate([slopes[0], slopes[2]], axis=1),
            "fall_slope": np.concatenate([slopes[1], slopes[3]], axis=1),
            "aggressor_at": slots[:, None] - f_ks[None, :] + f_last,
            "aggressors": self._aggressor_volts(np.arange(-f_last, 127 + count - f_first)),
            "fext": fext, "fext_slope": fext_slope,
        }
        self._plan_cache[key] = plan
        return plan

    def far_samples(self, first_index, count, taus_ps, jitter_ps=None):
        """Far-pad voltage at slots first_index.. sampled tau after each launch.

        Each symbol's level moves with the rising or the falling step of its
        group; symbols older than the steps count as settled. Jitter moves
        each sample along the local slope."""
        self._need_receive()
        if len(taus_ps) != count:
            raise ValueError(f"{count} slots need {count} sampling instants, got {len(taus_ps)}")
        base, sst, cm_main, cm_post = self._far_tables()
        plan = self._sample_plan(count, taus_ps)
        oldest = first_index - plan["k_last"] - 2
        symbols = self._symbols(np.arange(oldest - 1, oldest + plan["length"]))
        present, previous = symbols[1:], symbols[:-1]
        posts = 3 - previous if self.ports["tapen"] else present
        a_sst = sst[present, posts]
        a_cm = cm_main[present] + cm_post[posts]

        changes = np.concatenate([np.diff(a_sst), np.diff(a_cm)])[plan["change_at"]]
        rising = changes > 0
        settled = a_sst[plan["settled_at"]] + a_cm[plan["settled_at"]]
        values = base + settled + np.sum(changes * np.where(rising, plan["rise"], plan["fall"]), axis=1)
        slope = np.sum(changes * np.where(rising, plan["rise_slope"], plan["fall_slope"]), axis=1)

        crosstalk = plan["aggressors"][first_index % 127 + plan["aggressor_at"]]
        values += np.sum(crosstalk * plan["fext"], axis=1)
        slope += np.sum(crosstalk * plan["fext_slope"], axis=1)
        if jitter_ps is not None:
            values += slope * np.asarray(jitter_ps)
        return values

    def _take_word(self, symbols):
        if len(symbols) != WORD_SYMBOLS:
            raise ValueError(f"a word holds {WORD_SYMBOLS} symbols, got {len(symbols)}")
        symbols = [_check_int("symbol", s, 0, 3) for s in symbols]
        self._history.extend(symbols)
        keep = 8 * WORD_SYMBOLS
        if len(self._history) > keep:
            drop = len(self._history) - keep
            del self._history[:drop]
            self._first_index += drop
        self._words += 1
        self.elapsed_ns += WORD_SYMBOLS * self.ui_ps / 1e3

    def skip_word(self, symbols: list) -> None:
        """A sent word on which no decision is read: history and time only."""
        self._take_word(symbols)

    def rx_therm(self, symbols: list) -> list:
        word_ns = WORD_SYMBOLS * self.ui_ps / 1e3
        sampled_ns = self.elapsed_ns - LATENCY_WORDS * word_ns
        self._take_word(symbols)

        first = (self._words - 1 - LATENCY_WORDS) * WORD_SYMBOLS
        taus = self._slot_taus()
        slot_ns = sampled_ns + (np.arange(WORD_SYMBOLS) + 0.5) * word_ns / WORD_SYMBOLS
        references = self._slot_references(slot_ns)
        jitter = self._rng.normal(0.0, self.jitter_ps, WORD_SYMBOLS) if self.jitter_ps > 0 else None
        far = self.far_samples(first, WORD_SYMBOLS, taus, jitter)

        # slot-major, slicer k within: the order of the noise draws too
        slicers = np.arange(3 * WORD_SYMBOLS) % 12
        noise = (self._rng.normal(0.0, self.noise_mv, 3 * WORD_SYMBOLS) if self.noise_mv > 0
                 else np.zeros(3 * WORD_SYMBOLS))
        offsets = (np.asarray(self.slicer_offset_mv)[slicers] + noise) / 1e3
        slots = np.arange(3 * WORD_SYMBOLS) // 3
        decided = np.repeat(far, 3) - references[slots, slicers] + offsets > 0
        return decided.astype(int).tolist()

    def _slot_taus(self):
        key = (tuple(self.ports["phase"]), self.temperature_c)
        if key not in self._tau_cache:
            if len(self._tau_cache) > 1024:
                self._tau_cache.clear()
            phase_taus = [self.sample_time_ps(phase) for phase in range(4)]
            self._tau_cache[key] = [phase_taus[slot % 4] for slot in range(WORD_SYMBOLS)]
        return self._tau_cache[key]

    def _dac_volts(self, code):
        return levels.dac_volts(self.model_set, code)

    def _references(self, codes):
        key = tuple(codes)
        if key not in self._reference_cache:
            if len(self._reference_cache) > 1024:
                self._reference_cache.clear()
            self._reference_cache[key] = np.array([self._dac_volts(code) for code in key])
        return self._reference_cache[key]

    def _slot_references(self, times_ns):
        """The twelve references at each slot's sampling time, one row a slot."""
        if not self._slicer_references.moving(float(times_ns[0]), 1e-9):
            return np.broadcast_to(self._slicer_references.target, (len(times_ns), 12))
        return self._slicer_references.at(times_ns)
