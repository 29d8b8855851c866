import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import div5_measure as dm
from measure import MeasurementError


def square(period, high, cycles, delay=0.0, points=200):
    t = np.linspace(0, period * cycles, int(points * cycles) + 1)
    phase = ((t - delay) % period) / period
    return t, np.where(phase < high, 1.0, 0.0)


def test_divides_accepts_the_right_period():
    edges = 1e-9 + 1.6e-9 * np.arange(12)
    assert dm.divides(edges, 1.6e-9, 0.0, 8)


def test_divides_rejects_twice_the_period_and_a_missing_edge():
    edges = 1e-9 + 1.6e-9 * np.arange(12)
    assert not dm.divides(edges, 0.8e-9, 0.0, 8)
    assert not dm.divides(np.delete(edges, 6), 1.6e-9, 0.0, 8)


def test_divides_rejects_too_few_edges():
    assert not dm.divides(1.6e-9 * np.arange(5), 1.6e-9, 0.0, 8)


def test_divides_rejects_a_bad_request():
    with pytest.raises(MeasurementError):
        dm.divides([0, 1, 2], -1.0, 0.0, 8)


def test_chain_delay_traces_back_through_each_stage():
    clock = np.arange(0, 20e-9, 160e-12)
    div2 = clock[::2] + 30e-12
    fb = div2[5::5] + 90e-12
    assert dm.chain_delay(fb, div2, clock) == pytest.approx(120e-12, abs=1e-15)


def test_chain_delay_early_and_late_edges():
    clock = np.arange(0, 20e-9, 160e-12)
    late = clock + 150e-12
    assert dm.chain_delay(late[10:], clock) == pytest.approx(150e-12, abs=1e-15)
    early = clock + 10e-12
    assert dm.chain_delay(early[10:], clock) == pytest.approx(10e-12, abs=1e-15)


def test_chain_delay_fails_without_an_earlier_edge():
    with pytest.raises(MeasurementError):
        dm.chain_delay([1e-9], [2e-9])
    with pytest.raises(MeasurementError):
        dm.chain_delay([1e-9])


def test_duty_of_forty_and_sixty_percent():
    t, v = square(1.6e-9, 0.4, 10)
    assert dm.duty(dm.rising(t, v, 0.5), dm.falling(t, v, 0.5)) == pytest.approx(40.0, abs=0.2)
    assert dm.duty(dm.rising(t, 1 - v, 0.5), dm.falling(t, 1 - v, 0.5)) == pytest.approx(60.0, abs=0.2)


def test_duty_needs_edges():
    with pytest.raises(MeasurementError):
        dm.duty([1e-9], [1.5e-9])


def test_runt_clean_clock():
    t, v = square(1.28e-9, 0.5, 8, delay=0.1e-9)
    assert dm.runt(t, v, 0.2, 0.5, 0.8, 1.28e-9) == 0


def test_runt_finds_a_narrow_pulse():
    t, v = square(1.28e-9, 0.5, 8, delay=0.1e-9)
    v = np.where((t > 3.0e-9) & (t < 3.2e-9), 1.0, v)
    v = np.where((t > 3.2e-9) & (t < 3.6e-9), 0.0, v)
    v = np.where(t < 2.9e-9, 0.0, v)
    assert dm.runt(t, v, 0.2, 0.5, 0.8, 1.28e-9) == 1


def test_runt_finds_a_partial_swing():
    t, v = square(1.28e-9, 0.5, 8, delay=0.1e-9)
    v = np.where((t > 5.2e-9) & (t < 5.9e-9), 0.6, v)
    assert dm.runt(t, v, 0.2, 0.5, 0.8, 1.28e-9) == 1


def test_runt_rejects_levels_out_of_order():
    t, v = square(1.28e-9, 0.5, 4)
    with pytest.raises(MeasurementError):
        dm.runt(t, v, 0.8, 0.5, 0.2, 1.28e-9)


def test_runt_rejects_a_garbled_waveform():
    t, v = square(1.28e-9, 0.5, 4)
    v[10] = np.nan
    with pytest.raises(MeasurementError):
        dm.runt(t, v, 0.2, 0.5, 0.8, 1.28e-9)


def test_slope_sign_and_size():
    assert dm.slope([-10, 10], [105.0, 95.0]) == pytest.approx(-0.5)
    assert dm.slope([10, -10], [95.0, 105.0]) == pytest.approx(-0.5)
    assert dm.slope([-10, 0, 10], [90.0, 100.0, 110.0]) == pytest.approx(1.0)


def test_slope_needs_distinct_points():
    with pytest.raises(MeasurementError):
        dm.slope([1.0], [2.0])
    with pytest.raises(MeasurementError):
        dm.slope([1.0, 1.0], [2.0, 3.0])
