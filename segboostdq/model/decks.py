# ------------------------------------------------------------------------------
# decks.py  ngspice decks of the model's block runs
# ------------------------------------------------------------------------------

import pathlib
import re

from .. import codes as codebook
from .. import prbs, spice
from ..lanedeck import clock, pwl, stepped, wrap

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
UI_PS = 62.5
FRAME_PS = 250.0
FIRST_PS = 300.0
EDGE_PS = 15.0
PAD_FF = 200.0
CSLICE_D = "0.48f"
SWITCHED_SLICES = 8
LAUNCH_FRAME = 0
PULSE_START_PS = 60.0
PULSE_CODE = -32
FORCE_POINTS = 11

# KLU gave the same figures as the default solver at tt for 30 to 60 % less
# CPU; a deck whose run fails under it is run again with FALLBACK.
SOLVER = ".option rshunt=1e9 klu"
FALLBACK = ".option rshunt=1e9"


class DeckError(Exception):
    pass


def levels():
    """cm_boost, a level of placed leaf cells."""
    return [spice.level("cm_boost.sp")]


# ------------------------------------------------------------------------------
# Cells and ports
# ------------------------------------------------------------------------------

def cell_ports(netlist_path):
    """Port lists of every subcircuit in the cell files that a netlist includes,
    and in the levels above the leaf cells that every deck includes."""
    text = pathlib.Path(netlist_path).read_text()
    files = re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', text, flags=re.MULTILINE | re.IGNORECASE)
    sources = [text] + [pathlib.Path(name).read_text() for name in [*files, *levels()] if pathlib.Path(name).exists()]
    ports = {}
    for source in sources:
        joined = re.sub(r"\n\*?\+", " ", source)
        for match in re.finditer(r"^\*{0,2}\.subckt\s+(\S+)\s+([^\n]*)", joined,
                                 flags=re.MULTILINE | re.IGNORECASE):
            ports[match.group(1).lower()] = [word for word in match.group(2).split() if "=" not in word]
    return ports


def need(ports, cell):
    if cell not in ports:
        raise DeckError(f"the netlist holds no subcircuit {cell}")
    return ports[cell]


def instance(name, cell, ports, nets):
    """Subcircuit call with nets by port name; every port must be given."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise DeckError(f"{name}: no net for {cell} ports {', '.join(missing[:6])}")
    return wrap(name, [nets[port] for port in ports] + [cell])


def qmux_started_high(ports, vdd, data):
    nets = {"VDD": "vdd_ip", "VSS": "0", "Q0": "q0", "Q1": "q1", "Q2": "q2", "Q3": "q3", "TAPEN": "0",
            "MAIN": "main", "POST": "post"}
    nets.update({f"D{q}": net for q, net in enumerate(data)})
    return [f".nodeset v(main)={vdd:g} v(post)={vdd:g}", instance("xqmux", "qmux", ports["qmux"], nets)]


def boost_nets(ports, branch, high="vdd_ip", low="0"):
    """Code nets of cm_boost for branch codes B0..B2, on the unary-branch cell
    (B ports) or on the level-code cell (C ports, C(s) = sum of branches on)."""
    pick = {1: high, 0: low}
    nets = {}
    if "B0_0" in ports:
        for k, code in enumerate(branch):
            for bit, value in enumerate(codebook.signed_bits(code)):
                nets[f"B{k}_{bit}"] = pick[value]
    elif "C0_0" in ports:
        level = [branch[0] + branch[1] + branch[2], branch[1] + branch[2], branch[2], 0]
        for k, code in enumerate(level):
            for bit, value in enumerate(codebook.signed_bits(code)):
                nets[f"C{k}_{bit}"] = pick[value]
    else:
        raise DeckError("cm_boost has neither B nor C code ports")
    return nets


def phase_bits(ports):
    count = len([port for port in ports if re.fullmatch(r"T\d+", port)])
    if count not in (6, 7):
        raise DeckError(f"phase_dly has {count} code bits, not 6 or 7")
    return count


def header_at(header_text, temp_c):
    """The corner's header with another temperature."""
    if not re.search(r"^\.temp\s", header_text, flags=re.MULTILINE):
        raise DeckError("the corner header has no .temp line")
    return re.sub(r"^\.temp\s+\S+", f".temp {temp_c:g}", header_text, flags=re.MULTILINE)


