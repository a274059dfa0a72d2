import numpy as np

from kenola.series import finite_series


def best_fit(x, y, full_scale=None):
    """Least-squares line through (x, y) and the largest deviation of y from it.

    Returns a dict with slope, intercept, max_deviation (absolute, in y units),
    max_deviation_x (where it occurs) and max_deviation_pct (percent of
    full_scale, None when no full scale is given).
    """
    x = finite_series(x, "x")
    y = finite_series(y, "y")
    if x.size != y.size:
        raise ValueError(f"x has {x.size} points and y has {y.size}")
    if x.size < 3:
        raise ValueError(f"{x.size} points are too few for a line and its deviation, at least 3 are needed")
    if np.ptp(x) == 0:
        raise ValueError("x does not vary, so no slope can be fitted")
    if full_scale is not None and not (np.isfinite(full_scale) and full_scale > 0):
        raise ValueError(f"full scale must be positive, got {full_scale!r}")

    centre = x.mean()
    slope = float(np.sum((x - centre) * (y - y.mean())) / np.sum((x - centre) ** 2))
    intercept = float(y.mean() - slope * centre)
    deviation = y - (slope * x + intercept)
    worst = int(np.argmax(np.abs(deviation)))
    largest = float(abs(deviation[worst]))
    return {
        "slope": slope,
        "intercept": intercept,
        "max_deviation": largest,
        "max_deviation_x": float(x[worst]),
        "max_deviation_pct": None if full_scale is None else 100.0 * largest / full_scale,
    }
