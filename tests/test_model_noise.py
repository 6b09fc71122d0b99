# ------------------------------------------------------------------------------
# test_model_noise.py  noise and jitter measurements of the receive path
# ------------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from segboostdq.model import noise

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 0.7
FREQ = np.logspace(6, 12, 61)


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def test_white_density_over_its_band():
    density = np.full_like(FREQ, 3e-9)
    expected = 3e-9 * math.sqrt(1e12 - 1e6)
    assert noise.integrate_density(FREQ, density) == pytest.approx(expected, rel=1e-3)


def test_white_density_through_the_integration_window():
    # an integrate-and-dump of T passes white noise S as S / (2 T)
    density = np.full_like(FREQ, 5e-9)
    for window in (10e-12, 40e-12):
        expected = 5e-9 / math.sqrt(2 * window)
        assert noise.integrate_density(FREQ, density, window) == pytest.approx(expected, rel=0.02)
    # four times the window halves the rms
    short = noise.integrate_density(FREQ, density, 10e-12)
    long = noise.integrate_density(FREQ, density, 40e-12)
    assert short / long == pytest.approx(2.0, rel=0.03)


def test_single_pole_density_gives_its_noise_bandwidth():
    corner = 1e9
    density = 4e-9 / np.sqrt(1 + (FREQ / corner) ** 2)
    expected = 4e-9 * math.sqrt(math.pi / 2 * corner)
    assert noise.integrate_density(FREQ, density) == pytest.approx(expected, rel=0.01)


def test_a_garbled_spectrum_fails():
    density = np.full_like(FREQ, 1e-9)
    with pytest.raises(noise.NoiseError):
        noise.integrate_density(FREQ[::-1], density)
    with pytest.raises(noise.NoiseError):
        noise.integrate_density(FREQ, np.where(FREQ > 1e9, np.nan, density))
    with pytest.raises(noise.NoiseError):
        noise.integrate_density(FREQ[:30], density[:30])
    with pytest.raises(noise.NoiseError):
        noise.integrate_density(FREQ, -density)
    with pytest.raises(noise.NoiseError):
        noise.integrate_density(FREQ[:2], density[:2], f_low=1e6, f_high=1e7)


def test_white_density_reads_the_flat_part():
    density = 2e-9 * np.sqrt(1 + 1e7 / FREQ)
    assert noise.white_density(FREQ, density) == pytest.approx(2e-9, rel=1e-3)


# ------------------------------------------------------------------------------
# Edges and jitter
# ------------------------------------------------------------------------------

def ramps(time, edges, rise_ps, first_low=True):
    """A node that swings 0 to VDD in linear ramps of rise_ps from each edge time,
    alternating direction, starting low."""
    values = np.zeros_like(time) if first_low else np.full_like(time, VDD)
    level = 0.0 if first_low else VDD
    for at in edges:
        target = VDD - level
        share = np.clip((time - at) / (rise_ps * 1e-12), 0.0, 1.0)
        values = np.where(time >= at, level + (target - level) * share, values)
        level = target
    return values


def test_node_edge_of_a_known_ramp():
    time = np.arange(0, 1000e-12, 0.5e-12)
    values = ramps(time, [300e-12, 600e-12], 20.0)
    at, edge, slope, window = noise.node_edge(time, values, 700e-12)
    # the fall starts at 600 ps and crosses mid-swing 10 ps later
    assert edge == "fall"
    assert at == pytest.approx(610e-12, abs=0.1e-12)
    assert slope == pytest.approx(-VDD / 20e-12, rel=1e-3)
    assert window == pytest.approx(8e-12, abs=0.1e-12)
    at, edge, slope, window = noise.node_edge(time, values, 500e-12)
    assert edge == "rise" and slope > 0 and at == pytest.approx(310e-12, abs=0.1e-12)


