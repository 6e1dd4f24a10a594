# ----------------------------------------------------------------------
# plots.py          Datasheet plots from bench results
# ----------------------------------------------------------------------
"""Write the datasheet plots of doc/ from the codes of a bench run.

    PYTHONPATH=python python3 -m cicar.plots sine CODES.txt doc/sine_spectrum.png
"""

import argparse
import sys

import numpy as np

from .sndr import sndr_db


def sine_spectrum(codes, cycles, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = np.asarray(codes, dtype=float)
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    spectrum[1:] *= 2
    power_db = 10 * np.log10(np.maximum(spectrum / spectrum[cycles], 1e-12))
    bins = np.arange(power_db.size) / record.size

    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axes.stem(bins[1:], power_db[1:], bottom=-90, basefmt=" ", markerfmt=" ")
    axes.set_ylim(-90, 5)
    axes.set_xlim(0, 0.5)
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("dB relative to the signal")
    axes.set_title(f"{title}: SNDR {sndr_db(record, cycles):.1f} dB", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["sine"])
    parser.add_argument("codes")
    parser.add_argument("output")
    parser.add_argument("--cycles", type=int, default=7)
    parser.add_argument("--title", default="64 conversions, fin = 7/64 fs, tt, schematic")
    args = parser.parse_args(argv)
    codes = np.loadtxt(args.codes, dtype=int)
    sine_spectrum(codes, args.cycles, args.output, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
