import numpy as np

import measure
from measure import MeasurementError


def rising(t, v, level):
    return measure.crossings(t, v, level, "rise")


def falling(t, v, level):
    return measure.crossings(t, v, level, "fall")


def divides(edges, period, start, cycles, tolerance=0.02):
    """True when the rising edges after start hold at least cycles periods, each within
    tolerance of the expected output period."""
    if period <= 0 or cycles < 2:
        raise MeasurementError("divide check needs a positive period and two or more cycles")
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if edges.size < cycles + 1:
        return False
    error = np.abs(np.diff(edges) - period) / period
    return bool(np.all(error <= tolerance))


def preceding(times, before):
    """Latest time in times that is earlier than before."""
    times = np.asarray(times, dtype=float)
    earlier = times[times < before]
    if earlier.size == 0:
        raise MeasurementError(f"no edge before {before:.4g} s")
    return float(earlier.max())


def chain_delay(output, *stages, start=0.0):
    """Mean delay from each output edge back through the stages' edges: every step takes the
    latest edge of the stage before it that precedes the edge already found."""
    output = np.asarray(output, dtype=float)
    output = output[output >= start]
    if output.size == 0:
        raise MeasurementError("no output edge after the start")
    if not stages:
        raise MeasurementError("a delay needs at least one stage")
    delays = []
    for edge in output:
        cause = edge
        for stage in stages:
            cause = preceding(stage, cause)
        delays.append(edge - cause)
    return float(np.mean(delays))


def pulses(rise, fall):
    """High pulses as (start, width) from rising and falling edges; a fall before the first
    rise and a rise after the last fall are dropped."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    found = []
    for start in rise:
        later = fall[fall > start]
        if later.size:
            found.append((float(start), float(later[0] - start)))
    return found


def duty(rise, fall, start=0.0):
    """Mean high time over mean period, in percent, over whole cycles after start."""
    rise = np.asarray(rise, dtype=float)
    rise = rise[rise >= start]
    if rise.size < 3:
        raise MeasurementError("duty needs three rising edges")
    high = [width for begin, width in pulses(rise, fall) if begin < rise[-1]]
    if len(high) != rise.size - 1:
        raise MeasurementError("rising and falling edges do not alternate")
    period = (rise[-1] - rise[0]) / (rise.size - 1)
    return 100.0 * float(np.mean(high)) / period


def runt(t, v, low, mid, high, period, fraction=0.4):
    """1 when the waveform holds a pulse that crosses low but not high, or a high or low
    interval shorter than fraction of a period at mid, else 0."""
    if not low < mid < high:
        raise MeasurementError("levels must rise from low to high")
    counts = [rising(t, v, level).size for level in (low, mid, high)]
    counts += [falling(t, v, level).size for level in (low, mid, high)]
    if len(set(counts[:3])) > 1 or len(set(counts[3:])) > 1:
        return 1
    edges = np.sort(np.concatenate([rising(t, v, mid), falling(t, v, mid)]))
    if edges.size > 1 and np.min(np.diff(edges)) < fraction * period:
        return 1
    return 0


def slope(x, y):
    """Least-squares slope of y over x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size or np.ptp(x) == 0:
        raise MeasurementError("a slope needs two or more distinct points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a slope point is not finite")
    return float(np.polyfit(x, y, 1)[0])
