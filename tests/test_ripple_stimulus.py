# ------------------------------------------------------------------------------
# test_ripple_stimulus.py  cm_ripple sources against PRBS7 and the deck
# ------------------------------------------------------------------------------

import pathlib
import re

import pytest

from segboostdq.pwl import level_at
import scripts

ROOT = pathlib.Path(__file__).resolve().parent.parent

ripple_stimulus = scripts.load("tools/ripple_stimulus.py", "ripple_stimulus")

DECK = (ROOT / "benches" / "cm_ripple.sp").read_text()


def corners_of(text, name):
    body = text[text.index(f"{name} "):]
    body = body[body.index("pwl(") + 4:body.index(")")]
    tokens = body.replace("+", " ").split()
    corners = []
    for index in range(0, len(tokens), 2):
        time = tokens[index]
        seconds = float(time[:-1]) * 1e-12 if time.endswith("p") else float(time)
        corners.append((seconds, 1 if tokens[index + 1] == "{vdd}" else 0))
    return corners


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_points_of_a_short_plane():
    start, ui = ripple_stimulus.START_PS, ripple_stimulus.UI_PS
    assert ripple_stimulus.points([1, 1, 0]) == [
        ("0", "0"),
        (f"{start:.1f}p", "0"), (f"{start + 10:.1f}p", "{vdd}"),
        (f"{start + 2 * ui:.1f}p", "{vdd}"), (f"{start + 2 * ui + 10:.1f}p", "0"),
    ]


def test_period_is_prbs7_from_all_ones():
    symbols = ripple_stimulus.period()
    assert len(symbols) == 127
    assert symbols[:12] == [0, 0, 0, 3, 0, 0, 2, 0, 0, 3, 3, 0]
    assert sorted(set(symbols)) == [0, 1, 2, 3]
    assert len(ripple_stimulus.level0_indices()) == 31


def test_sequence_ends_with_the_whole_period():
    symbols = ripple_stimulus.sequence(80)
    assert len(symbols) == 80 + 127
    assert symbols[80:] == ripple_stimulus.period()
    assert symbols[:80] == ripple_stimulus.period()[-80:]


# ------------------------------------------------------------------------------
# Generated file and deck
# ------------------------------------------------------------------------------

def test_committed_file_is_current():
    assert (ROOT / "spice" / "ripple_stimulus.sp").read_text() == ripple_stimulus.netlist()


def test_sources_decode_to_the_sequence():
    text = ripple_stimulus.netlist()
    m, l = corners_of(text, "vm"), corners_of(text, "vl")
    start, ui = ripple_stimulus.START_PS * 1e-12, ripple_stimulus.UI_PS * 1e-12
    symbols = ripple_stimulus.sequence()
    got = [2 * level_at(m, start + (k + 0.5) * ui) + level_at(l, start + (k + 0.5) * ui)
           for k in range(len(symbols))]
    assert got == symbols
    assert level_at(m, start - ui / 2) == 0 and level_at(l, start - ui / 2) == 0


def test_deck_reads_the_measured_period():
    start_ns = ripple_stimulus.measured_start_ps() * 1e-3
    windows = [float(value) for value in re.search(r"foreach start ([\d. ]+)\n", DECK).group(1).split()]
    assert len(windows) == 7
    assert windows[0] == pytest.approx(start_ns)
    assert windows[-1] + 1.1339 == pytest.approx(start_ns + 127 * 0.0625, abs=1e-3)
    indices = [int(value) for value in re.search(r"foreach index ([\d ]+)\n", DECK).group(1).split()]
    assert indices == ripple_stimulus.level0_indices()
    assert f"let from = {start_ns:g}e-09 + ($index + 0.35)" in DECK
    stop_ns = float(re.search(r"^\.tran 1p ([\d.]+)n", DECK, re.M).group(1))
    assert start_ns + 127 * 0.0625 < stop_ns <= start_ns + 128 * 0.0625
    first_ns = ripple_stimulus.START_PS * 1e-3
    assert f"rise=1 from={first_ns:g}n" in DECK
    assert f"let delay = crossing - {first_ns:g}e-09" in DECK


# ------------------------------------------------------------------------------
# Bad settings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("warm_up", [0, 127, -5])
def test_warm_up_out_of_range_fails(warm_up):
    with pytest.raises(ValueError):
        ripple_stimulus.sequence(warm_up)


def test_first_symbol_must_step_to_level_3():
    # 78 symbols of warm-up start on a level-1 symbol, which gives no delay
    assert ripple_stimulus.sequence(78)[0] == 1
    with pytest.raises(ValueError):
        ripple_stimulus.netlist(78)
