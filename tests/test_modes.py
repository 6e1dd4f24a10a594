# ----------------------------------------------------------------------
# test_modes.py     Mode-change figures on known waveforms
# ----------------------------------------------------------------------
import os

import numpy as np
import pytest

from cicar import modes
from cicar.post import FULL_SCALE, LSB
from cicar.wrdata import WaveformError

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 0.1e-9


def timebase(stop):
    return np.arange(0.0, stop, STEP)


def clock(time, stops=()):
    """8 ns clock, held low inside each (start, end) stop."""
    value = np.where((time % 8e-9) < 4e-9, 1.8, 0.0)
    for start, end in stops:
        value[(time >= start) & (time < end)] = 0.0
    return value


def converter(codes, inputs, frame=40e-9):
    """Record of one conversion a frame: SAMPLE falls at 12 ns + k frame and
    DOUT takes the code 32 ns later, with a one-period DVALID strobe."""
    time = timebase(frame * (len(codes) + 2))
    sample = np.zeros_like(time)
    dvalid = np.zeros_like(time)
    vdiff = np.zeros_like(time)
    dout = np.zeros((8, time.size))
    for index, (code, level) in enumerate(zip(codes, inputs)):
        fall = 12e-9 + index * frame
        sample[(time >= fall - 8e-9) & (time < fall)] = 1.8
        vdiff[time >= fall - 30e-9] = level
        update = fall + 32e-9
        dvalid[(time >= update) & (time < update + 8e-9)] = 1.8
        for bit in range(8):
            dout[bit, time >= update] = 1.8 * ((code >> bit) & 1)
    data = {"time": time, "v(xdut.sample)": sample, "v(dvalid)": dvalid,
            "v(vinp)": 0.9 + vdiff / 2, "v(vinn)": 0.9 - vdiff / 2}
    for bit in range(8):
        data[f"v(dout{bit})"] = dout[bit]
    return data


def centre(code):
    return -FULL_SCALE / 2 + (code + 0.5) * LSB


# ----------------------------------------------------------------------
# Clock stop and pin edges
# ----------------------------------------------------------------------
def test_clock_stop_found():
    time = timebase(400e-9)
    data = {"time": time, "v(clk)": clock(time, [(100e-9, 200e-9)])}
    last, following = modes.clock_stop(data, 0.9)
    assert last == pytest.approx(96e-9, abs=0.2e-9)
    assert following == pytest.approx(200e-9, abs=0.2e-9)


def test_clock_stop_needs_exactly_one_gap():
    time = timebase(400e-9)
    with pytest.raises(WaveformError):
        modes.clock_stop({"time": time, "v(clk)": clock(time)}, 0.9)
    two = clock(time, [(100e-9, 140e-9), (200e-9, 260e-9)])
    with pytest.raises(WaveformError):
        modes.clock_stop({"time": time, "v(clk)": two}, 0.9)


def test_pin_edge_count_enforced():
    time = timebase(100e-9)
    pin = np.where((time > 20e-9) & (time < 60e-9), 1.8, 0.0)
    data = {"time": time, "v(en)": pin}
    assert modes.pin_edges(data, "v(en)", 0.9, "rise", 1)[0] == pytest.approx(20e-9, abs=0.2e-9)
    with pytest.raises(WaveformError):
        modes.pin_edges(data, "v(en)", 0.9, "fall", 2)


# ----------------------------------------------------------------------
# Current, held correction, worst value
# ----------------------------------------------------------------------
def test_mean_current_known_answer():
    time = timebase(100e-9)
    current = np.where(time < 50e-9, 0.0, -6e-6)
    data = {"time": time, "vdda#branch": current}
    assert modes.mean_current_ua(data, 0.0, time[-1]) == pytest.approx(3.0, rel=0.01)
    assert modes.mean_current_ua(data, 60e-9, 90e-9) == pytest.approx(6.0, rel=1e-6)


