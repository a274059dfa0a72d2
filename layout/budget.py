"""Wiring capacitance of the drawn core's critical nodes against their budgets, from Magic's
extracted netlist (all capacitors on the node, to ground and to every other net)."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from extracted import read_netlist  # noqa: E402

# node, its nets in the extraction, budget in fF; a plate's coupling to its own other plate is
# the sampling capacitor, not wiring
BUDGETS = [
    ("plate B", ("bp", "bn"), 3.0),
    ("plate A", ("ap", "an"), 30.0),
    ("X, with its wells", ("xamp_xp", "xamp_xn"), 60.0),
    ("Y", ("xamp_yp", "xamp_yn"), 30.0),
    ("OUT", ("outp", "outn"), 50.0),
]
PLATES = {"bp": "ap", "ap": "bp", "bn": "an", "an": "bn"}


def node_caps(caps):
    totals = defaultdict(float)
    for a, b, value in caps:
        a, b = a.lower(), b.lower()
        if a == b or PLATES.get(a) == b:
            continue
        totals[a] += value
        totals[b] += value
    return totals


def report(path):
    _, _, caps = read_netlist(path)
    totals = node_caps(caps)
    rows, over = [], 0
    for name, nets, budget in BUDGETS:
        for net in nets:
            if net not in totals:
                raise ValueError(f"{path}: no capacitor on {net}")
            value = totals[net] * 1e15
            verdict = "within" if value <= budget else "over"
            over += verdict == "over"
            rows.append(f"{name:<18} {net:<9} {value:7.1f} fF  budget {budget:5.1f} fF  {verdict}")
    return rows, over


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("magic", help="Magic's extracted netlist of kenola_mdac")
    args = parser.parse_args(argv)
    rows, over = report(args.magic)
    print("\n".join(rows))
    print(f"{over} of {len(rows)} nets over budget")


if __name__ == "__main__":
    sys.exit(main())
