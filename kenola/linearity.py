import numpy as np

REFERENCES = ("end-point", "best-fit")


def histogram(codes, bits=6):
    """Hits per code of a record of output codes (0 to 2**bits - 1)."""
    try:
        record = np.asarray(codes)
    except (TypeError, ValueError) as error:
        raise ValueError(f"codes are not an array: {error}") from error
    if record.ndim != 1 or record.size == 0:
        raise ValueError(f"codes must be a non-empty 1-D record, got shape {record.shape}")
    if record.dtype.kind not in "iuf":
        raise ValueError(f"codes must be numbers, got dtype {record.dtype}")
    if record.dtype.kind == "f" and not np.all(np.isfinite(record) & (record == np.round(record))):
        raise ValueError("codes hold NaN or fractional values")
    record = record.astype(np.int64)
    size = 2**bits
    if record.min() < 0 or record.max() >= size:
        raise ValueError(f"codes run from {record.min()} to {record.max()}, outside 0 to {size - 1}")
    return np.bincount(record, minlength=size)


def _counts(counts):
    try:
        hits = np.asarray(counts, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"histogram is not numeric: {error}") from error
    if hits.ndim != 1 or hits.size < 4:
        raise ValueError(f"histogram must be 1-D with at least 4 codes, got shape {hits.shape}")
    if not np.all(np.isfinite(hits)) or np.any(hits < 0):
        raise ValueError("histogram holds NaN or negative counts")
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the record does not reach both end codes, so the end transitions are unknown")
    if np.sum(hits[1:-1]) == 0:
        raise ValueError("the record holds no inner codes")
    return hits


def ramp_transitions(counts):
    """Transition levels T[1..M-1] of a slow uniform ramp, in samples from its start."""
    hits = _counts(counts)
    return np.cumsum(hits)[:-1]


def sine_transitions(counts):
    """Transition levels T[1..M-1] of a sine that overdrives both ends, in units of its amplitude."""
    hits = _counts(counts)
    cumulative = np.cumsum(hits)[:-1] / np.sum(hits)
    return -np.cos(np.pi * cumulative)


def from_transitions(transitions, reference="end-point"):
    """DNL and INL in LSB from the transition levels T[1..M-1] of an M-code converter.

    The LSB and the straight line come from the first and last transitions
    (end-point) or from a least-squares line through all of them (best-fit).
    DNL covers the inner codes 1..M-2, and INL covers every transition k,
    the lower edge of code k.
    """
    if reference not in REFERENCES:
        raise ValueError(f"reference must be one of {REFERENCES}, got {reference!r}")
    levels = np.asarray(transitions, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or not np.all(np.isfinite(levels)):
        raise ValueError("transitions must be a finite 1-D array of at least 3 levels")
    if np.any(np.diff(levels) < 0):
        raise ValueError("transitions are not monotonic")

    index = np.arange(1, levels.size + 1)
    if reference == "end-point":
        lsb = (levels[-1] - levels[0]) / (levels.size - 1)
        line = levels[0] + lsb * (index - 1)
    else:
        lsb, offset = np.polyfit(index, levels, 1)
        line = offset + lsb * index
    if not lsb > 0:
        raise ValueError("transitions span no range, so the LSB is undefined")

    widths = np.diff(levels)
    dnl = widths / lsb - 1
    inl = (levels - line) / lsb
    inner = np.arange(1, levels.size)
    return {
        "reference": reference,
        "codes": inner,
        "dnl": dnl,
        "transitions": index,
        "inl": inl,
        "missing_codes": [int(code) for code in inner[widths == 0]],
        "dnl_max": float(np.max(dnl)),
        "dnl_min": float(np.min(dnl)),
        "inl_max": float(np.max(inl)),
        "inl_min": float(np.min(inl)),
        "dnl_worst": float(dnl[np.argmax(np.abs(dnl))]),
        "inl_worst": float(inl[np.argmax(np.abs(inl))]),
    }


def ramp_linearity(counts, reference="end-point"):
    return from_transitions(ramp_transitions(counts), reference)


def sine_linearity(counts, reference="end-point"):
    return from_transitions(sine_transitions(counts), reference)
