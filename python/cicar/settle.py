# ----------------------------------------------------------------------
# settle.py         Top-plate settling of the settle bench
# ----------------------------------------------------------------------
"""Settling time of the C-net top plates after each group decision.

The settle bench converts one DC level per frame. For each conversion and each
group a to c, the latch edge is the first edge of any of that group's step
latches after its ARM rises, and the top plate of each C-net counts as settled
once it stays within half an LSB (scaled by the top-plate attenuation) of its
value just before the next ARM edge. A node still moving at the end of the
window is reported as the whole window, so an unsettled case can never pass.
"""

import argparse
import os
import sys

import numpy as np

from .edges import crossings
from .post import LSB, conversions, overlaps
from .wrdata import WaveformError, column, read

GROUPS = "abcd"
WINDOW_GUARD = 0.1e-9


def settle_after(time, value, start, end, band):
    """Time from start until value stays within band of its value at end."""
    inside = (time >= start) & (time <= end)
    if inside.sum() < 3:
        raise WaveformError("settling window holds too few points")
    final = np.interp(end, time, value)
    tail = (time > end - 0.5e-9) & (time <= end)
    if np.ptp(value[tail]) > band:
        return end - start
    outside = np.flatnonzero(inside & (np.abs(value - final) > band))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    return min(time[last + 1], end) - start


def first_latch_edge(data, group, after, before, threshold):
    time = column(data, "time")
    edges = []
    for comparator in (1, 2, 3):
        for name in (f"v(xdut.q_{group}{comparator})", f"v(xdut.xcore.d0_{group}{comparator})"):
            found = crossings(time, column(data, name), threshold, "rise")
            found = found[(found > after) & (found < before)]
            edges.extend(found)
    return min(edges) if edges else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--threshold", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2)
    parser.add_argument("--attenuation", type=float, default=0.85)
    parser.add_argument("--cases", type=float, nargs="+",
                        default=[63.5, 128.5, 192.5, 64.5, 128.1, 144.1, 132.1, 127.9, 143.9, 131.9])
    parser.add_argument("--near-ties", type=int, default=6)
    parser.add_argument("--state1-case", type=float, default=64.5)
    args = parser.parse_args(argv)

    try:
        data = read(os.path.join(args.folder, "settle.txt"))
        time = column(data, "time")
        band = 0.5 * LSB * args.attenuation
        arms = {g: crossings(time, column(data, f"v(xdut.xcore.arm_{g})"), args.threshold, "rise") for g in GROUPS}
        instants, vdiff, codes = conversions(data, args.threshold)
        plates = [column(data, f"v(xdut.xcore.xp{j})") - column(data, f"v(xdut.xcore.xn{j})") for j in (1, 2, 3)]

        worst = 0.0
        near_tie_errors = 0
        code_error_max = 0
        for number, case in enumerate(args.cases):
            centre = -0.8 + case * LSB
            hits = np.flatnonzero(np.abs(vdiff - centre) < 0.02 * LSB)
            if hits.size == 0:
                raise WaveformError(f"no conversion sampled the {case} LSB case")
            index = hits[-1]
            sample = instants[index]
            expected = int(np.floor(case))
            error = abs(int(codes[index]) - expected)
            code_error_max = max(code_error_max, error)
            print(f"case {case:6.1f} LSB: code {codes[index]:3d}, expected {expected}, error {error}")
            if number >= len(args.cases) - args.near_ties and error:
                near_tie_errors += 1

            steps = []
            for group, following in zip("abc", "bcd"):
                arm = arms[group][arms[group] > sample]
                nxt = arms[following][arms[following] > sample]
                if arm.size == 0 or nxt.size == 0:
                    raise WaveformError(f"no ARM_{group} edge after the {case} LSB sample")
                edge = first_latch_edge(data, group, arm[0], nxt[0], args.threshold)
                if edge is None:
                    raise WaveformError(f"no group {group} latch edge in the {case} LSB conversion")
                steps.append((edge, nxt[0] - WINDOW_GUARD))
            for edge, end in steps:
                for plate in plates:
                    worst = max(worst, settle_after(time, plate, edge, end, band))
            if case == args.state1_case:
                end = arms["a"][arms["a"] > sample][0] - WINDOW_GUARD
                worst = max(worst, settle_after(time, plates[0], sample, end, band))

        print(f"settle_ns = {worst * 1e9:.3f}")
        print(f"near_tie_errors = {near_tie_errors}")
        print(f"code_error_max = {code_error_max}")
        print(f"overlaps = {overlaps(data, args.threshold)}")
    except (WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
