# ------------------------------------------------------------------------------
# lanedeck.py  lane deck, stimuli and figures for the transistor lane
# ------------------------------------------------------------------------------

import pathlib
import re

from . import codes as codebook
from . import decisions, energy, eye, prbs, slicebank, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Pattern and timing
# ------------------------------------------------------------------------------
UI_PS = 62.5
LEAD_SYMBOLS = 24           # ahead of the counted period: pipeline and channel memory
COUNTED_SYMBOLS = 127       # one PRBS7 period, 254 bits
TAIL_SYMBOLS = 8            # behind it in the streams; the run stops earlier
EARLY_SYMBOLS = 8           # symbols that leave ahead of their frame, see below
FIRST_FRAME_PS = 250.0      # second Q0 rising edge at the bench, the first at t = 0
SER2_DELAY_PS = 19.0        # ser2 output after the Q edge it is aligned with, at tt
WCK_DELAY_PS = 0.0          # forwarded strobe against Q0 at the bench
EDGE_PS = 15.0              # bench source edges before the bench buffers
PAD_FF = 200.0              # pad and ESD capacitance at each end of every line
DECISION_DELAY = 0.6        # read the SR latch this share of a clock period after CK rises
STEP_PS = 1.0
EYE_WINDOW_UI = 11          # far-pad latency search, from 4 UI ahead of the first symbol out
FAR_PAD_UI = 4.5            # latest bench-to-far-pad delay over the corners (ss_hot)

# The bench clocks run from t = 0, so the ser2 stages capture once in the
# operating point and symbol n leaves at FIRST_FRAME_PS + (n - 8) UI. The
# first 8 symbols never leave. FIRST_FRAME_PS is the shortest start that
# keeps both the stream changes after t = 0 and one Q period ahead of the
# first frame: the Q0 edge at t = 0 moves the TX pad from its operating
# point to a level that it then holds, and that step has 1.25 ns to settle
# ahead of the counted period, as it had with the first frame at 300 ps.
# With the first frame in the first Q period it would have 1.0 ns, and a
# driver deck on those terms differed by up to 8 mV at its counted edges.
#
# The lead-in is whole ser2 captures, so each counted symbol keeps its 4:1
# slot, 2:1 half and strobe phase, and it leaves 16 symbols of history. The
# channel's pulse lasts about 89 UI, so no affordable lead-in gives the
# periodic eye. On the lane model at all four corners, 16 symbols of history
# keep the eyes within 0.6 mV of 24 and within 3.2 mV of the periodic eye,
# while 12 move them by up to 6 mV. The first counted symbol leaves at
# 1.25 ns, after the strobe limiters have come within 1 ps (1 ns). The
# references (30 fF behind about 3 kohm, a time constant of 0.07 to 0.13 ns)
# take up their slicers' kickback ripple well within the lead-in.
#
# The run stops when both the eye search and the last counted decision are
# done. The last counted symbol needs FAR_PAD_UI to the far pad, up to one
# UI to its sampling edge and 2.4 UI to the latch read; half a UI is kept
# beyond that, which puts the stop 8.4 UI after it leaves.

# Neighbours carry the PRBS7 period rotated by these many symbols.
AGGRESSOR_SHIFTS = (42, 85)

# A neighbour's TX end crosses half its move 5.2 ps after the middle of its
# 15 ps source edge, about the RC of 50 ohm against the line's 49 ohm and
# the 200 fF pad. That is the one-UI pulse of the model's crosstalk deck in
# a scratch run at tt with the TX end probed, timed as the launch run times
# the victim's TX pad. The parts are ideal, so no corner moves it.
AGGRESSOR_PAD_PS = 5.2

# Halves of the lane for the first operating point, each with a resistor in
# place of the other half's pad: the receiver's 50 ohm to VDDQ at the far
# pad, and a driver at mid-level at the near pad.
PARTS = {
    "transmit": "Rrx_stand_in rxpad VTT 50",
    "receive": "Rtx_stand_in txpad 0 50",
}


def sent_symbols():
    period = prbs.symbols_from_bits(prbs.prbs7(254))
    total = LEAD_SYMBOLS + COUNTED_SYMBOLS + TAIL_SYMBOLS
    start = (-LEAD_SYMBOLS) % 127
    return [period[(start + n) % 127] for n in range(total)], period


def pwl(points, name, plus, minus="0"):
    body = " ".join(f"{t:.3f}p {v}" for t, v in points)
    return f"{name} {plus} {minus} pwl({body})"


