import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_measure as mm
import model_run
from measure import MeasurementError

CODES = {"a_rise": 219, "b_rise": 2265, "a_fall": 624, "b_fall": 2701, "detector": 1600}
STEP_AT = 2e-6
STEP = 100e-12


def step_run(folder, **values):
    _, edges, _ = model_run.simulate(folder, values, CODES, 16, 0.6, 2.6, 2.6, 0.45,
                                     step_at_us=STEP_AT * 1e6, step_ps=STEP * 1e12)
    return mm.pfd_error_sequence(edges["r"], edges["f"])


def test_model_step_response_settles_and_compares(tmp_path):
    nominal = step_run(tmp_path / "nominal")
    times, response = mm.step_response(*nominal, STEP_AT)

    # a later reference makes fb lead, so the error drops by the step and then recovers; the
    # four unequal ref_x4 periods of these codes add their own pattern of some picoseconds
    assert np.min(response) == pytest.approx(-100e-12, abs=20e-12)
    assert abs(response[-1]) < 20e-12
    assert mm.step_mismatch_pct(nominal, nominal, STEP_AT, STEP) == 0

    stronger = step_run(tmp_path / "stronger", PUMP_CURRENT=400e-6)
    mismatch = mm.step_mismatch_pct(stronger, nominal, STEP_AT, STEP)
    assert 10 < mismatch < 100
    assert mm.step_mismatch_pct(nominal, stronger, STEP_AT, STEP) == pytest.approx(mismatch)


def test_model_run_rejects_a_parameter_that_is_not_finite(tmp_path):
    with pytest.raises(MeasurementError):
        model_run.simulate(tmp_path, {"KVCO": float("nan")}, CODES, 16, 0.6, 0.1, 0.1, 0.45)


# pushing points whose parts in phase and in quadrature differ between every pair
PUSHING = {"PUSHING_DC": 2e6, "PUSHING_1MHZ": 10e6, "PUSHING_5MHZ": 30e6, "PUSHING_20MHZ": -20e6,
           "PUSHING_PHASE_1MHZ": 0.0, "PUSHING_PHASE_5MHZ": 90.0, "PUSHING_PHASE_20MHZ": 0.0}
RIPPLE = 0.01


def open_loop_pushing(folder, frequency, **points):
    """Pushing in Hz/V and its phase in degrees against the ripple on vdd, read on the phase of
    the model's oscillator with the pump off."""
    values = dict(PUSHING, PUMP_CURRENT=0.0, RIPPLE=RIPPLE, RIPPLE_HZ=frequency, **points)
    record_us = 0.2
    stop_us = record_us + 1.25 / frequency * 1e6
    _, _, phase = model_run.simulate(folder, values, CODES, 16, 0.6, stop_us, record_us, 0.45)
    amplitude, lag, _ = mm.line_and_sine(phase["time"], phase["phase"], frequency)
    # the phase in cycles is the frequency's integral, a quarter period behind it
    return amplitude * 2 * np.pi * frequency / RIPPLE, (lag + 90.0 + 180.0) % 360.0 - 180.0


@pytest.mark.parametrize("frequency, pushing", [
    (0.5e6, 6e6),
    (3e6, complex(5e6, 15e6)),
    (5e6, complex(0.0, 30e6)),
    (12.5e6, complex(-10e6, 15e6)),
    (25e6, -20e6),
])
def test_model_pushing_is_interpolated_at_the_ripple_frequency(tmp_path, frequency, pushing):
    magnitude, phase = open_loop_pushing(tmp_path, frequency)
    assert magnitude == pytest.approx(abs(pushing), rel=0.01)
    assert phase == pytest.approx(np.degrees(np.angle(pushing)), abs=1.0)


def test_model_pushing_follows_its_sign_and_size(tmp_path):
    magnitude, phase = open_loop_pushing(tmp_path / "doubled", 0.5e6, PUSHING_DC=4e6, PUSHING_1MHZ=20e6)
    assert magnitude == pytest.approx(12e6, rel=0.01)
    assert phase == pytest.approx(0.0, abs=1.0)
    magnitude, phase = open_loop_pushing(tmp_path / "negated", 0.5e6, PUSHING_DC=-2e6, PUSHING_1MHZ=-10e6)
    assert magnitude == pytest.approx(6e6, rel=0.01)
    assert abs(phase) == pytest.approx(180.0, abs=1.0)


def test_model_run_rejects_a_pushing_that_is_not_finite(tmp_path):
    with pytest.raises(MeasurementError):
        model_run.simulate(tmp_path, dict(PUSHING, PUSHING_5MHZ=float("nan")), CODES, 16, 0.6, 0.1, 0.1, 0.45)


TOP = """* top
.subckt eskquad ref clk_out fb
+ {extra} vdd vss
xpfd fb ref up upb dn dnb vdd vss pfd
.ends
"""


def test_top_wiring_follows_the_ports_of_the_top_level():
    both = model_run.top_wiring(TOP.format(extra="vtune_hold pump_enable"))
    assert both == {"vtune_hold": {"wired": True, "level": 0}, "pump_enable": {"wired": True, "level": 1}}
    neither = model_run.top_wiring(TOP.format(extra="guard_arm"))
    assert neither == {"vtune_hold": {"wired": False, "level": 0}, "pump_enable": {"wired": False, "level": 1}}
    hold_only = model_run.top_wiring(TOP.format(extra="vtune_hold"))
    assert hold_only["vtune_hold"]["wired"] and not hold_only["pump_enable"]["wired"]
    enable_only = model_run.top_wiring(TOP.format(extra="pump_enable"))
    assert enable_only["pump_enable"]["wired"] and not enable_only["vtune_hold"]["wired"]

    # a port named in an instance line is not a port of the top level
    instance = TOP.format(extra="guard_arm").replace("xpfd fb", "xfilter vtune_hold pump_enable")
    assert not model_run.top_wiring(instance)["vtune_hold"]["wired"]


def test_top_wiring_refuses_a_missing_or_garbled_top():
    with pytest.raises(MeasurementError):
        model_run.top_wiring(TOP.format(extra="").replace("eskquad", "other"))
    with pytest.raises(MeasurementError):
        model_run.top_wiring(".subckt eskquad a b c\n.ends\n")


def test_wiring_reaches_the_bench_as_plusargs():
    wiring = model_run.top_wiring(TOP.format(extra="pump_enable"))
    assert model_run.wiring_arguments(wiring) == [
        "+vtune_hold_wired=0", "+vtune_hold_level=0", "+pump_enable_wired=1", "+pump_enable_level=1"]
    with pytest.raises(MeasurementError):
        model_run.wiring_arguments({"vtune_hold": wiring["vtune_hold"]})
