import numpy as np

import measure
from measure import MeasurementError

REFERENCE_PERIOD = 6.4e-9
PFD_PERIOD = REFERENCE_PERIOD / 4


def uniform(t, values, what):
    """Checked samples on a uniform time grid."""
    t, values = measure.checked(t, values)
    steps = np.diff(t)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * np.mean(steps):
        raise MeasurementError(f"{what} is not sampled on a uniform grid")
    return t, values


def spurs_dbc(t, phase, offsets, period=REFERENCE_PERIOD):
    """Sideband level of each offset frequency from the oscillator phase in cycles.

    The window is the longest whole number of reference periods in the record, and the mean
    frequency and its drift are removed by a quadratic fit, so that only the periodic phase
    error is left. A phase tone of peak A radians gives sidebands of A / 2 each."""
    t, phase = uniform(t, phase, "the phase record")
    whole = int(np.floor((t[-1] - t[0]) / period + 1e-9))
    if whole < 4:
        raise MeasurementError("the phase record holds fewer than four reference periods")
    step = float(np.mean(np.diff(t)))
    count = int(round(whole * period / step))
    if count > t.size:
        count = t.size
    t, phase = t[:count], phase[:count]
    trend = np.polyval(np.polyfit(t - t[0], phase, 2), t - t[0])
    excess = 2 * np.pi * (phase - trend)
    levels = []
    for offset in offsets:
        if offset * step >= 0.5:
            raise MeasurementError(f"{offset / 1e6:.2f} MHz lies above half the sample rate")
        tone = 2.0 / count * np.sum(excess * np.exp(-2j * np.pi * offset * (t - t[0])))
        amplitude = abs(tone)
        levels.append(20 * np.log10(max(amplitude / 2, 1e-15)))
    return levels


def edge_shift(nominal, moved):
    """Mean time shift of the edges of one run against another's, edge for edge."""
    nominal = np.asarray(nominal, dtype=float)
    moved = np.asarray(moved, dtype=float)
    count = min(nominal.size, moved.size)
    if count < 2 or not (np.all(np.isfinite(nominal)) and np.all(np.isfinite(moved))):
        raise MeasurementError("an edge shift needs two or more finite edges in each run")
    shift = moved[:count] - nominal[:count]
    if np.max(np.abs(shift)) > 0.25 * np.min(np.diff(nominal[:count])):
        raise MeasurementError("the two runs' edges are not edge for edge")
    return float(np.mean(shift))


