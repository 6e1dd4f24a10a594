# ----------------------------------------------------------------------
# modes.py          Figures of the mode-change benches
# ----------------------------------------------------------------------
"""Post-processing of the mode-change benches in benches/modes.

The pin edges are taken from the saved pin waveforms, so the deck alone
holds the sequence. Every figure is printed as a "name = value" line.
"""

import argparse
import os
import sys

import numpy as np

from . import codes as codes_mod
from .edges import crossings
from .post import FRAME, FULL_SCALE, READ_DELAY, dvalid_reads, ideal_code, latch_pairs, overlaps, wake_time
from .wrdata import WaveformError, column, read

PERIOD = 8e-9
# Two synchroniser flops and the edge that acts on them
SYNC = 3 * PERIOD
# Input held this long before a sampling instant counts as settled
STEADY = 25e-9
# From EN falling to the parked state: synchroniser, STOP and bias decay
PARK_DELAY = 80e-9
SLICES = (1, 2, 3)


# ----------------------------------------------------------------------
# Edges and windows
# ----------------------------------------------------------------------
def pin_edges(data, name, threshold, direction, count):
    """Exactly `count` crossings of a pin in one direction."""
    found = crossings(column(data, "time"), column(data, name), threshold, direction)
    if found.size != count:
        raise WaveformError(f"{name} has {found.size} {direction} edges, the sequence needs {count}")
    return found


def rises_between(data, name, threshold, start, stop):
    """Rising edges of a waveform inside a window."""
    found = crossings(column(data, "time"), column(data, name), threshold, "rise")
    return int(np.count_nonzero((found >= start) & (found <= stop)))


def window(data, name, start, stop):
    """Samples of one waveform inside a window, which must hold some."""
    time = column(data, "time")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"the window {start:.4g} to {stop:.4g} s holds no samples")
    return column(data, name)[inside]


def clock_stop(data, threshold):
    """Last CLK rise before the one long gap in the clock, and the first after it."""
    rises = crossings(column(data, "time"), column(data, "v(clk)"), threshold, "rise")
    if rises.size < 3:
        raise WaveformError("CLK has fewer than three rising edges")
    gaps = np.diff(rises)
    long_gaps = np.flatnonzero(gaps > 2 * PERIOD)
    if long_gaps.size != 1:
        raise WaveformError(f"CLK stops {long_gaps.size} times, the sequence needs one stop")
    index = long_gaps[0]
    return rises[index], rises[index + 1]


def mean_current_ua(data, start, stop):
    """Time-averaged VDDA supply current in a window, uA, positive into the macro."""
    time = column(data, "time")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"the window {start:.4g} to {stop:.4g} s holds no samples")
    current = -column(data, "vdda#branch")[inside]
    span = time[inside]
    return float(np.trapezoid(current, span) / (span[-1] - span[0]) * 1e6)


def latches_set(data, threshold, start, stop):
    """Latch outputs, step and calibration, that are high anywhere in a window."""
    count = 0
    for pair in latch_pairs():
        for name in pair:
            count += int(np.max(window(data, name, start, stop)) > threshold)
    return count


