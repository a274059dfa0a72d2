"""Whole-converter transients on transistors set beside the model, outside sign-off.

    python3 -m kenola.converter_runs settings adc_150 records=128 bin=61
    python3 -m kenola.converter_runs settings ramp_inl samples=4096 chunks=8 jobs=2
    python3 -m kenola.converter_runs adc_150|ramp_inl       (command bench of benches/converter_runs.toml)
    python3 -m kenola.converter_runs report adc_150|ramp_inl SIM_FOLDER

The make targets write the settings, run the bench at tt through signoff sim and print the
report, which they keep in doc/. Every run measures the model's parameters on the same
netlists, so the model's figures stand beside the transistors' of the same design.
"""

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kenola import adc_fft, correction, linearity, model, model_runs, spectrum
from kenola.design_runs import read_figures

DECK = "benches/converter_tran.sp"
SETTINGS = Path("build/converter_runs")
DEFAULTS = {
    "adc_150": {"records": 128, "bin": 61},
    "ramp_inl": {"samples": 4096, "chunks": 8, "jobs": 2},
}
FS_150 = 150e6
FS = 100e6
AMPLITUDE = 0.25

# cycles after the last recorded sample until its flash bit is read
TAIL = 4

# the ramp overdrives both ends of the full scale by 5 %, as the model's does by 10 %
RAMP_SPAN = 1.05

# the first recorded p1e edge falls 1.037 periods after the warm-up cycles (60.37 ns at 100 MS/s)
FIRST_EDGE = 1.037


def settings_path(bench):
    return model_runs.ROOT / SETTINGS / f"{bench}.json"


def write_settings(bench, pairs):
    values = dict(DEFAULTS[bench])
    for pair in pairs:
        name, _, text = pair.partition("=")
        if name not in values:
            raise SystemExit(f"{bench} has no setting {name!r}; it has {', '.join(values)}")
        values[name] = int(text)
    path = settings_path(bench)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(values))
    return values


def read_settings(bench):
    path = settings_path(bench)
    if not path.is_file():
        raise model_runs.SimulationError(f"no settings at {path}; the make target writes them")
    values = json.loads(path.read_text())
    if set(values) != set(DEFAULTS[bench]):
        raise model_runs.SimulationError(f"{path}: settings {sorted(values)} against {sorted(DEFAULTS[bench])}")
    return values


def clock_fields(fs):
    period = 1 / fs
    return {"period": f"{period * 1e9:.4f}n", "clock_delay": f"{(period / 2 - 50e-12) * 1e9:.4f}n",
            "clock_width": f"{(period / 2 - 100e-12) * 1e9:.4f}n"}


def stop_time(records, fs):
    return (adc_fft.WARMUP + records + TAIL) / fs


def raw_bits(columns, vdd, records, fs):
    """Raw bits of each record, each read at adc_fft's instant scaled to the clock period."""
    scale = (1 / fs) / adc_fft.PERIOD
    time = columns["time"]
    instants = adc_fft.sample_instants(columns, vdd, records)
    raw = np.zeros((records, len(adc_fft.BITS)), dtype=int)
    for column, name in enumerate(adc_fft.BITS):
        reads = instants + adc_fft.READ_DELAY[name] * scale
        raw[:, column] = adc_fft.read_levels(time, columns[name], reads, vdd / 2, vdd, name)
    return raw, instants


def simulate(run, folder, fields):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "converter_tran.sp"
    deck.write_text(model_runs.fill(DECK, {"header": run.header, "netlist": run.netlist, "root": model_runs.ROOT,
                                           "dir": folder, **fields}))
    model_runs.run_ngspice(deck, folder, timeout=None)
    return adc_fft.load(folder / "adc_bits.txt")


def model_parameters(run):
    """The model's parameters on this run's netlists, measured in a folder of their own."""
    own = model_runs.Run(run.header, run.netlist, run.folder / "model", run.corner, run.temp, run.seed)
    return model_runs.measure(own)


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


# whole converter at 150 MS/s

