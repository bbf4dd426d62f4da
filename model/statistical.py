# Pulse-response eye, statistical eye and bathtub

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

UI = 62.5e-12
TARGET_BER = 1e-12
PHASE_STEP = 0.5e-12
VOLT_STEP = 0.5e-3
SMALLEST_CURSOR = 20e-6
FLOOR = 1e-300


@dataclass
class Aggressor:
    """A pulse response that adds to the victim with random data, its bits starting at offset."""
    pulse: object
    offset: float = 0.0


@dataclass
class StatEye:
    phases: np.ndarray
    volts: np.ndarray
    ber: np.ndarray
    threshold: float
    bathtub: np.ndarray
    height: float
    width: float
    centre: float
    best_phase: float


# Pattern eye

def superpose(pulse, bits, start, time, ui=UI):
    """Sum over k of bits[k] times pulse(time - start - k ui)."""
    bits = np.asarray(bits, float)
    time = np.asarray(time, float)
    wave = np.zeros_like(time)
    for index in np.flatnonzero(bits):
        wave += bits[index] * pulse(time - start - index * ui)
    return wave


def pattern_wave(time, victim, bits, start, aggressors=(), baseline=0.0, ui=UI):
    """y(t) = sum b_k p(t - kT) + sum over aggressors of sum a_k x(t - kT - phi).

    aggressors holds (pulse, bits, start) for each neighbour and the own transmitter.
    """
    wave = baseline + superpose(victim, bits, start, time, ui)
    for pulse, their_bits, their_start in aggressors:
        wave += superpose(pulse, their_bits, their_start, time, ui)
    return wave


def cursors(pulse, phase, offset=0.0, ui=UI, skip_main=False, smallest=SMALLEST_CURSOR):
    """Samples pulse(phase - offset - k ui) over every k where the pulse has support."""
    span = pulse.time[-1]
    first = int(np.floor((phase - offset - span) / ui))
    last = int(np.ceil((phase - offset) / ui))
    ks = np.arange(first, last + 1)
    if skip_main:
        ks = ks[ks != 0]
    values = pulse(phase - offset - ks * ui)
    return values[np.abs(values) > smallest]


def peak_distortion(victim, phase, aggressors=(), ui=UI):
    """Worst-case vertical opening at one phase: the main cursor less every other cursor's magnitude."""
    main = float(victim(phase))
    others = np.abs(cursors(victim, phase, 0.0, ui, skip_main=True, smallest=0.0)).sum()
    for aggressor in aggressors:
        others += np.abs(cursors(aggressor.pulse, phase, aggressor.offset, ui, smallest=0.0)).sum()
    return main - others


# Statistical eye

def shifted(pdf, value, step):
    """The distribution moved up by value, split between the two nearest grid points."""
    shift = value / step
    whole = int(np.floor(shift))
    fraction = shift - whole
    moved = np.zeros_like(pdf)
    for part, weight in ((whole, 1 - fraction), (whole + 1, fraction)):
        if weight == 0 or abs(part) >= pdf.size:
            continue
        if part >= 0:
            moved[part:] += weight * pdf[:pdf.size - part]
        else:
            moved[:part] += weight * pdf[-part:]
    return moved


def add_cursor(pdf, value, step):
    """Distribution of x + b value, b equally likely 0 or 1."""
    return 0.5 * (pdf + shifted(pdf, value, step))


def gaussian_kernel(sigma, step, reach=16):
    if sigma <= 0:
        return np.array([1.0])
    half = int(np.ceil(reach * sigma / step))

    # Take the lower tail and mirror it, since ndtr near 1 leaves no digits for the upper one
    edges = (np.arange(-half, 1) - 0.5) * step
    lower = np.diff(np.append(ndtr(edges / sigma), 0.5))
    lower[-1] *= 2
    weights = np.concatenate((lower[:-1], lower[-1:], lower[-2::-1]))
    return weights / weights.sum()


def voltage_grid(low, high, step=VOLT_STEP):
    return np.arange(low, high + step, step)


def level_distributions(victim, phase, aggressors, volts, baseline=0.0, ui=UI):
    """Distributions of the received level at one phase for a sent 0 and a sent 1."""
    step = volts[1] - volts[0]
    pdf = np.zeros_like(volts)
    start = (baseline - volts[0]) / step
    whole = int(np.floor(start))
    pdf[whole] = 1 - (start - whole)
    pdf[whole + 1] += start - whole
    values = list(cursors(victim, phase, 0.0, ui, skip_main=True))
    for aggressor in aggressors:
        values += list(cursors(aggressor.pulse, phase, aggressor.offset, ui))
    for value in values:
        pdf = add_cursor(pdf, value, step)
    return pdf, shifted(pdf, float(victim(phase)), step)


def ber_grid(victim, aggressors, phases, volts, noise=0.0, baseline=0.0, ui=UI):
    """Error probability for a slicer at each phase and threshold, equal ones and zeros."""
    kernel = gaussian_kernel(noise, volts[1] - volts[0])
    grid = np.empty((phases.size, volts.size))
    for row, phase in enumerate(phases):
        zero, one = level_distributions(victim, phase, aggressors, volts, baseline, ui)
        zero = np.convolve(zero, kernel, mode="same")
        one = np.convolve(one, kernel, mode="same")
        ones_below = np.cumsum(one) - one
        zeros_above = np.cumsum(zero[::-1])[::-1] - zero
        grid[row] = 0.5 * (ones_below + one / 2) + 0.5 * (zeros_above + zero / 2)
    return np.clip(grid, FLOOR, 0.5)


