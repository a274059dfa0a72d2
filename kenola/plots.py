"""Datasheet plots.

    python3 -m kenola.plots spectrum RUN_FOLDER OUT.png
    python3 -m kenola.plots settling RUN_FOLDER OUT.png
    python3 -m kenola.plots linearity MODEL_SPEC_FOLDER OUT.png
    python3 -m kenola.plots residue MODEL_RUN_FOLDER OUT.png
"""

import glob
import json
import os
import sys

import numpy as np

from kenola import datasheet, model, spectrum

CONFIG = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff", "kenola.toml")
CORE = datasheet.core_source(CONFIG)


def plot_spectrum(folder, out, signal_bin=25):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.loadtxt(os.path.join(folder, "codes.txt"))
    result = spectrum.analyze(codes, signal_bin)
    record = codes - codes.mean()
    power = np.abs(np.fft.rfft(record)) ** 2
    power_db = 10 * np.log10(np.maximum(power, 1e-20) / power[signal_bin])
    bins = np.arange(power.size)
    corner = os.path.basename(os.path.normpath(folder))

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.vlines(bins[1:] / codes.size, -80, power_db[1:], linewidth=1.2)
    axis.set_ylim(-80, 5)
    axis.set_xlim(0, 0.5)
    axis.set_xlabel("frequency / fs")
    axis.set_ylabel("dBc")
    axis.set_title(f"whole converter, {CORE}, {corner}: SNDR {result['sndr_db']:.1f} dB, "
                   f"SFDR {result['sfdr_db']:.1f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def load_columns(path, names):
    with open(path) as handle:
        header = handle.readline().split()
        rows = np.loadtxt(handle)
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    return columns


def plot_settling(folder, out, pa_rise=7e-9, read=11e-9):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = load_columns(os.path.join(folder, "settle.txt"), ("time", "va", "vb", "vc", "vd"))
    time = columns["time"]
    window = (time > pa_rise - 1e-9) & (time < pa_rise + 8e-9)
    corner = os.path.basename(os.path.normpath(folder))

    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100)
    for axis, normal, stretched, label in ((axes[0], "va", "vc", "+0.5 V in, SELP"),
                                           (axes[1], "vb", "vd", "-0.5 V in, SELN")):
        final = np.interp(29.5e-9, time, columns[stretched])
        error = 100 * (columns[normal] - final) / abs(final)
        axis.plot((time[window] - pa_rise) * 1e9, columns[normal][window], linewidth=1.2)
        axis.axhline(final, color="grey", linewidth=0.8, linestyle="--")
        axis.axvline((read - pa_rise) * 1e9, color="grey", linewidth=0.8)
        value = np.interp(read, time, error)
        axis.set_title(f"{label}: {value:+.2f} % at 4 ns", fontsize=9)
        axis.set_xlabel("time after PA rises (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("stage-1 residue (V, differential)")
    figure.suptitle(f"stage-1 residue settling, {CORE}, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def plot_linearity(folder, out):
    """DNL and INL of every mismatch draw of the model bench, from its tt_sample_* folders."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    draws = sorted(glob.glob(os.path.join(folder, "tt_sample_*")))
    if not draws:
        raise ValueError(f"{folder}: no tt_sample_* folders")
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=80, sharex=True)
    worst_dnl = worst_inl = 0.0
    for draw in draws:
        dnl = np.loadtxt(os.path.join(draw, "dnl.txt"), ndmin=2)
        inl = np.loadtxt(os.path.join(draw, "inl.txt"), ndmin=2)
        axes[0].plot(dnl[:, 0], dnl[:, 1], linewidth=0.5, color="tab:blue")
        axes[1].plot(inl[:, 0], inl[:, 1], linewidth=0.5, color="tab:blue")
        worst_dnl = max(worst_dnl, float(np.max(np.abs(dnl[:, 1]))))
        worst_inl = max(worst_inl, float(np.max(np.abs(inl[:, 1]))))
    for limit in (-0.5, 0.5):
        axes[0].axhline(limit, color="red", linewidth=0.8, linestyle="--")
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(f"model, {len(draws)} mismatch draws at tt: worst |DNL| {worst_dnl:.2f} LSB, "
                      f"worst |INL| {worst_inl:.2f} LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def plot_residue(folder, out):
    """Stage-1 residue against the differential input, from the model's parameters of one run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(os.path.join(folder, "params.json")) as handle:
        params = model.from_dict(json.load(handle))
    stage = params.stages[0]
    x = np.linspace(-params.full_scale, params.full_scale, 2001)
    held = params.held(x)
    decision = (held >= params.thresholds[0]).astype(int) - (held < params.thresholds[1]).astype(int)
    settled = stage.settled(model.settling_time(model.FS))
    residue = -stage.transfer(-stage.divider * (held - decision * params.dac)) * settled
    ideal = 2 * (held - decision * params.dac)
    corner = os.path.basename(os.path.normpath(folder))

    figure, axis = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    axis.plot(x, residue, linewidth=1.4, label="model, measured parameters")
    axis.plot(x, ideal, linewidth=0.8, linestyle="--", color="grey", label="gain of exactly 2")
    for level in (-params.dac * 2, params.dac * 2):
        axis.axhline(level, color="grey", linewidth=0.6)
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("stage-1 residue (V)")
    axis.set_title(f"stage-1 residue transfer, model at {corner}: gain {stage.gain:.3f}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


PLOTS = {"spectrum": plot_spectrum, "settling": plot_settling, "linearity": plot_linearity,
         "residue": plot_residue}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        raise SystemExit(f"usage: python3 -m kenola.plots {{{'|'.join(PLOTS)}}} RUN_FOLDER OUT.png")
    PLOTS[argv[1]](argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
