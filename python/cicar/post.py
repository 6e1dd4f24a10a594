# ----------------------------------------------------------------------
# post.py           Figures of the whole-converter benches
# ----------------------------------------------------------------------
"""Post-processing of the whole-converter benches.

Each bench writes its waveforms with wrdata into its run folder, and this
module prints the figures as "name = value" lines.
"""

import argparse
import os
import sys

import numpy as np

from . import codes as codes_mod
from .edges import crossings, high_windows, outside_windows
from .sndr import sndr_db
from .wrdata import WaveformError, column, read

FULL_SCALE = 1.6
LSB = FULL_SCALE / 256
FRAME = 40e-9
READ_DELAY = 52e-9
LATCH_LAG = 1.5e-9


def ideal_code(vdiff):
    """Code of an ideal converter for a differential input in volts."""
    return np.clip(np.floor((np.asarray(vdiff) + FULL_SCALE / 2) / LSB), 0, 255).astype(int)


def sampling_instants(data, threshold, after=0.0):
    """Falling edges of the bottom-plate sampling signal."""
    edges = crossings(column(data, "time"), column(data, "v(xdut.sample)"), threshold, "fall")
    return edges[edges > after]


def conversions(data, threshold, after=0.0):
    """Sampling instants, their sampled differential input and their codes."""
    time = column(data, "time")
    instants = sampling_instants(data, threshold, after)
    instants = instants[instants + READ_DELAY < time[-1]]
    if instants.size == 0:
        raise WaveformError("no complete conversion in the record")
    vdiff = np.interp(instants, time, column(data, "v(vinp)") - column(data, "v(vinn)"))
    codes = codes_mod.codes_at(data, instants + READ_DELAY, threshold)
    return instants, vdiff, codes


def latch_strays(data, threshold):
    """Step-latch output edges outside their own arm window or the clear."""
    time = column(data, "time")
    clear = high_windows(time, column(data, "v(xdut.clr)"), threshold)
    strays = 0
    for group in "abcd":
        arm = high_windows(time, column(data, f"v(xdut.xcore.arm_{group})"), threshold)
        for comparator in (1, 2, 3):
            for name in (f"v(xdut.q_{group}{comparator})", f"v(xdut.xcore.d0_{group}{comparator})"):
                edges = crossings(time, column(data, name), threshold)
                strays += len(outside_windows(edges, arm + clear, LATCH_LAG))
    return strays


def run_sine(data, args):
    instants, _, codes = conversions(data, args.threshold, args.after)
    if codes.size < args.samples:
        raise WaveformError(f"only {codes.size} conversions, {args.samples} needed")
    record = codes[: args.samples]
    np.savetxt(os.path.join(args.folder, "sine_codes.txt"), record, fmt="%d")
    print(f"sndr_db = {sndr_db(record, args.cycles):.3f}")
    print(f"latch_strays = {latch_strays(data, args.threshold)}")


def run_dc_levels(data, args):
    _, vdiff, codes = conversions(data, args.threshold, args.after)
    centres = -FULL_SCALE / 2 + (np.array(args.levels) + 0.5) * LSB
    errors = []
    for level, centre in zip(args.levels, centres):
        settled = np.flatnonzero(np.abs(vdiff - centre) < 0.1 * LSB)
        if settled.size == 0:
            raise WaveformError(f"no conversion sampled level {level} within 0.1 LSB")
        got = codes[settled[-1]]
        errors.append(abs(int(got) - level))
        print(f"level {level:3d}: code {got:3d}")
    print(f"code_error_max = {max(errors)}")
    print(f"latch_strays = {latch_strays(data, args.threshold)}")


def run_wakeup(data, args):
    time = column(data, "time")
    strobes = codes_mod.strobe_centres(time, column(data, "v(dvalid)"), args.threshold)
    strobes = strobes[strobes > args.enable]
    if strobes.size < args.settled:
        raise WaveformError(f"only {strobes.size} DVALID strobes after enable")
    codes = codes_mod.codes_at(data, strobes, args.threshold)
    good = np.abs(codes - args.code) <= 1
    if not good[-args.settled:].all():
        raise WaveformError(f"the last {args.settled} codes are not all within one code of {args.code}")
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    print(f"first_codes = {' '.join(str(c) for c in codes[:6])}")
    print(f"wake_us = {(strobes[first] - args.enable) * 1e6:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["sine", "dc_levels", "wakeup"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--file")
    parser.add_argument("--threshold", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2)
    parser.add_argument("--after", type=float, default=0.0)
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--cycles", type=int, default=7)
    parser.add_argument("--levels", type=int, nargs="+",
                        default=[3, 20, 47, 63, 64, 79, 100, 127, 128, 143, 170, 191, 192, 207, 234, 252])
    parser.add_argument("--enable", type=float, default=0.0)
    parser.add_argument("--code", type=int, default=127)
    parser.add_argument("--settled", type=int, default=4)
    args = parser.parse_args(argv)

    path = args.file or os.path.join(args.folder, f"{args.bench}.txt")
    try:
        data = read(path)
        {"sine": run_sine, "dc_levels": run_dc_levels, "wakeup": run_wakeup}[args.bench](data, args)
    except (WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
