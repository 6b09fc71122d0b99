#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# slicer.py  slicer offset over 20 mismatch seeds, trimmed by code
# ------------------------------------------------------------------------------
"""Untrimmed and trimmed offset of 20 seeded slicers."""

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from segboostdq import offset, spice  # noqa: E402

SEEDS       = list(range(1, 21))
PER_PHASE   = 3
DAC_BITS    = 8
TARGET      = 0.72      # trip target, share of VDDQ, near the middle reference
COARSE_MV   = 32.0      # untrimmed search half-range
COARSE_STEP = 5
FINE_MV     = 6.0       # trimmed search half-range
FINE_STEP   = 4
PERIOD      = 250e-12
READ_AFTER  = 150e-12
MAX_STEP    = "2p"
FAST_STEP   = "1.5p"    # ff edges stop the transient at 2 ps
METHOD      = "trap"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def dac_lsb(vdd):
    return 0.75 * vdd / 2 ** DAC_BITS


def nominal_code(vdd):
    return int(round((TARGET - 0.25) / 0.75 * 2 ** DAC_BITS))


def code_nets(code, bits, high="VDDQ"):
    return [high if (code >> bit) & 1 else "VSS" for bit in range(bits)]


def deck(header, netlist, seeded, codes, vdd, half_range, steps, title, record_file, max_step=MAX_STEP,
         method=METHOD, solver="klu"):
    text = offset.expand_includes(netlist)
    delay_ports = offset.subckt_ports(text, "phase_dly")
    trims = [port for port in delay_ports if port.startswith("T")]
    if delay_ports != ["VDD", "VSS", "A", *trims, "Y"] or not trims:
        raise offset.OffsetError(f"phase_dly ports {delay_ports} are not VDD VSS A T0.. Y")
    # Code 0, because a conducting load switch of phase_dly stops the
    # transient at a 2 ps step at ff_cold. The output buffer that shapes the
    # slicers' clock edge is the same at every code.
    delay_code = code_nets(0, len(trims), "VDD")
    target = TARGET * vdd
    half = vdd / 2
    groups = (len(SEEDS) + PER_PHASE - 1) // PER_PHASE

    lines = [
        f"segboostdq slicer bench, {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'bench_drivers.sp'}",
        # A shunt of 1 Tohm on every node lets the operating point converge
        # where the slicers' tails float with the clock low. The operating
        # point always ends in gmin stepping, which takes 11 to 39 % fewer
        # iterations over the corners with gmin falling by 100 a step.
        " ".join(filter(None, [".option", solver, "rshunt=1e12 gminfactor=100", f"method={method}"])),
        *seeded,
        "VDD    VDD    0 {vdd}",
        "VDDQ   VDDQ   0 {vdd}",
        "VBENCH VBENCH 0 {vdd}",
        "VSS    VSS    0 0",
        "VCK cksrc 0 PULSE(0 {vdd} 12p 15p 15p 110p 250p)",
    ]
    # one strobe buffer and one phase_dly per three slicers, as in the lane
    for group in range(groups):
        lines.append(f"XCKB{group} VBENCH VSS cksrc ckin{group} bench_buf")
        lines.append(f"XDLY{group} VDD VSS ckin{group} {' '.join(delay_code)} ck{group} phase_dly")
    for index, seed in enumerate(SEEDS):
        group = index // PER_PHASE
        bits = " ".join(code_nets(codes[seed], DAC_BITS))
        lines += [
            f"XREF{seed} VDDQ VSS {bits} ref{seed} vref_dac_s{seed}",
            f"VIN{seed} src{seed} 0 dc {target:.6f}",
            f"RIN{seed} src{seed} inp{seed} 25",
            f"CIN{seed} inp{seed} 0 200f",
            f"XSA{seed} VDD VSS ck{group} inp{seed} ref{seed} op{seed} on{seed} strongarm_s{seed}",
            f"XLP{seed} VBENCH VSS op{seed} lp{seed} bench_buf",
        ]
    # the last phase carries a plain slicer so that every phase_dly drives three
    for extra in range(groups * PER_PHASE - len(SEEDS)):
        group = groups - 1
        lines += [
            f"VDUM{extra} dsrc{extra} 0 dc {target:.6f}",
            f"RDUM{extra} dsrc{extra} dinp{extra} 25",
            f"XDUM{extra} VDD VSS ck{group} dinp{extra} dinp{extra} dop{extra} don{extra} strongarm",
        ]
    # Each slicer's SR latch is bistable and its tail floats with the clock
    # low; these hints let the operating point converge at every corner.
    for seed in SEEDS:
        lines.append(f".nodeset v(op{seed})=0 v(on{seed})={vdd:g} v(xsa{seed}.tail)={half:g}")
    for extra in range(groups * PER_PHASE - len(SEEDS)):
        lines.append(f".nodeset v(dop{extra})=0 v(don{extra})={vdd:g} v(xdum{extra}.tail)={half:g}")
    saves = ["v(ck0)"] + [f"v(op{seed}) v(on{seed})" for seed in SEEDS]
    lines.append(".save " + " ".join(saves))

    # Successive approximation on each slicer's input: one decision a clock
    # cycle, read 150 ps after the edge, and the next input set 100 ps before
    # the following edge. The first input is the target itself.
    tstop = 1.0e-9 + (steps + 1) * PERIOD
    control = [".control", f"let half = {half:.6f}"]
    for seed in SEEDS:
        control += [f"let lo{seed} = {target - half_range:.6f}",
                    f"let hi{seed} = {target + half_range:.6f}",
                    f"let mid{seed} = {target:.6f}"]
    control += [f"stop when v(ck0) > {half:.6f}",
                f"tran {max_step} {tstop:.4e}",
                "delete all",
                "let tedge = time[length(time) - 1]",
                f"echo \"edge = $&tedge\" >> {record_file}"]
    for step in range(steps):
        control += [f"let tread = tedge + {READ_AFTER + step * PERIOD:.4e}",
                    "stop when time > $&tread",
                    "resume",
                    "delete all",
                    "let n = length(time)",
                    "let tnow = time[n - 1]",
                    f"echo \"stop step={step} time=$&tnow\" >> {record_file}"]
        for seed in SEEDS:
            control += [
                f"let dp = v(op{seed})[n - 1] gt half",
                f"let dn = v(on{seed})[n - 1] gt half",
                f"echo \"record seed={seed} step={step} input=$&mid{seed} outp=$&dp outn=$&dn\" >> {record_file}",
                f"let hi{seed} = dp * mid{seed} + (1 - dp) * hi{seed}",
                f"let lo{seed} = (1 - dp) * mid{seed} + dp * lo{seed}",
                f"let mid{seed} = (lo{seed} + hi{seed}) / 2",
                f"alter vin{seed} dc = $&mid{seed}",
            ]
    control += ["echo slicer_sar_done", ".endc", ".end", ""]
    return "\n".join(lines + control)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def check_stops(log, steps):
    edge = spice.values(log, ["edge"])["edge"]
    for step in range(steps):
        found = [float(line.split("time=")[1]) for line in log.splitlines()
                 if line.startswith(f"stop step={step} ")]
        planned = edge + READ_AFTER + step * PERIOD
        if len(found) != 1 or not 0 <= found[0] - planned < 10e-12:
            raise offset.OffsetError(f"step {step} was read at {found}, planned {planned:.4e}")
    return edge


