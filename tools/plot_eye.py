#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_eye.py  far-pad eye plot of a lane run
# ------------------------------------------------------------------------------
"""Draw the far-pad eye of a kept lane run (lane.dat) into a small PNG."""

import argparse
import pathlib
import sys

import matplotlib
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from segboostdq import eye, lanedeck, waveform  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="lane.dat of a lane run kept with SEGBOOSTDQ_KEEP_WAVES=1")
    parser.add_argument("--out", default=str(ROOT / "doc" / "eye_tt.png"))
    parser.add_argument("--title", default="far-pad eye, tt, schematic, 127 symbols")
    args = parser.parse_args()

    data = waveform.read_wrdata(args.data, ["v(rxpad)"])
    symbols, _ = lanedeck.sent_symbols()
    counted = symbols[lanedeck.LEAD_SYMBOLS:lanedeck.LEAD_SYMBOLS + lanedeck.COUNTED_SYMBOLS]
    ui = lanedeck.UI_PS * 1e-12
    t_first, t_last = lanedeck.eye_window()
    t0 = eye.align(data["time"], data["v(rxpad)"], counted, ui, t_first, t_last)
    eyes = eye.pam4_eye(data["time"], data["v(rxpad)"], counted, t0, ui)

    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    centre = np.mean(eyes["phases"])
    offsets = np.linspace(-ui, ui, 129)
    for index in range(1, len(counted) - 1):
        times = t0 + index * ui + centre + offsets
        axes.plot(offsets * 1e12, np.interp(times, data["time"], data["v(rxpad)"]) * 1e3,
                  color="tab:blue", linewidth=0.4, alpha=0.5)
    for k in range(3):
        axes.axhline(eyes["thresholds"][k] * 1e3, color="tab:red", linewidth=0.6)
        axes.text(-ui * 1e12, eyes["thresholds"][k] * 1e3 + 2,
                  f"eye {k}: {eyes['heights'][k] * 1e3:.1f} mV, {eyes['widths'][k]:.3f} UI", fontsize=7)
    axes.set_xlabel("time from the eye centre (ps)")
    axes.set_ylabel("far pad (mV)")
    axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=72)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
