import numpy as np

STAGES = 4
FLASH_BITS = 3
RAW_BITS = 2 * STAGES + FLASH_BITS
CODE_MAX = 63
MID_CODE = 30
STAGE_WEIGHTS = (16, 8, 4, 2)
RAW_NAMES = ("hi1", "lo1", "hi2", "lo2", "hi3", "lo3", "hi4", "lo4", "b2", "b1", "b0")


def check_raw(raw):
    """Validate an N x 11 record of raw bits and return it as an int array."""
    try:
        bits = np.asarray(raw)
    except (TypeError, ValueError) as error:
        raise ValueError(f"raw record is not an array: {error}") from error
    if bits.ndim != 2 or bits.shape[1] != RAW_BITS:
        raise ValueError(f"raw record must be N x {RAW_BITS}, got shape {bits.shape}")
    if bits.shape[0] == 0:
        raise ValueError("raw record is empty")
    if bits.dtype.kind not in "biuf":
        raise ValueError(f"raw bits must be numbers, got dtype {bits.dtype}")
    bad = ~np.isin(bits, (0, 1))
    if np.any(bad):
        row, column = np.argwhere(bad)[0]
        raise ValueError(f"row {row}: {RAW_NAMES[column]} is {bits[row, column]!r}, not 0 or 1")
    bits = bits.astype(int)

    stages = bits[:, : 2 * STAGES].reshape(-1, STAGES, 2)
    both = np.argwhere((stages[:, :, 0] == 1) & (stages[:, :, 1] == 1))
    if both.size:
        row, stage = both[0]
        raise ValueError(f"row {row}: stage {stage + 1} has hi and lo both set")

    return bits


def flash_bubbles(raw):
    """Number of records whose flash bits b2 b1 b0 are not a thermometer code.

    A bubble is decoded as its count of ones, as the alignment logic does, so a
    metastable flash decision moves that code by at most one LSB.
    """
    bits = check_raw(raw)
    b2, b1, b0 = bits[:, 2 * STAGES], bits[:, 2 * STAGES + 1], bits[:, 2 * STAGES + 2]
    return int(np.count_nonzero((b2 > b1) | (b1 > b0)))


def decisions(raw):
    """Stage decisions D1..D4 (N x 4, each -1, 0 or +1) and flash count F (N)."""
    bits = check_raw(raw)
    stages = bits[:, : 2 * STAGES].reshape(-1, STAGES, 2)
    return stages[:, :, 0] - stages[:, :, 1], bits[:, 2 * STAGES:].sum(axis=1)


def correct(raw):
    """1-bit-overlap correction of raw records into 6-bit offset-binary codes."""
    stage_decisions, flash = decisions(raw)
    code = MID_CODE + stage_decisions @ np.array(STAGE_WEIGHTS) + flash
    return np.clip(code, 0, CODE_MAX)


def trace(x, vref=0.5, gain=2.0, offsets=None):
    """Raw bits of an ideal pipeline for differential inputs x (V), N x 11.

    Each stage resolves D = +1 at or above vref/4, -1 below -vref/4 and 0
    between, and passes on gain * (v - D * vref / 2), which is 2 v - D vref at
    the nominal gain. The flash compares the last residue with +vref/2, 0 and
    -vref/2. Residues are taken in the next stage's own frame, after the
    crossed connection that undoes the sign of the MDAC. gain is one value or
    one per stage, and offsets (V) shift the 11 thresholds in raw-bit order.
    """
    inputs = np.atleast_1d(np.asarray(x, dtype=float))
    if inputs.ndim != 1 or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ValueError("x must be a finite scalar or 1-D array")
    if not vref > 0:
        raise ValueError(f"vref must be positive, got {vref!r}")
    try:
        gains = np.broadcast_to(np.asarray(gain, dtype=float), (STAGES,))
    except ValueError as error:
        raise ValueError(f"gain must be one value or {STAGES}, got {gain!r}") from error
    if not np.all(np.isfinite(gains) & (gains > 0)):
        raise ValueError(f"gain must be positive, got {gain!r}")
    shifts = np.zeros(RAW_BITS) if offsets is None else np.asarray(offsets, dtype=float)
    if shifts.shape != (RAW_BITS,) or not np.all(np.isfinite(shifts)):
        raise ValueError(f"offsets must hold {RAW_BITS} finite values in raw-bit order")

    raw = np.zeros((inputs.size, RAW_BITS), dtype=int)
    residue = inputs.copy()
    for stage in range(STAGES):
        hi = residue >= vref / 4 + shifts[2 * stage]
        lo = residue < -vref / 4 + shifts[2 * stage + 1]
        raw[:, 2 * stage] = hi
        raw[:, 2 * stage + 1] = lo
        residue = gains[stage] * (residue - (hi.astype(int) - lo.astype(int)) * vref / 2)

    flash_thresholds = (vref / 2, 0.0, -vref / 2)
    for k, threshold in enumerate(flash_thresholds):
        raw[:, 2 * STAGES + k] = residue >= threshold + shifts[2 * STAGES + k]
    return raw
