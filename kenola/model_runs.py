"""Block simulations behind kenola.model: deck writing, ngspice runs and their parsing."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kenola import model

ROOT = Path(__file__).resolve().parent.parent
DRAW_DECK = "benches/model_draw.sp"
THRESHOLD_DECK = "benches/model_thresholds.sp"
FRONT_DECK = "benches/model_front.sp"
SETTLE_DECK = "benches/model_settle.sp"
TIMEOUT = 900
STAGE_CELL = "kenola_mdac"
PLATES = ("bp", "bn")
STAGE_COUNT = 4

# threshold search: first step, its ratio and the steps per threshold, three cycles a step for
# the flash's three thresholds. The reach, first/(1 - ratio) = 0.3 V, covers a flash threshold
# moved to its neighbour's reference, and the last step is 4.7 mV, 0.3 mV at the input for
# a flash threshold.
SEARCH_FIRST = 0.15
SEARCH_RATIO = 0.5
SEARCH_STEPS = 6

# settling deck: PA rises at 3 ns and the amplify phase lasts to the final value at 14 ns after it
SETTLE_PA = 3e-9
SETTLE_FINAL = 14e-9

# front-end levels of the hold transfer (differential V), two symbols each after the first three
LEVELS = (0.1, -0.1, 0.25, -0.25, 0.4, -0.4, 0.5, -0.5)
CARRY_INPUT = 0.3
SYMBOL = 10e-9
FIRST_LEVEL_SYMBOL = 3
HOLD_READ = 9.6e-9

THRESHOLD_NODES = ("xq1.sh", "xq1.sl", "xq2.sh", "xq2.sl", "xq3.sh", "xq3.sl",
                   "xq4.sh", "xq4.sl", "f2", "f1", "f0")
MOS_GATE = ("cgg", "cgd", "cgs", "cgb", "cgdo", "cgso", "cgbo")
MOS_DRAIN = ("cdd", "cdg", "cds", "cdb", "cgdo", "capbd")
MOS_SOURCE = ("css", "csg", "csd", "csb", "cgso", "capbs")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class SimulationError(RuntimeError):
    pass


@dataclass
class Run:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    temp: float
    seed: int

    @classmethod
    def from_environment(cls, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set")
        seed = environ.get("SIGNOFF_SEED") or "0"
        try:
            return cls(Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]),
                       Path(environ["SIGNOFF_DIR"]), environ.get("SIGNOFF_CORNER", ""),
                       float(environ["SIGNOFF_TEMP"]), int(seed))
        except ValueError as error:
            raise SimulationError(f"unreadable SIGNOFF_TEMP or SIGNOFF_SEED: {error}") from error


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# netlist

def subcircuits(text):
    """Subcircuit name -> (ports, element lines), lower case, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip().lower()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    found = {}
    current = None
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            current = tokens[1]
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            found[current] = (ports, [])
        elif tokens[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(tokens)
    return found


def elements(cells, name, path="", nets=None):
    """Flattened capacitors and devices of cell name, with net names relative to its top.

    Yields (kind, device path, nets, model): kind is "c" (value in model), "mim" or "mos".
    """
    ports, lines = cells[name]
    nets = nets or {port: port for port in ports}

    def net(local):
        return nets.get(local, f"{path}{local}" if path else local)

    for tokens in lines:
        head = tokens[0]
        if head.startswith("c"):
            yield "c", f"{path}{head}", (net(tokens[1]), net(tokens[2])), spice_number(tokens[3])
        elif head.startswith("x"):
            positional = [token for token in tokens[1:] if "=" not in token]
            cell = positional[-1]
            pins = [net(token) for token in positional[:-1]]
            if cell in cells:
                child_ports = cells[cell][0]
                if len(child_ports) != len(pins):
                    raise ValueError(f"{head}: {len(pins)} pins for {cell}'s {len(child_ports)} ports")
                yield from elements(cells, cell, f"{path}{head}.", dict(zip(child_ports, pins)))
            elif "cap_mim" in cell:
                yield "mim", f"{path}{head}", tuple(pins[:2]), cell
            elif "fet" in cell:
                yield "mos", f"{path}{head}", tuple(pins[:4]), cell


@dataclass
class PlateLoads:
    """Everything on the two plate-B nets of one stage, and the nets whose motion matters."""
    capacitors: list
    mims: list
    mosfets: list
    plate_a: dict
    ports: set

    @property
    def moving_nets(self):
        nets = set()
        for _, pair, _ in self.capacitors:
            nets.update(pair)
        for _, pins, _ in self.mosfets:
            nets.update(pins)
        return sorted(n for n in nets if n not in self.ports and n not in PLATES and n not in self.plate_a)


def plate_loads(netlist_text, cell=STAGE_CELL):
    cells = subcircuits(netlist_text)
    if cell not in cells:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    ports = set(cells[cell][0])
    capacitors, mims, mosfets = [], [], []
    for kind, path, pins, value in elements(cells, cell):
        if not any(pin in PLATES for pin in pins):
            continue
        if kind == "c":
            capacitors.append((path, pins, value))
        elif kind == "mim":
            mims.append((path, pins, value))
        else:
            mosfets.append((path, pins, value))
    plate_a = {}
    for _, pins, _ in mims:
        plate, other = (pins[0], pins[1]) if pins[0] in PLATES else (pins[1], pins[0])
        if other not in ports and other not in PLATES:
            plate_a[other] = plate
    if sorted(set(plate_a.values())) != sorted(PLATES):
        raise ValueError(f"{cell}: no sampling capacitor found between plate A and plate B on both sides")
    return PlateLoads(capacitors, mims, mosfets, plate_a, ports)


def op_lines(loads):
    lines = []
    for stage in range(1, STAGE_COUNT + 1):
        for path, pins, cell in loads.mims:
            name = f"@c.xs{stage}.{path}.c1[capacitance]"
            lines += [f"let x = {name}", f'echo "op xs{stage}.{path} capacitance = $&x"']
        for path, pins, cell in loads.mosfets:
            drain, gate, source, _ = pins
            wanted = set()
            if gate in PLATES:
                wanted.update(MOS_GATE)
            if drain in PLATES:
                wanted.update(MOS_DRAIN)
            if source in PLATES:
                wanted.update(MOS_SOURCE)
            for parameter in sorted(wanted):
                name = f"@m.xs{stage}.{path}.m{cell}[{parameter}]"
                lines += [f"let x = {name}", f'echo "op xs{stage}.{path} {parameter} = $&x"']
    return "\n".join(lines)


def dc_vectors(loads):
    vectors = []
    for stage in range(1, STAGE_COUNT + 1):
        vectors += [f"v(o{stage}p)", f"v(o{stage}n)"]
        vectors += [f"v(xs{stage}.{net})" for net in loads.moving_nets]
    return vectors


# decks and runs

def fill(template, fields):
    text = (ROOT / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[a-z_]+@", text)
    if left:
        raise ValueError(f"{template}: fields {sorted(set(left))} were not filled")
    return text


def run_ngspice(deck, folder, timeout=TIMEOUT):
    log = folder / (deck.stem + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.name} ran past {timeout} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "not available" in lowered \
                or "no such" in lowered or "aborted" in lowered or "timestep too small" in lowered:
            raise SimulationError(f"{deck.name}: {line.strip()} (log {log})")
    return text


def echoed(text, prefix=""):
    """Values of the lines 'PREFIXname = number' in a log, by name."""
    values = {}
    pattern = re.compile(rf"^{re.escape(prefix)}(\S+(?: \S+)?) = (\S+)\s*$")
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"garbled value in {line.strip()!r}") from error
    return values


def need(values, name, source):
    if name not in values:
        raise SimulationError(f"{source}: no line for {name}")
    value = values[name]
    if not math.isfinite(value):
        raise SimulationError(f"{source}: {name} is {value}")
    return value


def read_table(path, columns):
    """A wrdata table as name -> column, with every expected column present."""
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path.name}: unreadable rows: {error}") from error
    if rows.size == 0 or rows.shape[1] != len(names):
        raise SimulationError(f"{path.name}: {len(names)} names for {rows.shape[1] if rows.size else 0} columns")
    table = {name.lower(): rows[:, index] for index, name in enumerate(names)}
    missing = [column for column in columns if column.lower() not in table]
    if missing:
        raise SimulationError(f"{path.name}: no column {missing[0]}")
    if not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path.name}: NaN in the table")
    return table


