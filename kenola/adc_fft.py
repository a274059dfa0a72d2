"""Codes, spectrum and raw-bit timing of the whole-converter transient.

Reads adc_bits.txt that benches/adc_fft.sp writes in $SIGNOFF_DIR, or in the folder
given as the first argument, and prints its figures as "name = number" lines.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

from kenola import correction, spectrum

RECORD = 128
SIGNAL_BIN = 25
PERIOD = 10e-9
WARMUP = 5
BITS = ("hi1", "lo1", "hi2", "lo2", "hi3", "lo3", "hi4", "lo4", "b2", "b1", "b0")
CODE_BITS = ("d5", "d4", "d3", "d2", "d1", "d0")
SDC = "flow/kenola_align.sdc"

# read instant of each bit after its sample's p1e edge: stage k decides
# about 5k ns later and holds for about 4.5 ns, the flash 25 ns later
READ_DELAY = {
    "hi1": 8e-9, "lo1": 8e-9, "hi2": 13e-9, "lo2": 13e-9,
    "hi3": 18e-9, "lo3": 18e-9, "hi4": 23e-9, "lo4": 23e-9,
    "b2": 28e-9, "b1": 28e-9, "b0": 28e-9,
}

# d holds a sample's code from the CLK rising edge 35 ns after it to the one at 45 ns;
# read it at 38 ns so that the last record ends inside the 1.37 us transient
CODE_DELAY = 38e-9

# CLK source crossings at vdd/2, for records written without the CLK node
SOURCE_RISE = 5e-9
SOURCE_FALL = 10e-9


def load(path, extra=()):
    """Columns of a wrdata file by name; time, p1e, the raw bits and extra must be there."""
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
    missing = [name for name in ("time", "p1e") + BITS + tuple(extra) if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    return columns


def crossings(time, wave, level, rising):
    """Interpolated times at which wave crosses level upwards (rising) or downwards."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, wave, level):
    return crossings(time, wave, level, rising=False)


def valid_window(time, wave, level, instant):
    """Time from the last crossing before instant to the first one after it."""
    changes = np.nonzero(np.diff(wave > level))[0]
    edges = time[changes]
    before = edges[edges < instant]
    after = edges[edges > instant]
    start = before[-1] if before.size else time[0]
    end = after[0] if after.size else time[-1]
    return start, end


def sample_instants(columns, vdd, records=RECORD):
    edges = falling_edges(columns["time"], columns["p1e"], vdd / 2)
    if edges.size < WARMUP + records:
        raise ValueError(f"only {edges.size} p1e edges, need {WARMUP + records}")
    return edges[WARMUP:WARMUP + records]


def read_levels(time, wave, reads, level, vdd, name):
    if reads[-1] > time[-1]:
        raise ValueError(f"record ends before the last read of {name}")
    values = np.interp(reads, time, wave)
    unclear = np.abs(values - level) < 0.3 * vdd
    if unclear.any():
        raise ValueError(f"{name}: {unclear.sum()} reads between logic levels")
    return values > level


def capture(columns, vdd, records=RECORD):
    """Raw bits of each record, read inside their windows, and each bit's shortest window."""
    time = columns["time"]
    level = vdd / 2
    instants = sample_instants(columns, vdd, records)
    raw = np.zeros((records, len(BITS)), dtype=int)
    windows = {}
    for column, name in enumerate(BITS):
        wave = columns[name]
        ones = read_levels(time, wave, instants + READ_DELAY[name], level, vdd, name)
        raw[:, column] = ones
        shortest = np.inf
        for read in (instants + READ_DELAY[name])[ones]:
            start, end = valid_window(time, wave, level, read)
            shortest = min(shortest, end - start)
        windows[name] = shortest
    return raw, windows


