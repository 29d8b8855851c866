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


def ripple_pushing(rippled, quiet, onset, ripple, span=0.5):
    """Pushing at the ripple frequency against a quiet run, as a complex number in Hz/V.

    rippled and quiet are (t, tankp, tankn, supply) of one deck from one start, the first with a
    sine on the supply from onset. Each tank cycle of the rippled run is timed against the same
    cycle of the quiet run, so the oscillator's own settling cancels, and a fit of an offset and
    the two phases of the ripple frequency to that time error gives the frequency deviation. The
    same fit to the supply's difference gives the ripple, and the ratio keeps the phase of the
    frequency against the supply (0 degrees where the frequency rises with vdd). The records must
    hold span of a ripple period after the onset."""
    if not (np.isfinite(ripple) and ripple > 0):
        raise MeasurementError("ripple frequency must be positive")
    t_ripple, p_ripple, n_ripple, v_ripple = rippled
    t_quiet, p_quiet, n_quiet, v_quiet = quiet
    t_ripple, p_ripple = measure.checked(t_ripple, p_ripple)
    t_ripple, n_ripple = measure.checked(t_ripple, n_ripple)
    t_ripple, v_ripple = measure.checked(t_ripple, v_ripple)
    t_quiet, p_quiet = measure.checked(t_quiet, p_quiet)
    t_quiet, n_quiet = measure.checked(t_quiet, n_quiet)
    t_quiet, v_quiet = measure.checked(t_quiet, v_quiet)
    stop = min(t_ripple[-1], t_quiet[-1])
    if not 0.2 <= span <= 1.0:
        raise MeasurementError("the fit needs a fifth to a whole ripple period")
    if stop - onset < span / ripple * 0.99:
        raise MeasurementError(f"the records hold less than {span:g} of a ripple period after the onset")

    ripple_edges = measure.crossings(t_ripple, p_ripple - n_ripple, 0.0, "rise")
    quiet_edges = measure.crossings(t_quiet, p_quiet - n_quiet, 0.0, "rise")
    before = np.count_nonzero(ripple_edges < onset)
    if before < 2 or before != np.count_nonzero(quiet_edges < onset):
        raise MeasurementError("the two runs do not share their cycles before the onset")
    if abs(ripple_edges[before - 1] - quiet_edges[before - 1]) > 1e-12:
        raise MeasurementError("the two runs differ before the onset, so they are not one deck and start")
    count = min(np.count_nonzero(ripple_edges < stop), np.count_nonzero(quiet_edges < stop))
    if count - before < 20:
        raise MeasurementError(f"{count - before} tank cycles after the onset, 20 needed")
    ripple_edges = ripple_edges[before:count]
    quiet_edges = quiet_edges[before:count]
    if np.any(np.abs(ripple_edges - quiet_edges) > 0.25 * np.mean(np.diff(quiet_edges))):
        raise MeasurementError("a tank cycle moved by more than a quarter period, the runs do not align")

    def phasor(times, values):
        phase = 2 * np.pi * ripple * (times - onset)
        basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])
        (_, cosine, sine), *_ = np.linalg.lstsq(basis, values, rcond=None)
        return complex(cosine, -sine)

    # frequency deviation from the time error: df = -f0 d(error)/dt
    f0 = (quiet_edges.size - 1) / (quiet_edges[-1] - quiet_edges[0])
    error = phasor(quiet_edges, ripple_edges - quiet_edges)
    deviation = -f0 * 2j * np.pi * ripple * error

    window = (t_ripple >= onset) & (t_ripple <= stop)
    supply = phasor(t_ripple[window], v_ripple[window] - np.interp(t_ripple[window], t_quiet, v_quiet))
    if abs(supply) < 1e-6:
        raise MeasurementError("no ripple on the supply")
    return deviation / supply


def pushing_figures(pushing):
    """Magnitude in Hz/V and phase in degrees of each complex pushing, keyed as given."""
    figures = {}
    for key, value in pushing.items():
        value = complex(value)
        if not (np.isfinite(value.real) and np.isfinite(value.imag)):
            raise MeasurementError(f"pushing at {key} is not finite")
        figures[key] = (abs(value), float(np.degrees(np.angle(value))))
    return figures


def worst(figures):
    """Largest magnitude of named figures, and its name."""
    if not figures:
        raise MeasurementError("no figure to choose from")
    values = {name: abs(float(value)) for name, value in figures.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError("a figure is not finite")
    name = max(values, key=values.get)
    return values[name], name
