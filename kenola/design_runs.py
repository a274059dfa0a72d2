"""Run one bench of benches/design_runs.toml at several corners and print an
reStructuredText table of its figures.

    python3 -m kenola.design_runs BENCH CORNER [CORNER ...]

A corner whose run fails or prints no figure is an error, so the make target
that records the table fails too.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "benches/design_runs.toml"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$")

# figures carry their unit in the name; bare measure names are the bench's own steps
UNITS = ("_ps", "_ns", "_us", "_ohm", "_mv", "_mw", "_db", "_lsb", "_pct", "_v", "_deg", "errors", "selects")


def jobs():
    """Cores for one design run, at most three ngspice runs at once unless DESIGN_JOBS says otherwise."""
    return int(os.environ.get("DESIGN_JOBS", "3"))


def read_figures(log, suffixes=UNITS):
    """Figures printed as "name = number" in a run's log, those ending in suffixes (all with None)."""
    if not log.is_file():
        raise RuntimeError(f"no log at {log}")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match and (suffixes is None or match.group(1).endswith(suffixes)):
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_corners(config, bench, corners, out=None, suffixes=UNITS):
    """Run one bench at several corners in one call and return each corner's figures.

    A corner whose run fails or prints no figure is an error.
    """
    name = Path(config).stem
    folder = Path(out) if out else Path("build/signoff") / f"{name}.sim.{bench}"
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners),
               "-j", str(jobs()), "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)

    # signoff exits 1 where a row is missed, which a design run records rather than stops on;
    # any other code, or a corner without figures, is a failed run
    if result.returncode not in (0, 1):
        raise RuntimeError(f"{bench} at {','.join(corners)} failed:\n{result.stdout}{result.stderr}")

    # the summary line is cut after a few figures, so read each run's own log
    results = {}
    for corner in corners:
        log = folder / "spec" / bench / corner / "run.log"
        figures = read_figures(log, suffixes) if log.is_file() else {}
        if not figures:
            raise RuntimeError(f"{bench} at {corner} printed no figure:\n{result.stdout}{result.stderr}")
        results[corner] = figures
    return results


def run(bench, corner):
    return run_corners(CONFIG, bench, [corner])[corner]


def cell(value):
    return value if isinstance(value, str) else f"{value:.4g}"


def table(bench, results):
    corners = list(results)
    names = []
    for figures in results.values():
        names.extend(name for name in figures if name not in names)
    rows = [["figure"] + corners]
    for name in names:
        rows.append([name] + [cell(results[c].get(name, "not printed")) for c in corners])
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(w) for cell, w in zip(rows[0], widths)), rule]
    lines += ["  ".join(cell.ljust(w) for cell, w in zip(row, widths)) for row in rows[1:]]
    lines.append(rule)
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m kenola.design_runs BENCH CORNER [CORNER ...]")
    bench, corners = argv[1], argv[2:]
    results = {corner: run(bench, corner) for corner in corners}
    title = f"Design run {bench}"
    print(title)
    print("=" * len(title))
    print()
    print(f"Schematic netlists, `signoff sim {CONFIG} {bench} --corner CORNER` at "
          + ", ".join(corners) + ". This file is written by `make` and is not edited by hand.")
    print()
    print(table(bench, results))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
