import math

import numpy as np
import pytest

import jitter
from jitter import JitterError


def grid(low=1e-2, high=1e10, per_decade=50):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


def point(**more):
    found = {"current_a": 2e-6, "capacitance_f": 1e-12, "target_v": {"ptat": 0.5, "con": 0.5},
             "comparator_v": {"ptat": {"a": 100e-6, "b": 100e-6}, "con": {"a": 100e-6, "b": 100e-6}},
             "ota_v": {"ptat": 0.0, "con": 0.0}, "ota_window_v": {"ptat": 0.0, "con": 0.0}}
    found.update(more)
    return found


def test_noise_bandwidth_of_one_pole():
    frequency = grid()
    area = jitter.integrate(frequency, jitter.lowpass(frequency, 1e3))
    assert area == pytest.approx(math.pi / 2 * 1e3, rel=0.01)


def test_comparator_band_between_loop_and_comparator():
    frequency = grid()
    density, gain = 50e-9, 20.0
    delay = 1 / (2 * math.pi * 1e7)
    found = jitter.comparator_rms(frequency, np.full_like(frequency, density * gain), np.full_like(frequency, gain),
                                  1e4, delay)
    assert found == pytest.approx(density * math.sqrt(math.pi / 2 * (1e7 - 1e4)), rel=0.02)


def test_comparator_off_its_crossing_fails():
    frequency = grid()
    with pytest.raises(JitterError, match="not biased"):
        jitter.comparator_rms(frequency, np.full_like(frequency, 1e-7), np.full_like(frequency, 1.0), 1e4, 60e-9)


def test_window_mean_removes_fast_noise():
    frequency = grid()
    white = np.full_like(frequency, 1e-6)
    slow = jitter.ota_rms(frequency, white, 8e4, window=1e-3)
    assert slow == pytest.approx(1e-6 * math.sqrt(1 / (2 * 1e-3)), rel=0.03)
    assert jitter.ota_rms(frequency, white, 8e4) > 10 * slow


def test_jitter_and_code_noise_of_a_known_point():
    result = jitter.estimate(point())
    assert result["slope_v_per_us"]["ptat"] == pytest.approx(2.0)
    assert result["frequency_mhz"]["ptat"] == pytest.approx(1.0)
    assert result["frequency_mhz"]["con"] == pytest.approx(0.8)
    assert result["crossing_jitter_ps"]["ptat"]["a"] == pytest.approx(50.0)
    assert result["period_jitter_ps"]["ptat"] == pytest.approx(50.0 * math.sqrt(2))
    assert result["period_jitter_ps"]["con"] == pytest.approx(62.5 * math.sqrt(2))
    walk = 4096 * (2 * 62.5e-12 ** 2 + 1.25 * 2 * 50e-12 ** 2)
    assert result["code_noise_lsb"] == pytest.approx(2 * 1e6 * math.sqrt(walk))


def test_target_noise_over_the_window():
    result = jitter.estimate(point(ota_window_v={"ptat": 50e-6, "con": 0.0}, ota_v={"ptat": 100e-6, "con": 0.0}))
    assert result["code_noise_ota_lsb"] == pytest.approx(2 * 4096 * 1.25 * 1e-4)
    assert result["period_jitter_ota_ps"]["ptat"] == pytest.approx(1e-6 * 100e-6 / 0.5 * 1e12)
    assert result["period_jitter_ota_ps"]["con"] == 0.0


def test_garbled_or_missing_spectrum_fails(tmp_path):
    with pytest.raises(JitterError, match="no noise spectrum"):
        jitter.noise_spectra(tmp_path / "noise.txt")
    path = tmp_path / "garbled.txt"
    path.write_text(" frequency onoise_spectrum inoise_spectrum\n 1.0 2e-6 1e-7\n 10.0 nan 1e-7\n")
    with pytest.raises(JitterError, match="garbled"):
        jitter.noise_spectra(path)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(JitterError, match="no jitter run at ss"):
        jitter.corner_result(tmp_path, "ss")
