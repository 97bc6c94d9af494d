import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def load(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: no header of vector names")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: a row has another number of columns than the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns["time"] = time
    return columns


def column(columns, name):
    """A vector by its node name, as wrdata heads it (out or v(out))."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in columns:
            return columns[key]
    raise MeasureError(f"no vector {name}; have {', '.join(sorted(columns))}")


def window_mean(time, value, start, stop):
    """Time-weighted mean of value over [start, stop]."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1), by linear interpolation."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = value[index], value[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def clock_period(time, clock, level):
    edges = crossings(time, clock, level, +1)
    if len(edges) < 3:
        raise MeasureError("fewer than three clock edges")
    return float(np.median(np.diff(edges)))


def hold_windows(time, sample, level, period, after=0.0):
    """The last clock period of each hold: from a falling edge of sample to the next rising one, or the run's end."""
    falls = crossings(time, sample, level, -1)
    rises = crossings(time, sample, level, +1)
    windows = []
    for fall in falls[falls > after]:
        later = rises[rises > fall]
        end = later[0] if len(later) else time[-1]
        if end - fall < period:
            raise MeasureError(f"the hold from {fall:g} s is shorter than one clock period")
        windows.append((fall, end - period, end))
    return windows


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
