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

PLATES = ("xp1", "xn1", "xp2", "xn2", "xp3", "xn3",
          "xcnet1.yp", "xcnet1.yn", "xcnet2.yp", "xcnet2.yn", "xcnet3.yp", "xcnet3.yn")
PLATE_PREFIXES = ("xcore.", "xdut.xcore.")

LEVELS = {
    "dc_levels":   [3, 20, 47, 63, 64, 79, 100, 127, 128, 143, 170, 191, 192, 207, 234, 252],
    "dc_extremes": [0, 255, 1, 254, 2, 252, 3, 234, 63, 192, 64, 191],
}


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


def latch_pairs():
    """(D1, D0) columns of every step latch and of the three cal latches."""
    pairs = []
    for group in "abcd":
        for comparator in (1, 2, 3):
            pairs.append((f"v(xdut.q_{group}{comparator})", f"v(xdut.xcore.d0_{group}{comparator})"))
    for comparator in (1, 2, 3):
        pairs.append((f"v(xdut.xcore.xslice{comparator}.cd1)", f"v(xdut.xcore.xslice{comparator}.cd0)"))
    return pairs


def both_set_count(time, d1, d0, threshold, after):
    """Intervals after a given time in which D1 and D0 are both high."""
    both = ((np.asarray(d1) > threshold) & (np.asarray(d0) > threshold)).astype(float)
    starts = crossings(time, both, 0.5, "rise")
    count = int(np.count_nonzero(starts > after))
    if both[min(np.searchsorted(time, after), both.size - 1)] > 0.5:
        count += 1
    return count


def overlaps(data, threshold):
    """D1 and D0 overlaps of every latch, counted from the end of the first clear.

    Latches may come out of the operating point with both outputs set, so
    the count starts when CLR first falls.
    """
    time = column(data, "time")
    falls = crossings(time, column(data, "v(xdut.clr)"), threshold, "fall")
    if falls.size == 0:
        raise WaveformError("CLR never falls, so no latch leaves its clear")
    return sum(both_set_count(time, column(data, d1), column(data, d0), threshold, falls[0])
               for d1, d0 in latch_pairs())


def plate_prefix(data):
    """Hierarchy prefix of the core whose twelve top plates are all saved."""
    complete = [prefix for prefix in PLATE_PREFIXES
                if all(f"v({prefix}{plate})" in data for plate in PLATES)]
    if len(complete) == 1:
        return complete[0]
    if complete:
        raise WaveformError(f"top plates saved under both {' and '.join(complete)}")
    missing = {prefix: [plate for plate in PLATES if f"v({prefix}{plate})" not in data]
               for prefix in PLATE_PREFIXES}
    nearest = min(PLATE_PREFIXES, key=lambda prefix: len(missing[prefix]))
    names = ", ".join(f"v({nearest}{plate})" for plate in missing[nearest])
    raise WaveformError(f"top-plate columns missing: {names}")


def plate_ranges(data):
    """Lowest and highest voltage of every top plate over the record."""
    prefix = plate_prefix(data)
    ranges = {}
    for plate in PLATES:
        voltage = column(data, f"v({prefix}{plate})")
        if not np.all(np.isfinite(voltage)):
            raise WaveformError(f"v({prefix}{plate}) holds a value that is not a number")
        ranges[plate] = (float(voltage.min()), float(voltage.max()))
    return ranges


def print_plates(data):
    ranges = plate_ranges(data)
    for plate, (low, high) in ranges.items():
        print(f"plate {plate}: {low:.4f} V to {high:.4f} V")
    print(f"plate_low_v = {min(low for low, _ in ranges.values()):.4f}")
    print(f"plate_high_v = {max(high for _, high in ranges.values()):.4f}")


def run_plates(data, args):
    print_plates(data)


def run_sine(data, args):
    instants, _, codes = conversions(data, args.threshold, args.after)
    if codes.size < args.samples:
        raise WaveformError(f"only {codes.size} conversions, {args.samples} needed")
    record = codes[: args.samples]
    np.savetxt(os.path.join(args.folder, "sine_codes.txt"), record, fmt="%d")
    print(f"sndr_db = {sndr_db(record, args.cycles):.3f}")
    print(f"latch_strays = {latch_strays(data, args.threshold)}")
    print(f"overlaps = {overlaps(data, args.threshold)}")

    # Power by block over the deck's window, checked against its power_mw
    from . import power

    start = instants[0]
    powers, _ = power.block_powers(data, start, start + args.samples * FRAME, args.threshold)
    try:
        with open(os.path.join(args.folder, "run.log")) as handle:
            deck_mw = power.deck_power(handle.read())
    except OSError as error:
        raise WaveformError(f"cannot read the deck's log: {error}") from error
    power.check_sum(powers, deck_mw, "the deck's power_mw")
    for block, value in powers.items():
        print(f"power_{block}_mw = {round(value, 4) + 0.0:.4f}")


