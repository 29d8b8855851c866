import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pfd_cp_measure as pm
from measure import MeasurementError

STEP = 1e-12
PERIOD = 1.6e-9


def pulses(starts, width, stop, edge=20e-12):
    """Trapezoid pulses of a given width at half height, sampled every picosecond."""
    t = np.arange(0, stop, STEP)
    v = np.zeros_like(t)
    for start in starts:
        rise = np.clip((t - (start - edge / 2)) / edge, 0, 1)
        fall = np.clip((t - (start + width - edge / 2)) / edge, 0, 1)
        v += rise - fall
    return t, v


def test_overlap_of_up_and_dn_is_the_shared_high_time():
    starts = np.arange(5) * PERIOD + 1e-9
    t, up = pulses(starts, 250e-12, 10e-9)
    _, dn = pulses(starts + 50e-12, 200e-12, 10e-9)
    widths = pm.overlaps(t, up, dn, 0.5)
    assert widths.size == 5
    assert widths == pytest.approx(np.full(5, 200e-12), abs=0.5e-12)


def test_overlap_is_the_same_whichever_pulse_leads():
    starts = np.arange(3) * PERIOD + 1e-9
    t, early = pulses(starts, 300e-12, 6e-9)
    _, late = pulses(starts + 120e-12, 300e-12, 6e-9)
    assert pm.overlaps(t, early, late, 0.5) == pytest.approx(np.full(3, 180e-12), abs=0.5e-12)
    assert pm.overlaps(t, late, early, 0.5) == pytest.approx(np.full(3, 180e-12), abs=0.5e-12)


def test_overlap_without_any_shared_time_fails():
    starts = np.arange(3) * PERIOD + 1e-9
    t, up = pulses(starts, 200e-12, 6e-9)
    _, dn = pulses(starts + 600e-12, 200e-12, 6e-9)
    with pytest.raises(MeasurementError):
        pm.overlaps(t, up, dn, 0.5)


def test_static_phase_error_keeps_its_sign():
    reference = np.arange(100) * PERIOD
    lagging = reference + 7e-12
    leading = reference - 7e-12
    assert pm.static_phase_error(reference, lagging, 32) == pytest.approx(7e-12, abs=1e-15)
    assert pm.static_phase_error(reference, leading, 32) == pytest.approx(-7e-12, abs=1e-15)


def test_static_phase_error_uses_only_the_last_cycles():
    reference = np.arange(100) * PERIOD
    feedback = reference + np.where(np.arange(100) < 60, 50e-12, 3e-12)
    assert pm.static_phase_error(reference, feedback, 32) == pytest.approx(3e-12, abs=1e-15)


def test_static_phase_error_with_too_few_edges_fails():
    reference = np.arange(10) * PERIOD
    with pytest.raises(MeasurementError):
        pm.static_phase_error(reference, reference + 1e-12, 32)
    with pytest.raises(MeasurementError):
        pm.static_phase_error(reference, np.array([]), 1)


def test_mismatch_is_net_over_the_mean_current():
    assert pm.mismatch(2e-6, -200e-6) == pytest.approx(2e-6 / 201e-6)
    assert pm.mismatch(-2e-6, -200e-6) == pytest.approx(2e-6 / 199e-6)


def test_mismatch_without_current_fails():
    with pytest.raises(MeasurementError):
        pm.mismatch(1e-6, 0.0)
    with pytest.raises(MeasurementError):
        pm.mismatch(float("nan"), -200e-6)


def test_guard_delay_runs_from_the_missing_edge_to_the_last_fall():
    t, dn = pulses([10e-9], 2.6e-9, 20e-9)
    up = np.zeros_like(t)
    assert pm.guard_delay(t, up, dn, 0.5, 10e-9) == pytest.approx(2.6e-9, abs=1e-12)
    assert pm.guard_delay(t, dn, up, 0.5, 10e-9) == pytest.approx(2.6e-9, abs=1e-12)


def test_guard_delay_fails_when_the_pump_stays_on():
    t, dn = pulses([10e-9], 30e-9, 20e-9)
    with pytest.raises(MeasurementError):
        pm.guard_delay(t, np.zeros_like(t), dn, 0.5, 10e-9)


def test_first_pulse_is_the_width_of_the_first_pulse_after_the_start():
    t, v = pulses([3e-9, 3e-9 + PERIOD], 1.5e-9, 8e-9)
    assert pm.first_pulse(t, v, 0.5, 2.2e-9) == pytest.approx(1.5e-9, abs=1e-12)
    t, v = pulses([3e-9, 3e-9 + PERIOD], 0.2e-9, 8e-9)
    assert pm.first_pulse(t, v, 0.5, 2.2e-9) == pytest.approx(0.2e-9, abs=1e-12)


def test_first_pulse_fails_when_high_at_the_start_or_absent():
    t, v = pulses([2e-9], 1.5e-9, 8e-9)
    with pytest.raises(MeasurementError):
        pm.first_pulse(t, v, 0.5, 2.5e-9)
    with pytest.raises(MeasurementError):
        pm.first_pulse(t, np.zeros_like(t), 0.5, 1e-9)
    t, v = pulses([6e-9], 5e-9, 8e-9)
    with pytest.raises(MeasurementError):
        pm.first_pulse(t, v, 0.5, 1e-9)
    with pytest.raises(MeasurementError):
        pm.first_pulse(t, v, 0.5, 9e-9)
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        pm.first_pulse(t, garbled, 0.5, 1e-9)


