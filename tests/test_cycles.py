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
             "v(xdut.vdd_clk)": np.full_like(t, 1.2), "v(xdut.tankp)": np.sin(2 * np.pi * 6.2e9 * t),
             "v(xdut.tankn)": -np.sin(2 * np.pi * 6.2e9 * t)}
    shift, reference_edge, feedback_edge, frequency = cycles.alignment(waves)
    assert shift == pytest.approx(0.6e-9 - cycles.OFFSET, abs=2e-12)
    assert reference_edge == pytest.approx(11.5e-9, abs=2e-12)
    assert feedback_edge == pytest.approx(10.5e-9, abs=2e-12)
    assert frequency == pytest.approx(620e6, rel=1e-4)


def test_alignment_when_feedback_leads():
    t = np.linspace(0, 40e-9, 40001)
    reference = 1.2 * (((t - 0.9e-9) % 1.6e-9) < 0.8e-9)
    feedback = 1.2 * (((t - 0.3e-9) % 1.6e-9) < 0.8e-9)
    waves = {"time": t, "v(xdut.ref_x4)": reference, "v(fb)": feedback,
             "v(xdut.vdd_clk)": np.full_like(t, 1.2), "v(xdut.tankp)": np.sin(2e10 * t),
             "v(xdut.tankn)": -np.sin(2e10 * t)}
    shift, reference_edge, feedback_edge, _ = cycles.alignment(waves)
    assert shift == pytest.approx(1.0e-9 - cycles.OFFSET, abs=2e-12)
    assert reference_edge == pytest.approx(10.5e-9, abs=2e-12)
    assert feedback_edge == pytest.approx(11.5e-9, abs=2e-12)
    stopped = {**waves, "v(xdut.tankp)": np.where(t < 30e-9, waves["v(xdut.tankp)"], 0.6),
               "v(xdut.tankn)": np.where(t < 30e-9, waves["v(xdut.tankn)"], 0.6)}
    with pytest.raises(MeasurementError):
        cycles.alignment(stopped)
    waves["v(fb)"] = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        cycles.alignment(waves)


LOG = """Circuit: whole transistor deck started in lock
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vss                                          0
xdut.vdd_clk                           1.04869
xdut.xpfd.timer                    3.5e-02
vsupply#branch                    -2.36078e-12

No. of Data Rows : 2248
"""


def test_operating_point_reads_nodes_and_leaves_branches_out():
    found = cycles.operating_point(LOG)
    assert found == {"vss": 0.0, "xdut.vdd_clk": 1.04869, "xdut.xpfd.timer": 0.035}


def test_operating_point_fails_on_a_garbled_or_missing_solution():
    with pytest.raises(MeasurementError):
        cycles.operating_point(LOG.replace("1.04869", "1.0x4869"))
    with pytest.raises(MeasurementError):
        cycles.operating_point(LOG.replace("xdut.xpfd.timer ", "xdut.xpfd.timer 1 "))
    with pytest.raises(MeasurementError):
        cycles.operating_point(LOG.replace("Initial Transient Solution", "Transient Solution"))


def test_nodeset_leaves_out_held_nodes_and_the_latch():
    guesses = {"xdut.vtune": 0.7, "xdut.xpfd.tripped_n": 1.0, "guard_tripped": 0.0, "fb": 0.1,
               "xdut.xpfd.timer": 0.035}
    text = cycles.nodeset_lines(guesses, {"vtune": 0.69})
    assert text == ".nodeset v(fb)=0.1 v(xdut.xpfd.timer)=0.035"


def test_clear_pulse_ends_before_the_release_edge():
    begin, end = cycles.clear_times(30e-9)
    assert end == pytest.approx(30e-9 - cycles.CLEAR_LEAD)
    assert end - begin == pytest.approx(cycles.CLEAR_WIDTH + 2 * cycles.LOGIC_EDGE)
    with pytest.raises(MeasurementError):
        cycles.clear_times(0.5e-9)


def test_window_reads_the_same_phase_ten_cycles_apart():
    reference = 1e-9 + np.arange(60) * 1.6e-9 + np.tile([0, 3e-12, -2e-12, 1e-12], 15)
    start, stop = cycles.window(reference, reference + 20e-12, reference[7] + 5e-12)
    assert start == pytest.approx(reference[7] - cycles.READ_AHEAD)
    assert stop == pytest.approx(reference[47] - cycles.READ_AHEAD)
    assert stop - start == pytest.approx(64e-9, abs=1e-12)


def test_window_fails_without_edges_or_cycles():
    reference = 1e-9 + np.arange(60) * 1.6e-9
    feedback = reference + 20e-12
    with pytest.raises(MeasurementError):
        cycles.window(reference, feedback, reference[30])
    with pytest.raises(MeasurementError):
        cycles.window(reference, feedback, reference[3] + 0.8e-9)
    with pytest.raises(MeasurementError):
        cycles.window(reference[::-1], feedback, reference[3])
    with pytest.raises(MeasurementError):
        cycles.window(np.array([]), feedback, 5e-9)


