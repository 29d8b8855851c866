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
