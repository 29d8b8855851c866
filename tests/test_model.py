import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_measure as mm
from measure import MeasurementError

PERIOD = 6.4e-9
STEP = 0.1e-9


def phase_record(tones, cycles=40, frequency=6.25e9):
    t = np.arange(0, cycles * PERIOD, STEP) + 0.05e-9
    phase = frequency * t
    for offset, peak_radians in tones:
        phase = phase + peak_radians / (2 * np.pi) * np.sin(2 * np.pi * offset * t + 0.3)
    return t, phase


def test_spur_of_a_known_phase_tone():
    t, phase = phase_record([(156.25e6, 0.01)])
    level, = mm.spurs_dbc(t, phase, [156.25e6])
    assert level == pytest.approx(20 * np.log10(0.005), abs=0.05)


def test_spurs_are_read_at_their_own_offsets():
    t, phase = phase_record([(312.5e6, 1e-3), (625e6, 1e-4)])
    low, middle, high = mm.spurs_dbc(t, phase, [156.25e6, 312.5e6, 625e6])
    assert middle == pytest.approx(-66.02, abs=0.05)
    assert high == pytest.approx(-86.02, abs=0.05)
    assert low < -120


def test_spur_ignores_the_mean_frequency_error():
    t, phase = phase_record([(156.25e6, 0.01)], frequency=6.2501e9)
    level, = mm.spurs_dbc(t, phase, [156.25e6])
    assert level == pytest.approx(-46.02, abs=0.05)


def test_spur_needs_a_uniform_and_long_record():
    t, phase = phase_record([(156.25e6, 0.01)])
    with pytest.raises(MeasurementError):
        mm.spurs_dbc(t[:100], phase[:100], [156.25e6])
    uneven = t.copy()
    uneven[10] += 0.03e-9
    with pytest.raises(MeasurementError):
        mm.spurs_dbc(uneven, phase, [156.25e6])
    garbled = phase.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasurementError):
        mm.spurs_dbc(t, garbled, [156.25e6])


def step_run(gain=1.0, offset=0.0, delay=0.0, settle=150e-9, sign=1.0):
    """Reference edges and pfd errors of a loop answering a 100 ps step at 100 ns."""
    reference = np.arange(0, 400e-9, PERIOD / 4) + 0.2e-9 + delay
    after = np.clip(reference - 100e-9, 0, None)
    response = np.where(reference >= 100e-9, -100e-12 * np.exp(-after / (settle / 4)), 0.0)
    return reference, offset + sign * gain * response


def test_step_mismatch_of_equal_runs_is_zero():
    assert mm.step_mismatch_pct(step_run(), step_run(), 100e-9, 100e-12) == pytest.approx(0, abs=1e-9)


def test_step_mismatch_ignores_a_steady_offset():
    assert mm.step_mismatch_pct(step_run(offset=20e-12), step_run(), 100e-9, 100e-12) == \
        pytest.approx(0, abs=1e-9)


# the first edge after the step comes 1.0 ns after it, so the largest response is this share of it
PEAK = np.exp(-1.0e-9 / 37.5e-9)


def test_step_mismatch_of_a_scaled_response_in_both_orders():
    assert mm.step_mismatch_pct(step_run(gain=1.1), step_run(), 100e-9, 100e-12) == pytest.approx(10 * PEAK)
    assert mm.step_mismatch_pct(step_run(), step_run(gain=1.1), 100e-9, 100e-12) == pytest.approx(10 * PEAK)
    assert mm.step_mismatch_pct(step_run(gain=2.0), step_run(), 100e-9, 100e-12) == pytest.approx(100 * PEAK)


def test_step_mismatch_of_a_wrong_sign_is_twice_the_response():
    assert mm.step_mismatch_pct(step_run(sign=-1.0), step_run(), 100e-9, 100e-12) == pytest.approx(200 * PEAK)


def test_step_mismatch_pairs_edges_a_little_apart():
    assert mm.step_mismatch_pct(step_run(delay=30e-12), step_run(), 100e-9, 100e-12) < 2


def test_step_mismatch_needs_cycles_on_both_sides():
    reference, errors = step_run()
    late = reference > 99e-9
    with pytest.raises(MeasurementError):
        mm.step_mismatch_pct((reference[late], errors[late]), step_run(), 100e-9, 100e-12)
    with pytest.raises(MeasurementError):
        mm.step_mismatch_pct(step_run(), step_run(delay=0.8e-9), 100e-9, 100e-12)
    with pytest.raises(MeasurementError):
        mm.step_mismatch_pct(step_run(), step_run(), 100e-9, 0.0)


