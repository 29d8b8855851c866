import numpy as np
import pytest

import measure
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


def pushed(pushing=0.0, phase=0.0, amplitude=0.01, ripple=20e6, onset=4e-9, stop=40e-9, settling=20e6,
           frequency=6.25e9, points_per_cycle=50):
    """Tank and supply of a run whose frequency settles from settling above frequency, with a
    supply sine of amplitude from onset that moves the frequency by pushing at phase degrees."""
    t = np.arange(0.0, stop, 1.0 / (frequency * points_per_cycle))
    after = np.clip(t - onset, 0.0, None)
    angle = 2 * np.pi * ripple * after
    supply = 1.2 + amplitude * np.sin(angle) * (t > onset)
    instant = (frequency + settling * np.exp(-t / 15e-9)
               + pushing * amplitude * np.sin(angle + np.radians(phase)) * (t > onset))
    cycles = np.concatenate([[0.0], np.cumsum(0.5 * (instant[1:] + instant[:-1]) * np.diff(t))])
    half = 0.4 * np.sin(2 * np.pi * cycles)
    return t, 1.2 + half, 1.2 - half, supply


def test_ripple_pushing_reads_magnitude_and_phase_against_a_quiet_run():
    quiet = pushed(amplitude=0.0)
    value = vco_measure.ripple_pushing(pushed(5e6), quiet, 4e-9, 20e6)
    assert abs(value) == pytest.approx(5e6, rel=0.03)
    assert np.degrees(np.angle(value)) == pytest.approx(0.0, abs=3.0)
    value = vco_measure.ripple_pushing(pushed(10e6, phase=60.0), quiet, 4e-9, 20e6)
    assert abs(value) == pytest.approx(10e6, rel=0.03)
    assert np.degrees(np.angle(value)) == pytest.approx(60.0, abs=3.0)


def test_ripple_pushing_reads_a_quarter_period_of_slow_ripple():
    quiet = pushed(amplitude=0.0, ripple=1e6, stop=260e-9, points_per_cycle=25)
    rippled = pushed(-5e6, phase=30.0, ripple=1e6, stop=260e-9, points_per_cycle=25)
    value = vco_measure.ripple_pushing(rippled, quiet, 4e-9, 1e6, span=0.25)
    assert abs(value) == pytest.approx(5e6, rel=0.03)
    assert np.degrees(np.angle(value)) == pytest.approx(-150.0, abs=3.0)
    with pytest.raises(MeasurementError):
        vco_measure.ripple_pushing(rippled, quiet, 4e-9, 1e6, span=0.5)


def test_ripple_pushing_keeps_the_sign_and_scales_with_the_ripple():
    quiet = pushed(amplitude=0.0)
    falling = vco_measure.ripple_pushing(pushed(-5e6), quiet, 4e-9, 20e6)
    assert abs(falling) == pytest.approx(5e6, rel=0.03)
    assert abs(np.degrees(np.angle(falling))) == pytest.approx(180.0, abs=3.0)
    # twice the ripple for the same deviation is half the pushing
    doubled = vco_measure.ripple_pushing(pushed(2.5e6, amplitude=0.02), pushed(amplitude=0.0), 4e-9, 20e6)
    assert abs(doubled) == pytest.approx(2.5e6, rel=0.03)


def test_ripple_pushing_removes_the_settling_that_a_lone_run_reads():
    rippled = pushed(5e6)
    value = vco_measure.ripple_pushing(rippled, pushed(amplitude=0.0), 4e-9, 20e6)
    assert abs(value) == pytest.approx(5e6, rel=0.03)
    # the rippled run alone, fitted for the same tone, mistakes the settling for pushing
    t, tankp, tankn, _ = rippled
    rises = measure.crossings(t, tankp - tankn, 0.0, "rise")
    rises = rises[rises > 4e-9]
    middle = 0.5 * (rises[1:] + rises[:-1])
    phase = 2 * np.pi * 20e6 * (middle - 4e-9)
    basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])
    (_, cosine, sine), *_ = np.linalg.lstsq(basis, 1.0 / np.diff(rises), rcond=None)
    assert np.hypot(cosine, sine) / 0.01 > 1.3 * 5e6


def test_ripple_pushing_refuses_garbled_input():
    quiet = pushed(amplitude=0.0)
    short = pushed(5e6, stop=10e-9)
    with pytest.raises(MeasurementError):
        vco_measure.ripple_pushing(short, pushed(amplitude=0.0, stop=10e-9), 4e-9, 20e6)
    with pytest.raises(MeasurementError):
        vco_measure.ripple_pushing(pushed(5e6), quiet, 4e-9, 0.0)
    # a quiet run of another start does not share the cycles before the onset
    with pytest.raises(MeasurementError):
        vco_measure.ripple_pushing(pushed(5e6), pushed(amplitude=0.0, settling=40e6), 4e-9, 20e6)
    with pytest.raises(MeasurementError):
        vco_measure.ripple_pushing(quiet, quiet, 4e-9, 20e6)
    t, tankp, tankn, supply = pushed(5e6)
    tankp = tankp.copy()
    tankp[500] = np.nan
    with pytest.raises(MeasurementError):
        vco_measure.ripple_pushing((t, tankp, tankn, supply), quiet, 4e-9, 20e6)
    with pytest.raises(MeasurementError):
        vco_measure.ripple_pushing((t[:-1], tankp[:-1], tankn, supply), quiet, 4e-9, 20e6)


def test_pushing_figures_give_magnitude_and_phase():
    figures = vco_measure.pushing_figures({1e6: -3e6, 5e6: 4e6j})
    assert figures[1e6] == pytest.approx((3e6, 180.0))
    assert figures[5e6] == pytest.approx((4e6, 90.0))
    with pytest.raises(MeasurementError):
        vco_measure.pushing_figures({1e6: complex(float("nan"), 0.0)})


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert vco_measure.worst({"dc": 2.0, "ripple": -7.0}) == (7.0, "ripple")
    assert vco_measure.worst({"ripple": -7.0, "dc": 2.0}) == (7.0, "ripple")
    assert vco_measure.worst({"dc": 9.0, "ripple": 3.0}) == (9.0, "dc")
    with pytest.raises(MeasurementError):
        vco_measure.worst({})
    with pytest.raises(MeasurementError):
        vco_measure.worst({"dc": float("nan")})
