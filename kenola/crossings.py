"""Each block's shortest bench at the crossings of the specification's ranges.

    python3 -m kenola.crossings OUT.rst [--reuse] [BENCH ...]

Runs every bench of benches/crossings.toml at its four crossing corners, one
signoff call a bench, and writes an reStructuredText page with a table of
figures for each bench and the sign-off rows that signoff judged there. A run
that prints no figure is recorded as such, and the command then exits non-zero
after writing the page. --reuse writes the page again from the run folders in
build/crossings without simulating.
"""

import subprocess
import sys
import tomllib
from pathlib import Path

from kenola import design_runs

CONFIG = Path("benches/crossings.toml")
BENCHES = ("mdac_gain", "amp_loop", "cmfb_loop", "mdac_settle", "mdac_startup", "comparator",
           "subadc", "sampler_ron", "clkgen_gaps", "symbol_step")


def crossing_corners(config=CONFIG):
    """Corners that the configuration adds to the included sign-off corners, in file order."""
    corners = tomllib.loads(Path(config).read_text()).get("corner", [])
    if not corners:
        raise ValueError(f"{config}: no [[corner]] entries")
    return corners


def read_rows(table):
    """Rows of signoff's spec/table.md as dictionaries keyed by its header."""
    lines = [line.strip() for line in Path(table).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |") or not set(lines[1]) <= set("|-"):
        raise ValueError(f"{table}: not a signoff row table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{table}: row with {len(cells)} cells under {len(header)} headings: {line}")
        rows.append(dict(zip(header, cells)))
    return rows


def run_bench(bench, corners, out, reuse=False):
    """Figures of each corner (empty where none was printed), signoff's rows, and signoff's exit code.

    With reuse, the run folder of an earlier call is read again and nothing is simulated.
    """
    if reuse:
        if not (Path(out) / "spec" / bench).is_dir():
            raise RuntimeError(f"{bench}: no earlier run in {out}")
        returncode = None
    else:
        command = ["signoff", "sim", str(CONFIG), bench, "--corner", ",".join(corners),
                   "-j", str(design_runs.jobs()), "--out", str(out)]
        returncode = subprocess.run(command, capture_output=True, text=True).returncode
    figures = {}
    for corner in corners:
        log = Path(out) / "spec" / bench / corner / "run.log"
        figures[corner] = design_runs.read_figures(log, None) if log.is_file() else {}
    table = Path(out) / "spec" / "table.md"
    rows = read_rows(table) if table.is_file() else None
    return figures, rows, returncode


def rst_table(header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(w) for cell, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(w) for cell, w in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def figure_table(figures, corners):
    names = []
    for corner in corners:
        names.extend(name for name in figures[corner] if name not in names)
    rows = [[name] + [f"{figures[c][name]:.4g}" if name in figures[c] else "no figure" for c in corners]
            for name in names]
    return rst_table(["figure"] + list(corners), rows)


def summary(results, names):
    """Plain sentences on every bench that printed no figure somewhere and every row signoff found missed."""
    lines = []
    for bench, (figures, rows, _) in results.items():
        missing = [c for c in names if not figures[c]]
        if missing:
            lines.append(f"{bench} printed no figure at {', '.join(missing)}.")
        for row in rows or []:
            if not row["Status"].startswith("met"):
                unit = f" {row['Unit']}" if row["Unit"] else ""
                lines.append(f"{bench}: {row['Row']} ({row['Limit']}{unit}) is {row['Worst']}{unit} "
                             f"at worst, at {row['Where']}, {row['Status']}. The figure table gives every corner.")
    if not lines:
        return ["Every bench printed its figures at every crossing, and every sign-off row of these benches was met."]
    return ["At these crossings:", ""] + [f"- {line}" for line in lines]


def page(results, corners):
    lines = []
    title = "Crossings of the specification's ranges"
    lines += [title, "=" * len(title), ""]
    lines += [LEAD, ""]
    lines.append(rst_table(
        ["corner", "process", "supply (V)", "temperature (C)", "resistors and capacitors"],
        [[c["name"], c["process"], f"{c['vdd']:.2f}", str(c["temp"]), c.get("res", "typical")]
         for c in corners]))
    lines.append("")
    names = [c["name"] for c in corners]
    lines += summary(results, names) + [""]
    for bench, (figures, rows, returncode) in results.items():
        lines += [bench, "-" * len(bench), ""]
        missing = [c for c in names if not figures[c]]
        if missing:
            lines += [f"No figure was printed at {', '.join(missing)}, so the bench does not work there "
                      f"as it stands.", ""]
        if any(figures[c] for c in names):
            lines += [figure_table(figures, names), ""]
        if rows:
            lines += ["Sign-off rows of this bench, as signoff judged them at these corners:", ""]
            lines.append(rst_table(["row", "limit", "worst", "unit", "where", "status"],
                                   [[r["Row"], r["Limit"], r["Worst"], r["Unit"], r["Where"], r["Status"]]
                                    for r in rows]))
            lines.append("")
    lines += [RUNS.format(config=CONFIG, corners=",".join(names)), ""]
    return "\n".join(lines)


LEAD = """\
Each block's shortest bench runs once at the crossings that the specification's ranges allow,
outside CI: the slow process at the high supply and cold, the fast process at the low supply and
hot, and the passives against the transistors. The MDAC core is the drawn core's own extracted
netlist (make extracted), as signoff/kenola.toml simulates it, and every other block is a
schematic with junction areas. The amp_loop figures are its closed-loop step
reading, which the broken-loop check (Local loop of the residue amplifier, broken at M5's gate)
compares with a loop broken on the schematic."""

RUNS = """\
Each bench was run by `signoff sim {config} BENCH --corner {corners}`, called by `make crossings`
(kenola.crossings), which writes this file. It is not edited by hand."""


def main(argv):
    reuse = "--reuse" in argv
    argv = [arg for arg in argv if arg != "--reuse"]
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m kenola.crossings OUT.rst [--reuse] [BENCH ...]")
    out, benches = Path(argv[1]), argv[2:] or list(BENCHES)
    corners = crossing_corners()
    names = [c["name"] for c in corners]
    results = {}
    for bench in benches:
        results[bench] = run_bench(bench, names, Path("build/crossings") / bench, reuse)
        print(f"{bench}: {sum(bool(f) for f in results[bench][0].values())} of {len(names)} corners printed figures",
              file=sys.stderr)
    out.write_text(page(results, corners))
    failed = [bench for bench, (figures, _, _) in results.items() if not all(figures.values())]
    if failed:
        print(f"no figure at some crossing from {', '.join(failed)}, recorded in {out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