def held_mv(data, instant):
    """Integrator differential voltage of each slice at an instant, mV."""
    time = column(data, "time")
    if not time[0] <= instant <= time[-1]:
        raise WaveformError("an instant lies outside the simulated time")
    return np.array([1e3 * (np.interp(instant, time, column(data, f"v(xdut.xcore.xslice{k}.intp)"))
                            - np.interp(instant, time, column(data, f"v(xdut.xcore.xslice{k}.intn)")))
                     for k in SLICES])


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveformError("no values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def dout_max(data, threshold, start, stop):
    """Largest DOUT code over every sample of a window."""
    time = column(data, "time")
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise WaveformError(f"the window {start:.4g} to {stop:.4g} s holds no samples")
    return int(np.max(codes_mod.codes_at(data, inside, threshold)))


# ----------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------
def conversions(data, threshold, start, stop):
    """Sampling instants in a window with their input, code and settled flag.

    A conversion is read READ_DELAY after its sampling instant. Its input
    counts as settled when the differential input at the instant is within
    0.1 LSB of its value STEADY earlier. The pins carry the sampling
    kickback in between, so only the two ends are compared.
    """
    time = column(data, "time")
    vdiff_all = column(data, "v(vinp)") - column(data, "v(vinn)")
    instants = crossings(time, column(data, "v(xdut.sample)"), threshold, "fall")
    instants = instants[(instants >= start) & (instants <= stop) & (instants + READ_DELAY <= time[-1])]
    if instants.size == 0:
        raise WaveformError(f"no complete conversion between {start:.4g} and {stop:.4g} s")
    vdiff = np.interp(instants, time, vdiff_all)
    settled = np.abs(vdiff - np.interp(instants - STEADY, time, vdiff_all)) < 0.1 * FULL_SCALE / 256
    codes = codes_mod.codes_at(data, instants + READ_DELAY, threshold)
    return instants, vdiff, codes, settled


def wake(data, threshold, enable, stop, settled_count):
    """Codes after an enable edge and the wake time, with the input steady."""
    instants, vdiff, codes, steady = conversions(data, threshold, enable, stop)
    if not steady.all():
        raise WaveformError("the input moved during a wake")
    expected = ideal_code(vdiff)
    if np.ptp(expected) != 0:
        raise WaveformError("the input code changed during a wake")
    wake_s = wake_time(instants + READ_DELAY - enable, codes, int(expected[0]), settled_count)
    return codes, int(expected[0]), wake_s


def first_dvalid(data, threshold, enable, stop):
    """Time from the enable edge to the first DVALID before stop, and its code."""
    rises, codes = dvalid_reads(data, threshold, enable)
    inside = rises < stop
    if not inside.any():
        raise WaveformError("no DVALID between the enable edge and the end of the wake")
    return rises[inside][0] - enable, int(codes[inside][0])


def dvalid_errors(data, threshold):
    """Code error of every DVALID strobe against its own sampled input."""
    time = column(data, "time")
    centres = codes_mod.strobe_centres(time, column(data, "v(dvalid)"), threshold)
    if centres.size == 0:
        raise WaveformError("DVALID never strobes")
    codes = codes_mod.codes_at(data, centres, threshold)
    instants = crossings(time, column(data, "v(xdut.sample)"), threshold, "fall")
    rises = crossings(time, column(data, "v(dvalid)"), threshold, "rise")
    errors = []
    for centre, code in zip(centres, codes):
        rise = rises[rises < centre][-1]
        before = instants[instants < rise]
        if before.size == 0:
            raise WaveformError("a DVALID strobe has no sampling instant before it")
        vdiff = np.interp(before[-1], time, column(data, "v(vinp)") - column(data, "v(vinn)"))
        errors.append(abs(int(code) - int(ideal_code(vdiff))))
    return np.array(errors), centres


# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------
def run_pins(data, args):
    threshold = args.threshold
    ten, ten2, ten3 = pin_edges(data, "v(en)", threshold, "rise", 3)
    toff, toff2 = pin_edges(data, "v(en)", threshold, "fall", 2)
    cal_on, cal_on2 = pin_edges(data, "v(cal_en)", threshold, "rise", 2)
    (cal_off,) = pin_edges(data, "v(cal_en)", threshold, "fall", 1)
    (reset_low,) = pin_edges(data, "v(rst_n)", threshold, "fall", 1)
    _, reset_high = pin_edges(data, "v(rst_n)", threshold, "rise", 2)
    clock_last, clock_next = clock_stop(data, threshold)
    end = column(data, "time")[-1]

    # DVALID codes over the whole run
    errors, centres = dvalid_errors(data, threshold)
    print(f"dvalid_codes = {errors.size}")
    print(f"dvalid_error_max = {int(errors.max())}")

    # CAL_EN low while converting
    quiet = cal_off + SYNC
    held_from = quiet + FRAME
    before = held_mv(data, held_from)
    drift = held_mv(data, cal_on2) - before
    print(f"cal_fires_on = {rises_between(data, 'v(xdut.arm_cal)', threshold, cal_on, quiet)}")
    print(f"cal_off_fires = {rises_between(data, 'v(xdut.arm_cal)', threshold, quiet, cal_on2)}")
    print(f"cal_off_dumps = {rises_between(data, 'v(xdut.pdmp)', threshold, held_from, cal_on2)}")
    print(f"cal_off_dvalid = {int(np.count_nonzero((centres > cal_off) & (centres < cal_on2)))}")
    print(f"cal_held_mv = {worst(before):.4f}")
    print(f"cal_off_drift_mv = {worst(drift):.4f}")
    print(f"cal_resumed_fires = {rises_between(data, 'v(xdut.arm_cal)', threshold, cal_on2, toff)}")

    # EN falling mid-frame, parked with CLK running
    samples = crossings(column(data, "time"), column(data, "v(xdut.sample)"), threshold, "fall")
    last_sample = samples[samples < toff]
    if last_sample.size == 0:
        raise WaveformError("EN falls before any sampling instant")
    park = (toff + PARK_DELAY, ten2)
    print(f"en_off_after_sample_ns = {(toff - last_sample[-1]) * 1e9:.2f}")
    print(f"stop_dvalid = {rises_between(data, 'v(dvalid)', threshold, toff, ten2)}")
    print(f"parked_bias_en_v = {np.max(window(data, 'v(xdut.bias_en)', *park)):.4f}")
    print(f"parked_latch_edges = {rises_between(data, 'v(xdut.latch)', threshold, *park)}")
    print(f"parked_latches_set = {latches_set(data, threshold, *park)}")
    print(f"parked_idd_ua = {mean_current_ua(data, *park):.4f}")
    codes, code, wake_s = wake(data, threshold, ten2, toff2 - FRAME, args.settled)
    print(f"wake_codes = {' '.join(str(c) for c in codes)} (input code {code})")
    print(f"wake_us = {wake_s * 1e6:.4f}")
    first_s, first_code = first_dvalid(data, threshold, ten2, toff2)
    print(f"wake_first_dvalid_us = {first_s * 1e6:.4f}")
    print(f"wake_first_dvalid_error = {abs(first_code - code)}")

    # RST_N with CLK stopped
    if not clock_last < reset_low < reset_high < clock_next:
        raise WaveformError("RST_N is not pulsed inside the clock stop")
    reset = (reset_low + 10e-9, reset_high)
    print(f"reset_clock_stop_ns = {(clock_next - clock_last) * 1e9:.1f}")
    print(f"reset_bias_en_v = {np.max(window(data, 'v(xdut.bias_en)', *reset)):.4f}")
    print(f"reset_rsti_v = {np.min(window(data, 'v(xdut.rsti)', *reset)):.4f}")
    print(f"reset_ready_v = {np.max(window(data, 'v(ready)', *reset)):.4f}")
    print(f"reset_dvalid_v = {np.max(window(data, 'v(dvalid)', *reset)):.4f}")
    print(f"reset_dout_max = {dout_max(data, threshold, *reset)}")
    print(f"reset_latches_set = {latches_set(data, threshold, *reset)}")
    print(f"reset_idd_ua = {mean_current_ua(data, *reset):.4f}")
    print(f"reset_held_before_mv = {worst(held_mv(data, reset_low)):.4f}")
    print(f"reset_held_after_mv = {worst(held_mv(data, reset_high)):.4f}")
    codes, code, wake_s = wake(data, threshold, ten3, end, args.settled)
    print(f"reset_wake_codes = {' '.join(str(c) for c in codes)} (input code {code})")
    print(f"reset_wake_us = {wake_s * 1e6:.4f}")
    print(f"reset_ready_rises = {rises_between(data, 'v(ready)', threshold, reset_low, end)}")
    print(f"reset_ready_max_v = {np.max(window(data, 'v(ready)', reset_low, end)):.4f}")
    print(f"overlaps = {overlaps(data, threshold)}")


def run_ramp(data, args):
    threshold = args.threshold
    (release,) = pin_edges(data, "v(rst_n)", threshold, "rise", 1)
    end = column(data, "time")[-1]

    # Held in reset at full supply
    held = (release - 50e-9, release)
    print(f"ramp_vdda_v = {np.min(window(data, 'v(vdda)', *held)):.4f}")
    print(f"ramp_bias_en_v = {np.max(window(data, 'v(xdut.bias_en)', *held)):.4f}")
    print(f"ramp_latches_set = {latches_set(data, threshold, *held)}")
    print(f"ramp_idd_ua = {mean_current_ua(data, *held):.4f}")

    # Codes after the release
    instants, vdiff, codes, steady = conversions(data, threshold, release, end)
    inside = steady & (np.abs(vdiff) < FULL_SCALE / 2)
    above = steady & (vdiff > FULL_SCALE / 2)
    below = steady & (vdiff < -FULL_SCALE / 2)
    for name, chosen in (("in range", inside), ("above full scale", above), ("below full scale", below)):
        if np.count_nonzero(chosen) < 2:
            raise WaveformError(f"fewer than two settled conversions {name}")
    expected = ideal_code(vdiff[inside])
    if np.ptp(expected) != 0:
        raise WaveformError("the in-range input holds more than one code")
    wake_s = wake_time(instants[inside] + READ_DELAY - release, codes[inside], int(expected[0]), args.settled)
    print(f"ramp_codes = {' '.join(str(c) for c in codes[inside])} (input code {int(expected[0])})")
    print(f"ramp_wake_us = {wake_s * 1e6:.4f}")
    print(f"overrange_codes = {' '.join(str(c) for c in codes[above])} / {' '.join(str(c) for c in codes[below])}")
    print(f"overrange_high_code = {int(np.min(codes[above]))}")
    print(f"overrange_low_code = {int(np.max(codes[below]))}")
    print(f"overlaps = {overlaps(data, threshold)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["pins", "ramp"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--file")
    parser.add_argument("--threshold", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2)
    parser.add_argument("--settled", type=int, default=3)
    args = parser.parse_args(argv)

    path = args.file or os.path.join(args.folder, f"modes_{args.bench}.txt")
    try:
        data = read(path)
        {"pins": run_pins, "ramp": run_ramp}[args.bench](data, args)
    except (WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
