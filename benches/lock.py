import numpy as np

import measure
from measure import MeasurementError

REFERENCE_PERIOD = 6.4e-9
PFD_PERIOD = REFERENCE_PERIOD / 4
OSCILLATOR_HZ = 6.25e9


def reference_edges(duty, stop, first=1e-9, step_at=None, step=0.0, period=REFERENCE_PERIOD):
    """Rising and falling edge times of the reference, delayed by step from step_at on."""
    rises = np.arange(first, stop, period)
    if step_at is not None:
        rises = np.where(rises >= step_at, rises + step, rises)
    falls = rises + duty * period
    return rises, falls


def pwl(rises, falls, high, edge, stop, low=0.0):
    """PWL text of a clock whose 0 to 100 % edges take edge seconds and start at each time."""
    events = sorted([(t, high) for t in rises if t + edge < stop] +
                    [(t, low) for t in falls if t + edge < stop])
    points = [(0.0, low)]
    level = low
    for time, target in events:
        if time <= points[-1][0]:
            raise MeasurementError("clock edges overlap")
        points.append((time, level))
        points.append((time + edge, target))
        level = target
    points.append((stop, level))
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def pfd_errors(reference, feedback, window):
    """Feedback minus reference edge time for each reference edge of the window.

    Each reference edge is paired with the nearest feedback edge, so a slip of a whole cycle
    shows as an error near one period rather than being absorbed."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < window or feedback.size < 2:
        raise MeasurementError(f"fewer than {window} reference edges to judge")
    reference = reference[-window:]
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    before = feedback[index - 1]
    after = feedback[index]
    nearest = np.where(np.abs(after - reference) < np.abs(reference - before), after, before)
    if np.any(np.abs(nearest - reference) > PFD_PERIOD / 2):
        raise MeasurementError("a reference edge has no feedback edge within half a period")
    return nearest - reference


def frequency_error_ppm(t, phase, start, stop, cycles_per_unit=10, target=OSCILLATOR_HZ):
    """Mean oscillator frequency error over [start, stop] from a phase record in feedback cycles."""
    t, phase = measure.checked(t, phase)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError("frequency window lies outside the record")
    first, last = np.interp([start, stop], t, phase)
    frequency = cycles_per_unit * (last - first) / (stop - start)
    return (frequency / target - 1.0) * 1e6


def frequency_error_ppm_from_edges(edges, start, stop, divide=10, target=OSCILLATOR_HZ):
    """The same from divided edges: whole cycles between the first and last edge in the window."""
    inside = measure.edges_between(edges, start, stop)
    return (divide * measure.frequency(inside) / target - 1.0) * 1e6


def reference_delay(reference, feedback, offset, period=PFD_PERIOD):
    """Delay of the reference that puts its edges offset ahead of the feedback edges.

    Both edge trains must run at the PFD period; the delay is the mean over the edge pairs,
    folded into one period."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 2:
        raise MeasurementError("alignment needs two reference and two feedback edges")
    nearest = feedback[np.argmin(np.abs(feedback[None, :] - reference[:, None]), axis=1)]
    lags = (nearest - offset - reference) % period
    # fold about the first lag so that lags on both sides of a period boundary average
    lags = (lags - lags[0] + period / 2) % period + lags[0] - period / 2
    if np.ptp(lags) > 0.1 * period:
        raise MeasurementError("reference and feedback edges do not run at one period")
    return float(np.mean(lags) % period)


def first_offset(reference, feedback, after):
    """Feedback minus reference time of the first pair of edges after a time."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    later = reference[reference > after]
    if later.size == 0 or feedback.size == 0:
        raise MeasurementError("no edge after the release")
    nearest = feedback[np.argmin(np.abs(feedback - later[0]))]
    if abs(nearest - later[0]) > PFD_PERIOD / 2:
        raise MeasurementError("the first reference edge has no feedback edge within half a period")
    return float(nearest - later[0])


def transition_time(t, v, low, high, edge, after=0.0):
    """Mean time for v to pass from low to high (rise) or from high to low (fall), over the
    edges that start after a time; each edge must finish before the next one starts."""
    if not low < high:
        raise MeasurementError("the transition levels must rise from low to high")
    first, last = (low, high) if edge == "rise" else (high, low)
    starts = measure.crossings(t, v, first, edge)
    ends = measure.crossings(t, v, last, edge)
    starts = starts[starts > after]
    if starts.size < 2:
        raise MeasurementError(f"fewer than two {edge} edges to time")
    times = []
    for begin, following in zip(starts, np.append(starts[1:], np.inf)):
        finished = ends[(ends > begin) & (ends < following)]
        if finished.size == 0:
            if np.isfinite(following):
                raise MeasurementError(f"a {edge} edge does not reach its end level")
            continue
        times.append(finished[0] - begin)
    if len(times) < 2:
        raise MeasurementError(f"fewer than two whole {edge} edges to time")
    return float(np.mean(times))


def folded_shift(first, second, period):
    """Mean time by which the edges of second follow the nearest edges of first, folded into
    half a period either side, because two dividers may start a whole input cycle apart."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.size < 2 or second.size < 2:
        raise MeasurementError("a shift needs two edges of each train")
    nearest = first[np.argmin(np.abs(first[None, :] - second[:, None]), axis=1)]
    shifts = (second - nearest + period / 2) % period - period / 2
    if np.ptp(shifts) > 0.1 * period:
        raise MeasurementError("the two edge trains do not keep one shift")
    return float(np.mean(shifts))