def test_a_flat_node_has_no_edge():
    time = np.arange(0, 1000e-12, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.node_edge(time, np.full_like(time, 0.35), 900e-12)


def test_chain_edges_trace_back_from_the_last_ck_rise():
    time = np.arange(0, 1200e-12, 0.5e-12)
    # node a rises at 100 and 600 ps, b (inverted) 30 ps later, CK rises 30 ps after b
    data = {"time": time,
            "a": ramps(time, [100e-12, 350e-12, 600e-12, 850e-12], 10.0),
            "b": ramps(time, [130e-12, 380e-12, 630e-12, 880e-12], 10.0, first_low=False),
            "ck": ramps(time, [160e-12, 410e-12, 660e-12, 910e-12], 10.0)}
    traced = noise.chain_edges(time, data, ["a", "b", "ck"], "ck", VDD)
    assert [edge for _, edge, _, _ in traced] == ["rise", "fall", "rise"]
    assert [at * 1e12 for at, _, _, _ in traced] == pytest.approx([605, 635, 665], abs=0.1)

    # CK swinging to 0.72 V has its mid-swing above VDD/2, and its rise still counts
    data["ck"] = data["ck"] * 0.72 / VDD
    traced = noise.chain_edges(time, data, ["a", "b", "ck"], "ck", VDD)
    assert [edge for _, edge, _, _ in traced] == ["rise", "fall", "rise"]


def test_stage_jitter_known_answer():
    # 4 fins of 1 pA per root hertz and 20 uA each over a 10 ps window
    sigma = noise.stage_jitter(10e-12, 4, 1e-12, 20e-6)
    expected = math.sqrt(1e-24 * 10e-12 / (2 * 4)) / 20e-6
    assert sigma == pytest.approx(expected, rel=1e-12)
    # twice the fins: twice the current and twice the noise power
    assert noise.stage_jitter(10e-12, 8, 1e-12, 20e-6) == pytest.approx(sigma / math.sqrt(2), rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.stage_jitter(10e-12, 4, 1e-12, 0.0)


def test_noise_over_slope_of_a_sine():
    # 1 mV rms on a 4 GHz sine of 20 mV amplitude: 1 mV / (2 pi f A) at its crossing
    time = np.arange(0, 1000e-12, 0.25e-12)
    values = 0.35 + 0.02 * np.sin(2 * math.pi * 4e9 * time)
    _, _, slope, _ = noise.node_edge(time, values, 900e-12)
    assert abs(slope) == pytest.approx(2 * math.pi * 4e9 * 0.02, rel=0.01)
    assert noise.jitter_ps(1.0, slope) == pytest.approx(1e-3 / (2 * math.pi * 4e9 * 0.02) * 1e12, rel=0.01)
    assert noise.jitter_ps(1.0, -slope) == noise.jitter_ps(1.0, slope)


def test_integration_time_from_ck_to_the_latch():
    time = np.arange(0, 300e-12, 0.5e-12)
    ck = np.clip((time - 100e-12) / 10e-12, 0, 1) * VDD
    latch = VDD - np.clip((time - 110e-12) / 20e-12, 0, 1) * VDD
    # CK at half swing at 105 ps, latch at 70 % of VDD at 116 ps
    assert noise.integration_time(time, ck, latch, latch, VDD) == pytest.approx(11e-12, abs=0.1e-12)
    with pytest.raises(noise.NoiseError):
        noise.integration_time(time, ck, np.full_like(time, VDD), np.full_like(time, VDD), VDD)
    with pytest.raises(noise.NoiseError):
        noise.integration_time(time, np.zeros_like(time), latch, latch, VDD)


def test_combine_in_quadrature():
    assert noise.combine(3.0, 4.0) == pytest.approx(5.0)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def cells(name="noise_cells.sp"):
    return (CASES / name).read_text()


def test_input_front_of_the_strongarm():
    front, drains, latch = noise.input_front(noise.subcircuit(cells(), "strongarm"))
    assert [d[0] for d in front] == ["N1", "N2", "N3"]
    assert drains == {"INP": "DIFFP", "INN": "DIFFN"}
    assert latch == {"INP": "LATCHP", "INN": "LATCHN"}
    with pytest.raises(noise.NoiseError):
        noise.input_front(noise.subcircuit(cells("noise_cells_garbled.sp"), "strongarm"))
    with pytest.raises(noise.NoiseError):
        noise.subcircuit(cells(), "rx_term")


def test_phase_chain_in_order_with_its_fins():
    text = cells()
    qgen = noise.subcircuit(text, "strobe_qgen")
    dly = noise.subcircuit(text, "phase_dly")
    ports = {"strobe_qgen": "VDD VSS INP INN P0 P1 P2 P3".split(),
             "phase_dly": "VDD VSS A T0 T1 T2 T3 T4 T5 T6 Y".split()}
    assert noise.limiter_inputs(qgen) == ["AC0", "AC1", "AC2", "AC3"]
    chain = noise.phase_chain(qgen, dly, "AC0", ports)
    assert [probe for probe, _ in chain] == ["v(xqgen.sta0)", "v(ph0)", "v(xdly.in)", "v(xdly.d0)", "v(cks)"]
    # the MOS capacitor on D0 drives no inverter output
    assert sorted(chain[3][1]) == [("nmos_lvt", 4), ("pmos_lvt", 5)]
    assert noise.driving_fins(chain[4][1], "rise") == ("pmos_lvt", 15)
    assert noise.driving_fins(chain[4][1], "fall") == ("nmos_lvt", 12)


def test_report_lines_carry_their_counts():
    figures = {"rms_mv": 1.5, "pad_mv": 0.1, "slicer_mv": 1.49, "integration_ps": 6.5, "noise_points": 61,
               "jitter_rms_ps": 2.0, "linear_ps": [1.8, 2.0], "switching_ps": 0.25,
               "limiter_slope_mv_per_ps": [0.38, 0.32], "phase_ps": [1.8, 2.0], "edges": 17}
    lines = dict(line.split(" = ") for line in noise.report_lines(figures))
    assert lines["noise_points"] == "61" and lines["jitter_edges"] == "17"
    assert float(lines["jitter_linear_ps_max"]) == 2.0
    assert float(lines["jitter_limiter_slope_mv_per_ps_min"]) == 0.32
    assumed = noise.report_lines({"rms_mv": 0.5, "jitter_rms_ps": 0.5, "assumed": True})
    assert all("assumed" in line for line in assumed)
    plant = dict(line.split(" = ") for line in noise.report_lines(
        dict(figures, plant_rms_mv=0.5, plant_jitter_rms_ps=0.75)))
    assert plant["plant_jitter_rms_ps"] == "0.750" and plant["jitter_rms_ps"] == "2.000"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_noise_decks_keep_the_default_solver(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{CASES / "noise_cells.sp"}"\n')
    ports = {"rx_term": "VDDQ VSS N0 N1 N2 N3 N4 N5 PAD".split(),
             "vref_dac": "VDDQ VSS B0 B1 B2 B3 B4 B5 B6 B7 VREF".split(),
             "strongarm": "VDD VSS CK INP INN OUTP OUTN".split()}
    pad = noise.pad_deck("h.sp", netlist, ports, VDD, 48, 50.0, 2400.0, 0.44, "pad.dat")
    text, probes = noise.slicer_deck("h.sp", netlist, VDD, 0.44, "front.dat", "decision.dat")
    for deck in (pad, text):
        assert "klu" not in deck.lower()
        assert deck.count("\nnoise ") == 1
    assert pad.count(" strongarm\n") + pad.count(" strongarm") >= 12
    assert "noisy=0" in text and probes[1] == "v(xs.latchp)"
    devices, fins = noise.device_deck("h.sp", netlist, VDD, ["nmos_lvt", "pmos_lvt"], ["a.dat", "b.dat"])
    # the second analysis writes the plot noise3, not the first one's again
    assert "setplot noise1" in devices and "setplot noise3" in devices


# ------------------------------------------------------------------------------
# The Plant's noise
# ------------------------------------------------------------------------------

def test_plant_draws_its_own_noise_entry():
    import json

    from segboostdq.model import characterize
    from segboostdq.model.plant import Plant

    model_set = json.loads((CASES / "model_set_ideal.json").read_text())
    model_set["noise"].update({"rms_mv": 1.5, "jitter_rms_ps": 2.1})
    plant = Plant(model_set)
    assert (plant.noise_mv, plant.jitter_ps) == (1.5, 2.1)
    model_set["noise"].update(characterize.plant_figures(model_set["noise"], "assumed"))
    plant = Plant(model_set)
    assert (plant.noise_mv, plant.jitter_ps) == (characterize.NOISE_MV, characterize.JITTER_PS)
    model_set["noise"].update(characterize.plant_figures(model_set["noise"], "derived"))
    assert Plant(model_set).jitter_ps == 2.1
    with pytest.raises(characterize.CharacterizationError):
        characterize.plant_figures(model_set["noise"], "quiet")
