import numpy as np
import pytest

import lock
from measure import MeasurementError


def test_reference_edges_follow_duty_and_step():
    rises, falls = lock.reference_edges(0.45, 30e-9, first=1e-9, step_at=10e-9, step=100e-12)
    assert rises[:2] == pytest.approx([1e-9, 7.4e-9])
    assert rises[2] == pytest.approx(13.9e-9)
    assert (falls - rises) == pytest.approx(np.full(rises.size, 0.45 * 6.4e-9))


def test_pwl_holds_levels_between_edges():
    text = lock.pwl([1e-9], [2e-9], 1.2, 0.1e-9, 3e-9)
    values = [float(word) for word in text.split()]
    assert values[::2] == pytest.approx([0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 3e-9])
    assert values[1::2] == pytest.approx([0, 0, 1.2, 1.2, 0, 0])


def test_pwl_refuses_overlapping_edges():
    with pytest.raises(MeasurementError):
        lock.pwl([1e-9], [1.05e-9], 1.2, 0.1e-9, 3e-9)


def test_pfd_errors_keep_sign():
    reference = np.arange(100) * 1.6e-9
    late = lock.pfd_errors(reference, reference + 20e-12, 64)
    early = lock.pfd_errors(reference, reference - 30e-12, 64)
    assert late == pytest.approx(np.full(64, 20e-12))
    assert early == pytest.approx(np.full(64, -30e-12))


def test_pfd_errors_take_the_last_window_only():
    reference = np.arange(100) * 1.6e-9
    feedback = reference.copy()
    feedback[:36] += 300e-12
    assert np.max(np.abs(lock.pfd_errors(reference, feedback, 64))) == pytest.approx(0, abs=1e-15)
    feedback[-1] += 25e-12
    assert lock.pfd_errors(reference, feedback, 64)[-1] == pytest.approx(25e-12)


def test_pfd_errors_fail_on_a_missing_feedback_edge():
    reference = np.arange(100) * 1.6e-9
    feedback = np.delete(reference, 80)
    with pytest.raises(MeasurementError):
        lock.pfd_errors(reference, feedback, 64)
    with pytest.raises(MeasurementError):
        lock.pfd_errors(reference[:10], reference, 64)


def test_frequency_error_of_a_known_phase_ramp():
    t = np.linspace(0, 1e-6, 1001)
    phase = 625e6 * (1 + 50e-6) * t
    assert lock.frequency_error_ppm(t, phase, 0.2e-6, 0.9e-6) == pytest.approx(50, rel=1e-6)
    assert lock.frequency_error_ppm(t, 625e6 * (1 - 80e-6) * t, 0.2e-6, 0.9e-6) == pytest.approx(-80)
    with pytest.raises(MeasurementError):
        lock.frequency_error_ppm(t, phase, 0.5e-6, 1.5e-6)


def test_frequency_error_from_divided_edges():
    edges = np.arange(200) / (625e6 * (1 + 20e-6))
    assert lock.frequency_error_ppm_from_edges(edges, 0, 1e-6) == pytest.approx(20, abs=0.01)


def test_pwl_ends_at_stop_after_its_last_edge():
    values = [float(word) for word in lock.pwl([1e-9], [2.95e-9], 1.2, 0.1e-9, 3e-9).split()]
    times = values[::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] == pytest.approx(3e-9)


def test_reference_delay_moves_reference_onto_feedback():
    reference = 3e-9 + np.arange(8) * 1.6e-9
    feedback = reference + 0.5e-9
    assert lock.reference_delay(reference, feedback, 0.0) == pytest.approx(0.5e-9)
    assert lock.reference_delay(reference, feedback, 20e-12) == pytest.approx(0.48e-9)
    early = reference - 0.5e-9
    assert lock.reference_delay(reference, early, 0.0) == pytest.approx(1.1e-9)


def test_reference_delay_averages_across_a_period_boundary():
    reference = 3e-9 + np.arange(8) * 1.6e-9
    feedback = reference + np.where(np.arange(8) % 2, 1e-12, -1e-12)
    delay = lock.reference_delay(reference, feedback, 0.0)
    assert min(delay, 1.6e-9 - delay) == pytest.approx(0, abs=1e-15)


def test_reference_delay_fails_on_other_periods_and_short_records():
    reference = 3e-9 + np.arange(8) * 1.6e-9
    with pytest.raises(MeasurementError):
        lock.reference_delay(reference, 3e-9 + np.arange(8) * 1.9e-9, 0.0)
    with pytest.raises(MeasurementError):
        lock.reference_delay(reference[:1], reference, 0.0)