# parameters from the runs

def fit_transfer(vd, vod, span=0.3):
    """Offset, linear and odd terms up to the fifth of vod(vd), as polynomial coefficients."""
    inside = np.abs(vd) <= span + 1e-9
    x = vd[inside]
    basis = np.column_stack([np.ones_like(x), x, x**3, x**5])
    a0, a1, a3, a5 = np.linalg.lstsq(basis, vod[inside], rcond=None)[0]
    return (a0, a1, 0.0, a3, 0.0, a5)


def slope_at_zero(vd, values):
    centre = np.abs(vd) <= 0.04 + 1e-9
    return float(np.polyfit(vd[centre], values[centre], 1)[0])


def divider(loads, stage, op, dc):
    """Cs/(Cs + Cp) on each side from the netlist's capacitors, the MIM values and the devices."""
    vd = dc["v-sweep"]
    slopes = {}
    for net in loads.moving_nets:
        slopes[net] = slope_at_zero(vd, dc[f"v(xs{stage}.{net})"])

    def motion(net, plate):
        """Motion of net per unit motion of plate: +1/-1 for the plates A, 0 for ports."""
        sign = 1.0 if plate == "bp" else -1.0
        if net == plate:
            return 1.0
        if net in PLATES:
            return -1.0
        if net in loads.plate_a:
            return 0.0
        if net in loads.ports:
            return 0.0
        return slopes[net] / (0.5 * sign)

    results = []
    for plate in PLATES:
        coupling = {}

        def add(net, value):
            coupling[net] = coupling.get(net, 0.0) + value

        for path, pins, value in loads.capacitors:
            if plate in pins:
                add(pins[1] if pins[0] == plate else pins[0], value)
        for path, pins, _ in loads.mims:
            if plate in pins:
                add(pins[1] if pins[0] == plate else pins[0], need(op, f"xs{stage}.{path} capacitance", "op"))
        for path, pins, _ in loads.mosfets:
            drain, gate, source, bulk = pins

            def value(name):
                return need(op, f"xs{stage}.{path} {name}", "op")

            if gate == plate:
                add(drain, -value("cgd") + value("cgdo"))
                add(source, -value("cgs") + value("cgso"))
                add(bulk, -value("cgb") + value("cgbo"))
            if drain == plate:
                add(gate, -value("cdg") + value("cgdo"))
                add(source, -value("cds"))
                add(bulk, -value("cdb") + value("capbd"))
            if source == plate:
                add(gate, -value("csg") + value("cgso"))
                add(drain, -value("csd"))
                add(bulk, -value("csb") + value("capbs"))

        transfer = 0.0
        total = 0.0
        for net, value in coupling.items():
            if net == plate:
                continue
            if net in loads.plate_a:
                transfer += value if loads.plate_a[net] == plate else -value
                total += value
            else:
                total += value * (1 - motion(net, plate))
        if transfer <= 0 or total <= 0:
            raise SimulationError(f"stage {stage}: no sampling capacitance found at {plate}")
        results.append(transfer / total)
    return results


