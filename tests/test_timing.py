"""Edge timing tests"""

import numpy as np
import pytest

from model import timing

PERIOD = 62.5e-12


def test_crossings_of_a_sine_known_times():
    print("crossings of a 8 GHz sine")
    time = np.linspace(1e-12, 500e-12, 20001)
    volts = 0.35 + 0.3 * np.sin(2 * np.pi * 8e9 * time)
    rising = timing.crossings(time, volts, 0.35, rising=True)
    falling = timing.crossings(time, volts, 0.35, rising=False)
    assert np.allclose(rising[:3], [125e-12, 250e-12, 375e-12], atol=0.05e-12)
    assert np.allclose(falling[:3], [62.5e-12, 187.5e-12, 312.5e-12], atol=0.05e-12)


def test_crossings_level_moves_the_edge():
    time = np.linspace(0, 100e-12, 1001)
    volts = np.clip((time - 20e-12) / 20e-12, 0, 1)
    assert timing.crossings(time, volts, 0.5)[0] == pytest.approx(30e-12, abs=1e-15)
    assert timing.crossings(time, volts, 0.25)[0] == pytest.approx(25e-12, abs=1e-15)


@pytest.mark.parametrize("time, volts", [([0.0], [1.0]), ([0, 1, 1], [0, 1, 0]), ([0, 1, 2], [0, np.nan, 1]), ([0, 1], [0, 1, 2])])
def test_crossings_refuse_garbled_waves(time, volts):
    with pytest.raises(ValueError):
        timing.crossings(time, volts, 0.5)


def test_sampling_phase_known_offset_and_order():
    data = np.arange(0, 40) * PERIOD
    clock = data[1::2] + 20e-12
    assert timing.sampling_phase(clock, data, PERIOD) == pytest.approx(20e-12, abs=1e-15)
    late = data[1::2] + 40e-12
    assert timing.sampling_phase(late, data, PERIOD) == pytest.approx(40e-12, abs=1e-15)


def test_sampling_phase_near_the_wrap():
    data = np.arange(0, 40) * PERIOD
    clock = data[2::2] + np.where(np.arange(19) % 2, 1e-12, PERIOD - 1e-12)
    phase = timing.sampling_phase(clock, data, PERIOD)
    assert min(phase, PERIOD - phase) < 0.2e-12


def test_sampling_phase_without_data_fails():
    with pytest.raises(ValueError):
        timing.sampling_phase([1e-12], [5e-12], PERIOD)


def test_choose_code_lands_on_target_across_the_wrap():
    codes = [0, 16, 32, 48, 64, 80, 96, 112, 127]
    delays = np.array(codes) * 1.0e-12 + 10e-12
    phases = np.mod(delays, PERIOD)
    for target in (PERIOD / 2, 5e-12, 40e-12):
        chosen = timing.choose_code(codes, phases, target, PERIOD)
        error = np.mod(chosen * 1.0e-12 + 10e-12 - target + PERIOD / 2, PERIOD) - PERIOD / 2
        print(f"target {target * 1e12:.2f} ps: code {chosen}, error {error * 1e12:.2f} ps")
        assert abs(error) <= 0.5e-12


def test_choose_code_with_falling_phase_is_not_the_rising_one():
    codes = [0, 16, 32, 48, 64, 80, 96, 112, 127]
    rising = np.mod(np.array(codes) * 0.5e-12, PERIOD)
    falling = np.mod(-np.array(codes) * 0.5e-12, PERIOD)
    assert timing.choose_code(codes, rising, 20e-12, PERIOD) == 40
    assert timing.choose_code(codes, falling, PERIOD - 20e-12, PERIOD) == 40
    assert timing.choose_code(codes, falling, 20e-12, PERIOD) != 40


def test_choose_code_from_absolute_delays_with_wide_spacing():
    codes = [0, 16, 32, 48, 64, 80, 96, 112, 127]
    delays = np.array(codes) * 3.0e-12 + 7e-12
    chosen = timing.choose_code(codes, delays, PERIOD / 2, PERIOD, wrapped=False)
    assert chosen == 8
    wrongly_wrapped = timing.choose_code(codes, np.mod(delays, PERIOD), PERIOD / 2, PERIOD)
    print(f"absolute delays give code {chosen}, wrapping them gives {wrongly_wrapped}")
    error = np.mod(chosen * 3.0e-12 + 7e-12 - PERIOD / 2 + PERIOD / 2, PERIOD) - PERIOD / 2
    assert abs(error) <= 1.5e-12


def test_choose_code_refuses_bad_tables():
    with pytest.raises(ValueError):
        timing.choose_code([0], [1e-12], PERIOD / 2, PERIOD)
    with pytest.raises(ValueError):
        timing.choose_code([32, 0], [1e-12, 2e-12], PERIOD / 2, PERIOD)


def burst(start, count=4, period=125e-12):
    return [start + k * period for k in range(count)]


