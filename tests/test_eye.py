# Pattern eye and data delay tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.eye import find_data_delay, pattern_eye
from model.plot_eye import main as plot_main
from model.prbs import prbs7

UI = 62.5e-12
T0 = 137.3e-12
EDGE = 20e-12
LATE = 10e-12
BITS = prbs7(160)


def nrz(bits, t0=T0, edge=EDGE, late=0.0, high=None, low=None, step=0.37e-12):
    """Trapezoid NRZ of +-0.2 V whose edges after a single bit come `late`."""
    high = np.full(len(bits), 0.2) if high is None else high
    low = np.full(len(bits), -0.2) if low is None else low
    levels = np.where(bits == 1, high, low)

    # Place a linear edge at every bit boundary
    corners_t = [0.0]
    corners_v = [levels[0]]
    for k in range(1, len(bits)):
        single = k == 1 or bits[k - 1] != bits[k - 2]
        centre = t0 + k * UI + (late if single and bits[k] != bits[k - 1] else 0.0)
        corners_t += [centre - edge / 2, centre + edge / 2]
        corners_v += [levels[k - 1], levels[k]]
    stop = t0 + (len(bits) + 8) * UI
    corners_t.append(stop)
    corners_v.append(levels[-1])

    time = np.arange(0.0, stop, step)
    return time, np.interp(time, corners_t, corners_v)


def test_delay_found():
    time, volts = nrz(BITS, edge=15e-12)
    found = find_data_delay(time, volts, BITS, UI, 0.0, 0.0, 400e-12)
    print(f"delay {found * 1e12:.2f} ps, true {T0 * 1e12:.2f} ps")
    assert abs(found - T0) <= 0.5e-12


def test_delay_found_with_offset_levels():
    time, volts = nrz(BITS, t0=301.1e-12, edge=12e-12)
    found = find_data_delay(time, volts + 0.35, BITS, UI, 0.35, 250e-12, 350e-12)
    print(f"delay {found * 1e12:.2f} ps, true 301.10 ps")
    assert abs(found - 301.1e-12) <= 0.5e-12


def test_delay_rejects_bad_input():
    time, volts = nrz(BITS)

    # Stuck lane and inverted data
    with pytest.raises(ValueError, match="not found"):
        find_data_delay(time, np.full_like(volts, 0.2), BITS, UI, 0.0, 0.0, 400e-12)
    with pytest.raises(ValueError, match="not found"):
        find_data_delay(time, -volts, BITS, UI, 0.0, 100e-12, 120e-12)

    # Search past the waveform, coarse resolution, bad bits
    with pytest.raises(ValueError, match="cover"):
        find_data_delay(time, volts, BITS, UI, 0.0, 0.0, 5e-9)
    with pytest.raises(ValueError):
        find_data_delay(time, volts, BITS, UI, 0.0, 0.0, 400e-12, resolution=1e-12)
    with pytest.raises(ValueError):
        find_data_delay(time, volts, [0, 1, 2], UI, 0.0, 0.0, 400e-12)
    with pytest.raises(ValueError, match="no transition"):
        find_data_delay(time, volts, np.ones(20, dtype=int), UI, 0.0, 0.0, 400e-12)
    with pytest.raises(ValueError):
        find_data_delay(time[::-1], volts, BITS, UI, 0.0, 0.0, 400e-12)


def test_eye_height_and_width():
    time, volts = nrz(BITS, late=LATE)
    eye = pattern_eye(time, volts, BITS, UI, T0, 8, 150)
    print(f"height {eye.height:.4f} V, width {eye.width_ui:.4f} UI, "
          f"open {eye.left_ui:.3f} to {eye.right_ui:.3f} UI")
    assert eye.height == pytest.approx(0.4, abs=1e-6)
    assert eye.width_ui == pytest.approx(1 - LATE / UI, abs=0.005)
    assert eye.left_ui == pytest.approx(LATE / UI, abs=0.005)
    assert eye.right_ui == pytest.approx(1.0, abs=0.005)
    assert eye.left_ui < eye.best_phase_ui < eye.right_ui


