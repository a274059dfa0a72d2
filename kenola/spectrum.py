import math

import numpy as np

from kenola.series import finite_series


def _record(codes):
    record = finite_series(codes, "record")
    if record.size < 8:
        raise ValueError(f"record has {record.size} samples, at least 8 are needed")
    return record


def power_spectrum(codes):
    """One-sided power per bin, scaled so that a sine of amplitude A gives A**2 / 2."""
    record = _record(codes)
    n = record.size
    power = np.abs(np.fft.rfft(record)) ** 2 / n**2
    power[1:] *= 2
    if n % 2 == 0:
        power[-1] /= 2
    return power


def folded_bin(frequency_bin, n):
    k = frequency_bin % n
    return n - k if k > n // 2 else k


def harmonic_bins(signal_bin, n, harmonics):
    """Folded bins of harmonics 2..harmonics, without DC, the signal bin or repeats."""
    bins = []
    for order in range(2, harmonics + 1):
        k = folded_bin(order * signal_bin, n)
        if k not in (0, signal_bin) and k not in bins:
            bins.append(k)
    return bins


def analyze(codes, signal_bin, harmonics=5):
    """Figures of a coherently sampled sine, rectangular window, DC bin excluded.

    Returns a dict with sndr_db, snr_db, thd_db, sfdr_db, enob, signal_power,
    noise_power (noise and distortion), spur_bin and harmonic_bins. Power is in
    squared record units.
    """
    power = power_spectrum(codes)
    n = len(np.asarray(codes))
    if isinstance(signal_bin, (bool, np.bool_)) or not isinstance(signal_bin, (int, np.integer)):
        raise ValueError(f"signal bin must be an integer, got {signal_bin!r}")
    if not 0 < signal_bin < n / 2:
        raise ValueError(f"signal bin {signal_bin} is outside 1 to {(n - 1) // 2} for {n} samples")
    if not isinstance(harmonics, (int, np.integer)) or harmonics < 1:
        raise ValueError(f"harmonics must be a positive integer, got {harmonics!r}")

    tones = power[1:]
    largest = int(np.argmax(tones)) + 1
    if largest != signal_bin and tones[largest - 1] > tones[signal_bin - 1]:
        raise ValueError(f"bin {largest} holds a larger tone than signal bin {signal_bin}")

    signal = power[signal_bin]
    if signal <= 0:
        raise ValueError("signal bin holds no power")
    others = np.delete(power, [0, signal_bin])
    other_bins = np.delete(np.arange(power.size), [0, signal_bin])
    noise_and_distortion = float(np.sum(others))
    spur_index = int(np.argmax(others))
    spur_bin = int(other_bins[spur_index])
    spur = float(others[spur_index])

    bins = harmonic_bins(signal_bin, n, harmonics)
    distortion = float(np.sum(power[bins])) if bins else 0.0
    noise = max(noise_and_distortion - distortion, 0.0)

    def ratio_db(numerator, denominator):
        if denominator <= 0:
            return math.inf
        return 10 * math.log10(numerator / denominator)

    sndr = ratio_db(signal, noise_and_distortion)
    return {
        "sndr_db": sndr,
        "snr_db": ratio_db(signal, noise),
        "thd_db": -ratio_db(signal, distortion),
        "sfdr_db": ratio_db(signal, spur),
        "enob": (sndr - 1.76) / 6.02,
        "signal_power": float(signal),
        "noise_power": noise_and_distortion,
        "spur_bin": spur_bin,
        "harmonic_bins": bins,
    }

