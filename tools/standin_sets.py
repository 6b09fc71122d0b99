#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# standin_sets.py  hand-typed stand-in model sets
# ------------------------------------------------------------------------------
"""Write stand-in model sets from hand-typed figures of the landed runs.

The figures come from the datasheet's block tables (cm_step full scale and
output resistance, phase_dly delay and range), from the nominal tt codes
(slice impedance by count, DAC references) and from the plan's assumed
pulse. They let the logic bench run before the characterization exists and
are replaced by the sets that tools/model_sets.py writes from ngspice runs.
"""

import argparse
import pathlib
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from segboostdq.model import modelset  # noqa: E402

UI = 62.5
DT = UI / 16
T0 = 0.0
LENGTH = 1024

# ------------------------------------------------------------------------------
# Hand-typed figures
# ------------------------------------------------------------------------------
#   r_pu, r_pd   one slice at VDDQ/2 at the corner temperature (ohm)
#   full_scale   cm_step full scale at 0.245 V (mA); rout at full scale (ohm)
#   delay0, step phase_dly code 0 delay and step, 7-bit (ps)
#   strobe, tx   strobe path to the phase_dly input, symbol launch to TX pad (ps)
CORNERS = {
    "tt":      dict(process="tt", vdd=0.700, temp=25,  rscale=1.00, cscale=1.00,
                    r_pu=2355, r_pd=2331, full_scale=5.40, rout=311,
                    delay0=65.0, step=1.15, strobe=150.0, tx=60.0),
    "ss_hot":  dict(process="ss", vdd=0.665, temp=100, rscale=1.15, cscale=1.15,
                    r_pu=2900, r_pd=2870, full_scale=5.16, rout=270,
                    delay0=90.0, step=1.75, strobe=185.0, tx=78.0),
    "ss_cold": dict(process="ss", vdd=0.665, temp=0,   rscale=1.15, cscale=1.15,
                    r_pu=2700, r_pd=2680, full_scale=4.95, rout=355,
                    delay0=81.0, step=1.70, strobe=175.0, tx=72.0),
    "ff_cold": dict(process="ff", vdd=0.735, temp=0,   rscale=0.85, cscale=0.85,
                    r_pu=2000, r_pd=1985, full_scale=5.78, rout=290,
                    delay0=51.0, step=0.80, strobe=120.0, tx=48.0),
}

# cursor weights from one UI before the main cursor, plan's assumed pulse with a tail
SST_CURSORS = [0.04, 0.60, 0.18, 0.05, 0.03, 0.02, 0.015, 0.010, 0.008, 0.006, 0.005, 0.004]
CM_CURSORS  = [0.05, 0.55, 0.20, 0.07, 0.04, 0.025, 0.018, 0.012, 0.009, 0.007, 0.005, 0.004]
FEXT_CURSORS = [0.008, 0.020, -0.018, -0.010]
PEAK_PS = 260.0

R_TC_PER_C     = 0.00075
DELAY_TC_PER_C = 0.0010
SINK_TC_PER_C  = -0.0002
SIGMA_MV       = 6.7


def step_pulse(cursors, peak_ps):
    """Pulse of a monotonic step through the cursor sums, so that the UI-spaced
    samples sum to 1 at every phase."""
    weights = np.asarray(cursors) / np.sum(cursors)
    knots = peak_ps + (np.arange(len(weights) + 1) - 2) * UI
    sums = np.concatenate(([0.0], np.cumsum(weights)))
    step = PchipInterpolator(knots, sums, extrapolate=False)
    time = T0 + DT * np.arange(LENGTH)

    def at(t):
        value = step(np.clip(t, knots[0], knots[-1]))
        return np.where(t < knots[0], 0.0, np.where(t > knots[-1], 1.0, value))

    return at(time) - at(time - UI)


def doublet(cursors, peak_ps):
    knots = peak_ps + (np.arange(len(cursors) + 2) - 2) * UI
    values = np.concatenate(([0.0], cursors, [0.0]))
    shape = PchipInterpolator(knots, values, extrapolate=False)
    time = T0 + DT * np.arange(LENGTH)
    return np.nan_to_num(shape(time))


