# Statistical eye, jitter and pattern eye

import numpy as np
import pytest

from model import statistical
from model.blocks import Pulse
from model.statistical import UI, Aggressor

STEP = 0.25e-12


def triangle(amplitude=0.4, width=2 * UI):
    """A pulse that rises linearly to its peak at one UI and falls back to zero at two."""
    time = np.arange(0.0, 4 * UI, STEP)
    volts = amplitude * np.clip(1 - np.abs(time - width / 2) / (width / 2), 0, None)
    return Pulse(time, volts)


def steps(levels):
    """A pulse that holds levels[k] over UI k."""
    time = np.arange(0.0, len(levels) * UI, STEP)
    index = np.minimum(np.floor(time / UI + 1e-6).astype(int), len(levels) - 1)
    return Pulse(time, np.asarray(levels, float)[index])


# Pattern eye

def test_superpose_places_each_bit():
    pulse = steps([0.4, 0.1])
    time = np.array([0.5, 1.5, 2.5, 3.5]) * UI
    wave = statistical.superpose(pulse, [1, 0, 1], 0.0, time)
    assert wave == pytest.approx([0.4, 0.1, 0.4, 0.1])


def test_pattern_wave_adds_aggressor_at_its_own_start():
    victim = steps([0.4])
    neighbour = steps([0.03])
    time = np.array([0.5, 1.5, 2.5]) * UI
    wave = statistical.pattern_wave(time, victim, [1, 0, 0], 0.0, [(neighbour, [1, 0], UI)], baseline=0.01)
    assert wave == pytest.approx([0.41, 0.04, 0.01])


def test_peak_distortion_counts_unequal_neighbours_in_both_orders():
    victim = steps([0.4, 0.1])
    large, small = steps([0.05]), steps([0.02])
    forward = statistical.peak_distortion(victim, 1.5 * UI, [Aggressor(large), Aggressor(small)])
    backward = statistical.peak_distortion(victim, 1.5 * UI, [Aggressor(small), Aggressor(large)])
    # main cursor 0.1 at 1.5 UI, pre-cursor 0.4, both neighbours one cursor each
    assert forward == pytest.approx(0.1 - 0.4 - 0.05 - 0.02)
    assert backward == pytest.approx(forward)


# Level distributions

def test_add_cursor_keeps_mass_and_splits_it():
    volts = statistical.voltage_grid(0.0, 0.1, 0.001)
    pdf = np.zeros_like(volts)
    pdf[0] = 1.0
    pdf = statistical.add_cursor(pdf, 0.02, 0.001)
    assert pdf.sum() == pytest.approx(1.0)
    assert pdf[0] == pytest.approx(0.5) and pdf[20] == pytest.approx(0.5)


def test_negative_cursor_moves_down():
    pdf = np.zeros(50)
    pdf[30] = 1.0
    moved = statistical.shifted(pdf, -0.0105, 0.001)
    assert moved[19] == pytest.approx(0.5) and moved[20] == pytest.approx(0.5)


# Eye figures against hand results

def test_two_level_pulse_height_is_main_less_post_cursor():
    eye = statistical.stat_eye(steps([0.4, 0.1]), [], 0.0, 0.25)
    assert eye.height == pytest.approx(0.3, abs=0.002)
    assert eye.width == pytest.approx(UI, abs=2 * statistical.PHASE_STEP)


def test_triangle_width_at_quarter_height_is_half_a_ui():
    # At x from the peak the ones fall to A(1 - |x|/T) and the zeros rise to A|x|/T, so at A/4
    # the zeros close the eye at |x| = T/4.
    eye = statistical.stat_eye(triangle(), [], UI / 2 + 0.25e-12, 0.1)
    assert eye.width == pytest.approx(UI / 2, abs=2 * statistical.PHASE_STEP)
    assert eye.height == pytest.approx(0.4, abs=0.002)
    assert eye.centre == pytest.approx(UI, abs=statistical.PHASE_STEP)