def preamble(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}",
            *[f".include {level}" for level in levels()],
            f".include {ROOT / 'spice' / 'bench_drivers.sp'}",
            "Vvdd   vdd_ip  0 {vdd}", "Vvddq  vddq_ip 0 {vdd}", "Vbench VBENCH  0 {vdd}",
            SOLVER, ""]


# ------------------------------------------------------------------------------
# DC: slices, termination, current stage, DAC
# ------------------------------------------------------------------------------

DAC_CODES = [0, 32, 64, 96, 128, 160, 192, 224, 255]
CURRENT_CODES = [8, 16, 32, 63]
MAP_CODES = [8, 16, 32]

# Each DC deck stays small: with every block in one deck the operating point
# fell back to source stepping and took minutes.


def slices_deck(header, netlist, ports, vdd):
    """SWITCHED_SLICES slices pulling up, as many pulling down, and rx_term
    at code 48, each on the forced node through its own ammeter."""
    slice_ports = need(ports, "sst_slice")
    term_ports = need(ports, "rx_term")
    lines = preamble("segboostdq model slices", header, netlist)
    lines += ["Vforce force 0 {vdd/2}", "Vsu force pad_up 0", "Vsd force pad_dn 0", "Vst force pad_term 0"]
    for n in range(SWITCHED_SLICES):
        lines.append(instance(f"xsu{n}", "sst_slice", slice_ports,
                              {"VDDQ": "vddq_ip", "VSS": "0", "D": "vdd_ip", "ENPU": "vdd_ip",
                               "ENPD": "0", "PAD": "pad_up"}))
        lines.append(instance(f"xsd{n}", "sst_slice", slice_ports,
                              {"VDDQ": "vddq_ip", "VSS": "0", "D": "0", "ENPU": "0",
                               "ENPD": "vdd_ip", "PAD": "pad_dn"}))
    term = {"VDDQ": "vddq_ip", "VSS": "0", "PAD": "pad_term"}
    term.update({f"N{b}": ("vdd_ip" if (48 >> b) & 1 else "0") for b in range(6)})
    lines.append(instance("xterm", "rx_term", term_ports, term))
    step = vdd / (FORCE_POINTS - 1)
    lines += ["", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "op",
              f"dc Vforce 0 {vdd:.4f} {step:.5f}",
              "wrdata force.dat i(vsu) i(vsd) i(vst)",
              "echo slices_done", ".endc", ".end", ""]
    return "\n".join(lines)


