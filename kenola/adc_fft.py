"""Raw-bit capture, correction and spectrum of the whole-converter transient.

Reads adc_bits.txt that benches/adc_fft.sp writes in $SIGNOFF_DIR (or the folder
given as the first argument) and prints sndr_db, sfdr_db, enob, the number of
flash bubbles and the raw bits' valid windows as "name = number" lines.
"""

import os
import sys

import numpy as np

from kenola import correction, spectrum

RECORD = 128
SIGNAL_BIN = 25
PERIOD = 10e-9
WARMUP = 5
BITS = ("hi1", "lo1", "hi2", "lo2", "hi3", "lo3", "hi4", "lo4", "b2", "b1", "b0")

# read instant of each bit after its sample's p1e edge: stage k decides
# about 5k ns later and holds for about 4.5 ns, the flash 25 ns later
READ_DELAY = {
    "hi1": 8e-9, "lo1": 8e-9, "hi2": 13e-9, "lo2": 13e-9,
    "hi3": 18e-9, "lo3": 18e-9, "hi4": 23e-9, "lo4": 23e-9,
    "b2": 28e-9, "b1": 28e-9, "b0": 28e-9,
}


def load(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = np.loadtxt(handle)
    if rows.ndim != 2 or rows.shape[0] < 100:
        raise ValueError(f"{path}: too few rows for a transient record")
    names = [name.lower() for name in header]
    if len(names) != rows.shape[1]:
        raise ValueError(f"{path}: header has {len(names)} names for {rows.shape[1]} columns")
    columns = {}
    for index, name in enumerate(names):
        key = name.replace("v(", "").replace(")", "").replace("xadc.", "")
        columns[key] = rows[:, index]
    missing = [name for name in ("time", "p1e") + BITS if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    return columns


def falling_edges(time, wave, level):
    above = wave > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def valid_window(time, wave, level, instant):
    """Time from the last crossing before instant to the first one after it."""
    crossings = np.nonzero(np.diff(wave > level))[0]
    edges = time[crossings]
    before = edges[edges < instant]
    after = edges[edges > instant]
    start = before[-1] if before.size else time[0]
    end = after[0] if after.size else time[-1]
    return start, end


def capture(columns, vdd):
    time = columns["time"]
    level = vdd / 2
    edges = falling_edges(time, columns["p1e"], level)
    if edges.size < WARMUP + RECORD:
        raise ValueError(f"only {edges.size} p1e edges, need {WARMUP + RECORD}")
    instants = edges[WARMUP:WARMUP + RECORD]
    raw = np.zeros((RECORD, len(BITS)), dtype=int)
    windows = {}
    for column, name in enumerate(BITS):
        wave = columns[name]
        reads = instants + READ_DELAY[name]
        if reads[-1] > time[-1]:
            raise ValueError(f"record ends before the last read of {name}")
        values = np.interp(reads, time, wave)
        unclear = np.abs(values - level) < 0.3 * vdd
        if unclear.any():
            raise ValueError(f"{name}: {unclear.sum()} reads between logic levels")
        raw[:, column] = values > level
        shortest = np.inf
        for read in reads[values > level]:
            start, end = valid_window(time, wave, level, read)
            shortest = min(shortest, end - start)
        windows[name] = shortest
    return raw, windows


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("adc_fft: no run folder (SIGNOFF_DIR unset and no argument)")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    columns = load(os.path.join(folder, "adc_bits.txt"))
    raw, windows = capture(columns, vdd)
    codes = correction.correct(raw)
    bubbles = correction.flash_bubbles(raw)
    np.savetxt(os.path.join(folder, "codes.txt"), codes, fmt="%d")
    result = spectrum.analyze(codes, SIGNAL_BIN)
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"sfdr_db = {result['sfdr_db']:.3f}")
    print(f"enob = {result['enob']:.3f}")
    print(f"codes_min = {int(codes.min())}")
    print(f"codes_max = {int(codes.max())}")
    print(f"flash_bubbles = {bubbles}")
    finite = [value for value in windows.values() if np.isfinite(value)]
    if finite:
        print(f"bit_window_min_ns = {min(finite) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
