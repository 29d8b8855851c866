import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import regulator_measure as rm  # noqa: E402
from measure import MeasurementError  # noqa: E402


def ripple_record(amplitude, frequency=5e6, cycles=6, offset=1.0, drift=0.0):
    # uneven steps, as a transient writes them
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, 400 * cycles)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t *= cycles / frequency / t[-1]
    v = offset + drift * t + amplitude * np.sin(2 * math.pi * frequency * t + 0.3)
    return t, v


def test_sine_amplitude_known_answer():
    t, v = ripple_record(0.01)
    assert rm.sine_amplitude(t, v, 5e6, 1e-7, 1.2e-6) == pytest.approx(0.01, rel=1e-3)


def test_sine_amplitude_ignores_offset_and_drift():
    t, v = ripple_record(0.5e-3, offset=1.04, drift=2e3)
    assert rm.sine_amplitude(t, v, 5e6, 2e-7, 1.2e-6) == pytest.approx(0.5e-3, rel=0.02)


def test_sine_amplitude_reads_only_its_frequency():
    t, v = ripple_record(0.01)
    v = v + 0.02 * np.sin(2 * math.pi * 10e6 * t) + 0.005 * np.cos(2 * math.pi * 15e6 * t)
    assert rm.sine_amplitude(t, v, 5e6, 0.0, 1.2e-6) == pytest.approx(0.01, rel=1e-3)


def test_sine_amplitude_rejects_short_or_garbled_records():
    t, v = ripple_record(0.01)
    with pytest.raises(MeasurementError):
        rm.sine_amplitude(t, v, 5e6, 1.0e-6, 1.1e-6)
    with pytest.raises(MeasurementError):
        rm.sine_amplitude(t, v, 5e6, 0.0, 2e-6)
    garbled = v.copy()
    garbled[50] = np.nan
    with pytest.raises(MeasurementError):
        rm.sine_amplitude(t, garbled, 5e6, 0.0, 1.2e-6)
    with pytest.raises(MeasurementError):
        rm.sine_amplitude(t[:-1], v, 5e6, 0.0, 1.2e-6)


def test_rejection_sign_and_scale():
    assert rm.rejection_db(0.01, 0.0005) == pytest.approx(26.02, abs=0.01)
    assert rm.rejection_db(0.0005, 0.01) == pytest.approx(-26.02, abs=0.01)
    with pytest.raises(MeasurementError):
        rm.rejection_db(0.01, 0.0)
    with pytest.raises(MeasurementError):
        rm.rejection_db(float("nan"), 0.001)


def test_smallest_picks_the_worst_rejection_in_either_order():
    assert rm.smallest([31.0, 27.5, 40.0]) == 27.5
    assert rm.smallest([40.0, 27.5, 31.0]) == 27.5
    with pytest.raises(MeasurementError):
        rm.smallest([])
    with pytest.raises(MeasurementError):
        rm.smallest([30.0, float("nan")])


def square(duty, period=6.4e-9, cycles=6, edge=150e-12, points=20000):
    t = np.linspace(0, cycles * period, points)
    phase = np.mod(t, period)
    v = np.clip(np.minimum(phase / edge, (duty * period + edge / 2 - phase) / edge + 0.5), 0, 1)
    return t, v


def test_duty_known_answer():
    for value in (0.45, 0.55):
        t, v = square(value)
        assert rm.duty(t, v, 0.5) == pytest.approx(value, abs=1e-3)


