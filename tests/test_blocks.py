# Measurements on the block simulations

import numpy as np
import pytest

from model import blocks
from model.blocks import PERIOD, UI

STEP = 0.5e-12


def square(time, delay, marker=None, invert=False, start=0.1e-9):
    """An 8 GHz clock delayed by delay, one high phase doubled at the marker, 0 to 0.7 V."""
    levels, times = blocks.clock_levels(0.7, time[-1] + 1e-9, marker)
    changes = np.array(times[1:]) + delay
    state = np.array(levels[1:])
    index = np.searchsorted(changes, time, side="right") - 1
    volts = np.where(index >= 0, state[np.maximum(index, 0)], 0.0)
    return 0.7 - volts if invert else volts


# Clock source

def test_clock_levels_double_one_high_phase():
    levels, times = blocks.clock_levels(0.7, 3e-9, marker=2.2e-9)
    gaps = np.diff(times[1:])
    long = np.isclose(gaps, PERIOD, rtol=1e-6, atol=0)
    assert long.sum() == 1
    assert np.allclose(gaps[~long], UI, rtol=1e-6, atol=0)
    assert blocks.marker_end(levels, times) == pytest.approx(times[1:][int(np.argmax(gaps)) + 1])


def test_source_without_marker_raises():
    levels, times = blocks.clock_levels(0.7, 3e-9)
    with pytest.raises(ValueError):
        blocks.marker_end(levels, times)


# Marker delay, longer than a clock period

@pytest.mark.parametrize("delay", [37e-12, 329e-12, 480e-12])
def test_marker_delay_finds_delays_past_a_period(delay):
    time = np.arange(0.0, 3.5e-9, STEP)
    source = square(time, 0.0, blocks.MARKER)
    clock = square(time, delay, blocks.MARKER)
    found, source_rising, clock_rising = blocks.marker_delay(time, source, time, clock, 0.35,
                                                             blocks.MARKER - 4 * UI, blocks.MARKER + 8 * UI)
    assert found == pytest.approx(delay, abs=1e-12)
    assert source_rising is False and clock_rising is False


def test_marker_delay_reports_an_inverted_path():
    time = np.arange(0.0, 3.5e-9, STEP)
    source = square(time, 0.0, blocks.MARKER)
    clock = square(time, 200e-12, blocks.MARKER, invert=True)
    found, source_rising, clock_rising = blocks.marker_delay(time, source, time, clock, 0.35,
                                                             blocks.MARKER - 4 * UI, blocks.MARKER + 8 * UI)
    assert found == pytest.approx(200e-12, abs=1e-12)
    assert source_rising is False and clock_rising is True


def test_missing_marker_raises():
    time = np.arange(0.0, 3.5e-9, STEP)
    plain = square(time, 0.0)
    with pytest.raises(ValueError):
        blocks.marker_delay(time, plain, time, plain, 0.35, blocks.MARKER - 4 * UI, blocks.MARKER + 8 * UI)


# Edge delays and duty

def test_following_delay_and_its_limit():
    inputs = np.arange(10) * PERIOD
    assert blocks.following_delay(inputs, inputs + 20e-12) == pytest.approx(20e-12)
    with pytest.raises(ValueError):
        blocks.following_delay(inputs, inputs + 20e-12, limit=10e-12)


@pytest.mark.parametrize("high, sign", [(70e-12, 1), (55e-12, -1)])
def test_high_time_error_sign_follows_the_longer_phase(high, sign):
    time = np.arange(0.0, 3e-9, STEP)
    volts = np.where(np.mod(time, PERIOD) < high, 0.7, 0.0)
    error = blocks.high_time_error(time, volts, 0.35, 1e-9, 2.5e-9)
    assert error == pytest.approx(sign * 7.5e-12, abs=0.6e-12)


def test_wrapped_delay_unwraps_to_the_reference():
    pads = np.arange(40) * PERIOD
    clocks = pads + 329e-12 - 2 * PERIOD
    found = blocks.wrapped_delay(pads, clocks, 2e-9, 3e-9, 320e-12)
    assert found == pytest.approx(329e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        blocks.wrapped_delay(pads, clocks, 6e-9, 7e-9, 320e-12)


# Pulse responses

def test_extract_pulse_removes_the_baseline():
    time = np.arange(0.0, 3e-9, STEP)
    volts = 0.02 + np.where((time >= 1.1e-9) & (time < 1.1e-9 + UI), 0.5, 0.0)
    pulse = blocks.extract_pulse(time, volts)
    assert pulse.baseline == pytest.approx(0.02)
    assert pulse(0.1e-9 + UI / 2) == pytest.approx(0.5)
    assert pulse(0.05e-9) == pytest.approx(0.0)


@pytest.mark.parametrize("time_stop, flat", [(1.0e-9, False), (3e-9, True)])
def test_short_or_flat_wave_raises(time_stop, flat):
    time = np.arange(0.0, time_stop, STEP)
    volts = np.zeros_like(time) if flat else np.ones_like(time)
    with pytest.raises(ValueError):
        blocks.extract_pulse(time, volts)


# Deskew table

def test_join_table_stops_at_the_first_lost_code(capsys):
    codes, delays = blocks.join_table([[10e-12, 30e-12, 50e-12], [60e-12]])
    assert codes == [0, 32, 64, 96]
    codes, delays = blocks.join_table([[10e-12, 30e-12], [70e-12, 80e-12]])
    assert codes == [0, 32]
    with pytest.raises(blocks.BlockError):
        blocks.join_table([[10e-12], []])


# Profile lines in the decks

def test_every_block_deck_prints_its_profile_after_the_run():
    print("checking that the block decks end their transient with rusage")
    lines = blocks.tail(2e-9, ["v(ck)"], "marker")
    assert lines.index("rusage everything") == lines.index("run") + 1
    assert lines.index("rusage everything") < next(index for index, line in enumerate(lines)
                                                    if line.startswith("wrdata"))
