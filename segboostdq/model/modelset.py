# ------------------------------------------------------------------------------
# modelset.py  model set format, checks and temperature lookup
# ------------------------------------------------------------------------------

import json
import math
import pathlib

import numpy as np

FORMAT = "segboostdq model set 1"
SETS = pathlib.Path(__file__).resolve().parent / "sets"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TEMPS_C = (0.0, 100.0)
STEPS = ("sst_rise", "sst_fall", "cm_rise", "cm_fall")
PARTS = ("transmit", "receive")
TEMP_MATCH_C = 1e-6


class ModelSetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

def load(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ModelSetError(f"cannot read model set {path}: {error}") from error
    try:
        model_set = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelSetError(f"{path} is not JSON: {error}") from error
    check(model_set)
    return model_set


def load_corner(corner):
    return load(SETS / f"{corner}.json")


def dump(model_set, path):
    check(model_set)
    pathlib.Path(path).write_text(json.dumps(model_set, indent=1) + "\n")


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _need(model_set, dotted, kind=None, length=None):
    value = model_set
    for key in dotted.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ModelSetError(f"model set lacks {dotted}")
        value = value[key]
    if kind == "number":
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelSetError(f"{dotted} is not a finite number: {value!r}")
    if kind == "numbers":
        if not isinstance(value, list) or not value:
            raise ModelSetError(f"{dotted} is not a list of numbers")
        for item in np.ravel(np.array(value, dtype=object)):
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                raise ModelSetError(f"{dotted} holds {item!r}, not a finite number")
        if length is not None and len(value) != length:
            raise ModelSetError(f"{dotted} has {len(value)} entries, not {length}")
    return value


def parts(model_set):
    """Parts a set holds: transmit (slices, termination, current stage, DAC,
    bias) and receive (pulses, timing, slicer). A set without the key holds both."""
    held = model_set.get("parts", list(PARTS))
    if not isinstance(held, list) or not held or any(part not in PARTS for part in held):
        raise ModelSetError(f"parts must be a list out of {list(PARTS)}, not {held!r}")
    if "transmit" not in held:
        raise ModelSetError("every model set holds the transmit part")
    return held


def check(model_set):
    if not isinstance(model_set, dict):
        raise ModelSetError("a model set is a JSON object")
    if model_set.get("format") != FORMAT:
        raise ModelSetError(f"format is {model_set.get('format')!r}, not {FORMAT!r}")
    _need(model_set, "generated")
    for key in ("vdd", "temp_c", "rscale", "cscale"):
        _need(model_set, f"corner.{key}", "number")
    _need(model_set, "ui_ps", "number")

    # Both temperatures, or the corner's own alone
    temps = _need(model_set, "temps_c", "numbers")
    if temps != list(TEMPS_C) and not (
            len(temps) == 1 and abs(temps[0] - model_set["corner"]["temp_c"]) <= TEMP_MATCH_C):
        raise ModelSetError(f"temps_c must be {list(TEMPS_C)} or the corner's temperature alone, "
                            f"not {temps}")
    count = len(temps)
    held = parts(model_set)

    # DC parts, one value per temperature
    for key in ("r_pu_ohm", "r_pd_ohm", "slope_pu_per_v", "slope_pd_per_v"):
        _need(model_set, f"slice.{key}", "numbers", count)
    _need(model_set, "term.r_unit_ohm", "numbers", count)
    for key in ("r_dc_ohm",):
        _need(model_set, f"channel.{key}", "number")
    for key in ("scale", "rzq_ohm"):
        _need(model_set, f"replica.{key}", "number")
    codes = _need(model_set, "current.codes", "numbers")
    for key in ("sink_ma", "push_ma"):
        table = _need(model_set, f"current.{key}", "numbers", count)
        if any(len(row) != len(codes) for row in table):
            raise ModelSetError(f"current.{key} needs one row of {len(codes)} per temperature")
    branch_map = _need(model_set, "current.branch_map")
    if (not isinstance(branch_map, list) or len(branch_map) != 4
            or any(not isinstance(row, list) or len(row) != 3 or any(not isinstance(v, bool) for v in row)
                   for row in branch_map)):
        raise ModelSetError("current.branch_map needs four rows of three true or false")
    for key in ("sink_v", "push_v", "v_early_v", "v_knee_v"):
        _need(model_set, f"current.{key}", "number")
    dac_codes = _need(model_set, "dac.codes", "numbers")
    if len(_need(model_set, "dac.v", "numbers")) != len(dac_codes):
        raise ModelSetError("dac.v and dac.codes differ in length")
    if list(dac_codes) != sorted(dac_codes) or dac_codes[0] != 0 or dac_codes[-1] != 255:
        raise ModelSetError("dac.codes must rise from 0 to 255")
    if _need(model_set, "dac.settle_tau_ns", "number") < 0:
        raise ModelSetError("dac.settle_tau_ns must not be negative")
    _need(model_set, "bias.settle_ns", "number")
    for key in ("rms_mv", "jitter_rms_ps", "cal_rms_mv"):
        _need(model_set, f"noise.{key}", "number")
    if "receive" not in held:
        return model_set
    _need(model_set, "slicer.seed_offsets_mv", "numbers", 12)
    _need(model_set, "slicer.sigma_mv", "number")

    # pulses
    _need(model_set, "pulses.dt_ps", "number")
    _need(model_set, "pulses.t0_ps", "number")
    lengths = {len(_need(model_set, f"pulses.{g}", "numbers")) for g in STEPS + ("fext",)}
    if len(lengths) != 1:
        raise ModelSetError("the steps and the crosstalk pulse differ in length")
    if model_set["pulses"]["dt_ps"] <= 0:
        raise ModelSetError("pulses.dt_ps must be positive")
    _need(model_set, "pulses.temp_c", "number")

    # timing
    phase_codes = _need(model_set, "timing.phase_codes", "numbers")
    if list(phase_codes) != sorted(phase_codes) or phase_codes[0] != 0 or phase_codes[-1] != 127:
        raise ModelSetError("timing.phase_codes must rise from 0 to 127")
    delays = _need(model_set, "timing.phase_delay_ps", "numbers", count)
    if any(len(row) != len(phase_codes) for row in delays):
        raise ModelSetError("timing.phase_delay_ps needs one row per temperature, one value per code")
    strobe = _need(model_set, "timing.strobe_ps", "numbers", count)
    if any(len(row) != 4 for row in strobe):
        raise ModelSetError("timing.strobe_ps needs four phases per temperature")
    _need(model_set, "timing.tx_ps", "numbers", count)
    _need(model_set, "timing.frame_offset_ps", "number")
    if "slot_ps" in model_set["timing"]:
        slots = _need(model_set, "timing.slot_ps", "numbers", 4)
        if slots[0] != 0:
            raise ModelSetError("timing.slot_ps is taken against slot 0, so its first value must be 0")
    _need(model_set, "aggressors.swing_v", "number")
    _need(model_set, "aggressors.shifts", "numbers", 2)
    return model_set


# ------------------------------------------------------------------------------
# Temperature
# ------------------------------------------------------------------------------

def at_temp(rows, temp_c, temps=TEMPS_C):
    """Linear in temperature through the rows at 0 and 100 C. A set made at
    one temperature answers at that temperature only."""
    if len(temps) != len(rows):
        raise ModelSetError(f"{len(rows)} rows for the temperatures {list(temps)}")
    if len(temps) == 1:
        if abs(float(temp_c) - temps[0]) > TEMP_MATCH_C:
            raise ModelSetError(f"the model set holds {temps[0]:g} C only, not {float(temp_c):g} C")
        value = np.asarray(rows[0], dtype=float)
        return float(value) if value.ndim == 0 else value
    low, high = np.asarray(rows[0], dtype=float), np.asarray(rows[1], dtype=float)
    share = (float(temp_c) - temps[0]) / (temps[1] - temps[0])
    value = low + share * (high - low)
    return float(value) if value.ndim == 0 else value
