#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# channel_ladder.py  coupled RLGC ladder generator for spice/channel.sp
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

import numpy as np
import scipy.optimize

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "spice" / "channel.sp"

# ------------------------------------------------------------------------------
# Physical parameters
# ------------------------------------------------------------------------------

Z0               = 48.0       # ohm, at F_SPEC
DELAY_LADDER     = 75e-12     # s, lossy coupled part
DELAY_BULK       = 75e-12     # s, lossless T line behind the ladder
SECTIONS         = 15
R_DC             = 3.0        # ohm, whole trace
DIELECTRIC_SHARE = 0.25       # share of the AC attenuation at F_SPEC
COUPLING_RATIO   = 0.5        # capacitive over inductive coupling coefficient
T_LINE_REL       = 10

# ------------------------------------------------------------------------------
# Targets and fit
# ------------------------------------------------------------------------------

F_SPEC             = 8e9
LOSS_TARGET_DB     = 7.0
FEXT_TARGET_DB     = -30.0
R_PORT             = 50.0
SKIN_CORNERS       = (0.1e9, 0.8e9, 5e9, 30e9)
DIELECTRIC_CORNERS = (1e9, 6e9, 30e9)
FIT_BAND           = (0.1e9, 25e9)

LINES = ("v", "a", "b")


def fit_branches(corners, target, weight):
    """Non-negative w_j so that sum w_j x^2/(1+x^2), x = f/f_j, follows target(f)."""
    freq = np.geomspace(FIT_BAND[0], FIT_BAND[1], 200)
    basis = np.array([(freq / fc) ** 2 / (1 + (freq / fc) ** 2) for fc in corners]).T
    scale = weight(freq)
    weights, _ = scipy.optimize.nnls(basis * scale[:, None], target(freq) * scale)
    used = weights > 0
    return weights[used], np.array(corners)[used]


# ------------------------------------------------------------------------------
# Element values of one section
# ------------------------------------------------------------------------------

def design(skin_8g, k_inductive):
    """Per-section element values for a skin resistance skin_8g (ohm, whole line, at F_SPEC)."""
    omega = 2 * np.pi * F_SPEC
    n = SECTIONS

    # skin (series R parallel L) and dielectric (shunt R series C) branches
    # The fit is weighted by the whole attenuation so that the branches spend
    # their accuracy where the loss is, not on the small low-frequency terms.
    g_8g = DIELECTRIC_SHARE / (1 - DIELECTRIC_SHARE) * skin_8g / Z0 ** 2
    resistance = lambda f: np.sqrt(R_DC ** 2 + skin_8g ** 2 * f / F_SPEC)
    conductance = lambda f: g_8g * f / F_SPEC
    attenuation = lambda f: resistance(f) / (2 * Z0) + conductance(f) * Z0 / 2
    skin_r, skin_corners = fit_branches(SKIN_CORNERS, lambda f: resistance(f) - R_DC,
                                        lambda f: 1 / (2 * Z0 * attenuation(f)))
    diel_g, diel_corners = fit_branches(DIELECTRIC_CORNERS, conductance,
                                        lambda f: Z0 / (2 * attenuation(f)))
    skin_l = skin_r / (2 * np.pi * skin_corners)
    diel_c = diel_g / (2 * np.pi * diel_corners)

    # inductance and capacitance left after the branches at F_SPEC
    x_skin = F_SPEC / skin_corners
    x_diel = F_SPEC / diel_corners
    l_internal = np.sum(skin_r * x_skin / (1 + x_skin ** 2)) / omega
    c_branch = np.sum(diel_g * x_diel / (1 + x_diel ** 2)) / omega
    l_total = Z0 * DELAY_LADDER
    c_total = DELAY_LADDER / Z0
    l_main = l_total - l_internal
    c_mutual = COUPLING_RATIO * k_inductive * c_total
    if l_main <= 0 or c_total - c_branch - 2 * c_mutual <= 0:
        raise ValueError("branches leave no main inductance or capacitance")

    return {
        "r_dc": R_DC / n,
        "l_main": l_main / n,
        "skin_r": skin_r / n,
        "skin_l": skin_l / n,
        "c_line": (c_total - c_branch) / n,
        "c_mutual": c_mutual / n,
        "diel_r": n / diel_g,
        "diel_c": diel_c / n,
        "k": k_inductive,
        "skin_8g": skin_8g,
        "g_8g": g_8g,
    }


