import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CORNER_SUPPLY = {"tt": 1.80, "ss": 1.71, "ff": 1.89}
DEFAULT_TEMP = 27.0
WIDTH = 5.0
DIFFUSION = 0.29
VDS_POINTS = (0.2, 0.45, 0.6, 0.9)
VGS_STEP = 0.005
VGS_STOP = 1.8
MAX_JOBS = 4
RUN_TIMEOUT = 600


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    lengths: tuple

    @property
    def model(self):
        return "sky130_fd_pr__" + self.name


DEVICES = {
    device.name: device
    for device in (
        Device("nfet_01v8", +1, (0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0, 4.0)),
        Device("pfet_01v8", -1, (0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0, 4.0)),
        Device("nfet_01v8_lvt", +1, (0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0, 4.0)),
        Device("pfet_01v8_lvt", -1, (0.35, 0.5, 0.75, 1.0, 2.0, 4.0)),
    )
}

GMID_COLUMNS = (
    "l_um", "w_um", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s", "cgg_f", "vdsat_v",
    "id_w_ua_um", "gm_id_1_v", "gm_gds", "ft_ghz", "cgg_w_ff_um",
)
DEVICE_VALUES = ("id", "gm", "gds", "cgg", "vdsat")

INVERTER_SIZES = (0.5, 1.0, 2.0, 4.0)
INVERTER_LOADS = (2.0, 5.0, 10.0, 20.0, 50.0, 100.0)
INVERTER_LENGTH = 0.15
INVERTER_COLUMNS = (
    "wn_um", "wp_um", "load_ff", "vdd_v", "in_rise_ps", "in_fall_ps",
    "tplh_ps", "tphl_ps", "rise_ps", "fall_ps",
)

SWITCH_LEVELS = (0.6, 1.2, 0.01)
SWITCH_PROBE = 0.001
SWITCH_COLUMNS = ("level_v", "vdd_v", "rn_ohm_um", "rp_ohm_um", "rtg_ohm_um")

