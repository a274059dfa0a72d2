import argparse
import os
import sys

import numpy as np

from kenola.adc_fft import falling_edges
from kenola.gain import grouped_fit
from kenola.plots import load_columns

LEVELS = 18
FIRST_LEVEL_NS = 247.0
PERIOD_NS = 10.0
COLUMNS = ("time", "hp", "hn", "o1p", "o1n", "p1e", "p2e", "s1p", "s1n")


def load(path):
    """Columns of the bench's wrdata file by node name."""
    nodes = COLUMNS[1:]
    columns = load_columns(path, ("time",) + tuple(f"v(xadc.{node})" for node in nodes))
    return {"time": columns["time"], **{node: columns[f"v(xadc.{node})"] for node in nodes}}


def read_levels(columns, vdd):
    """H at p2e falling and the residue 10 ps before p1e falls, for each input level.

    Level k is applied 2 ns into the track phase at 247 + 10k ns. Stage 1 takes it from H while
    p2e is high and amplifies it until p1e falls, so H is read at the first p2e fall after the
    sample and the residue at the first p1e fall after that.
    """
    time = columns["time"]
    p2e_falls = falling_edges(time, columns["p2e"], vdd / 2)
    p1e_falls = falling_edges(time, columns["p1e"], vdd / 2)
    held, residue, code, held_cm, residue_cm = [], [], [], [], []
    for level in range(LEVELS):
        applied = (FIRST_LEVEL_NS + PERIOD_NS * level) * 1e-9
        sampled = p2e_falls[p2e_falls > applied + 3e-9]
        if sampled.size == 0:
            raise ValueError(f"no p2e fall after level {level}")
        read = p1e_falls[p1e_falls > sampled[0]]
        if read.size == 0:
            raise ValueError(f"no p1e fall after the sample of level {level}")
        at = read[0] - 10e-12
        value = {name: float(np.interp(at, time, columns[name])) for name in ("o1p", "o1n", "s1p", "s1n")}
        hp = float(np.interp(sampled[0], time, columns["hp"]))
        hn = float(np.interp(sampled[0], time, columns["hn"]))
        selects = (value["s1p"] > vdd / 2, value["s1n"] > vdd / 2)
        if all(selects):
            raise ValueError(f"level {level}: both outer selects of sub-ADC 1 are high")
        held.append(hp - hn)
        held_cm.append((hp + hn) / 2)
        residue.append(value["o1p"] - value["o1n"])
        residue_cm.append((value["o1p"] + value["o1n"]) / 2)
        code.append(1 if selects[0] else -1 if selects[1] else 0)
    return {name: np.array(values) for name, values in
            (("held", held), ("residue", residue), ("code", code), ("held_cm", held_cm), ("residue_cm", residue_cm))}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kenola.stage1_gain")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv[1:])
    if not options.folder:
        parser.error("no run folder (SIGNOFF_DIR unset and no argument)")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    levels = read_levels(load(os.path.join(options.folder, "stage1_front.txt")), vdd)
    fit = grouped_fit(levels["held"], levels["residue"], levels["code"])
    for code, points in fit["points"].items():
        if points < 2:
            raise ValueError(f"sub-ADC code {code} holds only {points} level")
    print(f"gain = {-fit['slope']:.5f}")
    print(f"max_dev_mv = {fit['max_deviation'] * 1e3:.3f}")
    print(f"held_cm_v = {levels['held_cm'].mean():.4f}")
    print(f"residue_cm_v = {levels['residue_cm'].mean():.4f}")
    print(f"held_span_v = {np.ptp(levels['held']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
