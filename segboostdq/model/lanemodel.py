# ------------------------------------------------------------------------------
# lanemodel.py  pattern eyes, peak distortion, budgets and error rates
# ------------------------------------------------------------------------------

import math

import numpy as np

from .. import eye, lanedeck, prbs
from . import levels
from .modelset import at_temp
from .plant import Plant

STEPS = 64
LANE_LEAD = lanedeck.LEAD_SYMBOLS
LANE_SHIFTS = lanedeck.AGGRESSOR_SHIFTS
Q_1E12 = 7.034


class LaneModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def ports_from_codes(codes):
    """Plant ports from a lane code set (the keys of the lane's code files)."""
    missing = [key for key in ("count_pu", "count_pd", "post_count", "tapen", "cm_c", "cm_p", "vref", "phase")
               if key not in codes]
    if missing:
        raise LaneModelError(f"code set lacks {', '.join(missing)}")
    if len(codes["cm_c"]) != 4 or len(codes["cm_p"]) != 4:
        raise LaneModelError("cm_c and cm_p need four level codes each")
    return {"count_pu": codes["count_pu"], "count_pd": codes["count_pd"],
            "post_count": codes["post_count"], "tapen": codes["tapen"],
            "cm_b": levels.branch_codes(codes["cm_c"]),
            "cm_pb": levels.post_branch_codes(codes["cm_p"]),
            "cm_en": 1, "vref": list(codes["vref"]), "phase": list(codes["phase"])}


def settled_plant(model_set, codes, temp_c=None):
    plant = Plant(model_set)
    plant.apply(ports_from_codes(codes))
    plant.advance_ns(1e3)
    if temp_c is not None:
        plant.temperature_c = float(temp_c)
    return plant


# ------------------------------------------------------------------------------
# Far-pad waveform of a pattern
# ------------------------------------------------------------------------------

def slot_offsets_ps(plant):
    """Each 4:1 slot's launch against slot 0's, from the set's slot run; a
    set made before that run holds none, and its slots leave together."""
    timing = plant.model_set.get("timing", {})
    return [float(v) for v in timing.get("slot_ps", [0.0, 0.0, 0.0, 0.0])]


def far_waveform(plant, symbols, aggressors=None, steps=STEPS, aggressor_ps=0.0):
    """Far pad against time after the launch of symbol 0, steps per UI.

    aggressors: sequences aligned with symbols (index n sent with victim n),
    or None for quiet neighbours. aggressor_ps delays the neighbours' source
    edges after the victim's bench Q edges; at 0 the crosstalk pulse of
    neighbour symbol n starts at the launch of victim symbol n."""
    symbols = [int(s) for s in symbols]
    if any(s not in (0, 1, 2, 3) for s in symbols) or len(symbols) < 2:
        raise LaneModelError("a pattern needs at least two symbols 0 to 3")
    base, sst, cm_main, cm_post = plant._far_tables()
    tapen = plant.ports["tapen"]
    ui = plant.ui_ps
    dt = ui / steps
    count = len(symbols)

    posts = [3 - symbols[n - 1] if n > 0 else 0 for n in range(count)] if tapen else symbols
    a_sst = np.array([sst[s][p] for s, p in zip(symbols, posts)])
    a_cm = np.array([cm_main[s] + cm_post[p] for s, p in zip(symbols, posts)])

    length = count * steps
    time = np.arange(length) * dt

    def convolve(amplitudes, shape, delay_ps=0.0):
        # whole UIs move the train, the rest moves the pulse
        whole = int(np.floor(delay_ps / ui))
        grid = np.arange(0.0, shape.t_end + ui + dt, dt)
        kernel = shape.at(grid - (delay_ps - whole * ui))
        train = np.zeros(length)
        kept = amplitudes[max(0, -whole):max(0, count - max(0, whole))]
        first = max(0, whole)
        train[first * steps:(first + len(kept)) * steps:steps] = kept
        return np.convolve(train, kernel)[:length]

    def edges(amplitudes, rise, fall):
        changes = np.diff(amplitudes, prepend=amplitudes[0])
        return (amplitudes[0] + convolve_step(np.maximum(changes, 0.0), rise)
                + convolve_step(np.minimum(changes, 0.0), fall))

    # Symbol n leaves in 4:1 slot n % 4, each slot with its own delay
    shifts = slot_offsets_ps(plant)

    # Equal slots take one train, so that a set without a slot run gives
    # the same sums to the last bit as before.
    def convolve_step(changes, step):
        grid = np.arange(0.0, step.t_end + max(shifts) + dt, dt)
        result = np.zeros(length)
        groups = [(0, 1, shifts[0])] if len(set(shifts)) == 1 else [(q, 4, shift) for q, shift in enumerate(shifts)]
        for slot, stride, shift in groups:
            kernel = step.at(grid - shift)
            train = np.zeros(length)
            train[slot * steps::stride * steps] = changes[slot::stride]
            result += np.convolve(train, kernel)[:length]
            # past the end of its samples a step stays at 1
            settled = np.cumsum(train)[:max(0, length - len(kernel))]
            result[len(kernel):] += settled
        return result

    volts = (base + edges(a_sst, plant._sst_rise, plant._sst_fall)
             + edges(a_cm, plant._cm_rise, plant._cm_fall))
    if aggressors is not None:
        swing = plant._aggressor_swing
        for sequence in aggressors:
            if len(sequence) != count:
                raise LaneModelError("an aggressor sequence differs in length from the pattern")
            amplitudes = np.array([-swing * (3 - int(s)) / 3 for s in sequence])
            volts = volts + convolve(amplitudes, plant._fext, aggressor_ps)
    return time * 1e-12, volts