def settling_fit(time, wave, pa=SETTLE_PA):
    """Dead time and time constant of a stage's step, both counted from the DAC step.

    The fit goes through the error 4 ns after PA, where mdac_settle reads it, and through the
    error at the 150 MS/s sampling instant. Where the earlier error is not the larger (a
    ringing step), the dead time is zero and the 4 ns point alone sets the time constant.
    """
    base = np.interp(pa, time, wave)
    final = np.interp(pa + SETTLE_FINAL, time, wave)
    if abs(final - base) < 0.1:
        raise SimulationError(f"the step at {pa * 1e9:.0f} ns moved its output by {final - base:.3f} V only")

    def error(after_dac):
        value = np.interp(pa + model.SELECT_DELAY + after_dac, time, wave)
        return max(abs((final - value) / (final - base)), 1e-9)

    late_time = model.SETTLE_READ - model.SELECT_DELAY
    early_time = model.settling_time(model.FS_150)
    late, early = error(late_time), error(early_time)
    if early > late:
        tau = (late_time - early_time) / math.log(early / late)
        delay = late_time - tau * math.log(1 / late)
        if delay >= 0:
            return delay, tau
    return 0.0, late_time / math.log(1 / late)


def hold_fit(levels, held):
    """Odd-order hold transfer: the linear term and the cubic and fifth-order coefficients."""
    _, linear, _, cubic, _, fifth = fit_transfer(np.asarray(levels), np.asarray(held), span=max(map(abs, levels)))
    return linear, (cubic, fifth)