def test_window_fails_unless_both_inputs_ran_before_release():
    reference = 1e-9 + np.arange(60) * 1.6e-9
    feedback = reference + 20e-12
    assert cycles.window(reference, feedback, reference[2])[0] == pytest.approx(reference[2] - 0.1e-9)
    with pytest.raises(MeasurementError):
        cycles.window(reference, feedback, reference[1])
    with pytest.raises(MeasurementError):
        cycles.window(reference, feedback[feedback > reference[2] - 1e-9], reference[2])
    with pytest.raises(MeasurementError):
        cycles.window(reference[2:], feedback, reference[2])


def latch(trips_at=None, starts=1.0):
    """guard_tripped high from the start, cleared from 10 to 10.4 ns, set again at trips_at."""
    t = np.linspace(0, 80e-9, 8001)
    level = np.where(t < 10e-9, starts, 0.0)
    if trips_at is not None:
        level = np.where(t >= trips_at, 1.0, level)
    return t, level


def test_guard_state_reads_cleared_and_tripped_again():
    t, level = latch()
    assert cycles.guard_state(t, level, 0.5, (10e-9, 10.4e-9), 75e-9) == 0
    for trips_at in (11e-9, 70e-9):
        t, level = latch(trips_at)
        assert cycles.guard_state(t, level, 0.5, (10e-9, 10.4e-9), 75e-9) == 1
    t, level = latch(78e-9)
    assert cycles.guard_state(t, level, 0.5, (10e-9, 10.4e-9), 75e-9) == 0


def test_guard_state_fails_when_the_pump_ran_before_release():
    t, level = latch(starts=0.0)
    with pytest.raises(MeasurementError):
        cycles.guard_state(t, level, 0.5, (10e-9, 10.4e-9), 75e-9)
    t, level = latch()
    level[300] = 0.2
    with pytest.raises(MeasurementError):
        cycles.guard_state(t, level, 0.5, (10e-9, 10.4e-9), 75e-9)
    with pytest.raises(MeasurementError):
        cycles.guard_state(t[t > 11e-9], level[t > 11e-9], 0.5, (10e-9, 10.4e-9), 75e-9)
    with pytest.raises(MeasurementError):
        cycles.guard_state(t, level[:-1], 0.5, (10e-9, 10.4e-9), 75e-9)


def test_correction_ratio_fails_outside_the_record():
    t, nodes, reference, feedback = filter_charge(1.0, 1)
    with pytest.raises(MeasurementError):
        cycles.correction_ratio(t, nodes, reference, feedback, 2e-9, 120e-9, -200e6)


def write_settled_waves(path, fb_lag, tank_hz):
    t = np.arange(0, 120e-9, 2e-12)
    level = 1.044
    square = lambda lag, period: level * (((t - lag) % period) < period / 2)
    columns = {"time": t, "v(xdut.ref_x4)": square(0.1e-9, 1.6e-9), "v(fb)": square(0.1e-9 + fb_lag, 1.6e-9),
               "v(xdut.tankp)": 0.3 * np.sin(2 * np.pi * tank_hz * t), "v(xdut.tankn)": np.zeros_like(t),
               "v(xdut.vdd_clk)": np.full_like(t, level)}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_settled_reports_phase_and_frequency_error(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    write_settled_waves(path, 12e-12, 6.25e9 * (1 + 40e-6))
    cycles.settled({}, path)
    printed = capsys.readouterr().out
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines()}
    assert found["lock_phase_error_ps"] == pytest.approx(12, abs=2.5)
    assert found["lock_frequency_error_ppm"] == pytest.approx(40, abs=3)


def test_settled_fails_on_a_missing_record(tmp_path):
    with pytest.raises(MeasurementError):
        cycles.settled({}, tmp_path / "none.txt")


def test_alignment_places_the_offset_on_the_mean_of_four_unequal_periods():
    t = np.linspace(0, 40e-9, 80001)
    # ref_x4 edges 30 ps late, on time, 10 ps early and 20 ps late in each reference period
    lags = np.array([30e-12, 0.0, -10e-12, 20e-12])
    starts = np.array([0.3e-9 + k * 1.6e-9 + lags[k % 4] for k in range(25)])
    reference = 1.2 * np.array([np.any((x >= starts) & (x < starts + 0.8e-9)) for x in t])
    feedback = 1.2 * (((t - 0.9e-9) % 1.6e-9) < 0.8e-9)
    waves = {"time": t, "v(xdut.ref_x4)": reference, "v(fb)": feedback,
             "v(xdut.vdd_clk)": np.full_like(t, 1.2), "v(xdut.tankp)": np.sin(2 * np.pi * 6.2e9 * t),
             "v(xdut.tankn)": -np.sin(2 * np.pi * 6.2e9 * t)}
    shift, reference_edge, _, _ = cycles.alignment(waves)
    # the first edge after 10 ns is the 8th, 20 ps late; the mean lag is 10 ps
    assert reference_edge == pytest.approx(11.5e-9 + 20e-12, abs=2e-12)
    assert shift == pytest.approx(0.6e-9 - 10e-12 - cycles.OFFSET, abs=2e-12)
