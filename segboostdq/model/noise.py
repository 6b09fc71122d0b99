# ------------------------------------------------------------------------------
# noise.py  noise and jitter runs of the receive path
# ------------------------------------------------------------------------------

import math
import pathlib
import re

import numpy as np

from .. import spice, waveform
from . import decks

# KLU breaks .noise, so these decks keep the default solver
SOLVER = decks.FALLBACK

F_LOW_HZ = 1e6
F_HIGH_HZ = 1e12
POINTS_PER_DECADE = 10
DENSE_POINTS = 20000

# Strongarm integration: ends when the latch nodes' common mode has fallen
# to this share of VDD, where the cross-coupled PMOS begin to conduct
LATCH_END_SHARE = 0.7
DIFF_DROP_V = 0.1
SENSE_OHM = 1.0

EDGE_START_SHARE = 0.1
CK_MARGIN_S = 5e-12
CK_LOADS = 3


class NoiseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def integrate_density(freq, density, window_s=None, f_low=F_LOW_HZ, f_high=F_HIGH_HZ):
    """Rms of a noise spectrum (one-sided, per root hertz) from f_low to f_high.

    With window_s the spectrum is seen through an integrate-and-dump of that
    length, |H(f)|^2 = sinc^2(pi f T), so white noise gives S / (2 T). The
    density is interpolated log-log onto a dense grid, fine enough to follow
    the sinc's lobes."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 3:
        raise NoiseError("a noise spectrum needs at least three points of frequency and density")
    if np.any(~np.isfinite(freq)) or np.any(~np.isfinite(density)):
        raise NoiseError("the noise spectrum holds a NaN or an infinite value")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise NoiseError("the noise spectrum's frequencies must be positive and rise")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise NoiseError(f"the spectrum spans {freq[0]:.3g} to {freq[-1]:.3g} Hz, "
                         f"not {f_low:.3g} to {f_high:.3g} Hz")
    grid = np.logspace(math.log10(f_low), math.log10(f_high), DENSE_POINTS)
    floor = np.maximum(density, 1e-300)
    power = np.exp(np.interp(np.log(grid), np.log(freq), 2 * np.log(floor)))
    if window_s is not None:
        if window_s <= 0:
            raise NoiseError("the integration window must be positive")
        power = power * np.sinc(grid * window_s) ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2))


def crossing_slopes(time, values, level, edge, half_window_s=3e-12):
    """Slope at every crossing of level on the given edge, from a straight line
    through the samples within half_window_s of the crossing."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    found = waveform.crossings(time, values, level, edge)
    slopes = []
    for at in found:
        near = np.abs(time - at) <= half_window_s
        if np.count_nonzero(near) < 3:
            raise NoiseError(f"fewer than three samples within {half_window_s * 1e12:g} ps of a crossing")
        slopes.append(np.polyfit(time[near], values[near], 1)[0])
    return np.asarray(found), np.asarray(slopes)


def integration_time(time, ck, latch_p, latch_n, vdd, share=LATCH_END_SHARE):
    """From the first CK rise at VDD/2 until the latch nodes' common mode
    falls through share of VDD."""
    time = np.asarray(time, dtype=float)
    rises = waveform.crossings(time, ck, vdd / 2, "rise")
    if len(rises) == 0:
        raise NoiseError("CK never rises in the slicer run")
    common = (np.asarray(latch_p, dtype=float) + np.asarray(latch_n, dtype=float)) / 2
    falls = waveform.crossings(time, common, share * vdd, "fall")
    later = falls[falls > rises[0]]
    if len(later) == 0:
        raise NoiseError("the latch nodes never fall after CK rises")
    window = float(later[0] - rises[0])
    if not 1e-12 < window < 200e-12:
        raise NoiseError(f"an integration time of {window * 1e12:.1f} ps is out of range")
    return window