def clock(name, plus, first_rise_ps, period_ps, high="{vdd}", low="0"):
    """A 50 % clock that is already running at t = 0, so no latch starts in a
    state that the clocks can never give."""
    half = period_ps / 2
    rise = first_rise_ps % period_ps
    if rise < half:
        return (f"{name} {plus} 0 pulse({low} {high} {rise:.3f}p {EDGE_PS}p {EDGE_PS}p "
                f"{half - EDGE_PS}p {period_ps}p)")
    return (f"{name} {plus} 0 pulse({high} {low} {rise - half:.3f}p {EDGE_PS}p {EDGE_PS}p "
            f"{half - EDGE_PS}p {period_ps}p)")


def stepped(values, first_change_ps, period_ps, high, low="0"):
    """PWL points of a bit sequence that changes every period after the first change."""
    level = [low if v == 0 else high for v in values]
    points = [(0.0, level[0])]
    for index in range(1, len(values)):
        edge = first_change_ps + (index - 1) * period_ps
        points.append((edge, level[index - 1]))
        points.append((edge + EDGE_PS, level[index]))
    return points


def stream_bits(symbols, total_captures):
    """Bits of the sixteen 2 GS/s streams, per ser2 capture.

    Capture j of ser2 q serves frame 2j+1 from DA (TXM 2q) and frame 2j+2 from
    DB (TXM 2q+1); frame f carries symbols 4f to 4f+3, slot q from stream q.
    """
    m_plane, l_plane = prbs.planes(symbols)
    streams = {}
    for q in range(4):
        for half, name_offset in ((1, 0), (2, 1)):
            m_bits, l_bits = [], []
            for capture in range(total_captures):
                index = 4 * (2 * capture + half) + q
                m_bits.append(m_plane[index] if index < len(symbols) else 0)
                l_bits.append(l_plane[index] if index < len(symbols) else 0)
            streams[f"TXM{2 * q + name_offset}"] = m_bits
            streams[f"TXL{2 * q + name_offset}"] = l_bits
    return streams


def aggressor_symbols(total, shift):
    """Symbols of one neighbour by deck index: the PRBS7 period rotated by
    shift, aligned so that deck index LEAD_SYMBOLS starts the rotation."""
    period = prbs.symbols_from_bits(prbs.prbs7(254))
    return [period[(index - LEAD_SYMBOLS + shift) % 127] for index in range(total)]


def aggressor_edges_ps(total, tx_delay_ps):
    """Middle of each neighbour symbol's source edge, by deck index.

    Neighbour symbol n crosses its TX end when victim symbol n crosses the
    victim's TX pad, tx_delay_ps after its bench Q edge, as identical drivers
    in the byte would launch it. Symbols ahead of EARLY_SYMBOLS never leave,
    as on the victim.
    """
    if not 0.0 < tx_delay_ps < 4 * UI_PS:
        raise ValueError(f"a TX delay of {tx_delay_ps} ps is outside 0 to 4 UI")
    lead = tx_delay_ps - AGGRESSOR_PAD_PS
    return [FIRST_FRAME_PS + (index - EARLY_SYMBOLS) * UI_PS + lead for index in range(total)]


def aggressor_points(symbols, vdd, swing, tx_delay_ps):
    """Thevenin source of a POD neighbour at the victim's swing through 50 ohm,
    in step with the victim at the TX pads."""
    edges = aggressor_edges_ps(len(symbols), tx_delay_ps)

    def source(symbol):
        pad = vdd - swing * (3 - symbol) / 3
        return f"{2 * pad - vdd:.4f}"

    points = [(0.0, source(symbols[EARLY_SYMBOLS - 1]))]
    for index in range(EARLY_SYMBOLS, len(symbols)):
        points.append((edges[index] - EDGE_PS / 2, points[-1][1]))
        points.append((edges[index] + EDGE_PS / 2, source(symbols[index])))
    return points