def adc_150(run):
    values = read_settings("adc_150")
    records, signal_bin = values["records"], values["bin"]
    if math.gcd(records, signal_bin) != 1 or not 0 < signal_bin < records // 2:
        raise model_runs.SimulationError(f"bin {signal_bin} is not coherent in {records} records")
    fin = signal_bin / records * FS_150
    fields = {**clock_fields(FS_150), "stop": f"{stop_time(records, FS_150) * 1e9:.3f}n",
              "input_p": f"sin({{0.9 + 0}} {AMPLITUDE} {fin:.6g} 0 0 0)",
              "input_n": f"sin({{0.9 + 0}} {-AMPLITUDE} {fin:.6g} 0 0 0)"}
    params = model_parameters(run)
    columns = simulate(run, run.folder / "converter", fields)
    raw, instants = raw_bits(columns, vdd(), records, FS_150)
    codes = correction.correct(raw)
    np.savetxt(run.folder / "codes.txt", codes, fmt="%d")
    result = spectrum.analyze(codes, signal_bin)

    # the model on the very same record: its first sample at the transistors' own p1e edge
    rng = np.random.default_rng(0)
    model_record = model.sndr(params, records, signal_bin, FS_150, rng, instants[0])
    model_own = model.sndr(params, model.NYQUIST_RECORD, model.NYQUIST_BIN, FS_150, rng)
    return [
        ("records", records), ("signal_bin", signal_bin), ("fin_mhz", fin / 1e6),
        ("sndr_db", result["sndr_db"]), ("sfdr_db", result["sfdr_db"]),
        ("codes_min", int(codes.min())), ("codes_max", int(codes.max())),
        ("flash_bubbles", correction.flash_bubbles(raw)),
        ("model_sndr_record_db", model_record), ("model_sndr_150_db", model_own),
        ("model_settle_error_4ns_pct", 100 * params.stages[0].settle_error()),
    ]


# slow ramp in chunks

def ramp_fields(start, step, samples):
    """A linear ramp that passes start + k step at the k-th recorded sample, 100 MS/s."""
    first = (adc_fft.WARMUP + FIRST_EDGE) / FS
    slope = step * FS
    stop = stop_time(samples, FS)
    begin, end = start - slope * first, start + slope * (stop - first)
    pwl = "pwl(0 {} {:.4f}n {})"
    return {
        **clock_fields(FS), "stop": f"{stop * 1e9:.3f}n",
        "input_p": pwl.format(f"{0.9 + begin / 2:.7f}", stop * 1e9, f"{0.9 + end / 2:.7f}"),
        "input_n": pwl.format(f"{0.9 - begin / 2:.7f}", stop * 1e9, f"{0.9 - end / 2:.7f}"),
    }


def ramp_inl(run):
    values = read_settings("ramp_inl")
    samples, chunks, jobs = values["samples"], values["chunks"], values["jobs"]
    if samples % chunks or jobs < 1:
        raise model_runs.SimulationError(f"{samples} samples do not split into {chunks} chunks, or no job")
    per_chunk = samples // chunks
    params = model_parameters(run)
    span = RAMP_SPAN * params.full_scale
    step = 2 * span / samples

    def chunk(index):
        fields = ramp_fields(-span + index * per_chunk * step, step, per_chunk)
        columns = simulate(run, run.folder / f"chunk{index}", fields)
        raw, _ = raw_bits(columns, vdd(), per_chunk, FS)
        return correction.correct(raw)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        codes = np.concatenate(list(pool.map(chunk, range(chunks))))
    np.savetxt(run.folder / "codes.txt", codes, fmt="%d")
    hits = linearity.histogram(codes)
    measured = linearity.ramp_linearity(hits)
    reference = model.ramp_linearity(params)
    save_linearity(run.folder / "linearity.txt", measured, reference)
    return [
        ("samples", samples), ("chunks", chunks), ("samples_per_code", samples / (64 * RAMP_SPAN)),
        ("dnl_min_lsb", measured["dnl_min"]), ("dnl_max_lsb", measured["dnl_max"]),
        ("inl_min_lsb", measured["inl_min"]), ("inl_max_lsb", measured["inl_max"]),
        ("missing_codes", len(measured["missing_codes"])),
        ("model_dnl_min_lsb", reference["dnl_min"]), ("model_dnl_max_lsb", reference["dnl_max"]),
        ("model_inl_min_lsb", reference["inl_min"]), ("model_inl_max_lsb", reference["inl_max"]),
        ("inl_difference_lsb", float(np.max(np.abs(measured["inl"] - reference["inl"])))),
    ]