def current_deck(header, netlist, ports, vdd, shape=True):
    """One cm_boost at symbol 0, branch 0 stepped through CURRENT_CODES by
    its code sources, the full-scale push, and with shape the branch map
    and the full-scale sink swept over its pad voltage.

    Every operating point of this cell goes through gmin stepping, which
    costs in proportion to the devices, so one instance takes every setting
    in turn."""
    boost_ports = need(ports, "cm_boost")
    need(ports, "cm_bias")
    lines = preamble("segboostdq model current", header, netlist)
    lines += ["xiref VBENCH 0 IREF bench_iref",
              "xbias vdd_ip 0 IREF vdd_ip VBN VBP cm_bias",
              "Vsink fsink 0 0.245", "Vis fsink pad_s 0", "Vsym_m sym_m 0 0", "Vsym_l sym_l 0 0"]
    code_ports = sorted(boost_nets(boost_ports, [0, 0, 0]))
    lines += [f"Vc_{port} c_{port} 0 0" for port in code_ports]
    nets = {"VDD": "vdd_ip", "VDDQ": "vddq_ip", "VSS": "0", "M": "sym_m", "L": "sym_l",
            "EN": "vdd_ip", "VBN": "VBN", "VBP": "VBP", "PAD": "pad_s"}
    nets.update({port: f"c_{port}" for port in code_ports})
    lines.append(instance("xbs", "cm_boost", boost_ports, nets))

    def setting(branch, symbol=0, pad=0.245):
        bits = boost_nets(boost_ports, branch, high="1", low="0")
        return ([f"alter vc_{port} = {vdd if bits[port] == '1' else 0}" for port in code_ports]
                + [f"alter vsym_m = {vdd if symbol >> 1 else 0}", f"alter vsym_l = {vdd if symbol & 1 else 0}",
                   f"alter vsink = {pad:.4f}"])

    # branch map: distinct binary weights on the three branches, so the
    # current at each symbol tells which branches that symbol switches on
    control = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]
    for symbol in range(4 if shape else 0):
        control += setting([-MAP_CODES[0], -MAP_CODES[1], -MAP_CODES[2]], symbol)
        control += ["op", f"echo i_map{symbol} = $&i(vis)"]
    control += setting([CURRENT_CODES[-1], 0, 0], pad=vdd - 0.245)
    control += ["op", f"echo i_p{CURRENT_CODES[-1]} = $&i(vis)"]
    for code in CURRENT_CODES:
        control += setting([-code, 0, 0])
        control += ["op", f"echo i_s{code} = $&i(vis)"]
    if shape:
        control += ["dc Vsink 0.02 0.42 0.02", "wrdata sink.dat i(vis)"]
    control += ["echo current_done", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


def dac_deck(header, netlist, ports, vdd):
    dac_ports = need(ports, "vref_dac")
    lines = preamble("segboostdq model dac", header, netlist)
    nets = {"VDDQ": "vddq_ip", "VSS": "0", "VREF": "ref"}
    nets.update({f"B{b}": f"bit{b}" for b in range(8)})
    lines.append(instance("xdac", "vref_dac", dac_ports, nets))
    lines += [f"Vbit{b} bit{b} 0 0" for b in range(8)]
    control = [".control", "set noaskquit"]
    for code in DAC_CODES:
        control += [f"alter vbit{b} = {vdd if (code >> b) & 1 else 0}" for b in range(8)]
        control += ["op", f"echo dac{code} = $&v(ref)"]
    control += ["echo dac_done", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


# ------------------------------------------------------------------------------
# Pulses: SST and current stage through the channel, FEXT
# ------------------------------------------------------------------------------

def pulse_deck(header, netlist, ports, vdd, slices, r_pu, r_pd, rise_ps, stop_ps, data_file):
    """Symbol steps from 3 to 0 and back at rise_ps on two copies of the
    channel.

    A: SWITCHED_SLICES slices behind a predriver, the rest of the calibrated
       driver held up as its DC resistance.
    B: the current stage sinking PULSE_CODE on branch 0, the driver held down
       as its DC resistance.
    Bench buffers drive the predriver and cm_boost, so the operating point is
    the settled symbol 3; a qmux started at its operating point does not
    settle (its latches resolve at random) and left a slow tail in the pulse.
    """
    for cell in ("predrv", "sst_slice", "cm_boost", "cm_bias", "rx_term"):
        need(ports, cell)
    boost_ports = ports["cm_boost"]
    lines = preamble("segboostdq model pulses", header, netlist)
    lines.insert(4, f".include {ROOT / 'spice' / 'channel.sp'}")
    lines += ["Vtt VTT 0 {vdd}", "xiref VBENCH 0 IREF bench_iref", f".param cslice_d = {CSLICE_D}", ""]

    start = PULSE_START_PS
    points = [(0.0, "{vdd}"), (start - EDGE_PS / 2, "{vdd}"), (start + EDGE_PS / 2, "0"),
              (rise_ps - EDGE_PS / 2, "0"), (rise_ps + EDGE_PS / 2, "{vdd}")]
    lines += ["* symbol steps from 3 to 0 and back", pwl(points, "Vsym", "symsrc"),
              "xsymm VBENCH 0 symsrc symm bench_buf", "xsyml VBENCH 0 symsrc syml bench_buf", ""]

    # A: slices
    lines.append("* A: switched slices and the held rest of the driver")
    lines.append(instance("xpre", "predrv", ports["predrv"], {"VDD": "vdd_ip", "VSS": "0", "A": "symm", "Y": "mm"}))
    lines.append(f"Cbus mm 0 '{32 - SWITCHED_SLICES}*cslice_d*cscale'")
    lines.append(instance("xprel", "predrv", ports["predrv"], {"VDD": "vdd_ip", "VSS": "0", "A": "syml", "Y": "ml"}))
    lines.append("Cbusl ml 0 '32*cslice_d*cscale'")
    for n in range(SWITCHED_SLICES):
        lines.append(instance(f"xsl{n}", "sst_slice", ports["sst_slice"],
                              {"VDDQ": "vddq_ip", "VSS": "0", "D": "mm", "ENPU": "vdd_ip",
                               "ENPD": "vdd_ip", "PAD": "txa"}))
    lines.append(f"Rresta txa vddq_ip {r_pu / (slices - SWITCHED_SLICES):.4f}")
    lines += _line_and_term("a", ports, slices)

    # B: current stage
    lines.append("* B: current stage on the symbol buffers, driver held at symbol 0")
    lines.append("xbias vdd_ip 0 IREF vdd_ip VBN VBP cm_bias")
    nets = {"VDD": "vdd_ip", "VDDQ": "vddq_ip", "VSS": "0", "M": "symm", "L": "syml",
            "EN": "vdd_ip", "VBN": "VBN", "VBP": "VBP", "PAD": "txb"}
    nets.update(boost_nets(boost_ports, [PULSE_CODE, 0, 0]))
    lines.append(instance("xboost", "cm_boost", boost_ports, nets))
    lines.append(f"Rrestb txb 0 {r_pd / slices:.4f}")
    lines += _line_and_term("b", ports, slices)

    probes = ["v(symm)", "v(txa)", "v(fara)", "v(txb)", "v(farb)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              spice.tran(1, stop_ps),
              f"wrdata {data_file} {' '.join(probes)}",
              "echo pulse_done", ".endc", ".end", ""]
    return "\n".join(lines), probes


def fext_deck(header, netlist, vdd, stop_ps, data_file):
    """One neighbour steps by one PAM4 level for one UI through the channel;
    the victim is held by 50 ohm at both ends. The deck holds no transistor,
    so it runs apart from the step runs and only as long as its window."""
    lines = preamble("segboostdq model fext", header, netlist)
    lines.insert(4, f".include {ROOT / 'spice' / 'channel.sp'}")
    lines += ["Vtt VTT 0 {vdd}", ""]
    start = PULSE_START_PS
    step = 0.14
    agg = [(0.0, f"{vdd:.4f}"), (start - EDGE_PS / 2, f"{vdd:.4f}"),
           (start + EDGE_PS / 2, f"{vdd - 2 * step:.4f}"),
           (start + UI_PS - EDGE_PS / 2, f"{vdd - 2 * step:.4f}"),
           (start + UI_PS + EDGE_PS / 2, f"{vdd:.4f}")]
    lines.append(pwl(agg, "Vaggc", "aggcsrc"))
    lines += ["Raggc aggcsrc aggc_tx 50", f"Caggc aggc_tx 0 {PAD_FF}f",
              "Rvicc_tx txc VTT 50", f"Ctxc txc 0 {PAD_FF}f",
              "Rothc_tx othc_tx VTT 50", f"Cothc_tx othc_tx 0 {PAD_FF}f",
              "xchc txc aggc_tx othc_tx farc aggc_rx othc_rx 0 dq_trace",
              "Rvicc_rx farc VTT 50", f"Cfarc farc 0 {PAD_FF}f",
              "Raggc_rx aggc_rx VTT 50", f"Caggc_rx aggc_rx 0 {PAD_FF}f",
              "Rothc_rx othc_rx VTT 50", f"Cothc_rx othc_rx 0 {PAD_FF}f", ""]
    probes = ["v(farc)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              spice.tran(1, stop_ps),
              f"wrdata {data_file} {' '.join(probes)}",
              "echo fext_done", ".endc", ".end", ""]
    return "\n".join(lines), probes, {"step_v": step, "start_ps": start}


def launch_deck(header, netlist, ports, vdd, stop_ps, data_file):
    """Bench Q0 edge to MAIN and to the TX pad, through the lane's clock
    buffer and qmux into a predriver with slices and the current stage."""
    for cell in ("clkbuf", "qmux", "predrv", "sst_slice", "cm_boost", "cm_bias"):
        need(ports, cell)
    boost_ports = ports["cm_boost"]
    lines = preamble("segboostdq model launch", header, netlist)
    lines += ["xiref VBENCH 0 IREF bench_iref", f".param cslice_d = {CSLICE_D}", ""]
    for q in range(4):
        lines.append(clock(f"Vq{q}src", f"q{q}src", FIRST_PS + q * UI_PS, FRAME_PS))
        lines.append(f"xqbuf{q} VBENCH 0 q{q}src Q{q}b bench_buf")
        lines.append(instance(f"xqclk{q}", "clkbuf", ports["clkbuf"],
                              {"VDD": "vdd_ip", "VSS": "0", "A": f"Q{q}b", "Y": f"q{q}"}))

    # D0 low for one frame, so slot 0 of frame LAUNCH_FRAME carries a 0.
    # The clocks run from t = 0, and the frame before the launch leaves the
    # qmux latches settled: a second settling frame moved TX by 0.014 ps.
    change = FIRST_PS + 218.75 + (LAUNCH_FRAME - 1) * FRAME_PS
    points = [(0.0, "{vdd}"), (change, "{vdd}"), (change + EDGE_PS, "0"),
              (change + FRAME_PS, "0"), (change + FRAME_PS + EDGE_PS, "{vdd}")]
    lines.append(pwl(points, "Vd0src", "d0src"))
    lines.append("xd0buf VBENCH 0 d0src d0 bench_buf")

    # Every stream starts high with TAPEN low, so MAIN and POST start high.
    # Without the hint the operating point with qmux's clocked branches
    # failed at tt and 100 C under KLU and under the default solver.
    lines += qmux_started_high(ports, vdd, ("d0", "vdd_ip", "vdd_ip", "vdd_ip"))
    lines.append(instance("xpre", "predrv", ports["predrv"], {"VDD": "vdd_ip", "VSS": "0", "A": "main", "Y": "mm"}))
    lines.append(instance("xprep", "predrv", ports["predrv"], {"VDD": "vdd_ip", "VSS": "0", "A": "post", "Y": "pm"}))
    lines.append(f"Cbus mm 0 '{32 - SWITCHED_SLICES}*cslice_d*cscale'")
    lines.append("Cbusp pm 0 '32*cslice_d*cscale'")
    for n in range(SWITCHED_SLICES):
        lines.append(instance(f"xsl{n}", "sst_slice", ports["sst_slice"],
                              {"VDDQ": "vddq_ip", "VSS": "0", "D": "mm", "ENPU": "vdd_ip",
                               "ENPD": "vdd_ip", "PAD": "tx"}))
    lines += ["xbias vdd_ip 0 IREF vdd_ip VBN VBP cm_bias"]
    nets = {"VDD": "vdd_ip", "VDDQ": "vddq_ip", "VSS": "0", "M": "main", "L": "post",
            "EN": "vdd_ip", "VBN": "VBN", "VBP": "VBP", "PAD": "tx"}
    nets.update(boost_nets(boost_ports, [PULSE_CODE, 0, 0]))
    lines.append(instance("xboost", "cm_boost", boost_ports, nets))
    lines += ["Rtxup tx vddq_ip 60", "Rtxdn tx 0 300", f"Ctx tx 0 {2 * PAD_FF}f", ""]
    probes = ["v(main)", "v(tx)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              spice.tran(1, stop_ps),
              f"wrdata {data_file} {' '.join(probes)}",
              "echo launch_done", ".endc", ".end", ""]
    return "\n".join(lines), probes, {"launch_ps": FIRST_PS + LAUNCH_FRAME * FRAME_PS}


# PRBS7 bits 88 to 151 after two settling frames: the 64-bit window in which
# every slot rises and falls at least three times, after several histories.
SLOT_FRAMES = 16
SLOT_LEAD_FRAMES = 2
SLOT_FIRST_BIT = 88


def slot_bits():
    """MAIN bits of the slot deck, four a frame, slot q carrying bit 4 f + q."""
    bits = prbs.prbs7(254)[SLOT_FIRST_BIT:SLOT_FIRST_BIT + 4 * SLOT_FRAMES]
    return [1] * (4 * SLOT_LEAD_FRAMES) + list(bits)


def slot_deck(header, netlist, ports, vdd, data_file):
    """The four 4:1 slots through qmux and a predriver: each stream steps on
    its own frames, as the ser2 stages drive them in the lane."""
    for cell in ("clkbuf", "qmux", "predrv"):
        need(ports, cell)
    bits = slot_bits()
    frames = len(bits) // 4
    lines = preamble("segboostdq model slots", header, netlist)
    lines += [f".param cslice_d = {CSLICE_D}", ""]
    for q in range(4):
        lines.append(clock(f"Vq{q}src", f"q{q}src", FIRST_PS + q * UI_PS, FRAME_PS))
        lines.append(f"xqbuf{q} VBENCH 0 q{q}src Q{q}b bench_buf")
        lines.append(instance(f"xqclk{q}", "clkbuf", ports["clkbuf"],
                              {"VDD": "vdd_ip", "VSS": "0", "A": f"Q{q}b", "Y": f"q{q}"}))

    # Stream q changes 31.25 ps ahead of the Q0 edge that opens the frame
    # whose slot q it carries, as in the lane.
    for q in range(4):
        values = [bits[4 * f + q] for f in range(frames)]
        first_change = FIRST_PS + 218.75 - FRAME_PS
        lines.append(pwl(stepped(values, first_change, FRAME_PS, "{vdd}"), f"Vd{q}src", f"d{q}src"))
        lines.append(f"xd{q}buf VBENCH 0 d{q}src d{q} bench_buf")

    # settling frames high, so MAIN and POST start high, as in the launch run
    lines += qmux_started_high(ports, vdd, ("d0", "d1", "d2", "d3"))

    # MAIN drives a predriver into a bus of 32 slice inputs, and the current
    # stage's input, whose first inverter is the predriver's.
    lines.append(instance("xpre", "predrv", ports["predrv"], {"VDD": "vdd_ip", "VSS": "0", "A": "main", "Y": "mm"}))
    lines.append(instance("xcmin", "predrv", ports["predrv"], {"VDD": "vdd_ip", "VSS": "0", "A": "main", "Y": "cmm"}))
    lines.append(instance("xprep", "predrv", ports["predrv"], {"VDD": "vdd_ip", "VSS": "0", "A": "post", "Y": "pm"}))
    lines += ["Cbus mm 0 '32*cslice_d*cscale'", "Cbusp pm 0 '32*cslice_d*cscale'", ""]
    stop = FIRST_PS + (frames - 1) * FRAME_PS + 3 * UI_PS
    probes = ["v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(mm)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              spice.tran(1, stop),
              f"wrdata {data_file} {' '.join(probes)}",
              "echo slots_done", ".endc", ".end", ""]
    return "\n".join(lines), probes, {"first_frame_ps": FIRST_PS, "frames": frames}


def _line_and_term(tag, ports, slices):
    term = {"VDDQ": "vddq_ip", "VSS": "0", "PAD": f"far{tag}"}
    term.update({f"N{b}": ("vdd_ip" if (slices >> b) & 1 else "0") for b in range(6)})
    return [f"Ctx{tag} tx{tag} 0 {PAD_FF}f",
            f"Raga{tag}_tx aga{tag}_tx VTT 50", f"Caga{tag}_tx aga{tag}_tx 0 {PAD_FF}f",
            f"Ragb{tag}_tx agb{tag}_tx VTT 50", f"Cagb{tag}_tx agb{tag}_tx 0 {PAD_FF}f",
            f"xch{tag} tx{tag} aga{tag}_tx agb{tag}_tx far{tag} aga{tag}_rx agb{tag}_rx 0 dq_trace",
            f"Cfar{tag} far{tag} 0 {PAD_FF}f",
            instance(f"xterm{tag}", "rx_term", ports["rx_term"], term),
            f"Raga{tag}_rx aga{tag}_rx VTT 50", f"Caga{tag}_rx aga{tag}_rx 0 {PAD_FF}f",
            f"Ragb{tag}_rx agb{tag}_rx VTT 50", f"Cagb{tag}_rx agb{tag}_rx 0 {PAD_FF}f", ""]


# ------------------------------------------------------------------------------
# Strobe path and phase delay
# ------------------------------------------------------------------------------

def strobe_deck(header, netlist, ports, vdd, stop_ps, data_file):
    for cell in ("strobe_rx", "strobe_qgen", "phase_dly"):
        need(ports, cell)
    dly_ports = ports["phase_dly"]
    bits = phase_bits(dly_ports)
    lines = preamble("segboostdq model strobe", header, netlist)
    lines.insert(4, f".include {ROOT / 'spice' / 'channel.sp'}")
    low = 0.35
    lines += [clock("Vwckt", "wcktsrc", FIRST_PS, FRAME_PS, high=f"{vdd:.4f}", low=f"{low:.4f}"),
              clock("Vwckc", "wckcsrc", FIRST_PS + FRAME_PS / 2, FRAME_PS, high=f"{vdd:.4f}", low=f"{low:.4f}"),
              "Rwckt wcktsrc wckt_tx 50", "Rwckc wckcsrc wckc_tx 50",
              f"Cwckt_tx wckt_tx 0 {PAD_FF}f", f"Cwckc_tx wckc_tx 0 {PAD_FF}f",
              "xwck wckt_tx wckc_tx WCKT WCKC 0 wck_trace",
              f"Cwckt_rx WCKT 0 {PAD_FF}f", f"Cwckc_rx WCKC 0 {PAD_FF}f",
              instance("xstrobe", "strobe_rx", ports["strobe_rx"],
                       {"VDD": "vdd_ip", "VSS": "0", "WCKT": "WCKT", "WCKC": "WCKC",
                        "OUTP": "wck_p", "OUTN": "wck_n"}),
              instance("xqgen", "strobe_qgen", ports["strobe_qgen"],
                       {"VDD": "vdd_ip", "VSS": "0", "INP": "wck_p", "INN": "wck_n",
                        "P0": "ph0", "P1": "ph1", "P2": "ph2", "P3": "ph3"})]
    middle = 1 << (bits - 1)
    for q in range(4):
        nets = {"VDD": "vdd_ip", "VSS": "0", "A": f"ph{q}", "Y": f"cks{q}"}
        nets.update({f"T{b}": ("vdd_ip" if (middle >> b) & 1 else "0") for b in range(bits)})
        lines.append(instance(f"xdly{q}", "phase_dly", dly_ports, nets))
        lines.append(f"Ccks{q} cks{q} 0 '6*cscale*1f'")
    probes = [f"v(ph{q})" for q in range(4)]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              spice.tran(1, stop_ps),
              f"wrdata {data_file} {' '.join(probes)}",
              "echo strobe_done", ".endc", ".end", ""]
    return "\n".join(lines), probes


def phase_codes_for(bits):
    """Cell codes run, and the 7-bit model code each stands for."""
    top = (1 << bits) - 1
    cell = [0, top // 4 + 1, top // 2 + 1, 3 * (top // 4 + 1), top]
    scale = 127 / top
    return cell, [round(code * scale) for code in cell]


def phase_deck(header, netlist, ports, vdd):
    dly_ports = need(ports, "phase_dly")
    need(ports, "strongarm")
    bits = phase_bits(dly_ports)
    cell_codes, _ = phase_codes_for(bits)
    lines = preamble("segboostdq model phase", header, netlist)
    lines += ["Vclk clksrc 0 pulse(0 {vdd} 20p 15p 15p 110p 250p)",
              "xbuf VBENCH 0 clksrc clk bench_buf"]
    nets = {"VDD": "vdd_ip", "VSS": "0", "A": "clk", "Y": "out"}
    nets.update({f"T{b}": f"t{b}" for b in range(bits)})
    lines.append(instance("xdly", "phase_dly", dly_ports, nets))
    lines += [f"Vt{b} t{b} 0 0" for b in range(bits)]
    lines += ["Vinp slp 0 {vdd-0.15}", "Vinn sln 0 {vdd-0.16}"]
    lines += [f"xs{k} vdd_ip 0 out slp sln s{k} sn{k} strongarm" for k in range(3)]
    # The 7-bit cell takes up to about 350 ps at ss_hot, so the second output
    # edge of the top code can come after 0.62 ns. The delay rises with the
    # code, so the other codes stop some 60 ps past the top code's second edge.
    # A code whose edge came later would fail its measure and void the run.
    top = cell_codes[-1]
    control = [".control", "set noaskquit"]
    for code in [top] + cell_codes[:-1]:
        for b in range(bits):
            control.append(f"alter vt{b} = {vdd if (code >> b) & 1 else 0}")
        control += ["tran 1p 0.9n" if code == top else "tran 1p $stop_codes",
                    f"meas tran d{code} trig v(clk) val={vdd / 2:.4f} rise=2 targ v(out) val={vdd / 2:.4f} rise=2",
                    f"echo delay{code} = $&d{code}"]
        # a vector lives in its run's plot, so the stop is kept as a variable
        if code == top:
            control += [f"let stop_top = 0.35n + d{top}", 'set stop_codes = "$&stop_top"']
    control += ["echo phase_done", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control), cell_codes


# ------------------------------------------------------------------------------
# Bias settling after EN
# ------------------------------------------------------------------------------

def bias_deck(header, netlist, ports, vdd, data_file, en_ps=300.0, stop_ns=25.0):
    """cm_bias alone after EN rises. Its 5 pF decoupling sets the settling,
    and the current stage's gates add well under a tenth of it."""
    need(ports, "cm_bias")
    lines = preamble("segboostdq model bias", header, netlist)
    # An ideal 100 uA with 1 Mohm stands in for the bench mirror here: with
    # the stage off, the mirror's output collapses and the run stopped on a
    # time step too small when EN rose.
    lines += ["Iref VBENCH IREF 100u", "Rref IREF 0 1meg", "Cref IREF 0 50f",
              f"Ven ensrc 0 pwl(0 0 {en_ps:.1f}p 0 {en_ps + EDGE_PS:.1f}p {{vdd}})",
              "xen VBENCH 0 ensrc en bench_buf",
              "xbias vdd_ip 0 IREF en VBN VBP cm_bias", "",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop_ns:.1f}n 0 1p",
              f"wrdata {data_file} v(vbn) v(vbp) v(en)",
              "echo bias_done", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Reference settling after a code step
# ------------------------------------------------------------------------------

DAC_STEP = (128, 64)
DAC_STEP_PS = 1000.0
DAC_WINDOW_NS = 20.0
DAC_MAX_STEP_PS = 20.0
# Code pins are driven through 200 ohm with 15 ps edges. Behind bench
# buffers, 10 and 20 ps steps stopped on a time step too small at a buffer's
# inner node at tt, ss_cold and ff_cold.
CODE_SOURCE_OHM = 200.0


def dac_step_deck(header, netlist, ports, vdd, data_file, codes=DAC_STEP, step_ps=DAC_STEP_PS,
                  window_ns=DAC_WINDOW_NS, max_step_ps=DAC_MAX_STEP_PS):
    """vref_dac under one slicer input, its code stepped with 15 ps edges
    through CODE_SOURCE_OHM on the bits that change, beside a copy held at
    the new code for the settled value. The slicer's clock is held low, so
    no kickback joins the step."""
    need(ports, "strongarm")
    dac_ports = need(ports, "vref_dac")
    before, after = codes
    stepped_nets = {"VDDQ": "vddq_ip", "VSS": "0", "VREF": "ref"}
    held_nets = {"VDDQ": "vddq_ip", "VSS": "0", "VREF": "held"}
    lines = preamble("segboostdq model dac step", header, netlist)
    for b in range(8):
        start, end = ((before >> b) & 1, (after >> b) & 1)
        held_nets[f"B{b}"] = "vdd_ip" if end else "0"
        if start == end:
            stepped_nets[f"B{b}"] = held_nets[f"B{b}"]
            continue
        low, high = ("{vdd}", "0") if start else ("0", "{vdd}")
        lines += [f"Vbit{b} bitsrc{b} 0 pwl(0 {low} {step_ps:.1f}p {low} {step_ps + EDGE_PS:.1f}p {high})",
                  f"Rbit{b} bitsrc{b} bit{b} {CODE_SOURCE_OHM:g}"]
        stepped_nets[f"B{b}"] = f"bit{b}"
    lines += [instance("xdac", "vref_dac", dac_ports, stepped_nets),
              instance("xheld", "vref_dac", dac_ports, held_nets),
              "Vin inp 0 {vdd/2}",
              "xs vdd_ip 0 0 inp ref outp outn strongarm",
              # the SR latch holds either state with the clock low, and its
              # midway operating point resolved with a time step too small
              f".nodeset v(outp)={vdd:g} v(outn)=0",
              "",
              # an operating point ahead of the transient hands it a start
              # that its own search, which went to source stepping, lacks
              ".control", "set wr_singlescale", "set wr_vecnames", "op",
              spice.tran(max_step_ps, step_ps + window_ns * 1e3),
              f"wrdata {data_file} v(ref) v(held)",
              "echo dac_step_done", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Slicer offset
# ------------------------------------------------------------------------------

def slicer_deck(header, netlist, ports, vdd, ref_v, data_file, code=128, span_mv=8.0, cycles=24):
    """A slow ramp on INP around the DAC's DC output (from the DC run), so
    that the decisions change over at the slicer's trip point."""
    need(ports, "strongarm")
    dac_ports = need(ports, "vref_dac")
    lines = preamble("segboostdq model slicer", header, netlist)
    nets = {"VDDQ": "vddq_ip", "VSS": "0", "VREF": "ref"}
    nets.update({f"B{b}": ("vdd_ip" if (code >> b) & 1 else "0") for b in range(8)})
    lines.append(instance("xdac", "vref_dac", dac_ports, nets))
    stop = FRAME_PS * (cycles + 1)
    low, high = ref_v - span_mv / 1e3, ref_v + span_mv / 1e3
    lines += ["Vclk clksrc 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)",
              "xbuf VBENCH 0 clksrc ck bench_buf",
              f"Vramp inp_src 0 pwl(0 {low:.6f} {stop:.1f}p {high:.6f})",
              "Rin inp_src inp 25",
              "xs vdd_ip 0 ck inp ref outp outn strongarm",
              ".control", "set wr_singlescale", "set wr_vecnames",
              spice.tran(1, stop),
              f"wrdata {data_file} v(ck) v(outp) v(outn) v(inp) v(ref)",
              "echo slicer_done", ".endc", ".end", ""]
    return "\n".join(lines)
