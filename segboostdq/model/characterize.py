# ------------------------------------------------------------------------------
# characterize.py  block runs at one corner into a model set
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import re

import numpy as np

from .. import channel, spice, waveform
from . import decks, levels, modelset, noise

UI_PS = decks.UI_PS
DT_PS = UI_PS / 16
PULSE_WINDOW_PS = 1500.0
TAIL_UI = 64
BLEND_UI = 3
BIAS_SHARE = 0.002

# Assumed noise and jitter of a set without the receive part, which gives
# no error rate; a set with it takes both from the noise runs. The cal
# comparator's noise stays assumed.
NOISE_MV     = 0.5
JITTER_PS    = 0.5
CAL_NOISE_MV = 0.3

# Noise and jitter that the Plant draws in training and traffic. With the
# derived jitter (2.1 ps at tt, 3.9 ps at ss_hot) the idle exit at tt made
# 15 errors in 7,840 bits and two logic bench cases made traffic errors,
# so the Plant keeps the assumed values; "derived" hands it the runs'.
PLANT_NOISE = "assumed"
SETTLE_SHARE = 0.01
FIN_SIGMA_MV = 15.0


class CharacterizationError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsers, each on what one deck wrote
# ------------------------------------------------------------------------------

def fit_resistance(volts, ohms, vdd):
    """R(V) = r (1 + slope (V - vdd/2)) by least squares."""
    volts = np.asarray(volts, dtype=float)
    ohms = np.asarray(ohms, dtype=float)
    if len(volts) < 2 or np.any(~np.isfinite(ohms)) or np.any(ohms <= 0):
        raise CharacterizationError("slice resistance points are missing or not positive")
    slope, intercept = np.polyfit(volts - vdd / 2, ohms, 1)
    return float(intercept), float(slope / intercept)


def slice_laws(force, vdd, slices=decks.SWITCHED_SLICES, term_code=48):
    """Unit pull-up, pull-down and termination laws from the forced sweep.

    force: dict with 'scale' (pad volts) and i(vsu), i(vsd), i(vst)."""
    volts = np.asarray(force["scale"])
    keep = (volts >= 0.2 * vdd - 1e-9) & (volts <= 0.8 * vdd + 1e-9)
    if np.count_nonzero(keep) < 3:
        raise CharacterizationError("the forced sweep has fewer than three points in range")
    v = volts[keep]
    up = -np.asarray(force["i(vsu)"])[keep]
    down = np.asarray(force["i(vsd)"])[keep]
    term = -np.asarray(force["i(vst)"])[keep]
    if np.any(up <= 0) or np.any(down <= 0) or np.any(term <= 0):
        raise CharacterizationError("a slice or the termination drives current the wrong way")
    r_pu, slope_pu = fit_resistance(v, slices * (vdd - v) / up, vdd)
    r_pd, slope_pd = fit_resistance(v, slices * v / down, vdd)
    r_term, _ = fit_resistance(v, term_code * (vdd - v) / term, vdd)
    return {"r_pu": r_pu, "slope_pu": slope_pu, "r_pd": r_pd, "slope_pd": slope_pd, "r_term": r_term}


def current_laws(sink_sweep, sink_v, codes=decks.CURRENT_CODES):
    """Early voltage and knee of the full-scale sink from its pad sweep."""
    volts = np.asarray(sink_sweep["scale"])
    current = np.asarray(sink_sweep[f"i(vis{codes[-1]})"])
    if np.any(current[volts >= sink_v] <= 0):
        raise CharacterizationError("the full-scale sink does not sink")
    at = float(np.interp(sink_v, volts, current))
    upper = volts >= sink_v
    slope = np.polyfit(volts[upper], current[upper], 1)[0]
    if slope <= 0:
        v_early = 1e3
    else:
        v_early = at / slope
    line = at * (1 + (volts - sink_v) / v_early)
    share = current / line
    below = volts[share < 0.9]
    v_knee = float(below.max() / 0.9) if len(below) else float(volts[0])
    return {"v_early": float(v_early), "v_knee": max(v_knee, 0.02)}


def launch_time(time, main, vdd, launch_ps):
    """MAIN's fall after the bench Q0 edge that was meant to launch a 0, and
    its rise after the next slot's Q1 edge, each within 2.5 UI."""
    delays = []
    for edge, start in (("fall", launch_ps), ("rise", launch_ps + UI_PS)):
        crossings = waveform.crossings(time, main, vdd / 2, edge)
        later = crossings[crossings > start * 1e-12]
        if len(later) == 0 or later[0] - start * 1e-12 > 2.5 * UI_PS * 1e-12:
            raise CharacterizationError(f"MAIN did not {edge} within 2.5 UI of its Q0 edge")
        delays.append(float(later[0]) - start * 1e-12)
    return launch_ps * 1e-12, delays[0], delays[1]


def branch_map(currents, sink_ma):
    """Branches switched on at each symbol, from the sink currents of the map
    run (branch k at MAP_CODES[k]), decoded against the code table."""
    lsb = float(np.interp(decks.MAP_CODES[0], decks.CURRENT_CODES, sink_ma)) * 1e-3 / decks.MAP_CODES[0]
    result = []
    for current in currents:
        units = current / lsb
        if units < -decks.MAP_CODES[0] / 2:
            raise CharacterizationError(f"the map run pushes {current * 1e3:.3f} mA where it should sink")
        left = round(units / decks.MAP_CODES[0])
        if not 0 <= left <= 7 or abs(units - left * decks.MAP_CODES[0]) > decks.MAP_CODES[0] * 0.4:
            raise CharacterizationError(f"a map current of {current * 1e3:.3f} mA is no sum of branch codes")
        result.append([bool(left >> k & 1) for k in range(3)])
    return result


