import numpy as np
import pytest

from kenola.gain import best_fit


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
