import numpy as np
import pytest

from kenola import adc_fft, correction

VDD = 1.8


def synthetic_record(tmp_path, inputs, drop=None, garble=None, bubbles=None):
    """Write adc_bits.txt as the bench would, with each bit's pulse placed in its window.

    bubbles maps a sample index to flash bits b2 b1 b0 that replace the traced ones.
    """
    step = 0.1e-9
    count = adc_fft.WARMUP + len(inputs) + 4
    time = np.arange(0, (count + 4) * adc_fft.PERIOD, step)
    p1e = np.where((time % adc_fft.PERIOD) < 5.2e-9, VDD, 0.0)
    edges = adc_fft.PERIOD * np.arange(1, count + 3) - 4.8e-9
    columns = {name: np.zeros_like(time) for name in adc_fft.BITS}
    for index, x in enumerate(inputs):
        bits = correction.trace(x)[0]
        if bubbles and index in bubbles:
            bits[8:] = bubbles[index]
        start = edges[adc_fft.WARMUP + index]
        for name, bit in zip(adc_fft.BITS, bits):
            if bit:
                centre = start + adc_fft.READ_DELAY[name]
                window = (time > centre - 2.5e-9) & (time < centre + 2.0e-9)
                columns[name][window] = VDD
    if garble:
        columns[garble][:] = VDD / 2
    names = ["time", "v(xadc.p1e)"] + [name for name in adc_fft.BITS if name != drop]
    data = [time, p1e] + [columns[name] for name in adc_fft.BITS if name != drop]
    path = tmp_path / "adc_bits.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(data))
    return path, edges


def test_capture_gives_the_traced_codes(tmp_path):
    inputs = np.linspace(-0.49, 0.49, adc_fft.RECORD)
    path, _ = synthetic_record(tmp_path, inputs)
    raw, windows = adc_fft.capture(adc_fft.load(path), VDD)
    codes = correction.correct(raw)
    expected = correction.correct(correction.trace(inputs))
    assert np.array_equal(codes, expected)
    assert codes[0] < 3 and codes[-1] > 60
    assert 4.0e-9 < min(windows.values()) < 5.0e-9


def test_sine_record_reaches_the_quantization_limit(tmp_path):
    n = np.arange(adc_fft.RECORD)
    inputs = 0.499 * np.sin(2 * np.pi * adc_fft.SIGNAL_BIN * n / adc_fft.RECORD)
    path, _ = synthetic_record(tmp_path, inputs)
    raw, _ = adc_fft.capture(adc_fft.load(path), VDD)
    from kenola import spectrum
    result = spectrum.analyze(correction.correct(raw), adc_fft.SIGNAL_BIN)
    assert 37.0 < result["sndr_db"] < 39.5


def test_missing_bit_column_fails(tmp_path):
    path, _ = synthetic_record(tmp_path, np.zeros(adc_fft.RECORD), drop="lo3")
    with pytest.raises(ValueError, match="lo3"):
        adc_fft.load(path)


def test_bit_between_levels_fails(tmp_path):
    path, _ = synthetic_record(tmp_path, np.zeros(adc_fft.RECORD), garble="b1")
    with pytest.raises(ValueError, match="b1"):
        adc_fft.capture(adc_fft.load(path), VDD)


def test_short_record_fails(tmp_path):
    path = tmp_path / "adc_bits.txt"
    path.write_text("time v(xadc.p1e)\n0 0\n1e-9 1.8\n")
    with pytest.raises(ValueError):
        adc_fft.load(path)


def test_flash_bubbles_are_decoded_and_counted(tmp_path, capsys):
    n = np.arange(adc_fft.RECORD)
    inputs = 0.499 * np.sin(2 * np.pi * adc_fft.SIGNAL_BIN * n / adc_fft.RECORD)
    traced = correction.trace(inputs)
    bubbles = {10: (1, 0, 1), 57: (0, 1, 0), 90: (1, 0, 0)}
    synthetic_record(tmp_path, inputs, bubbles=bubbles)
    assert adc_fft.main(["adc_fft", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "flash_bubbles = 3" in printed

    codes = np.loadtxt(tmp_path / "codes.txt", dtype=int)
    expected = correction.correct(traced)
    for index, flash in bubbles.items():
        expected[index] += sum(flash) - traced[index, 8:].sum()
    assert np.array_equal(codes, expected)


def test_clean_record_has_no_bubbles(tmp_path, capsys):
    n = np.arange(adc_fft.RECORD)
    synthetic_record(tmp_path, 0.499 * np.sin(2 * np.pi * adc_fft.SIGNAL_BIN * n / adc_fft.RECORD))
    assert adc_fft.main(["adc_fft", str(tmp_path)]) == 0
    assert "flash_bubbles = 0" in capsys.readouterr().out.splitlines()
