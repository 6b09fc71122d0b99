# ------------------------------------------------------------------------------
# test_margins.py  software slicer and margin scans on known waveforms
# ------------------------------------------------------------------------------

import json
import pathlib
import shutil

import numpy as np
import pytest

from segboostdq import lanedeck, margins

CASES = pathlib.Path(__file__).resolve().parent / "cases"
UI = lanedeck.UI_PS * 1e-12
VDD = 0.7
LEVELS = [0.0, 0.1, 0.2, 0.3]
THRESHOLDS = [[0.05, 0.15, 0.25]] * 4
RAMP = 10e-12


def staircase(sent, offset_v=0.0):
    """Symbol n flat from 10 ps after n UI, with a 10 ps ramp from the one before."""
    time, volts = [0.0], [LEVELS[sent[0]] + offset_v]
    for n in range(1, len(sent)):
        time += [n * UI, n * UI + RAMP]
        volts += [LEVELS[sent[n - 1]] + offset_v, LEVELS[sent[n]] + offset_v]
    time.append(len(sent) * UI)
    volts.append(LEVELS[sent[-1]] + offset_v)
    grid = np.arange(0.0, len(sent) * UI, 0.5e-12)
    return grid, np.interp(grid, time, volts)


def clocks(grid, late_s=0.0):
    """Phase q rises in the middle of symbols q, q + 4, ..., late_s after it."""
    result = []
    for q in range(4):
        start = (q + 0.5) * UI + late_s
        position = np.mod(grid - start, 4 * UI)
        result.append(np.where(position < 2 * UI, VDD, 0.0))
    return result


def scan(offset_v=0.0, late_s=0.0):
    sent, _ = lanedeck.sent_symbols()
    grid, pad = staircase(sent, offset_v)
    return margins.Scan(grid, pad, clocks(grid, late_s), THRESHOLDS, sent, VDD, 50e-12)


def test_clean_pad_has_no_error_at_the_trained_point():
    found = scan()
    assert found.trained["symbol_errors"] == 0
    assert found.trained["bit_errors"] == 0
    assert found.trained["bits_compared"] == 254
    assert found.trained["bubbles"] == 0


def test_threshold_moved_past_a_level_errs_on_that_level():
    found = scan()
    sent, _ = lanedeck.sent_symbols()
    counted = sent[lanedeck.LEAD_SYMBOLS:lanedeck.LEAD_SYMBOLS + lanedeck.COUNTED_SYMBOLS]
    # eye 1 above level 2 reads every 2 as 1; below level 1 every 1 as 2
    assert found.threshold_scan([0.055], 1) == [counted.count(2)]
    assert found.threshold_scan([-0.055], 1) == [counted.count(1)]
    assert found.threshold_scan([-0.045, 0.045], 1) == [0, 0]
    # all three eyes up by 0.055: every symbol but 0 reads one low
    assert found.threshold_scan([0.055]) == [127 - counted.count(0)]


def test_one_slicer_moved_errs_on_its_own_phase_only():
    found = scan()
    sent, _ = lanedeck.sent_symbols()
    counted = sent[lanedeck.LEAD_SYMBOLS:lanedeck.LEAD_SYMBOLS + lanedeck.COUNTED_SYMBOLS]
    # the lead is a multiple of four symbols, so counted symbol i falls to phase i % 4
    assert lanedeck.LEAD_SYMBOLS % 4 == 0
    for q in (0, 3):
        twos = sum(1 for i, s in enumerate(counted) if s == 2 and i % 4 == q)
        assert found.threshold_scan([0.055], 1, q) == [twos]
    late = found.phase_scan([-40e-12, 40e-12], 2)
    assert late[0] > 0 and late[1] > 0
    assert max(late) <= 32
    with pytest.raises(margins.MarginError):
        found.point(phase_s=[0.0, 0.0])


def test_pad_offset_moves_the_threshold_span():
    shifts = np.arange(-0.1, 0.1 + 1e-9, 0.01)
    counts = scan(offset_v=0.033).threshold_scan(shifts, 1)
    span = margins.zero_span(shifts, counts)
    # levels 1 and 2 at 0.133 and 0.233 V against the reference at 0.15 V
    assert span[0] == pytest.approx(-0.01, abs=1e-9)
    assert span[1] == pytest.approx(0.08, abs=1e-9)


