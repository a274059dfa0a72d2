"""Electrical characteristics table of the datasheet, from a sign-off run.

    python3 -m kenola.datasheet VALUES_CSV RUN_NAME OUT.rst

Reads the values.csv that signoff leaves in build/signoff/kenola/spec/, the rows of
signoff/kenola.limits.toml and signoff/kenola.toml, and signoff/pending, and writes an RST
table with the least, typical and greatest value of every row over the corners.
"""

import csv
import os
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

# what each bench simulates, for the Source column; {core} is the stage core as the
# configuration simulates it
SOURCES = {
    "adc_fft": "transistors, {core} in every stage",
    "mdac_gain": "{core}",
    "mdac_settle": "{core}",
    "amp_loop": "{core}",
    "cmfb_loop": "{core}",
    "bias_loop": "{core}",
    "mdac_startup": "{core}",
    "noise": "estimate, .noise on the {core} plus kT/C",
    "symbol_step": "{core}",
    "stage1_gain": "transistors, {core} in every stage",
    "amp_dc": "schematic",
    "subadc_offset": "schematic",
    "flash_offset": "schematic",
    "model": "model, parameters from the {core} and schematic comparators",
    "logic_sim": "RTL, Icarus",
    "logic_flow": "OpenROAD flow, sky130_fd_sc_hd",
}
EXTRACTED = "extracted MDAC core"
SCHEMATIC = "MDAC schematic with drawn wiring budgets"


def core_source(path):
    """How the configuration simulates kenola_mdac: its layout key set, or empty."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    for cell in config.get("cell", []):
        if cell.get("name") == "kenola_mdac":
            return EXTRACTED if cell.get("layout") else SCHEMATIC
    library = config.get("library", {})
    return EXTRACTED if library.get("layout") else SCHEMATIC


def load_rows(paths):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        rows.extend(config.get("spec", []))
    if not rows:
        raise ValueError(f"no [[spec]] rows in {', '.join(paths)}")
    return rows


def load_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: missing columns {sorted(missing)}")
        for record in reader:
            try:
                number = float(record["value"])
            except ValueError as error:
                raise ValueError(f"{path}: row {record['row']}: value {record['value']!r} is not a number") from error
            values.setdefault(record["row"], []).append((record["where"], number))
    return values


def load_pending(path):
    keys = set()
    with open(path) as handle:
        for line in handle:
            key = line.split(None, 1)[0] if line.strip() else ""
            if key.startswith("kenola:spec:"):
                keys.add(key.split(":", 2)[2])
    return keys


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = ", ".join(parts) if parts else "none"
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    return text


def number(value):
    return f"{value:.4g}"


def summarise(row, measured):
    """Least, typical and greatest value of one row, as text."""
    if not measured:
        return "", "", ""
    by_corner = {where: value for where, value in measured if where in CORNERS}
    every = [value for _, value in measured]
    typical = number(by_corner["tt"]) if "tt" in by_corner else ""
    if row.get("samples") and not by_corner:
        return number(min(every)), "", number(max(every))
    return number(min(every)), typical, number(max(every))


def status(row, measured, pending):
    if row.get("stretch"):
        return "stretch, gates nothing"
    if row["name"] in pending:
        return "pending"
    if not measured:
        return "not measured"
    every = [value for _, value in measured]
    if "min" in row and min(every) < row["min"]:
        return "missed"
    if "max" in row and max(every) > row["max"]:
        return "missed"
    return "met"


def table(rows, values, pending, run_name, core=EXTRACTED):
    header = ("Row", "Limit", "Min", "Typ (tt)", "Max", "Unit", "Source", "Status")
    lines = []
    for row in rows:
        measured = values.get(row["name"], [])
        bench = row["figure"].split(".", 1)[0]
        if bench not in SOURCES:
            raise ValueError(f"row {row['name']}: bench {bench} has no source entry")
        least, typical, greatest = summarise(row, measured)
        lines.append((row["name"], limit_text(row), least, typical, greatest, row.get("unit", ""),
                      SOURCES[bench].format(core=core), status(row, measured, pending)))

    model = dict(values.get("model_sndr", [])).get("tt")
    transistors = dict(values.get("sndr_typical", [])).get("tt")
    if model is not None and transistors is not None:
        agreement = abs(model - transistors)
        lines.append(("model_agreement (goal)", "<= 1.5", "", number(agreement), "", "dB",
                      "model against transistors at tt", "met" if agreement <= 1.5 else "missed"))
    else:
        lines.append(("model_agreement (goal)", "<= 1.5", "", "", "", "dB",
                      "model against transistors at tt", "not measured"))

    widths = [max(len(str(line[column])) for line in [header] + lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [
        f".. generated by `python3 -m kenola.datasheet` from {run_name}; do not edit by hand",
        "",
        rule,
        "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(),
        rule,
    ]
    for line in lines:
        out.append("  ".join(str(text).ljust(width) for text, width in zip(line, widths)).rstrip())
    out.append(rule)
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python3 -m kenola.datasheet VALUES_CSV RUN_NAME OUT.rst")
    values_path, run_name, out = argv[1:]
    root = os.getcwd()
    rows = load_rows([os.path.join(root, "signoff", "kenola.limits.toml"),
                      os.path.join(root, "signoff", "kenola.toml")])
    core = core_source(os.path.join(root, "signoff", "kenola.toml"))
    text = table(rows, load_values(values_path), load_pending(os.path.join(root, "signoff", "pending")), run_name, core)
    with open(out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
