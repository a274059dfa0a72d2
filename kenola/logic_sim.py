"""Self-checking Icarus run of the alignment logic kenola_align against kenola.correction.

Writes the vectors, compiles and runs tb/kenola_align_tb.sv in $SIGNOFF_DIR (or the folder
given as the first argument) and prints vectors, failures and unknown_outputs.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kenola import correction

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "tb" / "kenola_align_tb.sv", ROOT / "rtl" / "kenola_align.sv")
SEED = 7
TIMEOUT = 600

LATENCY = 3
REFILL = 3
MAX_SAMPLES = 16384

# a decision's 1 rises and falls back, ps after its sample's falling edge: the spread over the
# corners of the whole-converter run, for stages 1 to 4 and the flash
WINDOWS = (
    ((5450, 5940), (11090, 11860)),
    ((10510, 10990), (16100, 16790)),
    ((15450, 15940), (21090, 21860)),
    ((20510, 20990), (26100, 26790)),
    ((25450, 25940), (31270, 32010)),
)

FIGURES = ("checks", "failures", "unknown_outputs")
END_LINE = "end of kenola_align_tb"


class Stimulus:
    """Raw-bit samples, each with the rst_n level that the next rising edge samples."""

    def __init__(self):
        self.raw = []
        self.reset = []

    def add(self, raw, reset=1):
        bits = correction.check_raw(raw)
        self.raw.extend(bits)
        self.reset.extend([reset] * len(bits))

    def add_unknown(self, count):
        self.raw.extend([None] * count)
        self.reset.extend([0] * count)

    def expected(self):
        """d after each sample's next rising edge, with the logic's latency and refill."""
        codes = []
        fill = 0
        for n, reset in enumerate(self.reset):
            if not reset:
                codes.append(correction.MID_CODE)
                fill = 0
                continue
            if fill < REFILL:
                codes.append(correction.MID_CODE)
                fill += 1
                continue
            source = self.raw[n - LATENCY]
            if source is None:
                raise ValueError(f"vector {n + 1}: d would come from unknown bits")
            codes.append(int(correction.correct([source])[0]))
        return codes


def all_decisions():
    """Every sign of every stage against every flash pattern, bubbles included."""
    signs = {1: (1, 0), 0: (0, 0), -1: (0, 1)}
    rows = []
    for d1 in signs:
        for d2 in signs:
            for d3 in signs:
                for d4 in signs:
                    stages = [bit for d in (d1, d2, d3, d4) for bit in signs[d]]
                    for flash in range(8):
                        rows.append(stages + [(flash >> 2) & 1, (flash >> 1) & 1, flash & 1])
    return np.array(rows)


def random_raw(rng, count):
    """Random samples with hi and lo never both set, any flash pattern."""
    decisions = rng.integers(-1, 2, size=(count, correction.STAGES))
    stages = np.stack([decisions == 1, decisions == -1], axis=2).reshape(count, -1)
    flash = rng.integers(0, 2, size=(count, correction.FLASH_BITS))
    return np.hstack([stages, flash]).astype(int)


def build_stimulus(rng):
    stimulus = Stimulus()

    # unknown inputs through reset
    stimulus.add_unknown(6)

    # ramp beyond full scale both ways, both code ends
    ramp = np.linspace(-0.7, 0.7, 561)
    stimulus.add(correction.trace(ramp))
    stimulus.add(correction.trace(ramp[::-1]))

    # traced in random order, with gain errors, offsets and flash bubbles
    stimulus.add(correction.trace(rng.permutation(ramp), gain=(1.9, 2.1, 2.05, 1.95)))
    offsets = rng.normal(0.0, 0.03, correction.RAW_BITS)
    stimulus.add(correction.trace(rng.uniform(-0.8, 0.8, 800), offsets=offsets))
    swapped = np.zeros(correction.RAW_BITS)
    swapped[8:] = (-0.2, 0.2, -0.35)
    stimulus.add(correction.trace(rng.uniform(-0.6, 0.6, 400), offsets=swapped))

    stimulus.add(rng.permutation(all_decisions()))

    # reset with random inputs, then random samples
    stimulus.add(random_raw(rng, 5), reset=0)
    stimulus.add(random_raw(rng, 3000))

    # reset with unknown inputs mid-stream
    stimulus.add_unknown(4)
    stimulus.add(correction.trace(rng.uniform(-0.55, 0.55, 1000)))
    stimulus.add(rng.permutation(all_decisions()))
    return stimulus


def window_times(rng, count):
    """Rise and fall of each bit group, ps; half the samples get the narrowest window."""
    times = np.zeros((count, 2 * len(WINDOWS)), dtype=int)
    narrow = rng.random(count) < 0.5
    for group, ((rise_early, rise_late), (fall_early, fall_late)) in enumerate(WINDOWS):
        rise = rng.integers(rise_early, rise_late + 1, count)
        fall = rng.integers(fall_early, fall_late + 1, count)
        times[:, 2 * group] = np.where(narrow, rise_late, rise)
        times[:, 2 * group + 1] = np.where(narrow, fall_early, fall)
    return times


def write_vectors(path, stimulus, times):
    codes = stimulus.expected()
    with open(path, "w") as handle:
        for bits, reset, code, edges in zip(stimulus.raw, stimulus.reset, codes, times):
            text = "x" * correction.RAW_BITS if bits is None else "".join(str(bit) for bit in bits)
            handle.write(f"{text} {reset} {code} {' '.join(str(edge) for edge in edges)}\n")
    return len(codes)


def parse_bench(text):
    """Figures of the bench's output; every figure exactly once and the closing line present."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        name = line.split("=")[0].strip()
        if name not in FIGURES:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        if not match:
            raise ValueError(f"unreadable line: {line!r}")
        if name in figures:
            raise ValueError(f"{name} printed twice")
        figures[name] = int(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"bench printed no {', '.join(missing)}")
    if END_LINE not in text.splitlines():
        raise ValueError("bench did not finish")
    return figures


def run(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rng = np.random.default_rng(SEED)

    stimulus = build_stimulus(rng)
    count = len(stimulus.raw)
    if count > MAX_SAMPLES:
        raise ValueError(f"{count} vectors, the bench holds {MAX_SAMPLES}")
    vectors = folder / "logic_vectors.txt"
    write_vectors(vectors, stimulus, window_times(rng, count))

    program = folder / "kenola_align_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)],
                   check=True, timeout=TIMEOUT)
    result = subprocess.run(["vvp", "-n", str(program), f"+vectors={vectors}"],
                            capture_output=True, text=True, timeout=TIMEOUT)
    (folder / "logic_sim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode}: {result.stderr.strip()}")

    figures = parse_bench(result.stdout)
    if figures["checks"] != count:
        raise ValueError(f"bench checked {figures['checks']} of {count} vectors")
    for line in result.stdout.splitlines():
        if line.startswith("miss:"):
            print(line, file=sys.stderr)
    return count, figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic_sim: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        count, figures = run(folder)
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"logic_sim: {error}", file=sys.stderr)
        return 1
    print(f"vectors = {count}")
    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
