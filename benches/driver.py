#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# driver.py  transmit path: edge timing, level linearity, DC levels
# ------------------------------------------------------------------------------
"""Transmit path at one corner: levels, impedance and edge timing at the TX pad."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from segboostdq import codes as codebook  # noqa: E402
from segboostdq import driverdeck, lanedeck, linearity, spice, training, waveform  # noqa: E402
from segboostdq.model import characterize  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", help="a code file in place of training, for design work")
    parser.add_argument("--skip-transient", action="store_true", help="DC decks only")
    args = parser.parse_args()

    try:
        header, netlist, folder, _ = spice.signoff_environment()
    except spice.SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        if args.codes:
            codes = codebook.load(args.codes)
        else:
            _, codes, _ = training.bench_codes(folder, "benches/driver.py", steps="transmit")
    except (characterize.CharacterizationError, spice.SpiceError, training.TrainingError,
            codebook.CodeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key in ("count_pu", "count_pd", "post_count"):
        print(f"code_{key} = {codes[key]}")
    for index, value in enumerate(codes["cm_c"]):
        print(f"code_cm_c{index} = {value}")
    ui = lanedeck.UI_PS * 1e-12
    lines = []
    cpu_start = spice.child_cpu_seconds()
    try:
        # DC levels, post tap at zero
        swing, levels = driverdeck.swing_mvpp(folder, header, netlist, codes)
        ratio, steps = driverdeck.level_ratio(levels)
        ohms = driverdeck.output_impedance(folder, header, netlist, dict(codes, tapen=0), levels)
        lines += [f"swing_mvpp = {swing:.2f}",
                  f"level_ratio = {ratio:.4f}",
                  f"levels_held = {len(levels)}",
                  *[f"level{k}_mv = {v * 1e3:.2f}" for k, v in enumerate(levels)],
                  *[f"step{k}_mv = {v * 1e3:.2f}" for k, v in enumerate(steps)],
                  f"zout_min_ohm = {min(ohms):.2f}",
                  f"zout_max_ohm = {max(ohms):.2f}",
                  f"zout_levels = {len(ohms)}",
                  *[f"zout{k}_ohm = {v:.2f}" for k, v in enumerate(ohms)]]
        cpu_dc = spice.child_cpu_seconds() - cpu_start

        if not args.skip_transient:
            symbols = driverdeck.sent_symbols()
            stop_ps = driverdeck.stop_time_ps()

            def build(solver, node_file, nodeset_file):
                text, _ = driverdeck.transient(header, netlist, codes, symbols, stop_ps, "driver.dat",
                                               solver, node_file, nodeset_file)
                return text

            _, probes = driverdeck.transient(header, netlist, codes, symbols, stop_ps, "driver.dat")
            retries, transient = spice.run_klu(build, folder, "driver", 1800, "driver_transient_done")
            log = folder / f"{transient}.log"
            points = lanedeck.time_points(log.read_text())
            data = waveform.read_wrdata(folder / "driver.dat", probes)
            boundary, counted = driverdeck.pad_timing(data["time"], data["v(txpad)"], symbols)
            found = linearity.edges(data["time"], data["v(txpad)"], counted, boundary, ui)
            spread, classes, edge_count = linearity.edge_spread(found)
            skew, slots, slot_edges = linearity.slot_skew(found)
            level_timing, _, _ = linearity.edge_spread(linearity.without_slot_skew(found))
            samples = np.interp(boundary + (np.arange(len(counted)) + 0.5) * ui,
                                data["time"], data["v(txpad)"])
            error, pairs, fitted, _ = linearity.level_error(samples, counted)
            latency = boundary - driverdeck.first_departure_ps() * 1e-12
            lines += [f"operating_point_retries = {retries}",
                      f"transient_ps = {stop_ps:.1f}",
                      f"time_points = {points}",
                      f"pad_latency_ps = {latency * 1e12:.2f}",
                      f"edge_spread_ps = {spread * 1e12:.2f}",
                      f"edges_measured = {edge_count}",
                      f"transition_classes = {len(classes)}",
                      *[f"edge_{a}{b}_ps = {v * 1e12:+.2f}" for (a, b), v in sorted(classes.items())],
                      f"edge_spread_slots_out_ps = {level_timing * 1e12:.2f}",
                      f"slot_skew_ps = {skew * 1e12:.2f}",
                      f"slot_edges = {slot_edges}",
                      *[f"slot{q}_ps = {v * 1e12:+.2f}" for q, v in slots.items()],
                      f"level_error_mv = {error * 1e3:.2f}",
                      f"level_symbols = {fitted}",
                      f"level_pairs = {len(pairs)}"]
            (folder / "driver.dat").unlink()
    except (spice.SpiceError, waveform.WaveformError, codebook.CodeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"ngspice_dc_cpu_s = {cpu_dc:.0f}")
    print(f"ngspice_cpu_s = {spice.child_cpu_seconds() - cpu_start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