def search(header, netlist, seeded, codes, vdd, half_range, steps, folder, name, max_step=MAX_STEP,
           method=METHOD):
    # ngspice's progress lines can split echoed lines in its log, so the
    # records go to a file of their own
    record_file = pathlib.Path(folder) / f"{name}.rec"
    if record_file.exists():
        record_file.unlink()
    text = deck(header, netlist, seeded, codes, vdd, half_range, steps, name, record_file.name, max_step, method)
    retries = 0
    try:
        spice.run(text, folder, name, timeout_s=900, done_marker="slicer_sar_done")
    except spice.SpiceError:
        if not spice.operating_point_failed(folder, name):
            raise

        # KLU's operating point failed at ss, 0 C and 0.735 V where the
        # default solver finds it, so the run is made again without KLU
        if record_file.exists():
            record_file.unlink()
        text = deck(header, netlist, seeded, codes, vdd, half_range, steps, name, record_file.name, max_step,
                    method, solver="")
        spice.run(text, folder, f"{name}_default_solver", timeout_s=900, done_marker="slicer_sar_done")
        retries = 1
    log = record_file.read_text()
    edge = check_stops(log, steps)
    records = offset.read_records(log, SEEDS, steps)
    trips = {seed: offset.trip_point(records[seed]) for seed in SEEDS}
    ones = sum(bit for seed in SEEDS for _, bit in records[seed])
    return trips, len(SEEDS) * steps, ones, edge, retries


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--max-step", default=None, help="transient step limit, for accuracy checks")
    parser.add_argument("--method", default=METHOD, choices=["gear", "trap"], help="integration method")
    args = parser.parse_args()
    try:
        header, netlist, folder, vdd = spice.signoff_environment()
    except spice.SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.max_step is None:
        args.max_step = FAST_STEP if os.environ.get("SIGNOFF_PROCESS") == "ff" else MAX_STEP
    target = TARGET * vdd
    lsb = dac_lsb(vdd)
    start = nominal_code(vdd)

    try:
        text = offset.expand_includes(netlist)
        seeded, devices = [], 0
        for seed in SEEDS:
            rng = np.random.default_rng(seed)
            for cell in ("strongarm", "vref_dac"):
                block, drawn = offset.seeded_subckt(text, cell, f"{cell}_s{seed}", rng)
                seeded.append(block)
                devices += len(drawn)

        cpu_before = spice.child_cpu_seconds()
        untrimmed, count_a, ones_a, edge_a, retries_a = search(
            header, netlist, seeded, {seed: start for seed in SEEDS}, vdd,
            COARSE_MV * 1e-3, COARSE_STEP, folder, "untrimmed", args.max_step, args.method)
        codes = {seed: offset.trim_code(start, untrimmed[seed], target, lsb) for seed in SEEDS}
        trimmed, count_b, ones_b, edge_b, retries_b = search(
            header, netlist, seeded, codes, vdd, FINE_MV * 1e-3, FINE_STEP, folder, "trimmed", args.max_step, args.method)
        cpu_s = spice.child_cpu_seconds() - cpu_before

        before = [(untrimmed[seed] - target) * 1e3 for seed in SEEDS]
        after = [(trimmed[seed] - target) * 1e3 for seed in SEEDS]
        worst_index, worst_mv = offset.worst(after)
        sigma = offset.spread(before)
    except (spice.SpiceError, offset.OffsetError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for index, seed in enumerate(SEEDS):
        print(f"seed {seed:2d}: untrimmed {before[index]:+7.2f} mV at code {start}, "
              f"trimmed {after[index]:+6.2f} mV at code {codes[seed]}")
    print(f"seeds = {len(SEEDS)}")
    print(f"operating_point_retries = {retries_a + retries_b}")
    print(f"seeded_finfets = {devices}")
    print(f"target_mv = {target * 1e3:.2f}")
    print(f"nominal_code = {start}")
    print(f"untrimmed_decisions = {count_a}")
    print(f"untrimmed_decisions_high = {ones_a}")
    print(f"trimmed_decisions = {count_b}")
    print(f"trimmed_decisions_high = {ones_b}")
    print(f"clock_edge_ps = {edge_a * 1e12:.1f}")
    print(f"offset_mean_mv = {float(np.mean(before)):.2f}")
    print(f"offset_sigma_mv = {sigma:.2f}")
    print(f"untrimmed_offset_max_mv = {max(abs(value) for value in before):.2f}")
    print(f"residual_worst_seed = {SEEDS[worst_index]}")
    print(f"residual_offset_mv = {abs(worst_mv):.2f}")
    print(f"step_limit_ps = {float(args.max_step.rstrip('p')):g}")
    print(f"ngspice_cpu_s = {cpu_s:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