def pattern_eyes(plant, counted, lead, aggressors=None, steps=STEPS, aggressor_ps=0.0):
    """Eyes of the counted symbols, with lead symbols of history ahead of them
    and the pulse's own length behind them."""
    tail = int(math.ceil(plant._sst_fall.t_end / plant.ui_ps)) + 1
    symbols = list(lead) + list(counted) + list(counted[:tail])
    agg = None
    if aggressors is not None:
        agg = [list(a_lead) + list(a_counted) + list(a_counted[:tail]) for a_lead, a_counted in aggressors]
    time, volts = far_waveform(plant, symbols, agg, steps, aggressor_ps)
    ui = plant.ui_ps * 1e-12
    peak = main_cursor_ps(plant) * 1e-12
    first = len(lead) * ui + peak - ui
    t0 = eye.align(time, volts, counted, ui, first, first + 2 * ui, steps)
    return eye.pam4_eye(time, volts, counted, t0, ui, steps), t0 - len(lead) * ui


def prbs7_pattern():
    return prbs.symbols_from_bits(prbs.prbs7(254))


def lane_symbols():
    """The lane's sent sequence: lead, 127 counted symbols, tail."""
    return lanedeck.sent_symbols()[0]


def lane_aggressors(symbols):
    """Neighbour sequences as the lane drives them, aligned with the victim:
    neighbour symbol n leaves with victim symbol n."""
    return [lanedeck.aggressor_symbols(len(symbols), shift) for shift in LANE_SHIFTS]


def tx_delay_ps(model_set, temp_c=None):
    """Bench Q edge to the TX pad from the set's launch runs, at temp_c or
    at the temperature of the set's steps."""
    temp = model_set["pulses"]["temp_c"] if temp_c is None else temp_c
    return float(at_temp(model_set["timing"]["tx_ps"], temp, model_set["temps_c"]))


def lane_aggressor_ps(model_set, phase_ps=0.0):
    """The neighbours' source edges after the victim's bench Q edges, as the
    lane launches them: in step at the TX pads, then phase_ps later."""
    return tx_delay_ps(model_set) - lanedeck.AGGRESSOR_PAD_PS + phase_ps


