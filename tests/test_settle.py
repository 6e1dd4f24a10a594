# ----------------------------------------------------------------------
# test_settle.py    Top-plate settling on known waveforms
# ----------------------------------------------------------------------
import numpy as np
import pytest

from cicar.settle import settle_figures
from cicar.wrdata import WaveformError

STEP = 10e-12
FRAME = 40e-9
BAND = 0.5 * (1.6 / 256) * 0.85
ARM_OFFSETS = {"a": 10e-9, "b": 18e-9, "c": 26e-9, "d": 34e-9}
QUIET = (0.02, 0.3e-9)
LATCH_LEAD = 50e-12     # LATCH rises this long before each ARM line
WINDOW = 8e-9 - 0.1e-9


def sample_instant(index):
    return 10e-9 + index * FRAME


def record(conversions, state1=None):
    """One conversion a frame, each given as {group: (latch delay, {net: (amplitude, tau)})}.

    Every plate steps by its amplitude at the first latch output of each group
    and approaches it with the given time constant, so it settles tau ln(A / band)
    after that output. Nets left out take a small, quick step.
    """
    time = np.arange(0.0, FRAME * len(conversions) + 10e-9, STEP)
    data = {"time": time}
    arms = {g: np.zeros_like(time) for g in "abcd"}
    latch = np.zeros_like(time)
    lines = {f"v(xdut.q_{g}{k})": np.zeros_like(time) for g in "abcd" for k in (1, 2, 3)}
    lines.update({f"v(xdut.xcore.d0_{g}{k})": np.zeros_like(time) for g in "abcd" for k in (1, 2, 3)})
    plates = {net: np.zeros_like(time) for net in (1, 2, 3)}

    for index, steps in enumerate(conversions):
        sample = sample_instant(index)
        for group, offset in ARM_OFFSETS.items():
            rise = sample + offset
            arms[group][(time >= rise) & (time < rise + 4e-9)] = 1.8
            latch[(time >= rise - LATCH_LEAD) & (time < rise + 4e-9)] = 1.8
            if group not in steps:
                continue
            delay, nets = steps[group]
            edge = rise + delay
            lines[f"v(xdut.q_{group}1)"][(time >= edge) & (time < rise + 5e-9)] = 1.8
            lines[f"v(xdut.xcore.d0_{group}2)"][(time >= edge + 0.3e-9) & (time < rise + 5e-9)] = 1.8
            for net in (1, 2, 3):
                amplitude, tau = nets.get(net, QUIET)
                after = time >= edge
                plates[net][after] += amplitude * (1 - np.exp(-(time[after] - edge) / tau))
        if state1 is not None and index == state1[0]:
            amplitude, tau = state1[1]
            after = time >= sample
            plates[1][after] += amplitude * (1 - np.exp(-(time[after] - sample) / tau))

    for group in "abcd":
        data[f"v(xdut.xcore.arm_{group})"] = arms[group]
    data["v(xdut.xcore.latch)"] = latch
    data.update(lines)
    for net, plate in plates.items():
        data[f"v(xdut.xcore.xp{net})"] = 0.9 + plate / 2
        data[f"v(xdut.xcore.xn{net})"] = 0.9 - plate / 2
    return data


def quiet_conversion(delay=1.5e-9):
    return {group: (delay, {}) for group in "abc"}


def settling(amplitude, tau, window):
    """Settling of an exponential step, judged against its value at the window end."""
    return tau * np.log(amplitude / (BAND + amplitude * np.exp(-window / tau)))


def figures(data, cases, state1_case=None):
    samples = [(case, sample_instant(index)) for index, case in enumerate(cases)]
    return settle_figures(data, samples, 0.9, 0.85, state1_case)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------
def test_latch_output_and_latch_edge_known_answer():
    conversion = quiet_conversion()
    conversion["b"] = (1.5e-9, {2: (0.1, 1e-9)})
    worst, (worst_latch, case, group, net) = figures(record([conversion]), [128.5])
    assert worst == pytest.approx(settling(0.1, 1e-9, WINDOW - 1.5e-9), abs=20e-12)
    assert worst_latch == pytest.approx(LATCH_LEAD + 1.5e-9 + settling(0.1, 1e-9, WINDOW - 1.5e-9), abs=20e-12)
    assert (case, group, net) == (128.5, "b", 2)


def test_first_of_the_latch_outputs_starts_the_step():
    conversion = quiet_conversion()
    conversion["c"] = (2.2e-9, {3: (0.1, 1e-9)})
    worst, (worst_latch, _, group, net) = figures(record([conversion]), [63.5])
    assert worst == pytest.approx(settling(0.1, 1e-9, WINDOW - 2.2e-9), abs=20e-12)
    assert worst_latch - worst == pytest.approx(LATCH_LEAD + 2.2e-9, abs=20e-12)
    assert (group, net) == ("c", 3)


def test_worst_taken_over_cases_in_both_orders():
    # the slower decision and the slower plate sit in different cases
    slow_decision = quiet_conversion()
    slow_decision["a"] = (2.2e-9, {1: (0.1, 0.8e-9)})
    slow_plate = quiet_conversion()
    slow_plate["c"] = (1.1e-9, {3: (0.1, 1e-9)})
    for order in ((127.9, 63.5), (63.5, 127.9)):
        conversions = [slow_decision if case == 127.9 else slow_plate for case in order]
        worst, (worst_latch, case, group, net) = figures(record(conversions), list(order))
        assert worst == pytest.approx(settling(0.1, 1e-9, WINDOW - 1.1e-9), abs=20e-12)
        assert worst_latch == pytest.approx(LATCH_LEAD + 2.2e-9 + settling(0.1, 0.8e-9, WINDOW - 2.2e-9), abs=20e-12)
        assert (case, group, net) == (127.9, "a", 1)


def test_state1_interval_counts_only_from_the_latch_output():
    data = record([quiet_conversion()], state1=(0, (0.2, 1.5e-9)))
    worst, (worst_latch, _, _, _) = figures(data, [64.5], state1_case=64.5)
    assert worst == pytest.approx(settling(0.2, 1.5e-9, 10e-9 - 0.1e-9), abs=20e-12)
    assert worst_latch == pytest.approx(LATCH_LEAD + 1.5e-9 + settling(*QUIET, WINDOW - 1.5e-9), abs=20e-12)
    worst, _ = figures(data, [64.5], state1_case=63.5)
    assert worst == pytest.approx(settling(*QUIET, WINDOW - 1.5e-9), abs=20e-12)


# ----------------------------------------------------------------------
# Broken records
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name", ["v(xdut.xcore.arm_c)", "v(xdut.xcore.latch)", "v(xdut.xcore.xn2)",
                                  "v(xdut.xcore.d0_b3)"])
def test_missing_column_raises(name):
    data = record([quiet_conversion()])
    del data[name]
    with pytest.raises(WaveformError, match="missing"):
        figures(data, [128.5])


def test_step_without_latch_output_raises():
    conversion = quiet_conversion()
    del conversion["b"]
    with pytest.raises(WaveformError, match="no group b latch edge"):
        figures(record([conversion]), [128.5])


def test_no_conversion_raises():
    with pytest.raises(WaveformError):
        figures(record([quiet_conversion()]), [])