def node_edge(time, values, before, start_share=EDGE_START_SHARE):
    """The node's last crossing of its mid-swing before the time given: its
    time, direction, slope, and the time from start_share of its move to
    that crossing, over which the edge gathers noise charge. The swing is
    taken from one strobe period before the time given to half a period
    after it, so that it holds the whole of an edge that ends late."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    period = decks.FRAME_PS * 1e-12
    recent = (time > before - period) & (time <= before + period / 2)
    if np.count_nonzero(recent) < 10:
        raise NoiseError("too few samples before the edge")
    low, high = float(values[recent].min()), float(values[recent].max())
    if high - low < 1e-3:
        raise NoiseError(f"a node swings {(high - low) * 1e3:.2f} mV, so it has no edge")
    middle = (low + high) / 2
    found = []
    for edge in ("rise", "fall"):
        at, slopes = crossing_slopes(time, values, middle, edge)
        keep = at <= before
        found += [(a, edge, s) for a, s in zip(at[keep], slopes[keep])]
    if not found:
        raise NoiseError("the node does not cross its mid-swing before the edge")
    at, edge, slope = max(found)
    start = low + start_share * (high - low) if edge == "rise" else high - start_share * (high - low)
    starts = waveform.crossings(time, values, start, edge)
    starts = starts[starts <= at]
    if len(starts) == 0:
        raise NoiseError("the edge has no start before its crossing")
    return float(at), edge, float(slope), float(at - starts[-1])


def chain_edges(time, data, probes, ck_probe, vdd):
    """Edges of an inverter chain that lead to the last CK rise, traced
    back from CK, one per probe in chain order."""
    time = np.asarray(time, dtype=float)
    rises = waveform.crossings(time, data[ck_probe], vdd / 2, "rise")
    if len(rises) == 0:
        raise NoiseError("CK never rises")

    # CK's own mid-swing may lie a little above VDD/2, so its rise is looked
    # for a few picoseconds past the VDD/2 crossing
    before = float(rises[-1]) + CK_MARGIN_S
    result = []
    for probe in reversed(probes):
        edge = node_edge(time, data[probe], before)
        result.append(edge)
        before = edge[0]
    return list(reversed(result))


def stage_jitter(window_s, fins, density_per_fin, current_per_fin):
    """Jitter of one inverter output: its driving device's noise current
    gathered over the edge's window and over the node capacitance, divided
    by the edge's slope, which is the same current over that capacitance.
    The capacitance cancels: sigma_t^2 = S tau / (2 n I^2) for n fins of
    one-sided density S and current I per fin."""
    if window_s <= 0 or fins <= 0 or current_per_fin <= 0 or density_per_fin < 0:
        raise NoiseError("a stage needs a positive window, fin count and current")
    return math.sqrt(density_per_fin ** 2 * window_s / (2 * fins)) / current_per_fin


def combine(*parts):
    return float(math.sqrt(sum(p * p for p in parts)))


# ------------------------------------------------------------------------------
# Netlist parsing
# ------------------------------------------------------------------------------

DEVICE = re.compile(r"^(N\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+nfin=(\d+)", re.IGNORECASE)


def subcircuit(text, cell):
    match = re.search(rf"^\*{{0,2}}\.subckt\s+{cell}\b.*?^\*{{0,2}}\.ends", text,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise NoiseError(f"no {cell} subcircuit in the netlist")
    return match.group(0)


def devices(body):
    """(name, drain, gate, source, bulk, model, fins) of every device line."""
    found = []
    for line in body.splitlines():
        match = DEVICE.match(line.strip())
        if match:
            name, drain, gate, source, bulk, model, fins = match.groups()
            found.append((name, drain, gate, source, bulk, model.lower(), int(fins)))
    if not found:
        raise NoiseError("the subcircuit holds no device")
    return found


def switching_nodes(body):
    """Inverter outputs: nets that are the drain of a PMOS and an NMOS with
    the same gate, with the fins of each model on them."""
    table = {}
    for name, drain, gate, source, bulk, model, fins in devices(body):
        table.setdefault((drain.upper(), gate.upper()), []).append((model, fins))
    nodes = {}
    for (drain, gate), parts in table.items():
        kinds = {model[0] for model, _ in parts}
        if kinds == {"n", "p"}:
            nodes[drain] = parts
    if not nodes:
        raise NoiseError("the subcircuit holds no inverter")
    return nodes


def input_front(body):
    """Input pair and tail of the strongarm: the devices whose gate is INP or
    INN, the device below them, and the nets of their drains."""
    parts = devices(body)
    pair = [d for d in parts if d[2].upper() in ("INP", "INN")]
    if len(pair) != 2 or {d[2].upper() for d in pair} != {"INP", "INN"}:
        raise NoiseError("the strongarm has no input pair on INP and INN")
    tail_net = pair[0][3]
    if pair[1][3] != tail_net:
        raise NoiseError("the input pair shares no source")
    tail = [d for d in parts if d[1] == tail_net and d not in pair]
    if len(tail) != 1 or tail[0][2].upper() != "CK":
        raise NoiseError("the input pair's source is not one device clocked by CK")
    drains = {d[2].upper(): d[1] for d in pair}
    latch = {}
    for side in ("INP", "INN"):
        above = [d for d in parts if d[3] == drains[side]]
        if len(above) != 1:
            raise NoiseError(f"no single latch device above the {side} side")
        latch[side] = above[0][1]
    return tail + pair, drains, latch


def cell_text(netlist):
    text = pathlib.Path(netlist).read_text()
    files = re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', text, flags=re.MULTILINE | re.IGNORECASE)
    return "\n".join([text] + [pathlib.Path(f).read_text() for f in files if pathlib.Path(f).exists()])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def noise_lines(output, source, data_file, index=0):
    """The index-th noise analysis of a deck: ngspice names its spectrum
    plot noise(2 index + 1) and its totals the plot after."""
    return [f"noise {output} {source} dec {POINTS_PER_DECADE} {F_LOW_HZ:g} {F_HIGH_HZ:g}",
            f"setplot noise{2 * index + 1}", f"wrdata {data_file} onoise_spectrum inoise_spectrum"]


def preamble(title, header, netlist, channel=False):
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {decks.ROOT / 'spice' / 'bench_drivers.sp'}"]
    if channel:
        lines.append(f".include {decks.ROOT / 'spice' / 'channel.sp'}")
    return lines + ["Vvdd   vdd_ip  0 {vdd}", "Vvddq  vddq_ip 0 {vdd}", "Vbench VBENCH  0 {vdd}",
                    SOLVER, ""]


def pad_deck(header, netlist, ports, vdd, count, r_drv, r_term, ref_v, data_file, code=128):
    """.noise of the slicer's input, the RX pad against its reference.

    The channel's far end as the lane sees it: the calibrated driver as its
    DC resistance behind the TX pad, held so that the RX pad sits at the
    reference, both neighbours terminated at both ends, rx_term at count,
    the twelve slicers' inputs on the pad with CK low, and vref_dac at
    code on the reference of the slicer looked at."""
    for cell in ("rx_term", "vref_dac", "strongarm"):
        decks.need(ports, cell)
    r_load = r_term / count
    source_v = ref_v - (vdd - ref_v) * (r_drv + 3.0) / r_load
    lines = preamble("segboostdq model pad noise", header, netlist, channel=True)
    lines += ["Vtt VTT 0 {vdd}", f"Vdrv drv 0 dc {source_v:.5f} ac 1", f"Rdrv drv tx {r_drv:.4f}",
              f"Ctx tx 0 {decks.PAD_FF}f"]
    for tag in ("a", "b"):
        lines += [f"Rag{tag}_tx ag{tag}_tx VTT 50", f"Cag{tag}_tx ag{tag}_tx 0 {decks.PAD_FF}f",
                  f"Rag{tag}_rx ag{tag}_rx VTT 50", f"Cag{tag}_rx ag{tag}_rx 0 {decks.PAD_FF}f"]
    lines += ["xch tx aga_tx agb_tx pad aga_rx agb_rx 0 dq_trace", f"Cpad pad 0 {decks.PAD_FF}f"]
    term = {"VDDQ": "vddq_ip", "VSS": "0", "PAD": "pad"}
    term.update({f"N{b}": ("vdd_ip" if (count >> b) & 1 else "0") for b in range(6)})
    lines.append(decks.instance("xterm", "rx_term", ports["rx_term"], term))
    dac = {"VDDQ": "vddq_ip", "VSS": "0", "VREF": "ref"}
    dac.update({f"B{b}": ("vdd_ip" if (code >> b) & 1 else "0") for b in range(8)})
    lines.append(decks.instance("xdac", "vref_dac", ports["vref_dac"], dac))
    lines.append(f"Vother other 0 {ref_v:.5f}")
    for k in range(12):
        lines.append(decks.instance(f"xs{k}", "strongarm", ports["strongarm"],
                                    {"VDD": "vdd_ip", "VSS": "0", "CK": "0", "INP": "pad",
                                     "INN": "ref" if k == 0 else "other",
                                     "OUTP": f"op{k}", "OUTN": f"on{k}"}))
    lines += ["", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "op",
              "echo pad_v = $&v(pad)", "echo ref_v = $&v(ref)"]
    lines += noise_lines("v(pad,ref)", "Vdrv", data_file)
    lines += ["echo pad_noise_done", ".endc", ".end", ""]
    return "\n".join(lines)


def slicer_deck(header, netlist, vdd, ref_v, data_file, wave_file):
    """Input-referred noise of the strongarm's input pair at the start of
    its integration, and one decision to time that integration.

    The pair and its tail are copied from the cell: with CK high at DC the
    whole cell would sit at its latch's metastable point, whose gain is no
    part of the integration. Their drains are held DIFF_DROP_V below VDD
    through noiseless sense resistors."""
    body = subcircuit(cell_text(netlist), "strongarm")
    front, drains, latch = input_front(body)
    lines = preamble("segboostdq model slicer noise", header, netlist)
    lines.append(".subckt strongarm_front VSS CK INP INN DRAINP DRAINN")
    rename = {drains["INP"]: "DRAINP", drains["INN"]: "DRAINN"}
    for name, drain, gate, source, bulk, model, fins in front:
        nodes = [rename.get(n, n) for n in (drain, gate, source, bulk)]
        lines.append(f"{name} {' '.join(nodes)} {model} nfin={fins}")
    lines.append(".ends strongarm_front")
    lines += ["Vck ck 0 {vdd}", f"Vcm cm 0 {ref_v:.5f}", "Vin inp cm dc 0 ac 1",
              f"Vdp sp 0 {vdd - DIFF_DROP_V:.4f}", f"Vdn sn 0 {vdd - DIFF_DROP_V:.4f}",
              f"Rsp sp dp {SENSE_OHM:g} noisy=0", f"Rsn sn dn {SENSE_OHM:g} noisy=0",
              "xfront 0 ck inp cm dp dn strongarm_front", "",
              "* one decision, 2 mV above the reference",
              "Vclk clksrc 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)",
              "xbuf VBENCH 0 clksrc cks bench_buf", f"Vtp tp 0 {ref_v + 0.002:.5f}",
              "xs vdd_ip 0 cks tp cm outp outn strongarm", ""]
    probes = ["v(cks)", f"v(xs.{latch['INP'].lower()})", f"v(xs.{latch['INN'].lower()})"]
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += noise_lines("v(dp,dn)", "Vin", data_file)
    lines += ["tran 1p 230.5p 0 1p", f"wrdata {wave_file} {' '.join(probes)}",
              "echo slicer_noise_done", ".endc", ".end", ""]
    return "\n".join(lines), probes


def device_deck(header, netlist, vdd, models, data_files, fins=4):
    """Drain current and its noise for each model fully on, gate at the rail
    and drain at VDD/2, as the device that drives an inverter's output
    through its crossing, seen across a noiseless sense resistor."""
    lines = preamble("segboostdq model device noise", header, netlist)
    half = vdd / 2
    lines += ["Vg g 0 dc 0 ac 1", f"Vh h 0 {half:.4f}"]
    control = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "op"]
    for index, model in enumerate(models):
        if model.startswith("n"):
            lines += [f"Vgn{index} gn{index} g {{vdd}}", f"N{index} d{index} gn{index} 0 0 {model} nfin={fins}"]
        else:
            lines += [f"N{index} d{index} g vdd_ip vdd_ip {model} nfin={fins}"]
        lines.append(f"Rs{index} h d{index} {SENSE_OHM:g} noisy=0")
        control += [f"let current{index} = v(h) - v(d{index})", f"echo current{index} = $&current{index}"]
    for index in range(len(models)):
        control += noise_lines(f"v(h,d{index})", "Vg", data_files[index], index)
    control += ["echo device_noise_done", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control), fins


def strobe_front(vdd, low=0.35, dc=False):
    """The bench strobe through its trace to the RX strobe pads."""
    if dc:
        middle = (vdd + low) / 2
        sources = [f"Vwckt wcktsrc 0 dc {middle:.4f} ac 1", f"Vwckc wckcsrc 0 dc {middle:.4f}"]
    else:
        sources = [decks.clock("Vwckt", "wcktsrc", decks.FIRST_PS, decks.FRAME_PS, high=f"{vdd:.4f}",
                               low=f"{low:.4f}"),
                   decks.clock("Vwckc", "wckcsrc", decks.FIRST_PS + decks.FRAME_PS / 2, decks.FRAME_PS,
                               high=f"{vdd:.4f}", low=f"{low:.4f}")]
    return sources + ["Rwckt wcktsrc wckt_tx 50", "Rwckc wckcsrc wckc_tx 50",
                      f"Cwckt_tx wckt_tx 0 {decks.PAD_FF}f", f"Cwckc_tx wckc_tx 0 {decks.PAD_FF}f",
                      "xwck wckt_tx wckc_tx WCKT WCKC 0 wck_trace",
                      f"Cwckt_rx WCKT 0 {decks.PAD_FF}f", f"Cwckc_rx WCKC 0 {decks.PAD_FF}f"]


def limiter_inputs(body):
    """The four limiter inputs of strobe_qgen: the gates of its first inverters."""
    nodes = switching_nodes(body)
    inputs = []
    for name, drain, gate, source, bulk, model, fins in devices(body):
        if drain.upper() in nodes and gate.upper() not in nodes and gate.upper() not in inputs:
            inputs.append(gate.upper())
    if len(inputs) != 4:
        raise NoiseError(f"strobe_qgen has {len(inputs)} limiter inputs, not four")
    return inputs


def strobe_cells(ports):
    return [decks.instance("xstrobe", "strobe_rx", ports["strobe_rx"],
                           {"VDD": "vdd_ip", "VSS": "0", "WCKT": "WCKT", "WCKC": "WCKC",
                            "OUTP": "wck_p", "OUTN": "wck_n"}),
            decks.instance("xqgen", "strobe_qgen", ports["strobe_qgen"],
                           {"VDD": "vdd_ip", "VSS": "0", "INP": "wck_p", "INN": "wck_n",
                            "P0": "ph0", "P1": "ph1", "P2": "ph2", "P3": "ph3"})]


def strobe_deck(header, netlist, ports, vdd, data_files):
    """.noise of the linear strobe path at each limiter input: trace,
    strobe_rx and the RC-CR network of strobe_qgen at their operating point."""
    for cell in ("strobe_rx", "strobe_qgen"):
        decks.need(ports, cell)
    inputs = limiter_inputs(subcircuit(cell_text(netlist), "strobe_qgen"))
    lines = preamble("segboostdq model strobe noise", header, netlist, channel=True)
    lines += strobe_front(vdd, dc=True)
    lines += strobe_cells(ports)
    control = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "op"]
    for q, node in enumerate(inputs):
        control += [f"echo bias{q} = $&v(xqgen.{node.lower()})"]
    for q, node in enumerate(inputs):
        control += noise_lines(f"v(xqgen.{node.lower()})", "Vwckt", data_files[q], q)
    control += ["echo strobe_noise_done", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control), inputs


def edges_deck(header, netlist, ports, vdd, data_file, frames=4):
    """Transient of the strobe path into phase 0's phase_dly at its middle
    code and three slicers' CK pins, with every inverter output of that
    phase probed, for the slope and the transition time of each edge."""
    for cell in ("strobe_rx", "strobe_qgen", "phase_dly", "strongarm"):
        decks.need(ports, cell)
    text = cell_text(netlist)
    qgen_body = subcircuit(text, "strobe_qgen")
    inputs = limiter_inputs(qgen_body)
    chain = phase_chain(qgen_body, subcircuit(text, "phase_dly"), inputs[0], ports)
    bits = decks.phase_bits(ports["phase_dly"])
    lines = preamble("segboostdq model clock edges", header, netlist, channel=True)
    lines[-2] = decks.SOLVER
    lines += strobe_front(vdd)
    lines += strobe_cells(ports)
    middle = 1 << (bits - 1)
    nets = {"VDD": "vdd_ip", "VSS": "0", "A": "ph0", "Y": "cks"}
    nets.update({f"T{b}": ("vdd_ip" if (middle >> b) & 1 else "0") for b in range(bits)})
    lines.append(decks.instance("xdly", "phase_dly", ports["phase_dly"], nets))
    lines.append("Vhold hold 0 {vdd/2}")
    for k in range(CK_LOADS):
        lines.append(decks.instance(f"xs{k}", "strongarm", ports["strongarm"],
                                    {"VDD": "vdd_ip", "VSS": "0", "CK": "cks", "INP": "hold",
                                     "INN": "hold", "OUTP": f"op{k}", "OUTN": f"on{k}"}))
    for q in range(1, 4):
        lines.append(f"Cph{q} ph{q} 0 '4*cscale*1f'")
    stop = decks.FIRST_PS + frames * decks.FRAME_PS
    probes = [f"v(xqgen.{node.lower()})" for node in inputs] + [probe for probe, _ in chain]
    lines += ["", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              spice.tran(1, stop), f"wrdata {data_file} {' '.join(probes)}",
              "echo edges_done", ".endc", ".end", ""]
    return "\n".join(lines), probes, inputs, chain


def phase_chain(qgen_body, dly_body, first_input, ports):
    """Inverter outputs from a limiter input to the slicers' CK pins, in
    order, each as its probe and its devices: strobe_qgen from first_input
    to its output port, then phase_dly from A to Y."""
    qgen_ports = [p.upper() for p in ports["strobe_qgen"]]
    dly_ports = [p.upper() for p in ports["phase_dly"]]
    qgen_probe = lambda node: "v(ph0)" if node == "P0" else f"v(xqgen.{node.lower()})"  # noqa: E731
    dly_probe = lambda node: "v(cks)" if node == "Y" else f"v(xdly.{node.lower()})"  # noqa: E731
    chain = []
    for body, start, probe, end in ((qgen_body, first_input, qgen_probe, None),
                                    (dly_body, "A", dly_probe, "Y")):
        nodes = switching_nodes(body)
        drivers = {}
        for name, drain, gate, source, bulk, model, fins in devices(body):
            if drain.upper() in nodes:
                drivers[gate.upper()] = drain.upper()
        node = start.upper()
        seen = set()
        while node in drivers and node not in seen:
            seen.add(node)
            node = drivers[node]
            chain.append((probe(node), nodes[node]))
            if node in (qgen_ports if end is None else [end]):
                break
        if end is not None and node != end:
            raise NoiseError(f"the inverter chain of phase_dly ends at {node}, not {end}")
        if end is None and node not in qgen_ports:
            raise NoiseError(f"the limiter chain ends at {node}, not at a port")
    return chain


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

WHITE_HZ = 1e10
SPECTRUM = ["onoise_spectrum", "inoise_spectrum"]


def white_density(freq, density, at_hz=WHITE_HZ):
    return float(np.exp(np.interp(math.log(at_hz), np.log(freq), np.log(np.maximum(density, 1e-300)))))


def driving_fins(parts, edge):
    """Model and fins of the devices that pull a node on this edge."""
    kind = "p" if edge == "rise" else "n"
    pulling = [(model, fins) for model, fins in parts if model[0] == kind]
    models = {model for model, _ in pulling}
    if len(models) != 1:
        raise NoiseError(f"a node is pulled by {sorted(models)} on its {edge}, not by one model")
    return models.pop(), sum(fins for _, fins in pulling)


def characterize(corner, count, r_drv, r_term, ref_v):
    """Voltage noise at the slicer input and random jitter of the sampling
    clock at the corner's temperature, with what each run gave."""
    header = corner.header(corner.temp_c)
    netlist, ports, vdd, temp = corner.netlist, corner.ports, corner.vdd, corner.temp_c

    # slicer input: pad and reference, then the strongarm's own
    name = "noise_pad"
    corner.run(name, pad_deck(header, netlist, ports, vdd, count, r_drv, r_term, ref_v, "pad.dat"),
               "pad_noise_done")
    pad = corner.data(name, "pad.dat", SPECTRUM, sweep=True)
    corner.runs[name] = (f".noise at {temp:g} C of the RX pad against its reference: the channel behind "
                         f"the driver's {r_drv:.1f} ohm, rx_term at {count}, twelve strongarm inputs, "
                         "vref_dac at code 128")
    name = "noise_slicer"
    text, probes = slicer_deck(header, netlist, vdd, ref_v, "front.dat", "decision.dat")
    corner.run(name, text, "slicer_noise_done")
    front = corner.data(name, "front.dat", SPECTRUM, sweep=True)
    decision = corner.data(name, "decision.dat", probes)
    window = integration_time(decision["time"], decision[probes[0]], decision[probes[1]],
                              decision[probes[2]], vdd)
    corner.runs[name] = (f".noise at {temp:g} C of the strongarm's input pair and tail at the start of "
                         "its integration, and one decision to time the integration")
    pad_mv = integrate_density(pad["scale"], pad["onoise_spectrum"], window) * 1e3
    slicer_mv = integrate_density(front["scale"], front["inoise_spectrum"], window) * 1e3

    # linear strobe path up to each limiter input
    name = "noise_strobe"
    files = [f"limiter{q}.dat" for q in range(4)]
    text, inputs = strobe_deck(header, netlist, ports, vdd, files)
    corner.run(name, text, "strobe_noise_done")
    limiter = [corner.data(name, file, SPECTRUM, sweep=True) for file in files]
    corner.runs[name] = (f".noise at {temp:g} C of the strobe trace, strobe_rx and strobe_qgen at each "
                         "limiter input")

    # edges of phase 0 and the limiter inputs' slopes
    name = "noise_edges"
    text, probes, inputs, chain = edges_deck(header, netlist, ports, vdd, "edges.dat")
    corner.run(name, text, "edges_done")
    wave = corner.data(name, "edges.dat", probes)
    chain_probes = [probe for probe, _ in chain]
    traced = chain_edges(wave["time"], wave, [probes[0]] + chain_probes, chain_probes[-1], vdd)
    slopes = [abs(traced[0][2])] + [abs(node_edge(wave["time"], wave[probe], wave["time"][-1])[2])
                                    for probe in probes[1:4]]
    corner.runs[name] = (f"transient at {temp:g} C: bench strobe through strobe_rx and strobe_qgen into "
                         "phase 0's phase_dly at its middle code and three strongarm CK pins")

    # devices that pull the switching nodes
    name = "noise_devices"
    models = sorted({model for _, parts in chain for model, _ in parts})
    files = [f"device{index}.dat" for index in range(len(models))]
    text, fins = device_deck(header, netlist, vdd, models, files)
    log = corner.run(name, text, "device_noise_done")
    currents = spice.values(log, [f"current{index}" for index in range(len(models))])
    per_fin = {}
    for index, model in enumerate(models):
        table = corner.data(name, files[index], SPECTRUM, sweep=True)
        current = abs(currents[f"current{index}"]) / SENSE_OHM / fins
        per_fin[model] = (white_density(table["scale"], table["onoise_spectrum"]) / SENSE_OHM
                          / math.sqrt(fins), current)
    corner.runs[name] = (f".noise at {temp:g} C of {', '.join(models)} fully on with the drain at VDD/2")

    stages = []
    for (probe, parts), (_, edge, _, tau) in zip(chain, traced[1:]):
        model, fins_on = driving_fins(parts, edge)
        density, current = per_fin[model]
        stages.append(stage_jitter(tau, fins_on, density, current) * 1e12)
    switching_ps = combine(*stages)

    # linear part through the first limiter's window
    first_window = traced[1][3]
    limiter_mv = [integrate_density(t["scale"], t["onoise_spectrum"], first_window) * 1e3 for t in limiter]
    linear_ps = [jitter_ps(mv, slope) for mv, slope in zip(limiter_mv, slopes)]
    phase_ps = [combine(linear, switching_ps) for linear in linear_ps]
    return {
        "rms_mv": round(combine(pad_mv, slicer_mv), 4),
        "jitter_rms_ps": round(max(phase_ps), 4),
        "temp_c": temp,
        "band_hz": [F_LOW_HZ, F_HIGH_HZ],
        "noise_points": len(pad["scale"]),
        "pad_mv": round(pad_mv, 4),
        "slicer_mv": round(slicer_mv, 4),
        "integration_ps": round(window * 1e12, 3),
        "limiter_input_mv": [round(v, 4) for v in limiter_mv],
        "limiter_slope_mv_per_ps": [round(s * 1e-9, 4) for s in slopes],
        "limiter_window_ps": round(first_window * 1e12, 3),
        "linear_ps": [round(v, 4) for v in linear_ps],
        "switching_ps": round(switching_ps, 4),
        "stages_ps": [round(v, 5) for v in stages],
        "edges": len(traced),
        "phase_ps": [round(v, 4) for v in phase_ps],
    }


