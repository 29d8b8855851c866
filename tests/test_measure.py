import numpy as np
import pytest

from benches import measure
from benches.measure import MeasurementError


def square(period, duty, cycles, delay=0.0, points=400):
    t = np.linspace(0.0, period * cycles, points * cycles + 1)
    phase = ((t - delay) / period) % 1.0
    return t, np.where(phase < duty, 1.0, 0.0)


def test_rising_and_falling_edges_of_a_known_square():
    t, v = square(1e-9, 0.3, 4, delay=0.1e-9)
    rise = measure.crossings(t, v, 0.5, "rise")
    fall = measure.crossings(t, v, 0.5, "fall")
    assert rise[:3] == pytest.approx([0.1e-9, 1.1e-9, 2.1e-9], abs=3e-12)
    assert fall[:3] == pytest.approx([0.4e-9, 1.4e-9, 2.4e-9], abs=3e-12)


def test_interpolation_on_a_ramp():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.2, 1.0])
    assert measure.crossings(t, v, 0.6, "rise") == pytest.approx([1.5])
    assert measure.crossings(t, v[::-1], 0.6, "fall") == pytest.approx([0.5])


def test_bad_edge_name_fails():
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_garbled_waveforms_fail():
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(MeasurementError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5, "rise")
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5, "rise")


def test_frequency_and_periods():
    edges = np.arange(11) * 1.6e-9
    assert measure.frequency(edges) == pytest.approx(625e6)
    assert measure.periods(edges) == pytest.approx(np.full(10, 1.6e-9))
    with pytest.raises(MeasurementError):
        measure.frequency([1e-9])
    with pytest.raises(MeasurementError):
        measure.frequency([2e-9, 1e-9])


def test_spread_in_both_orders():
    assert measure.spread([1.0, 3.5, 2.0]) == pytest.approx(2.5)
    assert measure.spread([3.5, 1.0, 2.0]) == pytest.approx(2.5)
    with pytest.raises(MeasurementError):
        measure.spread([])


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([2.0, -5.0, 3.0]) == -5.0
    assert measure.worst([-5.0, 2.0, 6.0]) == 6.0
    with pytest.raises(MeasurementError):
        measure.worst([])
    with pytest.raises(MeasurementError):
        measure.worst([1.0, float("inf")])


def test_mean_power_of_a_known_load():
    t = np.linspace(0, 1e-6, 1001)
    v = np.full_like(t, 1.2)
    i = np.where(t < 0.5e-6, 1e-3, 3e-3)
    assert measure.mean_power(t, v, i) == pytest.approx(2.4e-3, rel=1e-2)


def test_load_reads_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) i(v1)\n 0 0 0\n 1e-9 1.2 -1e-3\n")
    data = measure.load(path)
    assert data["v(a)"] == pytest.approx([0.0, 1.2])
    assert data["i(v1)"][1] == pytest.approx(-1e-3)


def test_load_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(MeasurementError):
        measure.load(tmp_path / "absent.txt")
    path = tmp_path / "bad.txt"
    path.write_text(" time v(a)\n 0 x\n")
    with pytest.raises(MeasurementError):
        measure.load(path)
    path.write_text(" time v(a)\n 0 1 2\n")
    with pytest.raises(MeasurementError):
        measure.load(path)
    path.write_text("")
    with pytest.raises(MeasurementError):
        measure.load(path)


def test_report_refuses_non_finite(capsys):
    measure.report("power_mw", 12.5)
    assert capsys.readouterr().out == "power_mw = 12.5\n"
    with pytest.raises(MeasurementError):
        measure.report("power_mw", float("nan"))
