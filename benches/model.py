#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  lane model at one corner, with training
# ------------------------------------------------------------------------------
"""Lane model at one corner: training, idle exit and a 0 to 100 C ramp."""

import json
import math
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from segboostdq import spice  # noqa: E402
from segboostdq.model import characterize, lanemodel, noise  # noqa: E402


def print_figures(model_set, codes):
    timing = model_set["timing"]
    print(f"nominal_slice_count = {model_set['pulses']['nominal_count']}")
    for index, temp in enumerate(model_set["temps_c"]):
        tag = f"{temp:g}c"
        print(f"slice_pullup_ohm_{tag} = {model_set['slice']['r_pu_ohm'][index]:.1f}")
        print(f"slice_pulldown_ohm_{tag} = {model_set['slice']['r_pd_ohm'][index]:.1f}")
        print(f"current_full_scale_ma_{tag} = {model_set['current']['sink_ma'][index][-1]:.3f}")
        step, span = lanemodel.phase_step_ps(model_set, temp)
        print(f"phase_range_ps_{tag} = {span:.1f}")
        print(f"phase_step_max_ps_{tag} = {step:.2f}")
        print(f"tx_delay_ps_{tag} = {timing['tx_ps'][index]:.1f}")
        print(f"strobe_delay_ps_{tag} = {sum(timing['strobe_ps'][index]) / 4:.1f}")
    print(f"phase_codes_run = {len(timing['phase_codes'])}")
    print(f"bias_settle_ns = {model_set['bias']['settle_ns']:.2f}")
    before, after = model_set["dac"]["step_codes"]
    print(f"dac_step_codes = {abs(after - before)}")
    print(f"dac_settle_tau_ns = {model_set['dac']['settle_tau_ns']:.4f}")
    print(f"dac_settle_ns = {model_set['dac']['settle_ns']:.3f}")
    print(f"slicer_offset_mv = {model_set['slicer']['offset_mv']:.2f}")
    print(f"slicer_sigma_assumed_mv = {model_set['slicer']['sigma_mv']:.2f}")
    for line in noise.report_lines(model_set["noise"]):
        print(line)

    # reference codes at the corner, then held over temperature
    plant = lanemodel.settled_plant(model_set, codes)
    rows = lanemodel.budget(plant)
    counted = rows[0]["symbols"]
    print(f"symbols_counted = {counted}")
    for row in rows:
        e = row["eye"]
        print(f"eye{e}_height_mv = {row['height_mv']:.2f}")
        print(f"eye{e}_width_ui = {row['width_ui']:.3f}")
        print(f"eye{e}_isi_mv = {row['isi_mv']:.2f}")
        print(f"eye{e}_fext_mv = {row['fext_mv']:.2f}")
        print(f"eye{e}_peak_distortion_mv = {row['peak_distortion_mv']:.2f}")
        ber = max(row["ber"], 1e-99)
        print(f"eye{e}_log10_ber_estimate = {math.log10(ber):.1f}")
    print(f"eye_height_mv = {min(r['height_mv'] for r in rows):.2f}")
    print(f"middle_eye_lane_pattern_mv = {lanemodel.lane_middle_eye_mv(model_set, codes)[0]:.2f}")
    for temp in model_set["temps_c"]:
        held = lanemodel.settled_plant(model_set, codes, temp)
        heights = [row["height_mv"] for row in lanemodel.budget(held)]
        print(f"eye_height_mv_codes_held_{temp:g}c = {min(heights):.2f}")


def main():
    try:
        header, netlist, folder, _ = spice.signoff_environment()
    except spice.SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        corner = characterize.Corner.from_environment(folder)
    except characterize.CharacterizationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        model_set = characterize.characterize(corner, "benches/model.py")
    except (characterize.CharacterizationError, spice.SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    pathlib.Path(folder, "model_set.json").write_text(json.dumps(model_set, indent=1) + "\n")
    print(f"block_runs = {len(corner.cpu_s)}")
    print(f"block_runs_cpu_s = {sum(corner.cpu_s.values()):.0f}")
    print(f"block_runs_default_solver = {len(corner.fallbacks)}")

    codes = lanemodel.reference_codes(model_set)
    print_figures(model_set, codes)

    try:
        from segboostdq import training
    except ImportError:
        print("error: segboostdq.training (the controller's training on the model) is not built, "
              "so idle_exit_errors and ramp_level_ratio_min are not measured", file=sys.stderr)
        return 1
    try:
        return run_training(training, model_set, pathlib.Path(folder))
    except training.TrainingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def level_ratio(levels_mv):
    steps = [b - a for a, b in zip(levels_mv, levels_mv[1:])]
    if len(steps) != 3 or min(steps) <= 0:
        return 0.0
    return min(steps) / (sum(steps) / 3)


def run_training(training, model_set, folder):
    """Idle at 0 C, warm to 100 C in idle, exit without retraining and check
    traffic; then train at 0 C and ramp to 100 C over refresh windows.

    A training that ends in cal-fail is a result. The controller then stops
    and takes no idle request, so idle exit is not measured, and the ramp
    holds the codes it left over the temperatures with no window served."""
    before = resource_seconds()
    idle, ramp = training.idle_exit_and_ramp(model_set, 0.0, 100.0, seed=1, workdir=folder / "training",
                                             build_dir=folder / "sim_build")
    codes = ramp["codes"]
    cal_fail = training.report_training(codes)

    if idle is None:
        if not cal_fail:
            print("error: idle exit did not run after a clean training", file=sys.stderr)
            return 1
        print(f"note: the controller stopped at step {codes['fail_step']}, so idle exit is not "
              "measured", file=sys.stderr)
        print("idle_exit_bits = 0")
    else:
        if idle["words"] <= 0:
            print("error: no traffic words were checked after idle exit", file=sys.stderr)
            return 1
        print(f"idle_exit_errors = {idle['errors']}")
        print(f"idle_exit_bits = {32 * idle['words']}")
        print(f"idle_exit_decisions = {idle['decisions']}")
        print(f"idle_exit_cal_fail = {int(bool(idle['cal_fail']))}")

    windows = ramp["windows"]
    ratios = [level_ratio(w["lanes"]["0"]["levels_mv"]) for w in windows if "levels_mv" in w["lanes"]["0"]]
    if not ratios:
        print("error: the ramp returned no held levels", file=sys.stderr)
        return 1
    temps = [w["lanes"]["0"]["temp_c"] for w in windows]
    served = sum(1 for w in windows if w["served"])
    decisions = sum(w["decisions"] for w in windows)
    print(f"ramp_level_ratio_min = {min(ratios):.4f}")
    print(f"ramp_windows = {len(ratios)}")
    print(f"ramp_windows_served = {served}")
    print(f"ramp_temp_first_c = {min(temps):.1f}")
    print(f"ramp_temp_last_c = {max(temps):.1f}")
    print(f"ramp_decisions = {decisions}")
    if decisions > 0:
        print(f"ramp_errors = {sum(w['errors']['0'] for w in windows)}")
    print(f"ramp_train_done = {int(bool(codes['train_done']))}")
    print(f"training_cpu_s = {resource_seconds() - before:.0f}")
    return 0


def resource_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in usage)


if __name__ == "__main__":
    sys.exit(main())