def test_late_clock_moves_the_phase_span():
    shifts = np.arange(-40e-12, 40e-12 + 1e-15, 1e-12)
    early = margins.zero_span(shifts, scan().phase_scan(shifts))
    late = margins.zero_span(shifts, scan(late_s=10e-12).phase_scan(shifts))
    # 10 ps later clocks leave 10 ps less ahead of the next edge
    assert late[0] - early[0] == pytest.approx(-10e-12, abs=1.01e-12)
    assert late[1] - early[1] == pytest.approx(-10e-12, abs=1.01e-12)
    # the ramp is 10 ps long, so the open span is about 52.5 ps of the 62.5 ps UI
    assert early[1] - early[0] == pytest.approx(UI - RAMP, abs=3e-12)


def test_software_slicer_counts_bubbles():
    sent, _ = lanedeck.sent_symbols()
    grid, pad = staircase(sent)
    edges = margins.clock_edges(grid, clocks(grid), VDD)
    assert sum(len(e) for e in edges) == len(sent)
    straight, none = margins.slice_pad(grid, pad, edges, THRESHOLDS)
    assert none == 0
    assert straight == sent
    # references in reverse order: levels 1 and 2 give 001 and 011
    crossed = [[0.25, 0.15, 0.05]] * 4
    _, bubbles = margins.slice_pad(grid, pad, edges, crossed)
    assert bubbles == sent.count(1) + sent.count(2)


def test_zero_span_both_orders():
    assert margins.zero_span([-2, -1, 0, 1, 2], [3, 0, 0, 0, 1]) == (-1.0, 1.0)
    assert margins.zero_span([-2, -1, 0, 1, 2], [1, 0, 0, 0, 3]) == (-1.0, 1.0)
    assert margins.zero_span([-2, -1, 0, 1, 2], [0, 0, 0, 2, 3]) == (-2.0, 0.0)
    assert margins.zero_span([-2, -1, 0, 1, 2], [0, 0, 1, 0, 0]) is None
    with pytest.raises(margins.MarginError):
        margins.zero_span([-1, 1], [0, 0])


def test_bad_inputs_fail():
    sent, _ = lanedeck.sent_symbols()
    grid, pad = staircase(sent)
    with pytest.raises(margins.MarginError):
        margins.Scan(grid, pad, clocks(grid)[:3], THRESHOLDS, sent, VDD, 50e-12)
    with pytest.raises(margins.MarginError):
        margins.Scan(grid, pad, clocks(grid), THRESHOLDS[:3], sent, VDD, 50e-12)
    with pytest.raises(margins.MarginError):
        margins.Scan(grid, pad, [np.zeros_like(grid)] * 4, THRESHOLDS, sent, VDD, 50e-12)
    found = scan()
    with pytest.raises(margins.MarginError):
        found.phase_scan([1e-6])


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(margins.MarginError, match="missing file"):
        margins.load_run(tmp_path)
    shutil.copy(CASES / "wrdata_good.txt", tmp_path / "lane.dat")
    with pytest.raises(margins.MarginError):
        margins.load_run(tmp_path)


def test_garbled_training_result_fails(tmp_path):
    header = " ".join(["time"] + margins.PROBES)
    rows = [" ".join(f"{t * 1e-12 + 0.01 * k:.6g}" for k in range(len(margins.PROBES) + 1)) for t in range(3)]
    (tmp_path / "lane.dat").write_text("\n".join([header] + rows) + "\n")
    with pytest.raises(margins.MarginError, match="cannot be read"):
        margins.load_run(tmp_path)
    (tmp_path / "train").mkdir()
    (tmp_path / "train" / "result.json").write_text(json.dumps({"actions": [{"lanes": {}}]}))
    (tmp_path / "train" / "scenario.json").write_text(json.dumps({"model_set": {}}))
    with pytest.raises(margins.MarginError, match="lacks"):
        margins.load_run(tmp_path)
    (tmp_path / "train" / "result.json").write_text("{\"actions\": [")
    with pytest.raises(margins.MarginError, match="cannot be read"):
        margins.load_run(tmp_path)