def test_gaussian_jitter_narrows_the_width_by_its_q():
    sigma = 1e-12
    eye = statistical.stat_eye(triangle(), [], UI / 2, 0.1, sigma=sigma)
    # half the symbols fail beyond the edge, so the rate is 0.25 Q(d / sigma) a side
    q = 6.84
    assert eye.width == pytest.approx(UI / 2 - 2 * q * sigma, abs=1.5e-12)


def test_neighbour_closes_the_eye_by_its_cursor():
    alone = statistical.stat_eye(steps([0.4, 0.1]), [], 0.0, 0.25)
    with_neighbour = statistical.stat_eye(steps([0.4, 0.1]), [Aggressor(steps([0.05]))], 0.0, 0.25)
    assert alone.height - with_neighbour.height == pytest.approx(0.05, abs=0.002)


def test_noise_narrows_the_height():
    quiet = statistical.stat_eye(steps([0.4]), [], 0.0, 0.2)
    noisy = statistical.stat_eye(steps([0.4]), [], 0.0, 0.2, noise=2e-3)
    assert quiet.height - noisy.height == pytest.approx(2 * 7.03 * 2e-3, abs=0.003)


def test_bathtub_folds_into_the_eye_ui():
    eye = statistical.stat_eye(triangle(), [], UI / 2, 0.1)
    assert statistical.bathtub_at(eye, UI) == pytest.approx(statistical.bathtub_at(eye, UI + 3 * UI))
    assert statistical.bathtub_at(eye, UI) < 1e-12 < statistical.bathtub_at(eye, UI / 2 + 1e-12)


# Jitter at the sampling instant

def test_untracked_gain_is_four_at_half_the_inverse_delay():
    delta_tau = 300e-12
    assert statistical.untracked_gain(1 / (2 * delta_tau), delta_tau) == pytest.approx(4.0)
    assert statistical.untracked_gain(1 / delta_tau, delta_tau) == pytest.approx(0.0, abs=1e-12)
    assert statistical.untracked_gain(1 / (6 * delta_tau), delta_tau) == pytest.approx(1.0)


def test_untracked_tone_doubles_at_half_the_inverse_delay():
    assert statistical.untracked_tone(1e-12, 2e9, 250e-12) == pytest.approx(2e-12)
    assert statistical.untracked_tone(1e-12, 4e9, 250e-12) == pytest.approx(0.0, abs=1e-18)


def test_untracked_random_is_zero_without_delay_and_root_two_when_long():
    assert statistical.untracked_random(1e-12, 8e9, 0.0) == pytest.approx(0.0)
    assert statistical.untracked_random(1e-12, 8e9, 20e-9) == pytest.approx(np.sqrt(2) * 1e-12, rel=0.02)


def test_sinusoid_kernel_reaches_its_amplitude_and_is_centred():
    kernel = statistical.sinusoid_kernel(3e-12, statistical.PHASE_STEP)
    offsets = (np.arange(kernel.size) - kernel.size // 2) * statistical.PHASE_STEP
    assert kernel.sum() == pytest.approx(1.0)
    assert np.sum(kernel * offsets) == pytest.approx(0.0, abs=1e-15)
    assert offsets[kernel > 0].max() == pytest.approx(3e-12, abs=statistical.PHASE_STEP)


def test_jitter_wider_than_a_ui_folds_round_it():
    ber = np.where(np.arange(125) < 25, 0.25, 1e-20)
    spread = statistical.with_jitter(ber, np.full(250, 1 / 250))
    assert spread == pytest.approx(np.full(125, ber.mean()))


def test_jitter_shifts_the_right_way():
    ber = np.full(125, 1e-20)
    ber[10] = 0.25
    moved = statistical.with_jitter(ber, np.array([0.0, 0.0, 1.0]))
    assert int(np.argmax(moved)) == 11


def test_open_run_wraps_round_the_ui():
    passing = np.array([1, 1, 0, 0, 0, 1, 1, 1], bool)
    assert statistical.open_run(passing, 0) == (-3, 5)
    assert statistical.widest_run(passing)[1] == 5
    assert statistical.open_run(passing, 3) == (3, 0)
