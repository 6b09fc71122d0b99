# ------------------------------------------------------------------------------
# test_slicebank.py  weighted unit slices against the enable codes
# ------------------------------------------------------------------------------

import pathlib
import re

import pytest

from segboostdq import codes as codebook
from segboostdq import slicebank

CASES = pathlib.Path(__file__).parent / "cases"
CELL = (CASES / "slice_cell.sp").read_text()
BASE = {"count_pu": 47, "count_pd": 47, "post_count": 12, "term_count": 47, "tapen": 1,
        "cm_c": [-25, -18, -9, 0], "cm_p": [6, 4, 2, 0], "vref": [128] * 12, "phase": [32] * 4}


def units(text):
    """(bus, ENPU index, ENPD index, weight) of every unit in the bank."""
    body = text[text.index(f".subckt {slicebank.BANK}"):]
    found = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            assert words[-2] == slicebank.UNIT
            up = int(re.fullmatch(r"ENPU(\d+)", words[4]).group(1))
            down = int(re.fullmatch(r"ENPD(\d+)", words[5]).group(1))
            found.append((words[3], up, down, int(words[-1].split("=")[1])))
    return found


def enabled_on_bus(codes, text):
    """Slices pulling up and down on each bus, summed over the bank's weights."""
    pull_up = codebook.slice_enables(codes["count_pu"], codes["post_count"])
    pull_down = codebook.slice_enables(codes["count_pd"], codes["post_count"])
    totals = {}
    for bus, up, down, weight in units(text):
        entry = totals.setdefault(bus, [0, 0, 0])
        entry[0] += weight * pull_up[up]
        entry[1] += weight * pull_down[down]
        entry[2] += weight
    return totals


def test_unit_copy_weights_every_element():
    text = slicebank.unit_cell(CELL)
    lines = text.splitlines()
    assert lines[0] == ".subckt sst_slice_unit VDDQ VSS D ENPU ENPD PAD weight=1"
    assert "N1 PUX D VDDQ VDDQ pmos_rvt nfin=16 m={weight}" in lines
    assert "N2 PDX ENPD VSS VSS nmos_rvt nfin=12 m={weight}" in lines
    assert "R1 PUX PAD '1800*rscale' m={weight}" in lines
    assert "R2 PAD PDX 900 m={weight*(2)}" in lines
    assert "Cwire_1 ENPU VSS {0.15f*cscale} m={weight}" in lines
    assert lines[-1] == ".ends sst_slice_unit"
    assert sum(" m=" in line for line in lines) == 6


@pytest.mark.parametrize("text", [
    (CASES / "slice_cell_with_instance.sp").read_text(),
    CELL.replace(".subckt sst_slice", ".subckt other"),
    CELL.replace(".ends sst_slice", ""),
    CELL.replace("ENPD PAD\n", "ENPD PAD w=2\n", 1),
    CELL.replace("nfin=16", "nfin=16 m=2 m=3"),
])
def test_unit_copy_of_a_cell_it_cannot_weight_fails(text):
    with pytest.raises(slicebank.BankError):
        slicebank.unit_cell(text)


@pytest.mark.parametrize("pull_up, pull_down, post", [(47, 40, 12), (40, 47, 12), (63, 0, 15), (0, 48, 0),
                                                      (30, 30, 0)])
def test_bank_puts_the_trained_counts_on_each_bus(pull_up, pull_down, post):
    codes = dict(BASE, count_pu=pull_up, count_pd=pull_down, post_count=post)
    text = slicebank.bank(codes, CELL)
    split_up = codebook.slice_split(pull_up, post)
    split_down = codebook.slice_split(pull_down, post)
    totals = enabled_on_bus(codes, text)
    for group, bus in slicebank.BUSES.items():
        assert totals[bus] == [split_up[group], split_down[group], codebook.GROUPS[group][1]]


def test_bank_merges_a_group_into_its_enable_states():
    codes = dict(BASE, count_pu=47, count_pd=40, post_count=12)
    found = units(slicebank.bank(codes, CELL))
    assert [unit for unit in found if unit[0] == "MM"] == [("MM", 0, 0, 19), ("MM", 19, 19, 4), ("MM", 23, 23, 9)]
    assert len(found) == 10
    assert sum(unit[3] for unit in found) == codebook.SLICES


def test_unmerged_bank_places_each_slice_once():
    found = units(slicebank.bank(BASE, CELL, merged=False))
    assert [unit[1] for unit in found] == list(range(codebook.SLICES))
    assert {unit[3] for unit in found} == {1}


def test_bank_ports_match_the_driver_call():
    text = (CASES.parent.parent / "spice" / "tx_driver.sp").read_text().replace("\n+", " ")
    call = [line for line in text.splitlines() if line.startswith("xslices ")][0].split()
    assert call[-1] == slicebank.BANK
    assert call[1:-1] == slicebank.bank_ports()


@pytest.mark.parametrize("pull_up, post", [(64, 12), (-1, 12), (47, 16), (2, 15)])
def test_bank_of_a_count_out_of_range_fails(pull_up, post):
    with pytest.raises(codebook.CodeError):
        slicebank.bank(dict(BASE, count_pu=pull_up, post_count=post), CELL)


def test_bank_for_a_deck_reads_the_cell_through_its_includes():
    text = slicebank.bank_for_deck(BASE, CASES / "slice_cells.spice")
    assert ".subckt sst_slice_unit VDDQ VSS D ENPU ENPD PAD weight=1" in text


def test_bank_for_a_deck_without_the_cell_fails():
    with pytest.raises(slicebank.BankError):
        slicebank.bank_for_deck(BASE, CASES / "slicer_cell.sp")



@pytest.mark.parametrize("deck, clocks", [("phase_dly.sp", ["Y"]), ("strobe.sp", ["CK0", "CK1", "CK2", "CK3"])])
def test_block_bench_places_three_equal_slicers_a_clock_as_one_unit(deck, clocks):
    text = (CASES.parent.parent / "benches" / deck).read_text()
    calls = [line.split() for line in text.splitlines() if line.startswith("XSL")]
    assert ".include build/units.sp" in text
    assert [call[3] for call in calls] == clocks
    assert all(call[-2:] == ["strongarm_unit", "weight=3"] and len(call) == 10 for call in calls)
