import numpy as np

import measure
from measure import MeasurementError

# (qa, qb) just after the ref_x4 edge that starts each period
STATES = {(1, 0): 0, (1, 1): 1, (0, 1): 2, (0, 0): 3}
SAR_BITS = 12
LONGEST_EDGE = 1e-9


def edges_with_rates(t, v, low, high):
    """Mid-level crossing times of every rising and falling edge, each with its 10 to 90 %
    duration, for a signal swinging from low to high."""
    t, v = measure.checked(t, v)
    if not high > low:
        raise MeasurementError("the high level must lie above the low level")
    swing = high - low
    result = {}
    for edge in ("rise", "fall"):
        middle = measure.crossings(t, v, low + 0.5 * swing, edge)
        first = measure.crossings(t, v, low + (0.1 if edge == "rise" else 0.9) * swing, edge)
        last = measure.crossings(t, v, low + (0.9 if edge == "rise" else 0.1) * swing, edge)
        times = []
        durations = []
        for time in middle:
            before = first[first <= time]
            after = last[last >= time]
            # an edge that the record's start or end cuts, within the longest edge accepted, is
            # left out; a runt anywhere else still fails
            if not after.size and t[-1] - time < LONGEST_EDGE:
                continue
            if not before.size and time - t[0] < LONGEST_EDGE:
                continue
            if not before.size or not after.size:
                raise MeasurementError(f"an edge at {time:.4g} s does not cross 10 and 90 %")
            times.append(time)
            durations.append(after[0] - before[-1])
        middle = np.array(times)
        durations = np.array(durations)
        if np.any(durations <= 0) or np.any(durations > LONGEST_EDGE):
            raise MeasurementError("an edge is not a clean transition")
        result[edge] = (middle, durations)
    return result


def one_cycle(x4, qa, qb, period, after):
    """Edges of the first whole reference cycle that starts at an A edge after a time.

    x4, qa and qb are edges_with_rates results. Returns the cycle's start, the four ref_x4
    rising edges, the four periods (the last closes at the next A edge one reference period
    on) and every edge of the cycle as (time from the start, duration, rising) tuples."""
    rises, _ = x4["rise"]
    probe = rises + 0.1e-9
    levels_a = _level_at(qa, probe)
    levels_b = _level_at(qb, probe)
    labels = np.array([STATES[(a, b)] for a, b in zip(levels_a, levels_b)])
    candidates = np.nonzero((labels == 0) & (rises >= after))[0]
    for index in candidates:
        if index + 4 > rises.size or list(labels[index:index + 4]) != [0, 1, 2, 3]:
            continue
        start = rises[index]
        times = rises[index:index + 4] - start
        periods = np.diff(np.append(times, period))
        if np.any(periods <= 0):
            raise MeasurementError("ref_x4 edges of a cycle span more than a reference period")
        edges = {}
        for name, record in (("ref_x4", x4), ("qa", qa), ("qb", qb)):
            found = []
            for rising, edge in ((True, "rise"), (False, "fall")):
                middle, durations = record[edge]
                keep = (middle >= start - 0.3e-9) & (middle < start + period - 0.3e-9)
                found += [(float(m - start), float(d), rising)
                          for m, d in zip(middle[keep], durations[keep])]
            edges[name] = sorted(found)
        expected = {"ref_x4": 8, "qa": 2, "qb": 2}
        for name, count in expected.items():
            if len(edges[name]) != count:
                raise MeasurementError(f"{name} has {len(edges[name])} edges in a cycle, not {count}")
        return float(start), times, periods, edges
    raise MeasurementError("no whole cycle of A, B, C, D edges after the given time")