def report_lines(figures):
    """Bench lines of a model set's noise entry, each figure beside its count."""
    plant = []
    if "plant_rms_mv" in figures:
        plant = [f"plant_noise_rms_mv = {figures['plant_rms_mv']:.3f}",
                 f"plant_jitter_rms_ps = {figures['plant_jitter_rms_ps']:.3f}"]
    if figures.get("assumed"):
        return [f"noise_rms_mv_assumed = {figures['rms_mv']:.3f}",
                f"jitter_rms_ps_assumed = {figures['jitter_rms_ps']:.3f}"] + plant
    return plant + [f"noise_rms_mv = {figures['rms_mv']:.3f}",
            f"noise_pad_mv = {figures['pad_mv']:.3f}",
            f"noise_slicer_mv = {figures['slicer_mv']:.3f}",
            f"noise_slicer_window_ps = {figures['integration_ps']:.2f}",
            f"noise_points = {figures['noise_points']}",
            f"jitter_rms_ps = {figures['jitter_rms_ps']:.3f}",
            f"jitter_linear_ps_max = {max(figures['linear_ps']):.3f}",
            f"jitter_switching_ps = {figures['switching_ps']:.3f}",
            f"jitter_limiter_slope_mv_per_ps_min = {min(figures['limiter_slope_mv_per_ps']):.3f}",
            f"jitter_phases = {len(figures['phase_ps'])}",
            f"jitter_edges = {figures['edges']}"]


def jitter_ps(noise_mv, slope_v_per_s):
    """Noise voltage over the slope of the crossing it sits on."""
    if slope_v_per_s == 0:
        raise NoiseError("a crossing with no slope")
    return noise_mv * 1e-3 / abs(slope_v_per_s) * 1e12
