import numpy as np
import pytest

from kenola import adc_fft, correction, spectrum

VDD = 1.8
STEP = 0.1e-9
RISE_AFTER_EDGE = 5.5e-9
FALL_AFTER_EDGE = 1.3e-9


@pytest.fixture
def sdc(cases):
    return str(cases / "align_windows.sdc")


def sine_inputs():
    n = np.arange(adc_fft.RECORD)
    return 0.499 * np.sin(2 * np.pi * adc_fft.SIGNAL_BIN * n / adc_fft.RECORD)


def synthetic_record(tmp_path, inputs, drop=None, garble=None, bubbles=None,
                     latency=35e-9, planted=None, dead_logic=False):
    """Write adc_bits.txt as the bench would, with each bit's pulse placed in its window.

    A bit that decides 1 rises RISE_AFTER_EDGE after the CLK edge that starts its window
    and falls FALL_AFTER_EDGE after the next edge of that kind. d holds each record's
    traced code from latency after its sample until one period later; planted maps a
    record to a code that replaces the traced one there. bubbles maps a record to flash
    bits b2 b1 b0 that replace the traced ones. The time grid lies between the edges, so
    every crossing reads 25 ps early, the clock's as well.
    """
    count = adc_fft.WARMUP + len(inputs) + 6
    time = np.arange(0, (count + 2) * adc_fft.PERIOD, STEP) + 0.025e-9
    phase = (time - 0.2e-9) % adc_fft.PERIOD
    clk = np.where(phase < 5e-9, VDD, 0.0)
    p1e = np.where((time % adc_fft.PERIOD) < 5.2e-9, VDD, 0.0)
    edges = adc_fft.PERIOD * np.arange(1, count + 3) - 4.8e-9
    columns = {name: np.zeros_like(time) for name in adc_fft.BITS + adc_fft.CODE_BITS}
    codes = np.full(time.shape, correction.MID_CODE)
    for index, x in enumerate(inputs):
        bits = correction.trace(x)[0]
        if bubbles and index in bubbles:
            bits[8:] = bubbles[index]
        start = edges[adc_fft.WARMUP + index]
        for name, bit in zip(adc_fft.BITS, bits):
            if bit:
                window_edge = start + adc_fft.READ_DELAY[name] - 8e-9
                pulse = (time > window_edge + RISE_AFTER_EDGE) & (time < window_edge + adc_fft.PERIOD + FALL_AFTER_EDGE)
                columns[name][pulse] = VDD
        code = correction.correct(bits[np.newaxis, :])[0]
        if planted and index in planted:
            code = planted[index]
        held = (time > start + latency) & (time <= start + latency + adc_fft.PERIOD)
        codes[held] = code
    if not dead_logic:
        for weight, name in enumerate(reversed(adc_fft.CODE_BITS)):
            columns[name] = np.where((codes >> weight) & 1, VDD, 0.0)
    if garble:
        columns[garble][:] = VDD / 2
    order = ("clk",) + adc_fft.BITS + adc_fft.CODE_BITS
    columns["clk"] = clk
    names = ["time", "v(xadc.p1e)"] + [name for name in order if name != drop]
    data = [time, p1e] + [columns[name] for name in order if name != drop]
    path = tmp_path / "adc_bits.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(data))
    return path, edges


def figures(printed):
    values = {}
    for line in printed.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


# raw-bit capture and the correction reference

def test_capture_gives_the_traced_codes(tmp_path):
    inputs = np.linspace(-0.49, 0.49, adc_fft.RECORD)
    path, _ = synthetic_record(tmp_path, inputs)
    raw, windows = adc_fft.capture(adc_fft.load(path), VDD)
    codes = correction.correct(raw)
    expected = correction.correct(correction.trace(inputs))
    assert np.array_equal(codes, expected)
    assert codes[0] < 3 and codes[-1] > 60
    assert 5.7e-9 < min(windows.values()) < 5.9e-9


def test_sine_record_reaches_the_quantization_limit(tmp_path):
    path, _ = synthetic_record(tmp_path, sine_inputs())
    raw, _ = adc_fft.capture(adc_fft.load(path), VDD)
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


