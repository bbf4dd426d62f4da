"""Tests of the deskew sweep arithmetic and log reading."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import deskew  # noqa: E402

VDD = 0.7


def log_line(edge, code, delay, exit_time=None):
    """One measure line as ngspice prints it, leaving the line well inside its window."""
    entry = deskew.window_start(code) + deskew.MEASURED_PERIOD * deskew.PERIOD
    if edge == "fall":
        entry += deskew.PERIOD / 2
    if exit_time is None:
        exit_time = entry + delay
    return f"{edge}_{code:03d}            =  {delay:.6e} targ=  {exit_time:.6e} trig=  {entry:.6e}\n"


def make_log(rises, falls):
    text = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
    for code, (rise, fall) in enumerate(zip(rises, falls)):
        text += log_line("rise", code, rise) + log_line("fall", code, fall)
    return text


LOG = make_log([146.3419e-12, 150.1e-12, 152.0e-12], [144.9217e-12, 149.9e-12, 153.0e-12])


# Check the summary of a table
def test_known_table():
    delays = [100e-12 + 1.5e-12 * code for code in range(128)]
    step_max, step_min, span = deskew.summarize(delays)
    assert step_max == pytest.approx(1.5)
    assert step_min == pytest.approx(1.5)
    assert span == pytest.approx(190.5)


def test_reversal_gives_negative_step_min():
    delays = [100e-12, 102e-12, 101e-12, 104e-12]
    step_max, step_min, span = deskew.summarize(delays)
    assert step_min == pytest.approx(-1.0)
    assert step_max == pytest.approx(3.0)
    assert span == pytest.approx(4.0)


@pytest.mark.parametrize("steps", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_unequal_steps_in_both_orders(steps):
    delays = [200e-12]
    for step in steps:
        delays.append(delays[-1] + step * 1e-12)
    step_max, step_min, span = deskew.summarize(delays)
    assert step_max == pytest.approx(3.0)
    assert step_min == pytest.approx(1.0)
    assert span == pytest.approx(6.0)


def test_range_is_last_minus_first():
    delays = [300e-12, 250e-12]
    assert deskew.summarize(delays)[2] == pytest.approx(-50.0)


@pytest.mark.parametrize("delays", [[], [1e-10], [1e-10, float("nan")], [1e-10, -2e-11], [1e-10, "x"]])
def test_bad_tables_raise(delays):
    with pytest.raises(ValueError):
        deskew.summarize(delays)


# Check the log reading
def test_log_gives_mean_of_rise_and_fall():
    delays = deskew.read_delays(LOG, 3)
    assert delays[0] == pytest.approx(145.6318e-12)
    assert delays[1] == pytest.approx(150.0e-12)
    assert delays[2] == pytest.approx(152.5e-12)


def test_log_to_summary():
    step_max, step_min, span = deskew.summarize(deskew.read_delays(LOG, 3))
    assert step_max == pytest.approx(4.3682)
    assert step_min == pytest.approx(2.5)
    assert span == pytest.approx(6.8682)


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("fall_001", "fall_other"),
    LOG.replace("1.463419e-10", "garbage"),
    LOG + log_line("rise", 1, 150e-12),
    LOG.replace("1.449217e-10", "-1.449217e-10"),
    LOG + " meas tran fall_002 trig v(in) val=0.35 fall=20 targ v(out) val=0.35 fall=20 failed!\n",
    LOG + "Error: measure  fall_002  trig(TRIG) : bad syntax\n",
    LOG + "doAnalyses: TRAN:  Timestep too small\n",
])
def test_missing_or_garbled_log_raises(text):
    with pytest.raises(ValueError):
        deskew.read_delays(text, 3)


def test_edge_after_next_code_raises():
    late = deskew.code_change(2) + 1e-12
    text = make_log([150e-12], [150e-12]) + log_line("rise", 1, 150e-12, late) + log_line("fall", 1, 150e-12)
    with pytest.raises(ValueError, match="after the next code"):
        deskew.read_delays(text, 2)


@pytest.mark.parametrize("pair", [(150e-12, 275e-12), (275e-12, 150e-12)])
def test_rise_and_fall_a_period_apart_raise(pair):
    with pytest.raises(ValueError, match="disagree"):
        deskew.read_delays(make_log([pair[0]], [pair[1]]), 1)


# Check the stimulus
def test_code_bits_are_lsb_first():
    assert deskew.code_levels(1) == [1, 0, 0, 0, 0, 0, 0]
    assert deskew.code_levels(64) == [0, 0, 0, 0, 0, 0, 1]
    assert deskew.code_levels(127) == [1] * 7


def level_at(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low if end == start else low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


@pytest.mark.parametrize("code", [0, 1, 15, 16, 63, 64, 127])
def test_code_holds_through_its_window(code):
    for bit in range(deskew.BITS):
        points = deskew.code_points(bit, deskew.CODES, VDD)
        expected = VDD * deskew.code_levels(code)[bit]
        assert level_at(points, deskew.code_change(code) + deskew.EDGE) == pytest.approx(expected)
        assert level_at(points, deskew.code_change(code + 1) - 1e-13) == pytest.approx(expected)


def test_windows_grow_and_leave_room_for_the_bound():
    periods = [deskew.window_periods(code) for code in range(deskew.CODES)]
    assert periods == sorted(periods)
    assert periods[0] < periods[-1]
    for code in (0, 64, 127):
        entry = deskew.window_start(code) + (deskew.MEASURED_PERIOD + 0.5) * deskew.PERIOD
        bound = deskew.DELAY_BOUND_BASE + deskew.DELAY_BOUND_SLOPE * code
        assert entry + bound < deskew.code_change(code + 1)
        assert entry - deskew.PERIOD / 2 > deskew.code_change(code) + deskew.PERIOD


def test_measured_edge_is_one_period_into_the_window():
    points = deskew.clock_points(VDD, deskew.window_start(3))
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == VDD and before == 0.0]
    for code in (0, 1, 2):
        edge = deskew.measured_edge(code)
        assert rises[edge - 1] == pytest.approx(deskew.window_start(code) + deskew.PERIOD + deskew.EDGE)


def test_clock_starts_with_one_wide_period():
    points = deskew.clock_points(VDD, 1e-9)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == VDD and before == 0.0]
    assert rises[0] == pytest.approx(deskew.SOURCE_START + deskew.EDGE)
    gaps = [later - earlier for earlier, later in zip(rises, rises[1:])]
    assert gaps[0] == pytest.approx(2 * deskew.WIDE_PULSE)
    assert all(gap == pytest.approx(deskew.PERIOD) for gap in gaps[1:])
