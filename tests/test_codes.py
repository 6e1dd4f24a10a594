# ----------------------------------------------------------------------
# test_codes.py     Code extraction from converter waveforms
# ----------------------------------------------------------------------
import numpy as np
import pytest

from cicar.codes import codes_at, strobe_centres, worst_error
from cicar.wrdata import WaveformError, read

VDD = 1.8


def write_table(path, codes, period=40e-9, step=0.1e-9):
    time = np.arange(0, period * len(codes), step)
    frame = np.minimum((time // period).astype(int), len(codes) - 1)
    columns = {"time": time}
    in_frame = time - frame * period
    columns["v(dvalid)"] = np.where((in_frame > 4e-9) & (in_frame < 12e-9), VDD, 0.0)
    for bit in range(8):
        columns[f"v(dout{bit})"] = np.where((np.array(codes)[frame] >> bit) & 1, VDD, 0.0)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_codes_follow_dvalid(tmp_path):
    expected = [0, 1, 128, 255, 170, 85]
    write_table(tmp_path / "w.txt", expected)
    data = read(tmp_path / "w.txt")
    centres = strobe_centres(data["time"], data["v(dvalid)"], VDD / 2)
    assert centres == pytest.approx(8e-9 + 40e-9 * np.arange(len(expected)), abs=0.2e-9)
    assert list(codes_at(data, centres, VDD / 2)) == expected


def test_bit_order_not_swapped(tmp_path):
    write_table(tmp_path / "w.txt", [1, 128])
    data = read(tmp_path / "w.txt")
    assert list(codes_at(data, [8e-9, 48e-9], VDD / 2)) == [1, 128]


def test_worst_error_either_order():
    assert worst_error([10, 20, 30], [10, 23, 31]) == 3
    assert worst_error([10, 23, 31], [10, 20, 30]) == 3
    assert worst_error([12, 20], [10, 21]) == 2
    assert worst_error([10, 21], [12, 20]) == 2


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read(tmp_path / "absent.txt")


def test_garbled_file(tmp_path):
    (tmp_path / "w.txt").write_text("time v(dout0)\n0 1\n1e-9 oops\n")
    with pytest.raises(WaveformError, match="unparsable"):
        read(tmp_path / "w.txt")


def test_missing_column(tmp_path):
    (tmp_path / "w.txt").write_text("time v(dvalid)\n0 0\n1e-9 1.8\n")
    data = read(tmp_path / "w.txt")
    with pytest.raises(WaveformError, match="dout0"):
        codes_at(data, [0.5e-9], VDD / 2)


def test_instant_outside_record(tmp_path):
    write_table(tmp_path / "w.txt", [5])
    data = read(tmp_path / "w.txt")
    with pytest.raises(WaveformError, match="outside"):
        codes_at(data, [1e-6], VDD / 2)
