import numpy as np

import measure
from measure import MeasurementError

WINDOW = (0.35, 0.85)


def oscillation(t, tankp, tankn, settle, cycles=8, smallest=0.1):
    """Frequency, differential peak and common mode of the tank after settle."""
    t, tankp = measure.checked(t, tankp)
    t, tankn = measure.checked(t, tankn)
    if settle >= t[-1]:
        raise MeasurementError("the record ends before the oscillator settles")
    difference = tankp - tankn
    rises = measure.edges_between(measure.crossings(t, difference, 0.0, "rise"), settle, t[-1])
    if rises.size < cycles + 1:
        raise MeasurementError(f"{rises.size} rising crossings after settling, {cycles + 1} needed")
    after = (t >= rises[0]) & (t <= rises[-1])
    peak = 0.5 * (difference[after].max() - difference[after].min())
    if peak < smallest:
        raise MeasurementError(f"differential peak {peak:.3g} V, the tank is not oscillating")
    common = float(np.mean(0.5 * (tankp + tankn)[after]))
    return measure.frequency(rises), float(peak), common


def band_ranges(low_end, high_end):
    """Lowest and highest frequency of each band from its two window ends."""
    low_end = np.asarray(low_end, dtype=float)
    high_end = np.asarray(high_end, dtype=float)
    if low_end.shape != high_end.shape or low_end.ndim != 1 or low_end.size < 2:
        raise MeasurementError("band ends need two equal lists of two or more bands")
    if not (np.all(np.isfinite(low_end)) and np.all(np.isfinite(high_end))):
        raise MeasurementError("a band end is not finite")
    return np.minimum(low_end, high_end), np.maximum(low_end, high_end)


def overlaps(low_end, high_end):
    """Overlap of each band with the next code, negative for a gap."""
    bottom, top = band_ranges(low_end, high_end)
    return np.minimum(top[:-1], top[1:]) - np.maximum(bottom[:-1], bottom[1:])


def covering(low_end, high_end, lowest, highest):
    """Codes whose range over the window meets lowest to highest."""
    bottom, top = band_ranges(low_end, high_end)
    codes = np.nonzero((top >= lowest) & (bottom <= highest))[0]
    if codes.size == 0:
        raise MeasurementError("no band reaches the required range")
    return codes


def nearest(low_end, high_end, target):
    """Code whose mid-range frequency is nearest target."""
    bottom, top = band_ranges(low_end, high_end)
    return int(np.argmin(np.abs(0.5 * (bottom + top) - target)))


def band_step(low_end, high_end, codes):
    """Mean frequency step per code over codes, from both window ends."""
    codes = np.asarray(codes)
    if codes.size < 2:
        raise MeasurementError("a band step needs two codes")
    low_end = np.asarray(low_end, dtype=float)
    high_end = np.asarray(high_end, dtype=float)
    first, last = codes.min(), codes.max()
    steps = [(ends[first] - ends[last]) / (last - first) for ends in (low_end, high_end)]
    return float(abs(np.mean(steps)))


def slopes(vctrl, frequency):
    """Slope of each interval of a tuning curve, in the units of frequency per volt."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.shape != frequency.shape or vctrl.size < 2:
        raise MeasurementError("a tuning curve needs two or more equal points")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasurementError("tuning voltages must rise")
    return np.diff(frequency) / np.diff(vctrl)


def kvco_ratios(curves, nominal):
    """Smallest and largest slope of any curve over the nominal slope."""
    if not np.isfinite(nominal) or nominal == 0:
        raise MeasurementError("nominal gain is zero or not finite")
    if not curves:
        raise MeasurementError("no tuning curve")
    ratios = np.concatenate([slopes(vctrl, frequency) / nominal for vctrl, frequency in curves])
    return float(ratios.min()), float(ratios.max())


def drift_margin(window_ends, middle, step, drift):
    """Range left on the nearer side of a lock point half a band step off middle, less drift."""
    first, second = window_ends
    side = min(abs(first - middle), abs(second - middle))
    if not min(first, second) < middle < max(first, second):
        raise MeasurementError("mid-window frequency lies outside the band's range")
    return side - 0.5 * abs(step) - abs(drift)


def ripple_pushing(t, tankp, tankn, start, ripple, amplitude):
    """Peak frequency deviation at the ripple frequency over the ripple's peak, in Hz/V.

    The period of each tank cycle after start gives one frequency at the cycle's mid-time, and a
    least-squares fit of an offset and the two phases of the ripple frequency gives the
    deviation. Half a ripple period is enough for the fit, because the frequency is known."""
    t, tankp = measure.checked(t, tankp)
    t, tankn = measure.checked(t, tankn)
    if not (np.isfinite(ripple) and ripple > 0 and np.isfinite(amplitude) and amplitude > 0):
        raise MeasurementError("ripple frequency and amplitude must be positive")
    if t[-1] - start < 0.5 / ripple * 0.99:
        raise MeasurementError("the record holds less than half a ripple period after start")
    rises = measure.edges_between(measure.crossings(t, tankp - tankn, 0.0, "rise"), start, t[-1])
    if rises.size < 20:
        raise MeasurementError(f"{rises.size} tank cycles after start, 20 needed")
    middle = 0.5 * (rises[:-1] + rises[1:])
    instant = 1.0 / np.diff(rises)
    phase = 2 * np.pi * ripple * middle
    basis = np.column_stack([np.ones_like(middle), np.cos(phase), np.sin(phase)])
    (_, cosine, sine), *_ = np.linalg.lstsq(basis, instant, rcond=None)
    return float(np.hypot(cosine, sine) / amplitude)


def worst(figures):
    """Largest magnitude of named figures, and its name."""
    if not figures:
        raise MeasurementError("no figure to choose from")
    values = {name: abs(float(value)) for name, value in figures.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError("a figure is not finite")
    name = max(values, key=values.get)
    return values[name], name