def logic_codes(columns, vdd, records=RECORD):
    """Codes of the alignment logic, d read CODE_DELAY after each sample's p1e edge."""
    time = columns["time"]
    level = vdd / 2
    for name in CODE_BITS:
        if name not in columns:
            raise ValueError(f"missing column {name} of the logic's output")
    if all(np.ptp(columns[name]) < 0.5 * vdd for name in CODE_BITS):
        raise ValueError("d never changes in the run, so the alignment logic did not act")
    reads = sample_instants(columns, vdd, records) + CODE_DELAY
    codes = np.zeros(records, dtype=int)
    for name in CODE_BITS:
        codes = 2 * codes + read_levels(time, columns[name], reads, level, vdd, name)
    return codes


def code_mismatches(codes, reference):
    codes = np.asarray(codes)
    reference = np.asarray(reference)
    if codes.shape != reference.shape:
        raise ValueError(f"{codes.shape} codes against {reference.shape} reference codes")
    return int(np.count_nonzero(codes != reference))


SDC_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SDC_LINE = re.compile(
    r"set_input_delay\s+-clock\s+clk(?P<fall>\s+-clock_fall)?\s+-(?P<bound>max|min)\s+"
    r"(?P<value>\S+)\s+\[get_ports\s+\{raw\[(?P<bit>\d+)\]\}\]"
)


def read_sdc(path):
    """Each raw bit's input window: its CLK edge and the -max and -min delays in ns.

    Every line that sets an input delay on a raw bit must be in the form
    set_input_delay -clock clk [-clock_fall] -max|-min NUMBER [get_ports {raw[N]}].
    """
    with open(path) as handle:
        lines = handle.read().splitlines()
    windows = {}
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text.startswith("set_input_delay") or "raw" not in text:
            continue
        match = SDC_LINE.fullmatch(text)
        if not match:
            raise ValueError(f"{path}:{number}: input delay of a raw bit not in the stated form: {line.strip()}")
        if not re.fullmatch(SDC_NUMBER, match["value"]) or not math.isfinite(float(match["value"])):
            raise ValueError(f"{path}:{number}: delay {match['value']!r} is not a number")
        index = int(match["bit"])
        if index >= len(BITS):
            raise ValueError(f"{path}:{number}: raw[{index}] is no raw bit")
        name = BITS[len(BITS) - 1 - index]
        edge = "fall" if match["fall"] else "rise"
        window = windows.setdefault(name, {"edge": edge})
        if window["edge"] != edge:
            raise ValueError(f"{path}:{number}: {name} has its bounds on both CLK edges")
        if match["bound"] in window:
            raise ValueError(f"{path}:{number}: second -{match['bound']} for {name}")
        window[match["bound"]] = float(match["value"]) * 1e-9
    for name in BITS:
        missing = [bound for bound in ("max", "min") if bound not in windows.get(name, {})]
        if missing:
            index = len(BITS) - 1 - BITS.index(name)
            raise ValueError(f"{path}: no -{' or -'.join(missing)} input delay for raw[{index}] ({name})")
    return windows