def test_error_sequence_signs_and_pairing():
    reference = np.arange(10) * 1.6e-9
    feedback = reference + 20e-12
    times, errors = mm.pfd_error_sequence(reference, feedback)
    assert errors == pytest.approx(np.full(10, 20e-12))
    times, errors = mm.pfd_error_sequence(reference, reference - 30e-12)
    assert errors == pytest.approx(np.full(10, -30e-12))
    with pytest.raises(MeasurementError):
        mm.pfd_error_sequence(reference, [np.nan, 1e-9])


def test_path_delays_reproduce_the_measured_edges():
    paths = mm.path_delays([1.0e-9, 2.6e-9, 1.1e-9, 2.7e-9], [220, 2270, 350, 2400],
                           [0.5e-9] * 4, [0.8e-12] * 4)
    assert paths == pytest.approx([0.324e-9, 0.284e-9, 0.32e-9, 0.28e-9])
    with pytest.raises(MeasurementError):
        mm.path_delays([0.1e-9] * 4, [2000] * 4, [0.5e-9] * 4, [0.8e-12] * 4)
    with pytest.raises(MeasurementError):
        mm.path_delays([1e-9] * 3, [220] * 3, [0.5e-9] * 3, [0.8e-12] * 3)


def test_static_offset_from_two_charges():
    gain, offset = mm.static_offset(-0.6e-15, 3.4e-15, 20e-12)
    assert gain == pytest.approx(200e-6)
    assert offset == pytest.approx(3e-12)
    gain, offset = mm.static_offset(0.6e-15, 4.6e-15, 20e-12)
    assert offset == pytest.approx(-3e-12)
    with pytest.raises(MeasurementError):
        mm.static_offset(1e-15, 0.5e-15, 20e-12)
    with pytest.raises(MeasurementError):
        mm.static_offset(np.nan, 1e-15, 20e-12)


def quadrupler_train(delays, duty=0.45, cycles=12):
    rises = np.arange(cycles) * PERIOD + 1e-9
    falls = rises + duty * PERIOD
    x4 = np.sort(np.concatenate([rises + delays[0], rises + delays[1], falls + delays[2], falls + delays[3]]))
    return rises, falls, x4


def test_quadrupler_delays_of_known_edges():
    delays = [0.9e-9, 2.45e-9, 0.6e-9, 2.2e-9]
    rises, falls, x4 = quadrupler_train(delays)
    assert mm.quadrupler_delays(rises, falls, x4, 0, 60e-9) == pytest.approx(delays, abs=1e-15)
    swapped = [0.95e-9, 2.2e-9, 0.9e-9, 2.45e-9]
    rises, falls, x4 = quadrupler_train(swapped, duty=0.55)
    assert mm.quadrupler_delays(rises, falls, x4, 0, 60e-9) == pytest.approx(swapped, abs=1e-15)


def test_quadrupler_delays_with_d_after_the_next_rise():
    delays = [1.66e-9, 3.29e-9, 1.37e-9, 2.96e-9]
    rises, falls, x4 = quadrupler_train(delays, duty=0.55)
    assert mm.quadrupler_delays(rises, falls, x4, 0, 60e-9) == pytest.approx(delays, abs=1e-15)


def test_quadrupler_delays_need_four_edges_a_period():
    rises, falls, x4 = quadrupler_train([0.9e-9, 2.45e-9, 0.6e-9, 2.2e-9])
    with pytest.raises(MeasurementError):
        mm.quadrupler_delays(rises, falls, np.delete(x4, 9), 0, 60e-9)
    with pytest.raises(MeasurementError):
        mm.quadrupler_delays(rises, falls, x4, 70e-9, 90e-9)
    garbled = x4.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasurementError):
        mm.quadrupler_delays(rises, falls, garbled, 0, 60e-9)


def test_folded_offset_in_both_directions():
    reference = np.arange(20) * 1.6e-9
    assert mm.folded_offset(reference, reference + 0.3e-9, 5e-9) == pytest.approx(0.3e-9)
    assert mm.folded_offset(reference, reference + 1.3e-9, 5e-9) == pytest.approx(-0.3e-9)
    assert mm.folded_offset(reference, reference - 0.5e-9, 5e-9) == pytest.approx(-0.5e-9)
    with pytest.raises(MeasurementError):
        mm.folded_offset(reference, reference, 40e-9)


# clk_out edges over 1.25 periods of a 1.5 MHz ripple, where a straight line over the record
# takes up part of the sine
OUTPUT_PERIOD = 1.28e-9
RIPPLE_HZ = 1.5e6


