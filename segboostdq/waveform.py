# ------------------------------------------------------------------------------
# waveform.py  ngspice wrdata reader and level crossings
# ------------------------------------------------------------------------------

import math
import pathlib

import numpy as np


class WaveformError(Exception):
    pass


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_table(path, error=WaveformError):
    """Header fields and numeric rows of a file written by wrdata with
    wr_singlescale and wr_vecnames. Every row must be as long as the header,
    hold finite numbers, and rise in its first column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise error(f"{path}: missing file")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise error(f"{path}: empty file, no data")
    header = lines[0][1]
    if len(lines) < 2:
        raise error(f"{path}: header with no data")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise error(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise error(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    table = np.array(rows)

    stalls = np.flatnonzero(np.diff(table[:, 0]) <= 0)
    if stalls.size:
        number = lines[stalls[0] + 2][0]
        raise error(f"{path}:{number}: first column does not increase")
    return header, table


def read_wrdata(path, names):
    """Columns of a transient wrdata file.

    Names are matched without regard to case, as ngspice treats them. The
    result holds 'time' and each requested name as given.
    """
    if isinstance(names, str):
        names = [names]
    header, table = read_table(path)
    header = [field.lower() for field in header]
    if header[0] != "time":
        raise WaveformError(f"{path}: first column is {header[0]!r}, not time")
    columns = {}
    for name in names:
        key = name.lower()
        if key not in header:
            raise WaveformError(f"{path}: no column {name!r}")
        columns[name] = header.index(key)
    time = table[:, 0]

    data = {"time": time}
    for name, index in columns.items():
        data[name] = table[:, index]
    return data


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, values, level, edge):
    """Linearly interpolated times where values cross level on the given edge.

    A sample exactly at the level counts as above it, so a waveform that
    touches the level gives one rise and one fall at the same time.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be 1-D arrays of equal length")

    above = values >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])
