# ----------------------------------------------------------------------
# test_decision.py        decision offset testbench of the whole core
# ----------------------------------------------------------------------
import numpy as np
import pytest

from cicar.calibration import waveforms
from cicar.deckrun import BenchError
from cicar.decision import (
    FORCED_OFFSET,
    RAMP_SLOTS,
    RAMP_SPAN,
    SLOT,
    deck,
    fire_slots,
    report,
    saves,
    schedule,
    series_core,
    series_ramps,
    slot_time,
    trips,
)
from cicar.trip import TripError

VDD = 1.8
VCM = 0.9
CORE = """.subckt cicar_core VINP VINN VDDA VSSA
XSLICE1 XN1 XP1 VBN LATCH cicar_slice
XSLICE2 XN2 XP2 VBN LATCH cicar_slice
XSLICE3 XN3 XP3 VBN LATCH cicar_slice
.ends cicar_core
"""


# ---- schedule and netlist -------------------------------------------------

def test_coarse_decisions_take_two_slots():
    slots, end = fire_slots(128, 32)
    assert slots[:3] == [0, 2, 4]
    assert slots[31:34] == [62, 64, 65]
    assert end == 160


def test_bad_coarse_count_fails():
    with pytest.raises(ValueError):
        fire_slots(10, 11)


def test_blocks_follow_calibration():
    _, calibration, blocks, last = schedule()
    assert blocks == {1: calibration, 2: calibration + RAMP_SLOTS, 3: calibration + 2 * RAMP_SLOTS}
    assert last == calibration + 3 * RAMP_SLOTS


def test_series_sources_feed_each_slice():
    text = series_core(CORE, {1: "PWL(0 0)", 2: "PWL(0 0.015)", 3: "PWL(0 0)"})
    for k in (1, 2, 3):
        assert f"VSERIES{k} XN{k}S XN{k} " in text
        assert f"XSLICE{k} XN{k}S XP{k} VBN" in text
    assert "XSLICE1 XN1 " not in text


def test_core_without_slices_fails():
    with pytest.raises(BenchError, match="slice 2"):
        series_core(CORE.replace("XSLICE2 XN2", "XSLICE2 XQ2"), {1: "0", 2: "0", 3: "0"})


def test_series_ramp_crosses_zero_within_its_block():
    _, _, blocks, _ = schedule()
    text = series_ramps(blocks)[2]
    values = [float(field) for field in text[4:-1].split()[1::2]]
    assert values[0] == pytest.approx(FORCED_OFFSET[2])
    assert min(values) < FORCED_OFFSET[2] - RAMP_SPAN < FORCED_OFFSET[2] + RAMP_SPAN < max(values)


def test_series_ramp_rises_through_every_read_of_its_block():
    _, _, blocks, _ = schedule()
    for k, text in series_ramps(blocks).items():
        fields = [float(field) for field in text[4:-1].split()]
        times, levels = fields[0::2], fields[1::2]
        reads = [slot_time(n) + edge - 0.1e-9 for n in range(blocks[k], blocks[k] + RAMP_SLOTS)
                 for edge in (0.0, 8e-9)]
        seen = np.interp(reads, times, levels)
        assert np.all(np.diff(seen) > 0)


def test_deck_names_saved_nodes_and_gear():
    text = deck("* title", [".include header"], "core.spice", saves(), "run.dat")
    assert text.startswith("* title\n.include header\n.include core.spice")
    assert "v(xcore.xn2s)" in text and "v(xcore.xslice3.cd0)" in text
    assert ".option method=gear" in text
    # one packet charge and one dump a calibration slot, none after the freeze
    _, calibration, _, _ = schedule()
    pchg = next(line for line in text.splitlines() if line.startswith("VPCHG"))
    assert pchg.count("{vdd}") == 2 * calibration


# ---- trips from waveforms ---------------------------------------------------

def synthetic(fire_trips, step_trips, step=0.1e-9):
    """Waveforms of the three blocks with known trips, referred to the C-net."""
    _, _, blocks, last = schedule()
    times = np.arange(0.0, slot_time(last) + 1e-9, step)
    values = {name: np.zeros_like(times) for name in saves()}
    for k, start in blocks.items():
        first, final = slot_time(start), slot_time(start + RAMP_SLOTS - 1)
        rate = 2 * RAMP_SPAN / (final - first)
        ramp = -RAMP_SPAN + rate * (times - first)
        values[f"v(xcore.xp{k})"] = np.full_like(times, VCM)
        values[f"v(xcore.xn{k}s)"] = VCM + FORCED_OFFSET[k] + ramp
        for n in range(start, start + RAMP_SLOTS):
            t = slot_time(n)
            for edge, trip, high, low, end in (
                    (t, fire_trips[k], f"v(xcore.xslice{k}.cd1)", f"v(xcore.xslice{k}.cd0)", t + 8e-9),
                    (t + 8e-9, step_trips[k], f"v(q_a{k})", f"v(xcore.d0_a{k})", t + 15.5e-9)):
                seen = -RAMP_SPAN + rate * (edge - 0.1e-9 - first)
                name = high if seen > trip else low
                values[name][(times > edge + 1e-9) & (times < end)] = VDD
    return list(times), {name: list(column) for name, column in values.items()}


FIRES = {1: 0.3e-3, 2: -0.6e-3, 3: 1.1e-3}
STEPS = {1: -2.0e-3, 2: 1.4e-3, 3: 0.9e-3}
RESOLUTION = 0.5 * 2 * RAMP_SPAN / (RAMP_SLOTS - 1)


def test_trips_read_known_offsets():
    found = trips(*synthetic(FIRES, STEPS), VDD / 2)
    for k in (1, 2, 3):
        assert found[k][0] == pytest.approx(FIRES[k], abs=RESOLUTION)
        assert found[k][1] == pytest.approx(STEPS[k], abs=RESOLUTION)


def test_step_a_trip_is_not_the_fire_trip():
    # a reader that swapped R1 and R2 would read comparator 1 at +0.3 mV
    found = trips(*synthetic(FIRES, STEPS), VDD / 2)
    assert found[1][1] < -1.5e-3 and found[1][0] > 0


def test_trip_beyond_the_ramp_fails():
    steps = {**STEPS, 3: 2 * RAMP_SPAN}
    with pytest.raises(TripError, match="comparator 3"):
        trips(*synthetic(FIRES, steps), VDD / 2)


def test_report_picks_the_worst_in_either_order():
    first = report({1: (0.2e-3, -1.5e-3), 2: (-0.4e-3, 1.2e-3), 3: (0.1e-3, 0.3e-3)})
    second = report({1: (0.1e-3, 0.3e-3), 2: (-0.4e-3, 1.2e-3), 3: (0.2e-3, -1.5e-3)})
    for lines in (first, second):
        assert "offset_mv = 1.5000" in lines
        assert "fire_mv = 0.4000" in lines
        assert "shift_mv = 1.7000" in lines
    assert "stepa_1_mv = -1.5000" in first


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "decision.dat"
    path.write_text("0 1 0 2\n1e-9 1 1e-9\n")
    with pytest.raises(TripError):
        waveforms(path, ["v(a)", "v(b)"])


def test_slot_is_sixteen_nanoseconds():
    assert slot_time(1) - slot_time(0) == pytest.approx(SLOT) == pytest.approx(16e-9)