def test_burst_delays_known_delays_and_a_swallowed_pulse():
    windows = [(0.0, 1.5e-9), (1.5e-9, 3.0e-9)]
    inputs = burst(0.2e-9) + burst(1.7e-9)
    outputs = burst(0.5e-9) + burst(2.1e-9)[1:]
    delays = timing.burst_delays(inputs, outputs, windows, 4)
    print(f"burst delays {delays * 1e12} ps")
    assert np.allclose(delays, [300e-12, 400e-12], atol=1e-15)


def test_burst_delays_stop_at_a_lost_burst():
    windows = [(0.0, 1.5e-9), (1.5e-9, 3.0e-9), (3.0e-9, 4.5e-9)]
    inputs = burst(0.2e-9) + burst(1.7e-9) + burst(3.2e-9)
    outputs = burst(0.5e-9) + burst(3.5e-9)
    assert np.allclose(timing.burst_delays(inputs, outputs, windows, 4), [300e-12])


def test_burst_delays_refuse_output_before_input_or_wrong_counts():
    windows = [(0.0, 1.5e-9)]
    with pytest.raises(ValueError):
        timing.burst_delays(burst(0.5e-9), burst(0.2e-9), windows, 4)
    with pytest.raises(ValueError):
        timing.burst_delays(burst(0.2e-9, 3), burst(0.5e-9, 3), windows, 4)
    with pytest.raises(ValueError):
        timing.burst_delays(burst(0.2e-9), burst(0.3e-9, 5, 100e-12), windows, 4)


def test_mean_high_time_known_answer():
    print("high time of a clock with a 40 % duty cycle")
    rises = np.arange(10) * 125e-12
    falls = rises + 50e-12
    assert timing.mean_high_time(rises, falls) == pytest.approx(50e-12, abs=1e-16)
    assert timing.mean_high_time(rises, falls + 25e-12) == pytest.approx(75e-12, abs=1e-16)


@pytest.mark.parametrize("rises, falls", [([], [1e-12]), ([5e-12], [1e-12]), ([0.0, np.nan], [1e-12, 2e-12])])
def test_mean_high_time_refuses_missing_or_garbled_edges(rises, falls):
    with pytest.raises(ValueError):
        timing.mean_high_time(rises, falls)


def test_duty_change_sign_follows_the_clock_pins():
    print("duty change from the pad to the slicer clock pins")
    pad_rises = np.arange(10) * 125e-12
    pad_falls = pad_rises + 62.5e-12
    ck = pad_rises + 200e-12
    assert timing.duty_change(pad_rises, pad_falls, ck, ck + 60e-12) == pytest.approx(-2.5e-12, abs=1e-16)
    assert timing.duty_change(pad_rises, pad_falls, ck, ck + 64e-12) == pytest.approx(1.5e-12, abs=1e-16)
    assert timing.duty_change(pad_rises, pad_falls + 4e-12, ck, ck + 62.5e-12) == pytest.approx(-4e-12, abs=1e-16)


def test_sample_offset_known_answer_and_sign():
    print("sampling edges against an eye centred at 0.5 UI")
    start = 3.1e-9
    late = start + (np.arange(5, 40, 2) + 0.5) * PERIOD + 4e-12
    early = start + (np.arange(6, 40, 2) + 0.5) * PERIOD - 7e-12
    assert timing.sample_offset(late, start, PERIOD, 0.5) == pytest.approx(4e-12, abs=1e-15)
    assert timing.sample_offset(early, start, PERIOD, 0.5) == pytest.approx(-7e-12, abs=1e-15)
    assert timing.sample_offset(late, start, PERIOD, 0.45) == pytest.approx(4e-12 + 0.05 * PERIOD, abs=1e-15)


def test_sample_offset_wraps_at_half_a_ui():
    start = 0.0
    edges = (np.arange(4) + 0.5) * PERIOD + 0.5 * PERIOD + 2e-12
    assert timing.sample_offset(edges, start, PERIOD, 0.5) == pytest.approx(-0.5 * PERIOD + 2e-12, abs=1e-15)


@pytest.mark.parametrize("edges, start, ui", [([], 0.0, PERIOD), ([1e-12, np.nan], 0.0, PERIOD), ([1e-12], np.nan, PERIOD),
                                              ([1e-12], 0.0, 0.0)])
def test_sample_offset_refuses_missing_or_garbled_input(edges, start, ui):
    with pytest.raises(ValueError):
        timing.sample_offset(edges, start, ui, 0.5)


def test_worst_offset_in_both_orders():
    assert timing.worst_offset([1.5e-12, -3e-12]) == -3e-12
    assert timing.worst_offset([-3e-12, 1.5e-12]) == -3e-12
    assert timing.worst_offset([4e-12, -2e-12]) == 4e-12
    assert timing.worst_offset([-2e-12, 4e-12]) == 4e-12


@pytest.mark.parametrize("offsets", [[], [np.nan, 1e-12]])
def test_worst_offset_refuses_missing_or_garbled_input(offsets):
    with pytest.raises(ValueError):
        timing.worst_offset(offsets)
