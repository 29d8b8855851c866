import math

import numpy as np


class MeasurementError(Exception):
    pass


def load(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasurementError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} has rows of the wrong length")
    return {name: data[:, column] for column, name in enumerate(header)}


def checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasurementError("time and value must be equal vectors of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time runs backwards")
    return t, v


def crossings(t, v, level, edge):
    """Times at which v passes level, rising or falling, by linear interpolation."""
    t, v = checked(t, v)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges_between(times, start, stop):
    times = np.asarray(times, dtype=float)
    return times[(times >= start) & (times < stop)]


def periods(times):
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise MeasurementError("a period needs two edges")
    return np.diff(times)


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("spread of no values")
    return float(values.max() - values.min())


def frequency(times):
    """Mean frequency over whole cycles between the first and last edge."""
    times = np.asarray(times, dtype=float)
    if times.size < 2 or times[-1] <= times[0]:
        raise MeasurementError("a frequency needs two edges in order")
    return (times.size - 1) / (times[-1] - times[0])


def mean_power(t, v, i):
    """Mean of v times the current delivered, over the whole record."""
    t, v = checked(t, v)
    t, i = checked(t, i)
    if t[-1] <= t[0]:
        raise MeasurementError("power over no time")
    return float(np.trapezoid(v * i, t) / (t[-1] - t[0]))


def worst(values, key=abs):
    """The value of largest magnitude, whatever its position."""
    values = list(values)
    if not values:
        raise MeasurementError("worst of no values")
    for value in values:
        if not math.isfinite(value):
            raise MeasurementError("a value is not finite")
    return max(values, key=key)


def report(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)