def step_shifts(laws, vdd, slices, r_dc=3.0):
    """Settled far-pad shifts of the two step runs, from the DC laws.

    A: SWITCHED_SLICES of the calibrated slices turn from pull-up to
       pull-down. B: branch 0 sinks PULSE_CODE with the driver pulled down."""
    r_term = laws["r_term"] / slices + r_dc

    def unit(r, slope, pad):
        return r * (1 + slope * (pad - vdd / 2))

    def solve(balance):
        return levels.bisect(balance, 0.0, vdd, steps=60)

    def far(tx):
        return vdd - (vdd - tx) * (laws["r_term"] / slices) / r_term

    rest = slices - decks.SWITCHED_SLICES
    before_a = vdd
    after_a = solve(lambda v: rest * (vdd - v) / unit(laws["r_pu"], laws["slope_pu"], v)
                    + (vdd - v) / r_term - decks.SWITCHED_SLICES * v / unit(laws["r_pd"], laws["slope_pd"], v))
    sink = float(np.interp(abs(decks.PULSE_CODE), decks.CURRENT_CODES, laws["sink_ma"])) * 1e-3

    def current(v):
        knee = min(1.0, v / laws["v_knee"])
        return sink * (1 + (v - 0.245) / laws["v_early"]) * knee

    def driver_down(v, extra):
        return (vdd - v) / r_term - slices * v / unit(laws["r_pd"], laws["slope_pd"], v) - extra(v)

    before_b = solve(lambda v: driver_down(v, lambda _: 0.0))
    after_b = solve(lambda v: driver_down(v, current))
    return far(after_a) - far(before_a), far(after_b) - far(before_b)


def step_response(time, volts, start, shift, ramp=True):
    """Step from start as a share of its settled shift, on the model's grid,
    with what the window misses of it ramped in over TAIL_UI."""
    time = np.asarray(time)
    volts = np.asarray(volts)
    if abs(shift) < 1e-4:
        raise CharacterizationError("the settled step is under 0.1 mV")
    before = volts[time <= start]
    if len(before) == 0:
        raise CharacterizationError("no samples before the step")
    grid = start + np.arange(0.0, PULSE_WINDOW_PS, DT_PS) * 1e-12
    if grid[-1] > time[-1]:
        raise CharacterizationError("the step run stops before the window ends")
    step = (np.interp(grid, time, volts) - before[-1]) / shift
    if not ramp:
        return step
    return with_tail(step)


def with_tail(step):
    """The step with what it misses at the window's end ramped in over TAIL_UI."""
    per_ui = int(round(UI_PS / DT_PS))
    reached = float(np.mean(step[-per_ui:]))
    if not 0.5 < reached < 1.2:
        raise CharacterizationError(f"the step reached {reached:.2f} of its settled shift in the window")
    ramp = reached + (1.0 - reached) * np.arange(1, TAIL_UI * per_ui + 1) / (TAIL_UI * per_ui)
    return np.concatenate([step, ramp]), 1.0 - reached


def first_crossing_after(time, values, level, edge, after):
    crossings = waveform.crossings(time, values, level, edge)
    later = crossings[crossings > after]
    if len(later) == 0:
        raise CharacterizationError(f"no {edge} crossing after {after * 1e12:.1f} ps")
    return float(later[0])