def test_first_offset_keeps_sign():
    reference = np.arange(10) * 1.6e-9
    assert lock.first_offset(reference, reference + 15e-12, 2e-9) == pytest.approx(15e-12)
    assert lock.first_offset(reference, reference - 40e-12, 2e-9) == pytest.approx(-40e-12)
    with pytest.raises(MeasurementError):
        lock.first_offset(reference, reference, 20e-9)


def trapezoid(rise, fall, period=1.6e-9, cycles=6, high=1.0):
    """A clock whose edges run linearly between 0 and high in rise and fall seconds."""
    times, values = [0.0], [0.0]
    for cycle in range(cycles):
        start = 0.2e-9 + cycle * period
        times += [start, start + rise, start + period / 2, start + period / 2 + fall]
        values += [0.0, high, high, 0.0]
    return np.array(times), np.array(values)


def test_transition_time_of_known_edges():
    t, v = trapezoid(50e-12, 100e-12)
    assert lock.transition_time(t, v, 0.2, 0.8, "rise") == pytest.approx(30e-12)
    assert lock.transition_time(t, v, 0.2, 0.8, "fall") == pytest.approx(60e-12)
    t, v = trapezoid(100e-12, 50e-12)
    assert lock.transition_time(t, v, 0.2, 0.8, "rise") == pytest.approx(60e-12)
    assert lock.transition_time(t, v, 0.2, 0.8, "fall") == pytest.approx(30e-12)


def test_transition_time_fails_on_a_runt_and_on_no_edges():
    t, v = trapezoid(50e-12, 50e-12)
    v[6:8] = 0.7
    with pytest.raises(MeasurementError):
        lock.transition_time(t, v, 0.2, 0.8, "rise")
    with pytest.raises(MeasurementError):
        lock.transition_time(t, np.zeros_like(v), 0.2, 0.8, "rise")
    with pytest.raises(MeasurementError):
        lock.transition_time(t, v, 0.8, 0.2, "rise")


def test_folded_shift_keeps_sign_across_whole_cycles():
    first = np.arange(8) * 1.6e-9
    assert lock.folded_shift(first, first + 12e-12, 320e-12) == pytest.approx(12e-12)
    assert lock.folded_shift(first, first + 320e-12 - 12e-12, 320e-12) == pytest.approx(-12e-12)
    with pytest.raises(MeasurementError):
        lock.folded_shift(first, first + np.arange(8) * 20e-12, 320e-12)
    with pytest.raises(MeasurementError):
        lock.folded_shift(first[:1], first, 320e-12)


def test_source_ohms_of_a_known_shift():
    assert lock.source_ohms(np.log(2) * 1e3 * 20e-15, 20e-15) == pytest.approx(1e3)
    assert lock.source_ohms(np.log(2) * 2e3 * 20e-15, 20e-15) == pytest.approx(2e3)
    with pytest.raises(MeasurementError):
        lock.source_ohms(-5e-12, 20e-15)
    with pytest.raises(MeasurementError):
        lock.source_ohms(5e-12, 0.0)


def test_steepness_interpolates_in_either_order():
    steepnesses = [2.0, 4.0, 8.0]
    times = [80e-12, 40e-12, 20e-12]
    assert lock.steepness(40e-12, steepnesses, times) == pytest.approx(4.0)
    assert lock.steepness(20e-12 * 2 ** 0.5, steepnesses, times) == pytest.approx(8.0 / 2 ** 0.5)
    assert lock.steepness(40e-12, steepnesses[::-1], times[::-1]) == pytest.approx(4.0)


def test_steepness_fails_outside_the_trials_and_on_garbled_trials():
    with pytest.raises(MeasurementError):
        lock.steepness(10e-12, [2.0, 4.0, 8.0], [80e-12, 40e-12, 20e-12])
    with pytest.raises(MeasurementError):
        lock.steepness(40e-12, [2.0, 4.0, 8.0], [80e-12, 40e-12, 50e-12])
    with pytest.raises(MeasurementError):
        lock.steepness(40e-12, [2.0, 4.0], [80e-12, 40e-12, 20e-12])


def idle_record(offsets, window=64):
    """vtune at 0.6 V and an idle node that sits offsets[k] away 100 ps before edge k, and far
    away elsewhere in each cycle."""
    reference = 10e-9 + np.arange(window) * 1.6e-9
    t = np.sort(np.concatenate([reference - 100e-12, reference - 300e-12, reference + 300e-12]))
    sampled = np.interp(t, reference - 100e-12, offsets)
    idle = 0.6 + np.where(np.isin(t, reference - 100e-12), sampled, 0.2)
    return t, idle, np.full(t.size, 0.6), reference


