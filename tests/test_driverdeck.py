# ------------------------------------------------------------------------------
# test_driverdeck.py  driver decks: level ratio and the counted window
# ------------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from segboostdq import codes, driverdeck, linearity, spice

CELLS = pathlib.Path(__file__).parent / "cases" / "slice_cells.spice"


def test_equal_steps_give_a_ratio_of_one():
    ratio, steps = driverdeck.level_ratio([0.28, 0.42, 0.56, 0.70])
    assert ratio == pytest.approx(1.0)
    assert steps == pytest.approx([0.14, 0.14, 0.14])


@pytest.mark.parametrize("levels", [[0.28, 0.40, 0.56, 0.70], [0.28, 0.44, 0.58, 0.70]])
def test_smallest_step_sets_the_ratio_in_either_place(levels):
    ratio, _ = driverdeck.level_ratio(levels)
    assert ratio == pytest.approx(0.12 / 0.14)


@pytest.mark.parametrize("levels", [[0.28, 0.42, 0.56], [0.70, 0.56, 0.42, 0.28]])
def test_garbled_levels_fail(levels):
    with pytest.raises(ValueError):
        driverdeck.level_ratio(levels)


def test_counted_window_holds_every_transition_twice():
    sent = driverdeck.sent_symbols()
    counted = sent[driverdeck.LEAD_SYMBOLS:driverdeck.LEAD_SYMBOLS + driverdeck.COUNTED_SYMBOLS]
    pairs = {}
    for before, after in zip(counted, counted[1:]):
        if before != after:
            pairs[(before, after)] = pairs.get((before, after), 0) + 1
    assert len(pairs) == 12 and min(pairs.values()) >= 2
    assert driverdeck.LEAD_SYMBOLS % 4 == 0


def test_held_bits_follow_the_symbol_and_tap():
    assert driverdeck.held_bits(2, 0) == [1, 0, 1, 0]
    assert driverdeck.held_bits(2, 1) == [1, 0, 0, 1]
    assert driverdeck.held_bits(1, 0) == [0, 1, 0, 1]


def test_hold_sets_each_bus_source_once():
    lines = driverdeck._hold(1, 0)
    assert lines == ["alter Vheld_m dc = 0", "alter Vheld_l dc = supply",
                     "alter Vheld_pm dc = 0", "alter Vheld_pl dc = supply"]


def test_driver_ports_carry_the_branch_codes():
    code_set = {"count_pu": 47, "count_pd": 47, "post_count": 12, "term_count": 47, "tapen": 0,
                "cm_c": [-25, -18, -9, 0], "cm_p": [6, 4, 2, 0],
                "vref": [128] * 12, "phase": [32] * 4}
    nets, ports = driverdeck.code_ports(code_set)
    assert len(ports) == 3 + 126 + 42
    assert ports[3 + 126:3 + 126 + 7] == [nets[f"B0_{b}"] for b in range(7)]
    assert codes.branch_codes(code_set["cm_c"]) == [-7, -9, -9]


# ------------------------------------------------------------------------------
# Pad timing on a synthetic pad that ends at the stop time
# ------------------------------------------------------------------------------

UI = 62.5e-12
LEVELS = (0.28, 0.42, 0.56, 0.70)


def synthetic_pad(latency_ui, stop_ps, ramp=20e-12, step=0.5e-12):
    """Sent symbols as settled levels joined by ramps, counted symbol 0 at the returned time."""
    sent = driverdeck.sent_symbols()
    first = driverdeck.first_departure_ps() * 1e-12 + latency_ui * UI
    start = first - driverdeck.LEAD_SYMBOLS * UI
    time = np.arange(0.0, stop_ps * 1e-12, step)
    volts = np.full_like(time, LEVELS[sent[0]])
    for n in range(1, len(sent)):
        a, b = sent[n - 1], sent[n]
        centre = start + n * UI
        share = np.clip((time - centre) / ramp + 0.5, 0.0, 1.0)
        inside = time >= centre - ramp / 2
        volts[inside] = LEVELS[a] + share[inside] * (LEVELS[b] - LEVELS[a])
    return time, volts, first


