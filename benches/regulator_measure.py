import math
import re

import numpy as np

from measure import MeasurementError, checked, crossings


def sine_amplitude(t, v, frequency, start, stop):
    """Fundamental amplitude at a known frequency over the whole cycles in [start, stop].

    A mean and a straight drift are fitted with the sine, so that a slow settling tail does not
    leak into the fundamental.
    """
    t, v = checked(t, v)
    if not (frequency > 0 and math.isfinite(frequency)):
        raise MeasurementError("frequency must be positive")
    cycles = math.floor((stop - start) * frequency + 1e-9)
    if cycles < 1:
        raise MeasurementError("the window holds no whole cycle")
    stop = start + cycles / frequency
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasurementError("the window runs outside the record")
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 16 * cycles:
        raise MeasurementError("too few points a cycle")
    grid = np.linspace(start, stop, 64 * cycles, endpoint=False)
    samples = np.interp(grid, t, v)
    phase = 2 * math.pi * frequency * (grid - start)
    # second and third harmonics are fitted too, so that they do not lean on the drift term
    basis = np.column_stack([np.ones_like(grid), grid - start, np.cos(phase), np.sin(phase),
                             np.cos(2 * phase), np.sin(2 * phase), np.cos(3 * phase), np.sin(3 * phase)])
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(math.hypot(solution[2], solution[3]))


def rejection_db(ripple_in, ripple_out):
    """20 log10 of input over output ripple; positive when the output ripple is smaller."""
    for value in (ripple_in, ripple_out):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError("a ripple amplitude must be positive")
    return 20 * math.log10(ripple_in / ripple_out)


def smallest(values):
    """The smallest of a list of figures, such as the worst rejection."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("smallest of no values")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a value is not finite")
    return min(values)


def largest(values):
    """The largest of a list of figures, such as the worst ringing."""
    return -smallest([-float(value) for value in values])


def dc_rejection_db(supply_change, output_change):
    """20 log10 of a supply change over the output change that it causes, of either sign."""
    for value in (supply_change, output_change):
        if not math.isfinite(value):
            raise MeasurementError("a level change is not finite")
    if supply_change == 0:
        raise MeasurementError("the supply did not change")
    if output_change == 0:
        raise MeasurementError("the output did not change, so the rejection is not resolved")
    return 20 * math.log10(abs(supply_change) / abs(output_change))


def duty(t, v, level):
    """High time over period, from the rising edges that bound whole cycles."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasurementError("duty needs two rising edges")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasurementError("a cycle does not hold exactly one falling edge")
        highs.append((fall[0] - first) / (second - first))
    return float(np.mean(highs))


def delays(times_in, times_out, longest):
    """Delay from each input edge to the first output edge after it, within longest."""
    times_in = np.asarray(times_in, dtype=float)
    times_out = np.asarray(times_out, dtype=float)
    if times_in.size == 0 or times_out.size == 0:
        raise MeasurementError("delay of no edges")
    found = []
    for edge in times_in:
        after = times_out[times_out > edge]
        if after.size and after[0] - edge < longest:
            found.append(after[0] - edge)
    if not found:
        raise MeasurementError("no output edge follows an input edge")
    return np.array(found)


def device_value(log, instance, name):
    """One operating-point output of an OSDI device, from an ngspice print line."""
    pattern = re.compile(r"^\s*@n\." + re.escape(instance) + r"\.\w+\[" + re.escape(name)
                         + r"\]\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(log)
    if len(found) != 1:
        raise MeasurementError(f"{instance} {name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MeasurementError(f"{instance} {name} is not a number") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{instance} {name} is not finite")
    return value


def log_interpolate(frequencies, values, at):
    """A spectral density at one frequency, interpolated on log axes."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.size < 2 or frequencies.shape != values.shape:
        raise MeasurementError("a spectrum needs two or more points")
    if np.any(frequencies <= 0) or np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise MeasurementError("a spectrum must be positive and finite")
    if not frequencies[0] <= at <= frequencies[-1]:
        raise MeasurementError("the frequency lies outside the spectrum")
    return float(np.exp(np.interp(math.log(at), np.log(frequencies), np.log(values))))


def step_response(t, v, start, stop, sign, window):
    """Excursion, ringing and final shift of a step response.

    sign is -1 when the disturbance pulls the output down (a load step up) and +1 when it
    pushes the output up. Ringing is the largest swing back toward the disturbance once the
    output has started to recover, within window after the step, so that a monotonic recovery
    reads zero. Excursion and ringing are magnitudes in volts, the shift is signed.
    """
    t, v = checked(t, v)
    if sign not in (-1, 1):
        raise MeasurementError("sign must be -1 or 1")
    if not (t[0] < start < start + window <= stop <= t[-1]):
        raise MeasurementError("the step window runs outside the record")
    before = float(np.interp(start, t, v))
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few points after the step")
    times, values = t[inside], v[inside]
    peak = int(np.argmax(sign * (values - before)))
    excursion = float(sign * (values[peak] - before))
    if times[peak] > start + window:
        raise MeasurementError("the output still moves away from its level before the step "
                               "after the ringing window, so it has not begun to recover")
    recovery = -sign * values[peak:][times[peak:] <= start + window]
    ringing = float(np.max(np.maximum.accumulate(recovery) - recovery))
    return excursion, ringing, float(values[-1]) - before


def step_figures(t, v, start, stop, sign):
    """Excursion and overshoot of a step response that may settle without turning back.

    sign is -1 when the disturbance pulls the output down and +1 when it pushes it up. The
    excursion is the largest move from the level before the step in that direction. The
    overshoot is how far the output then swings back past its final value, zero for a response
    that settles from one side. Both are magnitudes in volts.
    """
    t, v = checked(t, v)
    if sign not in (-1, 1):
        raise MeasurementError("sign must be -1 or 1")
    if not (t[0] < start < stop <= t[-1]):
        raise MeasurementError("the step window runs outside the record")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few points after the step")
    before = float(np.interp(start, t, v))
    moved = sign * (v[inside] - before)
    peak = int(np.argmax(moved))
    excursion = float(moved[peak])
    if not excursion > 0:
        raise MeasurementError("the output did not move in the direction of the step")
    final = float(moved[-1])
    overshoot = max(0.0, final - float(np.min(moved[peak:])))
    return excursion, overshoot


def settling_time(t, v, start, tolerance):
    """Time from start until v last leaves a band of tolerance around its final value, which it
    must then keep for at least the last tenth of the record."""
    t, v = checked(t, v)
    if not tolerance > 0:
        raise MeasurementError("tolerance must be positive")
    if not t[0] <= start < t[-1]:
        raise MeasurementError("start lies outside the record")
    final = v[-1]
    outside = np.nonzero((np.abs(v - final) > tolerance) & (t >= start))[0]
    if outside.size == 0:
        return 0.0
    settled = t[outside[-1] + 1]
    if t[-1] - settled < 0.1 * (t[-1] - start):
        raise MeasurementError("the waveform has not stayed settled over the last tenth of the record")
    return float(settled - start)