def run_dc_levels(data, args):
    _, vdiff, codes = conversions(data, args.threshold, args.after)
    centres = -FULL_SCALE / 2 + (np.array(args.levels) + 0.5) * LSB
    errors = []
    picked = []
    for level, centre in zip(args.levels, centres):
        settled = np.flatnonzero(np.abs(vdiff - centre) < 0.1 * LSB)
        if settled.size == 0:
            raise WaveformError(f"no conversion sampled level {level} within 0.1 LSB")
        got = codes[settled[-1]]
        errors.append(abs(int(got) - level))
        print(f"level {level:3d}: code {got:3d}, input {vdiff[settled[-1]] * 1e3:+8.2f} mV,"
              f" error {int(got) - level:+d}")
        picked.append(settled[-1])
    print(f"code_error_max = {max(errors)}")
    if args.model:
        model_agreement(vdiff, codes, args.levels, picked)
    print(f"latch_strays = {latch_strays(data, args.threshold)}")
    print(f"overlaps = {overlaps(data, args.threshold)}")
    print_plates(data)


def model_agreement(vdiff, codes, levels, picked):
    """Model codes for the same sampled inputs, compared on the picked conversions.

    The model runs at the corner without mismatch and noise, calibrating in
    the background from reset as the transistors do.
    """
    from .deckrun import BenchError
    from .model import ModelError
    from .modelbench import Corner

    try:
        corner = Corner()
        corner.characterise("dc_levels_model")
        converter = corner.converter(1, mismatch=False, noise=False, settle=False)
        model = [converter.convert(float(value)) for value in vdiff]
    except (BenchError, ModelError) as error:
        raise WaveformError(f"model: {error}") from error
    differences = []
    for level, index in zip(levels, picked):
        differences.append(abs(model[index] - int(codes[index])))
        print(f"level {level:3d}: model {model[index]:3d}, transistors {int(codes[index]):3d}")
    print(f"model_error_max = {max(differences)}")


def wake_time(read_times, codes, code, settled):
    """Read time of the first code after which every code is within one code.

    Times count from the enable edge. At least `settled` good codes must end
    the record, so a record that never settles raises.
    """
    good = np.abs(np.asarray(codes) - code) <= 1
    if good.size < settled or not good[-settled:].all():
        raise WaveformError(f"the last {settled} codes are not all within one code of {code}")
    first = good.size
    while first > 0 and good[first - 1]:
        first -= 1
    return read_times[first]


def dvalid_reads(data, threshold, after):
    """DVALID rises after an instant, and the code read in the middle of each strobe.

    DOUT and DVALID change on the same clock edge, so a code read at the
    rise could still be the previous one. A strobe that the record cuts off
    is not read.
    """
    time = column(data, "time")
    strobes = [(start, end) for start, end in high_windows(time, column(data, "v(dvalid)"), threshold)
               if start > after and end < time[-1]]
    rises = np.array([start for start, _ in strobes])
    centres = np.array([(start + end) / 2 for start, end in strobes])
    codes = codes_mod.codes_at(data, centres, threshold) if strobes else np.zeros(0, dtype=int)
    return rises, codes


INTEGRATORS = ("xdut.xcore.xslice1", "xdut.xcore.xslice2", "xdut.xcore.xslice3")


def held_change(data, threshold, enable, first_valid):
    """Largest change of a slice's differential integrator voltage, in volts,
    from the last BIAS_EN fall before the enable edge to the first DVALID."""
    time = column(data, "time")
    falls = crossings(time, column(data, "v(xdut.bias_en)"), threshold, "fall")
    falls = falls[falls < enable]
    if falls.size == 0:
        raise WaveformError("no BIAS_EN fall before the enable edge")
    changes = []
    for name in INTEGRATORS:
        held = column(data, f"v({name}.intp)") - column(data, f"v({name}.intn)")
        before, after = np.interp([falls[-1], first_valid], time, held)
        changes.append(after - before)
    return max(changes, key=abs)


def run_burst(data, args):
    rises, codes = dvalid_reads(data, args.threshold, args.enable)
    if rises.size == 0:
        raise WaveformError("no DVALID after the enable edge")
    wake = wake_time(rises - args.enable, codes, args.code, args.settled)
    change = held_change(data, args.threshold, args.enable, rises[0])
    print(f"codes at DVALID after enable: {' '.join(str(c) for c in codes)}")
    print(f"dvalid_count = {rises.size}")
    print(f"wake_us = {wake * 1e6:.4f}")
    print(f"held_change_mv = {change * 1e3:.4f}")
    print(f"overlaps = {overlaps(data, args.threshold)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["sine", "dc_levels", "dc_extremes", "burst", "plates"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--file", help="waveform file, relative to the folder")
    parser.add_argument("--threshold", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2)
    parser.add_argument("--after", type=float, default=0.0)
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--cycles", type=int, default=7)
    parser.add_argument("--levels", type=int, nargs="+", help="code centres in the order applied")
    parser.add_argument("--model", action="store_true", help="compare the model's codes (dc_levels)")
    parser.add_argument("--enable", type=float, default=0.0, help="enable edge of the wake, s")
    parser.add_argument("--code", type=int, default=127)
    parser.add_argument("--settled", type=int, default=4)
    args = parser.parse_args(argv)
    if args.bench == "plates" and not args.file:
        parser.error("plates needs --file")
    if args.levels is None:
        args.levels = LEVELS.get(args.bench, LEVELS["dc_levels"])

    # Take a bare file name from the run folder, because signoff starts the
    # post in the project root.
    path = os.path.join(args.folder, args.file or f"{args.bench}.txt")
    runs = {"sine": run_sine, "dc_levels": run_dc_levels, "dc_extremes": run_dc_levels,
            "burst": run_burst, "plates": run_plates}
    try:
        data = read(path)
        runs[args.bench](data, args)
    except (WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
