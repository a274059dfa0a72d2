import json
import re

import numpy as np
import pytest

from kenola import adc_fft, converter_runs, model_runs


def pwl_points(text):
    numbers = re.findall(r"[-+]?\d+\.?\d*(?:e[-+]?\d+)?n?", text)
    values = [float(n[:-1]) * 1e-9 if n.endswith("n") else float(n) for n in numbers]
    return values[0::2], values[1::2]


def test_ramp_passes_each_level_at_its_sample():
    start, step, samples = -0.5, 0.01, 64
    fields = converter_runs.ramp_fields(start, step, samples)
    times_p, values_p = pwl_points(fields["input_p"])
    times_n, values_n = pwl_points(fields["input_n"])
    first = (adc_fft.WARMUP + converter_runs.FIRST_EDGE) / converter_runs.FS
    for k in (0, 17, samples - 1):
        instant = first + k / converter_runs.FS
        differential = np.interp(instant, times_p, values_p) - np.interp(instant, times_n, values_n)
        assert differential == pytest.approx(start + k * step, abs=1e-6)
    assert fields["stop"] == f"{(adc_fft.WARMUP + samples + converter_runs.TAIL) * 10:.3f}n"


def test_clock_of_150_mhz():
    fields = converter_runs.clock_fields(150e6)
    assert fields == {"period": "6.6667n", "clock_delay": "3.2833n", "clock_width": "3.2333n"}


def test_settings_are_written_and_read_back(tmp_path, monkeypatch):
    monkeypatch.setattr(converter_runs, "settings_path", lambda bench: tmp_path / f"{bench}.json")
    assert converter_runs.write_settings("adc_150", ["records=64", "bin=31"]) == {"records": 64, "bin": 31}
    assert converter_runs.read_settings("adc_150") == {"records": 64, "bin": 31}
    with pytest.raises(SystemExit, match="no setting"):
        converter_runs.write_settings("ramp_inl", ["sample=64"])


def test_missing_or_garbled_settings_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(converter_runs, "settings_path", lambda bench: tmp_path / f"{bench}.json")
    with pytest.raises(model_runs.SimulationError, match="no settings"):
        converter_runs.read_settings("ramp_inl")
    (tmp_path / "ramp_inl.json").write_text(json.dumps({"samples": 128}))
    with pytest.raises(model_runs.SimulationError, match="settings"):
        converter_runs.read_settings("ramp_inl")


def test_raw_bits_are_read_at_the_scaled_instants():
    # one record at 150 MS/s: p1e falls half a period into each, and hi1 is high only inside
    # the window that adc_fft's 8 ns read instant, scaled by 2/3, falls in
    fs = 150e6
    period = 1 / fs
    time = np.arange(0, 12 * period, 5e-12)
    p1e = np.where((time % period) < 0.5 * period, 1.8, 0.0)
    edge = (adc_fft.WARMUP + 0.5) * period
    read = edge + adc_fft.READ_DELAY["hi1"] * period / adc_fft.PERIOD
    columns = {"time": time, "p1e": p1e}
    for name in adc_fft.BITS:
        columns[name] = np.zeros_like(time)
    columns["hi1"] = np.where(np.abs(time - read) < 0.5e-9, 1.8, 0.0)
    raw, instants = converter_runs.raw_bits(columns, 1.8, 1, fs)
    assert instants[0] == pytest.approx(edge, abs=1e-11)
    assert raw[0].tolist() == [1] + [0] * 10
