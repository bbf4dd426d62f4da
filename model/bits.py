# Word sampling and bit comparison

import numpy as np


def _check_wave(wave, common_time, label):
    # Accept a (time, volts) pair or bare volts on the common time
    if isinstance(wave, (tuple, list)) and len(wave) == 2 or np.ndim(wave) == 2:
        time, volts = wave
    else:
        time, volts = common_time, wave
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise ValueError(f"{label} needs equal time and volts arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError(f"{label} holds a non-finite value")
    if not np.all(np.diff(time) > 0):
        raise ValueError(f"{label} time does not increase")
    return time, volts


def clock_edges(time, volts, threshold, edge="rise"):
    """Return the times at which the clock crosses the threshold in one direction."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    above = volts > threshold
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate linearly between the samples either side
    fraction = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_words(time, bit_waves, clock, threshold, delay, edge="rise"):
    """Sample the bit waves `delay` after each clock edge and pack them into ints.

    Bit i of each int comes from bit_waves[i]. Each wave and the clock are
    (time, volts) pairs, or bare volts on `time`. Only edges from time[0] on
    whose sample falls by time[-1] and inside every wave are sampled.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise ValueError("time must be a finite array of two points or more")
    bit_waves = list(bit_waves)
    if not bit_waves:
        raise ValueError("no bit waves given")
    waves = [_check_wave(wave, time, f"bit wave {i}") for i, wave in enumerate(bit_waves)]
    clock_time, clock_volts = _check_wave(clock, time, "clock")

    # Keep edges whose sample lands inside every wave
    edges = clock_edges(clock_time, clock_volts, threshold, edge)
    samples = edges + delay
    start = max([time[0]] + [wave_time[0] for wave_time, _ in waves])
    stop = min([time[-1]] + [wave_time[-1] for wave_time, _ in waves])
    samples = samples[(edges >= time[0]) & (samples >= start) & (samples <= stop)]
    if samples.size == 0:
        raise ValueError(f"no {edge} clock edge gives a sample inside the waveforms")

    # Slice each wave and pack
    words = np.zeros(samples.size, dtype=np.int64)
    for i, (wave_time, wave_volts) in enumerate(waves):
        bit = np.interp(samples, wave_time, wave_volts) > threshold
        words |= bit.astype(np.int64) << i
    return words


def align_and_count(received_bits, sent_bits, max_shift, first_sent=0):
    """Find the slip of the received bits against the sent ones and count errors.

    received_bits[k] is compared with sent_bits[k + shift] for shifts 0 to
    max_shift, and errors are counted on sent bits from first_sent on.
    Returns (errors, compared, shift).
    """
    received = np.asarray(received_bits)
    sent = np.asarray(sent_bits)
    for name, bits in (("received", received), ("sent", sent)):
        if bits.ndim != 1 or (bits.size and not np.isin(bits, (0, 1)).all()):
            raise ValueError(f"{name} bits must be a one-dimensional sequence of 0 and 1")
    if int(max_shift) != max_shift or max_shift < 0:
        raise ValueError(f"max_shift must be a non-negative integer, got {max_shift!r}")
    if int(first_sent) != first_sent or first_sent < 0:
        raise ValueError(f"first_sent must be a non-negative integer, got {first_sent!r}")
    max_shift, first_sent = int(max_shift), int(first_sent)

    # Choose the shift on a window that every shift can compare
    window = min(received.size, sent.size - max_shift)
    if window < 1:
        raise ValueError(
            f"{received.size} received and {sent.size} sent bits leave nothing to compare "
            f"at a shift of {max_shift}")
    mismatches = [np.count_nonzero(received[:window] != sent[shift:shift + window])
                  for shift in range(max_shift + 1)]
    shift = int(np.argmin(mismatches))

    # Count over the overlap at that shift, from first_sent on
    end = min(received.size, sent.size - shift)
    begin = max(first_sent - shift, 0)
    if begin >= end:
        raise ValueError(f"no received bit lines up with sent bit {first_sent} or later at a shift of {shift}")
    errors = int(np.count_nonzero(received[begin:end] != sent[shift + begin:shift + end]))
    return errors, end - begin, shift