def test_steering_offset_is_the_worst_distance_at_the_edges():
    t = np.arange(0, 10e-9, STEP)
    vtune = np.full_like(t, 0.6)
    idle = vtune + 1e-3 * np.sin(2 * np.pi * t / 4e-9)
    # 1 mV below at 3 ns, 0.5 mV above at 1/3 ns
    edges = np.array([1e-9 / 3, 3e-9])
    assert pm.steering_offset(t, idle, vtune, edges) == pytest.approx(1e-3, rel=1e-4)
    assert pm.steering_offset(t, idle, vtune, edges[::-1]) == pytest.approx(1e-3, rel=1e-4)
    assert pm.steering_offset(t, vtune, idle, edges) == pytest.approx(1e-3, rel=1e-4)
    assert pm.steering_offset(t, idle, vtune, edges[:1]) == pytest.approx(0.5e-3, rel=1e-3)
    assert pm.steering_offset(t, 2 * idle - vtune, vtune, edges[:1]) == pytest.approx(1e-3, rel=1e-3)


def test_steering_offset_fails_without_edges_or_with_garbled_input():
    t = np.arange(0, 10e-9, STEP)
    vtune = np.full_like(t, 0.6)
    with pytest.raises(MeasurementError):
        pm.steering_offset(t, vtune, vtune, np.array([]))
    with pytest.raises(MeasurementError):
        pm.steering_offset(t, vtune, vtune, np.array([11e-9]))
    garbled = vtune.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        pm.steering_offset(t, garbled, vtune, np.array([2e-9]))


def test_kvco_keeps_its_sign():
    assert pm.kvco(6.26e9, 6.24e9, 0.55, 0.65) == pytest.approx(-200e6)
    assert pm.kvco(6.24e9, 6.26e9, 0.55, 0.65) == pytest.approx(200e6)
    with pytest.raises(MeasurementError):
        pm.kvco(0.0, 6.26e9, 0.55, 0.65)


def test_rise_time_is_the_ramp_between_the_levels():
    t = np.arange(0, 2e-9, STEP)
    v = np.clip((t - 0.5e-9) / 100e-12, 0, 1)
    assert pm.rise_times(t, v, 0.2, 0.8) == pytest.approx([60e-12], abs=0.5e-12)
    with pytest.raises(MeasurementError):
        pm.rise_times(t, 1 - v, 0.2, 0.8)


def test_zero_charge_line_finds_the_offset_and_gain():
    offsets = np.arange(-45, 50, 10) * 1e-12
    charges = 370e-6 * (7e-12 - offsets)
    gain, zero = pm.zero_charge_line(offsets, charges)
    assert gain == pytest.approx(370e-6, rel=1e-6)
    assert zero == pytest.approx(7e-12, abs=1e-15)


def test_zero_charge_line_keeps_the_sign_of_the_offset():
    offsets = np.arange(-45, 50, 10) * 1e-12
    _, late = pm.zero_charge_line(offsets, 200e-6 * (12e-12 - offsets))
    _, early = pm.zero_charge_line(offsets, 200e-6 * (-12e-12 - offsets))
    assert late == pytest.approx(12e-12, abs=1e-15)
    assert early == pytest.approx(-12e-12, abs=1e-15)


def test_zero_charge_line_fits_through_scatter_in_either_order():
    offsets = np.repeat(np.arange(-45, 50, 10), 2) * 1e-12
    scatter = np.tile([0.2e-15, -0.2e-15], offsets.size // 2)
    charges = 300e-6 * (3e-12 - offsets) + scatter
    _, forward = pm.zero_charge_line(offsets, charges)
    _, backward = pm.zero_charge_line(offsets[::-1], charges[::-1])
    assert forward == pytest.approx(3e-12, abs=0.05e-12)
    assert backward == pytest.approx(forward, abs=1e-18)


def test_zero_charge_line_fails_on_a_wrong_sign_a_zero_outside_or_garbled_input():
    offsets = np.arange(-45, 50, 10) * 1e-12
    with pytest.raises(MeasurementError):
        pm.zero_charge_line(offsets, 300e-6 * (offsets - 3e-12))
    with pytest.raises(MeasurementError):
        pm.zero_charge_line(offsets, 300e-6 * (80e-12 - offsets))
    with pytest.raises(MeasurementError):
        pm.zero_charge_line(offsets[:2], offsets[:2])
    with pytest.raises(MeasurementError):
        pm.zero_charge_line(offsets, np.full(offsets.size - 1, 1e-15))
    with pytest.raises(MeasurementError):
        pm.zero_charge_line(np.full(5, 1e-12), np.arange(5) * 1e-15)
    with pytest.raises(MeasurementError):
        pm.zero_charge_line(offsets, np.where(offsets > 0, np.nan, 1e-15))
