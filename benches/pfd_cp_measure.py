import numpy as np

from measure import MeasurementError, crossings


def high_intervals(t, v, level):
    """(start, stop) of every whole interval in which v is above level."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    intervals = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            intervals.append((float(start), float(later[0])))
    return intervals


def overlaps(t, up, dn, level):
    """Widths of the intervals in which up and dn are both above level."""
    widths = []
    dn_intervals = high_intervals(t, dn, level)
    for up_start, up_stop in high_intervals(t, up, level):
        for dn_start, dn_stop in dn_intervals:
            width = min(up_stop, dn_stop) - max(up_start, dn_start)
            if width > 0:
                widths.append(width)
    if not widths:
        raise MeasurementError("up and dn never overlap")
    return np.array(widths)


def pair_offsets(reference, feedback):
    """Time of each feedback edge less the nearest reference edge, for every reference edge
    with a feedback edge within half a period."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasurementError("too few edges to pair")
    half = 0.5 * float(np.median(np.diff(reference)))
    offsets = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < half:
            offsets.append(nearest - edge)
    if not offsets:
        raise MeasurementError("no feedback edge near any reference edge")
    return np.array(offsets)


def static_phase_error(reference, feedback, cycles):
    """Mean feedback-less-reference edge time over the last cycles paired edges."""
    offsets = pair_offsets(reference, feedback)
    if offsets.size < cycles:
        raise MeasurementError(f"only {offsets.size} paired edges, {cycles} needed")
    return float(np.mean(offsets[-cycles:]))


def mismatch(net, down):
    """|I_up - I_dn| / I_cp from the net current with both on and the down current alone."""
    net = float(net)
    down = abs(float(down))
    if not np.isfinite(net) or not np.isfinite(down) or down <= 0:
        raise MeasurementError("pump current missing or zero")
    up = down + net
    return abs(net) / (0.5 * (up + down))


def guard_delay(t, up, dn, level, missing):
    """Time from the missing reference edge until up and dn are both below level for good."""
    t = np.asarray(t, dtype=float)
    after = t >= missing
    if not np.any(after):
        raise MeasurementError("no record after the missing edge")
    high = (np.asarray(up) > level) | (np.asarray(dn) > level)
    if high[-1]:
        raise MeasurementError("the pump is still on at the end of the record")
    on = np.nonzero(high & after)[0]
    if on.size == 0:
        raise MeasurementError("neither up nor dn rose after the missing edge")
    last = on[-1]
    falling = dn if dn[last] > level else up
    return float(crossings(t[last:], np.asarray(falling)[last:], level, "fall")[0] - missing)


def first_pulse(t, v, level, start):
    """Width of the first interval after start in which v is above level; v must be low at start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    after = t >= start
    if not np.any(after):
        raise MeasurementError("no record after the start")
    if v[after][0] > level:
        raise MeasurementError("the pulse is already high at the start")
    rises = crossings(t, v, level, "rise")
    rises = rises[rises >= start]
    if rises.size == 0:
        raise MeasurementError("no pulse after the start")
    falls = crossings(t, v, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasurementError("the first pulse does not end")
    return float(falls[0] - rises[0])


def steering_offset(t, idle, vtune, edges):
    """Largest distance of the idle node from vtune at the given steering edges."""
    t = np.asarray(t, dtype=float)
    edges = np.asarray(edges, dtype=float)
    difference = np.asarray(idle, dtype=float) - np.asarray(vtune, dtype=float)
    if edges.size == 0:
        raise MeasurementError("no steering edge")
    if not np.all(np.isfinite(difference)) or not np.all(np.isfinite(edges)):
        raise MeasurementError("idle or vtune not a number")
    if edges.min() < t[0] or edges.max() > t[-1]:
        raise MeasurementError("a steering edge lies outside the record")
    return float(np.max(np.abs(np.interp(edges, t, difference))))


def kvco(f_low, f_high, v_low, v_high):
    """Oscillator gain in Hz/V from two operating points."""
    if v_high == v_low or not (np.isfinite(f_low) and np.isfinite(f_high)) or f_low <= 0 or f_high <= 0:
        raise MeasurementError("oscillator frequencies missing")
    return (f_high - f_low) / (v_high - v_low)


def rise_times(t, v, low, high):
    """Time from low to high of every rising edge that passes both levels."""
    starts = crossings(t, v, low, "rise")
    stops = crossings(t, v, high, "rise")
    times = []
    for start in starts:
        later = stops[stops > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise MeasurementError("no rising edge passes both levels")
    return np.array(times)


def zero_charge_line(offsets, charges):
    """Pump gain and the fb-less-ref_x4 offset at which the charge a cycle is zero, on the least
    squares line through every (offset, charge) point; an earlier fb charges vtune."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.size < 3 or offsets.size != charges.size:
        raise MeasurementError("a zero-charge line needs three or more points, one charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("an offset or charge is not finite")
    if np.ptp(offsets) == 0:
        raise MeasurementError("every point has the same offset")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope >= 0:
        raise MeasurementError("the charge does not grow as fb comes earlier")
    zero = -intercept / slope
    if not offsets.min() <= zero <= offsets.max():
        raise MeasurementError(f"the zero-charge offset {zero * 1e12:.1f} ps lies outside the sweep")
    return float(-slope), float(zero)
