import itertools

import numpy as np

import measure
from measure import MeasurementError

# the (qa, qb) state just after the ref_x4 edge that starts each period
STATES = {(1, 0): 0, (1, 1): 1, (0, 1): 2, (0, 0): 3}
NAMES = ("a_rise", "b_rise", "a_fall", "b_fall")


def level(t, v, at, threshold):
    """Logic level of a waveform at the given times, 1 above the threshold."""
    t, v = measure.checked(t, v)
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise MeasurementError("a sample time lies outside the record")
    return (np.interp(at, t, v) > threshold).astype(int)


def label_edges(qa_levels, qb_levels):
    """Period index (0 to 3) that each ref_x4 rising edge starts, from the state after it."""
    qa_levels = np.asarray(qa_levels, dtype=int)
    qb_levels = np.asarray(qb_levels, dtype=int)
    if qa_levels.shape != qb_levels.shape:
        raise MeasurementError("qa and qb samples differ in number")
    return np.array([STATES[(int(a), int(b))] for a, b in zip(qa_levels, qb_levels)], dtype=int)


def four_periods(edges, labels):
    """Rows of T0..T3, one for each whole cycle that starts at an A edge."""
    edges = np.asarray(edges, dtype=float)
    labels = np.asarray(labels, dtype=int)
    if edges.shape != labels.shape or edges.ndim != 1:
        raise MeasurementError("edges and labels must be equal vectors")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("ref_x4 edges are not in order")
    starts = np.nonzero(labels == 0)[0]
    rows = []
    for first in starts:
        if first + 4 >= edges.size:
            break
        if list(labels[first:first + 5]) != [0, 1, 2, 3, 0]:
            raise MeasurementError(f"ref_x4 edge order broken near {edges[first]:.4g} s: "
                                   f"{list(labels[first:first + 5])}")
        rows.append(np.diff(edges[first:first + 5]))
    if not rows:
        raise MeasurementError("no whole cycle of four periods")
    return np.array(rows)


def spread_of(periods):
    """Largest minus smallest of the four periods, after averaging the cycles."""
    periods = np.atleast_2d(np.asarray(periods, dtype=float))
    if periods.shape[-1] != 4:
        raise MeasurementError("periods come in fours")
    return measure.spread(periods.mean(axis=0))


def edges_per_period(reference_rises, x4_rises):
    """Fewest ref_x4 rising edges in any whole reference period.

    Each window is one reference period long, starts in the middle of the widest gap
    between edges, so an edge that drifts across the reference edge is not miscounted, and
    ends by the last reference edge."""
    reference_rises = np.asarray(reference_rises, dtype=float)
    x4_rises = np.asarray(x4_rises, dtype=float)
    if reference_rises.size < 2:
        raise MeasurementError("edge count needs two reference edges")
    period = float(np.mean(np.diff(reference_rises)))
    inside = measure.edges_between(x4_rises, reference_rises[0], reference_rises[-1])
    if inside.size == 0:
        return 0
    phases = np.sort((inside - reference_rises[0]) % period)
    gaps = np.diff(np.concatenate((phases, [phases[0] + period])))
    widest = int(np.argmax(gaps))
    shift = (phases[widest] + gaps[widest] / 2.0) % period
    starts = reference_rises[:-1] + shift
    starts = starts[starts + period <= reference_rises[-1] + 1e-15]
    if starts.size == 0:
        raise MeasurementError("no whole window between the reference edges")
    counts = [measure.edges_between(x4_rises, start, start + period).size for start in starts]
    return int(min(counts))


def shortest_interval(rises, falls, start, stop):
    """Shortest high or low time of a clock between start and stop."""
    events = sorted([(t, 1) for t in measure.edges_between(rises, start, stop)]
                    + [(t, 0) for t in measure.edges_between(falls, start, stop)])
    if len(events) < 2:
        raise MeasurementError("an interval needs two edges")
    for (_, before), (_, after) in zip(events[:-1], events[1:]):
        if before == after:
            raise MeasurementError("two edges of the same direction in a row")
    return float(np.diff([t for t, _ in events]).min())


