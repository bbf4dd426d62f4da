"""Tests of the divider order comparison."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import divider_order as order  # noqa: E402
from model.prbs import prbs7  # noqa: E402


def sequence(count):
    return [int(bit) for bit in prbs7(count)]


def chunk(bits, offset, count):
    return [bits[offset + 8 * index: offset + 8 * index + 8] for index in range(count)]


def test_known_sequence_has_no_errors():
    sent = sequence(160)
    errors, compared = order.count_order_errors(sent, chunk(sent, 13, 12))
    assert (errors, compared) == (0, 96)


def test_one_flipped_bit_counts_once():
    sent = sequence(160)
    words = chunk(sent, 6, 12)
    words[4][3] ^= 1
    assert order.count_order_errors(sent, words) == (1, 96)


def test_swapped_even_and_odd_counts_errors():
    sent = sequence(160)
    words = chunk(sent, 2, 12)
    swapped = [[word[i ^ 1] for i in range(8)] for word in words]
    errors, compared = order.count_order_errors(sent, swapped)
    assert compared == 96
    assert errors >= 20


def test_best_alignment_in_either_order():
    good = sequence(40)
    bad = list(good)
    bad[9] ^= 1
    bad[20] ^= 1
    words = chunk(good, 0, 4)
    padding = [0] * 8
    assert order.count_order_errors(good + padding + bad, words)[0] == 0
    assert order.count_order_errors(bad + padding + good, words)[0] == 0
    assert order.count_order_errors(bad + padding + bad, words)[0] == 2


def test_missing_and_garbled_inputs_raise():
    sent = sequence(64)
    with pytest.raises(ValueError):
        order.count_order_errors(sent, [])
    with pytest.raises(ValueError):
        order.count_order_errors([], chunk(sent, 0, 2))
    with pytest.raises(ValueError):
        order.count_order_errors(sent, [[0, 1, 0, 1, 0, 1, 0]])
    with pytest.raises(ValueError):
        order.count_order_errors(sent, [[0, 1, 2, 1, 0, 1, 0, 1]])
    with pytest.raises(ValueError):
        order.count_order_errors(sent[:8], chunk(sent, 0, 2))


def write_waves(path, stop, words, vdd=0.7):
    """A word clock of 500 ps period with q changing at each falling edge."""
    step = 5e-12
    time = np.arange(0, stop + step / 2, step)
    clock = np.where((time % 500e-12) < 250e-12, 0.0, vdd)
    columns = [time]
    for copy in order.COPIES:
        columns.append(clock)
        for bit in range(8):
            index = np.minimum((time // 500e-12).astype(int), len(words) - 1)
            columns.append(np.array([words[i][bit] * vdd for i in index]))
    names = ["time"] + [name for copy in order.COPIES
                        for name in [f"v(word_clk_{copy})"] + [f"v(q{bit}_{copy})" for bit in range(8)]]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def test_read_words_samples_at_rising_edge(tmp_path):
    words = [[(index >> bit) & 1 for bit in range(8)] for index in (3, 200, 77, 18, 129, 64, 5, 250)]
    path = tmp_path / "waves.txt"
    write_waves(path, 4e-9, words)
    read, first = order.read_words(path, "a", 0.7, 4e-9)
    assert first == pytest.approx(250e-12, abs=6e-12)
    assert read == words[order.SETTLE_WORDS:len(words)]


def test_read_words_skips_edges_before_release(tmp_path):
    words = [[(index >> bit) & 1 for bit in range(8)] for index in (3, 200, 77, 18, 129, 64, 5, 250)]
    path = tmp_path / "waves.txt"
    write_waves(path, 4e-9, words)
    text = path.read_text().splitlines()
    names = text[0].split()
    clock = names.index("v(word_clk_a)")

    # Add a rise of the word clock at 50 ps, as the supply ramp gives
    rows = [line.split() for line in text[1:]]
    for row in rows:
        if 50e-12 <= float(row[0]) < 100e-12:
            row[clock] = "0.7"
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    shifted, first = order.read_words(path, "a", 0.7, 4e-9)
    assert first == pytest.approx(50e-12, abs=6e-12)
    assert shifted != words[order.SETTLE_WORDS:len(words)]
    read, first = order.read_words(path, "a", 0.7, 4e-9, after=150e-12)
    assert first == pytest.approx(250e-12, abs=6e-12)
    assert read == words[order.SETTLE_WORDS:len(words)]


def test_read_words_rejects_short_or_missing_runs(tmp_path):
    words = [[1, 0] * 4] * 8
    path = tmp_path / "waves.txt"
    write_waves(path, 4e-9, words)
    with pytest.raises(ValueError):
        order.read_words(path, "a", 0.7, 5e-9)
    with pytest.raises(FileNotFoundError):
        order.read_words(tmp_path / "none.txt", "a", 0.7, 4e-9)
    path.write_text("time v(word_clk_a)\nnot numbers\n")
    with pytest.raises(ValueError):
        order.read_words(path, "a", 0.7, 4e-9)


# Bench run

@pytest.fixture
def corner(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(name, value)
    return tmp_path


class Finished:
    def __init__(self, returncode):
        self.returncode = returncode


def run_main(monkeypatch, ngspice):
    monkeypatch.setattr(order.subprocess, "run", ngspice)
    monkeypatch.setattr(sys, "argv", ["divider_order.py"])
    with pytest.raises(SystemExit) as stop:
        order.main()
    return stop.value.code


def test_a_failed_run_fails_the_bench(corner, monkeypatch, capsys):
    def aborted(command, cwd, stdout, stderr):
        stdout.write("doAnalyses: TRAN:  Timestep too small\n")
        return Finished(0)

    assert run_main(monkeypatch, aborted) == 1
    printed = capsys.readouterr().out
    assert "ngspice failed" in printed
    assert "run time of divider_order" in printed
    assert "order_errors" not in printed


def test_a_run_with_no_waves_fails_the_bench(corner, monkeypatch, capsys):
    (corner / "waves.txt").write_text("stale\n")
    assert run_main(monkeypatch, lambda command, cwd, stdout, stderr: Finished(0)) == 1
    printed = capsys.readouterr().out
    assert "waves.txt" in printed
    assert "bits_compared" not in printed


def test_a_missing_corner_fails_the_bench(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert run_main(monkeypatch, lambda command, cwd, stdout, stderr: Finished(0)) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().out
