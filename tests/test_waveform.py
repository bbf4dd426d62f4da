# wrdata reader tests

import numpy as np
import pytest

from model.waveform import read_table, read_wrdata

# Format of ngspice wrdata with wr_singlescale and wr_vecnames
HEADER = " time            v(a)            v(b)            i(V1)          "


def row(*values):
    return "".join(f" {value: .8e} " for value in values)


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def good_file(tmp_path):
    lines = [HEADER]
    for k in range(5):
        time = k * 1e-12
        lines.append(row(time, 0.1 * k, 0.7 - 0.1 * k, -1e-4 * k))
    return write(tmp_path / "good.txt", lines)


def test_reads_columns(tmp_path):
    data = read_wrdata(good_file(tmp_path), ["v(b)", "I(v1)", "v(a)"])
    print(f"read {sorted(data)}")

    # Check each column against what was written
    time, volts = data["v(b)"]
    assert np.allclose(time, [0, 1e-12, 2e-12, 3e-12, 4e-12], rtol=0, atol=1e-20)
    assert np.allclose(volts, [0.7, 0.6, 0.5, 0.4, 0.3])
    assert np.allclose(data["v(a)"][1], [0, 0.1, 0.2, 0.3, 0.4])
    assert np.allclose(data["I(v1)"][1], [0, -1e-4, -2e-4, -3e-4, -4e-4])


def test_missing_file_and_name(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    with pytest.raises(ValueError, match="no vector"):
        read_wrdata(good_file(tmp_path), ["v(c)"])
    with pytest.raises(ValueError):
        read_wrdata(good_file(tmp_path), [])


def extra_column(lines):
    lines[3] += " 1.0"


def short_row(lines):
    lines[3] = lines[3].rsplit(maxsplit=1)[0]


def garbled_number(lines):
    lines[2] = lines[2].replace("e-", "x-", 1)


def nan_value(lines):
    lines[2] = row(1e-12, float("nan"), 0, 0)


def time_going_back(lines):
    lines[4] = row(1.5e-12, 0, 0, 0)


def repeated_time(lines):
    lines[2] = lines[3] = row(2e-12, 0, 0, 0)


def single_row(lines):
    del lines[2:]


def no_header(lines):
    del lines[0]


def scale_per_vector(lines):
    lines[0] = " time v(a) time v(b)"


@pytest.mark.parametrize("damage, message", [
    (extra_column, "columns"),
    (short_row, "columns"),
    (garbled_number, "not a number"),
    (nan_value, "non-finite"),
    (time_going_back, "does not increase"),
    (repeated_time, "does not increase"),
    (single_row, "fewer than two"),
    (no_header, "no header"),
    (scale_per_vector, "wr_singlescale"),
])
def test_garbled_file_raises(tmp_path, damage, message):
    lines = good_file(tmp_path).read_text().splitlines()
    damage(lines)
    path = write(tmp_path / "bad.txt", lines)
    print(f"{damage.__name__}: expecting '{message}'")
    with pytest.raises(ValueError, match=message):
        read_wrdata(path, ["v(a)"])


# Whole tables

def test_read_table_reads_every_column(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n")
    header, table = read_table(path, 2)
    assert header == ["time", "v(a)", "v(b)"]
    assert table[1, 2] == 4 and table[0, 1] == 1


@pytest.mark.parametrize("text", [
    "",
    " time v(a) v(b)\n",
    " time v(a) v(b)\n 0 1 2\n 1e-12 1 nonsense\n",
    " time v(a) v(b)\n 0 1 2\n 1e-12 1\n",
    " time v(a)\n 0 1\n 1e-12 1\n",
    " time v(a) v(b)\n 0 1 2\n 1e-12 1 nan\n",
])
def test_read_table_garbled_raises(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_table(path, 2)


def test_read_table_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        read_table(tmp_path / "absent.txt", 2)
