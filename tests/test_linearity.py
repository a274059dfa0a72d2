import numpy as np
import pytest

from kenola.linearity import from_transitions, histogram, ramp_linearity, sine_linearity

CODES = 64


def ideal_counts(per_code=100):
    counts = np.full(CODES, per_code)
    counts[0] = counts[-1] = per_code // 2
    return counts


def quantize(level, transitions):
    """Code for each level, where transitions[k - 1] is the lower edge of code k."""
    return np.searchsorted(transitions, level, side="right")


def sine_codes(transitions, n=2**20, amplitude=33.0):
    level = amplitude * np.sin(2 * np.pi * 100003 * np.arange(n) / n) + 32
    return quantize(level, transitions)


def test_ideal_ramp_codes():
    ramp = (np.arange(-38400, 38400) + 0.5) / 64000
    codes = np.clip(np.floor(64 * ramp + 32), 0, 63).astype(int)
    figures = ramp_linearity(histogram(codes))
    assert np.max(np.abs(figures["dnl"])) < 1e-9
    assert np.max(np.abs(figures["inl"])) < 1e-9
    assert figures["missing_codes"] == []
    assert figures["reference"] == "end-point"
    assert figures["codes"].tolist() == list(range(1, 63))
    assert figures["transitions"].tolist() == list(range(1, 64))


@pytest.mark.parametrize("reference", ["end-point", "best-fit"])
def test_ideal_ramp_histogram(reference):
    figures = ramp_linearity(ideal_counts(), reference)
    assert np.allclose(figures["dnl"], 0, atol=1e-12)
    assert np.allclose(figures["inl"], 0, atol=1e-12)
    assert figures["reference"] == reference


def test_wide_code():
    counts = ideal_counts()
    counts[20] += 25
    counts[21] -= 25
    figures = ramp_linearity(counts)
    dnl = dict(zip(figures["codes"].tolist(), figures["dnl"]))
    inl = dict(zip(figures["transitions"].tolist(), figures["inl"]))
    assert dnl[20] == pytest.approx(0.25, abs=1e-12)
    assert dnl[21] == pytest.approx(-0.25, abs=1e-12)
    assert all(abs(value) < 1e-12 for code, value in dnl.items() if code not in (20, 21))
    assert inl[21] == pytest.approx(0.25, abs=1e-12)
    assert all(abs(value) < 1e-12 for edge, value in inl.items() if edge != 21)


def test_wide_code_best_fit():
    counts = ideal_counts()
    counts[20] += 25
    counts[21] -= 25
    figures = ramp_linearity(counts, "best-fit")
    assert figures["dnl"][19] == pytest.approx(0.25, abs=0.005)
    assert figures["dnl"][20] == pytest.approx(-0.25, abs=0.005)
    assert figures["inl_max"] == pytest.approx(0.25, abs=0.01)


@pytest.mark.parametrize("first, last", [(30, -40), (-40, 30)])
def test_worst_dnl_in_either_order(first, last):
    counts = ideal_counts()
    counts[10] += first
    counts[11] -= first
    counts[50] += last
    counts[51] -= last
    figures = ramp_linearity(counts)
    assert figures["dnl_worst"] == pytest.approx(-0.4, abs=1e-12)
    assert figures["dnl_max"] == pytest.approx(0.4, abs=1e-12)
    assert figures["dnl_min"] == pytest.approx(-0.4, abs=1e-12)
    assert figures["inl_worst"] == pytest.approx(-0.4, abs=1e-12)


def test_missing_code():
    counts = ideal_counts()
    counts[34] += counts[33]
    counts[33] = 0
    figures = ramp_linearity(counts)
    assert figures["missing_codes"] == [33]
    assert figures["dnl"][32] == pytest.approx(-1.0, abs=1e-12)
    assert figures["dnl"][33] == pytest.approx(1.0, abs=1e-12)


def test_ideal_sine():
    figures = sine_linearity(histogram(sine_codes(np.arange(1.0, 64.0))))
    assert np.max(np.abs(figures["dnl"])) < 0.002
    assert np.max(np.abs(figures["inl"])) < 0.002
    assert figures["missing_codes"] == []


def test_sine_with_moved_transition():
    transitions = np.arange(1.0, 64.0)
    transitions[19] += 0.3
    figures = sine_linearity(histogram(sine_codes(transitions)))
    assert figures["dnl"][18] == pytest.approx(0.3, abs=0.005)
    assert figures["dnl"][19] == pytest.approx(-0.3, abs=0.005)
    assert figures["inl"][19] == pytest.approx(0.3, abs=0.005)


def test_sine_with_missing_code():
    transitions = np.arange(1.0, 64.0)
    transitions[40] = transitions[39]
    figures = sine_linearity(histogram(sine_codes(transitions)))
    assert figures["missing_codes"] == [40]
    assert figures["dnl"][39] == pytest.approx(-1.0, abs=1e-12)


def test_record_short_of_an_end_code_raises():
    counts = ideal_counts()
    counts[-1] = 0
    with pytest.raises(ValueError, match="end codes"):
        ramp_linearity(counts)
    with pytest.raises(ValueError, match="end codes"):
        sine_linearity(counts)


@pytest.mark.parametrize("codes", [
    [],
    [0, 1, 64],
    [0, -1, 2],
    [0.0, 1.5, 2.0],
    [0.0, np.nan, 2.0],
    np.zeros((4, 4), dtype=int),
    ["a", "b"],
])
def test_bad_codes_raise(codes):
    with pytest.raises(ValueError):
        histogram(codes)


@pytest.mark.parametrize("counts", [
    [10, 10, np.nan, 10, 10],
    [10, 10, -1, 10, 10],
    [10, 10],
    np.ones((4, 4)),
])
def test_bad_histogram_raises(counts):
    with pytest.raises(ValueError):
        ramp_linearity(counts)


def test_bad_reference_or_transitions_raise():
    with pytest.raises(ValueError):
        ramp_linearity(ideal_counts(), "middle")
    with pytest.raises(ValueError):
        from_transitions([1.0, 3.0, 2.0, 4.0])
    with pytest.raises(ValueError):
        from_transitions([1.0, 1.0, 1.0, 1.0])
