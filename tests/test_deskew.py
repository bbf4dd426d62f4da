"""Tests of the deskew sweep arithmetic and log reading."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import deskew  # noqa: E402

LOG = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
delay_rise          =  1.463419e-10 targ=  3.337634e-10 trig=  1.874215e-10
delay_fall          =  1.449217e-10 targ=  3.952639e-10 trig=  2.503422e-10
"""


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


def test_log_reads_rise_and_fall():
    rise, fall = deskew.read_delays(LOG)
    assert rise == pytest.approx(146.3419e-12)
    assert fall == pytest.approx(144.9217e-12)


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("delay_fall", "delay_other"),
    LOG.replace("1.449217e-10", "garbage"),
    LOG + "delay_rise = 1.5e-10\n",
    LOG.replace("1.449217e-10", "-1.449217e-10"),
    LOG + " meas tran delay_fall trig v(in) val=0.35 fall=2 targ v(out) val=0.35 fall=2 failed!\n",
    LOG + "Error: measure  delay_fall  trig(TRIG) : bad syntax\n",
    LOG + "doAnalyses: TRAN:  Timestep too small\n",
])
def test_missing_or_garbled_log_raises(text):
    with pytest.raises(ValueError):
        deskew.read_delays(text)


def test_code_bits_are_lsb_first():
    assert deskew.code_levels(1) == [1, 0, 0, 0, 0, 0, 0]
    assert deskew.code_levels(64) == [0, 0, 0, 0, 0, 0, 1]
    assert deskew.code_levels(127) == [1] * 7


def test_clock_starts_with_one_wide_period():
    points = deskew.clock_points(0.7, 1e-9)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == 0.7 and before == 0.0]
    assert rises[0] == pytest.approx(deskew.SOURCE_START + deskew.EDGE)
    gaps = [later - earlier for earlier, later in zip(rises, rises[1:])]
    assert gaps[0] == pytest.approx(2 * deskew.WIDE_PULSE)
    assert all(gap == pytest.approx(deskew.PERIOD) for gap in gaps[1:])
