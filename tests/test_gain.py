import numpy as np
import pytest

from kenola.gain import best_fit, grouped_fit


@pytest.mark.parametrize("slope", [2.0, -2.0, 1.97])
def test_straight_line(slope):
    x = np.linspace(-0.25, 0.25, 41)
    fit = best_fit(x, slope * x + 0.013, full_scale=1.0)
    assert fit["slope"] == pytest.approx(slope, abs=1e-12)
    assert fit["intercept"] == pytest.approx(0.013, abs=1e-12)
    assert fit["max_deviation"] < 1e-12
    assert fit["max_deviation_pct"] < 1e-10


def test_symmetric_bow():
    x = np.linspace(-0.25, 0.25, 51)
    bow = 0.08
    fit = best_fit(x, -2.0 * x + bow * x**2, full_scale=0.5)
    mean_square = np.mean(x**2)
    assert fit["slope"] == pytest.approx(-2.0, abs=1e-12)
    assert fit["intercept"] == pytest.approx(bow * mean_square, abs=1e-12)
    assert fit["max_deviation"] == pytest.approx(bow * (0.25**2 - mean_square), rel=1e-9)
    assert abs(fit["max_deviation_x"]) == 0.25
    assert fit["max_deviation_pct"] == pytest.approx(100 * fit["max_deviation"] / 0.5, rel=1e-12)


@pytest.mark.parametrize("bump", [0.01, -0.01])
@pytest.mark.parametrize("position", [0, -1])
def test_single_bump_at_either_end(position, bump):
    x = np.linspace(-0.25, 0.25, 51)
    y = 2.0 * x
    y[position] += bump
    fit = best_fit(x, y)

    offset = x[position] - x.mean()
    spread = np.sum((x - x.mean()) ** 2)
    assert fit["slope"] == pytest.approx(2.0 + bump * offset / spread, abs=1e-12)
    assert fit["max_deviation"] == pytest.approx(abs(bump) * (1 - 1 / x.size - offset**2 / spread), rel=1e-9)
    assert fit["max_deviation_x"] == x[position]
    assert fit["max_deviation_pct"] is None


@pytest.mark.parametrize("x, y", [
    ([0.0, 1.0], [0.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 4.0]),
    ([0.0, np.nan, 2.0], [0.0, 2.0, 4.0]),
    ([1.0, 1.0, 1.0], [0.0, 2.0, 4.0]),
    (np.zeros((3, 2)), np.zeros((3, 2))),
    (["a", "b", "c"], [0.0, 2.0, 4.0]),
])
def test_bad_input_raises(x, y):
    with pytest.raises(ValueError):
        best_fit(x, y)


def test_bad_full_scale_raises():
    with pytest.raises(ValueError):
        best_fit([0.0, 1.0, 2.0], [0.0, 2.0, 4.0], full_scale=0.0)


def test_grouped_fit_one_slope_per_code():
    x = np.linspace(-0.45, 0.45, 18)
    code = np.where(x > 0.12, 1, np.where(x < -0.12, -1, 0))
    y = -1.96 * x + 0.23 * code + 0.002
    fit = grouped_fit(x, y, code)
    assert fit["slope"] == pytest.approx(-1.96, abs=1e-12)
    assert fit["intercepts"][1] - fit["intercepts"][0] == pytest.approx(0.23, abs=1e-12)
    assert fit["max_deviation"] < 1e-12
    assert sum(fit["points"].values()) == 18


def test_grouped_fit_needs_spread_within_groups():
    with pytest.raises(ValueError):
        grouped_fit([0.0, 1.0, 2.0], [0.0, 2.0, 4.0], [0, 1, 2])


def test_stage1_levels_read_from_a_synthetic_record():
    from kenola import stage1_gain

    vdd = 1.8
    time = np.arange(0, 442e-9, 10e-12)
    phase = np.mod(time, 10e-9)
    levels = np.linspace(-0.45, 0.44, stage1_gain.LEVELS)
    level = np.clip(np.floor((time - stage1_gain.FIRST_LEVEL_NS * 1e-9) / 10e-9), 0, stage1_gain.LEVELS - 1).astype(int)
    held = 0.95 * levels[level]
    code = np.where(held > 0.12, 1, np.where(held < -0.12, -1, 0))
    # the residue of a sample appears one phase after the sample is held
    shifted = np.clip(np.floor((time - (stage1_gain.FIRST_LEVEL_NS + 8) * 1e-9) / 10e-9), 0, stage1_gain.LEVELS - 1).astype(int)
    amplified = 0.95 * levels[shifted]
    amplified_code = np.where(amplified > 0.12, 1, np.where(amplified < -0.12, -1, 0))
    residue = -1.97 * amplified + 0.236 * amplified_code
    columns = {
        "time": time,
        "hp": 0.95 + held / 2, "hn": 0.95 - held / 2,
        "o1p": 0.85 + residue / 2, "o1n": 0.85 - residue / 2,
        "p2e": np.where((phase > 0.3e-9) & (phase < 4.7e-9), vdd, 0.0),
        "p1e": np.where((phase > 5.3e-9) & (phase < 9.7e-9), vdd, 0.0),
        "s1p": np.where(amplified_code > 0, vdd, 0.0),
        "s1n": np.where(amplified_code < 0, vdd, 0.0),
    }
    read = stage1_gain.read_levels(columns, vdd)
    fit = grouped_fit(read["held"], read["residue"], read["code"])
    assert read["held"] == pytest.approx(0.95 * levels, abs=1e-9)
    assert fit["slope"] == pytest.approx(-1.97, abs=1e-9)
    assert read["held_cm"] == pytest.approx(0.95)
    assert read["residue_cm"] == pytest.approx(0.85)
