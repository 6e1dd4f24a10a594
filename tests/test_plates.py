# ----------------------------------------------------------------------
# test_plates.py    Top-plate range figures and the extreme-code record
# ----------------------------------------------------------------------
import os

import numpy as np
import pytest

from cicar import post
from cicar.post import FULL_SCALE, LEVELS, LSB, PLATES, plate_ranges
from cicar.wrdata import WaveformError, read

CASES = os.path.join(os.path.dirname(__file__), "cases")
PREFIXES = ["xcore.", "xdut.xcore."]
STEP = 0.5e-9


def write_table(path, columns):
    """Table as wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value: .10e}" for value in row) + "\n")
    return path


def plate_columns(prefix, time, excursions=(), leave_out=()):
    """Every plate at 0.9 V except for (plate, instant, voltage) excursions."""
    columns = {"time": time}
    for plate in PLATES:
        columns[prefix + plate] = np.full(time.size, 0.9)
    for plate, instant, voltage in excursions:
        index = int(np.argmin(np.abs(time - instant)))
        columns[prefix + plate][index] = voltage
    for name in leave_out:
        del columns[name]
    return columns


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------
@pytest.mark.parametrize("prefix", PREFIXES)
def test_known_low_and_high(tmp_path, capsys, prefix):
    time = np.arange(0.0, 100e-9, STEP)
    excursions = [("xp2", 30e-9, 0.125), ("xcnet3.yn", 70e-9, 1.55)]
    path = write_table(tmp_path / "residue.txt", plate_columns(prefix, time, excursions))

    ranges = plate_ranges(read(str(path)))
    assert ranges["xp2"] == pytest.approx((0.125, 0.9))
    assert ranges["xcnet3.yn"] == pytest.approx((0.9, 1.55))
    assert ranges["xn1"] == pytest.approx((0.9, 0.9))

    assert post.main(["plates", "--folder", str(tmp_path), "--file", "residue.txt"]) == 0
    printed = capsys.readouterr().out
    assert figures(printed) == pytest.approx({"plate_low_v": 0.125, "plate_high_v": 1.55})
    assert len([line for line in printed.splitlines() if line.startswith("plate ")]) == len(PLATES)


@pytest.mark.parametrize("prefix", PREFIXES)
def test_plates_outside_the_rails_give_negative_figures(tmp_path, capsys, prefix):
    time = np.arange(0.0, 100e-9, STEP)
    excursions = [("xcnet1.yp", 20e-9, -0.07), ("xn3", 80e-9, 1.93)]
    path = write_table(tmp_path / "plates.txt", plate_columns(prefix, time, excursions))
    assert post.main(["plates", "--file", str(path)]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx(
        {"plate_low_v": -0.07, "plate_high_v": 1.93})


# ----------------------------------------------------------------------
# Worst plate of either kind
# ----------------------------------------------------------------------
@pytest.mark.parametrize("prefix", PREFIXES)
@pytest.mark.parametrize("low_plate, high_plate, other_low, other_high", [
    ("xn3", "xcnet1.yp", "xcnet2.yn", "xp1"),
    ("xcnet2.yn", "xp1", "xn3", "xcnet1.yp"),
])
def test_worst_plate_taken_from_either_kind(tmp_path, capsys, prefix,
                                            low_plate, high_plate, other_low, other_high):
    time = np.arange(0.0, 100e-9, STEP)
    excursions = [(low_plate, 10e-9, 0.2), (other_low, 20e-9, 0.3),
                  (high_plate, 60e-9, 1.7), (other_high, 70e-9, 1.6)]
    path = write_table(tmp_path / "plates.txt", plate_columns(prefix, time, excursions))
    assert post.main(["plates", "--file", str(path)]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx(
        {"plate_low_v": 0.2, "plate_high_v": 1.7})


# ----------------------------------------------------------------------
# Records that cannot be judged
# ----------------------------------------------------------------------
@pytest.mark.parametrize("prefix", PREFIXES)
@pytest.mark.parametrize("absent", ["xp1", "xcnet3.yn"])
def test_missing_plate_raises(tmp_path, capsys, prefix, absent):
    time = np.arange(0.0, 10e-9, STEP)
    path = write_table(tmp_path / "plates.txt", plate_columns(prefix, time, leave_out=[prefix + absent]))
    with pytest.raises(WaveformError, match=absent):
        plate_ranges(read(str(path)))
    assert post.main(["plates", "--file", str(path)]) == 1
    assert not figures(capsys.readouterr().out)


def test_plates_of_two_cores_raise():
    time = np.arange(0.0, 10e-9, STEP)
    data = {"time": time}
    for prefix in PREFIXES:
        for plate in PLATES:
            data[f"v({prefix}{plate})"] = np.full(time.size, 0.9)
    with pytest.raises(WaveformError):
        plate_ranges(data)


def test_garbled_record_raises(capsys):
    with pytest.raises(WaveformError):
        read(os.path.join(CASES, "plates_garbled.txt"))
    assert post.main(["plates", "--file", os.path.join(CASES, "plates_garbled.txt")]) == 1
    assert not figures(capsys.readouterr().out)


def test_plates_need_a_file():
    with pytest.raises(SystemExit):
        post.main(["plates"])


# ----------------------------------------------------------------------
# Extreme-code record through the code picking
# ----------------------------------------------------------------------
def converter_record(levels, codes, stop):
    """Whole-converter record on the dc_extremes timing, plates and latches idle.

    Level i is applied at 144.5 ns + i x 40 ns, SAMPLE falls at 174.5 ns +
    i x 40 ns, and DOUT holds the code from 45 ns after the fall.
    """
    time = np.arange(0.0, stop, STEP)
    vdiff = np.full(time.size, -FULL_SCALE / 2 + (levels[0] + 0.5) * LSB)
    sample = np.zeros(time.size)
    clear = np.zeros(time.size)
    dout = np.zeros((8, time.size))
    for index, (level, code) in enumerate(zip(levels, codes)):
        fall = 174.5e-9 + index * 40e-9
        if index:
            vdiff[time >= fall - 30e-9] = -FULL_SCALE / 2 + (level + 0.5) * LSB
        sample[(time >= fall - 8e-9) & (time < fall)] = 1.8
        clear[(time >= fall - 4e-9) & (time < fall)] = 1.8
        for bit in range(8):
            dout[bit, time >= fall + 45e-9] = 1.8 * ((code >> bit) & 1)

    columns = {"time": time, "vinp": 0.9 + vdiff / 2, "vinn": 0.9 - vdiff / 2,
               "xdut.sample": sample, "xdut.clr": clear}
    for bit in range(8):
        columns[f"dout{bit}"] = dout[bit]
    idle = np.zeros(time.size)
    for group in "abcd":
        columns[f"xdut.xcore.arm_{group}"] = idle
    for d1, d0 in post.latch_pairs():
        columns[d1[2:-1]] = idle
        columns[d0[2:-1]] = idle
    columns.update(plate_columns("xdut.xcore.", time, [("xcnet2.yp", 300e-9, 0.4),
                                                       ("xn1", 400e-9, 1.45)]))
    return columns


def test_extreme_codes_picked_in_order(tmp_path, capsys):
    levels = LEVELS["dc_extremes"]
    assert levels == [0, 255, 1, 254, 2, 252, 3, 234, 63, 192, 64, 191]
    write_table(tmp_path / "dc_extremes.txt", converter_record(levels, levels, 680e-9))

    assert post.main(["dc_extremes", "--folder", str(tmp_path), "--after", "160e-9"]) == 0
    printed = capsys.readouterr().out
    read_codes = [line for line in printed.splitlines() if line.startswith("level ")]
    assert [line.split(",")[0] for line in read_codes] == [f"level {level:3d}: code {level:3d}"
                                                           for level in levels]
    assert all(line.endswith("error +0") for line in read_codes)
    assert figures(printed) == pytest.approx({"code_error_max": 0, "latch_strays": 0, "overlaps": 0,
                                              "plate_low_v": 0.4, "plate_high_v": 1.45})


def test_extreme_code_error_reported(tmp_path, capsys):
    levels = LEVELS["dc_extremes"]
    codes = list(levels)
    codes[1] = 253
    write_table(tmp_path / "dc_extremes.txt", converter_record(levels, codes, 680e-9))
    assert post.main(["dc_extremes", "--folder", str(tmp_path), "--after", "160e-9"]) == 0
    assert figures(capsys.readouterr().out)["code_error_max"] == 2


def test_extreme_level_not_read_raises(tmp_path):
    levels = LEVELS["dc_extremes"]
    write_table(tmp_path / "dc_extremes.txt", converter_record(levels, levels, 640e-9))
    assert post.main(["dc_extremes", "--folder", str(tmp_path), "--after", "160e-9"]) == 1