# Jitter at the sampling instant

def untracked_gain(frequency, delta_tau):
    """|1 - exp(-j 2 pi f dtau)|^2, the share of transmitter jitter the delayed clock does not follow."""
    return np.abs(1 - np.exp(-2j * np.pi * np.asarray(frequency, float) * delta_tau)) ** 2


def untracked_random(sigma, bandwidth, delta_tau, points=4001):
    """RMS of white transmitter jitter up to bandwidth after the untracked gain."""
    frequency = np.linspace(0.0, bandwidth, points)
    return float(sigma * np.sqrt(np.trapezoid(untracked_gain(frequency, delta_tau), frequency) / bandwidth))


def untracked_tone(amplitude, frequency, delta_tau):
    """Peak of a sinusoidal transmitter jitter tone left at the sampling instant."""
    return float(amplitude * np.sqrt(untracked_gain(frequency, delta_tau)))


def sinusoid_kernel(amplitude, step, samples=4096):
    if amplitude <= 0:
        return np.array([1.0])
    offsets = amplitude * np.sin(2 * np.pi * (np.arange(samples) + 0.5) / samples)
    half = int(np.ceil(amplitude / step)) + 1
    counts = np.bincount(np.round(offsets / step).astype(int) + half, minlength=2 * half + 1)
    return counts / counts.sum()


def jitter_kernel(sigma, tones, step=PHASE_STEP):
    """Distribution of the sampling-time error on the phase grid: Gaussian and sinusoidal tones."""
    kernel = gaussian_kernel(sigma, step)
    for amplitude in tones:
        kernel = np.convolve(kernel, sinusoid_kernel(amplitude, step))
    return kernel / kernel.sum()


def with_jitter(ber, kernel):
    """Circular convolution along the phase axis, which spans exactly one UI.

    A kernel wider than the UI is folded round it, since a sample that lands in the next bit sees
    that bit's eye, which has the same statistics. The sum is taken term by term, because an FFT
    leaves a floor near 1e-17 that would hide the deep error rates of the lane file.
    """
    size = ber.shape[0]
    folded = np.zeros(size)
    np.add.at(folded, (np.arange(kernel.size) - kernel.size // 2) % size, kernel)
    result = np.zeros_like(ber)
    for shift in np.flatnonzero(folded):
        result += folded[shift] * np.roll(ber, shift, axis=0)
    return np.clip(result, FLOOR, 0.5)


# Eye figures

def open_run(passing, around):
    """Start and length of the circular run of True around index `around`, or (around, 0)."""
    passing = np.asarray(passing, bool)
    size = passing.size
    if not passing[around]:
        return around, 0
    if passing.all():
        return 0, size
    left = around
    while passing[(left - 1) % size]:
        left -= 1
    right = around
    while passing[(right + 1) % size]:
        right += 1
    return left, right - left + 1


def widest_run(passing):
    best = (0, 0)
    for index in np.flatnonzero(passing):
        run = open_run(passing, index)
        if run[1] > best[1]:
            best = run
    return best


def stat_eye(victim, aggressors, window_start, threshold, noise=0.0, sigma=0.0, tones=(), baseline=0.0,
             volts=None, ui=UI, target=TARGET_BER):
    """Statistical eye over one UI from window_start, with noise and sampling jitter, at the target rate."""
    phases = window_start + np.arange(int(round(ui / PHASE_STEP))) * PHASE_STEP
    if volts is None:
        peak = float(np.max(victim.volts))
        volts = voltage_grid(baseline - 0.5 * peak, baseline + 1.5 * peak)
    ber = with_jitter(ber_grid(victim, aggressors, phases, volts, noise, baseline, ui),
                      jitter_kernel(sigma, tones))
    column = int(np.clip(np.searchsorted(volts, threshold), 1, volts.size - 1))
    weight = (threshold - volts[column - 1]) / (volts[column] - volts[column - 1])
    bathtub = np.exp((1 - weight) * np.log(ber[:, column - 1]) + weight * np.log(ber[:, column]))

    # Width at the threshold and height at the centre of that run
    start, length = widest_run(bathtub <= target)
    centre = phases[0] + ((start + (length - 1) / 2) % phases.size) * PHASE_STEP
    heights = [open_run(ber[row] <= target, column)[1] * (volts[1] - volts[0]) if ber[row, column] <= target else 0.0
               for row in range(phases.size)]
    best = int(np.argmax(heights))
    return StatEye(phases, volts, ber, threshold, bathtub, float(heights[best]), length * PHASE_STEP,
                   float(centre), float(phases[best]))


def bathtub_at(eye, phase, ui=UI):
    """Error probability at any sampling phase, folding it into the eye's UI."""
    folded = eye.phases[0] + np.mod(np.asarray(phase, float) - eye.phases[0], ui)
    return np.exp(np.interp(folded, eye.phases, np.log(eye.bathtub), period=ui))