def ground_capacitance(values, line, coupled=True):
    if not coupled:
        return values["c_line"]
    neighbours = 2 if line == "v" else 1
    return values["c_line"] - neighbours * values["c_mutual"]


# ------------------------------------------------------------------------------
# Frequency-domain model of the three lines with 50 ohm ports
# ------------------------------------------------------------------------------

def section_matrices(values, freq):
    s = 2j * np.pi * freq
    z_self = values["r_dc"] + s * values["l_main"]
    z_self += np.sum(values["skin_r"] * s * values["skin_l"] / (values["skin_r"] + s * values["skin_l"]))
    z_mutual = values["k"] * s * values["l_main"]
    y_diel = np.sum(s * values["diel_c"] / (1 + s * values["diel_r"] * values["diel_c"]))
    y_mutual = s * values["c_mutual"]

    z = np.diag([z_self] * 3).astype(complex)
    z[0, 1] = z[1, 0] = z[0, 2] = z[2, 0] = z_mutual
    y = np.diag([s * ground_capacitance(values, line) + y_diel + y_mutual * (2 if line == "v" else 1)
                 for line in LINES]).astype(complex)
    y[0, 1] = y[1, 0] = y[0, 2] = y[2, 0] = -y_mutual
    return z, y


def abcd(values, freq):
    identity = np.eye(3)
    zero = np.zeros((3, 3))
    z, y = section_matrices(values, freq)
    shunt_half = np.block([[identity, zero], [y / 2, identity]])
    series = np.block([[identity, z], [zero, identity]])
    section = shunt_half @ series @ shunt_half
    chain = np.linalg.matrix_power(section, SECTIONS)

    theta = 2 * np.pi * freq * DELAY_BULK
    line = np.block([[np.cos(theta) * identity, 1j * Z0 * np.sin(theta) * identity],
                     [1j * np.sin(theta) / Z0 * identity, np.cos(theta) * identity]])
    return chain @ line


def transfer(values, freq):
    """S-parameters from each near end (column) to each far end (row), all ports R_PORT."""
    m = abcd(values, freq)
    a, b, c, d = m[:3, :3], m[:3, 3:], m[3:, :3], m[3:, 3:]
    source = a + b / R_PORT + R_PORT * c + d
    return 2 * np.linalg.inv(source)


def loss_db(values, freq=F_SPEC):
    return -20 * np.log10(abs(transfer(values, freq)[0, 0]))


def fext_db(values, freq=F_SPEC):
    t = transfer(values, freq)
    return 20 * np.log10(max(abs(t[0, 1]), abs(t[0, 2])))


def characteristic_impedance(values, freq):
    z, y = section_matrices(values, freq)
    return np.sqrt(z[0, 0] / y[0, 0])


# ------------------------------------------------------------------------------
# Solve for the targets
# ------------------------------------------------------------------------------

def solve():
    # Loss and FEXT interact only weakly, so alternating the two solves converges.
    skin, k = 10.0, 0.1
    for _ in range(6):
        skin = scipy.optimize.brentq(lambda r: loss_db(design(r, k)) - LOSS_TARGET_DB, 0.5, 200.0)
        k = scipy.optimize.brentq(lambda kl: fext_db(design(skin, kl)) - FEXT_TARGET_DB, 1e-4, 0.5)

    values = design(skin, k)
    if abs(loss_db(values) - LOSS_TARGET_DB) > 0.01 or abs(fext_db(values) - FEXT_TARGET_DB) > 0.01:
        raise ValueError("loss and FEXT did not converge")
    return values


# ------------------------------------------------------------------------------
# SPICE text
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def line_cards(values, line, tx, rx, coupled):
    """Ladder and T line of one conductor; node k of line x is x<k>, node 0 is tx."""
    n = SECTIONS
    node = lambda k: tx if k == 0 else f"{line}{k}"
    cards = [f"* line {line}"]

    for k in range(1, n + 1):
        chain = [node(k - 1), f"{line}{k}r", f"{line}{k}l"]
        chain += [f"{line}{k}s{j}" for j in range(1, len(values["skin_r"]))] + [node(k)]
        cards.append(f"R{line}{k}  {chain[0]} {chain[1]} {number(values['r_dc'])}")
        cards.append(f"L{line}{k}  {chain[1]} {chain[2]} {number(values['l_main'])}")
        for j, (r, l) in enumerate(zip(values["skin_r"], values["skin_l"]), start=1):
            cards.append(f"R{line}{k}s{j} {chain[j + 1]} {chain[j + 2]} {number(r)}")
            cards.append(f"L{line}{k}s{j} {chain[j + 1]} {chain[j + 2]} {number(l)}")

    for k in range(n + 1):
        share = 0.5 if k in (0, n) else 1.0
        cards.append(f"C{line}{k}  {node(k)} VSS {number(share * ground_capacitance(values, line, coupled))}")
        for j, (r, c) in enumerate(zip(values["diel_r"], values["diel_c"]), start=1):
            cards.append(f"R{line}{k}d{j} {node(k)} {line}{k}d{j} {number(r / share)}")
            cards.append(f"C{line}{k}d{j} {line}{k}d{j} VSS {number(share * c)}")

    cards.append(f"T{line}  {node(n)} VSS {rx} VSS Z0={number(Z0)} TD={number(DELAY_BULK)} rel={T_LINE_REL}")
    return cards


