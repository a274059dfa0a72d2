import math

import numpy as np
import pytest

from kenola.spectrum import analyze, folded_bin, harmonic_bins


def tone(n, frequency_bin, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency_bin * np.arange(n) / n + phase)


def quantized_sine(n, signal_bin, amplitude=31.999):
    return np.clip(np.floor(tone(n, signal_bin, amplitude) + 32), 0, 63)


def test_ideal_six_bit_sine_long_record():
    figures = analyze(quantized_sine(65536, 10007), 10007)
    ideal = 6.02 * 6 + 1.76
    assert abs(figures["sndr_db"] - ideal) < 0.3
    assert abs(figures["enob"] - 6) < 0.05
    assert figures["snr_db"] >= figures["sndr_db"]
    assert figures["signal_power"] == pytest.approx(31.999**2 / 2, rel=0.01)


def test_ideal_six_bit_sine_acceptance_record():
    figures = analyze(quantized_sine(128, 25), 25)
    assert abs(figures["sndr_db"] - 37.88) < 0.6


def test_dc_offset_is_excluded():
    record = quantized_sine(4096, 1001)
    assert analyze(record + 500, 1001)["sndr_db"] == pytest.approx(analyze(record, 1001)["sndr_db"], abs=1e-9)


def test_sine_plus_tone():
    n = 4096
    record = tone(n, 101, 1.0) + tone(n, 300, 0.01, phase=1.1)
    figures = analyze(record, 101)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["spur_bin"] == 300
    assert figures["signal_power"] == pytest.approx(0.5, rel=1e-12)
    assert figures["thd_db"] < -200


def test_tone_at_nyquist():
    n = 4096
    record = tone(n, 101, 1.0) + 0.01 * (-1.0) ** np.arange(n)
    figures = analyze(record, 101)
    assert figures["spur_bin"] == n // 2
    assert figures["noise_power"] == pytest.approx(1e-4, rel=1e-9)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=1e-6)


def test_sine_plus_white_noise():
    n = 65536
    sigma = 0.01
    noise = np.random.default_rng(1234).normal(0.0, sigma, n)
    figures = analyze(tone(n, 4099, 1.0) + noise, 4099)
    expected = 10 * math.log10(0.5 / sigma**2)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.1)
    assert figures["snr_db"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("second, third", [(0.01, 0.01 / math.sqrt(10)), (0.01 / math.sqrt(10), 0.01)])
def test_harmonics_in_both_orders(second, third):
    n = 4096
    record = tone(n, 101, 1.0) + tone(n, 202, second, 0.7) + tone(n, 303, third, 1.9)
    figures = analyze(record, 101)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["spur_bin"] == (202 if second > third else 303)
    assert figures["thd_db"] == pytest.approx(10 * math.log10(1e-4 + 1e-5), abs=1e-6)
    assert figures["sndr_db"] == pytest.approx(-figures["thd_db"], abs=1e-6)
    assert figures["snr_db"] > 200


@pytest.mark.parametrize("low, high", [(0.01, 0.001), (0.001, 0.01)])
def test_largest_spur_first_and_last(low, high):
    n = 4096
    record = tone(n, 101, 1.0) + tone(n, 7, low) + tone(n, 2040, high)
    figures = analyze(record, 101)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["spur_bin"] == (7 if low > high else 2040)


def test_harmonics_fold_around_nyquist():
    n = 128
    assert folded_bin(100, n) == 28
    assert harmonic_bins(50, n, 5) == [28, 22, 56, 6]

    record = tone(n, 50, 1.0) + tone(n, 100, 0.01)
    figures = analyze(record, 50)
    assert figures["spur_bin"] == 28
    assert figures["thd_db"] == pytest.approx(-40.0, abs=1e-6)


def test_harmonic_on_the_signal_bin_is_dropped():
    assert harmonic_bins(32, 128, 5) == [64]


@pytest.mark.parametrize("record", [
    [],
    np.array([1.0, 2.0, np.nan, 4.0, 5.0, 6.0, 7.0, 8.0]),
    np.zeros((16, 2)),
    ["a"] * 16,
    [1.0, 2.0, 3.0],
])
def test_bad_record_raises(record):
    with pytest.raises(ValueError):
        analyze(record, 1)


@pytest.mark.parametrize("signal_bin", [0, 64, 70, -3, 25.0, True])
def test_bad_signal_bin_raises(signal_bin):
    with pytest.raises(ValueError):
        analyze(quantized_sine(128, 25), signal_bin)


def test_signal_bin_without_the_largest_tone_raises():
    with pytest.raises(ValueError, match="larger tone"):
        analyze(quantized_sine(128, 25), 26)
