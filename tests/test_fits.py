import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import fits  # noqa: E402
from measure import MeasurementError  # noqa: E402

GAIN = 400e6
CURVE = -50e6


def falling_bank(band, vctrl):
    """A bank whose steps widen toward the top band, as the oscillator's do."""
    x = vctrl - 0.6
    return 6.80e9 - 18e6 * band - 0.3e6 * band ** 2 + GAIN * x + CURVE * x ** 2


def fake(table):
    def frequency(env, folder, band, vctrl):
        return table(band, vctrl)
    return frequency


def test_band_and_step_either_side_of_the_target(monkeypatch, tmp_path):
    monkeypatch.setattr(fits, "oscillator_frequency", fake(falling_bank))
    fit = fits.fit_oscillator({}, tmp_path)
    assert fit["band"] == 22
    assert fit["f_middle"] == pytest.approx(6.2588e9)
    assert fit["band_step"] == pytest.approx(falling_bank(23, 0.6) - falling_bank(22, 0.6))
    assert fit["band_step"] == pytest.approx(-31.5e6)

    # 6.25 GHz lies below band 22's frequency at mid-window, so vtune sits below it
    x = (-GAIN + np.sqrt(GAIN ** 2 - 4 * CURVE * 8.8e6)) / (2 * CURVE)
    assert fit["v0"] == pytest.approx(0.6 + x, abs=1e-6)
    assert fit["v0"] == pytest.approx(0.578, abs=1e-3)
    assert fit["kvco"] == pytest.approx(GAIN + 2 * CURVE * x, rel=1e-6)


def test_a_rising_bank_gives_the_mirrored_band_and_step(monkeypatch, tmp_path):
    monkeypatch.setattr(fits, "oscillator_frequency", fake(lambda band, vctrl: falling_bank(31 - band, vctrl)))
    fit = fits.fit_oscillator({}, tmp_path)
    assert fit["band"] == 9
    assert fit["band_step"] == pytest.approx(31.5e6)


def test_the_nearer_of_the_two_bands_is_kept_from_above(monkeypatch, tmp_path):
    monkeypatch.setattr(fits, "oscillator_frequency", fake(lambda band, vctrl: falling_bank(band, vctrl) - 25e6))
    fit = fits.fit_oscillator({}, tmp_path)
    assert fit["band"] == 21
    assert fit["band_step"] == pytest.approx(falling_bank(22, 0.6) - falling_bank(21, 0.6))


def test_a_target_outside_the_window_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(fits, "oscillator_frequency", fake(lambda band, vctrl: 6.80e9 + 1e6 * vctrl))
    with pytest.raises(MeasurementError):
        fits.fit_oscillator({}, tmp_path)


def test_a_failed_oscillator_run_fails_the_fit(monkeypatch, tmp_path):
    def failing(env, folder, band, vctrl):
        raise MeasurementError("no tank crossings")
    monkeypatch.setattr(fits, "oscillator_frequency", failing)
    with pytest.raises(MeasurementError):
        fits.fit_oscillator({}, tmp_path)