FAILURE = re.compile(
    r"error|timestep too small|singular matrix|aborted|no such vector|not found|"
    r"could not find|unknown (?:subckt|model|parameter)",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


def kit_library(pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the sky130A models cannot be found")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"model library {library} does not exist")
    return library


def check_corner(corner, temp, vdd):
    if corner not in CORNER_SUPPLY:
        raise ValueError(f"unknown corner {corner!r}, expected one of {', '.join(CORNER_SUPPLY)}")
    if not -55.0 <= temp <= 150.0:
        raise ValueError(f"temperature {temp} C is outside -55 to 150 C")
    if not 1.0 <= vdd <= 2.0:
        raise ValueError(f"supply {vdd} V is outside 1.0 to 2.0 V")


def table_stem(kind, corner, temp):
    return f"{kind}_{corner}_{temp:g}C"


def mosfet(instance, drain, gate, source, bulk, model, w, l):
    area = w * DIFFUSION
    perimeter = 2 * (w + DIFFUSION)
    return (f"{instance} {drain} {gate} {source} {bulk} {model} w={w:g} l={l:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def internal_name(instance, model):
    return f"@m.{instance}.m{model}"


def deck_head(title, library, corner, temp):
    return [f"* {title}", f".lib {library} {corner}", f".temp {temp:g}", ""]


def control_block(analysis, data_file, vectors):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "save " + " ".join(vectors),
        analysis,
        f"wrdata {data_file} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]


def gmid_deck(device, library, corner, temp, data_file,
              vds_points=VDS_POINTS, vgs_step=VGS_STEP, vgs_stop=VGS_STOP):
    """Return (deck text, {vector: (length, vds, quantity)}) for one device sweep."""
    sign = device.polarity
    lines = deck_head(f"gm/ID sweep of {device.name}", library, corner, temp)
    columns = {}
    vectors = []
    for i, vds in enumerate(vds_points):
        lines.append(f"vd{i} d{i} 0 {sign * vds:g}")
    lines.append("vg g 0 0")
    for j, length in enumerate(device.lengths):
        for i, vds in enumerate(vds_points):
            instance = f"xm{j}_{i}"
            lines.append(mosfet(instance, f"d{i}", "g", "0", "0", device.model, WIDTH, length))
            for quantity in DEVICE_VALUES:
                vector = f"{internal_name(instance, device.model)}[{quantity}]"
                vectors.append(vector)
                columns[vector] = (length, vds, quantity)
    lines.append("")
    analysis = f"dc vg 0 {sign * vgs_stop:g} {sign * vgs_step:g}"
    lines += control_block(analysis, data_file, vectors)
    return "\n".join(lines), columns


def inverter_deck(library, corner, temp, vdd, data_file):
    """Return (deck text, {(wn, load): (input node, output node)})."""
    lines = deck_head("inverter delay", library, corner, temp)
    lines += [
        f"vdd vdd 0 {vdd:g}",
        f"vin in 0 pulse(0 {vdd:g} 0.5n 100p 100p 2.4n 6n)",
    ]
    nodes = {}
    vectors = []
    n = 0

    # every inverter under test gets its own driver of the same size, so that
    # its input edge is a real one and does not depend on the load
    for wn in INVERTER_SIZES:
        wp = 2 * wn
        for load in INVERTER_LOADS:
            a, y = f"a{n}", f"y{n}"
            for stage, (inp, out) in enumerate((("in", a), (a, y))):
                lines.append(mosfet(f"xn{n}_{stage}", out, inp, "0", "0",
                                    "sky130_fd_pr__nfet_01v8", wn, INVERTER_LENGTH))
                lines.append(mosfet(f"xp{n}_{stage}", out, inp, "vdd", "vdd",
                                    "sky130_fd_pr__pfet_01v8", wp, INVERTER_LENGTH))
            lines.append(f"cl{n} {y} 0 {load:g}f")
            nodes[(wn, load)] = (f"v({a})", f"v({y})")
            vectors += [f"v({a})", f"v({y})"]
            n += 1
    lines.append("")
    lines += control_block("tran 1p 5.5n 0 1p", data_file, vectors)
    return "\n".join(lines), nodes


def switch_deck(library, corner, temp, vdd, data_file):
    """Return (deck text, {kind: branch vector}) for the lvt switch on-resistance sweep."""
    lines = deck_head("lvt switch on-resistance", library, corner, temp)
    lines += [f"vdd vdd 0 {vdd:g}", "va a 0 0.9"]
    nfet, pfet = DEVICES["nfet_01v8_lvt"], DEVICES["pfet_01v8_lvt"]
    ln, lp = nfet.lengths[0], pfet.lengths[0]
    parts = {"n": (True, False), "p": (False, True), "tg": (True, True)}
    branches = {}
    for kind, (with_n, with_p) in parts.items():
        node = f"b{kind}"
        lines.append(f"v{kind} {node} a {-SWITCH_PROBE:g}")
        if with_n:
            lines.append(mosfet(f"xn{kind}", node, "vdd", "a", "0", nfet.model, WIDTH, ln))
        if with_p:
            # pmos well on the signal side, as in the sampler and DAC switches
            lines.append(mosfet(f"xp{kind}", node, "0", "a", "a", pfet.model, WIDTH, lp))
        branches[kind] = f"v{kind}#branch"
    lines.append("")
    start, stop, step = SWITCH_LEVELS
    analysis = f"dc va {start:g} {stop + step / 2:g} {step:g}"
    lines += control_block(analysis, data_file, list(branches.values()))
    return "\n".join(lines), branches


def check_log(log_text, name):
    for line in log_text.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"{name}: ngspice reported: {line.strip()}")


def run_deck(deck_path, timeout=RUN_TIMEOUT):
    """Run one deck with ngspice in batch mode; raise SimulationError on any failure."""
    deck_path = Path(deck_path)
    log_path = deck_path.with_suffix(".log")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
            capture_output=True, text=True, timeout=timeout,
        )
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck_path.name}: ngspice ran longer than {timeout} s") from error
    log_text = result.stdout + result.stderr
    log_path.write_text(log_text)
    if result.returncode != 0:
        raise SimulationError(f"{deck_path.name}: ngspice exited with {result.returncode}, see {log_path}")
    check_log(log_text, deck_path.name)
    return log_path


