# Bathtub file reader

import numpy as np
import pytest

from model import plot_bathtub

HEADER = "# offset_ui mission mission_without_jitter loopback\n"


def rows(count=20):
    offsets = np.linspace(-0.5, 0.5, count)
    return "".join(f"{offset:.4f} {-30 + 20 * abs(offset):.4f} -30.0000 -25.0000\n" for offset in offsets)


def test_reads_the_columns(tmp_path):
    path = tmp_path / "bathtub.txt"
    path.write_text(HEADER + rows())
    bathtub = plot_bathtub.read_bathtub(path)
    assert bathtub["offset_ui"][0] == pytest.approx(-0.5)
    assert bathtub["mission"][0] == pytest.approx(-20.0)
    assert bathtub["loopback"][-1] == pytest.approx(-25.0)


@pytest.mark.parametrize("text", [
    "",
    rows(),
    HEADER.replace("loopback", "sort") + rows(),
    HEADER + rows(5),
    HEADER + rows().replace("-25.0000", "nan", 1),
    HEADER + rows().replace("-25.0000", "x", 1),
])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "bathtub.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot_bathtub.read_bathtub(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        plot_bathtub.read_bathtub(tmp_path / "absent.txt")