def front_fields(levels=LEVELS):
    """PWL tails and measures of the front-end deck for the hold-transfer levels.

    Each level is held for two symbols and read in the second, so H holds no memory of
    another level, as on a slow ramp.
    """
    input_p, input_n = [f"0 {0.9 + CARRY_INPUT / 2:.4f}"], [f"0 {0.9 - CARRY_INPUT / 2:.4f}"]
    zero, zero_b, measures = [], [], []
    previous = CARRY_INPUT
    for index, level in enumerate(levels):
        start = (FIRST_LEVEL_SYMBOL + 2 * index) * SYMBOL * 1e9
        for level_now, when in ((previous, start + 0.05), (level, start + 0.35)):
            input_p.append(f"{when:.2f}n {0.9 + level_now / 2:.4f}")
            input_n.append(f"{when:.2f}n {0.9 - level_now / 2:.4f}")
        previous = level

        # middle DAC level in each amplify phase, reset, then sampling
        for symbol in (0, SYMBOL * 1e9):
            for edge, high in ((0.0, False), (0.1, True), (4.75, True), (4.85, False), (5.0, False), (5.1, True),
                               (5.94, True), (6.04, False)):
                zero.append(f"{start + symbol + edge:.2f}n {'{vdd}' if high else 0}")
                zero_b.append(f"{start + symbol + edge:.2f}n {0 if high else '{vdd}'}")
        read = start + (SYMBOL + HOLD_READ) * 1e9
        measures += [f"meas tran level{index} find hd at={read:.2f}n", f'echo "level {level} = $&level{index}"']
    stop = (FIRST_LEVEL_SYMBOL + 2 * len(levels)) * SYMBOL * 1e9 - 0.3
    return {"input_p": " ".join(input_p), "input_n": " ".join(input_n), "zero": " ".join(zero),
            "zero_b": " ".join(zero_b), "level_measures": "\n".join(measures), "front_stop": f"{stop:.2f}n"}


def thermal_noise(temp_c, capacitance):
    """Differential kT/C noise (V rms) of two sampling capacitors of capacitance each."""
    return math.sqrt(2 * model.BOLTZMANN * (temp_c + 273.15) / capacitance)


