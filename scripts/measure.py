# Waveform measurements

import sys

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


def read_table(path, required):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header:
        raise MeasureError(f"{path} has no header line")
    missing = [name for name in required if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = {name: data[:, k] for k, name in enumerate(header)}
    if np.any(np.diff(table[header[0]]) < 0):
        raise MeasureError(f"{path} has a time axis that runs backwards")
    return table


def value_at(time, signal, when):
    """Signal value at a time inside the record, interpolated."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the record")
    return float(np.interp(when, time, signal))


def crossings(time, signal, level, rising=True):
    """Times at which the signal passes the level in one direction, interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return list(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def settle_time(time, signal, start, stop, final, band):
    """Time from start until the signal stays within band of final, looked for up to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the settling window lies outside the record")
    inside = (time >= start) & (time <= stop)
    window_time = time[inside]
    outside = np.abs(signal[inside] - final) > band
    if not outside.any():
        return 0.0
    window_signal = signal[inside]
    last = np.nonzero(outside)[0][-1]
    if last == len(window_time) - 1:
        return stop - start
    error_out = abs(window_signal[last] - final)
    error_in = abs(window_signal[last + 1] - final)
    share = (error_out - band) / (error_out - error_in)
    crossing = window_time[last] + share * (window_time[last + 1] - window_time[last])
    return float(crossing - start)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    return max(values, key=abs)


def mean_between(time, signal, start, stop):
    """Time average of the signal over a window."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the averaging window lies outside the record")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, signal)))


def report(bench, path, columns, compute):
    """Read a record, compute its figures and print them as "name = value"; 1 on a failed measurement."""
    try:
        figures = compute(read_table(path, columns))
    except MeasureError as error:
        print(f"{bench}: measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0

