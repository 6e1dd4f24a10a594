# ----------------------------------------------------------------------
# trip.py                 comparator trip points from decision streams
# ----------------------------------------------------------------------
"""Trip points, offsets and calibration counts from comparator decisions.

A decision is +1 where the comparator read its input as positive (D1) and
-1 where it read negative (D0); inputs are differential volts at each fire.
Where a reader is told to accept it, 0 marks a fire that set neither output
before its window closed: the comparator was still regenerating from an
input near its trip, as the converter allows for (a decision that never
resolves sets no latch, and its packet carries no charge). A trip search
weighs such a fire as half a decision each way.
"""

import math


class TripError(ValueError):
    """A decision stream or table that cannot give the figure asked for."""


# ----------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------

def decisions_from_levels(high, low, threshold, undecided=False):
    """Turn sampled D1 and D0 levels into +1 / -1 decisions.

    Exactly one of the two outputs must be above the threshold at every
    fire, otherwise the latch did not decide (or decided both ways). With
    undecided, a fire that set neither output gives 0; both set still fails.
    """
    high = list(high)
    low = list(low)
    if len(high) != len(low):
        raise TripError(f"D1 has {len(high)} samples but D0 has {len(low)}")
    decisions = []
    for index, (d1, d0) in enumerate(zip(high, low)):
        _check_number(d1, f"D1 sample {index}")
        _check_number(d0, f"D0 sample {index}")
        set1 = d1 > threshold
        set0 = d0 > threshold
        if set1 == set0:
            if undecided and not set1:
                decisions.append(0)
                continue
            state = "both set" if set1 else "neither set"
            raise TripError(f"fire {index}: D1={d1:.3g} V, D0={d0:.3g} V, {state}")
        decisions.append(1 if set1 else -1)
    return decisions


def decisions_from_edges(times, high, low, windows, threshold, undecided=False):
    """Turn D1 and D0 waveforms into +1 / -1 decisions, one per window.

    windows: (fire, end) pairs. Both outputs must be clear at the fire, and
    exactly one of them must rise above the threshold before the end, at
    whatever time the latch resolves. With undecided, a window in which
    neither output rose gives 0; one in which both rose still fails.
    """
    if not times or len(times) != len(high) or len(times) != len(low):
        raise TripError("waveform is empty or its columns differ in length")
    decisions = []
    for index, (start, end) in enumerate(windows):
        if start < times[0] or end > times[-1] or end <= start:
            raise TripError(f"window {start:.4g} to {end:.4g} s lies outside the waveform")
        d1 = sample_at(times, high, start)
        d0 = sample_at(times, low, start)
        _check_number(d1, f"D1 at fire {index}")
        _check_number(d0, f"D0 at fire {index}")
        if d1 > threshold or d0 > threshold:
            raise TripError(f"fire {index}: D1={d1:.3g} V, D0={d0:.3g} V at the fire, not clear")
        inside = [k for k, when in enumerate(times) if start <= when <= end]
        peak1 = max([high[k] for k in inside] + [sample_at(times, high, end)])
        peak0 = max([low[k] for k in inside] + [sample_at(times, low, end)])
        _check_number(peak1, f"D1 of fire {index}")
        _check_number(peak0, f"D0 of fire {index}")
        set1 = peak1 > threshold
        set0 = peak0 > threshold
        if set1 == set0:
            if undecided and not set1:
                decisions.append(0)
                continue
            state = "set both ways" if set1 else "neither set"
            raise TripError(f"fire {index}: D1 peak {peak1:.3g} V, D0 peak {peak0:.3g} V, {state}")
        decisions.append(1 if set1 else -1)
    return decisions


def _check_number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TripError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise TripError(f"{name} is not finite: {value!r}")


def _check_stream(decisions, name="decision stream", undecided=False):
    decisions = list(decisions)
    if not decisions:
        raise TripError(f"{name} is empty")
    allowed = (1, -1, 0) if undecided else (1, -1)
    for index, decision in enumerate(decisions):
        if isinstance(decision, bool) or decision not in allowed:
            what = "+1, -1 or 0" if undecided else "+1 or -1"
            raise TripError(f"{name}: decision {index} is {decision!r}, not {what}")
    if undecided and not any(decisions):
        raise TripError(f"{name}: no fire decided")
    return decisions


def undecided_count(decisions):
    """Fires that set neither latch output."""
    return sum(1 for decision in decisions if decision == 0)


# ----------------------------------------------------------------------
# Trip point
# ----------------------------------------------------------------------