def strobe_points(first_rise_ps, period_ps, high, low, stop_ps):
    """PWL points of a 50 % clock that starts from its mean level.

    The strobe path is AC coupled into self-biased limiters with a time
    constant of about 2.4 ns. Started from a static level, the coupling
    capacitors hold the wrong charge and phases 1 and 3 come out 11 and
    6 ps off at 1 ns; from the mean level they are within 1 ps at 1 ns.
    """
    half = period_ps / 2
    rise = first_rise_ps % period_ps
    edges = []
    for cycle in range(-1, int(stop_ps / period_ps) + 2):
        edges.append((rise + cycle * period_ps, high))
        edges.append((rise - half + cycle * period_ps, low))
    edges = sorted(edge for edge in edges if 2 * EDGE_PS <= edge[0] <= stop_ps)
    first_level = low if edges[0][1] == high else high
    points = [(0.0, f"{(high + low) / 2:.4f}"), (EDGE_PS, f"{first_level:.4f}")]
    level = first_level
    for time, target in edges:
        points.append((time, f"{level:.4f}"))
        points.append((time + EDGE_PS, f"{target:.4f}"))
        level = target
    return points


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, codes, vdd, symbols, stop_ps, data_file, solver="klu", nodeset_file=None,
         node_file=None, part=None, tx_delay_ps=None):
    """The lane deck and its probes.

    tx_delay_ps, from the bench Q edge to the victim's TX pad in the
    corner's launch run, sets the neighbours' launch.

    With node_file it runs only the operating point and writes its node
    voltages there (ngspice wrnodev). With nodeset_file it reads .nodeset
    lines from that file ahead of the operating point or the transient.
    With part "transmit" or "receive" the operating point deck keeps only
    that half of the lane (see PARTS).

    The transient places the driver's slices as one weighted unit per bus
    group and enable state, and the operating point places each slice on
    its own. With the merged slices neither KLU nor the default solver found
    the operating point of the trained driver at tt, while each slice on its
    own converges as before. Each merged unit bears the name of its first
    slice, so it takes that slice's node voltages, and ngspice passes over
    the .nodeset lines of the slices that the transient does not place.
    """
    half = 250.0
    capture_first = FIRST_FRAME_PS + 218.75 - SER2_DELAY_PS
    captures = int(stop_ps / 500.0) + 2
    lines = [
        "segboostdq lane",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'bench_drivers.sp'}",
        f".include {ROOT / 'spice' / 'channel.sp'}",
        f".include {spice.level('cm_boost.sp')}",
        f".include {spice.level('tx_driver.sp')}",
        f".include {spice.level('tx_lane.sp')}",
        f".include {spice.level('rx_lane.sp')}",
        "",
        "* slices of this code set",
        slicebank.bank_for_deck(codes, netlist, merged=node_file is None),
        "* supplies: IP on vdd_ip and vddq_ip, bench parts on VBENCH",
        "* No node is named VDD here: on long subcircuit calls ngspice's parameter",
        "* expansion rewrites a node named like the parameter vdd into its value.",
        "Vvdd   vdd_ip  0 {vdd}",
        "Vvddq  vddq_ip 0 {vdd}",
        "Vbench VBENCH 0 {vdd}",
        "Vtt    VTT    0 {vdd}",
        "",
        "* reference current",
        "xiref VBENCH 0 IREF bench_iref",
        "",
        "* The operating point of the whole lane failed at tt, ss_cold and ff_cold",
        "* without a 1 Gohm shunt on every node, which draws under 1 nA. KLU",
        "* gives the same waveform for about 30 % less time.",
        f".option rshunt=1e9 {solver}".rstrip(),
        "",
    ]

    # clocks
    clocks = []
    for q in range(4):
        clocks.append(clock(f"Vq{q}src", f"q{q}src", FIRST_FRAME_PS + q * UI_PS, half))
        clocks.append(f"xqbuf{q} VBENCH 0 q{q}src Q{q} bench_buf")
    clocks.append(clock("Vck2p", "ck2psrc", capture_first, 500.0))
    clocks.append(clock("Vck2n", "ck2nsrc", capture_first + 250.0, 500.0))
    clocks.append("xck2pbuf VBENCH 0 ck2psrc CK2P bench_buf")
    clocks.append("xck2nbuf VBENCH 0 ck2nsrc CK2N bench_buf")
    lines += ["* bench clocks", *clocks, ""]

    # data streams
    lines.append("* 2 GS/s streams standing in for the RTL serialiser")
    first_change = capture_first - half
    while first_change < 0:
        first_change += 500.0
    for name, values in stream_bits(symbols, captures).items():
        lines.append(pwl(stepped(values, first_change, 500.0, "{vdd}"), f"V{name.lower()}src",
                         f"{name.lower()}src"))
        lines.append(f"x{name.lower()}buf VBENCH 0 {name.lower()}src {name} bench_buf")
    lines.append("")

    # strobe
    low = 0.35
    wck_first = FIRST_FRAME_PS + WCK_DELAY_PS
    wck_t = [pwl(strobe_points(wck_first, half, vdd, low, stop_ps), "Vwckt", "wcktsrc")]
    wck_c = [pwl(strobe_points(wck_first + half / 2, half, vdd, low, stop_ps), "Vwckc", "wckcsrc")]
    lines += ["* forwarded strobe, 50 ohm sources", *wck_t, *wck_c,
              "Rwckt wcktsrc wckt_tx 50", "Rwckc wckcsrc wckc_tx 50",
              f"Cwckt_tx wckt_tx 0 {PAD_FF}f", f"Cwckc_tx wckc_tx 0 {PAD_FF}f",
              "xwck wckt_tx wckc_tx WCKT WCKC 0 wck_trace",
              f"Cwckt_rx WCKT 0 {PAD_FF}f", f"Cwckc_rx WCKC 0 {PAD_FF}f", ""]

    # aggressors
    if tx_delay_ps is None:
        raise ValueError("the neighbours' launch needs the corner's TX delay")
    swing = 0.42
    lines.append("* neighbours: PRBS7 at the victim's swing, 50 ohm sources, POD far ends,")
    lines.append(f"* in step with the victim at the TX pads ({tx_delay_ps:.1f} ps after its Q edges)")
    for index, shift in enumerate(AGGRESSOR_SHIFTS):
        tag = "ab"[index]
        neighbour = aggressor_symbols(len(symbols), shift)
        lines.append(pwl(aggressor_points(neighbour, vdd, swing, tx_delay_ps), f"Vagg{tag}", f"agg{tag}src"))
        lines.append(f"Ragg{tag}_tx agg{tag}src agg{tag}_tx 50")
        lines.append(f"Cagg{tag}_tx agg{tag}_tx 0 {PAD_FF}f")
        lines.append(f"Ragg{tag}_rx agg{tag}_rx VTT 50")
        lines.append(f"Cagg{tag}_rx agg{tag}_rx 0 {PAD_FF}f")
    lines.append("")

    # lane
    tx_nets = codebook.tx_nets(codes, "vdd_ip", "0")
    rx_nets = codebook.rx_nets(codes, "vdd_ip", "0")
    tx_ports = ["vdd_ip", "vddq_ip", "0", "CK2P", "CK2N", "Q0", "Q1", "Q2", "Q3"]
    tx_ports += [f"TXM{i}" for i in range(8)] + [f"TXL{i}" for i in range(8)] + [tx_nets["TAPEN"]]
    tx_ports += [tx_nets["CMENM"], tx_nets["CMENP"], "IREF"]
    tx_ports += [tx_nets[f"ENPU{i}"] for i in range(63)] + [tx_nets[f"ENPD{i}"] for i in range(63)]
    tx_ports += [tx_nets[f"B{k}_{b}"] for k in range(3) for b in range(7)]
    tx_ports += [tx_nets[f"PB{k}_{b}"] for k in range(3) for b in range(7)]
    tx_ports += ["txpad"]
    rx_ports = ["vdd_ip", "vddq_ip", "0", "rxpad", "WCKT", "WCKC"]
    rx_ports += [rx_nets[f"TN{b}"] for b in range(6)]
    rx_ports += [rx_nets[f"R{s}_{b}"] for s in range(12) for b in range(8)]
    rx_ports += [rx_nets[f"D{q}_{b}"] for q in range(4) for b in range(7)]
    rx_ports += [f"s{s}" for s in range(12)] + [f"cks{q}" for q in range(4)]
    if part not in (None, *PARTS):
        raise ValueError(f"the lane deck has no part {part!r}")
    if part is not None and node_file is None:
        raise ValueError("a half of the lane runs only as an operating point")
    lines.append("* lane")
    if part != "receive":
        lines.append(wrap("xtx", tx_ports + ["tx_lane"]))
    lines += [f"Ctxpad txpad 0 {PAD_FF}f",
              "xchannel txpad agga_tx aggb_tx rxpad agga_rx aggb_rx 0 dq_trace",
              f"Crxpad rxpad 0 {PAD_FF}f"]
    if part is not None:
        lines.append(PARTS[part])
    if part != "transmit":
        lines.append(wrap("xrx", rx_ports + ["rx_lane"]))
    lines.append("")

    # slicer output loads: the deserialiser's first flop input
    if part != "transmit":
        for s in range(12):
            lines.append(f"xsload{s} VBENCH 0 s{s} sload{s} bench_buf")
        lines.append("")

    probes = ["v(rxpad)", "v(txpad)"] + [f"v(s{s})" for s in range(12)]
    probes += [f"v(cks{q})" for q in range(4)] + ["i(Vvdd)", "i(Vvddq)"]
    # Only the probes are kept in memory. With every node vector saved, a
    # 1.6 ns copy of the deck at tt grew to 194 MB against 70 MB, for the
    # same waveform and CPU time, and the whole lane must fit a 2-core CI host.
    if nodeset_file is not None:
        lines += [f".include {nodeset_file}", ""]
    if node_file is not None:
        lines += [".control", "op", f"wrnodev {node_file}", "echo lane_op_done", ".endc", ".end", ""]
        return "\n".join(lines), probes
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(probes)}",
        spice.tran(STEP_PS, stop_ps),
        f"wrdata {data_file} {' '.join(probes)}",
        "rusage all",
        "echo lane_transient_done",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), probes


