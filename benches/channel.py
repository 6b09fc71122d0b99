#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# channel.py  channel bench: loss, FEXT and pulse check
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from segboostdq import channel  # noqa: E402

CHANNEL = ROOT / "spice" / "channel.sp"
PLOT = ROOT / "doc" / "channel_loss.png"

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

F_SPEC      = 8e9
F_STEP      = 125e6
F_STOP      = 100e9
F_PLOT      = 20e9
UI          = 62.5e-12
EDGE        = 10e-12
PULSE_START = 20e-12
TIME_STEP   = 1e-12
RECORD      = 1 / F_STEP
MAX_SHIFT   = 2

AC_POINTS = int(round(F_STOP / F_STEP)) + 1
SAMPLES = int(round(RECORD / TIME_STEP))
DRIVES = ("v", "a", "b")
AC_VECTORS = [item for name in DRIVES for item in (f"v(src_{name})", f"v({name}_rxv)")]
AC_VECTORS += ["v(src_w)", "v(w_rxt)"]
PORTS = ("txv", "txa", "txb", "rxv", "rxa", "rxb")
LOG_FAULTS = ("error", "abort", "timestep too small", "singular matrix", "no such", "unknown")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fixture(name, source):
    """dq_trace with 50 ohm at every port; the source sits behind port tx<name>."""
    nodes = {port: f"{name}_{port}" for port in PORTS}
    lines = [f"* {name} driven"]
    lines.append(f"Rsrc_{name} src_{name} {nodes['tx' + name]} {channel.PORT_OHMS:g}")
    for port in PORTS:
        if port != "tx" + name:
            lines.append(f"R{name}_{port} {nodes[port]} 0 {channel.PORT_OHMS:g}")
    lines.append(f"X{name} " + " ".join(nodes[port] for port in PORTS) + " 0 dq_trace")
    lines.append(f"Vsrc_{name} src_{name} 0 " + source)
    return lines


def strobe_fixture():
    lines = ["* strobe line T driven"]
    lines.append(f"Rsrc_w src_w w_txt {channel.PORT_OHMS:g}")
    for port in ("txc", "rxt", "rxc"):
        lines.append(f"Rw_{port} w_{port} 0 {channel.PORT_OHMS:g}")
    lines.append("Xw w_txt w_txc w_rxt w_rxc 0 wck_trace")
    lines.append("Vsrc_w src_w 0 dc 0 ac 1")
    return lines


def ac_deck():
    lines = ["channel AC: victim S21, FEXT from each neighbour, strobe S21", f".include {CHANNEL}", ""]
    for name in DRIVES:
        lines += fixture(name, "dc 0 ac 1") + [""]
    lines += strobe_fixture() + [""]
    vectors = " ".join(AC_VECTORS)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {AC_POINTS} 0 {F_STOP:g}",
        f"wrdata ac.txt {vectors}",
        "echo channel_ac_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulse_deck():
    flat = UI - EDGE
    source = f"pulse(0 1 {PULSE_START:g} {EDGE:g} {EDGE:g} {flat:g} 1)"
    lines = ["channel pulse: one UI into the victim", f".include {CHANNEL}", ""]
    lines += fixture("v", source) + [""]
    lines += [
        f".tran {TIME_STEP:g} {RECORD:g} 0 {TIME_STEP:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata pulse.txt v(src_v) v(v_rxv)",
        "echo channel_pulse_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(workdir, name, text, marker):
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                                stdout=handle, stderr=subprocess.STDOUT)

    # ngspice can exit with 0 after an aborted analysis, so read the log too
    output = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{log}: ngspice exit code {result.returncode}")
    if marker not in output.split():
        raise BenchError(f"{log}: analysis did not finish")
    for fault in LOG_FAULTS:
        if fault in output.lower():
            raise BenchError(f"{log}: '{fault}' in the log")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def measure_ac(workdir):
    data = channel.read_wrdata(workdir / "ac.txt", AC_VECTORS, complex_values=True)
    freq = data["scale"]
    if len(freq) != AC_POINTS:
        raise BenchError(f"ac.txt: {len(freq)} points, expected {AC_POINTS}")

    transfer = {name: channel.transmission(data[f"v({name}_rxv)"], data[f"v(src_{name})"])
                for name in DRIVES}
    loss = channel.insertion_loss_db(freq, data["v(v_rxv)"], data["v(src_v)"], F_SPEC)
    fext = {name: channel.fext_db(freq, data[f"v({name}_rxv)"], data[f"v(src_{name})"], F_SPEC)
            for name in ("a", "b")}
    strobe_loss = channel.insertion_loss_db(freq, data["v(w_rxt)"], data["v(src_w)"], F_SPEC)
    return freq, transfer, loss, fext, strobe_loss