def ripple_edges(peak=3e-12, phase=100.0, frequency=RIPPLE_HZ, start=1e-6, periods=1.25):
    baseline = start + np.arange(int(periods / frequency / OUTPUT_PERIOD)) * OUTPUT_PERIOD
    baseline = baseline + 2e-12 * np.sin(2 * np.pi * np.arange(baseline.size) / 97)
    ramp = 4e-12 + 1.5e-6 * (baseline - start)
    sine = peak * np.sin(2 * np.pi * frequency * baseline + np.radians(phase))
    return baseline + ramp + sine, baseline


def test_line_and_sine_reads_a_sine_on_a_ramp():
    edges, baseline = ripple_edges()
    amplitude, phase, residual = mm.line_and_sine(baseline, edges - baseline, RIPPLE_HZ)
    assert amplitude == pytest.approx(3e-12, rel=1e-6)
    assert phase == pytest.approx(100.0, abs=1e-4)
    assert residual < 1e-17

    # a straight line over the record leaves a peak-to-peak far from the sine's
    difference = edges - baseline
    line = np.polyval(np.polyfit(baseline, difference, 1), baseline)
    assert abs(np.ptp(difference - line) - 6e-12) > 0.5e-12


def test_ripple_jitter_is_the_sine_peak_to_peak():
    edges, baseline = ripple_edges()
    reading, phase, residual = mm.ripple_jitter_pp(edges, baseline, RIPPLE_HZ)
    assert reading == pytest.approx(6e-12, rel=1e-6)
    assert phase == pytest.approx(100.0, abs=1e-4)
    assert residual < 1e-17
    doubled, _, _ = mm.ripple_jitter_pp(*ripple_edges(peak=6e-12), RIPPLE_HZ)
    assert doubled == pytest.approx(12e-12, rel=1e-6)
    edges, baseline = ripple_edges(frequency=20e6, periods=5)
    assert mm.ripple_jitter_pp(edges, baseline, 20e6)[0] == pytest.approx(6e-12, rel=1e-6)


def test_line_and_sine_keeps_the_sign():
    edges, baseline = ripple_edges(peak=-3e-12)
    amplitude, phase, _ = mm.line_and_sine(baseline, edges - baseline, RIPPLE_HZ)
    assert amplitude == pytest.approx(3e-12, rel=1e-6)
    assert phase == pytest.approx(100.0 - 180.0, abs=1e-4)
    edges, baseline = ripple_edges()
    _, phase, _ = mm.line_and_sine(baseline, baseline - edges, RIPPLE_HZ)
    assert phase == pytest.approx(100.0 - 180.0, abs=1e-4)
    # the time axis is then the rippled run's, a few picoseconds off
    _, phase, _ = mm.ripple_jitter_pp(baseline, edges, RIPPLE_HZ)
    assert phase == pytest.approx(100.0 - 180.0, abs=0.01)


def test_line_and_sine_reads_only_its_own_frequency():
    edges, baseline = ripple_edges()
    reading, _, residual = mm.ripple_jitter_pp(edges, baseline, 2 * RIPPLE_HZ)
    assert abs(reading - 6e-12) > 1e-12
    assert residual > 1e-12


def test_ripple_jitter_refuses_garbled_input():
    edges, baseline = ripple_edges()
    with pytest.raises(MeasurementError):
        mm.ripple_jitter_pp(edges[1:], baseline[:-1], RIPPLE_HZ)
    with pytest.raises(MeasurementError):
        mm.ripple_jitter_pp(edges[:-1], baseline, RIPPLE_HZ)
    garbled = edges.copy()
    garbled[7] = np.nan
    with pytest.raises(MeasurementError):
        mm.ripple_jitter_pp(garbled, baseline, RIPPLE_HZ)
    with pytest.raises(MeasurementError):
        mm.ripple_jitter_pp(edges, baseline, 0.0)
    with pytest.raises(MeasurementError):
        mm.ripple_jitter_pp(*ripple_edges(periods=0.9), RIPPLE_HZ)
    with pytest.raises(MeasurementError):
        mm.line_and_sine(baseline[::200], (edges - baseline)[::200], RIPPLE_HZ)
    backwards = baseline.copy()
    backwards[[5, 6]] = backwards[[6, 5]]
    with pytest.raises(MeasurementError):
        mm.line_and_sine(backwards, edges - baseline, RIPPLE_HZ)


def test_worst_reading_in_both_orders():
    assert mm.worst_reading({1.5e6: 8.5e-12, 2e6: 8.2e-12}) == (8.5e-12, 1.5e6)
    assert mm.worst_reading({2e6: 8.2e-12, 1.5e6: 8.5e-12}) == (8.5e-12, 1.5e6)
    assert mm.worst_reading({1.5e6: 8.2e-12, 2e6: 8.5e-12}) == (8.5e-12, 2e6)
    assert mm.worst_reading({2e6: 8.5e-12, 1.5e6: 8.2e-12}) == (8.5e-12, 2e6)
    with pytest.raises(MeasurementError):
        mm.worst_reading({})
    with pytest.raises(MeasurementError):
        mm.worst_reading({1e6: 1e-12, 2e6: np.nan})


