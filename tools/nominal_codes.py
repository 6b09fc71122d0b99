#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# nominal_codes.py  nominal lane codes at tt from short block runs
# ------------------------------------------------------------------------------
"""Find a nominal code set for the transistor lane at tt and write it.

Slice counts come from a DC impedance run of the driver, current codes from
held-symbol DC levels with TAPEN low (420 mV outer swing), references from
held far-pad levels with TAPEN high and the post current on, and phase codes
from a lane run at mid-range codes and each phase_dly's delay against code.
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from segboostdq import codes as codebook  # noqa: E402
from segboostdq import lanedeck, spice, waveform  # noqa: E402

CELLS = ["clkbuf", "ser2", "qmux", "predrv", "sst_slice", "cm_boost", "cm_bias",
         "rx_term", "vref_dac", "strongarm", "strobe_rx", "strobe_qgen", "phase_dly"]
VDD = 0.70
TARGET_SWING = 0.420
POST_COUNT = 12
WORK = ROOT / "build" / "codes"


def header():
    return spice.corner_header("tt", VDD, 25, 1.0, 1.0)


def includes(*names):
    lines = [f".include {ROOT / 'build' / 'cells' / (cell + '.sp')}" for cell in CELLS]
    lines += [f".include {ROOT / 'spice' / name}" for name in names]
    return "\n".join(lines)


def driver_ports(codes, buses, pad):
    nets = codebook.tx_nets(codes, "vdd_ip", "0")
    ports = ["vdd_ip", "vddq_ip", "0", *buses, *buses, nets["CMENM"], nets["CMENP"], "IREF"]
    ports += [nets[f"ENPU{i}"] for i in range(63)] + [nets[f"ENPD{i}"] for i in range(63)]
    ports += [nets[f"B{k}_{b}"] for k in range(3) for b in range(7)]
    ports += [nets[f"PB{k}_{b}"] for k in range(3) for b in range(7)]
    return ports + [pad]


def base_codes(**changes):
    codes = {"count_pu": 48, "count_pd": 48, "post_count": POST_COUNT, "term_count": 48,
             "tapen": 0, "cm_c": [0, 0, 0, 0], "cm_p": [0, 0, 0, 0],
             "vref": [128] * 12, "phase": [64] * 4}
    codes.update(changes)
    return codes


def run_op(name, body, names):
    text = "\n".join([
        f"segboostdq codes {name}", header(), body,
        "Vvdd  vdd_ip  0 {vdd}", "Vvddq vddq_ip 0 {vdd}",
        "Iref  vdd_ip  IREF 100u", "Rref  IREF 0 1meg", ".option klu",
        ".control", "op",
        *[f"echo {n} = $&{expr}" for n, expr in names.items()],
        "echo op_done", ".endc", ".end", ""])
    log = spice.run(text, WORK, name, timeout_s=600, done_marker="op_done")
    return spice.values(log, list(names))


# ------------------------------------------------------------------------------
# Slice counts
# ------------------------------------------------------------------------------

def impedance(count, pull):
    codes = base_codes(count_pu=count if pull == "up" else 0,
                       count_pd=count if pull == "down" else 0)
    bus = "vdd_ip" if pull == "up" else "0"
    ports = driver_ports(codes, [bus] * 4, "pad")
    body = "\n".join([includes("tx_driver.sp"),
                      lanedeck.wrap("xdrv", ports + ["tx_driver"]),
                      "Vforce pad 0 {vdd/2}"])
    value = run_op(f"z_{pull}_{count}", body, {"ipad": "i(Vforce)"})["ipad"]
    current = value if pull == "up" else -value
    if current <= 0:
        raise spice.SpiceError(f"pull-{pull} with {count} slices draws no current")
    return (VDD / 2) / current


def slice_count(pull):
    first = impedance(48, pull)
    guess = max(30, min(63, round(48 * first / 50.0)))
    trials = {48: first}
    for count in (guess - 1, guess, guess + 1):
        if 0 < count <= 63 and count not in trials:
            trials[count] = impedance(count, pull)
    best = min(trials, key=lambda count: abs(trials[count] - 50.0))
    return best, trials


# ------------------------------------------------------------------------------
# Held levels
# ------------------------------------------------------------------------------

def held_levels(codes, symbol, tapen):
    m, l = symbol // 2, symbol % 2
    level = {1: "vdd_ip", 0: "0"}
    post = (1 - m, 1 - l) if tapen else (m, l)
    buses = [level[m], level[l], level[post[0]], level[post[1]]]
    codes = dict(codes, tapen=tapen)
    rx = codebook.rx_nets(codes, "vdd_ip", "0")
    body = "\n".join([
        includes("tx_driver.sp", "channel.sp"),
        lanedeck.wrap("xdrv", driver_ports(codes, buses, "txpad") + ["tx_driver"]),
        "xch txpad agga_tx aggb_tx rxpad agga_rx aggb_rx 0 dq_trace",
        "xterm vddq_ip 0 " + " ".join(rx[f"TN{b}"] for b in range(6)) + " rxpad rx_term",
        "Vtt VTT 0 {vdd}",
        "Ragga_tx agga_tx VTT 50", "Raggb_tx aggb_tx VTT 50",
        "Ragga_rx agga_rx VTT 50", "Raggb_rx aggb_rx VTT 50",
    ])
    name = f"held_s{symbol}_t{tapen}_{'_'.join(str(c) for c in codes['cm_c'])}"
    return run_op(name, body, {"tx": "v(txpad)", "rx": "v(rxpad)"})


def current_code(codes, level, target):
    """Signed level code whose held TX pad level is nearest the target (TAPEN low).

    The stage takes branch codes, B(k-1) = C(k-1) - C(k), so the search for
    level k keeps C(k) within 63 codes of the level below it. It searches
    sinks only: at tt every level below 3 lies under the SST driver's own
    level, and the held deck's operating point failed with a push of 17 codes
    on branch 2.
    """
    low, high = -63, 0
    if level > 0:
        below = codes["cm_c"][level - 1]
        low, high = max(low, below - 63), min(high, below + 63)
    measured = {}

    def pad(code):
        if code not in measured:
            cm_c = list(codes["cm_c"])
            cm_c[level] = code
            measured[code] = held_levels(dict(codes, cm_c=cm_c), level, 0)["tx"]
        return measured[code]

    while high - low > 1:
        middle = (low + high) // 2
        if pad(middle) > target:
            high = middle
        else:
            low = middle
    best = min((low, high), key=lambda code: abs(pad(code) - target))
    return best, pad(best)


# ------------------------------------------------------------------------------
# References
# ------------------------------------------------------------------------------

def dac_transfer():
    lines = [includes()]
    for code in range(256):
        bits = codebook.bits(code, 8)
        nets = " ".join("vdd_ip" if bit else "0" for bit in bits)
        lines.append(f"xdac{code} vddq_ip 0 {nets} ref{code} vref_dac")
    names = {f"ref{code}": f"v(ref{code})" for code in range(256)}
    found = run_op("dac", "\n".join(lines), names)
    return [found[f"ref{code}"] for code in range(256)]


# ------------------------------------------------------------------------------
# Phases
# ------------------------------------------------------------------------------

def phase_delays(codes_to_run):
    """Delay of one phase_dly against code, loaded by three slicers."""
    delays = {}
    for code in codes_to_run:
        bits = " ".join("vdd_ip" if bit else "0" for bit in codebook.bits(code, 7))
        text = "\n".join([
            f"segboostdq codes phase {code}", header(), includes("bench_drivers.sp"),
            "Vvdd vdd_ip 0 {vdd}", "Vbench VBENCH 0 {vdd}",
            "Vclk clksrc 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)",
            "xbuf VBENCH 0 clksrc clk bench_buf",
            f"xdly vdd_ip 0 clk {bits} out phase_dly",
            *[f"xs{k} vdd_ip 0 out vdd_ip vref s{k} sn{k} strongarm" for k in range(3)],
            "Vref vref 0 {vdd-0.1}",
            ".control", "tran 0.5p 1n",
            f"meas tran d trig v(clk) val={VDD / 2} rise=2 targ v(out) val={VDD / 2} rise=2",
            "echo delay = $&d", "echo phase_done", ".endc", ".end", ""])
        log = spice.run(text, WORK, f"phase_{code}", timeout_s=600, done_marker="phase_done")
        delays[code] = spice.values(log, ["delay"])["delay"]
    return delays


def phase_codes(codes, folder):
    """Move each phase to the far-pad eye centre with the phase_dly characterization."""
    symbols, _ = lanedeck.sent_symbols()
    stop = lanedeck.stop_time_ps(symbols)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header())
    (folder / "cells.spice").write_text(includes() + "\n")
    text, probes = lanedeck.deck(folder / "header.spice", folder / "cells.spice", codes, VDD,
                                 symbols, stop, "lane.dat")
    spice.run(text, folder, "lane", timeout_s=3600, done_marker="lane_transient_done")
    data = waveform.read_wrdata(folder / "lane.dat", probes)
    eyes, _, _, _, t0 = lanedeck.measure(data, symbols, VDD)
    centre = t0 + sum(eyes["phases"]) / 3
    ui = lanedeck.UI_PS * 1e-12

    measured = phase_delays(list(range(0, 128, 8)) + [127])
    keys = sorted(measured)

    def delay(code):
        for lower, upper in zip(keys, keys[1:]):
            if lower <= code <= upper:
                share = (code - lower) / (upper - lower)
                return measured[lower] + share * (measured[upper] - measured[lower])
        raise ValueError(code)

    edges = []
    for q in range(4):
        rising = waveform.crossings(data["time"], data[f"v(cks{q})"], VDD / 2, "rise")
        edges.append(rising[len(rising) // 2])
    chosen, shift_first = [], None
    for q in range(4):
        offset = (centre - edges[q]) % ui
        if offset > ui / 2:
            offset -= ui
        if shift_first is None:
            shift_first = offset
        else:
            while offset - shift_first > ui / 2:
                offset -= ui
            while offset - shift_first < -ui / 2:
                offset += ui
        wanted = delay(64) + offset
        chosen.append(min(range(128), key=lambda code: abs(delay(code) - wanted)))
    return chosen, eyes, measured


# ------------------------------------------------------------------------------
# Code file
# ------------------------------------------------------------------------------

def write(path, codes, notes):
    lines = [
        "# " + "-" * 78,
        f"# {path.name}  nominal lane codes at tt",
        "# " + "-" * 78,
        "# Generated by tools/nominal_codes.py from short block runs at tt; do not edit.",
        *[f"# {note}" for note in notes],
        "",
        f"count_pu   = {codes['count_pu']}",
        f"count_pd   = {codes['count_pd']}",
        f"post_count = {codes['post_count']}",
        f"term_count = {codes['term_count']}",
        f"tapen      = {codes['tapen']}",
        f"cm_c       = {codes['cm_c']}",
        f"cm_p       = {codes['cm_p']}",
        f"vref       = {codes['vref']}",
        f"phase      = {codes['phase']}",
        "",
    ]
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "codes" / "lane_tt.toml"))
    parser.add_argument("--skip-phase", action="store_true",
                        help="keep the phase codes of the existing file")
    args = parser.parse_args()
    WORK.mkdir(parents=True, exist_ok=True)
    notes = []

    count_pu, trials_pu = slice_count("up")
    count_pd, trials_pd = slice_count("down")
    notes.append("pull-up ohms by count: " + ", ".join(f"{k}: {v:.1f}" for k, v in sorted(trials_pu.items())))
    notes.append("pull-down ohms by count: " + ", ".join(f"{k}: {v:.1f}" for k, v in sorted(trials_pd.items())))
    print(f"slice counts: pull-up {count_pu}, pull-down {count_pd}")

    codes = base_codes(count_pu=count_pu, count_pd=count_pd, term_count=count_pu)
    top = held_levels(codes, 3, 0)["tx"]
    levels = [top - TARGET_SWING * (3 - k) / 3 for k in range(3)]
    for level in range(3):
        code, pad = current_code(codes, level, levels[level])
        codes["cm_c"][level] = code
        notes.append(f"level {level}: code {code}, TX pad {pad * 1e3:.1f} mV (target {levels[level] * 1e3:.1f})")
        print(notes[-1])
    notes.append(f"level 3: code 0, TX pad {top * 1e3:.1f} mV")

    weight = codes["post_count"] / codes["count_pu"]
    sinks = [max(0, -code) for code in codes["cm_c"]]
    codes["cm_p"] = [round(weight * (sinks[0] - sinks[3 - j])) for j in range(4)]

    codes["tapen"] = 1
    far = [held_levels(codes, symbol, 1)["rx"] for symbol in range(4)]
    notes.append("held far-pad levels, TAPEN high, mV: " + ", ".join(f"{v * 1e3:.1f}" for v in far))
    transfer = dac_transfer()
    references = [(far[k] + far[k + 1]) / 2 for k in range(3)]
    ref_codes = [min(range(256), key=lambda c: abs(transfer[c] - ref)) for ref in references]
    codes["vref"] = ref_codes * 4
    notes.append("references from held levels (replaced below), mV: " + ", ".join(f"{r * 1e3:.1f}" for r in references))

    codes["phase"] = codebook.load(args.out)["phase"] if pathlib.Path(args.out).exists() else [64] * 4
    codebook.check(codes)
    write(pathlib.Path(args.out), codes, notes)
    print(f"wrote the DC codes to {args.out}")
    if args.skip_phase:
        return 0

    return phase_step(args, codes, notes)


def phase_step(args, codes, notes):
    codes["phase"] = [64] * 4
    chosen, eyes, measured = phase_codes(codes, WORK / "lane")
    codes["phase"] = chosen

    # The held levels leave the references 20 to 40 mV from the eye centres in
    # traffic, so they are moved to the thresholds of the far-pad eyes.
    transfer = dac_transfer()
    codes["vref"] = [min(range(256), key=lambda c: abs(transfer[c] - level))
                     for level in eyes["thresholds"]] * 4
    notes.append("references from the far-pad eyes at mid-range phase codes, mV: " + ", ".join(
        f"{level * 1e3:.1f}" for level in eyes["thresholds"]))
    notes.append("phase_dly delay by code, ps: " + ", ".join(
        f"{k}: {v * 1e12:.1f}" for k, v in sorted(measured.items())))
    notes.append("eyes at mid-range phase codes, mV: " + ", ".join(
        f"{h * 1e3:.1f}" for h in eyes["heights"]))
    codebook.check(codes)
    write(pathlib.Path(args.out), codes, notes)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
