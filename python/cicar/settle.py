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

settle_ns times each step from that latch edge and so leaves out the
comparator decision. settle_latch_ns times the same steps from the rise of
the core's LATCH line at that step, which comes 20 to 60 ps before the ARM
line. The state-1 interval starts at the sampling instant rather than at a
LATCH edge, so it counts only in settle_ns.
"""

import argparse
import os
import sys

import numpy as np

from .edges import crossings
from .post import LSB, conversions, overlaps
from .wrdata import WaveformError, column, read

GROUPS = "abcd"
NETS = (1, 2, 3)
WINDOW_GUARD = 0.1e-9
LATCH_LEAD = 1e-9       # LATCH rises this close before its ARM line at most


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


def settle_figures(data, samples, threshold, attenuation, state1_case=None):
    """Worst settling over the given conversions, from the latch edge and from LATCH.

    samples holds (case, sampling instant) pairs. The result is the worst time
    from the first latch output, with the state-1 interval of state1_case, and
    (time, case, group, net) of the worst time from the LATCH rise.
    """
    time = column(data, "time")
    band = 0.5 * LSB * attenuation
    arms = {g: crossings(time, column(data, f"v(xdut.xcore.arm_{g})"), threshold, "rise") for g in GROUPS}
    latches = crossings(time, column(data, "v(xdut.xcore.latch)"), threshold, "rise")
    plates = [column(data, f"v(xdut.xcore.xp{j})") - column(data, f"v(xdut.xcore.xn{j})") for j in NETS]

    worst = 0.0
    worst_latch = None
    for case, sample in samples:
        steps = []
        for group, following in zip("abc", "bcd"):
            arm = arms[group][arms[group] > sample]
            nxt = arms[following][arms[following] > sample]
            if arm.size == 0 or nxt.size == 0:
                raise WaveformError(f"no ARM_{group} edge after the {case} LSB sample")
            edge = first_latch_edge(data, group, arm[0], nxt[0], threshold)
            if edge is None:
                raise WaveformError(f"no group {group} latch edge in the {case} LSB conversion")
            latch = latches[(latches <= arm[0]) & (latches > arm[0] - LATCH_LEAD)]
            if latch.size == 0:
                raise WaveformError(f"no LATCH rise with the ARM_{group} rise of the {case} LSB conversion")
            steps.append((group, latch[-1], edge, nxt[0] - WINDOW_GUARD))

        for group, latch, edge, end in steps:
            for net, plate in zip(NETS, plates):
                worst = max(worst, settle_after(time, plate, edge, end, band))
                from_latch = settle_after(time, plate, latch, end, band)
                if worst_latch is None or from_latch > worst_latch[0]:
                    worst_latch = (from_latch, case, group, net)

        if case == state1_case:
            end = arms["a"][arms["a"] > sample][0] - WINDOW_GUARD
            worst = max(worst, settle_after(time, plates[0], sample, end, band))

    if worst_latch is None:
        raise WaveformError("no conversion to time")
    return worst, worst_latch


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
        instants, vdiff, codes = conversions(data, args.threshold)

        samples = []
        near_tie_errors = 0
        code_error_max = 0
        for number, case in enumerate(args.cases):
            centre = -0.8 + case * LSB
            hits = np.flatnonzero(np.abs(vdiff - centre) < 0.02 * LSB)
            if hits.size == 0:
                raise WaveformError(f"no conversion sampled the {case} LSB case")
            index = hits[-1]
            samples.append((case, instants[index]))
            expected = int(np.floor(case))
            error = abs(int(codes[index]) - expected)
            code_error_max = max(code_error_max, error)
            print(f"case {case:6.1f} LSB: code {codes[index]:3d}, expected {expected}, error {error}")
            if number >= len(args.cases) - args.near_ties and error:
                near_tie_errors += 1

        worst, (worst_latch, case, group, net) = settle_figures(data, samples, args.threshold, args.attenuation,
                                                                args.state1_case)
        print(f"settle_ns = {worst * 1e9:.3f}")
        print(f"settle_latch_ns = {worst_latch * 1e9:.3f}")
        print(f"note: settle_latch_ns from the {case} LSB case, group {group} step, C-net {net}")
        print(f"near_tie_errors = {near_tie_errors}")
        print(f"code_error_max = {code_error_max}")
        print(f"overlaps = {overlaps(data, args.threshold)}")
    except (WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
