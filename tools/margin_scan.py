#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# margin_scan.py  software-slicer margins of one lane run
# ------------------------------------------------------------------------------
"""Scan a software slicer on the far pad of a kept lane run around its
trained instants and references, and draw the symbol errors."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from segboostdq import decisions, lanedeck, margins  # noqa: E402
from segboostdq.model import modelset  # noqa: E402

PHASE_PS = np.arange(-40.0, 40.0 + 1e-9, 0.5)
THRESHOLD_MV = np.arange(-60.0, 60.0 + 1e-9, 0.5)
COARSE_MV = np.arange(-60.0, 60.0 + 1e-9, 1.0)
COLOURS = ("tab:blue", "tab:orange", "tab:green")


def phase_step_ps(model_set, codes):
    """Delay of one phase code at the trained codes, averaged over the phases."""
    timing = model_set["timing"]
    delays = modelset.at_temp(timing["phase_delay_ps"], model_set["corner"]["temp_c"], model_set["temps_c"])
    slope = np.diff(delays) / np.diff(timing["phase_codes"])
    spans = np.searchsorted(timing["phase_codes"], codes["phase"], side="right") - 1
    spans = np.clip(spans, 0, len(slope) - 1)
    return float(np.mean(slope[spans]))


def dac_step_mv(model_set, vref):
    dac = model_set["dac"]
    slope = np.diff(dac["v"]) / np.diff(dac["codes"])
    spans = np.clip(np.searchsorted(dac["codes"], vref, side="right") - 1, 0, len(slope) - 1)
    return float(np.mean(slope[spans])) * 1e3


def span_text(span, scale, unit, limits, step):
    if span is None:
        return "none (errors at the trained point)"
    ends = []
    for value, limit in zip(span, limits):
        mark = "beyond " if abs(value - limit) < 1e-9 else ""
        ends.append(f"{mark}{value:+.1f}")
    width = span[1] - span[0]
    return f"{ends[0]} to {ends[1]} {unit} ({width:.1f} {unit}, {width / scale:.1f} codes, step {step:g})"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a lane run kept with SEGBOOSTDQ_KEEP_WAVES=1")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--commit", required=True, help="commit the lane ran on, for the title")
    parser.add_argument("--out", help="PNG, default doc/margin_scan_CORNER.png")
    args = parser.parse_args()
    out = pathlib.Path(args.out or ROOT / "doc" / f"margin_scan_{args.corner}.png")

    try:
        data, codes, model_set = margins.load_run(args.run)
        if model_set["corner"]["name"] != args.corner:
            raise margins.MarginError(f"the run's model set is of {model_set['corner']['name']}, "
                                      f"not {args.corner}")
        vdd = float(model_set["corner"]["vdd"])
        sent, _ = lanedeck.sent_symbols()
        _, own, bubbles, _, _ = lanedeck.measure(data, sent, vdd)
        thresholds = margins.trained_thresholds(model_set, codes["vref"])
        clocks = [data[f"v(cks{q})"] for q in range(margins.PHASES)]
        reach = (PHASE_PS.max() + lanedeck.UI_PS) * 1e-12
        scan = margins.Scan(data["time"], data["v(rxpad)"], clocks, thresholds, sent, vdd, reach)
        phase = scan.phase_scan(PHASE_PS * 1e-12)
        by_eye = [scan.threshold_scan(THRESHOLD_MV * 1e-3, e) for e in range(margins.EYES)]
    except (margins.MarginError, modelset.ModelSetError, decisions.AlignmentError, ValueError,
            KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    trained = scan.trained
    step_ps = phase_step_ps(model_set, codes)
    step_mv = dac_step_mv(model_set, codes["vref"])
    print(f"slicer_bits_compared = {own['bits_compared']}")
    print(f"slicer_bit_errors = {own['bit_errors']}")
    print(f"slicer_symbol_errors = {own['symbol_errors']}")
    print(f"slicer_bubbles = {bubbles}")
    print(f"software_bits_compared = {trained['bits_compared']}")
    print(f"software_bit_errors = {trained['bit_errors']}")
    print(f"software_symbol_errors = {trained['symbol_errors']}")
    print(f"software_bubbles = {trained['bubbles']}")
    print(f"software_latency_symbols = {scan.offset}")
    print(f"software_edges = {sum(len(e) for e in scan.edges)}")
    print(f"phase_code_ps = {step_ps:.3f}")
    print(f"dac_code_mv = {step_mv:.3f}")
    phase_span = margins.zero_span(PHASE_PS, phase)
    print(f"phase_points = {len(PHASE_PS)}")
    print(f"phase_zero_error_span = "
          f"{span_text(phase_span, step_ps, 'ps', (PHASE_PS[0], PHASE_PS[-1]), PHASE_PS[1] - PHASE_PS[0])}")
    print(f"threshold_points = {len(THRESHOLD_MV)}")
    for e in range(margins.EYES):
        span = margins.zero_span(THRESHOLD_MV, by_eye[e])
        text = span_text(span, step_mv, "mV", (THRESHOLD_MV[0], THRESHOLD_MV[-1]), THRESHOLD_MV[1] - THRESHOLD_MV[0])
        print(f"eye{e}_threshold_zero_error_span = {text}")

    # each phase's instants, and each slicer's reference, moved alone
    limits_ps = (PHASE_PS[0], PHASE_PS[-1])
    limits_mv = (THRESHOLD_MV[0], THRESHOLD_MV[-1])
    for q in range(margins.PHASES):
        span = margins.zero_span(PHASE_PS, scan.phase_scan(PHASE_PS * 1e-12, phase_index=q))
        print(f"phase{q}_code = {codes['phase'][q]}")
        print(f"phase{q}_zero_error_span = {span_text(span, step_ps, 'ps', limits_ps, PHASE_PS[1] - PHASE_PS[0])}")
        for e in range(margins.EYES):
            slicer = margins.EYES * q + e
            counts = scan.threshold_scan(COARSE_MV * 1e-3, e, q)
            span = margins.zero_span(COARSE_MV, counts)
            print(f"slicer{slicer}_reference_mv = {thresholds[q][e] * 1e3:.1f} (code {codes['vref'][slicer]})")
            print(f"slicer{slicer}_zero_error_span = "
                  f"{span_text(span, step_mv, 'mV', limits_mv, COARSE_MV[1] - COARSE_MV[0])}")

    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), sharey=True)
    axes[0].plot(PHASE_PS, phase, color="black", linewidth=1.0, drawstyle="steps-mid")
    axes[0].set_xlabel("sampling instant from the slicer clock's edge (ps)", fontsize=7)
    axes[0].set_ylabel(f"symbol errors of {lanedeck.COUNTED_SYMBOLS}", fontsize=7)
    for e in range(margins.EYES):
        axes[1].plot(THRESHOLD_MV, by_eye[e], color=COLOURS[e], linewidth=1.0, drawstyle="steps-mid",
                     label=f"eye {e}")
    axes[1].set_xlabel("eye's references from the trained codes (mV)", fontsize=7)
    axes[1].legend(fontsize=6)
    for axis in axes:
        axis.axvline(0.0, color="0.7", linewidth=0.6)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_title(f"software slicer at the trained point: {trained['symbol_errors']} symbol errors\n"
                      f"slicers: {own['bit_errors']} bit, {own['symbol_errors']} symbol errors "
                      f"of {own['bits_compared']} bits", fontsize=7)
    axes[1].set_title(f"phase code {step_ps:.2f} ps, DAC code {step_mv:.2f} mV (run's model set)", fontsize=7)
    figure.suptitle(f"Far-pad margin scan, lane run at {args.corner}, schematic, commit {args.commit}",
                    fontsize=8)
    figure.tight_layout()
    figure.text(0.995, 0.005, "drawn by tools/margin_scan.py", ha="right", va="bottom", fontsize=5, color="0.5")
    figure.savefig(out, dpi=72)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