def source_ohms(shift, extra_farads):
    """Resistance of a driver whose 50 % crossing moves by shift for extra_farads of load."""
    if not extra_farads > 0:
        raise MeasurementError("the extra load must be positive")
    if not shift > 0:
        raise MeasurementError("the heavier load did not delay the edge")
    return shift / (np.log(2) * extra_farads)


def steepness(target, steepnesses, times):
    """Source steepness that gives the target edge time, interpolated on logarithms between
    trial steepnesses whose edge times fall as the steepness rises."""
    steepnesses = np.asarray(steepnesses, dtype=float)
    times = np.asarray(times, dtype=float)
    if steepnesses.size < 2 or steepnesses.size != times.size:
        raise MeasurementError("steepness needs two or more trials, one time each")
    if np.any(steepnesses <= 0) or np.any(times <= 0) or not np.all(np.isfinite(times)):
        raise MeasurementError("a trial steepness or edge time is not positive")
    order = np.argsort(steepnesses)
    steepnesses, times = steepnesses[order], times[order]
    if np.any(np.diff(times) >= 0):
        raise MeasurementError("the trial edge times do not fall with the steepness")
    if not times[-1] <= target <= times[0]:
        raise MeasurementError(f"an edge of {target * 1e12:.1f} ps lies outside the trials' "
                               f"{times[-1] * 1e12:.1f} to {times[0] * 1e12:.1f} ps")
    return float(np.exp(np.interp(np.log(target), np.log(times[::-1]), np.log(steepnesses[::-1]))))


def idle_offset(t, idle, vtune, reference, window, before=100e-12):
    """Signed largest difference of the pump's idle node from vtune, before before each of the
    last window reference edges."""
    t, idle = measure.checked(t, idle)
    t, vtune = measure.checked(t, vtune)
    reference = np.asarray(reference, dtype=float)
    if reference.size < window:
        raise MeasurementError(f"fewer than {window} reference edges to judge")
    times = reference[-window:] - before
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasurementError("an idle node sample lies outside the record")
    difference = np.interp(times, t, idle) - np.interp(times, t, vtune)
    return float(measure.worst(difference))


def charge_per_cycle(t, current, reference, after, cycles, period=PFD_PERIOD):
    """Mean charge a cycle of a current over whole cycles that begin half a period before each
    reference edge, from the first edge after a time."""
    t, current = measure.checked(t, current)
    reference = np.asarray(reference, dtype=float)
    later = reference[reference > after]
    if later.size < cycles + 1:
        raise MeasurementError(f"fewer than {cycles + 1} reference edges after {after:.4g} s")
    start, stop = later[0] - period / 2, later[cycles] - period / 2
    if start < t[0] or stop > t[-1]:
        raise MeasurementError("the charge window lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, current)
    return float(np.trapezoid(values, times)) / cycles


def zero_charge(offsets, charges):
    """Pump gain and the pfd error at which the charge a cycle is zero, on the line through the
    last two (error, charge) points; an earlier fb, a more negative error, charges vtune."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.size != charges.size:
        raise MeasurementError("a zero-charge offset needs two or more runs, one charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("a run's error or charge is not finite")
    (first, second), (charge_first, charge_second) = offsets[-2:], charges[-2:]
    if first == second:
        raise MeasurementError("the last two runs share one error")
    gain = (charge_second - charge_first) / (first - second)
    if gain <= 0:
        raise MeasurementError("the charge does not grow as fb comes earlier")
    return float(gain), float(first + charge_first / gain)