def time_points(log_text):
    """Accepted time points of the transient, from the rusage lines of its log."""
    found = re.findall(r"^Accepted timepoints\s*=\s*(\S+)\s*$", log_text, flags=re.MULTILINE)
    if len(found) != 1 or not found[0].isdigit():
        raise ValueError(f"the log holds no single count of accepted time points ({found})")
    return int(found[0])


def wrap(first, tokens, width=100):
    lines, current = [], first
    for token in tokens:
        if len(current) + len(token) + 1 > width:
            lines.append(current)
            current = "+ " + token
        else:
            current += " " + token
    lines.append(current)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(data, symbols, vdd):
    time = data["time"]
    ui = UI_PS * 1e-12
    counted = symbols[LEAD_SYMBOLS:LEAD_SYMBOLS + COUNTED_SYMBOLS]

    # far-pad eyes over the counted period
    t_first, t_last = eye_window()
    t0 = eye.align(time, data["v(rxpad)"], counted, ui, t_first, t_last)
    eyes = eye.pam4_eye(time, data["v(rxpad)"], counted, t0, ui)

    # slicer decisions, all phases on one sequence
    rows = []
    for q in range(4):
        clock = data[f"v(cks{q})"]
        taken = [decisions.sample(time, data[f"v(s{3 * q + k})"], clock, vdd, DECISION_DELAY * 250e-12)
                 for k in range(3)]
        count = min(len(t) for t in taken)
        for index in range(count):
            rows.append((taken[0][index][0], taken[0][index][1], taken[1][index][1], taken[2][index][1]))
    rows.sort()
    if not rows:
        raise ValueError("no slicer decisions were sampled")
    received, bubbles = decisions.symbols_from_slicers([r[1] for r in rows], [r[2] for r in rows],
                                                      [r[3] for r in rows])

    # one latency for the whole lane, searched near the far-pad timing
    expected = round((t0 - rows[0][0]) / ui) - LEAD_SYMBOLS
    offsets = range(expected - 8, expected + 9)
    result = decisions.compare(received, symbols, COUNTED_SYMBOLS, offsets, first=LEAD_SYMBOLS)

    # energy over the counted period
    supply = [-data["i(Vvdd)"], -data["i(Vvddq)"]]
    volts = [vdd, vdd]
    t_start = t0
    t_stop = t0 + COUNTED_SYMBOLS * ui
    pj = energy.energy_per_bit_pj(time, supply, volts, t_start, t_stop, 2 * COUNTED_SYMBOLS)
    return eyes, result, bubbles, pj, t0


def eye_window():
    """First and last far-pad start of the counted period searched, in seconds.

    The first counted symbol leaves the bench at FIRST_FRAME_PS +
    (LEAD_SYMBOLS - EARLY_SYMBOLS) UI and reaches the far pad 4.0 to 4.5 UI
    later over the corners.
    """
    first = FIRST_FRAME_PS + (LEAD_SYMBOLS - EARLY_SYMBOLS - 4) * UI_PS
    return first * 1e-12, (first + EYE_WINDOW_UI * UI_PS) * 1e-12


def stop_time_ps():
    """End of the run: the last far-pad sample of the eye search or the
    last counted decision, whichever comes later."""
    eye_end = eye_window()[1] * 1e12 + COUNTED_SYMBOLS * UI_PS
    last_out = FIRST_FRAME_PS + (LEAD_SYMBOLS + COUNTED_SYMBOLS - 1 - EARLY_SYMBOLS) * UI_PS
    decision = last_out + (FAR_PAD_UI + 1.0 + DECISION_DELAY * 4 + 0.5) * UI_PS
    return max(eye_end, decision)