def test_flash_bubbles_are_decoded_and_counted(tmp_path, capsys, sdc):
    inputs = sine_inputs()
    traced = correction.trace(inputs)
    bubbles = {10: (1, 0, 1), 57: (0, 1, 0), 90: (1, 0, 0)}
    synthetic_record(tmp_path, inputs, bubbles=bubbles)
    assert adc_fft.main(["adc_fft", str(tmp_path), "--sdc", sdc]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "flash_bubbles = 3" in printed

    reference = np.loadtxt(tmp_path / "codes_reference.txt", dtype=int)
    expected = correction.correct(traced)
    for index, flash in bubbles.items():
        expected[index] += sum(flash) - traced[index, 8:].sum()
    assert np.array_equal(reference, expected)


def test_clean_record_has_no_bubbles(tmp_path, capsys, sdc):
    synthetic_record(tmp_path, sine_inputs())
    assert adc_fft.main(["adc_fft", str(tmp_path), "--sdc", sdc]) == 0
    assert "flash_bubbles = 0" in capsys.readouterr().out.splitlines()


# the logic's codes

def test_logic_codes_match_the_reference(tmp_path, capsys, sdc):
    synthetic_record(tmp_path, sine_inputs())
    assert adc_fft.main(["adc_fft", str(tmp_path), "--sdc", sdc]) == 0
    values = figures(capsys.readouterr().out)
    assert values["code_mismatches"] == 0
    assert 37.0 < values["sndr_db"] < 39.5
    codes = np.loadtxt(tmp_path / "codes.txt", dtype=int)
    assert np.array_equal(codes, correction.correct(correction.trace(sine_inputs())))


def test_code_range_is_the_logic_codes_extremes(tmp_path, capsys, sdc):
    inputs = 0.3 * sine_inputs() / 0.499
    synthetic_record(tmp_path, inputs)
    assert adc_fft.main(["adc_fft", str(tmp_path), "--sdc", sdc]) == 0
    values = figures(capsys.readouterr().out)
    codes = correction.correct(correction.trace(inputs))
    assert 0 < codes.min() and codes.max() < 63
    assert values["code_min"] == codes.min()
    assert values["code_max"] == codes.max()


def test_code_range_follows_a_planted_code(tmp_path, capsys, sdc):
    inputs = 0.3 * sine_inputs() / 0.499
    synthetic_record(tmp_path, inputs, planted={40: 63, 41: 0})
    assert adc_fft.main(["adc_fft", str(tmp_path), "--sdc", sdc]) == 0
    values = figures(capsys.readouterr().out)
    assert values["code_min"] == 0
    assert values["code_max"] == 63


def test_one_planted_code_is_one_mismatch(tmp_path, capsys, sdc):
    expected = correction.correct(correction.trace(sine_inputs()))
    synthetic_record(tmp_path, sine_inputs(), planted={40: expected[40] ^ 4})
    assert adc_fft.main(["adc_fft", str(tmp_path), "--sdc", sdc]) == 0
    values = figures(capsys.readouterr().out)
    assert values["code_mismatches"] == 1
    assert values["sndr_db"] < 37.5


def test_mismatches_count_codes_in_both_directions():
    assert adc_fft.code_mismatches([1, 2, 3, 4], [1, 2, 3, 4]) == 0
    assert adc_fft.code_mismatches([1, 5, 3, 0], [1, 2, 3, 4]) == 2
    assert adc_fft.code_mismatches([1, 2, 3, 4], [1, 5, 3, 0]) == 2
    with pytest.raises(ValueError):
        adc_fft.code_mismatches([1, 2, 3], [1, 2, 3, 4])


@pytest.mark.parametrize("latency", [25e-9, 45e-9])
def test_codes_a_cycle_off_the_latency_mismatch(tmp_path, latency):
    path, _ = synthetic_record(tmp_path, sine_inputs(), latency=latency)
    columns = adc_fft.load(path, adc_fft.CODE_BITS)
    reference = correction.correct(adc_fft.capture(columns, VDD)[0])
    codes = adc_fft.logic_codes(columns, VDD)
    assert adc_fft.code_mismatches(codes, reference) > 100
    shift = 1 if latency > 35e-9 else -1
    assert np.array_equal(codes[2:-2], reference[2 - shift:len(reference) - 2 - shift])


def test_codes_at_the_stated_latency_line_up(tmp_path):
    path, _ = synthetic_record(tmp_path, sine_inputs())
    columns = adc_fft.load(path, adc_fft.CODE_BITS)
    reference = correction.correct(adc_fft.capture(columns, VDD)[0])
    assert adc_fft.code_mismatches(adc_fft.logic_codes(columns, VDD), reference) == 0


def test_logic_that_never_acts_fails(tmp_path):
    path, _ = synthetic_record(tmp_path, sine_inputs(), dead_logic=True)
    with pytest.raises(ValueError, match="did not act"):
        adc_fft.logic_codes(adc_fft.load(path, adc_fft.CODE_BITS), VDD)


def test_missing_code_column_fails(tmp_path, sdc):
    synthetic_record(tmp_path, sine_inputs(), drop="d3")
    with pytest.raises(ValueError, match="d3"):
        adc_fft.main(["adc_fft", str(tmp_path), "--sdc", sdc])


# the logic's SDC

def test_sdc_windows(sdc):
    windows = adc_fft.read_sdc(sdc)
    assert set(windows) == set(adc_fft.BITS)
    assert windows["hi1"] == {"edge": "fall", "max": pytest.approx(6.2e-9), "min": pytest.approx(0.9e-9)}
    assert windows["lo2"]["edge"] == "rise"
    assert windows["hi4"]["edge"] == "rise"
    assert windows["lo3"]["edge"] == "fall"
    assert windows["b0"]["min"] == pytest.approx(1.1e-9)


def test_project_sdc_states_every_bit():
    from conftest import ROOT
    windows = adc_fft.read_sdc(ROOT / adc_fft.SDC)
    assert set(windows) == set(adc_fft.BITS)
    for name, window in windows.items():
        assert window["edge"] == ("rise" if name in ("hi2", "lo2", "hi4", "lo4") else "fall"), name
        assert 0 < window["min"] < window["max"] < adc_fft.PERIOD, name


def edited_sdc(tmp_path, sdc, old, new):
    text = open(sdc).read()
    assert old in text
    path = tmp_path / "edited.sdc"
    path.write_text(text.replace(old, new))
    return str(path)


def test_sdc_without_a_bit_fails(tmp_path, sdc):
    path = edited_sdc(tmp_path, sdc, "set_input_delay -clock clk -min 0.90 [get_ports {raw[4]}]\n", "")
    with pytest.raises(ValueError, match=r"-min .*raw\[4\] \(hi4\)"):
        adc_fft.read_sdc(path)


def test_sdc_with_a_garbled_number_fails(tmp_path, sdc):
    path = edited_sdc(tmp_path, sdc, "-max 6.20 [get_ports {raw[9]}]", "-max 6.2O [get_ports {raw[9]}]")
    with pytest.raises(ValueError, match="not a number"):
        adc_fft.read_sdc(path)


def test_sdc_with_a_wildcard_fails(tmp_path, sdc):
    path = edited_sdc(tmp_path, sdc, "{raw[0]}]", "{raw[*]}]")
    with pytest.raises(ValueError, match="stated form"):
        adc_fft.read_sdc(path)


def test_sdc_with_a_bit_on_both_edges_fails(tmp_path, sdc):
    path = edited_sdc(tmp_path, sdc, "-clock_fall -min 0.90 [get_ports {raw[5]}]", "-min 0.90 [get_ports {raw[5]}]")
    with pytest.raises(ValueError, match="both CLK edges"):
        adc_fft.read_sdc(path)


def test_missing_sdc_fails(tmp_path):
    with pytest.raises(OSError):
        adc_fft.read_sdc(str(tmp_path / "none.sdc"))


# margins

WINDOW = {"edge": "fall", "max": 6.0e-9, "min": 1.0e-9}


def pulses(time, edges, rise, fall):
    """A 1 from rise after each edge to fall after the next one."""
    wave = np.zeros_like(time)
    for edge in edges[:-1]:
        wave[(time > edge + rise) & (time < edge + adc_fft.PERIOD + fall)] = VDD
    return wave


def test_margins_of_known_edges():
    time = np.arange(0, 200e-9, 0.01e-9) + 0.005e-9
    edges = 10e-9 * np.arange(1, 20)
    wave = pulses(time, edges, 5.2e-9, 1.7e-9)
    setup, hold = adc_fft.bit_margins(time, wave, VDD / 2, edges, WINDOW, 0.0)
    assert setup == pytest.approx(0.8e-9, abs=0.01e-9)
    assert hold == pytest.approx(0.7e-9, abs=0.01e-9)


def test_margin_takes_the_latest_rise_and_the_earliest_fall():
    time = np.arange(0, 200e-9, 0.01e-9) + 0.005e-9
    edges = 10e-9 * np.arange(1, 20)
    wave = pulses(time, edges, 5.2e-9, 1.7e-9)
    wave[(time > edges[7] + 5.2e-9) & (time < edges[7] + 5.7e-9)] = 0.0
    wave[(time > edges[12] + 1.2e-9) & (time < edges[12] + 1.7e-9)] = 0.0
    setup, hold = adc_fft.bit_margins(time, wave, VDD / 2, edges, WINDOW, 0.0)
    assert setup == pytest.approx(0.3e-9, abs=0.01e-9)
    assert hold == pytest.approx(0.2e-9, abs=0.01e-9)


def test_change_before_the_start_is_left_out():
    time = np.arange(0, 200e-9, 0.01e-9) + 0.005e-9
    edges = 10e-9 * np.arange(1, 20)
    wave = pulses(time, edges, 5.2e-9, 1.7e-9)
    wave[(time > edges[1] + 1.1e-9) & (time < edges[1] + 1.7e-9)] = 0.0
    _, hold = adc_fft.bit_margins(time, wave, VDD / 2, edges, WINDOW, edges[3])
    assert hold == pytest.approx(0.7e-9, abs=0.01e-9)


def test_bit_that_never_changes_has_no_margin():
    time = np.arange(0, 200e-9, 0.01e-9)
    edges = 10e-9 * np.arange(1, 20)
    assert adc_fft.bit_margins(time, np.zeros_like(time), VDD / 2, edges, WINDOW, 0.0) is None


@pytest.mark.parametrize("first, second", [
    ((0.3e-9, 0.6e-9), (0.5e-9, 0.2e-9)),
    ((0.5e-9, 0.2e-9), (0.3e-9, 0.6e-9)),
])
def test_worst_margins_in_both_orders(capsys, first, second):
    adc_fft.print_margins({"hi1": first, "lo1": second, "b2": None})
    values = figures(capsys.readouterr().out)
    assert values["bit_setup_margin_ns"] == pytest.approx(0.3)
    assert values["bit_hold_margin_ns"] == pytest.approx(0.2)
    assert values["setup_margin_hi1_ns"] == pytest.approx(first[0] * 1e9)
    assert values["hold_margin_lo1_ns"] == pytest.approx(second[1] * 1e9)
    assert values["bits_without_window"] == 1
    assert "setup_margin_b2_ns" not in values


def test_no_bit_changing_fails():
    with pytest.raises(ValueError, match="no raw bit"):
        adc_fft.print_margins({name: None for name in adc_fft.BITS})


def test_record_margins_against_the_sdc(tmp_path, capsys, sdc):
    synthetic_record(tmp_path, sine_inputs())
    assert adc_fft.main(["adc_fft", str(tmp_path), "--sdc", sdc]) == 0
    values = figures(capsys.readouterr().out)
    assert values["setup_margin_hi1_ns"] == pytest.approx(6.2 - 5.5, abs=0.01)
    assert values["setup_margin_hi2_ns"] == pytest.approx(6.2 - 5.5, abs=0.01)
    assert values["hold_margin_hi2_ns"] == pytest.approx(1.3 - 0.9, abs=0.01)
    assert values["hold_margin_b1_ns"] == pytest.approx(1.3 - 1.1, abs=0.01)
    assert values["bit_setup_margin_ns"] == pytest.approx(0.7, abs=0.01)
    assert values["bit_hold_margin_ns"] == pytest.approx(0.2, abs=0.01)
    assert values["bits_without_window"] == 0


def test_source_clock_schedule_for_records_without_clk(tmp_path, capsys, sdc):
    # the synthetic CLK falls at 5.2 + 10k ns and the source's at 10 + 10k ns, so stage 1
    # rises 0.675 ns after a source edge, inside its hold window, and resets 6.475 ns after one
    synthetic_record(tmp_path, sine_inputs(), drop="clk")
    assert adc_fft.main(["adc_fft", str(tmp_path), "--sdc", sdc, "--margins-only", "--source-clock"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["setup_margin_hi1_ns"] == pytest.approx(6.2 - 6.475, abs=0.01)
    assert values["hold_margin_hi1_ns"] == pytest.approx(0.675 - 0.9, abs=0.01)


def test_record_without_clk_fails(tmp_path, sdc):
    synthetic_record(tmp_path, sine_inputs(), drop="clk")
    with pytest.raises(ValueError, match="clk"):
        adc_fft.main(["adc_fft", str(tmp_path), "--sdc", sdc])
