#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# zq.py  ZQ replica counts against the driver, cal path decisions
# ------------------------------------------------------------------------------
"""Replica counts against the driver's 50 ohm counts, and the cal path."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from segboostdq import spice, zq  # noqa: E402

RZQ       = 200.0
TARGET    = 50.0
COUNTS    = list(range(16, 64))
LEGS      = 6
CAL_CODE  = 85            # reference near VDDQ/2
OVERDRIVE = 0.004
CAL_CLOCK = 1e-9
READ_AFTER = 300e-12


def bits(count, high, width=LEGS):
    return [high if (count >> bit) & 1 else 0.0 for bit in range(width)]


def common(header, netlist, title):
    return [f"segboostdq zq bench, {title}", f".include {header}", f".include {netlist}",
            f".include {ROOT / 'spice' / 'zq_replica.sp'}",
            f".include {ROOT / 'spice' / 'bench_drivers.sp'}",
            "VDD    VDD    0 {vdd}", "VDDQ   VDDQ   0 {vdd}", "VBENCH VBENCH 0 {vdd}", "VSS VSS 0 0"]


# ------------------------------------------------------------------------------
# Replica sweeps
# ------------------------------------------------------------------------------

def sweep_deck(header, netlist, vdd, pu_count, sweep, record_file):
    """Driver unit slices and the replica; sweep 'pu' or 'pd' by op runs."""
    lines = common(header, netlist, f"{sweep} sweep")
    lines += [
        "* The direct Newton pass fails here even with 1,000 iterations, so every",
        "* point ends in gmin stepping, and the pass is skipped.",
        ".option noopiter",
        "* one unit slice each way, pad held at VDDQ/2",
        "XUP VDDQ VSS VDDQ VDDQ VSS padu sst_slice",
        "VPADU padu 0 {vdd/2}",
        "XDN VDDQ VSS VSS VSS VDDQ padd sst_slice",
        "VPADD padd 0 {vdd/2}",
        "* replica against the external RZQ",
        "XZQ VDDQ VSS VDDQ " + " ".join(f"u{leg}" for leg in range(LEGS)) + " "
        + " ".join(f"d{leg}" for leg in range(LEGS)) + " zq zqpd zq_replica",
        f"RZQ zq 0 {RZQ:g}",
    ]
    start_u = bits(pu_count if sweep == "pd" else COUNTS[0], vdd)
    start_d = bits(COUNTS[0] if sweep == "pd" else 0, vdd)
    lines += [f"VU{leg} u{leg} 0 dc {start_u[leg]:g}" for leg in range(LEGS)]
    lines += [f"VD{leg} d{leg} 0 dc {start_d[leg]:g}" for leg in range(LEGS)]

    node = "zq" if sweep == "pu" else "zqpd"
    source = "vu" if sweep == "pu" else "vd"
    control = [".control", "op",
               "let iup = i(vpadu)", "let idn = -i(vpadd)",
               f"echo \"slice_up value=$&iup\" >> {record_file}",
               f"echo \"slice_down value=$&idn\" >> {record_file}"]
    for count in COUNTS:
        control += [f"alter {source}{leg} dc = {value:g}" for leg, value in enumerate(bits(count, vdd))]
        control += ["op", f"let vnode = v({node})",
                    f"echo \"{sweep} count={count} value=$&vnode\" >> {record_file}"]
    control += ["echo zq_sweep_done", ".endc", ".end", ""]
    return "\n".join(lines + control)


def sweep(header, netlist, vdd, folder, pu_count, kind):
    record = pathlib.Path(folder) / f"{kind}.rec"
    if record.exists():
        record.unlink()
    text = sweep_deck(header, netlist, vdd, pu_count, kind, record.name)
    spice.run(text, folder, f"sweep_{kind}", timeout_s=600, done_marker="zq_sweep_done")
    log = record.read_text()
    values = zq.read_sweep(log, kind, COUNTS)
    currents = {}
    for name in ("slice_up", "slice_down"):
        lines = [line for line in log.splitlines() if line.startswith(name + " value=")]
        if len(lines) != 1:
            raise zq.ZqError(f"{name}: {len(lines)} lines")
        currents[name] = float(lines[0].split("=", 1)[1])
        if not currents[name] > 0:
            raise zq.ZqError(f"{name} draws {currents[name]} A")
    return values, currents


# ------------------------------------------------------------------------------
# Cal path decisions
# ------------------------------------------------------------------------------

def cases():
    order = []
    for select in ("pad", "zq", "zqpd"):
        for above in (True, False):
            for swap in (0, 1):
                order.append((select, above, swap))
    return order


def case_levels(case, reference):
    select, above, swap = case
    high, low = reference + OVERDRIVE, reference - OVERDRIVE
    level = {name: (low if above else high) for name in ("pad", "zq", "zqpd")}
    level[select] = high if above else low
    controls = {"sel": 0 if select == "pad" else 1, "pdsel": 1 if select == "zqpd" else 0, "swap": swap}
    return level, controls


def cal_deck(header, netlist, vdd, record_file):
    reference = vdd / 4 + CAL_CODE * 0.75 * vdd / 256
    order = cases()
    level, controls = case_levels(order[0], reference)
    code = " ".join("VDDQ" if (CAL_CODE >> bit) & 1 else "VSS" for bit in range(8))
    lines = common(header, netlist, "cal path")
    lines += [
        f".include {ROOT / 'spice' / 'cal_path.sp'}",
        "VCKS cks 0 PULSE(0 {vdd} 200p 15p 15p 485p 1n)",
        "XCKB VBENCH VSS cks ck bench_buf",
        *[f"V{name.upper()}S {name}src 0 dc {level[name]:.6f}" for name in ("pad", "zq", "zqpd")],
        "RPADS padsrc pad 25", "CPAD pad 0 200f",
        "RZQS zqsrc zq 100", "RZQPDS zqpdsrc zqpd 100",
        *[f"V{name.upper()}C {name}ctl 0 dc {vdd if controls[name] else 0:g}"
          for name in ("sel", "pdsel", "swap")],
        *[f"X{name.upper()}B VBENCH VSS {name}ctl {name} bench_buf" for name in ("sel", "pdsel", "swap")],
        f"XCAL VDD VDDQ VSS ck sel pdsel swap {code} pad zq zqpd outp outn cal_path",
        "XLOAD VBENCH VSS outp outload bench_buf",
        ".save v(ck) v(outp) v(outn)",
    ]
    half = vdd / 2
    control = [".control", f"let half = {half:.6f}",
               f"stop when v(ck) > {half:.6f}", "tran 2p 20n", "delete all",
               "let tedge = time[length(time) - 1]"]
    for index, case in enumerate(order):
        control += [f"let tread = tedge + {READ_AFTER + index * CAL_CLOCK:.4e}",
                    "stop when time > $&tread", "resume", "delete all",
                    "let n = length(time)",
                    "let dp = v(outp)[n - 1] gt half", "let dn = v(outn)[n - 1] gt half",
                    f"echo \"case index={index} outp=$&dp outn=$&dn\" >> {record_file}"]
        if index + 1 < len(order):
            level, controls = case_levels(order[index + 1], reference)
            control += [f"alter v{name}s dc = {level[name]:.6f}" for name in ("pad", "zq", "zqpd")]
            control += [f"alter v{name}c dc = {vdd if controls[name] else 0:g}"
                        for name in ("sel", "pdsel", "swap")]
    control += ["echo zq_cal_done", ".endc", ".end", ""]
    return "\n".join(lines + control), order


def cal_path(header, netlist, vdd, folder):
    record = pathlib.Path(folder) / "cal.rec"
    if record.exists():
        record.unlink()
    text, order = cal_deck(header, netlist, vdd, record.name)
    spice.run(text, folder, "cal_path", timeout_s=600, done_marker="zq_cal_done")
    got = {}
    for line in record.read_text().splitlines():
        parts = dict(item.split("=", 1) for item in line.split()[1:])
        if line.split()[0] != "case" or set(parts) != {"index", "outp", "outn"}:
            raise zq.ZqError(f"garbled case line: {line}")
        outp, outn = float(parts["outp"]), float(parts["outn"])
        if {outp, outn} != {0.0, 1.0}:
            raise zq.ZqError(f"case {parts['index']}: OUTP {outp} and OUTN {outn} not complementary")
        got[int(parts["index"])] = int(outp)
    if sorted(got) != list(range(len(order))):
        raise zq.ZqError(f"cases {sorted(got)} read, {len(order)} expected")
    correct = sum(got[index] == zq.expected_decision(case[1], case[2]) for index, case in enumerate(order))
    return correct, len(order), got, order


def main():
    try:
        header, netlist, folder, vdd = spice.signoff_environment()
    except spice.SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        cpu_before = spice.child_cpu_seconds()
        pu_values, currents = sweep(header, netlist, vdd, folder, 0, "pu")
        pu_count = zq.crossing_count(pu_values, vdd / 2)
        pd_values, _ = sweep(header, netlist, vdd, folder, pu_count, "pd")
        pd_count = zq.crossing_count(pd_values, vdd / 2)
        unit_up = (vdd / 2) / currents["slice_up"]
        unit_down = (vdd / 2) / currents["slice_down"]
        driver_up = zq.count_for_ohms(unit_up, TARGET)
        driver_down = zq.count_for_ohms(unit_down, TARGET)
        correct, total, got, order = cal_path(header, netlist, vdd, folder)
        cpu_s = spice.child_cpu_seconds() - cpu_before
    except (spice.SpiceError, zq.ZqError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for index, case in enumerate(order):
        print(f"case {index:2d}: {case[0]:4s} {'above' if case[1] else 'below'} swap {case[2]}: "
              f"OUTP {got[index]}, expected {zq.expected_decision(case[1], case[2])}")
    print(f"counts_swept = {len(COUNTS)}")
    print(f"unit_pull_up_ohm = {unit_up:.1f}")
    print(f"unit_pull_down_ohm = {unit_down:.1f}")
    print(f"driver_pu_count = {driver_up}")
    print(f"driver_pu_ohm = {unit_up / driver_up:.2f}")
    print(f"driver_pd_count = {driver_down}")
    print(f"driver_pd_ohm = {unit_down / driver_down:.2f}")
    print(f"replica_pu_count = {pu_count}")
    print(f"zq_at_count_mv = {pu_values[pu_count] * 1e3:.2f}")
    print(f"zq_step_mv = {abs(pu_values[pu_count] - pu_values[pu_count - 1]) * 1e3:.2f}")
    print(f"replica_pd_count = {pd_count}")
    print(f"zqpd_at_count_mv = {pd_values[pd_count] * 1e3:.2f}")
    print(f"zqpd_step_mv = {abs(pd_values[pd_count] - pd_values[pd_count - 1]) * 1e3:.2f}")
    print(f"pu_count_error = {abs(pu_count - driver_up)}")
    print(f"pd_count_error = {abs(pd_count - driver_down)}")
    print(f"cal_decisions = {total}")
    print(f"cal_decisions_correct = {correct}")
    print(f"ngspice_cpu_s = {cpu_s:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
