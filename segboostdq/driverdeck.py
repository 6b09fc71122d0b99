# ------------------------------------------------------------------------------
# driverdeck.py  transmit-path decks: PRBS transient and DC levels
# ------------------------------------------------------------------------------

import pathlib

from . import codes as codebook
from . import lanedeck, prbs, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

LEAD_SYMBOLS = 12           # pipeline latency and ISI history, a whole number of frames
COUNTED_SYMBOLS = 40        # PRBS7 symbols 27 to 66: all twelve transitions, each at least twice
COUNTED_FIRST = 27
TAIL_SYMBOLS = 4
ZOUT_STEP_V = 0.005         # pad forced this far either side of its held level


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


def stop_time_ps(symbols):
    return lanedeck.FIRST_FRAME_PS + (len(symbols) + 8) * lanedeck.UI_PS


def supplies():
    # No node is named VDD: ngspice's parameter expansion rewrites a node
    # named like the parameter vdd on long subcircuit calls.
    return ["Vvdd   vdd_ip  0 {vdd}", "Vvddq  vddq_ip 0 {vdd}", "Vbench VBENCH  0 {vdd}",
            "Vtt    VTT     0 {vdd}", "xiref VBENCH 0 IREF bench_iref", ".option rshunt=1e9 klu"]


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


def includes(header, netlist):
    return [f".include {header}", f".include {netlist}",
            f".include {ROOT / 'spice' / 'bench_drivers.sp'}",
            f".include {ROOT / 'spice' / 'channel.sp'}",
            f".include {ROOT / 'spice' / 'tx_driver.sp'}",
            f".include {ROOT / 'spice' / 'tx_lane.sp'}"]


# ------------------------------------------------------------------------------
# PRBS transient of the transmit path
# ------------------------------------------------------------------------------

def transient(header, netlist, codes, symbols, stop_ps, data_file):
    half = 250.0
    capture_first = lanedeck.FIRST_FRAME_PS + 218.75 - lanedeck.SER2_DELAY_PS
    captures = int(stop_ps / 500.0) + 2
    lines = ["segboostdq driver transient", *includes(header, netlist), *supplies(), ""]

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

    probes = ["v(txpad)", "v(rxpad)"]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        spice.tran(lanedeck.STEP_PS, stop_ps),
        f"wrdata {data_file} {' '.join(probes)}",
        "echo driver_transient_done",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), probes


# ------------------------------------------------------------------------------
# DC decks on a code set
# ------------------------------------------------------------------------------

def _held_buses(symbol, tapen):
    m, l = symbol // 2, symbol % 2
    post = (1 - m, 1 - l) if tapen else (m, l)
    level = {1: "vdd_ip", 0: "0"}
    return [level[m], level[l], level[post[0]], level[post[1]]]


def _driver(codes, symbol, pad):
    """tx_driver with every bus held at one symbol (main and current inputs alike)."""
    nets, ports = code_ports(codes)
    buses = _held_buses(symbol, codes["tapen"])
    return lanedeck.wrap("xdrv", ["vdd_ip", "vddq_ip", "0", *buses, *buses, *ports, pad, "tx_driver"])


def _run(folder, name, header, netlist, body, names):
    text = "\n".join([
        f"segboostdq driver {name}", *includes(header, netlist), *supplies(), *body,
        ".control", "op",
        *[f"echo {key} = $&{expr}" for key, expr in names.items()],
        "echo op_done", ".endc", ".end", ""])
    log = spice.run(text, folder, name, timeout_s=900, done_marker="op_done")
    return spice.values(log, list(names))


def held_levels(folder, header, netlist, codes):
    """Settled TX pad of each symbol held, far end terminated."""
    levels = []
    for symbol in range(4):
        body = [_driver(codes, symbol, "txpad"), *far_end(codes)]
        levels.append(_run(folder, f"held_{symbol}", header, netlist, body, {"tx": "v(txpad)"})["tx"])
    return levels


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
    """Driver impedance at each held level, from the pad forced either side of it."""
    ohms = []
    for symbol, level in enumerate(levels):
        currents = []
        for side, shift in (("low", -ZOUT_STEP_V), ("high", ZOUT_STEP_V)):
            body = [_driver(codes, symbol, "txpad"), f"Vforce txpad 0 {level + shift:.6f}"]
            found = _run(folder, f"zout_{symbol}_{side}", header, netlist, body, {"i": "i(Vforce)"})
            currents.append(found["i"])
        # i(Vforce) flows from the pad into the source, so it falls as the pad rises
        delta = currents[0] - currents[1]
        if delta <= 0:
            raise spice.SpiceError(f"pad current does not rise with the pad at symbol {symbol}")
        ohms.append(2 * ZOUT_STEP_V / delta)
    return ohms
