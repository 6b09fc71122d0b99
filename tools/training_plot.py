#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# training_plot.py  codes of lane 0 against training step
# ------------------------------------------------------------------------------

"""Draw doc/training_trace.png from a training on the tt model set."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib                                               # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                 # noqa: E402

from segboostdq import training                                 # noqa: E402
from segboostdq.model import modelset                           # noqa: E402

OUTPUT = ROOT / "doc" / "training_trace.png"


def main():
    model_set = modelset.load_corner("tt")
    result = training.train(model_set, model_set["corner"]["temp_c"], seed=1,
                            workdir=ROOT / "build" / "training_plot")
    trace = result["trace"]
    if not trace or not result["train_done"]:
        print(f"training at tt did not finish (cal_fail {result['cal_fail']})", file=sys.stderr)
        return 1

    words = [row["word"] for row in trace]
    figure, axes = plt.subplots(3, 1, figsize=(7.0, 6.0), sharex=True)

    axes[0].step(words, [row["count_pu"] for row in trace], where="post", label="count_pu")
    axes[0].step(words, [row["count_pd"] for row in trace], where="post", label="count_pd")
    for level in range(3):
        axes[0].step(words, [row["cm_c"][level] for row in trace], where="post", label=f"C{level}")
    axes[0].set_ylabel("count, code")

    for slicer in (0, 1, 2):
        axes[1].step(words, [row["vref"][slicer] for row in trace], where="post", label=f"vref {slicer}")
    axes[1].set_ylabel("vref code")

    for phase in range(4):
        axes[2].step(words, [row["phase"][phase] for row in trace], where="post", label=f"phase {phase}")
    axes[2].set_ylabel("phase code")
    axes[2].set_xlabel("word (1 ns)")

    # Step boundaries
    for axis in axes:
        previous = None
        for row in trace:
            if row["step"] != previous:
                axis.axvline(row["word"], color="0.85", linewidth=0.8, zorder=0)
                if axis is axes[0]:
                    axis.text(row["word"], 1.02, row["step"], rotation=60, fontsize=6,
                              transform=axis.get_xaxis_transform())
                previous = row["step"]
        axis.legend(fontsize=6, loc="center right")
        axis.grid(alpha=0.3)

    figure.suptitle("dq_byte_ctrl training on the tt model set, lane 0", fontsize=9, y=0.995)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=110)
    print(f"wrote {OUTPUT.relative_to(ROOT)} from {len(trace)} code changes over {result['words']} words")
    return 0


if __name__ == "__main__":
    sys.exit(main())
