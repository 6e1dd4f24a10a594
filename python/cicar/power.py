# ----------------------------------------------------------------------
# power.py          VDDA power of the sine record by block
# ----------------------------------------------------------------------
"""VDDA power by block, read from the supply branches of cicar_core."""

import re

import numpy as np

from .edges import crossings
from .wrdata import WaveformError, column

TOTAL = "vdda#branch"
BRANCH = "@r.xdut.xcore.r{}[i]"
LATCH = "v(xdut.xcore.latch)"

# Supply branches of cicar_core behind each printed block
BLOCKS = {
    "sampling": ("sampling",),
    "drivers":  ("drivers", "done", "clock"),
    "bias":     ("bias",),
    "wells":    ("cnets", "decoupling"),
}
SLICES = "slices"

QUIET_LEAD = 0.2e-9
QUIET_SPAN = 1.0e-9
TOLERANCE = 2e-3


def window_average(time, values, start, stop):
    """Time average of a waveform from start to stop, trapezoidal."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not start < stop:
        raise WaveformError(f"empty power window {start:.4g} to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"power window {start:.4g} to {stop:.4g} s lies outside the record "
                            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return area / (stop - start)


def quiet_current(time, current, latch, threshold, start, stop):
    """Median over the window's LATCH periods of the current just before LATCH rises.

    Comparators, latches and integrators draw nothing once the comparator has
    reset, so what flows then is the preamplifiers' static current.
    """
    edges = crossings(time, latch, threshold, "rise")
    edges = edges[(edges - QUIET_LEAD - QUIET_SPAN >= start) & (edges <= stop)]
    if edges.size == 0:
        raise WaveformError("no LATCH rising edge in the power window")
    levels = [window_average(time, current, edge - QUIET_LEAD - QUIET_SPAN, edge - QUIET_LEAD)
              for edge in edges]
    return float(np.median(levels))


def block_powers(data, start, stop, threshold):
    """Power of each block in mW over the window, and the VDDA total.

    The slices share one branch. Their static current is taken as the
    preamplifiers and the rest as comparators, latches and integrators.
    """
    time = column(data, "time")
    supply = window_average(time, column(data, "v(vdda)"), start, stop)

    def branch_mw(name):
        return window_average(time, column(data, BRANCH.format(name)), start, stop) * supply * 1e3

    powers = {}
    slices_mw = branch_mw(SLICES)
    quiet = quiet_current(time, column(data, BRANCH.format(SLICES)), column(data, LATCH),
                          threshold, start, stop)
    powers["preamps"] = quiet * supply * 1e3
    powers["comparators"] = slices_mw - powers["preamps"]
    if powers["comparators"] < 0:
        raise WaveformError(f"slice static current {quiet * 1e6:.2f} uA exceeds the slices' "
                            f"average, so the preamplifier split does not hold")
    for block, branches in BLOCKS.items():
        powers[block] = sum(branch_mw(name) for name in branches)

    total = -window_average(time, column(data, TOTAL), start, stop) * supply * 1e3
    check_sum(powers, total, "the VDDA source")
    return powers, total


def check_sum(powers, total, source):
    """Raise unless the blocks add up to the total within TOLERANCE."""
    blocks = sum(powers.values())
    if total <= 0 or abs(blocks - total) > TOLERANCE * total:
        raise WaveformError(f"blocks add up to {blocks:.5f} mW against {total:.5f} mW from {source}")


def deck_power(log_text):
    """The power_mw figure that the deck printed, exactly once."""
    found = re.findall(r"^power_mw\s*=\s*(\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise WaveformError(f"power_mw printed {len(found)} times in the deck's log")
    try:
        return float(found[0])
    except ValueError:
        raise WaveformError(f"power_mw is not a number: {found[0]}") from None
