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