def test_idle_offset_of_a_known_record_in_both_orders():
    offsets = np.full(64, 1e-3)
    offsets[10] = -4e-3
    offsets[40] = 2e-3
    t, idle, vtune, reference = idle_record(offsets)
    assert lock.idle_offset(t, idle, vtune, reference, 64) == pytest.approx(-4e-3)
    t, idle, vtune, reference = idle_record(offsets[::-1])
    assert lock.idle_offset(t, idle, vtune, reference, 64) == pytest.approx(-4e-3)
    t, idle, vtune, reference = idle_record(-2 * offsets)
    assert lock.idle_offset(t, idle, vtune, reference, 64) == pytest.approx(8e-3)


def test_idle_offset_fails_on_short_or_garbled_records():
    t, idle, vtune, reference = idle_record(np.full(64, 1e-3))
    with pytest.raises(MeasurementError):
        lock.idle_offset(t, idle, vtune, reference[:10], 64)
    with pytest.raises(MeasurementError):
        lock.idle_offset(t, idle[:-1], vtune, reference, 64)
    with pytest.raises(MeasurementError):
        lock.idle_offset(t, idle, vtune, reference + 1e-6, 64)
    idle[5] = np.nan
    with pytest.raises(MeasurementError):
        lock.idle_offset(t, idle, vtune, reference, 64)


def pulse_record(charge, cycles=12, width=100e-12):
    """A current that delivers charge in one pulse after each reference edge."""
    reference = 2e-9 + np.arange(cycles) * 1.6e-9
    t = np.sort(np.concatenate([[0.0, 30e-9], reference - 1e-12, reference, reference + width,
                                reference + width + 1e-12]))
    inside = np.zeros(t.size, dtype=bool)
    for edge in reference:
        inside |= (t >= edge) & (t <= edge + width)
    return t, np.where(inside, charge / width, 0.0), reference


def test_charge_per_cycle_of_known_pulses_keeps_sign_and_scale():
    t, current, reference = pulse_record(3e-15)
    assert lock.charge_per_cycle(t, current, reference, 4e-9, 6) == pytest.approx(3e-15, rel=0.02)
    t, current, reference = pulse_record(-6e-15)
    assert lock.charge_per_cycle(t, current, reference, 4e-9, 6) == pytest.approx(-6e-15, rel=0.02)


def test_charge_per_cycle_fails_on_short_or_garbled_records():
    t, current, reference = pulse_record(3e-15)
    with pytest.raises(MeasurementError):
        lock.charge_per_cycle(t, current, reference, 4e-9, 20)
    with pytest.raises(MeasurementError):
        lock.charge_per_cycle(t[:-1], current, reference, 4e-9, 6)
    current[3] = np.inf
    with pytest.raises(MeasurementError):
        lock.charge_per_cycle(t, current, reference, 4e-9, 6)


def test_zero_charge_of_a_known_line_in_either_order():
    def charge(error):
        return -200e-6 * (error + 15e-12)

    errors = [0.0, -20e-12]
    gain, offset = lock.zero_charge(errors, [charge(e) for e in errors])
    assert gain == pytest.approx(200e-6)
    assert offset == pytest.approx(-15e-12)
    gain, offset = lock.zero_charge(errors[::-1], [charge(e) for e in errors[::-1]])
    assert (gain, offset) == pytest.approx((200e-6, -15e-12))
    errors = [0.0, -20e-12, -56e-12, -50e-12]
    gain, offset = lock.zero_charge(errors, [charge(e) if e > -30e-12 else -400e-6 * (e + 55e-12)
                                             for e in errors])
    assert (gain, offset) == pytest.approx((400e-6, -55e-12))


def test_zero_charge_fails_on_a_wrong_sign_or_garbled_runs():
    with pytest.raises(MeasurementError):
        lock.zero_charge([0.0, -20e-12], [1e-15, -1e-15])
    with pytest.raises(MeasurementError):
        lock.zero_charge([0.0, 0.0], [1e-15, 2e-15])
    with pytest.raises(MeasurementError):
        lock.zero_charge([0.0], [1e-15])
    with pytest.raises(MeasurementError):
        lock.zero_charge([0.0, np.nan], [1e-15, 2e-15])