def line_and_sine(t, values, frequency):
    """Peak amplitude, phase in degrees and the residual's peak-to-peak of a sine at a known
    frequency, fitted by least squares together with a straight line.

    The phase is that of sin(2 pi f t + phase) with t from zero, the start of the ripple. The
    record must span a whole period, or the line could take up part of the sine."""
    t, values = measure.checked(t, values)
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasurementError("the sine's frequency must be positive")
    if t.size < 8 or np.any(np.diff(t) <= 0):
        raise MeasurementError("a sine fit needs eight or more samples at rising times")
    if (t[-1] - t[0]) * frequency < 1 - 1e-9:
        raise MeasurementError("the record spans less than one period of the sine")
    if np.max(np.diff(t)) * frequency > 0.25:
        raise MeasurementError("fewer than four samples a period of the sine")
    angle = 2 * np.pi * frequency * t
    basis = np.column_stack([np.ones_like(t), t - t[0], np.sin(angle), np.cos(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    sine, cosine = coefficients[2:]
    residual = values - basis @ coefficients
    return float(np.hypot(sine, cosine)), float(np.degrees(np.arctan2(cosine, sine))), measure.spread(residual)


def ripple_jitter_pp(edges, baseline, frequency):
    """Peak-to-peak of the sine at the ripple frequency in the time difference between a run's
    edges and the same run's without ripple, edge for edge, fitted with a straight line, with the
    sine's phase in degrees and the fit's residual peak-to-peak."""
    edges = np.asarray(edges, dtype=float)
    baseline = np.asarray(baseline, dtype=float)
    if edges.size != baseline.size:
        raise MeasurementError(f"{edges.size} edges against {baseline.size} in the baseline")
    if edges.size < 8 or not (np.all(np.isfinite(edges)) and np.all(np.isfinite(baseline))):
        raise MeasurementError("a difference needs eight or more finite edges")
    difference = edges - baseline
    if np.max(np.abs(difference)) > 0.1 * np.min(np.diff(baseline)):
        raise MeasurementError("the edge trains are not edge for edge")
    amplitude, phase, residual = line_and_sine(baseline, difference, frequency)
    return 2 * amplitude, phase, residual


def worst_reading(readings):
    """Largest of readings keyed by frequency, and its frequency."""
    if not readings:
        raise MeasurementError("no reading to choose from")
    values = {key: float(value) for key, value in readings.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError("a reading is not finite")
    key = max(values, key=values.get)
    return values[key], key


def pfd_error_sequence(reference, feedback):
    """Reference edge times and the feedback less reference time of each, from the nearest
    feedback edge, which must lie within half a pfd period."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 2:
        raise MeasurementError("an error sequence needs two reference and two feedback edges")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise MeasurementError("an edge time is not finite")
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    before = feedback[index - 1]
    after = feedback[index]
    nearest = np.where(np.abs(after - reference) < np.abs(reference - before), after, before)
    keep = np.abs(nearest - reference) <= PFD_PERIOD / 2
    return reference[keep], (nearest - reference)[keep]


def step_response(reference, errors, step_at, before=16):
    """Edge times and pfd errors after the step, less the mean error of the cycles before it."""
    reference = np.asarray(reference, dtype=float)
    errors = np.asarray(errors, dtype=float)
    earlier = errors[reference < step_at]
    if earlier.size < before:
        raise MeasurementError(f"fewer than {before} pfd errors before the step")
    later = reference >= step_at
    if np.count_nonzero(later) < 4:
        raise MeasurementError("fewer than four pfd errors after the step")
    return reference[later], errors[later] - float(np.mean(earlier[-before:]))


def step_mismatch_pct(first, second, step_at, step):
    """Largest difference of two runs' pfd error responses to one reference step, in percent
    of the step.

    Each run is (reference edge times, pfd errors). Edges are paired by time within a quarter
    period, over the span that both runs cover after the step."""
    if step == 0:
        raise MeasurementError("the step is zero")
    times_a, response_a = step_response(*first, step_at)
    times_b, response_b = step_response(*second, step_at)
    end = min(times_a[-1], times_b[-1])
    index = np.clip(np.searchsorted(times_b, times_a), 1, times_b.size - 1)
    nearest = np.where(np.abs(times_b[index] - times_a) < np.abs(times_a - times_b[index - 1]),
                       index, index - 1)
    paired = (np.abs(times_b[nearest] - times_a) < PFD_PERIOD / 4) & (times_a <= end)
    if np.count_nonzero(paired) < 4:
        raise MeasurementError("the two runs share fewer than four pfd edges after the step")
    difference = response_a[paired] - response_b[nearest[paired]]
    return float(np.max(np.abs(difference)) / abs(step) * 100)


def path_delays(measured, codes, offsets, steps):
    """Delay from each doubler edge to its ref_x4 edge that makes the model's straight-line dtc
    give the measured pad-to-ref_x4 delays at the given codes, all in seconds."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(offsets, dtype=float) + np.asarray(codes, dtype=float) * np.asarray(steps, dtype=float)
    if measured.shape != (4,) or model.shape != (4,):
        raise MeasurementError("path delays need four edges")
    paths = measured - model
    if not np.all(np.isfinite(paths)) or np.any(paths <= 0):
        raise MeasurementError("a path delay is not positive")
    return paths


def static_offset(charge_zero, charge_early, early):
    """Pump gain and the pfd input offset at which the net charge a cycle is zero, from the
    charge with the inputs aligned and with the input whose pulse charges vtune early by a
    given time."""
    if early == 0 or not np.isfinite(charge_zero) or not np.isfinite(charge_early):
        raise MeasurementError("pump charges missing")
    gain = (charge_early - charge_zero) / early
    if gain <= 0:
        raise MeasurementError("the charge does not grow with the input offset")
    return gain, -charge_zero / gain


ANCHOR = 0.75e-9


def quadrupler_delays(rises, falls, x4, start, stop, period=REFERENCE_PERIOD):
    """Mean delay of each of the four ref_x4 rising edges of a reference period from the
    reference edge that makes it: A and B from the rise, C and D from the fall.

    Every reference period that starts in [start, stop) and ends before the last ref_x4 edge
    must hold exactly four edges, the third one after the fall. The period is counted from
    ANCHOR after its rise, because the D edge made by the fall can come after the next rise (at
    slow and 55 % duty about 0.6 ns after it), while no A edge comes sooner than the dtc's offset
    plus its path (about 0.9 ns at fast)."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    x4 = np.asarray(x4, dtype=float)
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls)) and np.all(np.isfinite(x4))):
        raise MeasurementError("an edge time is not finite")
    rows = []
    for rise in rises[(rises >= start) & (rises + period + ANCHOR < min(stop, x4[-1] if x4.size else -1))]:
        fall = falls[(falls > rise) & (falls < rise + period)]
        inside = x4[(x4 >= rise + ANCHOR) & (x4 < rise + period + ANCHOR)]
        if fall.size != 1 or inside.size != 4 or inside[2] <= fall[0] or inside[1] >= fall[0] + period / 4:
            raise MeasurementError(f"the reference period at {rise * 1e9:.2f} ns does not hold four "
                                   "ref_x4 edges in order")
        rows.append([inside[0] - rise, inside[1] - rise, inside[2] - fall[0], inside[3] - fall[0]])
    if len(rows) < 2:
        raise MeasurementError("fewer than two reference periods to measure the ref_x4 edges")
    return np.mean(np.array(rows), axis=0)


def folded_offset(reference, feedback, after, period=PFD_PERIOD):
    """Feedback less reference time at the first reference edge after a time, folded into
    half a period either side, for two edge trains at the same period."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    later = reference[reference > after]
    if later.size == 0 or feedback.size == 0:
        raise MeasurementError("no reference edge after the given time")
    nearest = feedback[np.argmin(np.abs(feedback - later[0]))]
    return float((nearest - later[0] + period / 2) % period - period / 2)


# loop filter as drawn, the wire on each node aside
FILTER_NOMINAL = {"R1": 3.9e3, "C1": 65e-12, "C2": 3.2e-12, "R3": 2.6e3, "C3": 1.6e-12}


def filter_values(conductance, transfer, omega, omega_conductance):
    """Filter values at a corner from two small-signal figures of the drawn filter: the transfer
    from vtune to vctrl at omega, whose inverse is 1 + j omega R3 C3, and the real part of the
    input admittance at omega_conductance, which is 1 / R1 plus the R3 C3 branch's share of
    1 / R3. That frequency lies far above the R1 C1 zero and far below where the capacitors'
    series resistance shows. Resistors and capacitors each scale by one factor, because each
    kind is one kit device."""
    transfer = complex(transfer)
    if not conductance > 0 or transfer == 0 or not omega > 0 or not omega_conductance > 0:
        raise MeasurementError("filter figures missing or not positive")
    nominal = FILTER_NOMINAL
    tau = (1 / transfer).imag / omega
    if not tau > 0 or abs((1 / transfer).real - 1) > 0.05:
        raise MeasurementError("vctrl does not follow vtune through one pole")
    share = (omega_conductance * tau) ** 2 / (1 + (omega_conductance * tau) ** 2)
    r3 = (nominal["R3"] / nominal["R1"] + share) / conductance
    resistance = r3 / nominal["R3"]
    capacitance = tau / r3 / nominal["C3"]
    return {"R1": nominal["R1"] * resistance, "C1": nominal["C1"] * capacitance,
            "C2": nominal["C2"] * capacitance, "R3": r3, "C3": tau / r3}


def hold_values(level, loaded, probe, rail):
    """The hold's level, its resistance onto the zero node and the level's share of the rail,
    from the zero node of a held filter with nothing at vtune and with probe amps into vtune,
    which at DC all reach the zero node and raise it."""
    figures = (level, loaded, probe, rail)
    if not all(np.isfinite(figures)) or not probe > 0 or not rail > 0:
        raise MeasurementError("hold figures missing or not positive")
    if not 0 < level < rail:
        raise MeasurementError(f"the hold level {level:.4f} V lies outside the rail's {rail:.4f} V")
    if not loaded > level:
        raise MeasurementError("a current into vtune did not raise the held zero node")
    return {"level": float(level), "ohms": float((loaded - level) / probe), "share": float(level / rail)}
