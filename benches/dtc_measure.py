import numpy as np

import measure
from measure import MeasurementError

BINARY = 8
UNARY = 15
FULL = 2 ** BINARY * (UNARY + 1) - 1


def code_bits(code):
    """Cell states r0..r22 of a code: eight binary cells, then a thermometer of 256-step cells."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise MeasurementError(f"code {code!r} is not an integer")
    if not 0 <= code <= FULL:
        raise MeasurementError(f"code {code} is outside 0 to {FULL}")
    low, high = code % 256, code // 256
    return [(low >> k) & 1 for k in range(BINARY)] + [1 if k < high else 0 for k in range(UNARY)]


def carry_pairs(low, high, bases=(1024, 2048)):
    """Code pairs (c, c + 1) across every carry of the low byte above each base, and every unary
    boundary between low and high."""
    pairs = set()
    for base in bases:
        for bit in range(BINARY + 1):
            upper = base + 2 ** bit
            if low <= upper - 1 and upper <= high:
                pairs.add((upper - 1, upper))
    for boundary in range(256, FULL + 1, 256):
        if low <= boundary - 1 and boundary <= high:
            pairs.add((boundary - 1, boundary))
    return sorted(pairs)


def edge_delays(t, vin, vout, level, edge, window):
    """Delay from each input edge to the one output edge of the same direction within window."""
    starts = measure.crossings(t, vin, level, edge)
    ends = measure.crossings(t, vout, level, edge)
    if starts.size == 0:
        raise MeasurementError(f"no {edge} edge on the input")
    delays = []
    for start in starts:
        found = ends[(ends > start) & (ends <= start + window)]
        if found.size != 1:
            raise MeasurementError(f"{found.size} output {edge} edges within {window:g} s of the input "
                                   f"edge at {start:g} s")
        delays.append(found[0] - start)
    return np.array(delays)


def by_code(codes, delays):
    """Delay of each code; a code met more than once takes the last measurement."""
    if len(codes) != len(delays):
        raise MeasurementError(f"{len(codes)} codes against {len(delays)} delays")
    table = {}
    for code, delay in zip(codes, delays):
        if not np.isfinite(delay):
            raise MeasurementError(f"delay of code {code} is not finite")
        table[int(code)] = float(delay)
    return table


def mean_step(table, low, high):
    if high <= low:
        raise MeasurementError("a step needs a higher and a lower code")
    for code in (low, high):
        if code not in table:
            raise MeasurementError(f"code {code} was not measured")
    return (table[high] - table[low]) / (high - low)


def local_steps(table, pairs):
    steps = []
    for lower, upper in pairs:
        if upper != lower + 1:
            raise MeasurementError(f"({lower}, {upper}) is not a one-step pair")
        for code in (lower, upper):
            if code not in table:
                raise MeasurementError(f"code {code} was not measured")
        steps.append(table[upper] - table[lower])
    return np.array(steps)


def dnl(table, pairs, step):
    """Largest |local step / mean step - 1| over the pairs."""
    if not step > 0:
        raise MeasurementError("the mean step must be positive")
    steps = local_steps(table, pairs)
    if steps.size == 0:
        raise MeasurementError("no pairs to judge")
    return float(np.max(np.abs(steps / step - 1.0)))


def largest_step(table, pairs):
    steps = local_steps(table, pairs)
    if steps.size == 0:
        raise MeasurementError("no pairs to judge")
    return float(measure.worst(steps))


def settle_time(t, v, start, level, window):
    """Time from start until v falls below level and stays there within window."""
    t, v = measure.checked(t, v)
    inside = (t >= start) & (t <= start + window)
    if not np.any(inside):
        raise MeasurementError("no samples in the window")
    times, values = t[inside], v[inside]
    above = np.nonzero(values >= level)[0]
    if above.size == 0:
        return 0.0
    last = above[-1]
    if last == values.size - 1:
        raise MeasurementError(f"still above {level:g} at the end of the window")
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0) - start)
