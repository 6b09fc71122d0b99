# ------------------------------------------------------------------------------
# driverdeck.py  transmit-path decks: PRBS transient and DC levels
# ------------------------------------------------------------------------------

import pathlib

import numpy as np

from . import codes as codebook
from . import eye, lanedeck, linearity, prbs, slicebank, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

LEAD_SYMBOLS = 12           # pipeline latency and ISI history, a whole number of frames
COUNTED_SYMBOLS = 40        # PRBS7 symbols 27 to 66: all twelve transitions, each at least twice
COUNTED_FIRST = 27
TAIL_SYMBOLS = 4
LATENCY_UI = 3              # pad latency searched, from the bench edge of the first counted symbol


def sent_symbols():
    """A window of the PRBS7 period with its own lead-in.

    The whole period costs about 12 CPU minutes a corner here, so the counted
    window is the 40 symbols from symbol 27, the shortest stretch in which
    every ordered pair of levels occurs at least twice.
    """
    period = prbs.symbols_from_bits(prbs.prbs7(254))
    total = LEAD_SYMBOLS + COUNTED_SYMBOLS + TAIL_SYMBOLS
    start = COUNTED_FIRST - LEAD_SYMBOLS
    return [period[(start + n) % 127] for n in range(total)]


def first_departure_ps():
    """Bench time of the Q edge that sends the first counted symbol.

    Symbol n leaves at FIRST_FRAME_PS + (n - 8) UI, as in the lane deck, but
    no symbol reaches the pad ahead of the counted ones. The Q0 edge at t = 0
    steps the pad from its operating point at about 100 ps, after which it
    holds one level, and the far end's reflection of that step has died out
    some 370 ps later at tt, about 130 ps ahead of the first counted symbol.
    """
    return lanedeck.FIRST_FRAME_PS + (LEAD_SYMBOLS - lanedeck.EARLY_SYMBOLS) * lanedeck.UI_PS


def stop_time_ps():
    """End of the latency search plus the counted symbols and one UI.

    Nothing after that is measured. The edge search needs one UI past the
    counted symbols at any latency that the search accepts. The pad latency
    is 1.5 UI at tt and 1.9 UI at ss_hot.
    """
    return first_departure_ps() + (LATENCY_UI + COUNTED_SYMBOLS + 1) * lanedeck.UI_PS


def pad_timing(time, pad, symbols):
    """Symbol boundaries at the TX pad: eye alignment, then the mean edge.

    Returns the start of the first counted symbol and the counted symbols.
    """
    ui = lanedeck.UI_PS * 1e-12
    counted = symbols[LEAD_SYMBOLS:LEAD_SYMBOLS + COUNTED_SYMBOLS]
    t_first = first_departure_ps() * 1e-12
    t0 = eye.align(time, pad, counted, ui, t_first, t_first + LATENCY_UI * ui)
    eyes = eye.pam4_eye(time, pad, counted, t0, ui)
    if min(eyes["heights"]) <= 0:
        raise ValueError("the TX pad eye is closed, so its symbols cannot be placed")
    boundary = t0 + sum(eyes["phases"]) / 3 - ui / 2
    found = linearity.edges(time, pad, counted, boundary, ui)
    boundary += float(np.mean([edge[3] for edge in found]))
    return boundary, counted


def supplies(solver="klu"):
    # No node is named VDD: ngspice's parameter expansion rewrites a node
    # named like the parameter vdd on long subcircuit calls.
    return ["Vvdd   vdd_ip  0 {vdd}", "Vvddq  vddq_ip 0 {vdd}", "Vbench VBENCH  0 {vdd}",
            "Vtt    VTT     0 {vdd}", "xiref VBENCH 0 IREF bench_iref",
            f".option rshunt=1e9 {solver}".rstrip()]


def far_end(codes, pad="rxpad"):
    """Channel from the TX pad, far end on the IP's own termination, quiet neighbours."""
    rx = codebook.rx_nets(codes, "vdd_ip", "0")
    return [
        "xchannel txpad agga_tx aggb_tx rxpad agga_rx aggb_rx 0 dq_trace",
        f"Ctxpad txpad 0 {lanedeck.PAD_FF}f",
        f"Crxpad {pad} 0 {lanedeck.PAD_FF}f",
        "xterm vddq_ip 0 " + " ".join(rx[f"TN{b}"] for b in range(6)) + f" {pad} rx_term",
        "Ragga_tx agga_tx VTT 50", "Raggb_tx aggb_tx VTT 50",
        "Ragga_rx agga_rx VTT 50", "Raggb_rx aggb_rx VTT 50",
    ]