def _level_at(record, times):
    """Logic level of an edge record just after the given times."""
    events = sorted([(float(t), 1) for t in record["rise"][0]]
                    + [(float(t), 0) for t in record["fall"][0]])
    if not events:
        raise MeasurementError("a signal has no edges")
    levels = []
    for time in times:
        before = [level for when, level in events if when <= time]
        if not before:
            after = [level for when, level in events if when > time]
            levels.append(1 - after[0])
        else:
            levels.append(before[-1])
    return np.array(levels, dtype=int)


def sampled(t, v, times, threshold, before=0.1e-9):
    """Logic level of a waveform a little before each of the given times."""
    t, v = measure.checked(t, v)
    times = np.asarray(times, dtype=float) - before
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasurementError("a sample time lies outside the record")
    return (np.interp(times, t, v) > threshold).astype(int)


def sar_readings(selects, codes, decisions, wanted=(0, 1, 2, 3)):
    """Readings of the wanted periods from a successive-approximation record.

    selects and codes are the values applied in each logic cycle and decisions the early
    level judged one cycle later. Each read is twelve cycles on one select, starting at
    code 2048; its reading is the last code with the lowest bit set to the last decision,
    as the dpa takes it."""
    selects = np.asarray(selects, dtype=int)
    codes = np.asarray(codes, dtype=int)
    decisions = np.asarray(decisions, dtype=int)
    if not (selects.shape == codes.shape == decisions.shape) or selects.ndim != 1:
        raise MeasurementError("selects, codes and decisions must be equal vectors")
    if np.any((decisions != 0) & (decisions != 1)):
        raise MeasurementError("a decision is not 0 or 1")
    starts = np.nonzero(codes == 2048)[0]
    readings = {}
    for first in starts:
        block = slice(first, first + SAR_BITS)
        if first + SAR_BITS > codes.size or np.any(selects[block] != selects[first]):
            continue
        code = 2048
        for bit in range(SAR_BITS - 1, -1, -1):
            index = first + SAR_BITS - 1 - bit
            if codes[index] != code:
                break
            if bit == 0:
                readings.setdefault(int(selects[first]), (code & 0xFFE) | int(decisions[index]))
                break
            kept = code if decisions[index] else code & ~(1 << bit)
            code = kept | (1 << (bit - 1))
    missing = [k for k in wanted if k not in readings]
    if missing:
        raise MeasurementError("no complete read of period " + ", ".join(map(str, missing)))
    return np.array([readings[k] for k in wanted])