def test_duty_needs_whole_cycles():
    t, v = square(0.45, cycles=1)
    with pytest.raises(MeasurementError):
        rm.duty(t[: len(t) // 2], v[: len(v) // 2], 0.5)


def test_delays_pair_each_input_with_the_next_output():
    inputs = np.array([1.0, 2.0, 3.0])
    outputs = np.array([0.95, 1.1, 2.2, 3.05])
    assert rm.delays(inputs, outputs, 0.5) == pytest.approx([0.1, 0.2, 0.05])
    with pytest.raises(MeasurementError):
        rm.delays(inputs, np.array([]), 0.5)
    with pytest.raises(MeasurementError):
        rm.delays(inputs, outputs + 10.0, 0.5)


LOG = """
@n.xreg.xm11.nsg13_lv_pmos[vdss] = -1.776e-01
@n.xreg.xm11.nsg13_lv_pmos[vds] = -1.385e-01
"""


def test_device_value_reads_the_named_output():
    assert rm.device_value(LOG, "xreg.xm11", "vdss") == pytest.approx(-0.1776)
    assert rm.device_value(LOG, "xreg.xm11", "vds") == pytest.approx(-0.1385)


def test_device_value_rejects_missing_or_garbled_lines():
    with pytest.raises(MeasurementError):
        rm.device_value(LOG, "xreg.xm10", "vdss")
    with pytest.raises(MeasurementError):
        rm.device_value("@n.xreg.xm11.nsg13_lv_pmos[vdss] = nan\n", "xreg.xm11", "vdss")
    with pytest.raises(MeasurementError):
        rm.device_value(LOG + LOG, "xreg.xm11", "vdss")


def test_log_interpolate_known_answer():
    frequencies = np.array([1e5, 1e6, 1e7])
    density = 1e-8 * np.sqrt(1e6 / frequencies)
    assert rm.log_interpolate(frequencies, density, 1e6) == pytest.approx(1e-8)
    assert rm.log_interpolate(frequencies, density, 4e6) == pytest.approx(0.5e-8, rel=1e-6)
    with pytest.raises(MeasurementError):
        rm.log_interpolate(frequencies, density, 2e7)
    with pytest.raises(MeasurementError):
        rm.log_interpolate(frequencies, -density, 1e6)


def step_record(ring, droop=0.03, shift=-0.02):
    t = np.linspace(0, 5e-6, 200001)
    after = t - 2e-6
    response = np.where(after > 0, shift - (droop + shift) * np.exp(-np.clip(after, 0, None) / 2e-9)
                        * np.cos(2 * math.pi * after / 6e-9 * ring), 0.0)
    return t, 1.0 + response


def test_step_response_reads_droop_ringing_and_shift():
    droop, ringing, shift = rm.step_response(*step_record(0.0), 2e-6, 5e-6, -1, 200e-9)
    assert droop == pytest.approx(0.03, rel=0.01)
    assert ringing == pytest.approx(0.0, abs=1e-6)
    assert shift == pytest.approx(-0.02, rel=1e-3)
    droop, ringing, shift = rm.step_response(*step_record(1.0), 2e-6, 5e-6, -1, 200e-9)
    assert droop == pytest.approx(0.03, rel=0.05)
    assert 0.001 < ringing < 0.03


def test_step_response_sign_matters():
    t, v = step_record(0.0)
    droop, _, _ = rm.step_response(t, 2.0 - v, 2e-6, 5e-6, 1, 200e-9)
    assert droop == pytest.approx(0.03, rel=0.01)
    droop, _, _ = rm.step_response(t, 2.0 - v, 2e-6, 5e-6, -1, 200e-9)
    assert droop < 0.001
    with pytest.raises(MeasurementError):
        rm.step_response(t, v, 2e-6, 5e-6, 0, 200e-9)
    with pytest.raises(MeasurementError):
        rm.step_response(t, v, 2e-6, 6e-6, -1, 200e-9)


def test_step_response_fails_while_still_moving_away():
    # a quick droop that turns back, then a slow fall below it that lasts past the window
    t = np.linspace(0, 5e-6, 200001)
    after = np.clip(t - 2e-6, 0, None)
    v = 1.13 - 0.07 * np.exp(-after / 5e-9) * (after > 0) - 0.13 * (1 - np.exp(-after / 1e-6))
    with pytest.raises(MeasurementError):
        rm.step_response(t, v, 2e-6, 5e-6, -1, 200e-9)
    with pytest.raises(MeasurementError):
        rm.step_response(t, 2.0 - v, 2e-6, 5e-6, 1, 200e-9)


def test_settling_time_known_answer():
    t = np.linspace(0, 100e-6, 100001)
    v = 1.0 * (1 - np.exp(-t / 10e-6))
    assert rm.settling_time(t, v, 0.0, 0.01 * v[-1]) == pytest.approx(45.9e-6, rel=0.01)


def test_settling_time_fails_when_still_moving():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        rm.settling_time(t, t / 10e-6, 0.0, 0.01)
    with pytest.raises(MeasurementError):
        rm.settling_time(t, np.sin(2 * math.pi * t / 3e-6), 0.0, 0.01)


def test_largest_picks_the_worst_in_either_order():
    assert rm.largest([3.0, 12.5, 7.0]) == 12.5
    assert rm.largest([7.0, 12.5, 3.0]) == 12.5
    with pytest.raises(MeasurementError):
        rm.largest([])
    with pytest.raises(MeasurementError):
        rm.largest([1.0, float("inf")])


def test_dc_rejection_known_answer_and_either_sign():
    assert rm.dc_rejection_db(0.02, 0.001) == pytest.approx(26.02, abs=0.01)
    assert rm.dc_rejection_db(0.02, -0.001) == pytest.approx(26.02, abs=0.01)
    assert rm.dc_rejection_db(0.02, 0.002) == pytest.approx(20.0, abs=0.01)


def test_dc_rejection_rejects_missing_changes():
    with pytest.raises(MeasurementError):
        rm.dc_rejection_db(0.0, 0.001)
    with pytest.raises(MeasurementError):
        rm.dc_rejection_db(0.02, 0.0)
    with pytest.raises(MeasurementError):
        rm.dc_rejection_db(0.02, float("nan"))


def settling_step(ring, droop=0.02, shift=-0.006):
    # a load step at 2 us: an overdamped fall to the new level, or a droop that rings about it
    t = np.linspace(0, 5e-6, 100001)
    after = np.clip(t - 2e-6, 0, None)
    if ring:
        move = shift - (droop + shift) * np.exp(-after / 20e-9) * np.cos(2 * math.pi * after / 60e-9)
    else:
        move = shift * (1 - np.exp(-after / 30e-9))
    return t, 0.94 + np.where(t > 2e-6, move, 0.0)


def test_step_figures_monotonic_settling():
    t, v = settling_step(False)
    excursion, overshoot = rm.step_figures(t, v, 2e-6, 5e-6, -1)
    assert excursion == pytest.approx(0.006, rel=1e-3)
    assert overshoot == pytest.approx(0.0, abs=1e-9)


def test_step_figures_ringing():
    t, v = settling_step(True)
    excursion, overshoot = rm.step_figures(t, v, 2e-6, 5e-6, -1)
    # the first trough reaches the full droop; the swing back peaks where the damped cosine
    # turns, at 2 pi a / 60 ns = pi - atan(60 ns / (2 pi 20 ns)), 3.5 mV past the final level
    assert excursion == pytest.approx(0.02, rel=0.01)
    turn = (math.pi - math.atan(60e-9 / (2 * math.pi * 20e-9))) * 60e-9 / (2 * math.pi)
    expected = -0.014 * math.exp(-turn / 20e-9) * math.cos(2 * math.pi * turn / 60e-9)
    assert expected == pytest.approx(0.0035, abs=1e-4)
    assert overshoot == pytest.approx(expected, rel=1e-3)


def test_step_figures_sign_and_garbled_input():
    t, v = settling_step(False)
    excursion, _ = rm.step_figures(t, 2 * 0.94 - v, 2e-6, 5e-6, 1)
    assert excursion == pytest.approx(0.006, rel=1e-3)
    with pytest.raises(MeasurementError):
        rm.step_figures(t, v, 2e-6, 5e-6, 1)
    with pytest.raises(MeasurementError):
        rm.step_figures(t, v, 2e-6, 5e-6, 0)
    with pytest.raises(MeasurementError):
        rm.step_figures(t, v, 2e-6, 6e-6, -1)
    garbled = v.copy()
    garbled[70000] = np.nan
    with pytest.raises(MeasurementError):
        rm.step_figures(t, garbled, 2e-6, 5e-6, -1)