def save_linearity(path, measured, reference):
    dnl = np.append(measured["dnl"], np.nan)
    model_dnl = np.append(reference["dnl"], np.nan)
    table = np.column_stack((measured["transitions"], measured["inl"], reference["inl"], dnl, model_dnl))
    np.savetxt(path, table, fmt=("%d", "%.4f", "%.4f", "%.4f", "%.4f"),
               header="code inl_lsb model_inl_lsb dnl_lsb model_dnl_lsb (dnl of the code above the transition)")


# report for doc/

TITLES = {
    "adc_150": ("Whole converter at 150 MS/s against the model",
                "The whole converter on transistors at tt, clocked at 150 MS/s with a sine of 0.5 V differential "
                "peak near Nyquist, its codes taken from the raw bits through the correction reference. The "
                "model's parameters are measured in the same run on the same netlists, and the model converts "
                "the same record (same length, bin and first sampling instant) as well as its own 4096-sample one."),
    "ramp_inl": ("Slow ramp on transistors against the model",
                 "The whole converter on transistors at tt, 100 MS/s, on a slow ramp over 105 % of the full scale, "
                 "split into chunks that run side by side, each with its own warm-up. DNL and INL (end-point) come "
                 "from the code density of the joined record. The model's come from its noise-free code density "
                 "at tt without mismatch, with parameters measured in the same run."),
}


def report(bench, folder):
    log = Path(folder) / "spec" / bench / "tt" / "command.log"
    figures = read_figures(log, None)
    if not figures:
        raise SystemExit(f"{log} holds no figure, so there is nothing to report")
    title, text = TITLES[bench]
    netlists = "schematic" if (Path(folder) / "netlists" / "kenola_mdac.schematic.spice").is_file() else "extracted"
    size = FULL_SIZE[bench]
    if figures.get(size) != DEFAULTS[bench][size]:
        text += f" This is a short run of {figures.get(size, 0):.0f} {size}, where the full run has {DEFAULTS[bench][size]}."
    lines = [title, "-" * len(title), "",
             f".. generated by `python3 -m kenola.converter_runs report {bench}` from "
             f"`signoff sim benches/converter_runs.toml {bench} --corner tt`; do not edit by hand", "",
             text + f" Stage core: {netlists} netlist.", ""]
    width = max(len(name) for name in figures)
    rule = "=" * width + "  " + "=" * 12
    lines += [rule, "Figure".ljust(width) + "  Value", rule]
    lines += [f"{name.ljust(width)}  {value:.4g}" for name, value in figures.items()]
    lines += [rule]
    return "\n".join(lines) + "\n"


BENCHES = {"adc_150": adc_150, "ramp_inl": ramp_inl}
FULL_SIZE = {"adc_150": "records", "ramp_inl": "samples"}


def main(argv):
    if len(argv) >= 3 and argv[1] == "settings" and argv[2] in DEFAULTS:
        print(json.dumps(write_settings(argv[2], argv[3:])))
        return 0
    if len(argv) == 4 and argv[1] == "report" and argv[2] in BENCHES:
        sys.stdout.write(report(argv[2], argv[3]))
        return 0
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(__doc__)
    try:
        run = model_runs.Run.from_environment()
        run.folder.mkdir(parents=True, exist_ok=True)
        rows = BENCHES[argv[1]](run)
    except (model_runs.SimulationError, ValueError, OSError) as error:
        print(f"converter_runs: {error}", file=sys.stderr)
        return 1
    rows.append(("cpu_s", model.cpu_seconds()))
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
