# ------------------------------------------------------------------------------
# test_offset.py  mismatch copies, trip points and trim codes
# ------------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from segboostdq.offset import (OffsetError, expand_includes, read_records, seeded_subckt,
                               spread, subckt_ports, trim_code, trip_point, worst)

CASES = pathlib.Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Mismatch copies
# ------------------------------------------------------------------------------

def test_seeded_copy_scales_sigma_by_fins():
    text = (CASES / "slicer_cell.sp").read_text()
    block, drawn = seeded_subckt(text, "pair", "pair_s1", np.random.default_rng(7))
    assert block.splitlines()[0] == ".subckt pair_s1 VDD VSS A B Y"
    assert block.splitlines()[-1] == ".ends pair_s1"
    assert [(name, fins) for name, fins, _ in drawn] == [("N1", 4), ("N2", 1)]
    reference = np.random.default_rng(7)
    expected = [reference.normal(0, 0.015 / 2), reference.normal(0, 0.015)]
    assert [shift for _, _, shift in drawn] == pytest.approx(expected, rel=1e-5)
    assert "R1 Y VSS 1k" in block
    assert block.count("delvtrand=") == 2


def test_seeded_copies_spread_at_sigma():
    text = (CASES / "slicer_cell.sp").read_text()
    rng = np.random.default_rng(3)
    shifts = [seeded_subckt(text, "pair", "p", rng)[1][0][2] for _ in range(4000)]
    assert np.std(shifts) == pytest.approx(0.0075, rel=0.05)


def test_seeded_copy_fails_on_unread_fins():
    text = (CASES / "slicer_cell_garbled.sp").read_text()
    with pytest.raises(OffsetError):
        seeded_subckt(text, "pair", "p", np.random.default_rng(1))
    with pytest.raises(OffsetError):
        seeded_subckt(text, "absent", "p", np.random.default_rng(1))


def test_includes_expand_and_ports_read(tmp_path):
    (tmp_path / "top.sp").write_text(f'* cells\n.include "{CASES / "slicer_cell.sp"}"\n')
    assert subckt_ports(expand_includes(tmp_path / "top.sp"), "pair") == ["VDD", "VSS", "A", "B", "Y"]
    (tmp_path / "bad.sp").write_text(".include /nonexistent/cell.sp\n")
    with pytest.raises(OSError):
        expand_includes(tmp_path / "bad.sp")


# ------------------------------------------------------------------------------
# Trip points
# ------------------------------------------------------------------------------

def test_trip_point_of_a_search():
    # trip at 0.5105 V: a search from 0.504 V in steps that halve
    record = [(0.504, 0), (0.528, 1), (0.516, 1), (0.510, 0), (0.513, 1), (0.5115, 1), (0.51075, 1)]
    assert trip_point(record) == pytest.approx(0.510375)


def test_trip_point_of_a_ramp_either_order():
    rising = [(0.50 + 0.001 * k, int(k >= 7)) for k in range(12)]
    assert trip_point(rising) == pytest.approx(0.5065)
    assert trip_point(list(reversed(rising))) == pytest.approx(0.5065)


def test_trip_point_rejects_swapped_polarity():
    # decisions high below the threshold come from swapped outputs
    assert trip_point([(0.49, 0), (0.51, 1)]) == pytest.approx(0.50)
    with pytest.raises(OffsetError):
        trip_point([(0.49, 1), (0.51, 0)])
    with pytest.raises(OffsetError):
        trip_point([(0.50 + 0.001 * k, int(k < 3)) for k in range(8)])


def test_trip_point_takes_one_glitch():
    record = [(0.50 + 0.001 * k, int(k >= 5)) for k in range(10)]
    record[2] = (record[2][0], 1)
    assert trip_point(record) == pytest.approx(0.5045)


def test_trip_point_fails_outside_or_garbled():
    with pytest.raises(OffsetError):
        trip_point([(0.50, 1), (0.52, 1)])
    with pytest.raises(OffsetError):
        trip_point([])
    with pytest.raises(OffsetError):
        trip_point([(0.50, 0), (float("nan"), 1)])
    with pytest.raises(OffsetError):
        trip_point([(0.50, 0), (0.52, 2)])


def test_records_read_and_checked():
    text = (CASES / "slicer_records_good.txt").read_text()
    records = read_records(text, [1, 2], 3)
    assert records[1] == [(0.504, 0), (0.528, 1), (0.516, 1)]
    assert trip_point(records[2]) == pytest.approx(0.486)
    with pytest.raises(OffsetError):
        read_records(text, [1, 2], 4)
    with pytest.raises(OffsetError):
        read_records(text, [1, 2, 3], 3)


def test_records_garbled_or_unresolved_fail():
    with pytest.raises(OffsetError):
        read_records((CASES / "slicer_records_garbled.txt").read_text(), [1, 2], 3)
    with pytest.raises(OffsetError):
        read_records((CASES / "slicer_records_unresolved.txt").read_text(), [1], 2)


# ------------------------------------------------------------------------------
# Trim and figures
# ------------------------------------------------------------------------------

def test_trim_code_moves_toward_target():
    # trip 6 mV above target at code 160 with 2 mV steps: three codes down
    assert trim_code(160, 0.506, 0.500, 0.002) == 157
    assert trim_code(160, 0.494, 0.500, 0.002) == 163
    assert trim_code(160, 0.5004, 0.500, 0.002) == 160
    with pytest.raises(OffsetError):
        trim_code(250, 0.480, 0.500, 0.002)
    with pytest.raises(OffsetError):
        trim_code(160, 0.5, 0.5, 0.0)


def test_worst_either_order_and_sign():
    assert worst([0.5, -3.0, 2.0]) == (1, -3.0)
    assert worst([2.0, -3.0, 0.5]) == (1, -3.0)
    assert worst([3.5, -3.0]) == (0, 3.5)
    assert worst([-3.0, 3.5]) == (1, 3.5)
    with pytest.raises(OffsetError):
        worst([])
    with pytest.raises(OffsetError):
        worst([1.0, math.nan])


def test_spread_is_sample_sigma():
    assert spread([1.0, -1.0, 1.0, -1.0]) == pytest.approx(math.sqrt(4 / 3))
    assert spread([2.0, 6.0]) == pytest.approx(math.sqrt(8))
    with pytest.raises(OffsetError):
        spread([1.0])
