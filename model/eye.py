# Pattern eye from known bits

from dataclasses import dataclass

import numpy as np

# Weakest normalized correlation accepted as a match to the sent bits
MIN_CORRELATION = 0.25


@dataclass
class PatternEye:
    height: float
    width_ui: float
    best_phase_ui: float
    left_ui: float
    right_ui: float
    phases_ui: np.ndarray
    opening: np.ndarray
    lowest_one: np.ndarray
    highest_zero: np.ndarray
    traces: np.ndarray
    bit_values: np.ndarray


def _check_wave(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape:
        raise ValueError("time and volts must be one-dimensional arrays of equal length")
    if time.size < 2:
        raise ValueError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("waveform holds a non-finite value")
    if not np.all(np.diff(time) > 0):
        raise ValueError("waveform time does not increase")
    return time, volts


def _check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty one-dimensional sequence")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.uint8)


def _check_ui(ui):
    if not np.isfinite(ui) or ui <= 0:
        raise ValueError(f"unit interval must be positive, got {ui!r}")


def _running_integral(time, values):
    steps = 0.5 * (values[1:] + values[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(steps)))


def _plateau_centre(values):
    # Take the middle of a flat top, where argmax would give its left end
    best = int(np.argmax(values))
    tolerance = 1e-9 * max(abs(values[best]), np.finfo(float).tiny)
    below = np.flatnonzero(values[best:] < values[best] - tolerance)
    end = best + below[0] if below.size else values.size
    return (best + end - 1) // 2


def find_data_delay(time, volts, bits, ui, threshold, earliest, latest, resolution=0.25e-12):
    """Return the time at which bit 0 of `bits` begins at this node.

    The ideal NRZ of `bits` (+1 for a one, -1 for a zero) is correlated with
    volts - threshold for every delay from `earliest` to `latest` in steps of
    `resolution`. The waveform must cover every candidate pattern.
    """
    time, volts = _check_wave(time, volts)
    bits = _check_bits(bits)
    _check_ui(ui)
    if bits.min() == bits.max():
        raise ValueError("bits to find hold no transition")
    if not 0 < resolution <= 0.5e-12:
        raise ValueError(f"delay resolution must be 0.5 ps or finer, got {resolution!r}")
    if not earliest <= latest:
        raise ValueError("earliest delay is after the latest")
    if earliest < time[0] or latest + bits.size * ui > time[-1]:
        raise ValueError(
            f"waveform {time[0]:.4g} to {time[-1]:.4g} s does not cover {bits.size} bits "
            f"for delays {earliest:.4g} to {latest:.4g} s")

    # Integrate the waveform about the threshold
    signal = volts - threshold
    integral = _running_integral(time, signal)
    magnitude = _running_integral(time, np.abs(signal))

    # Correlate at every candidate delay
    delays = earliest + resolution * np.arange(int(np.floor((latest - earliest) / resolution)) + 1)
    edges = delays[:, None] + ui * np.arange(bits.size + 1)[None, :]

    # Cut the end bits to their inner halves. The window ends then sit at
    # mid-bit, where their pulls on the peak cancel instead of biasing it.
    edges[:, 0] += 0.5 * ui
    edges[:, -1] -= 0.5 * ui
    per_bit = np.diff(np.interp(edges, time, integral), axis=1)
    levels = 2.0 * bits.astype(float) - 1.0
    correlation = per_bit @ levels

    # Check the match, normalized so that a clean one is close to 1
    best = _plateau_centre(correlation)
    span = np.interp(edges[best, -1], time, magnitude) - np.interp(edges[best, 0], time, magnitude)
    score = correlation[best] / max(span, np.finfo(float).tiny)
    if score < MIN_CORRELATION:
        raise ValueError(f"bits not found in the waveform (best correlation {score:.2f})")
    return float(delays[best])


def _crossing(phases, opening, inside, outside):
    # Interpolate the phase at which the opening falls through zero
    a, b = opening[inside], opening[outside]
    return phases[inside] + (phases[outside] - phases[inside]) * a / (a - b)


def pattern_eye(time, volts, bits, ui, t0, first, last, step=0.25e-12):
    """Fold the waveform at the UI using the known bits `first` to `last`.

    Bit k occupies t0 + k*ui to t0 + (k+1)*ui and is sampled at phases from
    -0.5 to 1.5 UI of its own start, classified by its own value.
    """
    time, volts = _check_wave(time, volts)
    bits = _check_bits(bits)
    _check_ui(ui)
    if not 0 < step <= 0.05 * ui:
        raise ValueError(f"phase step must be positive and at most 0.05 UI, got {step!r}")
    if not 0 <= first <= last < bits.size:
        raise ValueError(f"bit range {first} to {last} is outside the {bits.size} bits given")
    if t0 + (first - 0.5) * ui < time[0] or t0 + (last + 1.5) * ui > time[-1]:
        raise ValueError(f"waveform does not cover bits {first} to {last} with half a UI either side")
    values = bits[first:last + 1]
    if values.min() == values.max():
        raise ValueError(f"bits {first} to {last} hold no {'one' if values.min() == 0 else 'zero'}")

    # Sample every bit at every phase
    count = int(round(2.0 * ui / step))
    phases = -0.5 + 2.0 * np.arange(count + 1) / count
    starts = t0 + ui * np.arange(first, last + 1)
    traces = np.interp(starts[:, None] + ui * phases[None, :], time, volts)

    # Take the worst one and zero at each phase
    ones = values == 1
    lowest_one = traces[ones].min(axis=0)
    highest_zero = traces[~ones].max(axis=0)
    opening = lowest_one - highest_zero
    best = _plateau_centre(opening)
    height = float(opening[best])

    # Measure the open run around the best phase
    if height <= 0:
        left = right = float(phases[best])
    else:
        closed = np.flatnonzero(opening <= 0)
        before = closed[closed < best]
        after = closed[closed > best]
        left = _crossing(phases, opening, before[-1] + 1, before[-1]) if before.size else phases[0]
        right = _crossing(phases, opening, after[0] - 1, after[0]) if after.size else phases[-1]

    return PatternEye(
        height=height,
        width_ui=float(right - left),
        best_phase_ui=float(phases[best]),
        left_ui=float(left),
        right_ui=float(right),
        phases_ui=phases,
        opening=opening,
        lowest_one=lowest_one,
        highest_zero=highest_zero,
        traces=traces,
        bit_values=values.copy(),
    )
