import math

import numpy as np
import pytest

from measure import MeasurementError
from model import budget

SECOND_ORDER = {"kvco_hz_per_v": 200e6, "icp_a": 200e-6, "r1_ohm": 3.9e3, "c1_f": 65e-12,
                "c2_f": 0.0, "r3_ohm": 0.0, "c3_f": 0.0}


def test_flat_phase_noise_integrates_to_its_closed_form():
    frequency = np.geomspace(1e3, 1e9, 61)
    power = np.full_like(frequency, 2e-12)
    expected = math.sqrt(2e-12 * (1e8 - 1e4)) / (2 * math.pi * 781.25e6) * 1e15
    assert budget.jitter_fs(frequency, power) == pytest.approx(expected, rel=0.02)
    assert expected == pytest.approx(2881, rel=0.001)


def test_falling_phase_noise_integrates_to_its_closed_form():
    frequency = np.geomspace(1e3, 1e9, 121)
    power = 1e-2 / frequency ** 2
    expected = math.sqrt(1e-2 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 781.25e6) * 1e15
    assert budget.jitter_fs(frequency, power) == pytest.approx(expected, rel=0.03)


def test_jitter_scales_with_the_carrier():
    frequency = np.geomspace(1e3, 1e9, 61)
    power = np.full_like(frequency, 1e-12)
    assert budget.jitter_fs(frequency, power, carrier=2 * 781.25e6) == pytest.approx(
        budget.jitter_fs(frequency, power) / 2, rel=1e-6)


def test_phase_noise_short_of_the_band_fails():
    frequency = np.geomspace(1e5, 1e9, 41)
    with pytest.raises(MeasurementError):
        budget.jitter_fs(frequency, np.full_like(frequency, 1e-12))
    with pytest.raises(MeasurementError):
        budget.jitter_fs(np.geomspace(1e3, 1e9, 41), np.full(41, -1e-12))


def second_order_closed_form(loop):
    gain = loop["icp_a"] * loop["kvco_hz_per_v"] / budget.DIVIDE
    c1, tau = loop["c1_f"], loop["r1_ohm"] * loop["c1_f"]
    natural = math.sqrt(gain / c1)
    damping = tau / 2 * natural
    corner = natural * math.sqrt(1 + 2 * damping ** 2 + math.sqrt((1 + 2 * damping ** 2) ** 2 + 1))
    k = gain
    crossing = math.sqrt((k ** 2 * tau ** 2 + math.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2 * c1 ** 2)) / (2 * c1 ** 2))
    return corner / (2 * math.pi), crossing / (2 * math.pi), math.degrees(math.atan(crossing * tau))


def test_second_order_bandwidth_and_margin_against_closed_form():
    corner, crossover, margin = second_order_closed_form(SECOND_ORDER)
    assert budget.bandwidth(SECOND_ORDER) == pytest.approx(corner, rel=0.01)
    found_crossover, found_margin = budget.phase_margin(SECOND_ORDER)
    assert found_crossover == pytest.approx(crossover, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.5)


def test_doubling_the_pump_current_moves_the_bandwidth_as_the_closed_form():
    doubled = {**SECOND_ORDER, "icp_a": 400e-6}
    corner, _, margin = second_order_closed_form(doubled)
    assert budget.bandwidth(doubled) == pytest.approx(corner, rel=0.01)
    assert budget.phase_margin(doubled)[1] == pytest.approx(margin, abs=0.5)
    assert budget.bandwidth(doubled) > 1.3 * budget.bandwidth(SECOND_ORDER)


def test_third_order_loop_near_the_architecture_figures():
    loop = {"kvco_hz_per_v": -200e6}
    crossover, margin = budget.phase_margin(loop)
    assert 1.5e6 < crossover < 3.5e6
    assert margin > 48
    assert 3e6 < budget.bandwidth(loop) < 5.5e6
    shifted = {"kvco_hz_per_v": 200e6, "pfd_delay_s": 0.8e-9}
    assert budget.phase_margin(shifted)[1] == pytest.approx(margin - 360 * crossover * 0.8e-9, abs=0.2)