def lane_pattern_eyes(model_set, codes, temp_c=None, aggressors=True, phase_ps=0.0):
    """The model's eyes on the lane's 127-symbol PRBS7 pattern, codes and
    neighbours, measured as the lane measures its far pad, each 4:1 slot at
    its own delay. phase_ps moves the neighbours after their TX-pad timing.
    Returns (eyes, symbols counted)."""
    plant = settled_plant(model_set, codes, temp_c)
    symbols = lane_symbols()
    counted = symbols[LANE_LEAD:LANE_LEAD + 127]
    lead = symbols[:LANE_LEAD]
    agg = None
    if aggressors:
        sequences = lane_aggressors(symbols)
        agg = [(a[:LANE_LEAD], a[LANE_LEAD:LANE_LEAD + 127]) for a in sequences]
    eyes, _ = pattern_eyes(plant, counted, lead, agg, aggressor_ps=lane_aggressor_ps(model_set, phase_ps))
    return eyes, len(counted)


def lane_middle_eye_mv(model_set, codes, temp_c=None, aggressors=True):
    """The middle (inner) eye height in mV and the symbols counted."""
    eyes, counted = lane_pattern_eyes(model_set, codes, temp_c, aggressors)
    return eyes["heights"][1] * 1e3, counted


def lane_eye_widths(model_set, codes, temp_c=None):
    """The three eye widths in UI, neighbours on."""
    eyes, _ = lane_pattern_eyes(model_set, codes, temp_c)
    return list(eyes["widths"])


def model_error_pct(model_mv, lane_mv):
    """Model against transistors on one eye height, in percent of the lane's."""
    if lane_mv <= 0:
        raise LaneModelError(f"the lane's eye is closed ({lane_mv:.2f} mV), so the error is undefined")
    return 100.0 * abs(model_mv - lane_mv) / lane_mv


# ------------------------------------------------------------------------------
# Peak distortion
# ------------------------------------------------------------------------------

def main_cursor_ps(plant):
    """Time after launch of the peak of the SST pulse of a falling symbol."""
    step = plant._sst_fall
    return step.t0 + step.dt * int(np.argmax(np.abs(step.pulse())))


def peak_distortion(plant, tau_ps, aggressors=True):
    """Worst-case eyes at one sampling instant, over every symbol sequence.

    The far pad is the level of the oldest symbol plus each later change
    times its rising or falling step. A level depends on its symbol and,
    with TAPEN high, on the one before, so the worst sequences are found by
    dynamic programming over pairs of symbols."""
    base, sst, cm_main, cm_post = plant._far_tables()
    tapen = plant.ports["tapen"]
    ui = plant.ui_ps
    spans = [step.span(tau_ps, ui) for step in (plant._sst_rise, plant._sst_fall, plant._cm_rise, plant._cm_fall)]
    first = min(span[0] for span in spans)
    last = max(span[1] for span in spans)

    def parts(s, previous):
        p = 3 - previous if tapen else s
        return sst[s][p], cm_main[s] + cm_post[p]

    # every step's weight at every k of the window, looked up in the search
    ks = np.arange(first, last + 1)
    weights = {id(step): dict(zip(ks.tolist(), step.at(tau_ps + ks * ui).tolist()))
               for step in (plant._sst_rise, plant._sst_fall, plant._cm_rise, plant._cm_fall)}

    def weight(step, k):
        return weights[id(step)][k]

    def extreme(level, pick):
        # state (previous symbol, symbol) -> best value so far
        values = {}
        for older in range(4):
            for s in range(4):
                a_sst, a_cm = parts(s, older)
                values[(older, s)] = a_sst + a_cm
        for k in range(last, first - 1, -1):
            choices = [level] if k == 0 else range(4)
            new = {}
            for (older, current), value in values.items():
                before = parts(current, older)
                for s in choices:
                    after = parts(s, current)
                    d_sst, d_cm = after[0] - before[0], after[1] - before[1]
                    step_sst = plant._sst_rise if d_sst > 0 else plant._sst_fall
                    step_cm = plant._cm_rise if d_cm > 0 else plant._cm_fall
                    total = value + d_sst * weight(step_sst, k) + d_cm * weight(step_cm, k)
                    key = (current, s)
                    if key not in new or pick(total, new[key]) == total:
                        new[key] = total
            values = new
        return pick(values.values())

    crosstalk = 0.0
    if aggressors:
        _, w_fext = plant._fext.cursors(tau_ps, ui)
        crosstalk = 2 * plant._aggressor_swing * float(np.sum(np.abs(w_fext)))

    heights = []
    for e in range(3):
        heights.append(float(extreme(e + 1, min) - extreme(e, max) - crosstalk))
    return heights


