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


def grouped_fit(x, y, groups):
    """Least-squares slope of y on x with one intercept for each group.

    Returns a dict with slope, intercepts (group to intercept), max_deviation
    (absolute, in y units) and points (group to point count).
    """
    x = finite_series(x, "x")
    y = finite_series(y, "y")
    groups = np.asarray(groups)
    if not x.size == y.size == groups.size:
        raise ValueError(f"x, y and groups have {x.size}, {y.size} and {groups.size} points")
    labels = sorted(set(groups.tolist()))
    centred_x = np.empty_like(x)
    centred_y = np.empty_like(y)
    for label in labels:
        member = groups == label
        centred_x[member] = x[member] - x[member].mean()
        centred_y[member] = y[member] - y[member].mean()
    spread = float(np.sum(centred_x**2))
    if x.size - len(labels) < 2 or spread == 0:
        raise ValueError("too few points within the groups to fit a common slope")
    slope = float(np.sum(centred_x * centred_y) / spread)
    intercepts = {label: float(np.mean(y[groups == label] - slope * x[groups == label])) for label in labels}
    deviation = centred_y - slope * centred_x
    return {
        "slope": slope,
        "intercepts": intercepts,
        "max_deviation": float(np.max(np.abs(deviation))),
        "points": {label: int(np.sum(groups == label)) for label in labels},
    }
