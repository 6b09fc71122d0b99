# ------------------------------------------------------------------------------
# test_channel.py  known answers for the channel measurements
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from segboostdq import channel  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def rc_table():
    # 1 V behind 50 ohm into 50 ohm parallel 0.7958 pF: S21 = 1 / (1 + j f / 8 GHz)
    return channel.read_wrdata(CASES / "rc_lowpass_ac.txt", ["v(src)", "v(out)"], complex_values=True)


def test_read_rc_table():
    data = rc_table()
    assert list(data["scale"]) == [0.0, 4e9, 8e9, 16e9]
    assert data["v(out)"][2] == pytest.approx(0.25 - 0.25j)


def test_missing_file_raises(tmp_path):
    with pytest.raises(channel.ChannelDataError, match="missing"):
        channel.read_wrdata(tmp_path / "absent.txt", ["v(src)", "v(out)"], complex_values=True)


def test_garbled_file_raises():
    with pytest.raises(channel.ChannelDataError, match="not a number"):
        channel.read_wrdata(CASES / "garbled_ac.txt", ["v(src)", "v(out)"], complex_values=True)


def test_ragged_file_raises():
    with pytest.raises(channel.ChannelDataError, match="fields"):
        channel.read_wrdata(CASES / "ragged_ac.txt", ["v(src)", "v(out)"], complex_values=True)


def test_wrong_header_raises():
    with pytest.raises(channel.ChannelDataError, match="header"):
        channel.read_wrdata(CASES / "rc_lowpass_ac.txt", ["v(src)", "v(far)"], complex_values=True)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(channel.ChannelDataError, match="no data"):
        channel.read_wrdata(path, ["v(out)"])


# ------------------------------------------------------------------------------
# Loss and FEXT
# ------------------------------------------------------------------------------

def test_rc_insertion_loss():
    data = rc_table()
    loss_8g = channel.insertion_loss_db(data["scale"], data["v(out)"], data["v(src)"], 8e9)
    loss_16g = channel.insertion_loss_db(data["scale"], data["v(out)"], data["v(src)"], 16e9)
    loss_dc = channel.insertion_loss_db(data["scale"], data["v(out)"], data["v(src)"], 0.0)
    assert loss_8g == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert loss_16g == pytest.approx(10 * math.log10(5), abs=1e-4)
    assert loss_dc == pytest.approx(0.0, abs=1e-9)


def test_loss_interpolates_in_db():
    freq = np.array([6e9, 10e9])
    v_out = 0.5 * 10 ** (-np.array([5.0, 9.0]) / 20)
    assert channel.insertion_loss_db(freq, v_out, np.ones(2), 8e9) == pytest.approx(7.0)


def test_frequency_outside_sweep_raises():
    data = rc_table()
    with pytest.raises(channel.ChannelDataError, match="outside"):
        channel.insertion_loss_db(data["scale"], data["v(out)"], data["v(src)"], 20e9)


def test_fext_known_level():
    freq = np.array([7e9, 8e9, 9e9])
    v_far = np.full(3, 0.5 * 10 ** (-30 / 20) * 1j)
    assert channel.fext_db(freq, v_far, np.ones(3), 8e9) == pytest.approx(-30.0)


def test_worst_fext_either_order():
    assert channel.worst_fext({"a": -31.5, "b": -29.5}) == ("b", -29.5)
    assert channel.worst_fext({"a": -29.5, "b": -31.5}) == ("a", -29.5)


def test_worst_fext_rejects_nan_and_empty():
    with pytest.raises(channel.ChannelDataError):
        channel.worst_fext({"a": -30.0, "b": float("nan")})
    with pytest.raises(channel.ChannelDataError):
        channel.worst_fext({})


# ------------------------------------------------------------------------------
# Pulse
# ------------------------------------------------------------------------------

STEP = 1e-12
COUNT = 1000
FREQ = np.arange(301) / (COUNT * STEP)


def gaussian(centre, width=20e-12):
    time = STEP * np.arange(COUNT)
    return np.exp(-0.5 * ((time - centre) / width) ** 2)


def test_trapezoid_width_and_edges():
    time = STEP * np.arange(200)
    pulse = channel.trapezoid(time, 20e-12, 10e-12, 52.5e-12, 10e-12)
    above = time[pulse >= 0.5]
    assert above[-1] - above[0] == pytest.approx(62e-12, abs=1e-12)
    assert pulse[25] == pytest.approx(0.5)
    assert pulse[100] == pytest.approx(0.0)


def test_flat_transfer_returns_source():
    source = gaussian(300e-12)
    result = channel.pulse_from_transfer(FREQ, np.full(len(FREQ), 0.5), source, STEP)
    assert np.max(np.abs(result - 0.5 * source)) < 1e-6


def test_delay_transfer_shifts_source():
    source = gaussian(300e-12)
    delay = 40 * STEP
    result = channel.pulse_from_transfer(FREQ, np.exp(-2j * np.pi * FREQ * delay), source, STEP)
    assert np.argmax(result) == 340
    assert np.max(np.abs(result - gaussian(340e-12))) < 1e-6


def test_sweep_off_fft_grid_raises():
    with pytest.raises(channel.ChannelDataError, match="grid"):
        channel.pulse_from_transfer(FREQ * 1.01, np.ones(len(FREQ)), gaussian(300e-12), STEP)


def test_pulse_error_known_bump():
    reference = gaussian(300e-12)
    transient = reference.copy()
    transient[500] += 0.03
    error, shift = channel.pulse_error_pct(transient, reference)
    assert error == pytest.approx(3.0, abs=1e-6)
    assert shift == 0


def test_pulse_error_scales_with_transient_peak():
    reference = gaussian(300e-12)
    error, _ = channel.pulse_error_pct(2 * reference, reference)
    assert error == pytest.approx(50.0, abs=1e-6)


def test_pulse_alignment_sign():
    reference = gaussian(300e-12)
    late = gaussian(301e-12)
    error, shift = channel.pulse_error_pct(late, reference, max_shift=2)
    assert shift == 1
    assert error < 1e-9
    error, shift = channel.pulse_error_pct(gaussian(299e-12), reference, max_shift=2)
    assert shift == -1


def test_pulse_misaligned_beyond_window():
    reference = gaussian(300e-12)
    error, _ = channel.pulse_error_pct(gaussian(310e-12), reference, max_shift=2)
    assert error > 20


def test_zero_transient_raises():
    with pytest.raises(channel.ChannelDataError, match="zero"):
        channel.pulse_error_pct(np.zeros(COUNT), gaussian(300e-12))
