# PRBS7 and word packing tests

import numpy as np
import pytest

from model.prbs import bits_from_words, prbs7, words_from_bits


def longest_run(bits, value):
    best = run = 0
    for bit in bits:
        run = run + 1 if bit == value else 0
        best = max(best, run)
    return best


def test_prbs7_recurrence_and_period():
    bits = prbs7(400)
    print(f"first bits {''.join(map(str, bits[:16]))}")

    # Check x^7 + x^6 + 1 on the output
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])

    # Check period and balance
    assert np.array_equal(bits[127:254], bits[:127])
    assert bits[:127].sum() == 64
    assert longest_run(bits[:254], 1) == 7
    assert longest_run(bits[:254], 0) == 6


def test_prbs7_seed():
    # Check the all-ones seed
    assert prbs7(8).tolist() == [0, 0, 0, 0, 0, 0, 1, 0]

    # Check a seed only moves the phase
    other = prbs7(127, seed=0x01)
    assert not np.array_equal(other, prbs7(127))
    doubled = np.concatenate((prbs7(127), prbs7(127)))
    assert any(np.array_equal(doubled[k:k + 127], other) for k in range(127))


def test_prbs7_bad_input():
    for seed in (0, 0x80, -1):
        with pytest.raises(ValueError):
            prbs7(10, seed=seed)
    with pytest.raises(ValueError):
        prbs7(-1)
    with pytest.raises(ValueError):
        prbs7(2.5)


def test_word_bit_order():
    # Check bit 0 is the first bit sent
    assert words_from_bits([1, 0, 0, 0, 0, 0, 0, 0]).tolist() == [1]
    assert words_from_bits([0, 0, 0, 0, 0, 0, 0, 1]).tolist() == [128]
    assert words_from_bits([1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 1]).tolist() == [3, 160]
    assert bits_from_words([1, 128]).tolist() == [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    assert words_from_bits([0, 1, 1], width=3).tolist() == [6]


def test_word_round_trip():
    bits = prbs7(8 * 127)
    words = words_from_bits(bits)
    print(f"first words {words[:4].tolist()}")
    assert len(words) == 127
    assert np.array_equal(bits_from_words(words), bits)

    wide = words_from_bits(bits[:32 * 31], width=32)
    assert np.array_equal(bits_from_words(wide, width=32), bits[:32 * 31])


def test_word_bad_input():
    with pytest.raises(ValueError):
        words_from_bits([1, 0, 1])
    with pytest.raises(ValueError):
        words_from_bits([0, 1, 2, 0, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        bits_from_words([256])
    with pytest.raises(ValueError):
        bits_from_words([-1])
    with pytest.raises(ValueError):
        bits_from_words([1.5])


# Lane words as the logic's package makes them, for the marker check below
def lane_seed(lane):
    low = 0x5A3C96 ^ ((lane << 19) | (lane << 14) | (lane << 9) | (lane << 4))
    return (1 << 29) | (((lane + 1) & 31) << 24) | (low & 0xFFFFFF)


def prbs_words(history, count, prbs31):
    bits = [(history >> i) & 1 for i in range(31)]
    words = []
    for _ in range(count):
        for i in range(len(bits), len(bits) + 32):
            bits.append(bits[i - 31] ^ bits[i - 28] if prbs31 else bits[i - 7] ^ bits[i - 6])
        word = sum(bit << k for k, bit in enumerate(bits[-32:]))
        words.append(word)
        bits = bits[-31:]
    return words


def holds_sync(word):
    return word & 0xFFFFF == 0x0FFFF


def test_lane_words_never_hold_the_marker_sync():
    # A checker takes the marker instant from its own words, so no data word between two markers
    # may carry the sync field
    print("checking 15 words after the marker of 17 lanes, PRBS7 and PRBS31")
    for prbs31 in (False, True):
        for lane in range(17):
            words = prbs_words(lane_seed(lane), 15, prbs31)
            assert not any(holds_sync(word) for word in words), (lane, prbs31)


def test_marker_sync_check_finds_a_planted_field():
    assert holds_sync(0x1230FFFF)
    assert not holds_sync(0x1231FFFF)
    assert not holds_sync(0x0FFFE)

    # Check both recurrences from a history whose latest bit alone is set, worked by hand
    assert prbs_words(1 << 30, 1, False)[0] & 0x3FFF == (1 << 5) | (1 << 6) | (1 << 11) | (1 << 13)
    assert prbs_words(1 << 30, 1, True)[0] == (1 << 27) | (1 << 30)