def measure_pulse(workdir, freq, victim):
    data = channel.read_wrdata(workdir / "pulse.txt", ["v(src_v)", "v(v_rxv)"])
    grid = TIME_STEP * np.arange(SAMPLES)
    transient = channel.resample(data["scale"], data["v(v_rxv)"], grid)
    source = channel.trapezoid(grid, PULSE_START, EDGE, UI - EDGE, EDGE)
    applied = channel.resample(data["scale"], data["v(src_v)"], grid)
    if np.max(np.abs(applied - source)) > 1e-3:
        raise BenchError("pulse.txt: the source is not the pulse the reference assumes")
    reference = channel.pulse_from_transfer(freq, victim / 2, source, TIME_STEP)
    error, shift = channel.pulse_error_pct(transient, reference, MAX_SHIFT)
    return grid, transient, reference, error, shift


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(freq, transfer, loss, fext):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = (freq > 0) & (freq <= F_PLOT)
    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axis.plot(freq[shown] / 1e9, 20 * np.log10(np.abs(transfer["v"][shown])), label="S21 victim")
    for name, style in (("a", "-"), ("b", "--")):
        axis.plot(freq[shown] / 1e9, 20 * np.log10(np.abs(transfer[name][shown])), style,
                  label=f"FEXT from {name.upper()}")
    axis.plot([F_SPEC / 1e9], [-loss], "ko")
    axis.plot([F_SPEC / 1e9] * 2, [fext["a"], fext["b"]], "ko")
    axis.annotate(f"{-loss:.2f} dB", (F_SPEC / 1e9, -loss), textcoords="offset points", xytext=(6, 6))
    axis.annotate(f"{max(fext.values()):.2f} dB", (F_SPEC / 1e9, max(fext.values())),
                  textcoords="offset points", xytext=(6, 6))
    axis.set_xlim(0, F_PLOT / 1e9)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB, 50 ohm ports")
    axis.set_title("dq_trace, bench model without pads")
    axis.grid(True, alpha=0.4)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="channel bench")
    parser.add_argument("--plot", action="store_true", help=f"write {PLOT.relative_to(ROOT)}")
    args = parser.parse_args()

    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "channel")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")

    try:
        if not CHANNEL.is_file():
            raise BenchError(f"{CHANNEL}: missing")
        run_ngspice(workdir, "channel_ac", ac_deck(), "channel_ac_done")
        run_ngspice(workdir, "channel_pulse", pulse_deck(), "channel_pulse_done")
        freq, transfer, loss, fext, strobe_loss = measure_ac(workdir)
        _, worst = channel.worst_fext(fext)
        grid, transient, reference, error, shift = measure_pulse(workdir, freq, transfer["v"])
    except (BenchError, channel.ChannelDataError) as problem:
        print(f"channel bench failed: {problem}", file=sys.stderr)
        return 1

    print(f"loss_8ghz_db = {loss:.3f}")
    print(f"loss_8ghz_count = {len(freq)}")
    print(f"fext_8ghz_db = {worst:.3f}")
    print(f"fext_8ghz_count = {len(fext)}")
    print(f"pulse_error_pct = {error:.3f}")
    print(f"pulse_error_count = {len(grid)}")
    print(f"pulse_shift_ps = {shift * TIME_STEP * 1e12:.1f}")
    print(f"wck_loss_8ghz_db = {strobe_loss:.3f}")

    if args.plot:
        plot(freq, transfer, loss, fext)
    return 0


if __name__ == "__main__":
    sys.exit(main())
