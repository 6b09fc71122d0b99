# ------------------------------------------------------------------------------
# test_waveform.py  wrdata reader and crossings
# ------------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from segboostdq.waveform import WaveformError, crossings, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
NAMES = ["v(a)", "v(b)", "i(v1)"]


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_good_file():
    data = read_wrdata(CASES / "wrdata_good.txt", NAMES)
    assert set(data) == {"time", *NAMES}
    assert data["time"].size == 8
    assert data["time"][0] == pytest.approx(10e-12)
    assert data["v(a)"][-1] == pytest.approx(0.7)
    assert data["i(v1)"][1] == pytest.approx(-6.86274510e-06)


def test_names_ignore_case():
    data = read_wrdata(CASES / "wrdata_good.txt", ["V(B)"])
    assert data["V(B)"][1] == pytest.approx(1.37254902e-04)


@pytest.mark.parametrize("case", ["wrdata_garbled.txt", "wrdata_ragged.txt",
                                  "wrdata_no_column.txt", "missing.txt"])
def test_bad_files(case):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / case, NAMES)


@pytest.mark.parametrize("text", ["", " time v(a)\n",
                                  " time v(a)\n 0 0.1\n 1e-12 nan\n",
                                  " time v(a)\n 0 0.1\n 1e-12 0.2\n 1e-12 0.3\n"])
def test_bad_contents(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path, ["v(a)"])


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_ramp_from_file():
    # v(a) ramps from 0 at 10 ps to 0.7 V at 30 ps
    data = read_wrdata(CASES / "wrdata_good.txt", ["v(a)"])
    rises = crossings(data["time"], data["v(a)"], 0.35, "rise")
    assert rises == pytest.approx([20e-12], abs=1e-16)
    assert crossings(data["time"], data["v(a)"], 0.35, "fall").size == 0


def test_triangle_rise_and_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, values, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(time, values, 0.25, "fall") == pytest.approx([1.75, 3.75])


def test_bad_edge():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")
