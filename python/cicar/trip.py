# ----------------------------------------------------------------------
# trip.py                 comparator trip points from decision streams
# ----------------------------------------------------------------------
"""Trip points, offsets and calibration counts from comparator decisions.

A decision stream holds one decision per comparator fire, +1 where the
comparator read its input as positive (D1) and -1 where it read negative
(D0). Inputs are the differential input (volts) at each fire.
"""

import math


class TripError(ValueError):
    """A decision stream or table that cannot give the figure asked for."""


# ----------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------

def decisions_from_levels(high, low, threshold):
    """Turn sampled D1 and D0 levels into +1 / -1 decisions.

    Exactly one of the two outputs must be above the threshold at every
    fire, otherwise the latch did not decide (or decided both ways).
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
            state = "both set" if set1 else "neither set"
            raise TripError(f"fire {index}: D1={d1:.3g} V, D0={d0:.3g} V, {state}")
        decisions.append(1 if set1 else -1)
    return decisions


def _check_number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TripError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise TripError(f"{name} is not finite: {value!r}")


def _check_stream(decisions, name="decision stream"):
    decisions = list(decisions)
    if not decisions:
        raise TripError(f"{name} is empty")
    for index, decision in enumerate(decisions):
        if isinstance(decision, bool) or decision not in (1, -1):
            raise TripError(f"{name}: decision {index} is {decision!r}, not +1 or -1")
    return decisions


# ----------------------------------------------------------------------
# Trip point
# ----------------------------------------------------------------------

def trip_point(inputs, decisions):
    """Input at which the decision stream changes sign.

    The inputs must ramp monotonically. The trip point is taken midway
    between the inputs of the two decisions that bracket the change. A
    stream that changes sign more than once (noise or dither near the
    threshold) gives the mean of its crossings.
    """
    inputs = list(inputs)
    decisions = _check_stream(decisions)
    if len(inputs) != len(decisions):
        raise TripError(f"{len(inputs)} inputs but {len(decisions)} decisions")
    if len(inputs) < 2:
        raise TripError("a trip point needs at least two fires")
    for index, value in enumerate(inputs):
        _check_number(value, f"input {index}")
    steps = [b - a for a, b in zip(inputs, inputs[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise TripError("inputs do not ramp monotonically")

    crossings = [
        0.5 * (inputs[index] + inputs[index + 1])
        for index in range(len(decisions) - 1)
        if decisions[index] != decisions[index + 1]
    ]
    if not crossings:
        side = "positive" if decisions[0] > 0 else "negative"
        raise TripError(
            f"no decision change between {inputs[0]:.6g} and {inputs[-1]:.6g}, "
            f"every decision {side}"
        )
    return sum(crossings) / len(crossings)


# ----------------------------------------------------------------------
# Calibration figures
# ----------------------------------------------------------------------

def first_alternation(decisions):
    """Number of decisions up to and including the first sign change.

    A calibrating comparator decides one way until its correction passes
    its offset, so the first change marks the correction reaching the
    offset to within one step.
    """
    decisions = _check_stream(decisions)
    for index in range(1, len(decisions)):
        if decisions[index] != decisions[index - 1]:
            return index + 1
    raise TripError(f"decisions never changed sign in {len(decisions)} fires")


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