def code_ports(codes):
    nets = codebook.tx_nets(codes, "vdd_ip", "0")
    ports = [nets["CMENM"], nets["CMENP"], "IREF"]
    ports += [nets[f"ENPU{i}"] for i in range(63)] + [nets[f"ENPD{i}"] for i in range(63)]
    ports += [nets[f"B{k}_{b}"] for k in range(3) for b in range(7)]
    ports += [nets[f"PB{k}_{b}"] for k in range(3) for b in range(7)]
    return nets, ports


def includes(header, netlist, codes, merged=False):
    return [f".include {header}", f".include {netlist}",
            f".include {ROOT / 'spice' / 'bench_drivers.sp'}",
            f".include {ROOT / 'spice' / 'channel.sp'}",
            f".include {spice.level('cm_boost.sp')}",
            f".include {spice.level('tx_driver.sp')}",
            f".include {spice.level('tx_lane.sp')}",
            "", "* slices of this code set", slicebank.bank_for_deck(codes, netlist, merged)]


# ------------------------------------------------------------------------------
# PRBS transient of the transmit path
# ------------------------------------------------------------------------------

def transient(header, netlist, codes, symbols, stop_ps, data_file, solver="klu", node_file=None,
              nodeset_file=None):
    """PRBS transient of the transmit path, or with node_file its operating
    point alone, with the slices placed as in the lane deck."""
    half = 250.0
    capture_first = lanedeck.FIRST_FRAME_PS + 218.75 - lanedeck.SER2_DELAY_PS
    captures = int(stop_ps / 500.0) + 2
    lines = ["segboostdq driver transient", *includes(header, netlist, codes, merged=node_file is None),
             *supplies(solver), ""]

    lines.append("* bench clocks")
    for q in range(4):
        lines.append(lanedeck.clock(f"Vq{q}src", f"q{q}src", lanedeck.FIRST_FRAME_PS + q * lanedeck.UI_PS, half))
        lines.append(f"xqbuf{q} VBENCH 0 q{q}src Q{q} bench_buf")
    lines.append(lanedeck.clock("Vck2p", "ck2psrc", capture_first, 500.0))
    lines.append(lanedeck.clock("Vck2n", "ck2nsrc", capture_first + 250.0, 500.0))
    lines += ["xck2pbuf VBENCH 0 ck2psrc CK2P bench_buf", "xck2nbuf VBENCH 0 ck2nsrc CK2N bench_buf", ""]

    lines.append("* 2 GS/s streams standing in for the RTL serialiser")
    first_change = capture_first - half
    while first_change < 0:
        first_change += 500.0
    for name, values in lanedeck.stream_bits(symbols, captures).items():
        source = f"{name.lower()}src"
        lines.append(lanedeck.pwl(lanedeck.stepped(values, first_change, 500.0, "{vdd}"), f"V{source}", source))
        lines.append(f"x{name.lower()}buf VBENCH 0 {source} {name} bench_buf")
    lines.append("")

    nets, ports = code_ports(codes)
    tx_ports = ["vdd_ip", "vddq_ip", "0", "CK2P", "CK2N", "Q0", "Q1", "Q2", "Q3"]
    tx_ports += [f"TXM{i}" for i in range(8)] + [f"TXL{i}" for i in range(8)] + [nets["TAPEN"]]
    tx_ports += ports + ["txpad"]
    lines += ["* transmit path and channel", lanedeck.wrap("xtx", tx_ports + ["tx_lane"]),
              *far_end(codes), ""]

    probes = ["v(txpad)"]
    if node_file is not None:
        lines += [".control", "op", f"wrnodev {node_file}", "echo driver_op_done", ".endc", ".end", ""]
        return "\n".join(lines), probes
    if nodeset_file is not None:
        lines += [f".include {nodeset_file}", ""]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        spice.tran(lanedeck.STEP_PS, stop_ps),
        f"wrdata {data_file} {' '.join(probes)}",
        "rusage all",
        "echo driver_transient_done",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), probes


# ------------------------------------------------------------------------------
# DC decks on a code set
# ------------------------------------------------------------------------------

BUS_SOURCES = ("Vheld_m", "Vheld_l", "Vheld_pm", "Vheld_pl")


def held_bits(symbol, tapen):
    """Main m, main l, post m and post l of one held symbol."""
    m, l = symbol // 2, symbol % 2
    post = (1 - m, 1 - l) if tapen else (m, l)
    return [m, l, post[0], post[1]]