def at_two(value_at_temp, temp, tc):
    base = value_at_temp / (1 + tc * temp)
    return [round(base, 4), round(base * (1 + tc * 100), 4)]


def standin(name, index):
    c = CORNERS[name]
    vdd = c["vdd"]
    codes = [0, 32, 64, 96, 127]
    delay = [[round((c["delay0"] + c["step"] * code) * (1 + DELAY_TC_PER_C * (t - c["temp"])), 3)
              for code in codes] for t in modelset.TEMPS_C]
    strobe = [[round(c["strobe"] * (1 + DELAY_TC_PER_C * (t - c["temp"])), 3)] * 4 for t in modelset.TEMPS_C]
    tx = [round(c["tx"] * (1 + DELAY_TC_PER_C * (t - c["temp"])), 3) for t in modelset.TEMPS_C]
    mid = c["delay0"] + c["step"] * 64
    frame_offset = PEAK_PS - (c["strobe"] + mid)
    sink = [[round(c["full_scale"] * code / 63 * (1 + SINK_TC_PER_C * (t - c["temp"])), 4)
             for code in (8, 16, 32, 63)] for t in modelset.TEMPS_C]
    offsets = np.round(np.random.default_rng(index + 1).normal(0.0, SIGMA_MV, 12), 1)
    return {
        "format": modelset.FORMAT,
        "generated": ("STAND-IN: hand-typed figures from the datasheet's block runs and the nominal "
                      "tt codes, written by tools/standin_sets.py; not from a characterization run"),
        "stand_in": True,
        "corner": {"name": name, "process": c["process"], "vdd": vdd, "temp_c": c["temp"],
                   "rscale": c["rscale"], "cscale": c["cscale"]},
        "runs": {},
        "ui_ps": UI,
        "temps_c": list(modelset.TEMPS_C),
        "slice": {"r_pu_ohm": at_two(c["r_pu"], c["temp"], R_TC_PER_C),
                  "r_pd_ohm": at_two(c["r_pd"], c["temp"], R_TC_PER_C),
                  "slope_pu_per_v": [-0.06, -0.06], "slope_pd_per_v": [0.06, 0.06]},
        "term": {"r_unit_ohm": at_two(c["r_pu"], c["temp"], R_TC_PER_C)},
        "channel": {"r_dc_ohm": 3.0},
        "replica": {"scale": 4.0, "rzq_ohm": 200.0},
        "current": {"codes": [8, 16, 32, 63], "sink_ma": sink, "push_ma": sink,
                    "sink_v": 0.245, "push_v": round(vdd - 0.245, 3),
                    "v_early_v": round(c["rout"] * c["full_scale"] * 1e-3, 3), "v_knee_v": 0.08},
        "dac": {"codes": [0, 255], "v": [round(vdd / 4, 5), round(vdd / 4 + 255 * 0.75 * vdd / 256, 5)]},
        "slicer": {"sigma_mv": SIGMA_MV, "seed_offsets_mv": [float(v) for v in offsets]},
        "pulses": {"temp_c": c["temp"], "t0_ps": T0, "dt_ps": DT,
                   "sst": [round(float(v), 6) for v in step_pulse(SST_CURSORS, PEAK_PS)],
                   "cm": [round(float(v), 6) for v in step_pulse(CM_CURSORS, PEAK_PS)],
                   "fext": [round(float(v), 6) for v in doublet(FEXT_CURSORS, PEAK_PS)]},
        "timing": {"phase_codes": codes, "phase_delay_ps": delay, "strobe_ps": strobe,
                   "tx_ps": tx, "frame_offset_ps": round(frame_offset, 3)},
        "bias": {"settle_ns": 15.0},
        "noise": {"rms_mv": 0.5, "jitter_rms_ps": 0.5, "cal_rms_mv": 0.3},
        "aggressors": {"swing_v": 0.42, "shifts": [42, 85]},
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(modelset.SETS))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for index, name in enumerate(modelset.CORNERS):
        modelset.dump(standin(name, index), out / f"{name}.json")
        print(f"wrote {out / (name + '.json')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
