# ------------------------------------------------------------------------------
# test_phase_dly_stimulus.py  phase_dly code sweep sources against the deck
# ------------------------------------------------------------------------------

import pathlib
import re

import pytest

from segboostdq.pwl import level_at
import scripts

ROOT = pathlib.Path(__file__).resolve().parent.parent

stimulus = scripts.load("tools/phase_dly_stimulus.py", "phase_dly_stimulus")

DECK = (ROOT / "benches" / "phase_dly.sp").read_text()

# tt-like schedule: 125 slots at 250 ps, then slots growing by 1 ps a code
SCHEDULE = dict(t0=1000.0, least=250.0, a=210.0, b=1.0, k=40)


def seconds(time, schedule):
    """Time in ps of a source corner, "250p" or "{start(3)+20p}"."""
    fixed = re.fullmatch(r"([\d.]+)p|0", time)
    if fixed:
        return float(fixed.group(1) or 0)
    slot = re.fullmatch(r"\{start\((\d+)\)(?:([+-][\d.]+)p)?\}", time)
    assert slot, time
    return stimulus.slot_start(int(slot.group(1)), **schedule) + float(slot.group(2) or 0)


def corners_of(text, name, schedule):
    body = text[text.index(f"{name} "):]
    body = body[body.index("pwl(") + 4:body.index("\n+ )")]
    tokens = re.findall(r"\{[^}]*\}|[^\s+]+", body)
    return [(seconds(tokens[index], schedule), 1 if tokens[index + 1] == "{vdd}" else 0)
            for index in range(0, len(tokens), 2)]


def code_at(text, time, schedule):
    bits = [level_at(corners_of(text, f"VT{bit}", schedule), time) for bit in range(stimulus.BITS)]
    return sum(bit << index for index, bit in enumerate(bits))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_slot_start_known_values():
    assert stimulus.slot_start(0, **SCHEDULE) == 1000
    assert stimulus.slot_start(40, **SCHEDULE) == 1000 + 40 * 250
    # slot 40 is 210 + 40 = 250 ps, slot 41 251 ps
    assert stimulus.slot_start(42, **SCHEDULE) == 1000 + 40 * 250 + 250 + 251
    uniform = dict(t0=1000.0, least=250.0, a=500.0, b=0.0, k=0)
    assert stimulus.slot_start(128, **uniform) == 1000 + 128 * 500


def test_shifted_times():
    assert stimulus.shifted("230p", 20) == "250p"
    assert stimulus.shifted("{start(17)}", 145) == "{start(17)+145p}"
    assert stimulus.shifted("{start(17)}", -105) == "{start(17)-105p}"
    assert stimulus.shifted("230p", -105) == "125p"


@pytest.mark.parametrize("time", ["230", "{start(x)}", "start(3)", "{start(3)+5p}", ""])
def test_garbled_change_time_fails(time):
    with pytest.raises(ValueError):
        stimulus.shifted(time, 10)


# ------------------------------------------------------------------------------
# Generated file and deck
# ------------------------------------------------------------------------------

def test_committed_file_is_current():
    assert (ROOT / "spice" / "phase_dly_stimulus.sp").read_text() == stimulus.netlist()


@pytest.mark.parametrize("schedule", [SCHEDULE, dict(t0=1000.0, least=250.0, a=420.0, b=0.0, k=0)])
def test_every_code_is_held_around_its_clock_pulse(schedule):
    text = stimulus.netlist()
    clock = corners_of(text, "VCLK", schedule)
    changes = [230.0, 480.0] + [stimulus.slot_start(code, **schedule) for code in range(129)]
    codes = [0, 127] + list(range(128))
    for slot, code in enumerate(codes):
        change, following = changes[slot], changes[slot + 1]
        # settled code from 10 ps after the change to the next change
        for time in (change + 11, change + 100, following - 1):
            assert code_at(text, time, schedule) == code, (slot, time)
        # one 125 ps low pulse whose rising edge starts 20 ps after the change
        assert level_at(clock, change - 106) == 1
        assert level_at(clock, change - 84) == 0
        assert level_at(clock, change + 19) == 0
        assert level_at(clock, change + 41) == 1
        assert level_at(clock, following - 106) == 1


def test_sources_hold_every_slot_start():
    text = stimulus.netlist()
    for code in range(stimulus.CODES):
        assert f"{{start({code})+20p}} 0" in text
        assert f"{{start({code})-105p}} {{vdd}}" in text


def test_deck_uses_the_same_schedule():
    func = re.search(r"^\.func start\(c\) \{(.*)\}$", DECK, re.M).group(1)
    assert func == stimulus.START_FUNC
    params = dict(re.findall(r"(\w+)=([\w.]+)", re.search(r"^\.param (.*)$", DECK, re.M).group(1)))
    assert params["t0"] == "1000p" and params["least"] == "250p"
    assert "let changes[c] = 1e-9 + 250e-12*m + (c - m)*base + rate*(c*(c - 1) - m*(m - 1))/2" in DECK
    assert "let need_low = probe_low - 230e-12" in DECK
    assert "let need_high = probe_high - 480e-12" in DECK
    assert "let n = code + 3" in DECK
    assert "rise=1\n" in DECK and "rise=2\n" in DECK
    assert [code for code, _ in stimulus.PROBES] == [0, 127]