def slot_delays(time, clocks, bus, bits, vdd, first_frame_ps, lead_frames=decks.SLOT_LEAD_FRAMES):
    """Delay from each slot's Q edge to the MAIN bus, per 4:1 slot.

    bits[n] is MAIN in slot n % 4 of frame n // 4, and frame f opens on the
    bench Q0 edge at first_frame_ps + (f - 1) frames. Each slot's delay is
    the mean of its rising and its falling edges, so that the slot figure
    does not depend on how many of each it holds. Returns the delays in ps
    and the number of edges timed in each slot."""
    time = np.asarray(time, dtype=float)
    rises = {q: waveform.crossings(time, clocks[q], vdd / 2, "rise") for q in range(4)}
    edges = {(q, edge): [] for q in range(4) for edge in ("rise", "fall")}
    for n in range(4 * lead_frames, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        q, frame = n % 4, n // 4
        bench = (first_frame_ps + (frame - 1) * decks.FRAME_PS + q * UI_PS) * 1e-12
        later = rises[q][rises[q] > bench]
        if len(later) == 0 or later[0] - bench > UI_PS * 1e-12:
            raise CharacterizationError(f"slot {q} of frame {frame}: no Q{q} edge within a UI of the bench's")
        edge = "rise" if bits[n] else "fall"
        crossing = first_crossing_after(time, bus, vdd / 2, edge, later[0])
        delay = (crossing - later[0]) * 1e12
        if not 0.0 < delay < 2 * UI_PS:
            raise CharacterizationError(f"slot {q} of frame {frame}: MAIN bus {delay:.1f} ps after its Q edge")
        edges[(q, edge)].append(delay)
    empty = [f"{edge}s of slot {q}" for (q, edge), found in edges.items() if not found]
    if empty:
        raise CharacterizationError(f"no {', '.join(empty)} in the slot pattern")
    delays = [0.5 * (np.mean(edges[(q, "rise")]) + np.mean(edges[(q, "fall")])) for q in range(4)]
    counts = [len(edges[(q, "rise")]) + len(edges[(q, "fall")]) for q in range(4)]
    return [float(d) for d in delays], counts


def strobe_delays(data, vdd, reference_ps):
    """P_q edge after the bench strobe edge plus q UI, phases unwrapped about P0."""
    delays = []
    for q in range(4):
        start = (reference_ps + q * UI_PS) * 1e-12
        delays.append((first_crossing_after(data["time"], data[f"v(ph{q})"], vdd / 2, "rise", start)
                       - start) * 1e12)
    for q in range(1, 4):
        while delays[q] - delays[0] > decks.FRAME_PS / 2:
            delays[q] -= decks.FRAME_PS
        while delays[q] - delays[0] < -decks.FRAME_PS / 2:
            delays[q] += decks.FRAME_PS
    return delays


def unwrap_about(delays, reference, period=decks.FRAME_PS):
    """Each delay moved by whole periods to within half a period of its reference."""
    result = []
    for delay, ref in zip(delays, reference):
        while delay - ref > period / 2:
            delay -= period
        while delay - ref < -period / 2:
            delay += period
        result.append(delay)
    return result


def settle_time_ns(time, volts, enable_s, share=SETTLE_SHARE):
    """Time from EN until the pad stays within share of its whole move."""
    time = np.asarray(time)
    volts = np.asarray(volts)
    before = volts[time <= enable_s]
    if len(before) == 0:
        raise CharacterizationError("no samples before EN")
    start, final = float(before[-1]), float(volts[-1])
    move = final - start
    if abs(move) < 1e-3:
        raise CharacterizationError("the pad does not move after EN")
    outside = np.nonzero((time > enable_s) & (np.abs(volts - final) > share * abs(move)))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last >= len(time) - 2:
        raise CharacterizationError("the pad has not settled by the end of the run")
    return float((time[last + 1] - enable_s) * 1e9)


def dac_settling(time, volts, held, step_s, quarter_v):
    """Time constant and quarter-code settling time of a reference step.

    The step runs from the reference just before step_s to the held copy's
    value. The time constant is taken where the step's residual last falls
    through quarter_v (between samples, linearly), or at the run's end for a
    reference too slow to get there, as elapsed time over the log of step
    over residual, which is exact for a first-order step. Returns (tau_ns,
    settle_ns)."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    held = np.asarray(held, dtype=float)
    if len(time) != len(volts) or len(time) != len(held):
        raise CharacterizationError("the step run's columns differ in length")
    before = volts[time <= step_s]
    after = time > step_s
    if len(before) == 0 or np.count_nonzero(after) < 2:
        raise CharacterizationError("the step run has no samples before or after the step")
    final = float(held[-1])
    step = abs(final - float(before[-1]))
    if step < 8 * quarter_v:
        raise CharacterizationError(f"the reference stepped {step * 1e3:.2f} mV, under two codes")
    residual = np.abs(volts - final)
    outside = np.nonzero(after & (residual > quarter_v))[0]
    if len(outside) and outside[-1] >= len(time) - 1:
        elapsed, left = time[-1] - step_s, residual[-1]
        if left > 0.8 * step:
            raise CharacterizationError(f"the reference covered under a fifth of its step in "
                                        f"{elapsed * 1e9:.1f} ns")
    else:
        last = outside[-1] if len(outside) else np.nonzero(after)[0][0] - 1
        share = (residual[last] - quarter_v) / (residual[last] - residual[last + 1])
        elapsed = time[last] + share * (time[last + 1] - time[last]) - step_s
        left = quarter_v
    tau = elapsed / math.log(step / left)
    return float(tau * 1e9), float(tau * math.log(step / quarter_v) * 1e9)


def slicer_offset_mv(data, vdd, decision_delay_s=150e-12):
    """Input-referred offset from a slow ramp: the decisions must change once.

    The offset is taken against the reference's quiet value, before the
    first clock edge, which is its code's voltage. The kickback that the
    reference carries at each decision is therefore part of the offset, as
    it is for the controller, which sets codes."""
    time = data["time"]
    edges = waveform.crossings(time, data["v(ck)"], vdd / 2, "rise")
    if len(edges) == 0 or time[0] >= edges[0]:
        raise CharacterizationError("no quiet reference before the first slicer clock edge")
    quiet = float(np.asarray(data["v(ref)"])[0])
    edges = edges[edges + decision_delay_s < time[-1]]
    if len(edges) < 4:
        raise CharacterizationError("too few slicer clock edges")
    taken = np.interp(edges + decision_delay_s, time, data["v(outp)"] - data["v(outn)"]) > 0
    difference = np.interp(edges, time, data["v(inp)"]) - quiet
    changes = np.nonzero(taken[1:] != taken[:-1])[0]
    if len(changes) != 1 or taken[0]:
        raise CharacterizationError(f"slicer decisions change {len(changes)} times on the ramp")
    index = changes[0]
    trip = (difference[index] + difference[index + 1]) / 2
    return float(-trip * 1e3), len(edges)


def input_pair_fins(netlist_text):
    """Fins of the devices whose gate is INP in the strongarm subcircuit."""
    match = re.search(r"^\.subckt\s+strongarm\b.*?^\.ends", netlist_text,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise CharacterizationError("no strongarm subcircuit in the netlist")
    fins = [int(f) for f in re.findall(r"^N\S*\s+\S+\s+INP\s+\S+\s+\S+\s+\S+\s+nfin=(\d+)",
                                       match.group(0), flags=re.MULTILINE | re.IGNORECASE)]
    if not fins:
        raise CharacterizationError("no device with its gate on INP in strongarm")
    return sum(fins)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def drop_repeated_rows(path):
    """ngspice may write the last time point twice; drop rows that repeat the
    row before them exactly."""
    lines = pathlib.Path(path).read_text().splitlines()
    kept = [line for index, line in enumerate(lines) if index == 0 or line != lines[index - 1]]
    if len(kept) != len(lines):
        pathlib.Path(path).write_text("\n".join(kept) + "\n")


RECOVERED = re.compile(r"gmin stepping failed")


def run_deck(text, folder, name, marker, timeout_s=1800):
    """spice.run, except that a failed gmin stepping passes when source
    stepping then completes: the level-code cm_boost's keepers send every
    operating point there."""
    try:
        return spice.run(text, folder, name, timeout_s=timeout_s, done_marker=marker)
    except spice.SpiceError as error:
        if "gmin stepping failed" not in str(error):
            raise
    log = (pathlib.Path(folder) / f"{name}.log").read_text()
    rest = RECOVERED.sub("", log)
    for pattern in spice.FATAL:
        if re.search(pattern, rest, flags=re.MULTILINE | re.IGNORECASE):
            raise spice.SpiceError(f"{name}: ngspice log matches {pattern!r}; see {folder}/{name}.log")
    starts = len(re.findall(r"Starting source stepping", log))
    done = len(re.findall(r"Source stepping completed", log))
    if starts == 0 or done != starts:
        raise spice.SpiceError(f"{name}: gmin stepping failed and source stepping did not complete")
    if marker not in log:
        raise spice.SpiceError(f"{name}: the analysis did not finish ({marker!r} missing)")
    return log

class Corner:
    def __init__(self, header, netlist, folder, vdd, temp_c, name="", process="",
                 rscale=1.0, cscale=1.0):
        self.header_text = pathlib.Path(header).read_text()
        self.netlist = pathlib.Path(netlist)
        self.folder = pathlib.Path(folder)
        self.vdd = float(vdd)
        self.temp_c = float(temp_c)
        self.name, self.process = name, process
        self.rscale, self.cscale = float(rscale), float(cscale)
        self.ports = decks.cell_ports(self.netlist)
        self.cpu_s = {}
        self.runs = {}
        self.fallbacks = []

    @classmethod
    def from_environment(cls, folder):
        """The corner that sign-off sets for a command bench."""
        env = os.environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not env.get(name)]
        if missing:
            raise CharacterizationError(f"run under signoff: {', '.join(missing)} not set")
        return cls(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder, env["SIGNOFF_VDD"],
                   env["SIGNOFF_TEMP"], name=env.get("SIGNOFF_CORNER", ""),
                   process=env.get("SIGNOFF_PROCESS", ""), rscale=env.get("SIGNOFF_RSCALE", "1"),
                   cscale=env.get("SIGNOFF_CSCALE", "1"))

    def header(self, temp_c):
        path = self.folder / f"header_{temp_c:g}.spice"
        self.folder.mkdir(parents=True, exist_ok=True)
        path.write_text(decks.header_at(self.header_text, temp_c))
        return path

    def run(self, name, text, marker):
        before = spice.child_cpu_seconds()
        try:
            log = run_deck(text, self.folder / name, name, marker)
        except spice.SpiceError:
            if decks.SOLVER not in text.splitlines():
                raise
            log_path = self.folder / name / f"{name}.log"
            log_path.replace(log_path.with_name(f"{name}_klu.log"))
            log = run_deck(text.replace(decks.SOLVER, decks.FALLBACK), self.folder / name, name, marker)
            self.fallbacks.append(name)
        self.cpu_s[name] = spice.child_cpu_seconds() - before
        return log

    def data(self, name, file, probes, sweep=False):
        path = self.folder / name / file
        drop_repeated_rows(path)
        table = channel.read_wrdata(path, probes) if sweep else waveform.read_wrdata(path, probes)
        if os.environ.get("SEGBOOSTDQ_KEEP_WAVES") != "1":
            path.unlink()
        return table

    # --------------------------------------------------------------------------

    def dc(self, temp_c, shape=True):
        """DC laws at one temperature. The model takes the sink's Early
        voltage, knee and branch map at one temperature alone, so without
        shape the current run leaves out the map and the pad sweep."""
        header = self.header(temp_c)
        name = f"slices_{temp_c:g}"
        self.run(name, decks.slices_deck(header, self.netlist, self.ports, self.vdd), "slices_done")
        force = self.data(name, "force.dat", ["i(vsu)", "i(vsd)", "i(vst)"], sweep=True)
        laws = slice_laws(force, self.vdd)
        self.runs[name] = (f"DC sweep of the pad at {temp_c:g} C: {decks.SWITCHED_SLICES} slices pulling "
                           "up, as many pulling down, rx_term at code 48")

        name = f"current_{temp_c:g}"
        full = decks.CURRENT_CODES[-1]
        log = self.run(name, decks.current_deck(header, self.netlist, self.ports, self.vdd, shape=shape),
                       "current_done")
        values = spice.values(log, [f"i_s{c}" for c in decks.CURRENT_CODES] + [f"i_p{full}"])
        laws["sink_ma"] = [values[f"i_s{c}"] * 1e3 for c in decks.CURRENT_CODES]
        if shape:
            sink = self.data(name, "sink.dat", ["i(vis)"], sweep=True)
            sink[f"i(vis{full})"] = sink["i(vis)"]
            laws.update(current_laws(sink, 0.245))
            mapped = spice.values(log, [f"i_map{s}" for s in range(4)])
            laws["branch_map"] = branch_map([mapped[f"i_map{s}"] for s in range(4)], laws["sink_ma"])

        # Push is run at full scale only and scaled by the sink's code table.
        push_full = -values[f"i_p{full}"] * 1e3
        laws["push_ma"] = [push_full * sink / laws["sink_ma"][-1] for sink in laws["sink_ma"]]
        if min(laws["sink_ma"]) <= 0 or push_full <= 0:
            raise CharacterizationError(f"{name}: a current-stage code gives no current")
        self.runs[name] = (f"operating points at {temp_c:g} C: cm_boost at symbol 0, branch 0 at codes "
                           f"{decks.CURRENT_CODES} sinking at 0.245 V"
                           + (", the branch map" if shape else "")
                           + f", code {full} pushing with 0.245 V of headroom"
                           + (", then the full-scale sink swept from 0.02 to 0.42 V" if shape else ""))

        name = f"dac_{temp_c:g}"
        log = self.run(name, decks.dac_deck(header, self.netlist, self.ports, self.vdd), "dac_done")
        values = spice.values(log, [f"dac{c}" for c in decks.DAC_CODES])
        laws["dac"] = [values[f"dac{c}"] for c in decks.DAC_CODES]
        self.runs[name] = f"operating points at {temp_c:g} C: vref_dac at codes {decks.DAC_CODES}"
        return laws

    def pulses(self, temp_c, slices, laws, main_fall_ps, main_rise_ps):
        """Falling and rising steps of the SST and current-stage groups, on the
        time axis of the bench Q0 edge, and the crosstalk pulse.

        Each step is divided by its settled shift from the DC laws, so that a
        held pattern gives the DC levels."""
        name = f"pulse_{temp_c:g}"
        rise_at = decks.PULSE_START_PS + PULSE_WINDOW_PS + 20
        stop = rise_at + PULSE_WINDOW_PS + 20
        text, probes = decks.pulse_deck(self.header(temp_c), self.netlist, self.ports, self.vdd,
                                        slices, laws["r_pu"], laws["r_pd"], rise_at, stop, "pulse.dat")
        self.run(name, text, "pulse_done")
        data = self.data(name, "pulse.dat", probes)
        fext = self.fext(temp_c)
        time = data["time"]
        falls = waveform.crossings(time, data["v(symm)"], self.vdd / 2, "fall")
        rises = waveform.crossings(time, data["v(symm)"], self.vdd / 2, "rise")
        if len(falls) != 1 or len(rises) != 1:
            raise CharacterizationError(f"{name}: the symbol buffer moved {len(falls)} and {len(rises)} "
                                        "times, not once each way")
        sst_shift, cm_shift = step_shifts(laws, self.vdd, slices)
        result = {"sst_shift_mv": sst_shift * 1e3, "cm_shift_mv": cm_shift * 1e3}
        for group, probe, shift in (("sst", "v(fara)", sst_shift), ("cm", "v(farb)", cm_shift)):
            fall, missing = step_response(time, data[probe], float(falls[0]), shift)
            result[f"{group}_fall_missing"] = missing

            # The return step starts before the first has settled, so the
            # first step's remaining motion (its ramped tail) is taken out.
            offset = (float(rises[0]) - float(falls[0])) * 1e12 / DT_PS
            positions = offset + np.arange(len(fall))
            continuing = np.interp(positions, np.arange(len(fall)), fall, right=1.0) - np.interp(
                offset, np.arange(len(fall)), fall)
            moved = step_response(time, data[probe], float(rises[0]), -shift, ramp=False)
            rise, result[f"{group}_rise_missing"] = with_tail(continuing[:len(moved)] + moved)
            for edge, step, main_ps in (("fall", fall, main_fall_ps), ("rise", rise, main_rise_ps)):
                delay = int(round(main_ps / DT_PS))
                if delay < 0:
                    raise CharacterizationError(f"{name}: MAIN before its Q0 edge")
                result[f"{group}_{edge}"] = np.concatenate([np.zeros(delay), step])
        length = max(len(result[k]) for k in ("sst_fall", "sst_rise", "cm_fall", "cm_rise"))
        for key in ("sst_fall", "sst_rise", "cm_fall", "cm_rise"):
            result[key] = np.concatenate([result[key], np.ones(length - len(result[key]))])

        # A linear channel settles both edges alike. Past BLEND_UI after the
        # main cursor both steps take their mean, so that the small difference
        # of their DC scaling cannot pile up over a long alternating pattern.
        per_ui = int(round(UI_PS / DT_PS))
        for group in ("sst", "cm"):
            fall, rise = result[f"{group}_fall"], result[f"{group}_rise"]
            pulse = fall - np.concatenate([np.zeros(per_ui), fall[:-per_ui]])
            start = int(np.argmax(np.abs(pulse))) + BLEND_UI * per_ui
            mix = np.clip((np.arange(length) - start) / per_ui, 0.0, 1.0)
            mean = (fall + rise) / 2
            result[f"{group}_fall"] = fall + mix * (mean - fall)
            result[f"{group}_rise"] = rise + mix * (mean - rise)
        result["fext"] = np.concatenate([fext, np.zeros(length - len(fext))])
        self.runs[name] = (f"transient at {temp_c:g} C, 1 ps step: symbol steps from 3 to 0 and back from "
                           f"bench buffers into a predriver with {decks.SWITCHED_SLICES} slices (the rest of "
                           f"{slices} held as their DC resistance) and into cm_boost sinking branch code "
                           f"{decks.PULSE_CODE}, each through the channel to rx_term at {slices}")
        return result

    def fext(self, temp_c):
        """The crosstalk pulse per volt of the neighbour's step."""
        name = f"fext_{temp_c:g}"
        stop = decks.PULSE_START_PS + PULSE_WINDOW_PS + 20
        text, probes, info = decks.fext_deck(self.header(temp_c), self.netlist, self.vdd, stop, "fext.dat")
        self.run(name, text, "fext_done")
        data = self.data(name, "fext.dat", probes)
        _, fext_raw, _, _ = _raw_pulse(data["time"], data["v(farc)"], info["start_ps"] * 1e-12)
        self.runs[name] = (f"transient at {temp_c:g} C, 1 ps step: a one-level one-UI neighbour pulse "
                           "through the channel, victim held by 50 ohm at both ends")
        return fext_raw / (-info["step_v"])

    def launch(self, temp_c):
        name = f"launch_{temp_c:g}"
        stop = decks.FIRST_PS + (decks.LAUNCH_FRAME + 1) * decks.FRAME_PS
        text, probes, info = decks.launch_deck(self.header(temp_c), self.netlist, self.ports, self.vdd,
                                               stop, "launch.dat")
        self.run(name, text, "launch_done")
        data = self.data(name, "launch.dat", probes)
        time = data["time"]
        launch, main_fall, main_rise = launch_time(time, data["v(main)"], self.vdd, info["launch_ps"])
        tx_base = float(np.interp(launch, time, data["v(tx)"]))
        after = time > launch
        tx_low = float(np.min(data["v(tx)"][after]))
        tx_cross = first_crossing_after(time, data["v(tx)"], (tx_base + tx_low) / 2, "fall", launch)
        self.runs[name] = (f"transient at {temp_c:g} C: bench Q0 edge through clkbuf and qmux (one UI of "
                           "symbol 0) into a predriver with slices and into cm_boost, TX pad on a resistive load")
        return main_fall * 1e12, main_rise * 1e12, (tx_cross - launch) * 1e12

    def slots(self, temp_c):
        """Each 4:1 slot's delay to the MAIN bus against slot 0's, whose
        delay the launch run gives the steps."""
        name = f"slots_{temp_c:g}"
        text, probes, info = decks.slot_deck(self.header(temp_c), self.netlist, self.ports, self.vdd,
                                             "slots.dat")
        self.run(name, text, "slots_done")
        data = self.data(name, "slots.dat", probes)
        delays, counts = slot_delays(data["time"], [data[f"v(q{q})"] for q in range(4)], data["v(mm)"],
                                     decks.slot_bits(), self.vdd, info["first_frame_ps"])
        self.runs[name] = (f"transient at {temp_c:g} C: bench Q edges through clkbuf, PRBS7 streams into "
                           f"qmux, MAIN through a predriver into 32 slice inputs, {sum(counts)} edges timed "
                           "from each slot's Q edge")
        return [round(d - delays[0], 3) for d in delays], counts

    def strobe(self, temp_c):
        name = f"strobe_{temp_c:g}"
        stop = decks.FIRST_PS + 6 * decks.FRAME_PS
        text, probes = decks.strobe_deck(self.header(temp_c), self.netlist, self.ports, self.vdd,
                                         stop, "strobe.dat")
        self.run(name, text, "strobe_done")
        data = self.data(name, "strobe.dat", probes)
        first = decks.FIRST_PS % decks.FRAME_PS
        reference = first + 5 * decks.FRAME_PS
        self.runs[name] = (f"transient at {temp_c:g} C: bench strobe through the strobe trace, strobe_rx "
                           f"and strobe_qgen into four phase_dly inputs")
        return strobe_delays(data, self.vdd, reference)

    def phase(self, temp_c):
        name = f"phase_{temp_c:g}"
        text, cell_codes = decks.phase_deck(self.header(temp_c), self.netlist, self.ports, self.vdd)
        log = self.run(name, text, "phase_done")
        values = spice.values(log, [f"delay{c}" for c in cell_codes])
        delays = [values[f"delay{c}"] * 1e12 for c in cell_codes]
        if any(not 0 < d < 1000 for d in delays):
            raise CharacterizationError(f"{name}: a phase_dly delay is outside 0 to 1000 ps")
        bits = decks.phase_bits(self.ports["phase_dly"])
        self.runs[name] = (f"transients at {temp_c:g} C: phase_dly ({bits}-bit cell) at codes {cell_codes} "
                           f"loaded by three strongarm clock inputs")
        return delays, bits

    def bias(self):
        """Settling of the current after EN: VBN and VBP each to BIAS_SHARE of
        their move, which is 1 % of a square-law current near 0.1 V of overdrive."""
        name = "bias"
        text = decks.bias_deck(self.header(self.temp_c), self.netlist, self.ports, self.vdd, "bias.dat")
        self.run(name, text, "bias_done")
        data = self.data(name, "bias.dat", ["v(vbn)", "v(vbp)", "v(en)"])
        enable = waveform.crossings(data["time"], data["v(en)"], self.vdd / 2, "rise")
        if len(enable) == 0:
            raise CharacterizationError("EN never rose in the bias run")
        settle = max(settle_time_ns(data["time"], data[node], enable[0], BIAS_SHARE)
                     for node in ("v(vbn)", "v(vbp)"))
        self.runs[name] = (f"transient at {self.temp_c:g} C, 1 ps step: cm_bias EN rising, VBN and VBP "
                           f"settling to {BIAS_SHARE * 100:g} % of their moves")
        return settle

    def dac_step(self):
        """Settling of vref_dac after a step of DAC_STEP codes under a slicer
        input, to a quarter of the code step's mean size."""
        name = "dac_step"
        before, after = decks.DAC_STEP
        text = decks.dac_step_deck(self.header(self.temp_c), self.netlist, self.ports, self.vdd,
                                   "dac_step.dat")
        self.run(name, text, "dac_step_done")
        data = self.data(name, "dac_step.dat", ["v(ref)", "v(held)"])
        step_s = (decks.DAC_STEP_PS + decks.EDGE_PS) * 1e-12
        start = float(np.interp(step_s, data["time"], data["v(ref)"]))
        quarter = 0.25 * abs(float(data["v(held)"][-1]) - start) / abs(after - before)
        tau, settle = dac_settling(data["time"], data["v(ref)"], data["v(held)"], step_s, quarter)
        self.runs[name] = (f"transient at {self.temp_c:g} C, {decks.DAC_MAX_STEP_PS:g} ps step limit: vref_dac "
                           f"from code {before} to {after} through {decks.CODE_SOURCE_OHM:g} ohm under one "
                           f"slicer input, against a copy held at code {after}")
        return {"step_codes": [before, after], "settle_tau_ns": round(tau, 4),
                "settle_ns": round(settle, 3)}

    def slicer(self, ref_v):
        name = "slicer"
        text = decks.slicer_deck(self.header(self.temp_c), self.netlist, self.ports, self.vdd, ref_v,
                                 "slicer.dat")
        self.run(name, text, "slicer_done")
        data = self.data(name, "slicer.dat", ["v(ck)", "v(outp)", "v(outn)", "v(inp)", "v(ref)"])
        offset, edges = slicer_offset_mv(data, self.vdd)
        self.runs[name] = (f"transient at {self.temp_c:g} C: strongarm against vref_dac code 128 with a "
                           f"+-8 mV ramp over {edges} clock edges")
        return offset


def _raw_pulse(time, volts, start, baseline_window=100e-12):
    time = np.asarray(time)
    before = (time >= start - baseline_window) & (time <= start)
    base = float(np.mean(np.asarray(volts)[before]))
    grid_ps = np.arange(0.0, PULSE_WINDOW_PS, DT_PS)
    t = start + grid_ps * 1e-12
    if t[-1] > time[-1]:
        raise CharacterizationError("the crosstalk run stops before the pulse window ends")
    return grid_ps, np.interp(t, time, volts) - base, 0.0, base


# ------------------------------------------------------------------------------
# Model set
# ------------------------------------------------------------------------------

def nominal_count(r_unit):
    """Slice count nearest 50 ohm, within the driver's 63."""
    return int(min(63, max(24, round(r_unit / 50.0))))


def receive_runs(corner, temps, near, count, dc, dac_v):
    """Launch, pulse, strobe, phase and slicer runs, with what the receive
    part of a model set takes from them."""
    launch = {t: corner.launch(t) for t in temps}
    shapes = corner.pulses(near, count, dc[near], launch[near][0], launch[near][1])
    slot_ps, slot_edges = corner.slots(near)
    strobe = {t: corner.strobe(t) for t in temps}

    # each temperature's delays are found modulo one strobe period, so the hot
    # ones are unwrapped about the cold ones before they are interpolated
    if len(temps) == 2:
        strobe[temps[1]] = unwrap_about(strobe[temps[1]], strobe[temps[0]])
    phase = {t: corner.phase(t) for t in temps}
    bits = phase[temps[0]][1]
    _, model_codes = decks.phase_codes_for(bits)
    offset = corner.slicer(float(np.interp(128, decks.DAC_CODES, dac_v)))
    fins = input_pair_fins("\n".join(pathlib.Path(path).read_text() for path in re.findall(
        r'^\s*\.include\s+"?([^"\s]+)"?', corner.netlist.read_text(), flags=re.MULTILINE)))

    # input pair only: one device of fins on each side
    sigma = FIN_SIGMA_MV / math.sqrt(fins) * math.sqrt(2)
    seed = modelset.CORNERS.index(corner.name) + 1 if corner.name in modelset.CORNERS else 1
    seeds = offset + np.random.default_rng(seed).normal(0.0, sigma, 12)

    # One frame offset for all phases, so that the middle code samples near the pulse peak
    falling = shapes["sst_fall"]
    peak = DT_PS * int(np.argmax(np.abs(falling - np.concatenate([np.zeros(16), falling[:-16]]))))
    sample_mid = float(np.mean(strobe[near])) + float(np.interp(64, model_codes, phase[near][0]))
    frame_offset = decks.FRAME_PS * round((peak - sample_mid) / decks.FRAME_PS)

    return {
        "cells": {"phase_dly": f"{bits}-bit"},
        "slicer": {"offset_mv": round(offset, 3), "sigma_mv": round(sigma, 3), "input_pair_fins": fins,
                   "seed_offsets_mv": rounded(seeds, 3)},
        "pulses": {"temp_c": near, "t0_ps": 0.0, "dt_ps": DT_PS,
                   **{key: rounded(shapes[key]) for key in modelset.STEPS + ("fext",)},
                   **{f"{key}_missing": round(shapes[f"{key}_missing"], 5) for key in modelset.STEPS},
                   "sst_shift_mv": round(shapes["sst_shift_mv"], 4), "cm_shift_mv": round(shapes["cm_shift_mv"], 4),
                   "switched_slices": decks.SWITCHED_SLICES, "cm_code": decks.PULSE_CODE,
                   "nominal_count": count},
        "timing": {"phase_bits": bits, "phase_codes": model_codes,
                   "phase_delay_ps": [rounded(phase[t][0], 3) for t in temps],
                   "strobe_ps": [rounded(strobe[t], 3) for t in temps],
                   "main_fall_ps": [round(launch[t][0], 3) for t in temps],
                   "main_rise_ps": [round(launch[t][1], 3) for t in temps],
                   "tx_ps": [round(launch[t][2], 3) for t in temps],
                   "frame_offset_ps": frame_offset,
                   "slot_ps": slot_ps, "slot_edges": slot_edges},
        "aggressors": {"swing_v": 0.42, "shifts": [42, 85]},
    }


def receive_noise(corner, count, laws, dac_v):
    """Noise and jitter runs at the corner's temperature, with the driver's
    calibrated resistance behind the channel and the middle reference."""
    r_drv = 0.5 * (laws["r_pu"] + laws["r_pd"]) / count
    ref_v = float(np.interp(128, decks.DAC_CODES, dac_v))
    try:
        return noise.characterize(corner, count, r_drv, laws["r_term"], ref_v)
    except noise.NoiseError as error:
        raise CharacterizationError(f"noise runs: {error}") from error


def plant_figures(noise_figures, choice=None):
    """The Plant's noise and jitter: the assumed values, or the runs' figures."""
    choice = PLANT_NOISE if choice is None else choice
    if choice == "derived":
        return {"plant_rms_mv": noise_figures["rms_mv"], "plant_jitter_rms_ps": noise_figures["jitter_rms_ps"]}
    if choice != "assumed":
        raise CharacterizationError(f"the Plant's noise is assumed or derived, not {choice!r}")
    return {"plant_rms_mv": NOISE_MV, "plant_jitter_rms_ps": JITTER_PS}


def rounded(values, digits=6):
    return [round(float(v), digits) for v in values]


def characterize(corner, generator, temps=modelset.TEMPS_C, parts=modelset.PARTS, noise_runs=True):
    """Block runs at the corner into a model set, at 0 and 100 C or at the
    corner's own temperature alone, for the parts asked for.

    Without noise_runs the set carries the assumed noise, as a set without
    the receive part does, unless the Plant draws the runs' noise.
    """
    temps = tuple(float(t) for t in temps)
    if temps != modelset.TEMPS_C and temps != (corner.temp_c,):
        raise CharacterizationError(f"characterize at {list(modelset.TEMPS_C)} or at the corner's "
                                    f"{corner.temp_c:g} C alone, not at {list(temps)}")
    parts = list(parts)
    if "transmit" not in parts or any(part not in modelset.PARTS for part in parts):
        raise CharacterizationError(f"parts must hold transmit, out of {list(modelset.PARTS)}")
    near = min(temps, key=lambda t: abs(t - corner.temp_c))
    dc = {t: corner.dc(t, shape=t == near) for t in temps}
    count = nominal_count(0.5 * (dc[near]["r_pu"] + dc[near]["r_pd"]))
    dac_v = modelset.at_temp([dc[t]["dac"] for t in temps], corner.temp_c, temps)
    receive = receive_runs(corner, temps, near, count, dc, dac_v) if "receive" in parts else {}
    settle = corner.bias()
    dac_step = corner.dac_step()
    measured = "receive" in parts and (noise_runs or PLANT_NOISE != "assumed")
    noise_figures = receive_noise(corner, count, dc[near], dac_v) if measured else {
        "rms_mv": NOISE_MV, "jitter_rms_ps": JITTER_PS, "assumed": True}
    plant_noise = plant_figures(noise_figures)

    model_set = {
        "format": modelset.FORMAT,
        "generated": (f"generated by {generator} from ngspice block runs at corner {corner.name}; "
                      "do not edit"),
        "stand_in": False,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                   "temp_c": corner.temp_c, "rscale": corner.rscale, "cscale": corner.cscale},
        "parts": parts,
        "runs": dict(corner.runs),
        "cpu_s": {name: round(value, 1) for name, value in corner.cpu_s.items()},
        "default_solver_runs": list(corner.fallbacks),
        "cells": {"cm_boost": "unary branches (B ports)" if "B0_0" in corner.ports["cm_boost"]
                  else "level codes (C ports)", **receive.get("cells", {})},
        "ui_ps": UI_PS,
        "temps_c": list(temps),
        "slice": {"r_pu_ohm": [round(dc[t]["r_pu"], 3) for t in temps],
                  "r_pd_ohm": [round(dc[t]["r_pd"], 3) for t in temps],
                  "slope_pu_per_v": [round(dc[t]["slope_pu"], 5) for t in temps],
                  "slope_pd_per_v": [round(dc[t]["slope_pd"], 5) for t in temps]},
        "term": {"r_unit_ohm": [round(dc[t]["r_term"], 3) for t in temps]},
        "channel": {"r_dc_ohm": 3.0},
        "replica": {"scale": 4.0, "rzq_ohm": 200.0},
        "current": {"codes": list(decks.CURRENT_CODES), "branch_map": dc[near]["branch_map"],
                    "sink_ma": [rounded(dc[t]["sink_ma"], 5) for t in temps],
                    "push_ma": [rounded(dc[t]["push_ma"], 5) for t in temps],
                    "sink_v": 0.245, "push_v": round(corner.vdd - 0.245, 4),
                    "v_early_v": round(dc[near]["v_early"], 4), "v_knee_v": round(dc[near]["v_knee"], 4)},
        "dac": {"codes": list(decks.DAC_CODES), "v": rounded(dac_v), **dac_step},
        **{key: value for key, value in receive.items() if key != "cells"},
        "bias": {"settle_ns": round(settle, 3)},
        "noise": {**noise_figures, **plant_noise, "cal_rms_mv": CAL_NOISE_MV},
    }
    modelset.check(model_set)
    return model_set
