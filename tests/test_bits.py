# Word sampling and bit comparison tests

import numpy as np
import pytest

from model.bits import align_and_count, clock_edges, sample_words
from model.prbs import bits_from_words, prbs7, words_from_bits

WORD = 500e-12
EDGE = 10e-12
STEP = 1e-12
WORDS = words_from_bits(prbs7(8 * 24))


def square(time, starts, width, high=0.7):
    """Pulses of `width` from each start, crossing 0.35 V at start and start + width."""
    volts = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((time - start - width) / EDGE + 0.5, 0, 1)
        volts += high * (rise - fall)
    return volts


def word_bench():
    """Clock high for a quarter word from (j + 1)*WORD, word j held from (j + 0.5)*WORD."""
    time = np.arange(0.0, (len(WORDS) + 2) * WORD, STEP)
    clock = square(time, WORD * np.arange(1, len(WORDS) + 1), 0.25 * WORD)
    waves = []
    for i in range(8):
        bits = (WORDS >> i) & 1
        starts = WORD * (np.flatnonzero(bits) + 0.5)
        waves.append((time, square(time, starts, WORD)))
    return time, waves, (time, clock)


def test_clock_edges():
    time, _, (clock_time, clock) = word_bench()
    rises = clock_edges(clock_time, clock, 0.35, "rise")
    falls = clock_edges(clock_time, clock, 0.35, "fall")
    print(f"{rises.size} rising and {falls.size} falling edges")
    assert np.allclose(rises, WORD * np.arange(1, len(WORDS) + 1), atol=0.01e-12)
    assert np.allclose(falls, WORD * np.arange(1, len(WORDS) + 1) + 0.25 * WORD, atol=0.01e-12)


def test_sample_words_rise_and_fall():
    time, waves, clock = word_bench()
    rise = sample_words(time, waves, clock, 0.35, 0.4 * WORD, edge="rise")
    fall = sample_words(time, waves, clock, 0.35, 0.4 * WORD, edge="fall")
    print(f"rise {rise[:4].tolist()}, fall {fall[:4].tolist()}, sent {WORDS[:4].tolist()}")

    # Rising edge samples before the word changes, falling edge after
    assert np.array_equal(rise, WORDS[:len(WORDS)])
    assert np.array_equal(fall[:-1], WORDS[1:]) and fall[-1] == 0
    assert not np.array_equal(rise[:len(fall)], fall)


def test_sample_words_bare_volts():
    time, waves, (_, clock) = word_bench()
    words = sample_words(time, [volts for _, volts in waves], clock, 0.35, 0.4 * WORD)
    assert np.array_equal(words, WORDS)


def test_sample_words_bit_order():
    time, waves, clock = word_bench()
    words = sample_words(time, waves[::-1], clock, 0.35, 0.4 * WORD)
    received = bits_from_words(words)
    errors, compared, shift = align_and_count(received, prbs7(8 * 24), 16)
    print(f"q7 to q0 swapped: {errors} errors in {compared} bits at shift {shift}")
    assert errors > compared // 8


def test_sample_words_bad_input():
    time, waves, clock = word_bench()
    with pytest.raises(ValueError):
        sample_words(time, waves, clock, 0.35, 0.4 * WORD, edge="both")
    with pytest.raises(ValueError, match="no rise"):
        sample_words(time, waves, (clock[0], np.zeros_like(clock[1])), 0.35, 0.4 * WORD)
    with pytest.raises(ValueError):
        sample_words(time, waves[:3] + [(time[:-1], waves[3][1])], clock, 0.35, 0.4 * WORD)
    with pytest.raises(ValueError):
        sample_words(time, [], clock, 0.35, 0.4 * WORD)


def test_align_and_count():
    sent = prbs7(300)
    received = sent[37:237].copy()

    # Flip the first and last bit compared and one between
    received[[0, 90, 199]] ^= 1
    errors, compared, shift = align_and_count(received, sent, 60)
    print(f"{errors} errors in {compared} bits at shift {shift}")
    assert (errors, compared, shift) == (3, 200, 37)

    # Compare the whole overlap at the chosen shift
    errors, compared, shift = align_and_count(sent[5:], sent[:200], 10)
    assert (errors, compared, shift) == (0, 195, 5)


def test_align_and_count_from_a_sent_bit():
    sent = prbs7(300)
    received = sent[37:237].copy()
    received[[0, 2, 90, 199]] ^= 1

    # Leave out the bits sent before bit 40
    errors, compared, shift = align_and_count(received, sent, 60, first_sent=40)
    print(f"from sent bit 40: {errors} errors in {compared} bits at shift {shift}")
    assert (errors, compared, shift) == (2, 197, 37)

    # A first bit before the shift counts every bit
    assert align_and_count(received, sent, 60, first_sent=10) == (4, 200, 37)
    assert align_and_count(received, sent, 60, first_sent=39) == (3, 198, 37)

    # A missing window or a garbled first bit fails
    for first in (-1, 2.5, "40"):
        with pytest.raises((ValueError, TypeError)):
            align_and_count(received, sent, 60, first_sent=first)
    with pytest.raises(ValueError):
        align_and_count(received, sent, 60, first_sent=237)


def test_align_and_count_shift_out_of_reach():
    sent = prbs7(300)
    errors, compared, shift = align_and_count(sent[37:237], sent, 20)
    print(f"shift beyond reach: {errors} errors in {compared} bits")
    assert shift <= 20 and errors > 50


def test_align_and_count_bad_input():
    sent = prbs7(100)
    with pytest.raises(ValueError):
        align_and_count(sent[:50], sent[:50], 60)
    with pytest.raises(ValueError):
        align_and_count([], sent, 0)
    with pytest.raises(ValueError):
        align_and_count([0, 1, 2], sent, 4)
    with pytest.raises(ValueError):
        align_and_count(sent, sent, -1)