def fit_line(codes, delays):
    """Offset and step of delay against code, by least squares over two or more codes."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or np.unique(codes).size < 2:
        raise MeasurementError("a fit needs two or more distinct codes")
    if not np.all(np.isfinite(delays)):
        raise MeasurementError("a delay is not finite")
    step, offset = np.polyfit(codes, delays, 1)
    if step <= 0:
        raise MeasurementError("delay does not grow with code")
    return float(offset), float(step)


def target_periods(periods, reading_error=None):
    """Periods at the DPA's fixed point, where the detector's readings are equal."""
    periods = np.asarray(periods, dtype=float)
    error = np.zeros(4) if reading_error is None else np.asarray(reading_error, dtype=float)
    if periods.shape != (4,) or error.shape != (4,):
        raise MeasurementError("periods and reading errors come in fours")
    return periods.sum() / 4.0 - (error - error.mean())


def correction(periods, steps, reading_error=None):
    """Code moves for A rise, B rise, A fall and B fall that reach the fixed point.

    Edge i starts period i, so moving it later by x shortens period i and
    lengthens period i - 1. The moves keep the sum of the codes, as the DPA does."""
    periods = np.asarray(periods, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (4,) or np.any(steps <= 0):
        raise MeasurementError("four positive steps are needed")
    target = target_periods(periods, reading_error)
    position = np.concatenate(([0.0], np.cumsum(periods[:3])))
    wanted = np.concatenate(([0.0], np.cumsum(target[:3])))
    shift = wanted - position
    # common shift that leaves the code sum unchanged
    common = -np.sum(shift / steps) / np.sum(1.0 / steps)
    return (shift + common) / steps


def periods_after(periods, steps, moves):
    """Linear estimate of the four periods after the code moves."""
    periods = np.asarray(periods, dtype=float)
    delay = np.asarray(moves, dtype=float) * np.asarray(steps, dtype=float)
    return periods - delay + np.roll(delay, -1)


def dither_spread(periods, steps, dither=1):
    """Worst spread of the periods when every code sits up to dither steps off."""
    periods = np.asarray(periods, dtype=float)
    worst = 0.0
    for moves in itertools.product(range(-dither, dither + 1), repeat=4):
        worst = max(worst, measure.spread(periods_after(periods, steps, moves)))
    return worst


def fixed_point_spread(periods, steps, moves):
    """Worst spread while each code toggles between the two codes around its fixed point.

    moves are the fractional code moves from the measured codes to the fixed point; each
    code then sits one step below or above the fixed point's floor, as the DPA's
    fractional accumulators leave it."""
    periods = np.asarray(periods, dtype=float)
    moves = np.asarray(moves, dtype=float)
    if moves.shape != (4,) or not np.all(np.isfinite(moves)):
        raise MeasurementError("four finite code moves are needed")
    low = np.floor(moves)
    worst = 0.0
    for upper in itertools.product((0, 1), repeat=4):
        worst = max(worst, measure.spread(periods_after(periods, steps, low + np.array(upper))))
    return worst


def secant_steps(old_codes, old_delays, new_codes, new_delays, fallback, least=4):
    """Local step of each edge from two runs, or the fallback where its code moved too little
    or its delay moved against the code (a dtc that is not monotonic there)."""
    old_codes, new_codes = np.asarray(old_codes, dtype=float), np.asarray(new_codes, dtype=float)
    change = np.asarray(new_delays, dtype=float) - np.asarray(old_delays, dtype=float)
    fallback = np.asarray(fallback, dtype=float)
    moved = new_codes - old_codes
    steps = fallback.copy()
    for index in range(4):
        if abs(moved[index]) >= least:
            step = change[index] / moved[index]
            if step > 0:
                steps[index] = step
    return steps
