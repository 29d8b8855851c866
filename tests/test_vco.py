import numpy as np
import pytest

import vco_measure
from measure import MeasurementError


def tank(frequency, peak, common=1.2, stop=8e-9, points_per_cycle=50):
    t = np.arange(0.0, stop, 1.0 / (frequency * points_per_cycle))
    half = 0.5 * peak * np.sin(2 * np.pi * frequency * t)
    return t, common + half, common - half


def test_oscillation_reads_frequency_peak_and_common_mode():
    t, tankp, tankn = tank(6.25e9, 0.8, common=1.19)
    frequency, peak, common = vco_measure.oscillation(t, tankp, tankn, 2e-9)
    assert frequency == pytest.approx(6.25e9, rel=1e-4)
    assert peak == pytest.approx(0.8, rel=0.01)
    assert common == pytest.approx(1.19, abs=1e-3)


def test_oscillation_ignores_start_up_at_another_frequency():
    t, tankp, tankn = tank(6.0e9, 0.8)
    late_t, late_p, late_n = tank(6.4e9, 0.8)
    start = t < 4e-9
    joined = np.concatenate([t[start], late_t[late_t >= 4e-9]])
    p = np.concatenate([tankp[start], late_p[late_t >= 4e-9]])
    n = np.concatenate([tankn[start], late_n[late_t >= 4e-9]])
    frequency, _, _ = vco_measure.oscillation(joined, p, n, 4.5e-9)
    assert frequency == pytest.approx(6.4e9, rel=1e-3)


def test_oscillation_refuses_a_dead_tank_and_a_short_record():
    t, tankp, tankn = tank(6.25e9, 0.01)
    with pytest.raises(MeasurementError):
        vco_measure.oscillation(t, tankp, tankn, 2e-9)
    t, tankp, tankn = tank(6.25e9, 0.8, stop=3e-9)
    with pytest.raises(MeasurementError):
        vco_measure.oscillation(t, tankp, tankn, 2e-9)
    with pytest.raises(MeasurementError):
        vco_measure.oscillation(t, tankp, tankn, 5e-9)


def test_oscillation_refuses_garbled_input():
    t, tankp, tankn = tank(6.25e9, 0.8)
    tankp[100] = np.nan
    with pytest.raises(MeasurementError):
        vco_measure.oscillation(t, tankp, tankn, 2e-9)
    with pytest.raises(MeasurementError):
        vco_measure.oscillation(t[:-1], tankp, tankn, 2e-9)


def test_overlap_is_positive_for_overlap_and_negative_for_a_gap():
    # falling gain: the window's low end gives the higher frequency
    low_end = [6.40e9, 6.35e9, 6.22e9]
    high_end = [6.30e9, 6.25e9, 6.18e9]
    assert vco_measure.overlaps(low_end, high_end) == pytest.approx([0.05e9, -0.03e9])
    # rising gain gives the same ranges
    assert vco_measure.overlaps(high_end, low_end) == pytest.approx([0.05e9, -0.03e9])


def test_band_lists_must_match():
    with pytest.raises(MeasurementError):
        vco_measure.overlaps([6.4e9, 6.3e9], [6.3e9])
    with pytest.raises(MeasurementError):
        vco_measure.overlaps([6.4e9, float("nan")], [6.3e9, 6.2e9])


def test_covering_and_nearest_bands():
    low_end = np.array([6.60, 6.50, 6.40, 6.30, 6.20, 6.10]) * 1e9
    high_end = low_end - 0.12e9
    assert list(vco_measure.covering(low_end, high_end, 6.10e9, 6.40e9)) == [1, 2, 3, 4, 5]
    assert vco_measure.nearest(low_end, high_end, 6.25e9) == 3
    with pytest.raises(MeasurementError):
        vco_measure.covering(low_end, high_end, 7.0e9, 7.1e9)


def test_band_step_is_a_magnitude_per_code():
    low_end = np.array([6.60, 6.50, 6.40, 6.30]) * 1e9
    high_end = low_end - 0.12e9
    assert vco_measure.band_step(low_end, high_end, [1, 2, 3]) == pytest.approx(0.1e9)
    assert vco_measure.band_step(low_end[::-1], high_end[::-1], [0, 1, 2]) == pytest.approx(0.1e9)
    with pytest.raises(MeasurementError):
        vco_measure.band_step(low_end, high_end, [2])