def test_worst_keeps_sign_in_either_order():
    assert modes.worst([1.0, -3.0]) == -3.0
    assert modes.worst([-3.0, 1.0]) == -3.0
    assert modes.worst([3.0, -1.0]) == 3.0
    assert modes.worst([-1.0, 3.0]) == 3.0
    with pytest.raises(WaveformError):
        modes.worst([])


def test_held_correction_per_slice():
    time = timebase(10e-9)
    data = {"time": time}
    for slice_index, held in zip((1, 2, 3), (0.002, -0.005, 0.001)):
        data[f"v(xdut.xcore.xslice{slice_index}.intp)"] = 0.9 + held / 2 + 0 * time
        data[f"v(xdut.xcore.xslice{slice_index}.intn)"] = 0.9 - held / 2 + 0 * time
    assert modes.held_mv(data, 5e-9) == pytest.approx([2.0, -5.0, 1.0])
    assert modes.worst(modes.held_mv(data, 5e-9)) == pytest.approx(-5.0)
    with pytest.raises(WaveformError):
        modes.held_mv(data, 20e-9)


# ----------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------
def test_wake_time_and_codes():
    codes = [0, 12, 169, 170, 171, 170]
    data = converter(codes, [centre(170)] * 6)
    got, code, wake_s = modes.wake(data, 0.9, 0.0, 1.0, 3)
    assert list(got) == codes
    assert code == 170
    # third conversion: sampled at 92 ns, read 52 ns later
    assert wake_s == pytest.approx(144e-9, abs=0.2e-9)


def test_wake_refuses_a_moving_input():
    data = converter([100, 100, 101, 100], [centre(100), centre(100), centre(101), centre(100)])
    with pytest.raises(WaveformError):
        modes.wake(data, 0.9, 0.0, 1.0, 2)


def test_settled_flag_sees_a_late_step():
    data = converter([100, 100, 170], [centre(100), centre(100), centre(170)])
    # third input arrives 10 ns before its sampling instant at 92 ns
    early = (data["time"] >= 52e-9) & (data["time"] < 82e-9)
    data["v(vinp)"] = np.where(early, 0.9 + centre(100) / 2, data["v(vinp)"])
    data["v(vinn)"] = np.where(early, 0.9 - centre(100) / 2, data["v(vinn)"])
    _, _, _, settled = modes.conversions(data, 0.9, 0.0, 1.0)
    assert list(settled) == [True, True, False]


def test_first_dvalid_after_enable():
    data = converter([100, 47, 172], [centre(100), centre(47), centre(170)])
    # strobes rise at 44, 84 and 124 ns
    first_s, code = modes.first_dvalid(data, 0.9, 50e-9, 1.0)
    assert first_s == pytest.approx(34e-9, abs=0.2e-9)
    assert code == 47
    with pytest.raises(WaveformError):
        modes.first_dvalid(data, 0.9, 130e-9, 1.0)
    with pytest.raises(WaveformError):
        modes.first_dvalid(data, 0.9, 50e-9, 80e-9)


def test_dvalid_errors_against_own_input():
    data = converter([100, 47, 172], [centre(100), centre(47), centre(170)])
    errors, centres = modes.dvalid_errors(data, 0.9)
    assert list(errors) == [0, 0, 2]
    assert centres.size == 3


def test_dout_max_over_window():
    data = converter([3, 200, 5], [centre(3), centre(200), centre(5)])
    assert modes.dout_max(data, 0.9, 0.0, 60e-9) == 3
    assert modes.dout_max(data, 0.9, 0.0, 120e-9) == 200


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    assert modes.main(["pins", "--file", str(tmp_path / "absent.txt")]) == 1


def test_garbled_file_fails():
    assert modes.main(["ramp", "--file", os.path.join(CASES, "modes_garbled.txt")]) == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "modes_ramp.txt"
    path.write_text("time v(rst_n)\n0 0\n1e-9 1.8\n2e-9 1.8\n")
    assert modes.main(["ramp", "--file", str(path)]) == 1
