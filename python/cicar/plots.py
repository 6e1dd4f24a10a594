# ----------------------------------------------------------------------
# plots.py          Datasheet plots from bench results
# ----------------------------------------------------------------------
"""Write the datasheet plots of doc/ from bench and model records.

    PYTHONPATH=python python3 -m cicar.plots sine CODES.txt doc/sine_spectrum.png
    PYTHONPATH=python python3 -m cicar.plots linearity LINEARITY.txt doc/model_linearity.png
    PYTHONPATH=python python3 -m cicar.plots convergence CALIBRATION.txt doc/model_calibration.png
    PYTHONPATH=python python3 -m cicar.plots wake BURST.txt doc/wake_up.png --enable 1000e-9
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


def _axes(height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=(5.5, height), dpi=100)


def linearity(path, output, title):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 3:
        raise ValueError(f"{path}: expected columns code, DNL, INL")
    figure, axes = _axes(3.6)
    axes.plot(table[:, 0], table[:, 1], lw=0.8, label="DNL")
    axes.plot(table[:, 0], table[:, 2], lw=1.2, label="INL")
    axes.set_xlim(0, 255)
    axes.set_xlabel("code")
    axes.set_ylabel("LSB")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def convergence(path, output, title):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2:
        raise ValueError(f"{path}: expected columns decision, offset")
    figure, axes = _axes()
    axes.plot(table[:, 0], table[:, 1], lw=1.0)
    axes.axhline(2, color="grey", lw=0.6, ls="--")
    axes.axhline(-2, color="grey", lw=0.6, ls="--")
    axes.set_xlabel("calibration decision")
    axes.set_ylabel("offset left, mV")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def wake(path, output, enable, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from .post import dvalid_reads
    from .wrdata import column, read

    data = read(path)
    time = column(data, "time")
    threshold = column(data, "v(xdut.bias_en)").max() / 2
    code = sum((column(data, f"v(dout{bit})") > threshold).astype(int) << bit for bit in range(8))
    current = -column(data, "vdda#branch") * 1e3
    shown = time > enable - 0.3e-6
    microseconds = (time[shown] - enable) * 1e6
    rises, valid = dvalid_reads(data, threshold, enable)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.0), dpi=100)
    top.plot(microseconds, code[shown], lw=1.0, label="DOUT")
    top.plot((rises - enable) * 1e6, valid, "o", ms=4, label="read at DVALID")
    top.legend(fontsize=8, loc="lower right")
    top.set_ylabel("DOUT")
    top.set_title(title, fontsize=10)
    top.grid(alpha=0.3)
    bottom.plot(microseconds, current[shown], lw=0.5)
    bottom.set_ylabel("VDDA current, mA")
    bottom.set_xlabel("time from EN rising, us")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["sine", "linearity", "convergence", "wake"])
    parser.add_argument("data")
    parser.add_argument("output")
    parser.add_argument("--cycles", type=int, default=7)
    parser.add_argument("--enable", type=float, default=1000e-9)
    parser.add_argument("--title", default="64 conversions, fin = 7/64 fs, tt, schematic")
    args = parser.parse_args(argv)
    if args.kind == "sine":
        sine_spectrum(np.loadtxt(args.data, dtype=int), args.cycles, args.output, args.title)
    elif args.kind == "linearity":
        linearity(args.data, args.output, args.title)
    elif args.kind == "convergence":
        convergence(args.data, args.output, args.title)
    else:
        wake(args.data, args.output, args.enable, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
