# PRBS7 and word packing

import numpy as np

PRBS7_PERIOD = 127


def prbs7(count, seed=0x7F):
    """Return `count` bits of PRBS7 (x^7 + x^6 + 1) as a uint8 array."""
    if int(count) != count or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {count!r}")
    if int(seed) != seed or not 1 <= seed <= 0x7F:
        raise ValueError(f"PRBS7 seed must be 1 to 0x7F, got {seed!r}")

    # Each bit is state bit 6 xor bit 5, sent and shifted into bit 0
    state = int(seed)
    period = np.empty(PRBS7_PERIOD, dtype=np.uint8)
    for k in range(PRBS7_PERIOD):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        period[k] = bit

    return np.resize(period, int(count))


def _check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError("bits must be a one-dimensional sequence")
    if bits.size and not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.uint8)


def words_from_bits(bits, width=8):
    """Pack bits into words, bit 0 of each word being the first bit sent."""
    bits = _check_bits(bits)
    if width < 1:
        raise ValueError(f"word width must be positive, got {width}")
    if bits.size % width:
        raise ValueError(f"{bits.size} bits do not fill whole {width}-bit words")

    weights = 1 << np.arange(width, dtype=np.int64)
    return bits.reshape(-1, width).astype(np.int64) @ weights


def bits_from_words(words, width=8):
    """Unpack words into bits, bit 0 of each word first."""
    words = np.asarray(words)
    if width < 1:
        raise ValueError(f"word width must be positive, got {width}")
    if words.ndim != 1:
        raise ValueError("words must be a one-dimensional sequence")
    if words.size and not np.issubdtype(words.dtype, np.integer):
        raise ValueError("words must be integers")
    if words.size and (words.min() < 0 or words.max() >= 1 << width):
        raise ValueError(f"a word does not fit in {width} bits")

    shifts = np.arange(width, dtype=np.int64)
    bits = (words.astype(np.int64)[:, None] >> shifts) & 1
    return bits.reshape(-1).astype(np.uint8)
