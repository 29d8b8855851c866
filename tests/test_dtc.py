import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dtc_measure as dm  # noqa: E402
from measure import MeasurementError  # noqa: E402


def pulse_train(delays_rise, delays_fall, period=10e-9, edge=20e-12, points=2000):
    """Input square wave and an output that follows each edge after the given delay."""
    t = np.linspace(0.0, period * (len(delays_rise) + 1), points * (len(delays_rise) + 1) + 1)
    vin = np.zeros_like(t)
    vout = np.zeros_like(t)
    for index, (up, down) in enumerate(zip(delays_rise, delays_fall)):
        start = (index + 1) * period
        vin += np.clip((t - start) / edge, 0, 1) - np.clip((t - start - period / 2) / edge, 0, 1)
        vout += (np.clip((t - start - up) / edge, 0, 1)
                 - np.clip((t - start - period / 2 - down) / edge, 0, 1))
    return t, vin, vout


def test_code_bits_binary_then_thermometer():
    assert dm.code_bits(0) == [0] * 23
    assert dm.code_bits(1) == [1] + [0] * 22
    assert dm.code_bits(255) == [1] * 8 + [0] * 15
    assert dm.code_bits(256) == [0] * 8 + [1] + [0] * 14
    assert dm.code_bits(3 * 256 + 5) == [1, 0, 1, 0, 0, 0, 0, 0] + [1, 1, 1] + [0] * 12
    assert dm.code_bits(4095) == [1] * 23


@pytest.mark.parametrize("bad", [-1, 4096, 2.5, "7", None, True])
def test_code_bits_rejects_a_bad_code(bad):
    with pytest.raises(MeasurementError):
        dm.code_bits(bad)


def test_carry_pairs_hold_every_carry_and_boundary():
    pairs = dm.carry_pairs(1000, 3500)
    for bit in range(8):
        assert (1024 + 2 ** bit - 1, 1024 + 2 ** bit) in pairs
    for boundary in range(1024, 3500, 256):
        assert (boundary - 1, boundary) in pairs
    assert (767, 768) not in pairs and (3583, 3584) not in pairs
    assert all(upper == lower + 1 for lower, upper in pairs)


def test_edge_delays_of_a_known_train():
    t, vin, vout = pulse_train([1.0e-9, 2.5e-9], [0.7e-9, 3.1e-9])
    rise = dm.edge_delays(t, vin, vout, 0.5, "rise", 5e-9)
    fall = dm.edge_delays(t, vin, vout, 0.5, "fall", 5e-9)
    assert rise == pytest.approx([1.0e-9, 2.5e-9], abs=1e-13)
    assert fall == pytest.approx([0.7e-9, 3.1e-9], abs=1e-13)


def test_edge_delays_fail_on_a_missing_output_edge():
    t, vin, vout = pulse_train([1.0e-9, 2.5e-9], [0.7e-9, 3.1e-9])
    vout[t > 15e-9] = 0.0
    with pytest.raises(MeasurementError):
        dm.edge_delays(t, vin, vout, 0.5, "fall", 5e-9)


def test_edge_delays_fail_on_a_runt_in_the_window():
    t, vin, vout = pulse_train([1.0e-9], [0.7e-9])
    runt = (t > 10.2e-9) & (t < 10.3e-9)
    vout[runt] = 1.0
    with pytest.raises(MeasurementError):
        dm.edge_delays(t, vin, vout, 0.5, "rise", 5e-9)


def test_edge_delays_fail_on_no_input():
    t = np.linspace(0, 1e-8, 100)
    with pytest.raises(MeasurementError):
        dm.edge_delays(t, np.zeros_like(t), np.zeros_like(t), 0.5, "rise", 5e-9)


def test_step_and_dnl_of_a_known_table():
    step = 0.8e-12
    table = {code: 0.5e-9 + code * step for code in range(1000, 1100)}
    table[1064] += 0.3 * step
    pairs = [(1063, 1064), (1064, 1065), (1031, 1032)]
    assert dm.mean_step(table, 1000, 1099) == pytest.approx(step, rel=1e-3)
    assert dm.dnl(table, pairs, step) == pytest.approx(0.3, abs=1e-9)
    assert dm.largest_step(table, pairs) == pytest.approx(1.3 * step, rel=1e-9)


def test_dnl_takes_the_worst_in_either_order_and_sign():
    step = 1e-12
    table = {0: 0.0, 1: 1.2e-12, 2: 1.6e-12, 3: 2.6e-12}
    forward = [(0, 1), (1, 2), (2, 3)]
    assert dm.dnl(table, forward, step) == pytest.approx(0.6)
    assert dm.dnl(table, forward[::-1], step) == pytest.approx(0.6)
    assert dm.largest_step(table, forward) == pytest.approx(1.2e-12)
    assert dm.largest_step(table, forward[::-1]) == pytest.approx(1.2e-12)


def test_a_missing_code_or_bad_pair_fails():
    table = {0: 0.0, 1: 1e-12}
    with pytest.raises(MeasurementError):
        dm.dnl(table, [(1, 2)], 1e-12)
    with pytest.raises(MeasurementError):
        dm.dnl(table, [(0, 2)], 1e-12)
    with pytest.raises(MeasurementError):
        dm.dnl(table, [], 1e-12)
    with pytest.raises(MeasurementError):
        dm.dnl(table, [(0, 1)], 0.0)
    with pytest.raises(MeasurementError):
        dm.mean_step(table, 0, 5)
    with pytest.raises(MeasurementError):
        dm.mean_step(table, 1, 0)


def test_by_code_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        dm.by_code([1, 2], [1e-9])
    with pytest.raises(MeasurementError):
        dm.by_code([1], [float("nan")])
    assert dm.by_code([3, 3], [1e-9, 2e-9]) == {3: 2e-9}


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 2e-9, 2001)
    v = np.where(t < 0.5e-9, 0.5, 0.5 * np.exp(-(t - 0.5e-9) / 0.1e-9))
    settle = dm.settle_time(t, v, 0.5e-9, 0.025, 1.5e-9)
    assert settle == pytest.approx(0.1e-9 * np.log(20), rel=1e-2)


def test_settle_time_fails_when_never_settled():
    t = np.linspace(0, 2e-9, 201)
    with pytest.raises(MeasurementError):
        dm.settle_time(t, np.ones_like(t), 0.5e-9, 0.1, 1e-9)
    with pytest.raises(MeasurementError):
        dm.settle_time(t, np.ones_like(t), 5e-9, 0.1, 1e-9)
