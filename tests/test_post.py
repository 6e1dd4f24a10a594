# ----------------------------------------------------------------------
# test_post.py      Latch overlaps, wake-up time and DVALID reads
# ----------------------------------------------------------------------
import numpy as np
import pytest

from cicar.post import both_set_count, dvalid_reads, held_change, wake_time
from cicar.wrdata import WaveformError

TIME = np.linspace(0, 100e-9, 10001)


def pulse(start, stop):
    return np.where((TIME >= start) & (TIME < stop), 1.8, 0.0)


def test_overlap_counted_once_per_interval():
    d1 = pulse(10e-9, 30e-9) + pulse(50e-9, 60e-9)
    d0 = pulse(20e-9, 40e-9) + pulse(55e-9, 70e-9)
    assert both_set_count(TIME, d1, d0, 0.9, 0.0) == 2
    assert both_set_count(TIME, d0, d1, 0.9, 0.0) == 2


def test_overlap_before_start_ignored_unless_still_set():
    d1 = pulse(0, 15e-9)
    d0 = pulse(0, 12e-9)
    assert both_set_count(TIME, d1, d0, 0.9, 20e-9) == 0
    assert both_set_count(TIME, d1, d0, 0.9, 5e-9) == 1


def test_exclusive_outputs_give_zero():
    d1 = pulse(10e-9, 30e-9)
    d0 = pulse(40e-9, 60e-9)
    assert both_set_count(TIME, d1, d0, 0.9, 0.0) == 0


def test_wake_time_after_last_bad_code():
    times = np.arange(1, 11) * 40e-9
    codes = [0, 0, 200, 126, 127, 128, 127, 128, 127, 126]
    assert wake_time(times, codes, 127, 4) == pytest.approx(4 * 40e-9)
    late = [127, 127, 127, 127, 127, 120, 127, 127, 127, 127]
    assert wake_time(times, late, 127, 4) == pytest.approx(7 * 40e-9)


def test_wake_time_first_code_good():
    times = np.arange(1, 6) * 40e-9
    assert wake_time(times, [127] * 5, 127, 4) == pytest.approx(40e-9)


def test_wake_time_never_settles():
    times = np.arange(1, 9) * 40e-9
    with pytest.raises(WaveformError):
        wake_time(times, [127, 127, 127, 127, 127, 127, 127, 131], 127, 4)
    with pytest.raises(WaveformError):
        wake_time(times[:2], [127, 127], 127, 4)


# ----------------------------------------------------------------------
# DVALID reads and the held correction
# ----------------------------------------------------------------------
BURST_TIME = np.linspace(0, 400e-9, 40001)


def burst_record(strobes, changes=(0.0, 0.0, 0.0), bias_fall=50e-9, enable=100e-9):
    """DOUT takes each strobe's code at its rise, as the control drives them."""
    data = {"time": BURST_TIME}
    dvalid = np.zeros_like(BURST_TIME)
    code = np.zeros_like(BURST_TIME, dtype=int)
    for start, value in strobes:
        dvalid[(BURST_TIME >= start) & (BURST_TIME < start + 8e-9)] = 1.8
        code[BURST_TIME >= start] = value
    data["v(dvalid)"] = dvalid
    for bit in range(8):
        data[f"v(dout{bit})"] = np.where((code >> bit) & 1, 1.8, 0.0)
    data["v(xdut.bias_en)"] = np.where((BURST_TIME < bias_fall) | (BURST_TIME > enable + 5e-9), 1.8, 0.0)
    for index, change in enumerate(changes, start=1):
        step = np.where(BURST_TIME > 150e-9, change, 0.0)
        data[f"v(xdut.xcore.xslice{index}.intp)"] = 0.9 + 0.002 + step / 2
        data[f"v(xdut.xcore.xslice{index}.intn)"] = 0.9 - 0.002 - step / 2
    return data


def test_dvalid_read_mid_strobe_after_enable():
    data = burst_record([(60e-9, 10), (182e-9, 90), (222e-9, 127), (262e-9, 128), (302e-9, 126)])
    rises, codes = dvalid_reads(data, 0.9, 100e-9)
    assert rises == pytest.approx([182e-9, 222e-9, 262e-9, 302e-9], abs=1e-11)
    # read at the rise, the first code would still be 10
    assert list(codes) == [90, 127, 128, 126]
    assert wake_time(rises - 100e-9, codes, 127, 3) == pytest.approx(122e-9, abs=1e-11)


def test_dvalid_cut_off_by_record_end_not_read():
    data = burst_record([(182e-9, 127), (396e-9, 127)])
    rises, codes = dvalid_reads(data, 0.9, 100e-9)
    assert rises == pytest.approx([182e-9], abs=1e-11)
    assert list(codes) == [127]


def test_no_dvalid_after_enable():
    data = burst_record([(60e-9, 127)])
    rises, codes = dvalid_reads(data, 0.9, 100e-9)
    assert rises.size == 0 and codes.size == 0


def test_held_change_picks_largest_either_order():
    data = burst_record([(182e-9, 127)], changes=(0.3e-3, -1.2e-3, 0.5e-3))
    assert held_change(data, 0.9, 100e-9, 182e-9) == pytest.approx(-1.2e-3, rel=1e-6)
    data = burst_record([(182e-9, 127)], changes=(1.2e-3, -0.3e-3, 0.5e-3))
    assert held_change(data, 0.9, 100e-9, 182e-9) == pytest.approx(1.2e-3, rel=1e-6)
    # before the change has happened, nothing has moved
    assert held_change(data, 0.9, 100e-9, 120e-9) == pytest.approx(0.0, abs=1e-12)


def test_held_change_needs_bias_fall_and_integrators():
    data = burst_record([(182e-9, 127)], bias_fall=150e-9, enable=100e-9)
    with pytest.raises(WaveformError):
        held_change(data, 0.9, 100e-9, 182e-9)
    data = burst_record([(182e-9, 127)])
    del data["v(xdut.xcore.xslice2.intn)"]
    with pytest.raises(WaveformError):
        held_change(data, 0.9, 100e-9, 182e-9)
