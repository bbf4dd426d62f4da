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