def clock_edges(columns, vdd, source=False):
    """CLK crossings at vdd/2, from the saved CLK node or from the source's schedule."""
    time = columns["time"]
    if source:
        count = int(time[-1] // PERIOD) + 1
        starts = PERIOD * np.arange(count)
        return {"rise": starts + SOURCE_RISE, "fall": starts + SOURCE_FALL}
    if "clk" not in columns:
        raise ValueError("missing column clk, which the margins are measured against")
    return {
        "rise": crossings(time, columns["clk"], vdd / 2, rising=True),
        "fall": crossings(time, columns["clk"], vdd / 2, rising=False),
    }


def delays_after(events, edges):
    """Time of each event after the latest edge at or before it; events before every edge are left out."""
    position = np.searchsorted(edges, events, side="right") - 1
    kept = position >= 0
    return events[kept] - edges[position[kept]]


def bit_margins(time, wave, level, edges, window, start):
    """Setup and hold margin of one bit, or None when it does not change after start.

    The setup margin is the -max delay less the latest change after the bit's edge
    (its rise, in normal operation), and the hold margin the earliest change after
    its edge (its reset) less the -min delay.
    """
    changes = np.concatenate([
        crossings(time, wave, level, rising=True),
        crossings(time, wave, level, rising=False),
    ])
    delays = delays_after(np.sort(changes[changes >= start]), edges)
    if delays.size == 0:
        return None
    return window["max"] - delays.max(), delays.min() - window["min"]


def margins(columns, vdd, windows, source_clock=False, records=RECORD):
    """Setup and hold margin of every bit that changes over the records, None for the others."""
    time = columns["time"]
    edges = clock_edges(columns, vdd, source_clock)
    start = sample_instants(columns, vdd, records)[0]
    return {
        name: bit_margins(time, columns[name], vdd / 2, edges[windows[name]["edge"]], windows[name], start)
        for name in BITS
    }


def print_margins(found):
    timed = {name: pair for name, pair in found.items() if pair is not None}
    idle = [name for name, pair in found.items() if pair is None]
    for name, (setup, hold) in timed.items():
        print(f"setup_margin_{name}_ns = {setup * 1e9:.3f}")
        print(f"hold_margin_{name}_ns = {hold * 1e9:.3f}")
    print(f"bits_without_window = {len(idle)}")
    if idle:
        print(f"note: {' '.join(idle)} never changes over the records, so no window is measured there")
    if not timed:
        raise ValueError("no raw bit changed over the records")
    print(f"bit_setup_margin_ns = {min(setup for setup, _ in timed.values()) * 1e9:.3f}")
    print(f"bit_hold_margin_ns = {min(hold for _, hold in timed.values()) * 1e9:.3f}")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kenola.adc_fft")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--sdc", default=SDC)
    parser.add_argument("--records", type=int, default=RECORD,
                        help="records to read; the spectrum needs all 128")
    parser.add_argument("--margins-only", action="store_true",
                        help="only the raw bits' margins, for records written without the logic")
    parser.add_argument("--source-clock", action="store_true",
                        help="CLK edges from its source (rising at 5 + 10k ns, falling at 10 + 10k ns)")
    options = parser.parse_args(argv[1:])
    if not options.folder:
        parser.error("no run folder (SIGNOFF_DIR unset and no argument)")
    if not 1 <= options.records <= RECORD:
        parser.error(f"--records must lie between 1 and {RECORD}")
    return options


def main(argv):
    options = arguments(argv)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    windows = read_sdc(options.sdc)
    extra = () if options.source_clock else ("clk",)
    if not options.margins_only:
        extra += CODE_BITS
    columns = load(os.path.join(options.folder, "adc_bits.txt"), extra)
    found = margins(columns, vdd, windows, options.source_clock, options.records)
    if options.margins_only:
        print_margins(found)
        return 0

    raw, bit_windows = capture(columns, vdd, options.records)
    reference = correction.correct(raw)
    codes = logic_codes(columns, vdd, options.records)
    np.savetxt(os.path.join(options.folder, "codes.txt"), codes, fmt="%d")
    np.savetxt(os.path.join(options.folder, "codes_reference.txt"), reference, fmt="%d")
    print(f"code_mismatches = {code_mismatches(codes, reference)}")
    if options.records == RECORD:
        result = spectrum.analyze(codes, SIGNAL_BIN)
        print(f"sndr_db = {result['sndr_db']:.3f}")
        print(f"sfdr_db = {result['sfdr_db']:.3f}")
        print(f"enob = {result['enob']:.3f}")
    else:
        print(f"note: {options.records} of {RECORD} records, so no spectrum")
    print(f"code_min = {int(codes.min())}")
    print(f"code_max = {int(codes.max())}")
    print(f"flash_bubbles = {correction.flash_bubbles(raw)}")
    finite = [value for value in bit_windows.values() if np.isfinite(value)]
    if finite:
        print(f"bit_window_min_ns = {min(finite) * 1e9:.3f}")
    print_margins(found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