@pytest.mark.parametrize("latency_ui", [0.3, 1.5, 2.8])
def test_pad_timing_finds_the_first_counted_symbol(latency_ui):
    time, volts, first = synthetic_pad(latency_ui, driverdeck.stop_time_ps())
    boundary, counted = driverdeck.pad_timing(time, volts, driverdeck.sent_symbols())
    assert boundary == pytest.approx(first, abs=0.2e-12)
    assert counted == driverdeck.sent_symbols()[12:52]


def test_stop_time_leaves_the_counted_edges_inside_the_run():
    time, volts, first = synthetic_pad(2.8, driverdeck.stop_time_ps())
    boundary, counted = driverdeck.pad_timing(time, volts, driverdeck.sent_symbols())
    found = linearity.edges(time, volts, counted, boundary, UI)
    assert len(found) == 30


def test_latency_beyond_the_search_fails():
    time, volts, _ = synthetic_pad(5.0, driverdeck.stop_time_ps() + 200)
    with pytest.raises(ValueError):
        driverdeck.pad_timing(time, volts, driverdeck.sent_symbols())


def test_run_cut_short_fails():
    time, volts, _ = synthetic_pad(1.5, driverdeck.stop_time_ps() - 400)
    with pytest.raises(ValueError):
        driverdeck.pad_timing(time, volts, driverdeck.sent_symbols())


# ------------------------------------------------------------------------------
# Output impedance from the printed sweep values
# ------------------------------------------------------------------------------

LEVELS_HELD = [0.28, 0.42, 0.56, 0.70]


def printed(ohms, offset=0.0):
    found = {}
    for symbol, (level, resistance) in enumerate(zip(LEVELS_HELD, ohms)):
        found[f"forced{symbol}"] = level + offset
        found[f"ohms{symbol}"] = resistance
    return found


def test_impedances_keep_the_order_of_the_levels():
    assert driverdeck.impedances(printed([50.0, 40.0, 55.0, 47.5]), LEVELS_HELD) == [50.0, 40.0, 55.0, 47.5]
    assert driverdeck.impedances(printed([47.5, 55.0, 40.0, 50.0]), LEVELS_HELD) == [47.5, 55.0, 40.0, 50.0]


@pytest.mark.parametrize("value", [-50.0, 0.0, float("nan"), 1e6])
def test_impossible_impedance_fails(value):
    with pytest.raises(spice.SpiceError):
        driverdeck.impedances(printed([50.0, value, 50.0, 50.0]), LEVELS_HELD)


def test_pad_off_its_level_fails():
    with pytest.raises(spice.SpiceError):
        driverdeck.impedances(printed([50.0] * 4, offset=1e-4), LEVELS_HELD)


def test_missing_value_fails():
    found = printed([50.0] * 4)
    del found["ohms3"]
    with pytest.raises(KeyError):
        driverdeck.impedances(found, LEVELS_HELD)


# ------------------------------------------------------------------------------
# Transient restart from the default solver's operating point
# ------------------------------------------------------------------------------

CODE_SET = {"count_pu": 47, "count_pd": 47, "post_count": 12, "term_count": 47, "tapen": 1,
            "cm_c": [-25, -18, -9, 0], "cm_p": [6, 4, 2, 0], "vref": [128] * 12, "phase": [32] * 4}


def transient(**options):
    text, _ = driverdeck.transient("header.spice", CELLS, CODE_SET, driverdeck.sent_symbols(),
                                   driverdeck.stop_time_ps(), "driver.dat", **options)
    return text


def test_transient_runs_under_klu():
    text = transient()
    assert ".option rshunt=1e9 klu" in text
    assert "wrnodev" not in text and ".include nodes.sp" not in text


def test_operating_point_deck_writes_its_nodes_with_the_default_solver():
    text = transient(solver="", node_file="driver_op.ic")
    assert "klu" not in text
    assert "wrnodev driver_op.ic" in text and "echo driver_op_done" in text
    assert "tran " not in text


def test_klu_restart_reads_the_nodes():
    text = transient(nodeset_file="nodes.sp")
    assert ".include nodes.sp" in text and ".option rshunt=1e9 klu" in text
    assert "echo driver_transient_done" in text
