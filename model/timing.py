"""Edge timing"""

import numpy as np


def crossings(time, volts, level, rising=None):
    """Times where the wave crosses level, linearly interpolated; rising True or False keeps one direction."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise ValueError("crossings need two equal one-dimensional arrays of two samples or more")
    if not np.all(np.isfinite(volts)) or np.any(np.diff(time) <= 0):
        raise ValueError("crossings need finite values and increasing time")
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == bool(rising)]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sampling_phase(clock_edges, data_edges, period):
    """Mean delay, modulo period, from the last data transition to each sampling edge."""
    clock_edges, data_edges = np.asarray(clock_edges, float), np.asarray(data_edges, float)
    offsets = []
    for edge in clock_edges:
        before = data_edges[data_edges < edge]
        if len(before):
            offsets.append(np.mod(edge - before[-1], period))
    if not offsets:
        raise ValueError("no sampling edge follows a data transition")

    # average on the circle, so phases either side of zero do not cancel
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.array(offsets) / period)))
    return float(np.mod(angle, 2 * np.pi) * period / (2 * np.pi))


def choose_code(codes, phases, target, period, count=128, wrapped=True):
    """The code whose sampling phase, interpolated on the unwrapped curve, lands nearest the target.

    Wrapped phases lie in one period and are unwrapped here; give wrapped=False for phases that
    already grow with the delay.
    """
    codes, phases = np.asarray(codes, float), np.asarray(phases, float)
    if len(codes) < 2 or codes.shape != phases.shape or np.any(np.diff(codes) <= 0):
        raise ValueError("choose_code needs two or more increasing codes, each with its phase")
    unwrapped = np.unwrap(phases * 2 * np.pi / period) * period / (2 * np.pi) if wrapped else phases
    every = np.arange(count)
    curve = np.interp(every, codes, unwrapped)
    distance = np.abs(np.mod(curve - target + period / 2, period) - period / 2)
    return int(every[np.argmin(distance)])


def burst_delays(inputs, outputs, windows, burst):
    """Delay of the last edge of each window's burst; the list stops at the first window whose burst is lost.

    inputs and outputs are edge times, windows a list of (start, stop). One swallowed pulse is allowed,
    because the last edge still matches. Raises on a window with the wrong input count or an output
    edge count or order that no burst could give.
    """
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if burst < 2:
        raise ValueError("a burst needs two edges or more")
    delays = []
    for start, stop in windows:
        edge_in = inputs[(inputs > start) & (inputs < stop)]
        edge_out = outputs[(outputs > start) & (outputs < stop)]
        if len(edge_in) != burst or len(edge_out) > burst or len(edge_out) and edge_out[-1] < edge_in[-1]:
            raise ValueError(f"window {start * 1e9:.3f} ns has {len(edge_in)} input and {len(edge_out)} output edges")
        if len(edge_out) < burst - 1:
            break
        delays.append(float(edge_out[-1] - edge_in[-1]))
    return np.array(delays)


def mean_high_time(rises, falls):
    """Mean time from each rising edge to the first falling edge after it."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise ValueError("edge times must be finite")
    highs = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not highs:
        raise ValueError("no falling edge follows a rising edge")
    return float(np.mean(highs))


def duty_change(pad_rises, pad_falls, ck_rises, ckb_rises):
    """Change of the high time from the clock pad to the slicer clock pins.

    The even slicer samples on ck rising and the odd one on ckb rising, so the time from a ck
    rise to the next ckb rise is the high time that the pair of slicers sees.
    """
    return mean_high_time(ck_rises, ckb_rises) - mean_high_time(pad_rises, pad_falls)


def sample_offset(clock_edges, bit_start, ui, centre_ui):
    """Offset of the sampling edges from the eye centre, late positive, within half a UI.

    bit_start is the time at which bit 0 begins at the slicer input and centre_ui the eye
    centre in UI from the start of a bit. The edges are averaged on the circle.
    """
    clock_edges = np.asarray(clock_edges, float)
    if clock_edges.ndim != 1 or clock_edges.size == 0:
        raise ValueError("no sampling edge given")
    if not (np.all(np.isfinite(clock_edges)) and np.isfinite(bit_start) and np.isfinite(centre_ui)):
        raise ValueError("sampling edges, bit start and eye centre must be finite")
    if not np.isfinite(ui) or ui <= 0:
        raise ValueError(f"unit interval must be positive, got {ui!r}")
    phases = (clock_edges - bit_start) / ui - centre_ui
    angle = np.angle(np.mean(np.exp(2j * np.pi * phases)))
    return float(angle / (2 * np.pi) * ui)


def worst_offset(offsets):
    """The offset of largest magnitude, with its sign."""
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise ValueError("worst_offset needs one or more finite offsets")
    return float(offsets[np.argmax(np.abs(offsets))])