@pytest.mark.parametrize("shift", [0.45, -0.45])
def test_eye_straddling_ui_boundary(shift):
    time, volts = nrz(BITS, late=LATE)
    eye = pattern_eye(time, volts, BITS, UI, T0 + shift * UI, 8, 150)
    print(f"t0 moved {shift} UI: width {eye.width_ui:.4f} UI from {eye.left_ui:.3f} UI")
    assert eye.height == pytest.approx(0.4, abs=1e-6)
    assert eye.width_ui == pytest.approx(1 - LATE / UI, abs=0.005)
    assert eye.left_ui == pytest.approx(LATE / UI - shift, abs=0.005)


def test_eye_takes_worst_one_and_zero_in_both_orders():
    first, last = 20, 140
    for weak_one, high_zero in ((first, last), (last, first)):
        bits = BITS.copy()
        high = np.full(len(bits), 0.2)
        low = np.full(len(bits), -0.2)

        # Place a weak one and a high zero between full opposite bits
        bits[weak_one - 1:weak_one + 2] = (0, 1, 0)
        bits[high_zero - 1:high_zero + 2] = (1, 0, 1)
        high[weak_one], low[high_zero] = 0.12, -0.05

        # Place worse bits just outside the range
        outside_one, outside_zero = (first - 1, last + 1) if high_zero == first else (last + 1, first - 1)
        high[outside_one], low[outside_zero] = 0.0, 0.1

        time, volts = nrz(bits, high=high, low=low)
        eye = pattern_eye(time, volts, bits, UI, T0, first, last)
        print(f"weak one at bit {weak_one}, high zero at bit {high_zero}: height {eye.height:.4f} V")
        assert eye.height == pytest.approx(0.17, abs=1e-6)


def test_closed_eye():
    time, volts = nrz(BITS, late=LATE)
    eye = pattern_eye(time, -volts, BITS, UI, T0, 8, 150)
    print(f"inverted data: height {eye.height:.3f} V, width {eye.width_ui} UI")
    assert eye.height <= 0
    assert eye.width_ui == 0


def test_eye_rejects_bad_range():
    time, volts = nrz(BITS)
    with pytest.raises(ValueError, match="cover"):
        pattern_eye(time, volts, BITS, UI, 10e-12, 0, 150)
    with pytest.raises(ValueError, match="cover"):
        pattern_eye(time[time < T0 + 150 * UI], volts[time < T0 + 150 * UI], BITS, UI, T0, 8, 149)
    with pytest.raises(ValueError):
        pattern_eye(time, volts, BITS, UI, T0, 8, 160)
    with pytest.raises(ValueError):
        pattern_eye(time, volts, BITS, UI, T0, 50, 40)
    with pytest.raises(ValueError, match="no one"):
        pattern_eye(time, volts, np.zeros(160, dtype=int), UI, T0, 8, 150)


def write_run(folder):
    time, volts = nrz(BITS, late=LATE)
    lines = [" time            v(rxp)         "]
    lines += [f" {t: .8e}  {v: .8e} " for t, v in zip(time, volts)]
    (folder / "lane.txt").write_text("\n".join(lines) + "\n")
    (folder / "bits.txt").write_text("".join(map(str, BITS)) + "\n")


def test_plot_eye(tmp_path):
    write_run(tmp_path)
    out = tmp_path / "eye.png"
    plot_main([str(tmp_path / "lane.txt"), "v(rxp)", str(tmp_path / "bits.txt"),
               str(T0), str(out), "tt test run"])
    size = out.stat().st_size
    print(f"plot {size} bytes")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert size < 100 * 1024


def test_plot_eye_command_line(tmp_path):
    write_run(tmp_path)
    (tmp_path / "garbled.txt").write_text("0110x1\n")
    script = Path(__file__).resolve().parent.parent / "model" / "plot_eye.py"
    result = subprocess.run(
        [sys.executable, str(script), str(tmp_path / "lane.txt"), "v(rxp)",
         str(tmp_path / "garbled.txt"), str(T0), str(tmp_path / "eye.png"), "tt test run"],
        capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "0 and 1" in result.stderr