def reading_errors(readings, periods, step):
    """Signed error of each reading's difference from the mean, in seconds."""
    readings = np.asarray(readings, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if readings.shape != (4,) or periods.shape != (4,):
        raise MeasurementError("readings and periods come in fours")
    if not step > 0:
        raise MeasurementError("the step must be positive")
    return (readings - readings.mean()) * step - (periods - periods.mean())


def step_codes(readings, span):
    """Codes from span below to span above every reading, each once, in rising order."""
    readings = np.concatenate([np.asarray(r, dtype=float).ravel() for r in readings])
    if not readings.size or not np.all(np.isfinite(readings)):
        raise MeasurementError("the step needs finite readings")
    if np.any(readings != np.round(readings)):
        raise MeasurementError("a reading is not a whole code")
    codes = {int(r) + offset for r in readings for offset in (-span, span)}
    if min(codes) < 0 or max(codes) > 4095:
        raise MeasurementError("the codes around a reading leave the range 0 to 4095")
    return sorted(codes)


def start_delays(t, start, output, level, cycles):
    """Delay from each rise of start to the rise of the dtc output that follows it while start
    is high, one for each given (begin, end) cycle."""
    rises = measure.crossings(t, start, level, "rise")
    falls = measure.crossings(t, start, level, "fall")
    outputs = measure.crossings(t, output, level, "rise")
    delays = []
    for begin, end in cycles:
        up = measure.edges_between(rises, begin, end)
        if up.size != 1:
            raise MeasurementError(f"{up.size} start edges in the cycle at {begin:.4g} s, not one")
        down = falls[falls > up[0]]
        stop = min(down[0], end) if down.size else end
        out = measure.edges_between(outputs, up[0], stop)
        if out.size != 1:
            raise MeasurementError(f"the dtc output rose {out.size} times while start was high "
                                   f"in the cycle at {begin:.4g} s")
        delays.append(out[0] - up[0])
    return np.array(delays)


def measured_step(codes, delays):
    """Detector step from the dtc's start-to-output delays at codes around the readings: the
    slope of a straight line through them."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.ndim != 1 or codes.size < 2:
        raise MeasurementError("codes and delays must be equal vectors of two or more")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(delays))):
        raise MeasurementError("a code or a delay is not finite")
    if np.ptp(codes) < 4:
        raise MeasurementError("the codes span too few steps for a step")
    step, _ = np.polyfit(codes, delays, 1)
    if not step > 0:
        raise MeasurementError("the delay does not grow with the code")
    return float(step)


def monitor_errors(readings, periods, step):
    """Each set's signed reading errors with the measured step, and the magnitude of its worst,
    all in seconds. Both arguments are keyed by set name."""
    if not readings or set(readings) != set(periods):
        raise MeasurementError("every set of readings needs its periods")
    names = sorted(readings)
    for name in names:
        values = np.concatenate([np.asarray(readings[name], dtype=float),
                                 np.asarray(periods[name], dtype=float)])
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"a reading or a period of {name} is not finite")
    errors = {k: reading_errors(readings[k], periods[k], step) for k in names}
    worst = {k: abs(measure.worst(errors[k])) for k in names}
    return errors, worst


def flip_width(codes, decisions):
    """Width in steps of the region where a code sweep at one period changes its decision.

    A clean flip (early up to code k, late from k + 1) is one step; each out-of-order
    decision widens it."""
    codes = np.asarray(codes, dtype=int)
    decisions = np.asarray(decisions, dtype=int)
    if codes.shape != decisions.shape or codes.ndim != 1 or codes.size < 2:
        raise MeasurementError("codes and decisions must be equal vectors of two or more")
    if np.any((decisions != 0) & (decisions != 1)):
        raise MeasurementError("a decision is not 0 or 1")
    early = codes[decisions == 1]
    late = codes[decisions == 0]
    if not early.size or not late.size:
        raise MeasurementError("the sweep does not cross the flip point")
    return int(early.max() - late.min() + 2)


def decode_margins(times, edges, period, allow_negative=False):
    """Setup and hold of the state decode, which samples (qa, qb) on ref_x4 falling.

    For each edge, setup runs from the qa or qb edge that launched it to the ref_x4 falling
    edge that follows, and hold from that falling edge to the next launching edge. Returns
    the smallest of each over the four edges. A margin under zero raises unless allowed, so
    that a bench can print it before it stops."""
    times = np.asarray(times, dtype=float)
    falls = [t for t, _, rising in edges["ref_x4"] if not rising]
    launches = [t for name in ("qa", "qb") for t, _, _ in edges[name]]
    if len(falls) != 4 or len(launches) != 4:
        raise MeasurementError("a cycle needs four ref_x4 falls and four qa or qb edges")
    launch, fall = [], []
    for time in times:
        since = [(time - t) % period for t in launches]
        closest = int(np.argmin(since))
        if not 0 < since[closest] < 1e-9:
            raise MeasurementError(f"no qa or qb edge within 1 ns before the edge at {time:.4g} s")
        launch.append(time - since[closest])
        after = [(t - time) % period for t in falls]
        fall.append(time + min(after))
    launch = np.array(launch)
    fall = np.array(fall)
    setup = fall - launch
    hold = np.roll(launch, -1) + np.where(np.arange(4) == 3, period, 0.0) - fall
    if not allow_negative and (np.any(setup <= 0) or np.any(hold <= 0)):
        raise MeasurementError("a ref_x4 falling edge lies outside its state")
    return float(setup.min()), float(hold.min())