def test_error_and_closed_transfers_add_to_one():
    frequency = np.geomspace(1e4, 1e8, 50)
    loop = {"kvco_hz_per_v": 200e6}
    total = budget.closed_loop(frequency, loop) + budget.error_transfer(frequency, loop)
    assert np.allclose(total, 1.0)
    assert abs(budget.closed_loop(1e4, loop)) == pytest.approx(1.0, abs=0.01)
    assert abs(budget.error_transfer(1e8, loop)) == pytest.approx(1.0, abs=0.01)


def test_loop_without_gain_fails():
    with pytest.raises(MeasurementError):
        budget.open_loop([1e6], {})


def write_spectrum(path, frequency, density, name="noise1.onoise_spectrum"):
    lines = [f" frequency       {name}"]
    lines += [f" {f:.8e}  {d:.8e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spectrum_reads_a_noise_file_as_power(tmp_path):
    frequency = np.geomspace(1e3, 1e11, 9)
    path = write_spectrum(tmp_path / "good.txt", frequency, np.full(9, 3e-9))
    found_frequency, power = budget.spectrum(path)
    assert found_frequency == pytest.approx(frequency)
    assert power == pytest.approx(np.full(9, 9e-18))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasurementError):
        budget.spectrum(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    " frequency noise1.onoise_spectrum\n 1e3 2e-9\n 1e4 nan\n 1e5 2e-9\n 1e6 2e-9\n 1e7 2e-9\n",
    " frequency noise1.onoise_spectrum\n 1e3 2e-9\n 1e4 garbled\n 1e5 2e-9\n 1e6 2e-9\n 1e7 2e-9\n",
    " frequency noise1.onoise_spectrum\n 1e3 2e-9\n 1e4 2e-9\n",
    " frequency noise1.onoise_spectrum\n 1e3 2e-9\n 1e5 2e-9\n 1e4 2e-9\n 1e6 2e-9\n 1e7 2e-9\n",
    " frequency noise1.onoise_spectrum\n 1e3 2e-9\n 1e4 -2e-9\n 1e5 2e-9\n 1e6 2e-9\n 1e7 2e-9\n",
    " frequency v(out)\n 1e3 2e-9\n 1e4 2e-9\n 1e5 2e-9\n 1e6 2e-9\n 1e7 2e-9\n",
    " frequency noise1.onoise_spectrum\n 1e3 2e-9\n 1e4\n 1e5 2e-9\n 1e6 2e-9\n 1e7 2e-9\n",
    "",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        budget.spectrum(path)


def test_white_timing_noise_folds_to_its_variance():
    frequency = np.geomspace(1e3, 1e11, 401)
    bandwidth = 10e9
    power = np.where(frequency < bandwidth, 1e-30, 0.0)
    variance = 1e-30 * bandwidth
    offsets = np.geomspace(1e4, 1e8, 20)
    folded = budget.folded(frequency, power, 625e6, offsets)
    assert folded == pytest.approx(np.full(20, 2 * variance / 625e6), rel=0.05)


def test_folding_above_half_the_rate_fails():
    frequency = np.geomspace(1e3, 1e11, 41)
    with pytest.raises(MeasurementError):
        budget.folded(frequency, np.ones(41), 625e6, [400e6])


def test_crossing_level_on_a_falling_and_a_rising_sweep():
    sweep = np.linspace(0, 1, 101)
    assert budget.crossing_level(sweep, 1 - sweep, 0.3) == pytest.approx(0.7)
    assert budget.crossing_level(sweep, 2 * sweep, 0.3) == pytest.approx(0.15)
    with pytest.raises(MeasurementError):
        budget.crossing_level(sweep, sweep + 2, 0.3)


def test_crossing_slew_of_a_known_ramp():
    t = np.linspace(0, 1e-9, 1001)
    v = np.clip((t - 0.2e-9) * 2e9, 0, 1)
    assert budget.crossing_slew(t, v, 0.5, "rise") == pytest.approx(2e9, rel=1e-3)
    with pytest.raises(MeasurementError):
        budget.crossing_slew(t, v, 0.5, "fall")


def test_misnamed_loop_parameter_fails():
    with pytest.raises(MeasurementError):
        budget.open_loop([1e6], {"kvco_hz_per_v": 200e6, "r1": 3.9e3})


def test_plot_table_with_other_sources_fails(tmp_path):
    table = tmp_path / "phase_noise.csv"
    table.write_text("offset_hz,vco,reference_path\n1e4,1e-12,1e-12\n1e8,1e-15,1e-15\n")
    with pytest.raises(MeasurementError):
        budget.write_plot(table, tmp_path / "plot.png")
    assert not (tmp_path / "plot.png").exists()


def kicked_sine(steps, frequency=6.25e9, step=0.5e-12):
    """A sine whose phase jumps by each step at the matching kick time, with its kick phases."""
    kicks = budget.kick_times() + budget.KICK_WIDTH / 2
    t = np.arange(0.0, kicks[-1] + 8 / frequency, step)
    phase = 2 * np.pi * frequency * t
    for kick, jump in zip(kicks, steps):
        phase = phase + np.where(t > kick, jump, 0.0)
    at_kick = [(2 * np.pi * frequency * kick + sum(steps[:k])) % (2 * np.pi) for k, kick in enumerate(kicks)]
    return t, np.sin(phase), kicks, np.array(at_kick)


def test_kick_response_recovers_known_phase_steps_and_their_sign():
    rng = np.random.default_rng(3)
    steps = 0.01 * rng.uniform(-1, 1, budget.KICKS)
    t, wave, kicks, at_kick = kicked_sine(steps)
    phases, sensitivity = budget.kick_response(t, wave, kicks, 10e-15)
    order = np.argsort(at_kick)
    assert phases == pytest.approx(at_kick[order], abs=0.01)
    assert sensitivity == pytest.approx(steps[order] / 10e-15, abs=2e-4 / 10e-15)


def test_kick_response_without_enough_cycles_fails():
    t, wave, kicks, _ = kicked_sine(np.zeros(budget.KICKS))
    with pytest.raises(MeasurementError):
        budget.kick_response(t[: t.size // 4], wave[: t.size // 4], kicks, 10e-15)


def test_white_tank_noise_through_a_sine_sensitivity():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    sensitivity = 2e12 * np.sin(phases)
    frequency = np.geomspace(1e3, 1e11, 81)
    tank = [(frequency, np.full(81, 4e-22))] * 16
    coil = (frequency, np.zeros(81))
    offsets = np.array([1e5, 1e6, 1e7])
    found = budget.oscillator_phase_noise(phases, sensitivity, tank, coil, offsets)
    expected = (2e12) ** 2 / 2 * 1e-22 / (2 * np.pi * offsets) ** 2
    assert found == pytest.approx(expected, rel=0.02)


def test_flicker_reaches_the_phase_through_the_mean_sensitivity():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    frequency = np.geomspace(1e3, 1e11, 81)
    flicker = np.where(frequency < 1e9, 4e-18 * 1e3 / frequency, 0.0)
    tank = [(frequency, flicker)] * 16
    coil = (frequency, np.zeros(81))
    offsets = np.array([1e4, 1e5])
    odd = budget.oscillator_phase_noise(phases, 2e12 * np.sin(phases), tank, coil, offsets)
    shifted = budget.oscillator_phase_noise(phases, 2e12 * np.sin(phases) + 1e11, tank, coil, offsets)
    assert np.all(odd < 1e-6 * shifted)
    expected = (1e11) ** 2 * 1e-18 * 1e3 / offsets / (2 * np.pi * offsets) ** 2
    assert shifted == pytest.approx(expected, rel=0.05)
