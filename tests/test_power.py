# ----------------------------------------------------------------------
# test_power.py           tests of the power by block
# ----------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from cicar import power
from cicar.leak import probe_core
from cicar.wrdata import WaveformError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 8e-9
TIME = np.linspace(0, 400e-9, 40001)
VDD = 1.8

# branch currents in A; the slices draw 240 uA static, 50 uA more while LATCH
# is high and 2 mA for 1 ns after each LATCH rise
CURRENTS = {"sampling": 80e-6, "drivers": 200e-6, "done": 30e-6, "clock": 45e-6,
            "bias": 20e-6, "cnets": 1e-6, "decoupling": -0.5e-6}
STATIC = 240e-6
HELD = 50e-6
BURST = 2e-3


def latch():
    return np.where((TIME % PERIOD) < PERIOD / 2, VDD, 0.0)


def slices():
    phase = TIME % PERIOD
    return STATIC + np.where(phase < PERIOD / 2, HELD, 0.0) + np.where(phase < 1e-9, BURST, 0.0)


def record(**changes):
    data = {"time": TIME, "v(vdda)": np.full_like(TIME, VDD), power.LATCH: latch()}
    total = slices().copy()
    data[power.BRANCH.format("slices")] = slices()
    for name, current in CURRENTS.items():
        data[power.BRANCH.format(name)] = np.full_like(TIME, current)
        total += current
    data[power.TOTAL] = -total
    for name, value in changes.items():
        if value is None:
            del data[name]
        else:
            data[name] = value
    return data


# ---- window average ----------------------------------------------------

def test_window_average_interpolates_the_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert power.window_average(time, values, 0.5, 2.5) == pytest.approx(1.75)
    assert power.window_average(time, values, 0.0, 3.0) == pytest.approx(4.0 / 3.0)


def test_window_average_rejects_bad_windows():
    time = np.array([0.0, 1.0, 2.0])
    values = np.ones(3)
    with pytest.raises(WaveformError, match="outside"):
        power.window_average(time, values, 0.5, 2.5)
    with pytest.raises(WaveformError, match="empty"):
        power.window_average(time, values, 1.5, 1.5)


# ---- preamplifier split ------------------------------------------------

def test_quiet_current_is_the_static_level():
    quiet = power.quiet_current(TIME, slices(), latch(), VDD / 2, 40e-9, 360e-9)
    assert quiet == pytest.approx(STATIC, rel=1e-6)


def test_quiet_current_ignores_one_disturbed_period():
    current = slices() + np.where((TIME > 100.5e-9) & (TIME < 104e-9), 1e-3, 0.0)
    quiet = power.quiet_current(TIME, current, latch(), VDD / 2, 40e-9, 360e-9)
    assert quiet == pytest.approx(STATIC, rel=1e-6)


def test_quiet_current_needs_a_latch_edge():
    with pytest.raises(WaveformError, match="no LATCH"):
        power.quiet_current(TIME, slices(), np.zeros_like(TIME), VDD / 2, 40e-9, 360e-9)


# ---- blocks ------------------------------------------------------------

def test_block_powers_known_answer():
    powers, total = power.block_powers(record(), 40e-9, 360e-9, VDD / 2)
    assert list(powers) == ["preamps", "comparators", "sampling", "drivers", "bias", "wells"]
    assert powers["preamps"] == pytest.approx(STATIC * VDD * 1e3, rel=1e-4)
    assert powers["comparators"] == pytest.approx((BURST / 8 + HELD / 2) * VDD * 1e3, rel=1e-3)
    assert powers["sampling"] == pytest.approx(0.144, rel=1e-6)
    assert powers["drivers"] == pytest.approx(275e-6 * VDD * 1e3, rel=1e-6)
    assert powers["bias"] == pytest.approx(0.036, rel=1e-6)
    assert powers["wells"] == pytest.approx(0.0009, rel=1e-6)
    assert total == pytest.approx(sum(powers.values()), rel=1e-9)


def test_block_powers_missing_branch_in_the_total_raises():
    data = record()
    data[power.TOTAL] = data[power.TOTAL] + CURRENTS["bias"]
    with pytest.raises(WaveformError, match="add up"):
        power.block_powers(data, 40e-9, 360e-9, VDD / 2)


def test_block_powers_missing_column_raises():
    with pytest.raises(WaveformError, match="rdone"):
        power.block_powers(record(**{power.BRANCH.format("done"): None}), 40e-9, 360e-9, VDD / 2)
    with pytest.raises(WaveformError, match="latch"):
        power.block_powers(record(**{power.LATCH: None}), 40e-9, 360e-9, VDD / 2)


def test_block_powers_static_above_average_raises():
    # the slices draw less while LATCH is high than between edges
    current = STATIC - np.where((TIME % PERIOD) < PERIOD / 2, 100e-6, 0.0)
    data = record(**{power.BRANCH.format("slices"): current})
    data[power.TOTAL] = data[power.TOTAL] + slices() - current
    with pytest.raises(WaveformError, match="split"):
        power.block_powers(data, 40e-9, 360e-9, VDD / 2)


# ---- totals ------------------------------------------------------------

def test_check_sum_tolerance_both_ways():
    powers = {"preamps": 0.5, "sampling": 0.5}
    power.check_sum(powers, 1.001, "the deck")
    power.check_sum(powers, 0.999, "the deck")
    with pytest.raises(WaveformError, match="add up"):
        power.check_sum(powers, 2.0, "the deck")
    with pytest.raises(WaveformError, match="add up"):
        power.check_sum(powers, 0.5, "the deck")


def test_deck_power_read_once():
    assert power.deck_power("idda = -7.99e-04\npower_mw = 1.43838\n") == pytest.approx(1.43838)
    with pytest.raises(WaveformError, match="0 times"):
        power.deck_power("idda = -7.99e-04\n")
    with pytest.raises(WaveformError, match="2 times"):
        power.deck_power("power_mw = 1.4\npower_mw = 1.5\n")
    with pytest.raises(WaveformError, match="not a number"):
        power.deck_power("power_mw = 1.4x\n")


# ---- core branches -----------------------------------------------------

def test_every_core_branch_is_read():
    text = (ROOT / "cells/cicar_core.spice").read_text()
    sources = {match.lower() for match in re.findall(r"^R(\w+)\s+VDDA\s", text, re.M)}
    read = {power.SLICES} | {name for names in power.BLOCKS.values() for name in names}
    assert sources == read
    saved = (ROOT / "benches/sine.sp").read_text().lower()
    for name in sources:
        assert f"@r.xdut.xcore.r{name}[i]" in saved
    probe, blocks = probe_core(text)
    assert set(blocks) == sources
    assert not re.search(r"\bVDDA\b", "\n".join(probe.splitlines()[1:-1]))