def _driver(codes, pad):
    """tx_driver with its buses on bench sources, main and current inputs alike."""
    nets, ports = code_ports(codes)
    buses = [source.lower() for source in BUS_SOURCES]
    lines = [f"{source} {bus} 0 0" for source, bus in zip(BUS_SOURCES, buses)]
    lines.append(lanedeck.wrap("xdrv", ["vdd_ip", "vddq_ip", "0", *buses, *buses, *ports, pad, "tx_driver"]))
    return lines


def _hold(symbol, tapen):
    """Control lines that set the bus sources to one symbol.

    The high level is read from the supply source, so that the deck follows
    the corner's vdd without a number written in.
    """
    return [f"alter {source} dc = {'supply' if bit else 0}"
            for source, bit in zip(BUS_SOURCES, held_bits(symbol, tapen))]


def _run(folder, name, header, netlist, codes, body, control, keys):
    """One deck of DC analyses; every key must be printed as 'key = value'."""
    text = "\n".join([
        f"segboostdq driver {name}", *includes(header, netlist, codes), *supplies(), *body,
        ".control", "let supply = @vvdd[dc]", *control, "echo op_done", ".endc", ".end", ""])
    log = spice.run(text, folder, name, timeout_s=900, done_marker="op_done")
    return spice.values(log, keys)


def _print(key, expression):
    return [f"let {key} = {expression}", f"echo {key} = $&{key}"]


def held_levels(folder, header, netlist, codes):
    """Settled TX pad of each symbol held, far end terminated."""
    control = []
    for symbol in range(4):
        # Drop the last analysis first, so that a failed one leaves no
        # vector behind to be printed in its place.
        control += ["destroy all", *_hold(symbol, codes["tapen"]), "op",
                    *_print(f"level{symbol}", "v(txpad)")]
    keys = [f"level{symbol}" for symbol in range(4)]
    found = _run(folder, "held", header, netlist, codes, [*_driver(codes, "txpad"), *far_end(codes)], control,
                 keys)
    return [found[key] for key in keys]


def swing_mvpp(folder, header, netlist, codes):
    """Outer swing on settled levels with the post tap at zero (TAPEN low)."""
    levels = held_levels(folder, header, netlist, dict(codes, tapen=0))
    return (levels[3] - levels[0]) * 1e3, levels


def level_ratio(levels):
    """Smallest of the three steps between settled levels over the mean step."""
    if len(levels) != 4:
        raise ValueError("four settled levels are needed")
    steps = [levels[k + 1] - levels[k] for k in range(3)]
    mean = sum(steps) / 3
    if mean <= 0:
        raise ValueError("the levels do not rise with the symbol")
    return min(steps) / mean, steps


def output_impedance(folder, header, netlist, codes, levels):
    """Driver impedance at each held level, with the pad forced to that level.

    A transfer-function analysis gives the small-signal resistance that the
    forcing source sees. The difference of two forced operating points 5 mV
    apart gave the same ohms to 0.01, but it subtracts two currents near
    8 mA that ngspice converges only to about 8 uA, and a sweep whose second
    point started from the first moved the result by up to 0.24 ohm.
    """
    if len(levels) != 4:
        raise ValueError("four settled levels are needed")
    control, keys = [], []
    for symbol, level in enumerate(levels):
        control += ["destroy all", *_hold(symbol, codes["tapen"]), f"alter Vforce dc = {level:.6f}",
                    "tf v(txpad) Vforce", *_print(f"ohms{symbol}", "vforce#input_impedance"),
                    *_print(f"forced{symbol}", "@vforce[dc]")]
        keys += [f"ohms{symbol}", f"forced{symbol}"]
    body = [*_driver(codes, "txpad"), "Vforce txpad 0 0"]
    found = _run(folder, "zout", header, netlist, codes, body, control, keys)
    return impedances(found, levels)


def impedances(found, levels):
    """Ohms at each level from the printed values, checked against the levels forced."""
    ohms = []
    for symbol, level in enumerate(levels):
        if abs(found[f"forced{symbol}"] - level) > 1e-6:
            raise spice.SpiceError(f"the pad at symbol {symbol} was not forced to its level")
        value = found[f"ohms{symbol}"]
        if not 0 < value < 1e4:
            raise spice.SpiceError(f"output impedance of {value:g} ohm at symbol {symbol}")
        ohms.append(value)
    return ohms
