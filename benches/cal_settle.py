#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cal_settle.py  cal decisions taken CAL_SETTLE words after each step
# ------------------------------------------------------------------------------
"""Cal comparator decisions with the reference stepped as cal_reading steps it."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from segboostdq import calsettle, pwl, spice, zq  # noqa: E402

REGISTERS   = ROOT / "rtl" / "regs.sv"
LOW_CODES   = {"A": 27, "B": 200}   # each pad halfway between this code and the next
IDLE_CODE   = 255
CLOCK_FIRST = 0                     # cal_clk rises at even word edges
FIRST_START = 4                     # two cal_clk cycles ahead of reading A
GAP_WORDS   = 2                     # from done to the next start
STOP_AFTER  = 100e-12               # past the last capturing word edge
CONTROLS    = [f"b{bit}" for bit in range(calsettle.BITS)] + ["swap", "sel", "pdsel", "ck"]

# Source resistance of the controller's outputs. Behind bench buffers the
# readings stopped on a time step too small at a buffer's inner node at
# ss_cold in a clean-clone CI run.
SOURCE_OHM  = {"ck": 100.0}
CODE_OHM    = 200.0

# Time step. At the default chgtol of 1e-14 C the truncation error control
# never acts on femtofarad nodes, so steps run at the limit, where 10 ps and
# 2 ps limits stopped with a time step too small and 1 ps ran through at 66
# CPU seconds for the first 30 ns at tt. With chgtol at 1e-18 C the steps
# follow the edges and the comparator, and the limit only bounds the quiet
# stretches. Gear integration and reltol 3e-4 are kept, because trapezoidal
# steps, or reltol 1e-3 with a 10 or 20 ps limit, stopped on a time step too
# small at ss_cold or ff_cold. At tt a 5 ps limit gave the same 32 decisions
# and moved no error by more than 0.01 mV, for 106 against 76 CPU seconds.
OPTIONS = "reltol=3e-4 chgtol=1e-18 method=gear"
STEP_PS = 20.0


def bits(code, vdd):
    return {f"b{bit}": vdd if (code >> bit) & 1 else 0.0 for bit in range(calsettle.BITS)}


def source(name, node, value):
    """A DC source for a number, a PWL source for (time, level) points, else the text."""
    if isinstance(value, (int, float)):
        return [f"{name} {node} 0 dc {value:.6f}"]
    if isinstance(value, list):
        points = [(f"{time * 1e12:.3f}p", f"{level:.6f}") for time, level in value]
        return pwl.source_lines(name, node, points, 4)
    return [f"{name} {node} 0 {value}"]


def circuit(title, header, netlist, sources):
    """The cal path reading PAD, each control through its source resistance
    with the edges of its source.

    sources holds each net of CONTROLS and 'pad'.
    """
    lines = [f"segboostdq cal settle bench, {title}", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'cal_path.sp'}",
             f".include {ROOT / 'spice' / 'bench_drivers.sp'}",
             "VDD    VDD    0 {vdd}", "VDDQ   VDDQ   0 {vdd}", "VBENCH VBENCH 0 {vdd}", "VSS VSS 0 0", ""]

    # controls and clock
    for net in CONTROLS:
        lines += source(f"V{net.upper()}S", f"{net}src", sources[net])
        lines.append(f"R{net.upper()}S {net}src {net} {SOURCE_OHM.get(net, CODE_OHM):g}")

    # inputs and loads
    lines += [*source("VPADS", "padsrc", sources["pad"]), "RPADS padsrc pad 25", "CPAD pad 0 200f",
              "VZQS zqsrc 0 {vdd/2}", "RZQS zqsrc zq 100", "RZQPDS zqsrc zqpd 100",
              "XCAL VDD VDDQ VSS ck sel pdsel swap " + " ".join(CONTROLS[:calsettle.BITS])
              + " pad zq zqpd outp outn cal_path",
              "XLOADP VBENCH VSS outp outp_load bench_buf",
              "XLOADN VBENCH VSS outn outn_load bench_buf", ""]
    return lines


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def static_deck(header, netlist, vdd, codes, record_file):
    """Operating points of the reference at INN, SWAP low, one a code."""
    sources = {**bits(codes[0], vdd), "swap": 0.0, "sel": 0.0, "pdsel": 0.0, "ck": 0.0, "pad": vdd / 2}
    lines = circuit("static transfer", header, netlist, sources)
    lines += [
        "* Every operating point ends in gmin stepping, so the direct Newton pass is skipped.",
        f".option noopiter {OPTIONS}",
    ]
    control = [".control"]
    held = codes[0]
    for code in codes:
        control += [f"alter vb{bit}s dc = {level:.6f}" for bit, level in enumerate(bits(code, vdd).values())
                    if (code ^ held) >> bit & 1]
        held = code
        control += ["op", "let level = v(xcal.inn)",
                    f"echo \"static count={code} value=$&level\" >> {record_file}"]
    control += ["echo calsettle_static_done", ".endc", ".end", ""]
    return "\n".join(lines + control)


def static_run(header, netlist, vdd, folder, codes, name):
    record = pathlib.Path(folder) / f"{name}.rec"
    if record.exists():
        record.unlink()
    spice.run(static_deck(header, netlist, vdd, codes, record.name), folder, name,
              timeout_s=600, done_marker="calsettle_static_done")
    if not record.is_file():
        raise calsettle.CalSettleError(f"{name}: no record {record}")
    return zq.read_sweep(record.read_text(), "static", codes)


def static_transfer(header, netlist, vdd, folder):
    """Static outputs of the codes that the pads and both SAR paths need.

    The first run takes the paths of a monotonic transfer. A code that the
    measured transfer leads to beyond them gets a run of its own.
    """
    wanted = sorted({code for low in LOW_CODES.values()
                     for code in (low, low + 1, *calsettle.ideal_path(low))})
    static = {}
    for attempt in range(1 + calsettle.BITS * len(LOW_CODES)):
        static.update(static_run(header, netlist, vdd, folder, wanted, f"static_{attempt}"))
        try:
            pads = {name: calsettle.midpoint(static, low) for name, low in LOW_CODES.items()}
            for pad in pads.values():
                calsettle.sar_pass(static, pad)
            return static, pads
        except calsettle.MissingCode as missing:
            wanted = [missing.code]
    raise calsettle.CalSettleError("the SAR paths still lack static outputs")


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def plan_readings(static, pads, settle):
    """Trials of the readings one after the other, with each reading's
    expected trip code and the word edge at which it is done."""
    plan, trips, ends, start = [], {}, [], FIRST_START
    for name in LOW_CODES:
        trials, trips[name] = calsettle.reading_plan(name, start, static, pads[name], settle, CLOCK_FIRST)
        plan += trials
        ends.append(calsettle.reading_end(start, settle))
        start = ends[-1] + GAP_WORDS
    return plan, trips, ends


def transient_deck(header, netlist, vdd, plan, pads, ends, record_file, step_ps=STEP_PS):
    """The readings on a 1 GHz word grid, open loop.

    Codes start at IDLE_CODE, which the operating point settles; the pad
    moves to the next reading's level one word after each done.
    """
    names = list(LOW_CODES)
    sources = {"sel": 0.0, "pdsel": 0.0}
    for bit in range(calsettle.BITS):
        changes = [(edge, vdd * (code >> bit & 1)) for edge, code in calsettle.code_changes(plan)]
        sources[f"b{bit}"] = calsettle.stepped_points(vdd * (IDLE_CODE >> bit & 1), changes)
    sources["swap"] = calsettle.stepped_points(0.0, [(edge, vdd * swap)
                                                     for edge, swap in calsettle.swap_changes(plan, ends)])
    sources["pad"] = calsettle.stepped_points(pads[names[0]], [(end + 1, pads[name])
                                                                for end, name in zip(ends, names[1:])])
    word_ps = calsettle.WORD_S * 1e12
    edge_ps = calsettle.EDGE_S * 1e12
    sources["ck"] = (f"PULSE(0 {vdd:.6f} {calsettle.bench_time(CLOCK_FIRST) * 1e12:.3f}p {edge_ps:g}p "
                     f"{edge_ps:g}p {word_ps - edge_ps:g}p {2 * word_ps:g}p)")

    lines = circuit("readings", header, netlist, sources)
    lines += ["* The comparator's output latch is bistable with its clock low.",
              f".nodeset v(outp)=0 v(outn)={vdd:g}", f".option {OPTIONS}",
              ".save " + " ".join(calsettle.PROBES.values()), ""]

    stop_ps = (calsettle.bench_time(plan[-1].capture) + STOP_AFTER) * 1e12
    control = [".control", "set wr_singlescale", "set wr_vecnames", spice.tran(step_ps, stop_ps),
               f"wrdata {record_file} " + " ".join(calsettle.PROBES.values()),
               "echo calsettle_transient_done", ".endc", ".end", ""]
    return "\n".join(lines + control)


def readings(header, netlist, vdd, folder, plan, pads, ends, static, name="readings", step_ps=STEP_PS):
    record = pathlib.Path(folder) / f"{name}.dat"
    if record.exists():
        record.unlink()
    text = transient_deck(header, netlist, vdd, plan, pads, ends, record.name, step_ps)
    spice.run(text, folder, name, timeout_s=1200, done_marker="calsettle_transient_done")
    return calsettle.measure(record, plan, static, vdd)


def main():
    try:
        header, netlist, folder, vdd = spice.signoff_environment()
    except spice.SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        try:
            settle = calsettle.settle_words(REGISTERS.read_text())
        except calsettle.CalSettleError as error:
            raise calsettle.CalSettleError(f"{REGISTERS}: {error}") from None
        cpu_before = spice.child_cpu_seconds()
        static, pads = static_transfer(header, netlist, vdd, folder)
        plan, trips, ends = plan_readings(static, pads, settle)
        results = readings(header, netlist, vdd, folder, plan, pads, ends, static)
        cpu_s = spice.child_cpu_seconds() - cpu_before
    except (spice.SpiceError, calsettle.CalSettleError, zq.ZqError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    words = {0: "below", 1: "above"}
    print("reading  pass  bit  code  expected  read   sampled_ns  ref_error_mv  input_error_mv")
    for result in results:
        decision = result.decision
        print(f"{decision.reading:7s}  {decision.swap:4d}  {decision.bit:3d}  {decision.code:4d}  "
              f"{words[decision.expected]:8s}  {words[result.above]:5s}  {result.sampled_s * 1e9:10.3f}  "
              f"{result.error_mv:+12.3f}  {result.input_error_mv:+14.3f}")
    margin = min(abs(pads[result.decision.reading] - static[result.decision.code]) for result in results)
    _, largest = calsettle.worst([result.error_mv for result in results])
    _, at_input = calsettle.worst([result.input_error_mv for result in results])
    print(f"settle_words = {settle}")
    print(f"static_codes = {len(static)}")
    for name in LOW_CODES:
        print(f"pad_{name.lower()}_mv = {pads[name] * 1e3:.3f}")
        print(f"expected_trip_{name.lower()} = {trips[name]}")
        print(f"expected_reading_{name.lower()} = {2 * trips[name]}")
    print(f"margin_min_mv = {margin * 1e3:.3f}")
    print(f"decisions = {len(results)}")
    print(f"decisions_correct = {sum(result.above == result.decision.expected for result in results)}")
    print(f"reference_error_max_mv = {abs(largest):.3f}")
    print(f"input_error_max_mv = {abs(at_input):.3f}")
    print(f"readings = {len({result.decision.reading for result in results})}")
    print(f"ngspice_cpu_s = {cpu_s:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
