# ------------------------------------------------------------------------------
# readout.py  ---  wrdata tables, edge crossings and window averages
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from kitrel import MeasurementError

EDGES = ("rise", "fall")


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

class Table:
    """Columns of one wrdata file, looked up by vector name."""

    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = list(names)
        self.data = data

    def __len__(self):
        return self.data.shape[0]

    def __contains__(self, name):
        return self._index(name) is not None

    def __getitem__(self, name):
        index = self._index(name)
        if index is None:
            raise MeasurementError(
                f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")
        return self.data[:, index]

    def _index(self, name):
        for alias in aliases(name):
            if alias in self.names:
                return self.names.index(alias)
        return None


def aliases(name):
    """Names under which ngspice can write one vector."""
    name = name.strip().lower()
    found = [name]
    voltage = re.fullmatch(r"v\((.+)\)", name)
    current = re.fullmatch(r"i\((.+)\)", name)
    if voltage:
        found.append(voltage.group(1))
    if current:
        found.append(current.group(1) + "#branch")
    return found


def read_table(path, columns=(), min_rows=2):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = [name.lower() for name in lines[0].split()]
    if any(_is_number(name) for name in names):
        raise MeasurementError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column name in header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric field") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        rows.append(values)

    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    table = Table(path, names, np.array(rows, dtype=float))
    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasurementError(
            f"{path}: no column {' '.join(missing)} (columns: {' '.join(names)})")
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------------------
# Threshold crossings
# ------------------------------------------------------------------------------

def check_time(t, v=None):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError("time axis needs at least two points")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time axis goes backwards")
    if v is not None:
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise MeasurementError("waveform and time axis differ in length")
        return t, v
    return t


def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge, linearly interpolated."""
    if edge not in EDGES:
        raise MeasurementError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = check_time(t, v)

    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, limit):
    """Earliest of the sorted times strictly later than limit, or None."""
    index = np.searchsorted(times, limit, side="right")
    return None if index >= len(times) else float(times[index])


# ------------------------------------------------------------------------------
# Window averages
# ------------------------------------------------------------------------------

def _integral_at(t, v, cumulative, points):
    index = np.clip(np.searchsorted(t, points, side="right") - 1, 0, t.size - 2)
    span = t[index + 1] - t[index]
    slope = np.divide(v[index + 1] - v[index], span,
                      out=np.zeros_like(span), where=span > 0)
    value = v[index] + slope * (points - t[index])
    return cumulative[index] + 0.5 * (v[index] + value) * (points - t[index])


def window_average(t, v, starts, ends):
    """Exact mean of the piecewise-linear waveform over each [start, end]."""
    t, v = check_time(t, v)
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    ends = np.atleast_1d(np.asarray(ends, dtype=float))
    if starts.shape != ends.shape:
        raise MeasurementError("window starts and ends differ in number")
    if starts.size == 0:
        raise MeasurementError("no window to average over")
    if np.any(ends <= starts):
        raise MeasurementError("window ends at or before its start")
    if starts.min() < t[0] or ends.max() > t[-1]:
        raise MeasurementError(
            f"window [{starts.min():.4g}, {ends.max():.4g}] s runs outside the record "
            f"[{t[0]:.4g}, {t[-1]:.4g}] s")

    steps = 0.5 * (v[1:] + v[:-1]) * np.diff(t)
    cumulative = np.concatenate(([0.0], np.cumsum(steps)))
    area = _integral_at(t, v, cumulative, ends) - _integral_at(t, v, cumulative, starts)
    return area / (ends - starts)


def period_averages(t, v, edges):
    """Mean over each interval between consecutive edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("at least two edges are needed for one period")
    return window_average(t, v, edges[:-1], edges[1:])


def clock_windows(rises, falls, after):
    """For each time in after, the next clock period [rise, fall, next rise].

    The period starts at the first rise strictly later than the given time.
    """
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    starts, middles, ends = [], [], []
    for time in np.atleast_1d(after):
        start = first_after(rises, time)
        if start is None:
            raise MeasurementError(f"no clock rise after {time:.4g} s")
        end = first_after(rises, start)
        middle = first_after(falls, start)
        if end is None:
            raise MeasurementError(f"clock period from {start:.4g} s never ends")
        if middle is None or middle >= end:
            raise MeasurementError(f"no clock fall between {start:.4g} s and {end:.4g} s")
        starts.append(start)
        middles.append(middle)
        ends.append(end)
    return np.array(starts), np.array(middles), np.array(ends)


def half_averages(t, v, starts, middles, ends):
    """Means over the high half [start, middle] and low half [middle, end]."""
    return window_average(t, v, starts, middles), window_average(t, v, middles, ends)