# ------------------------------------------------------------------------------
# Budgets and error rates
# ------------------------------------------------------------------------------

def error_rate(volts_at_centre, symbols, thresholds, slopes, noise_mv, jitter_ps):
    """Bit-error-rate estimate of Gaussian noise and jitter on the pattern.

    Every sample's distance to the nearest threshold of its own eye is
    divided by the rms of the noise and of the jitter times the local slope.
    Gray mapping makes a symbol error one bit error of two."""
    total = 0.0
    for volts, symbol, slope in zip(volts_at_centre, symbols, slopes):
        sigma = math.hypot(noise_mv * 1e-3, abs(slope) * jitter_ps * 1e-12)
        if sigma <= 0:
            raise LaneModelError("noise and jitter are both zero, so no error rate follows")
        for e in (symbol - 1, symbol):
            if 0 <= e <= 2:
                distance = (volts - thresholds[e]) if symbol > e else (thresholds[e] - volts)
                total += 0.5 * math.erfc(distance / sigma / math.sqrt(2))
    return total / (2 * len(symbols))


def budget(plant, aggressors=True):
    """Voltage and timing budget of each eye on the PRBS7 pattern."""
    counted = prbs7_pattern()
    lead = counted[-40:]
    agg = None
    if aggressors:
        full = lead + counted
        seqs = [full[s:] + full[:s] for s in LANE_SHIFTS]
        agg = [(a[:40], a[40:]) for a in seqs]
    quiet, _ = pattern_eyes(plant, counted, lead, None)
    loud, t0 = pattern_eyes(plant, counted, lead, agg)

    # Spacing of the mean levels at each eye's best phase, quiet neighbours
    tail = int(math.ceil(plant._sst_fall.t_end / plant.ui_ps)) + 1
    symbols = lead + counted + counted[:tail]
    agg_full = None
    if aggressors:
        agg_full = [a_lead + a_counted + a_counted[:tail] for a_lead, a_counted in agg]
    time, volts = far_waveform(plant, symbols, agg_full)
    ui = plant.ui_ps * 1e-12
    rows = []
    for e in range(3):
        centre = len(lead) * ui + t0 + loud["phases"][e]
        times = centre + np.arange(len(counted)) * ui
        at = np.interp(times, time, volts)
        slope = np.interp(times + ui / STEPS, time, volts) - np.interp(times - ui / STEPS, time, volts)
        slope = slope / (2 * ui / STEPS)
        lows = [at[i] for i, s in enumerate(counted) if s == e]
        highs = [at[i] for i, s in enumerate(counted) if s == e + 1]
        spacing = float(np.mean(highs) - np.mean(lows))
        tau = (t0 + loud["phases"][e]) * 1e12
        worst = peak_distortion(plant, tau, aggressors)[e]
        noise = plant.model_set["noise"]
        ber = error_rate(at, counted, loud["thresholds"], slope, noise["rms_mv"], noise["jitter_rms_ps"])
        rows.append({
            "eye": e,
            "spacing_mv": spacing * 1e3,
            "quiet_mv": quiet["heights"][e] * 1e3,
            "height_mv": loud["heights"][e] * 1e3,
            "isi_mv": (spacing - quiet["heights"][e]) * 1e3,
            "fext_mv": (quiet["heights"][e] - loud["heights"][e]) * 1e3,
            "noise_mv": 2 * Q_1E12 * noise["rms_mv"],
            "peak_distortion_mv": worst * 1e3,
            "width_ui": loud["widths"][e],
            "sample_ps": tau,
            "ber": ber,
            "symbols": len(counted),
        })
    return rows


