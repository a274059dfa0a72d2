"""Datasheet plots.

    python3 -m kenola.plots spectrum RUN_FOLDER OUT.png
"""

import os
import sys

import numpy as np

from kenola import spectrum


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
    axis.set_title(f"whole converter, extracted MDAC cores, {corner}: SNDR {result['sndr_db']:.1f} dB, "
                   f"SFDR {result['sfdr_db']:.1f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    if len(argv) != 4 or argv[1] != "spectrum":
        raise SystemExit("usage: python3 -m kenola.plots spectrum RUN_FOLDER OUT.png")
    plot_spectrum(argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
