#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lane.py  transistor lane: PRBS7 through pads and channel
# ------------------------------------------------------------------------------
"""Transistor lane at one corner with the codes trained on the model."""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from segboostdq import codes as codebook  # noqa: E402
from segboostdq import lanedeck, spice, training, waveform  # noqa: E402
from segboostdq.model import characterize, lanemodel, modelset  # noqa: E402


# Solvers tried in turn on each half of the lane. KLU's operating point of
# the transmit half failed at ss_cold and needed source stepping at ss_hot
# (59 CPU s), while the default solver's took 32 to 42 s at every corner.
OP_PARTS = (("receive", ("klu", "")), ("transmit", ("",)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", help="a code file in place of training, for design work")
    args = parser.parse_args()

    try:
        header, netlist, folder, vdd = spice.signoff_environment()
    except spice.SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    folder_path = pathlib.Path(folder)

    # codes: the controller's training on the model of this corner
    model_set = None
    try:
        if args.codes:
            codes = codebook.load(args.codes)
        else:
            # The lane prints no noise figure and the Plant trains on the
            # assumed noise, so the five noise runs are left to the model bench
            model_set, codes, _ = training.bench_codes(folder_path, "benches/lane.py", noise_runs=False)
    except (characterize.CharacterizationError, spice.SpiceError, training.TrainingError,
            codebook.CodeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    # neighbours in step at the TX pads, from the launch run of the corner
    try:
        tx_delay_ps = neighbour_timing(model_set)
    except (modelset.ModelSetError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    symbols, _ = lanedeck.sent_symbols()
    stop_ps = lanedeck.stop_time_ps()
    data_file = "lane.dat"
    try:
        cpu_before = spice.child_cpu_seconds()
        probes, retries, transient = run_lane(header, netlist, codes, vdd, symbols, stop_ps, data_file,
                                              folder_path, tx_delay_ps)
        cpu_s = spice.child_cpu_seconds() - cpu_before
        log = folder_path / f"{transient}.log"
        points = lanedeck.time_points(log.read_text())
        data = waveform.read_wrdata(pathlib.Path(folder) / data_file, probes)
        eyes, result, bubbles, pj, t0 = lanedeck.measure(data, symbols, vdd)
    except (spice.SpiceError, waveform.WaveformError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        # waveforms are large; SEGBOOSTDQ_KEEP_WAVES=1 keeps them for the eye plot
        target = pathlib.Path(folder) / data_file
        if target.exists() and os.environ.get("SEGBOOSTDQ_KEEP_WAVES") != "1":
            target.unlink()

    heights = [h * 1e3 for h in eyes["heights"]]
    widths = list(eyes["widths"])
    print(f"bits_compared = {result['bits_compared']}")
    print(f"bit_errors = {result['bit_errors']}")
    print(f"symbol_errors = {result['symbol_errors']}")
    print(f"bubbles = {bubbles}")
    print(f"latency_symbols = {result['offset']}")
    for k in range(3):
        print(f"eye{k}_height_mv = {heights[k]:.2f}")
        print(f"eye{k}_width_ui = {widths[k]:.3f}")
    print(f"eye_height_mv = {min(heights):.2f}")
    print(f"eye_width_ui = {min(widths):.3f}")
    print(f"energy_pj_per_bit = {pj:.4f}")
    print(f"far_pad_t0_ps = {t0 * 1e12:.2f}")
    print(f"ngspice_cpu_s = {cpu_s:.0f}")
    print(f"transient_ps = {stop_ps:.1f}")
    print(f"time_points = {points}")
    print(f"operating_point_retries = {retries}")
    print(f"neighbour_tx_delay_ps = {tx_delay_ps:.1f}")
    for key in ("count_pu", "count_pd", "post_count", "term_count"):
        print(f"code_{key} = {codes[key]}")
    for index, value in enumerate(codes["cm_c"]):
        print(f"code_cm_c{index} = {value}")
    for index, value in enumerate(codes["phase"]):
        print(f"code_phase{index} = {value}")

    # model against transistors on the middle eye, same pattern and codes
    if model_set is not None:
        model_eyes, counted = lanemodel.lane_pattern_eyes(model_set, codes)
        model_mv = model_eyes["heights"][1] * 1e3
        for index, width in enumerate(model_eyes["widths"]):
            print(f"model_eye{index}_width_ui = {width:.3f}")
        print_model_agreement(model_mv, counted, heights[1])
    return 0


def print_model_agreement(model_mv, counted, lane_mv):
    print(f"model_eye1_height_mv = {model_mv:.2f}")
    print(f"model_symbols = {counted}")
    try:
        print(f"model_error_pct = {lanemodel.model_error_pct(model_mv, lane_mv):.1f}")
    except lanemodel.LaneModelError as error:
        # A closed eye, as the codes of a failed training may give, leaves the
        # agreement undefined: its row then has no figure, and the others stand
        print(f"note: {error}", file=sys.stderr)


def neighbour_timing(model_set):
    """The victim's delay from the bench Q edge to its TX pad, which the
    neighbours' launch follows: from this run's launch run, or with --codes
    from the committed model set of the corner."""
    if model_set is None:
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner not in modelset.CORNERS:
            raise ValueError(f"no committed model set for corner {corner!r}")
        model_set = modelset.load_corner(corner)
        print(f"note: the neighbours follow the TX delay of the committed {corner} model set", file=sys.stderr)
    return lanemodel.tx_delay_ps(model_set, model_set["corner"]["temp_c"])


def run_lane(header, netlist, codes, vdd, symbols, stop_ps, data_file, folder, tx_delay_ps):
    """The lane transient with KLU from an operating point found in steps.

    Neither solver finds the operating point of the whole lane at once
    cheaply. With the trained codes of tt and ss_cold, KLU's failed in gmin
    stepping, source stepping and the transient ramp after some 86 CPU s,
    and the default solver then took about 92 s, while each half of the
    lane on its own converges. So the receive half runs first with KLU,
    the transmit half with the default solver, and KLU then starts the
    whole lane from their merged node voltages, in about 10 iterations.
    The transient starts from that point as .nodeset. Returns the probes,
    the number of restarts with another solver and the transient's name.
    """
    def build(solver, node_file, nodeset_file, part=None):
        text, _ = lanedeck.deck(header, netlist, codes, vdd, symbols, stop_ps, data_file, solver,
                                node_file=node_file, nodeset_file=nodeset_file, part=part,
                                tx_delay_ps=tx_delay_ps)
        return text

    _, probes = lanedeck.deck(header, netlist, codes, vdd, symbols, stop_ps, data_file, "klu",
                              tx_delay_ps=tx_delay_ps)
    retries, transient = spice.run_klu(build, folder, "lane", 5400, "lane_transient_done", parts=OP_PARTS)
    return probes, retries, transient


if __name__ == "__main__":
    sys.exit(main())