def read_wrdata(path, expected_rows=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")
    if expected_rows is not None and len(data) != expected_rows:
        raise SimulationError(f"{path} has {len(data)} rows, expected {expected_rows}")
    return names, data


def vgs_points(vgs_step=VGS_STEP, vgs_stop=VGS_STOP):
    return int(round(vgs_stop / vgs_step)) + 1


def gmid_rows(names, data, columns):
    """Turn a gm/ID sweep into table rows, one per (L, VDS, VGS), magnitudes for PMOS."""
    index = {name: k for k, name in enumerate(names)}
    missing = [vector for vector in columns if vector not in index]
    if missing:
        raise SimulationError(f"sweep output lacks {missing[0]}")
    vgs = np.abs(data[:, 0])
    curves = {}
    for vector, (length, vds, quantity) in columns.items():
        curves.setdefault((length, vds), {})[quantity] = np.abs(data[:, index[vector]])
    rows = []
    for (length, vds), values in sorted(curves.items()):
        if set(values) != set(DEVICE_VALUES):
            raise SimulationError(f"incomplete sweep at L={length} VDS={vds}")
        id_, gm, gds, cgg = values["id"], values["gm"], values["gds"], values["cgg"]
        if np.any(id_ <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
            raise SimulationError(f"zero current, gds or cgg at L={length} VDS={vds}")
        for k in range(len(vgs)):
            rows.append({
                "l_um": length, "w_um": WIDTH, "vds_v": vds, "vgs_v": round(vgs[k], 6),
                "id_a": id_[k], "gm_s": gm[k], "gds_s": gds[k], "cgg_f": cgg[k],
                "vdsat_v": values["vdsat"][k],
                "id_w_ua_um": id_[k] / WIDTH * 1e6,
                "gm_id_1_v": gm[k] / id_[k],
                "gm_gds": gm[k] / gds[k],
                "ft_ghz": gm[k] / (2 * math.pi * cgg[k]) * 1e-9,
                "cgg_w_ff_um": cgg[k] / WIDTH * 1e15,
            })
    return rows


def crossing(time, voltage, level, rising, after=0.0):
    """First time after `after` at which voltage crosses level in the given direction."""
    above = voltage >= level
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        if (rising and above[k] and not above[k - 1]) or (not rising and above[k - 1] and not above[k]):
            fraction = (level - voltage[k - 1]) / (voltage[k] - voltage[k - 1])
            return time[k - 1] + fraction * (time[k] - time[k - 1])
    direction = "rising" if rising else "falling"
    raise SimulationError(f"no {direction} crossing of {level:g} V after {after:g} s")


def edge(time, voltage, vdd, rising, after):
    """Return (50 % time, 10 to 90 % transition time) of the first edge after `after`."""
    low = crossing(time, voltage, 0.1 * vdd, rising, after)
    high = crossing(time, voltage, 0.9 * vdd, rising, after)
    middle = crossing(time, voltage, 0.5 * vdd, rising, after)
    return middle, abs(high - low)


def inverter_rows(names, data, nodes, vdd):
    index = {name: k for k, name in enumerate(names)}
    time = data[:, 0]
    rows = []
    for (wn, load), (a, y) in sorted(nodes.items()):
        if a not in index or y not in index:
            raise SimulationError(f"transient output lacks {a} or {y}")
        va, vy = data[:, index[a]], data[:, index[y]]
        a_fall, in_fall = edge(time, va, vdd, False, 0.4e-9)
        y_rise, rise = edge(time, vy, vdd, True, 0.4e-9)
        a_rise, in_rise = edge(time, va, vdd, True, a_fall + 1e-9)
        y_fall, fall = edge(time, vy, vdd, False, y_rise + 1e-9)
        rows.append({
            "wn_um": wn, "wp_um": 2 * wn, "load_ff": load, "vdd_v": vdd,
            "in_rise_ps": in_rise * 1e12, "in_fall_ps": in_fall * 1e12,
            "tplh_ps": (y_rise - a_fall) * 1e12, "tphl_ps": (y_fall - a_rise) * 1e12,
            "rise_ps": rise * 1e12, "fall_ps": fall * 1e12,
        })
    return rows


def switch_rows(names, data, branches, vdd):
    index = {name: k for k, name in enumerate(names)}
    rows = []
    for k, level in enumerate(data[:, 0]):
        row = {"level_v": round(level, 6), "vdd_v": vdd}
        for kind, branch in branches.items():
            if branch not in index:
                raise SimulationError(f"sweep output lacks {branch}")
            current = abs(data[k, index[branch]])
            if current <= 0:
                raise SimulationError(f"switch {kind} carries no current at {level:g} V")
            row[f"r{kind}_ohm_um"] = SWITCH_PROBE / current * WIDTH
        rows.append(row)
    return rows


def write_csv(path, columns, rows):
    if not rows:
        raise SimulationError(f"no rows for {path}")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{row[column]:.6g}" for column in columns])


def build(out, corner="tt", temp=DEFAULT_TEMP, vdd=None, jobs=MAX_JOBS, pdk_root=None):
    """Write and run every sweep deck, then write the CSV tables; return their paths."""
    vdd = CORNER_SUPPLY.get(corner) if vdd is None else vdd
    check_corner(corner, temp, vdd)
    library = kit_library(pdk_root)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    tasks = []
    for device in DEVICES.values():
        stem = table_stem(device.name, corner, temp)
        deck, columns = gmid_deck(device, library, corner, temp, stem + ".dat")

        def finish(names, data, columns=columns):
            return GMID_COLUMNS, gmid_rows(names, data, columns)

        tasks.append((stem, deck, vgs_points(), finish))

    stem = table_stem("inverter_delay", corner, temp)
    deck, nodes = inverter_deck(library, corner, temp, vdd, stem + ".dat")
    tasks.append((stem, deck, None,
                  lambda names, data, nodes=nodes: (INVERTER_COLUMNS, inverter_rows(names, data, nodes, vdd))))

    stem = table_stem("switch_lvt_ron", corner, temp)
    deck, branches = switch_deck(library, corner, temp, vdd, stem + ".dat")
    start, stop, step = SWITCH_LEVELS
    levels = int(round((stop - start) / step)) + 1
    tasks.append((stem, deck, levels,
                  lambda names, data, branches=branches: (SWITCH_COLUMNS, switch_rows(names, data, branches, vdd))))

    for stem, deck, _, _ in tasks:
        for suffix in (".dat", ".csv"):
            (out / (stem + suffix)).unlink(missing_ok=True)
        (out / (stem + ".spice")).write_text(deck)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        runs = {stem: pool.submit(run_deck, out / (stem + ".spice")) for stem, *_ in tasks}
        for run in runs.values():
            run.result()

    written = []
    for stem, _, expected_rows, finish in tasks:
        names, data = read_wrdata(out / (stem + ".dat"), expected_rows)
        columns, rows = finish(names, data)
        path = out / (stem + ".csv")
        write_csv(path, columns, rows)
        written.append(path)
    return written


def load_table(path):
    """Read a gm/ID CSV into {column: array}."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist, run 'python3 -m kenola.gmid build' first")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != GMID_COLUMNS:
            raise ValueError(f"{path} does not have the gm/ID table header")
        try:
            rows = [[float(field) for field in row] for row in reader if row]
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from error
    if not rows or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path} is empty or has short rows")
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(header)}


LOOKUP_QUANTITIES = ("id_w_ua_um", "gm_gds", "ft_ghz", "cgg_w_ff_um", "vgs_v", "vdsat_v")


def point_on_curve(table, mask, gmid):
    """Interpolate the quantities at gm/ID = gmid on the strong-inversion side of the peak."""
    order = np.argsort(table["vgs_v"][mask])
    curve = {name: table[name][mask][order] for name in LOOKUP_QUANTITIES + ("gm_id_1_v",)}
    ratio = curve["gm_id_1_v"]
    peak = int(np.argmax(ratio))
    if gmid > ratio[peak]:
        raise ValueError(f"gm/ID of {gmid:g} 1/V is above the largest value {ratio[peak]:.3g} 1/V")
    falling = ratio[peak:]
    below = np.nonzero(falling <= gmid)[0]
    if len(below) == 0:
        raise ValueError(f"gm/ID of {gmid:g} 1/V is below the swept range ({falling[-1]:.3g} 1/V)")
    k = peak + int(below[0])
    if k == peak:
        return {name: curve[name][k] for name in LOOKUP_QUANTITIES}
    fraction = (ratio[k - 1] - gmid) / (ratio[k - 1] - ratio[k])
    return {name: curve[name][k - 1] + fraction * (curve[name][k] - curve[name][k - 1])
            for name in LOOKUP_QUANTITIES}


def neighbours(values, target, label):
    """Swept values around target: [value] on a swept point, else [lower, upper]."""
    values = sorted(set(float(v) for v in values))
    tolerance = 1e-9
    if not values[0] - tolerance <= target <= values[-1] + tolerance:
        raise ValueError(f"{label} of {target:g} is outside the table ({values[0]:g} to {values[-1]:g})")
    for value in values:
        if abs(value - target) < tolerance:
            return [value]
    return [max(v for v in values if v < target), min(v for v in values if v > target)]


def lookup(table, gmid, length, vds):
    """Quantities at gm/ID, L and VDS, linear in VDS and log-log in L between swept points."""
    if not gmid > 0:
        raise ValueError("gm/ID must be positive")

    def at(l_value, vds_value):
        mask = (np.abs(table["l_um"] - l_value) < 1e-9) & (np.abs(table["vds_v"] - vds_value) < 1e-9)
        return point_on_curve(table, mask, gmid)

    def at_length(l_value):
        points = neighbours(table["vds_v"], vds, "VDS")
        if len(points) == 1:
            return at(l_value, points[0])
        lower, upper = points
        low, high = at(l_value, lower), at(l_value, upper)
        fraction = (vds - lower) / (upper - lower)
        return {name: low[name] + fraction * (high[name] - low[name]) for name in LOOKUP_QUANTITIES}

    points = neighbours(table["l_um"], length, "L")
    if len(points) == 1:
        return at_length(points[0])
    lower, upper = points
    low, high = at_length(lower), at_length(upper)
    fraction = math.log(length / lower) / math.log(upper / lower)
    return {name: math.exp(math.log(low[name]) + fraction * math.log(high[name] / low[name]))
            for name in LOOKUP_QUANTITIES}


def format_lookup(device, gmid, length, vds, result):
    return "\n".join([
        f"{device} at gm/ID {gmid:g} 1/V, L {length:g} um, VDS {vds:g} V",
        f"ID/W    {result['id_w_ua_um']:.4g} uA/um",
        f"gm/gds  {result['gm_gds']:.4g}",
        f"fT      {result['ft_ghz']:.4g} GHz",
        f"Cgg/W   {result['cgg_w_ff_um']:.4g} fF/um",
        f"VGS     {result['vgs_v']:.4g} V",
        f"Vdsat   {result['vdsat_v']:.4g} V",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kenola.gmid",
                                     description="gm/ID and delay tables from ngspice sweeps")
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="run the sweeps and write the CSV tables")
    build_parser.add_argument("--out", required=True, type=Path)
    build_parser.add_argument("--corner", default="tt", choices=sorted(CORNER_SUPPLY))
    build_parser.add_argument("--temp", type=float, default=DEFAULT_TEMP, help="degrees C")
    build_parser.add_argument("--vdd", type=float, help="supply for the delay and switch tables")
    build_parser.add_argument("--jobs", type=int, default=MAX_JOBS)

    lookup_parser = commands.add_parser("lookup", help="interpolate a device table")
    lookup_parser.add_argument("device", choices=sorted(DEVICES))
    lookup_parser.add_argument("--gmid", type=float, required=True, help="1/V")
    lookup_parser.add_argument("--l", type=float, required=True, help="um")
    lookup_parser.add_argument("--vds", type=float, default=0.9, help="V, magnitude")
    lookup_parser.add_argument("--corner", default="tt", choices=sorted(CORNER_SUPPLY))
    lookup_parser.add_argument("--temp", type=float, default=DEFAULT_TEMP)
    lookup_parser.add_argument("--tables", type=Path, default=Path("build/gmid"))

    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            for path in build(args.out, args.corner, args.temp, args.vdd, args.jobs):
                print(path)
        else:
            device = DEVICES[args.device]
            if args.l < device.lengths[0]:
                raise ValueError(f"{device.name} has a minimum L of {device.lengths[0]:g} um")
            table = load_table(args.tables / (table_stem(device.name, args.corner, args.temp) + ".csv"))
            result = lookup(table, args.gmid, args.l, args.vds)
            print(format_lookup(device.name, args.gmid, args.l, args.vds, result))
    except (SimulationError, ValueError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
