#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_bathtub.py  model error-rate bathtubs at the slow corners
# ------------------------------------------------------------------------------
"""Draw doc/bathtub.png from the committed model sets of the slow corners."""

import argparse
import math
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from segboostdq import codes as codebook  # noqa: E402
from segboostdq import training  # noqa: E402
from segboostdq.model import bathtub, modelset  # noqa: E402

OUTPUT = ROOT / "doc" / "bathtub.png"
CORNERS = ("ss_hot", "ss_cold")
TARGET = 1e-12
FLOOR = 1e-40
PHASE_PS = np.arange(-32.0, 32.0 + 1e-9, 0.5)
REFERENCE_MV = np.arange(-40.0, 40.0 + 1e-9, 0.5)
COLOURS = ("tab:blue", "tab:orange", "tab:green")


def set_commit(corner):
    path = modelset.SETS / f"{corner}.json"
    result = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    commit = result.stdout.strip()
    if result.returncode != 0 or not commit:
        raise SystemExit(f"error: {path} has no commit, so the plot cannot name its source")
    return commit


def trained_codes(model_set, corner):
    result = training.train(model_set, model_set["corner"]["temp_c"], seed=1,
                            workdir=ROOT / "build" / "bathtub" / corner)
    if not result["train_done"] or result["cal_fail"]:
        raise SystemExit(f"error: training on the {corner} set did not finish (cal_fail {result['cal_fail']})")
    codes = {key: result[key] for key in codebook.KEYS if key in result}
    codebook.check(codes)
    return codes


def span_text(span, unit):
    if span is None:
        return "none"
    return f"{span[0]:+.1f} to {span[1]:+.1f} {unit}"


def corner_figures(corner):
    model_set = modelset.load_corner(corner)
    noise_mv, jitter_ps = bathtub.set_noise(model_set)
    codes = trained_codes(model_set, corner)
    pattern = bathtub.LanePattern(model_set, codes)
    phase = bathtub.phase_bathtub(pattern, noise_mv, jitter_ps, PHASE_PS)
    reference = bathtub.reference_bathtub(pattern, noise_mv, jitter_ps, REFERENCE_MV)
    centre = bathtub.eye_error_rates(pattern.chances(noise_mv, jitter_ps))

    print(f"{corner}_symbols = {len(pattern.symbols)}")
    print(f"{corner}_noise_mv = {noise_mv:.3f}")
    print(f"{corner}_jitter_ps = {jitter_ps:.3f}")
    print(f"{corner}_codes_vref = {codes['vref']}")
    print(f"{corner}_codes_phase = {codes['phase']}")
    print(f"{corner}_log10_ber_trained = {math.log10(max(centre.sum(), FLOOR)):.1f}")
    for e in range(3):
        print(f"{corner}_eye{e}_log10_ber_trained = {math.log10(max(centre[e], FLOOR)):.1f}")
        span = bathtub.open_span(REFERENCE_MV, reference[:, e], TARGET)
        print(f"{corner}_eye{e}_reference_span_1e-12 = {span_text(span, 'mV')}")
        best = int(np.argmin(reference[:, e]))
        print(f"{corner}_eye{e}_lowest_reference = {REFERENCE_MV[best]:+.1f} mV, "
              f"log10 BER {math.log10(max(reference[best, e], FLOOR)):.1f}")
    total = phase.sum(axis=1)
    span = bathtub.open_span(PHASE_PS, total, TARGET)
    print(f"{corner}_phase_span_1e-12 = {span_text(span, 'ps')}")
    best = int(np.argmin(total))
    print(f"{corner}_lowest_phase = {PHASE_PS[best]:+.1f} ps, log10 BER {math.log10(max(total[best], FLOOR)):.1f}")
    print(f"{corner}_phase_offsets = {len(PHASE_PS)}")
    print(f"{corner}_reference_offsets = {len(REFERENCE_MV)}")
    return {"set": model_set, "noise_mv": noise_mv, "jitter_ps": jitter_ps, "phase": phase,
            "reference": reference, "ui_ps": pattern.ui_ps, "commit": set_commit(corner)}


def draw(results, output):
    figure, axes = plt.subplots(2, len(results), figsize=(6.0, 4.4), sharey=True)
    for column, (corner, found) in enumerate(results.items()):
        top, bottom = axes[0, column], axes[1, column]
        for e in range(3):
            top.plot(PHASE_PS / found["ui_ps"], np.log10(np.maximum(found["phase"][:, e], FLOOR)),
                     color=COLOURS[e], linewidth=1.0, label=f"eye {e}")
            bottom.plot(REFERENCE_MV, np.log10(np.maximum(found["reference"][:, e], FLOOR)),
                        color=COLOURS[e], linewidth=1.0, label=f"eye {e}")
        top.plot(PHASE_PS / found["ui_ps"], np.log10(np.maximum(found["phase"].sum(axis=1), FLOOR)),
                 color="black", linewidth=0.8, linestyle="--", label="all")
        temp = found["set"]["noise"]["temp_c"]
        top.set_title(f"{corner}: sigma_v {found['noise_mv']:.2f} mV, sigma_t {found['jitter_ps']:.2f} ps\n"
                      f"(model set {found['commit']}, noise block runs at {temp:g} C)", fontsize=7)
        top.set_xlabel("sampling phase from the trained instant (UI)", fontsize=7)
        bottom.set_xlabel("reference from the trained threshold (mV)", fontsize=7)
        for axis in (top, bottom):
            axis.axhline(math.log10(TARGET), color="0.5", linewidth=0.6)
            axis.axvline(0.0, color="0.8", linewidth=0.6)
            axis.set_ylim(-20, 0)
            axis.tick_params(labelsize=7)
            axis.grid(alpha=0.3)
        if column == 0:
            top.set_ylabel("log10 BER estimate", fontsize=7)
            bottom.set_ylabel("log10 BER estimate", fontsize=7)
            top.legend(fontsize=6, loc="lower left")
    figure.suptitle("Error-rate estimate of the lane model, trained codes, lane pattern with neighbours",
                    fontsize=8)
    figure.tight_layout()
    figure.text(0.995, 0.005, "drawn by tools/plot_bathtub.py", ha="right", va="bottom", fontsize=5, color="0.5")
    figure.savefig(output, dpi=72)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args()
    try:
        results = {corner: corner_figures(corner) for corner in CORNERS}
    except (bathtub.BathtubError, modelset.ModelSetError, training.TrainingError,
            codebook.CodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    draw(results, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