def phase_step_ps(model_set, temp_c):
    """Largest delay step of one phase code and the range, from the table."""
    timing = model_set["timing"]
    delays = at_temp(timing["phase_delay_ps"], temp_c, model_set["temps_c"])
    codes = timing["phase_codes"]
    steps = np.diff(delays) / np.diff(codes)
    return float(np.max(steps)), float(delays[-1] - delays[0])


# ------------------------------------------------------------------------------
# Reference code search on the model
# ------------------------------------------------------------------------------

def code_bounds(cm_c, symbol):
    """Range of level code `symbol` that keeps the branch code below it on the
    ports (-63..63), the lower levels' codes being chosen already."""
    low, high = -63, 63
    if symbol > 0:
        low, high = max(low, cm_c[symbol - 1] - 63), min(high, cm_c[symbol - 1] + 63)
    return low, high


def reference_codes(model_set, swing_v=0.420, post_count=12, temp_c=None):
    """A code set found on the model in Python: the slice count nearest 50 ohm,
    current codes for equal steps and the outer swing, references and phases
    at the centres of the pattern eyes. It stands beside the controller's
    training as the model's own reference, not in its place."""
    plant = Plant(model_set)
    if temp_c is not None:
        plant.temperature_c = float(temp_c)
    laws = levels.Laws(model_set, plant.temperature_c)
    count_pu = int(min(63, max(24, round(laws.unit_pu(laws.vdd / 2) / 50.0))))
    count_pd = int(min(63, max(24, round(laws.unit_pd(laws.vdd / 2) / 50.0))))
    codes = {"count_pu": count_pu, "count_pd": count_pd, "post_count": post_count, "term_count": count_pu,
             "tapen": 0, "cm_c": [0, 0, 0, 0], "cm_p": [0, 0, 0, 0], "vref": [128] * 12, "phase": [64] * 4}

    def level(c):
        probe = settled_plant(model_set, dict(codes, cm_c=c), plant.temperature_c)
        return probe.level_mv(symbol)

    top = settled_plant(model_set, codes, plant.temperature_c).level_mv(3)
    for symbol in range(3):
        target = top - swing_v * 1e3 * (3 - symbol) / 3
        low, high = code_bounds(codes["cm_c"], symbol)
        while high - low > 1:
            middle = (low + high) // 2
            trial = list(codes["cm_c"])
            trial[symbol] = middle
            if level(trial) > target:
                high = middle
            else:
                low = middle
        choices = []
        for code in (low, high):
            trial = list(codes["cm_c"])
            trial[symbol] = code
            choices.append((abs(level(trial) - target), code))
        codes["cm_c"][symbol] = min(choices)[1]
    weight = post_count / count_pu
    sinks = [max(0, -c) for c in codes["cm_c"]]
    codes["cm_p"] = [round(weight * (sinks[0] - sinks[3 - j])) for j in range(4)]
    codes["tapen"] = 1

    probe = settled_plant(model_set, codes, plant.temperature_c)
    counted = prbs7_pattern()
    eyes, t0 = pattern_eyes(probe, counted, counted[-40:], None)
    centre_ps = (t0 + float(np.mean(eyes["phases"]))) * 1e12
    taus = [[probe.sample_time_ps(q, code=code) for code in range(128)] for q in range(4)]

    # one symbol offset for all four phases, the one whose codes lie nearest mid-range
    best = None
    for offset in range(-4, 5):
        wanted = centre_ps + offset * plant.ui_ps
        chosen = [int(np.argmin([abs(tau - wanted) for tau in taus[q]])) for q in range(4)]
        if any(abs(taus[q][chosen[q]] - wanted) > plant.ui_ps / 8 for q in range(4)):
            continue
        spread = sum(abs(code - 64) for code in chosen)
        if best is None or spread < best[0]:
            best = (spread, chosen)
    if best is None:
        raise LaneModelError("no symbol offset puts all four phases on the eye centre")
    phases = best[1]
    dac_codes = []
    for threshold in eyes["thresholds"]:
        dac_codes.append(min(range(256), key=lambda c: abs(levels.dac_volts(model_set, c) - threshold)))
    codes["vref"] = dac_codes * 4
    codes["phase"] = phases
    return codes
