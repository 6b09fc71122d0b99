# ------------------------------------------------------------------------------
# channel.py  channel loss, crosstalk and pulse measurements
# ------------------------------------------------------------------------------

import math

import numpy as np

from . import waveform

PORT_OHMS = 50.0


class ChannelDataError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path, names, complex_values=False):
    """Read a file written after 'set wr_singlescale' and 'set wr_vecnames'.

    Returns a dict with 'scale' (the first column) and one array for each name.
    A complex vector takes two columns, real then imaginary, under one name.
    """
    header, table = waveform.read_table(path, ChannelDataError)
    width = 2 if complex_values else 1
    expected = [name for name in names for _ in range(width)]
    if [item.lower() for item in header[1:]] != [name.lower() for name in expected]:
        raise ChannelDataError(f"{path}: header {header[1:]} is not {expected}")
    scale = table[:, 0]

    result = {"scale": scale}
    for index, name in enumerate(names):
        column = 1 + width * index
        if complex_values:
            result[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            result[name] = table[:, column]
    return result


# ------------------------------------------------------------------------------
# Frequency domain
# ------------------------------------------------------------------------------

def transmission(v_out, v_source):
    """S21 between a source behind PORT_OHMS and a PORT_OHMS load at v_out."""
    v_source = np.asarray(v_source)
    if np.any(v_source == 0):
        raise ChannelDataError("source voltage is zero")
    return 2 * np.asarray(v_out) / v_source


def gain_db_at(freq, response, frequency):
    """|response| in dB at frequency, interpolated linearly in dB between points."""
    freq = np.asarray(freq, dtype=float)
    if len(freq) < 2 or not freq[0] <= frequency <= freq[-1]:
        raise ChannelDataError(f"{frequency:g} Hz is outside the sweep")
    upper = min(max(int(np.searchsorted(freq, frequency)), 1), len(freq) - 1)
    points = slice(upper - 1, upper + 1)
    magnitude = np.abs(np.asarray(response)[points])
    if np.any(magnitude == 0):
        raise ChannelDataError(f"zero transmission near {frequency:g} Hz")
    return float(np.interp(frequency, freq[points], 20 * np.log10(magnitude)))


def insertion_loss_db(freq, v_out, v_source, frequency):
    return -gain_db_at(freq, transmission(v_out, v_source), frequency)


def fext_db(freq, v_victim_far, v_source, frequency):
    return gain_db_at(freq, transmission(v_victim_far, v_source), frequency)


def worst_fext(values):
    """The neighbour whose FEXT in dB is highest, as (name, dB)."""
    if not values:
        raise ChannelDataError("no FEXT values")
    for name, value in values.items():
        if not math.isfinite(value):
            raise ChannelDataError(f"FEXT of {name} is not finite")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def trapezoid(time, start, rise, flat, fall, amplitude=1.0):
    """Pulse of ngspice's PULSE source from 0 to amplitude."""
    time = np.asarray(time, dtype=float)
    points = [start, start + rise, start + rise + flat, start + rise + flat + fall]
    return np.interp(time, points, [0.0, amplitude, amplitude, 0.0], left=0.0, right=0.0)


def pulse_from_transfer(freq, transfer, source, time_step):
    """Response to source (sampled at time_step) of a voltage transfer known at DC and k df.

    The sweep must hold exactly the bins 0, df, 2 df, ... of the record's FFT, with
    df = 1 / (len(source) time_step). Bins above the sweep are taken as zero.
    """
    freq = np.asarray(freq, dtype=float)
    source = np.asarray(source, dtype=float)
    count = len(source)
    step = 1.0 / (count * time_step)
    bins = count // 2 + 1
    if len(freq) < 2 or len(freq) > bins:
        raise ChannelDataError(f"{len(freq)} sweep points for {bins} FFT bins")
    if not np.allclose(freq, step * np.arange(len(freq)), rtol=0, atol=1e-6 * step):
        raise ChannelDataError(f"sweep is not the FFT grid of {step:g} Hz")

    spectrum = np.fft.rfft(source)
    response = np.zeros(bins, dtype=complex)
    response[:len(freq)] = np.asarray(transfer) * spectrum[:len(freq)]
    return np.fft.irfft(response, n=count)


def resample(time, values, grid):
    time = np.asarray(time, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if grid[0] < time[0] or grid[-1] > time[-1] * (1 + 1e-9):
        raise ChannelDataError("record does not cover the grid")
    return np.interp(grid, time, values)


def pulse_error_pct(transient, reference, max_shift=0):
    """Largest |transient - reference| as % of the transient peak, best shift within +-max_shift samples.

    Returns (error in %, shift in samples). A positive shift means the
    transient lags the reference.
    """
    transient = np.asarray(transient, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if transient.shape != reference.shape or len(transient) <= 2 * max_shift:
        raise ChannelDataError("pulses differ in length")
    peak = np.max(np.abs(transient))
    if peak == 0:
        raise ChannelDataError("transient pulse is zero")

    best = None
    for shift in range(-max_shift, max_shift + 1):
        kept = slice(max_shift, len(transient) - max_shift)
        shifted = np.roll(transient, -shift)
        error = np.max(np.abs(shifted[kept] - reference[kept]))
        if best is None or error < best[0]:
            best = (error, shift)
    return 100 * best[0] / peak, best[1]