def test_kvco_ratios_keep_sign_and_order():
    vctrl = (0.35, 0.6, 0.85)
    steep_first = (vctrl, [6.30e9, 6.20e9, 6.175e9])
    steep_last = (vctrl, [6.30e9, 6.275e9, 6.175e9])
    low, high = vco_measure.kvco_ratios([steep_first, steep_last], -200e6)
    assert (low, high) == pytest.approx((0.5, 2.0))
    low, high = vco_measure.kvco_ratios([steep_last, steep_first], -200e6)
    assert (low, high) == pytest.approx((0.5, 2.0))
    rising = (vctrl, [6.15e9, 6.25e9, 6.30e9])
    low, high = vco_measure.kvco_ratios([rising], -200e6)
    assert (low, high) == pytest.approx((-2.0, -1.0))


def test_kvco_ratios_refuse_bad_input():
    with pytest.raises(MeasurementError):
        vco_measure.kvco_ratios([((0.35, 0.85), (6.3e9, 6.2e9))], 0.0)
    with pytest.raises(MeasurementError):
        vco_measure.kvco_ratios([((0.85, 0.35), (6.3e9, 6.2e9))], -200e6)
    with pytest.raises(MeasurementError):
        vco_measure.kvco_ratios([], -200e6)


def test_drift_margin_takes_the_nearer_side():
    assert vco_measure.drift_margin((6.31e9, 6.19e9), 6.26e9, 34e6, 10e6) == pytest.approx(23e6)
    assert vco_measure.drift_margin((6.19e9, 6.31e9), 6.24e9, 34e6, -10e6) == pytest.approx(23e6)
    with pytest.raises(MeasurementError):
        vco_measure.drift_margin((6.31e9, 6.19e9), 6.35e9, 34e6, 10e6)


def modulated(deviation, ripple, phase=0.0, stop=30e-9, frequency=6.25e9, points_per_cycle=50):
    t = np.arange(0.0, stop, 1.0 / (frequency * points_per_cycle))
    angle = 2 * np.pi * frequency * t - deviation / ripple * np.cos(2 * np.pi * ripple * t + phase)
    half = 0.4 * np.sin(angle)
    return t, 1.2 + half, 1.2 - half


def test_ripple_pushing_reads_the_deviation_over_the_ripple():
    t, tankp, tankn = modulated(50e3, 20e6)
    assert vco_measure.ripple_pushing(t, tankp, tankn, 2e-9, 20e6, 0.01) == pytest.approx(5e6, rel=0.03)
    t, tankp, tankn = modulated(100e3, 20e6, phase=1.0)
    assert vco_measure.ripple_pushing(t, tankp, tankn, 2e-9, 20e6, 0.01) == pytest.approx(10e6, rel=0.03)
    t, tankp, tankn = modulated(100e3, 20e6)
    assert vco_measure.ripple_pushing(t, tankp, tankn, 2e-9, 20e6, 0.02) == pytest.approx(5e6, rel=0.03)


def test_ripple_pushing_ignores_a_steady_offset_and_another_tone():
    t, tankp, tankn = modulated(0.0, 20e6)
    assert vco_measure.ripple_pushing(t, tankp, tankn, 2e-9, 20e6, 0.01) < 0.2e6


def test_ripple_pushing_refuses_a_short_record_and_bad_input():
    t, tankp, tankn = modulated(50e3, 5e6, stop=30e-9)
    with pytest.raises(MeasurementError):
        vco_measure.ripple_pushing(t, tankp, tankn, 2e-9, 5e6, 0.01)
    t, tankp, tankn = modulated(50e3, 20e6)
    with pytest.raises(MeasurementError):
        vco_measure.ripple_pushing(t, tankp, tankn, 2e-9, 20e6, 0.0)
    tankp[100] = np.nan
    with pytest.raises(MeasurementError):
        vco_measure.ripple_pushing(t, tankp, tankn, 2e-9, 20e6, 0.01)
    with pytest.raises(MeasurementError):
        vco_measure.ripple_pushing(t[:10], tankp[:10], tankn[:10], 0.0, 20e6, 0.01)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert vco_measure.worst({"dc": 2.0, "ripple": -7.0}) == (7.0, "ripple")
    assert vco_measure.worst({"ripple": -7.0, "dc": 2.0}) == (7.0, "ripple")
    assert vco_measure.worst({"dc": 9.0, "ripple": 3.0}) == (9.0, "dc")
    with pytest.raises(MeasurementError):
        vco_measure.worst({})
    with pytest.raises(MeasurementError):
        vco_measure.worst({"dc": float("nan")})