def trip_point(inputs, decisions):
    """Input at which the decision stream changes sign.

    The inputs must ramp monotonically. The trip point is taken midway
    between the inputs of the two decisions that bracket the change. A
    stream that changes sign more than once (noise or dither near the
    threshold) gives the mean of its crossings. An undecided fire (0) counts
    as half a decision each way, so a step to or from it is half a crossing.
    The first and last fires must have decided, so that the ramp brackets
    the trip.
    """
    inputs = list(inputs)
    decisions = _check_stream(decisions, undecided=True)
    if len(inputs) != len(decisions):
        raise TripError(f"{len(inputs)} inputs but {len(decisions)} decisions")
    if len(inputs) < 2:
        raise TripError("a trip point needs at least two fires")
    for index, value in enumerate(inputs):
        _check_number(value, f"input {index}")
    steps = [b - a for a, b in zip(inputs, inputs[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise TripError("inputs do not ramp monotonically")

    for index in (0, len(decisions) - 1):
        if decisions[index] == 0:
            raise TripError(f"fire {index} at the end of the ramp is undecided")
    crossings = [
        (0.5 * abs(decisions[index + 1] - decisions[index]),
         0.5 * (inputs[index] + inputs[index + 1]))
        for index in range(len(decisions) - 1)
        if decisions[index] != decisions[index + 1]
    ]
    if not crossings:
        side = "positive" if decisions[0] > 0 else "negative"
        raise TripError(
            f"no decision change between {inputs[0]:.6g} and {inputs[-1]:.6g}, "
            f"every decision {side}"
        )
    return sum(weight * where for weight, where in crossings) / sum(
        weight for weight, _ in crossings)


def ramp_inputs(low, high, fires):
    """Inputs of a linear ramp from low to high over a number of fires."""
    for name, value in (("low", low), ("high", high)):
        _check_number(value, f"ramp {name} end")
    if fires < 2:
        raise TripError("a ramp needs at least two fires")
    if low == high:
        raise TripError("a ramp needs two different ends")
    return [low + (high - low) * index / (fires - 1) for index in range(fires)]


def refine(coarse, coarse_inputs, fine_inputs, fine_decisions):
    """Trip from a fine ramp, or the coarse trip where it lies beyond the fine one.

    The fine ramp spans a fixed window around zero. A fine stream that
    changes sign gives the trip. One that does not means the trip lies
    beyond the fine window, and the coarse trip is returned if it lies on
    that side too (within half a coarse step); otherwise the two searches
    disagree and the figure cannot be given.
    """
    coarse_inputs = list(coarse_inputs)
    fine_inputs = list(fine_inputs)
    _check_number(coarse, "coarse trip")
    if len(coarse_inputs) < 2:
        raise TripError("a coarse ramp needs at least two fires")
    try:
        return trip_point(fine_inputs, fine_decisions)
    except TripError as error:
        if "no decision change" not in str(error):
            raise
    # every decision negative puts the trip above the window
    above = [d for d in _check_stream(fine_decisions, undecided=True) if d][0] < 0
    half_step = abs(coarse_inputs[1] - coarse_inputs[0]) / 2
    edge = max(fine_inputs) if above else min(fine_inputs)
    if (above and coarse + half_step < edge) or (not above and coarse - half_step > edge):
        side = "above" if above else "below"
        raise TripError(
            f"the fine ramp puts the trip {side} {edge:.6g} but the coarse trip is {coarse:.6g}"
        )
    return coarse


# ----------------------------------------------------------------------
# Calibration figures
# ----------------------------------------------------------------------

def first_alternation(decisions):
    """Number of decisions up to and including the first sign change.

    A calibrating comparator decides one way until its correction passes
    its offset, so the first change marks the correction reaching the
    offset to within one step. An undecided fire (0) after decided ones
    counts as the change: the correction has then brought the input inside
    the comparator's metastable window.
    """
    decisions = _check_stream(decisions, undecided=True)
    if decisions[0] == 0:
        raise TripError("the first decision is undecided, so no starting sign")
    for index in range(1, len(decisions)):
        if decisions[index] != decisions[index - 1]:
            return index + 1
    raise TripError(f"decisions never changed sign in {len(decisions)} fires")


def both_set_count(times, high, low, windows, threshold):
    """Windows (start, end) in which D1 and D0 are above the threshold together."""
    if not times or len(times) != len(high) or len(times) != len(low):
        raise TripError("waveform is empty or its columns differ in length")
    count = 0
    for start, end in windows:
        if start < times[0] or end > times[-1] or end <= start:
            raise TripError(f"window {start:.4g} to {end:.4g} s lies outside the waveform")
        points = [
            min(d1, d0) for when, d1, d0 in zip(times, high, low) if start <= when <= end
        ]
        points += [min(sample_at(times, high, edge), sample_at(times, low, edge))
                   for edge in (start, end)]
        if max(points) > threshold:
            count += 1
    return count


def worst_magnitude(values):
    """Largest absolute value of a set of offsets."""
    values = list(values)
    if not values:
        raise TripError("no values to pick the worst from")
    for index, value in enumerate(values):
        _check_number(value, f"value {index}")
    return max(abs(value) for value in values)


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def read_table(path, columns):
    """Read a whitespace-separated numeric table with a fixed column count.

    ngspice's wrdata writes one scale column before every vector, so a
    table of n vectors has 2n columns.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TripError(f"cannot read {path}: {error.strerror}") from error
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise TripError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise TripError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise TripError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if not rows:
        raise TripError(f"{path} holds no data")
    return rows


def sample_at(times, values, when):
    """Linear interpolation of a sampled waveform at one instant."""
    if not times or len(times) != len(values):
        raise TripError("waveform is empty or its columns differ in length")
    if when < times[0] or when > times[-1]:
        raise TripError(f"time {when:.4g} s lies outside {times[0]:.4g} to {times[-1]:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    share = (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])
