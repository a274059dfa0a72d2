"""Stock OpenROAD flow on kenola_align, sky130hd, slow and fast corners.

Runs the flow of $FLOW_HOME on flow/config.mk with its work folders in $SIGNOFF_DIR (or the
folder given as the first argument), reads the flow's own reports and prints route_violations,
slack_slow_ns and slack_fast_ns, each slack the worst of setup and hold at that corner.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "kenola_align"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("max", "min")
TIMEOUT = 1800
NUMBER = r"-?\d+(?:\.\d+)?"


def parse_corner_slack(text):
    """Worst slack of each corner and check from the flow's slack_only tables."""
    slacks = {}
    key = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] in ("Group",) or set(line.strip()) == {"-"}:
            continue
        if fields[0] == "corner":
            if len(fields) != 3 or fields[2] not in CHECKS:
                raise ValueError(f"unreadable line: {line!r}")
            key = (fields[1], fields[2])
            if key in slacks:
                raise ValueError(f"{key[0]} {key[1]} reported twice")
            slacks[key] = None
            continue
        if key is None or len(fields) != 2 or not re.fullmatch(NUMBER, fields[1]):
            raise ValueError(f"unreadable line: {line!r}")
        slack = float(fields[1])
        slacks[key] = slack if slacks[key] is None else min(slacks[key], slack)
    for corner in CORNERS:
        for check in CHECKS:
            if slacks.get((corner, check)) is None:
                raise ValueError(f"no {check} slack at the {corner} corner")
    return slacks


def worst_by_corner(slacks):
    return {corner: min(slacks[(corner, check)] for check in CHECKS) for corner in CORNERS}


def route_violations(metrics, drc_report):
    """Detailed-route DRC errors and antenna violations from the route step's metrics."""
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
            "detailedroute__antenna__violating__pins")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise ValueError(f"route metrics lack {', '.join(missing)}")
    values = [metrics[key] for key in keys]
    if not all(isinstance(value, int) and value >= 0 for value in values):
        raise ValueError(f"route metrics are not counts: {values}")
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type"))
    if listed != values[0]:
        raise ValueError(f"DRC report lists {listed} violations, the metrics {values[0]}")
    return values[0] + max(values[1], values[2])


def run(folder):
    folder = Path(folder).resolve()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise RuntimeError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])

    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=2", "finish"]
    # a parent make's job server reaches the flow through MAKEFLAGS and runs its steps out of
    # order, so the flow gets an environment without it
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(folder / "logic_flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT,
                                env=environment)
    if result.returncode != 0:
        raise RuntimeError(f"flow exited with {result.returncode}, see {folder / 'logic_flow.log'}")

    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    slacks = parse_corner_slack((reports / "6_corner_slack.rpt").read_text())
    violations = route_violations(json.loads((logs / "5_2_route.json").read_text()),
                                  (reports / "5_route_drc.rpt").read_text())

    # the flow's own worst slack over both corners must agree with the corner tables
    final = json.loads((logs / "6_report.json").read_text())
    for check, key in (("max", "finish__timing__setup__ws"), ("min", "finish__timing__hold__ws")):
        worst = min(slacks[(corner, check)] for corner in CORNERS)
        if key not in final or abs(final[key] - worst) > 1e-3:
            raise ValueError(f"{key} is {final.get(key)!r}, the corner tables give {worst}")
    return violations, slacks


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic_flow: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        violations, slacks = run(folder)
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    worst = worst_by_corner(slacks)
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {worst['slow']:.4f}")
    print(f"slack_fast_ns = {worst['fast']:.4f}")
    for corner in CORNERS:
        print(f"setup_{corner}_ns = {slacks[(corner, 'max')]:.4f}")
        print(f"hold_{corner}_ns = {slacks[(corner, 'min')]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