def measure(run):
    """Parameters of the model from this invocation's own block runs."""
    run.folder.mkdir(parents=True, exist_ok=True)
    netlist_text = run.netlist.read_text()
    loads = plate_loads(netlist_text)
    steps = SEARCH_STEPS
    cycles = 3 * steps
    fields = {
        "header": run.header, "netlist": run.netlist, "root": ROOT, "dir": run.folder,
        "op_lines": op_lines(loads), "dc_vectors": " ".join(dc_vectors(loads)),
        "steps": steps, "cycles": cycles, "first": SEARCH_FIRST, "ratio": SEARCH_RATIO, "tran_stop": f"{cycles * 10 + 5}n",
        **front_fields(),
    }
    (run.folder / "model_thresholds.cir").write_text(fill(THRESHOLD_DECK, fields))
    draw_deck = run.folder / "model_draw.sp"
    draw_deck.write_text(fill(DRAW_DECK, fields))
    front_deck = run.folder / "model_front.sp"
    front_deck.write_text(fill(FRONT_DECK, fields))
    settle_deck = run.folder / "model_settle.sp"
    settle_deck.write_text(fill(SETTLE_DECK, fields))

    front_log = run_ngspice(front_deck, run.folder)
    settle_log = run_ngspice(settle_deck, run.folder)
    draw_log = run_ngspice(draw_deck, run.folder)
    return parameters(run, loads, front_log, draw_log)


def parameters(run, loads, front_log, draw_log):
    front = echoed(front_log)
    draw = echoed(draw_log)
    op = echoed(draw_log, "op ")
    thresholds = echoed(draw_log, "threshold ")

    unclear = need(draw, "unclear_decisions", "model_draw")
    if unclear != 0:
        raise SimulationError(f"model_draw: {unclear:.0f} comparator decisions were not complete")
    levels = tuple(need(thresholds, node, "model_draw") for node in THRESHOLD_NODES)
    reach = 0.95 * SEARCH_FIRST / (1 - SEARCH_RATIO)
    nominal = model.ideal(model.KREF * model.VREF).thresholds
    for node, value, centre in zip(THRESHOLD_NODES, levels, nominal):
        if abs(value - centre) > reach:
            raise SimulationError(f"model_draw: threshold {node} at {value:.4f} V lies at the edge of the search")

    dc_columns = ["v-sweep"] + dc_vectors(loads)
    dc = read_table(run.folder / "model_dc.txt", dc_columns)
    step = read_table(run.folder / "model_settle.txt", ["time"] + [f"v(o{k}p)-v(o{k}n)" for k in range(1, 5)])

    hold_p = need(front, "hold_after_refp_v", "model_front")
    hold_n = need(front, "hold_after_refn_v", "model_front")
    f3db = need(front, "track_f3db_hz", "model_front")
    at_level = echoed(front_log, "level ")
    held = [need(at_level, str(level), "model_front") for level in LEVELS]
    hold_ratio, hold_odd = hold_fit(LEVELS, held)

    noise_gain = need(draw, "noise_gain", "model_draw")
    noise_out = need(draw, "noise_out_v", "model_draw")

    csh = sum(need(echoed(front_log, "op "), f"xsampler.{unit} capacitance", "model_front")
              for unit in ("xcp1", "xcp2", "xcp3", "xcp4"))
    stages = []
    vd = dc["v-sweep"]
    for k in range(1, STAGE_COUNT + 1):
        poly = fit_transfer(vd, dc[f"v(o{k}p)"] - dc[f"v(o{k}n)"])
        sides = divider(loads, k, op, dc)
        ratio = sum(sides) / 2
        cs = sum(need(op, f"xs{k}.{path} capacitance", "op") for path, pins, _ in loads.mims if "bp" in pins)
        delay, tau = settling_fit(step["time"], step[f"v(o{k}p)-v(o{k}n)"])
        stages.append(model.Stage(
            gain=poly[1] * ratio, divider=ratio, poly=poly, tau=tau, delay=delay,
            amp_noise=noise_out, ktc_noise=thermal_noise(run.temp, cs)))
    if not 1.5 < noise_gain < 2.5:
        raise SimulationError(f"model_draw: stage-1 gain {noise_gain:.3f} at 1 MHz, not near 2")

    return model.Parameters(
        hold_ratio=hold_ratio,
        track_tau=1 / (2 * math.pi * f3db),
        aperture=need(front, "aperture_s", "model_front"),
        carry=(hold_p - hold_n) / 2,
        dac=model.KREF * model.VREF / 2,
        thresholds=levels,
        stages=stages,
        sampler_noise=thermal_noise(run.temp, csh),
        hold_odd=hold_odd,
    )