def test_filter_values_at_a_corner():
    r1, r3, c3 = 3.9e3 * 1.1, 2.6e3 * 1.1, 1.6e-12 * 0.9
    omega = 2 * np.pi * 38e6
    high = 2 * np.pi * 100e6
    conductance = 1 / r1 + (1 / (r3 + 1 / (1j * high * c3))).real
    found = mm.filter_values(conductance, 1 / (1 + 1j * omega * r3 * c3), omega, high)
    assert found["R1"] == pytest.approx(r1)
    assert found["R3"] == pytest.approx(r3)
    assert found["C3"] == pytest.approx(c3)
    assert found["C1"] == pytest.approx(65e-12 * 0.9)
    assert found["C2"] == pytest.approx(3.2e-12 * 0.9)


def test_filter_values_reject_a_wrong_transfer():
    omega = 2 * np.pi * 38e6
    high = 2 * np.pi * 100e6
    with pytest.raises(MeasurementError):
        mm.filter_values(1e-3, 1 / (1 - 1j * omega * 4e-9), omega, high)
    with pytest.raises(MeasurementError):
        mm.filter_values(1e-3, 0.5 / (1 + 1j * omega * 4e-9), omega, high)
    with pytest.raises(MeasurementError):
        mm.filter_values(0.0, 1 / (1 + 1j * omega * 4e-9), omega, high)


def test_edge_file_is_read_in_seconds_and_rejects_garbled_lines(tmp_path):
    import model_run

    path = tmp_path / "edges.txt"
    path.write_text("r 1.500000\nf 1.520000\no 2.000000\nr 3.100000\n")
    edges = model_run.read_edges(path)
    assert edges["r"] == pytest.approx([1.5e-9, 3.1e-9])
    assert edges["f"] == pytest.approx([1.52e-9])
    assert edges["o"] == pytest.approx([2.0e-9])
    path.write_text("r 1.500000\nx 1.520000\n")
    with pytest.raises(MeasurementError):
        model_run.read_edges(path)
    path.write_text("r 1.5 2.0\n")
    with pytest.raises(MeasurementError):
        model_run.read_edges(path)
    path.write_text("r 1.5x\n")
    with pytest.raises(MeasurementError):
        model_run.read_edges(path)
    with pytest.raises(MeasurementError):
        model_run.read_edges(tmp_path / "missing.txt")


def test_parameters_reach_the_model_as_one_macro():
    import model_run

    text = model_run.parameter_text({"KVCO": -1.75e8, "PUMP_MISMATCH": 0.004})
    assert text == ("`define MODEL_PARAMETERS .KVCO(-1.750000000000e+08), "
                    ".PUMP_MISMATCH(4.000000000000e-03)\n")
    with pytest.raises(MeasurementError):
        model_run.parameter_text({"KVCO": float("inf")})


def test_edge_shift_keeps_its_sign():
    nominal = np.arange(10) * 1.6e-9 + 0.3e-9
    assert mm.edge_shift(nominal, nominal + 2.3e-12) == pytest.approx(2.3e-12)
    assert mm.edge_shift(nominal, nominal[:8] - 1.1e-12) == pytest.approx(-1.1e-12)
    with pytest.raises(MeasurementError):
        mm.edge_shift(nominal, nominal[1:])
    with pytest.raises(MeasurementError):
        mm.edge_shift(nominal[:1], nominal[:1])


def test_hold_values_of_a_known_divider():
    # 0.6 V from a 0.94 V rail through 1.5 kohm, read with 10 uA into vtune
    found = mm.hold_values(0.6, 0.615, 10e-6, 0.94)
    assert found["level"] == pytest.approx(0.6)
    assert found["ohms"] == pytest.approx(1.5e3)
    assert found["share"] == pytest.approx(0.6 / 0.94)
    assert mm.hold_values(0.6, 0.630, 10e-6, 0.94)["ohms"] == pytest.approx(3.0e3)


def test_hold_values_refuse_a_wrong_sign_or_garbled_figures():
    with pytest.raises(MeasurementError):
        mm.hold_values(0.615, 0.6, 10e-6, 0.94)
    with pytest.raises(MeasurementError):
        mm.hold_values(0.6, 0.615, -10e-6, 0.94)
    with pytest.raises(MeasurementError):
        mm.hold_values(0.98, 0.99, 10e-6, 0.94)
    with pytest.raises(MeasurementError):
        mm.hold_values(float("nan"), 0.615, 10e-6, 0.94)