def coupling_cards(values, neighbour):
    n = SECTIONS
    cards = [f"* coupling v to {neighbour}"]
    node = lambda line, k: {"v": "TXV", "a": "TXA", "b": "TXB"}[line] if k == 0 else f"{line}{k}"
    for k in range(1, n + 1):
        cards.append(f"Kv{neighbour}{k} Lv{k} L{neighbour}{k} {number(values['k'])}")
    for k in range(n + 1):
        share = 0.5 if k in (0, n) else 1.0
        cards.append(f"Cv{neighbour}{k} {node('v', k)} {node(neighbour, k)} {number(share * values['c_mutual'])}")
    return cards


def header(values):
    delay = DELAY_LADDER + DELAY_BULK
    z8 = characteristic_impedance(values, F_SPEC)
    rows = [
        ("characteristic impedance at 8 GHz", f"{z8.real:.1f} {z8.imag:+.1f}j ohm"),
        ("delay, ladder plus T line", f"{DELAY_LADDER * 1e12:.0f} + {DELAY_BULK * 1e12:.0f} = {delay * 1e12:.0f} ps"),
        ("ladder sections per line", f"{SECTIONS}"),
        ("DC resistance", f"{R_DC:.2f} ohm"),
        ("skin resistance at 8 GHz", f"{values['skin_8g']:.2f} ohm"),
        ("dielectric conductance at 8 GHz", f"{values['g_8g'] * 1e3:.2f} mS"),
        ("inductive coupling coefficient", f"{values['k']:.4f}"),
        ("capacitive coupling coefficient", f"{values['k'] * COUPLING_RATIO:.4f}"),
        ("insertion loss at 8 GHz (model)", f"{loss_db(values):.2f} dB"),
        ("FEXT at 8 GHz (model)", f"{fext_db(values):.2f} dB"),
    ]
    width = max(len(name) for name, _ in rows)
    text = [
        "* " + "-" * 78,
        "* channel.sp  generated by tools/channel_ladder.py, do not edit",
        "* " + "-" * 78,
        "* The bench's DQ trace and strobe trace, without pads. Change the",
        "* parameters in tools/channel_ladder.py and run it again.",
        "*",
    ]
    text += [f"* {name:<{width}}  {value}" for name, value in rows]
    return text


def netlist(values):
    text = header(values)

    text += ["", "* " + "-" * 78, "* DQ victim between two neighbours", "* " + "-" * 78, ""]
    text.append(".subckt dq_trace TXV TXA TXB RXV RXA RXB VSS")
    for line, tx, rx in (("v", "TXV", "RXV"), ("a", "TXA", "RXA"), ("b", "TXB", "RXB")):
        text += line_cards(values, line, tx, rx, coupled=True)
    for neighbour in ("a", "b"):
        text += coupling_cards(values, neighbour)
    text.append(".ends dq_trace")

    text += ["", "* " + "-" * 78, "* Strobe pair, two uncoupled copies of the victim", "* " + "-" * 78, ""]
    text.append(".subckt wck_trace TXT TXC RXT RXC VSS")
    for line, tx, rx in (("t", "TXT", "RXT"), ("c", "TXC", "RXC")):
        text += line_cards(values, line, tx, rx, coupled=False)
    text.append(".ends wck_trace")
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write spice/channel.sp")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args()

    values = solve()
    args.output.write_text(netlist(values))
    z8 = characteristic_impedance(values, F_SPEC)
    print(f"{args.output}: loss {loss_db(values):.3f} dB, FEXT {fext_db(values):.3f} dB, "
          f"Z0 {z8.real:.1f}{z8.imag:+.1f}j ohm at 8 GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
