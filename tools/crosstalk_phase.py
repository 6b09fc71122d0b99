#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crosstalk_phase.py  model eye against neighbour phase at each corner
# ------------------------------------------------------------------------------

"""Draw doc/crosstalk_phase.png from the committed model sets and codes trained on them."""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib                                               # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                 # noqa: E402
import numpy as np                                              # noqa: E402

from segboostdq import codes as codebook                        # noqa: E402
from segboostdq import training                                 # noqa: E402
from segboostdq.model import lanemodel, modelset                # noqa: E402

OUTPUT = ROOT / "doc" / "crosstalk_phase.png"
POINTS_PER_UI = 64


def trained_codes(model_set, corner):
    trained = training.train(model_set, model_set["corner"]["temp_c"], seed=1,
                             workdir=ROOT / "build" / "crosstalk_phase" / corner)
    if not trained["train_done"]:
        raise training.TrainingError(f"training at {corner} ended without train_done "
                                     f"(cal_fail {trained['cal_fail']}, step {trained['fail_step']})")
    codes = {key: trained[key] for key in codebook.KEYS if key in trained}
    codes["cm_c"] = codebook.port_levels(codes["cm_c"])
    codebook.check(codes)
    return codes


def sweep(model_set, codes):
    """Smallest of the three eyes at each neighbour phase over one UI, in mV."""
    ui = model_set["ui_ps"]
    phases = np.linspace(-0.5, 0.5, POINTS_PER_UI + 1)
    heights = []
    for phase in phases:
        eyes, counted = lanemodel.lane_pattern_eyes(model_set, codes, phase_ps=phase * ui)
        if counted != 127:
            raise ValueError(f"the pattern counted {counted} symbols, not 127")
        heights.append(min(eyes["heights"]) * 1e3)
    return phases, np.array(heights)


def source_commit():
    try:
        found = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h", "--",
                                "segboostdq/model/sets"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return found.stdout.strip() or "an unknown commit"


def main():
    figure, axes = plt.subplots(2, 2, figsize=(8.0, 6.0), sharex=True)
    rows = []
    for axis, corner in zip(axes.flat, modelset.CORNERS):
        model_set = modelset.load_corner(corner)
        try:
            codes = trained_codes(model_set, corner)
        except (training.TrainingError, codebook.CodeError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        phases, heights = sweep(model_set, codes)
        bench = heights[len(phases) // 2]
        worst = int(np.argmin(heights))
        rows.append((corner, bench, heights[worst], phases[worst], lanemodel.tx_delay_ps(model_set), codes))

        axis.plot(phases, heights, color="tab:blue", linewidth=1.2)
        axis.axhline(16.0, color="tab:red", linewidth=0.8, linestyle="--", label="eye_height row, 16 mV")
        axis.plot([0.0], [bench], "o", color="black", label=f"lane bench, {bench:.1f} mV")
        axis.plot([phases[worst]], [heights[worst]], "v", color="tab:orange",
                  label=f"worst, {heights[worst]:.1f} mV at {phases[worst]:+.3f} UI")
        axis.set_title(f"{corner}, TX delay {lanemodel.tx_delay_ps(model_set):.1f} ps", fontsize=8)
        axis.set_ylim(0.0, max(60.0, float(heights.max()) + 5.0))
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6, loc="lower center")
    for axis in axes[1]:
        axis.set_xlabel("neighbour TX end after victim TX pad (UI)")
    for axis in axes[:, 0]:
        axis.set_ylabel("smallest eye height (mV)")

    figure.suptitle("Smallest far-pad eye against neighbour phase, lane PRBS7 pattern (model)\n"
                    f"committed model sets of {source_commit()}, controller codes trained on each, "
                    "tools/crosstalk_phase.py", fontsize=8, y=0.995)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=110)

    for corner, bench, worst, phase, tx, codes in rows:
        print(f"{corner}: bench {bench:.2f} mV, worst {worst:.2f} mV at {phase:+.3f} UI, tx_delay {tx:.1f} ps, "
              f"127 symbols, {POINTS_PER_UI + 1} phases, codes count {codes['count_pu']}/{codes['count_pd']} "
              f"cm_c {codes['cm_c']} cm_p {codes['cm_p']} tapen {codes['tapen']}")
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
