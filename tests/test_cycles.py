import numpy as np
import pytest

import characterise
import cycles
from measure import MeasurementError

TANK = np.arange(2000) / 6.25e9


def test_count_error_is_zero_for_a_clean_divide_by_ten():
    feedback = TANK[::10] + 1e-12
    reference = feedback - 20e-12
    assert cycles.count_error(reference, feedback, TANK, 10e-9, 150e-9) == 0


def test_count_error_counts_a_swallowed_cycle_and_a_missing_edge():
    feedback = TANK[::10] + 1e-12
    feedback = np.concatenate([feedback[:50], feedback[50:] + 1 / 6.25e9])
    reference = TANK[::10]
    assert cycles.count_error(reference, feedback, TANK, 10e-9, 150e-9) == 1
    shorter = np.delete(TANK[::10] + 1e-12, 40)
    assert cycles.count_error(reference, shorter, TANK, 10e-9, 150e-9) == 11


def test_count_error_fails_without_feedback():
    with pytest.raises(MeasurementError):
        cycles.count_error(TANK[::10], np.array([50e-9]), TANK, 10e-9, 150e-9)


def filter_charge(volts_per_coulomb_error, sign):
    """Filter nodes that gained exactly the pump charge for 20 ps errors on 40 edges."""
    t = np.linspace(0, 100e-9, 1001)
    reference = np.arange(1, 60) * 1.6e-9
    feedback = reference + 20e-12
    total = sum(characterise.FILTER_FARADS.values())
    rise = sign * volts_per_coulomb_error * characterise.CHARGE_PUMP_AMPS * 40 * 20e-12 / total
    ramp = 0.6 + rise * np.clip((t - 2e-9) / 64e-9, 0, 1)
    nodes = {name: ramp for name in characterise.FILTER_FARADS}
    return t, nodes, reference, feedback


def test_correction_ratio_of_a_pump_that_does_what_it_should():
    t, nodes, reference, feedback = filter_charge(1.0, 1)
    ratio, errors = cycles.correction_ratio(t, nodes, reference, feedback, 2e-9, 66e-9, 200e6)
    assert errors.size == 40
    assert ratio == pytest.approx(1.0, rel=0.02)


def test_correction_ratio_catches_the_wrong_sign_and_half_the_charge():
    t, nodes, reference, feedback = filter_charge(1.0, -1)
    ratio, _ = cycles.correction_ratio(t, nodes, reference, feedback, 2e-9, 66e-9, 200e6)
    assert ratio == pytest.approx(-1.0, rel=0.02)
    ratio, _ = cycles.correction_ratio(t, nodes, reference, feedback, 2e-9, 66e-9, -200e6)
    assert ratio == pytest.approx(1.0, rel=0.02)
    t, nodes, reference, feedback = filter_charge(0.5, 1)
    ratio, _ = cycles.correction_ratio(t, nodes, reference, feedback, 2e-9, 66e-9, 200e6)
    assert ratio == pytest.approx(0.5, rel=0.02)


def test_alignment_places_reference_ahead_of_feedback():
    t = np.linspace(0, 40e-9, 40001)
    reference = 1.2 * (((t - 0.3e-9) % 1.6e-9) < 0.8e-9)
    feedback = 1.2 * (((t - 0.9e-9) % 1.6e-9) < 0.8e-9)
    waves = {"time": t, "v(xdut.ref_x4)": reference, "v(fb)": feedback,
             "v(xdut.vdd_clk)": np.full_like(t, 1.2), "v(xdut.tankp)": np.sin(2e10 * t),
             "v(xdut.tankn)": -np.sin(2e10 * t)}
    shift, frequency = cycles.alignment(waves)
    assert shift == pytest.approx(0.6e-9 - cycles.OFFSET, abs=2e-12)
    assert frequency == pytest.approx(625e6, rel=1e-3)
