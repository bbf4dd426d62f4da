"""Tests of the word window bench's sweep and clock replay."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import word_windows as bench  # noqa: E402

VDD = 0.7
PERIOD = bench.PERIOD


def clock_wave(time, first_rise, edge=20e-12):
    phase = np.mod(time - first_rise + edge / 2, PERIOD)
    return VDD * np.clip(np.minimum(phase / edge, (PERIOD / 2 + edge - phase) / edge), 0.0, 1.0)


def test_one_period_keeps_the_wave_within_a_millivolt():
    time = np.arange(0, 3e-9, 0.1e-12)
    wave = clock_wave(time, 1.0e-9)
    grid, values, rise = bench.one_period(time, wave, 2.0e-9)
    assert rise == pytest.approx(PERIOD / 4)
    assert grid[0] == 0.0 and grid[-1] == pytest.approx(PERIOD)
    assert len(grid) < 40
    replay = np.interp(np.arange(0, PERIOD, 0.1e-12), grid, values)
    original = np.interp(2.0e-9 - PERIOD / 4 + np.arange(0, PERIOD, 0.1e-12), time, wave)
    assert np.max(np.abs(replay - original)) < 1.5e-3
    with pytest.raises(ValueError):
        bench.one_period(time, wave, 2.8e-9)


def test_replay_repeats_one_period_without_breakpoints():
    grid = np.array([0.0, 100e-12, 125e-12, 375e-12, 400e-12, PERIOD])
    values = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0])
    line = bench.replay("ck2", grid, values)
    assert line.startswith("Bck2 ck2 0 V=pwl(time-5.000000e-10*floor(time/5.000000e-10), ")
    pairs = [float(field) for field in line.split("), ", 1)[1].rstrip(")").split(",")]
    assert np.allclose(pairs[0::2], grid) and np.allclose(pairs[1::2], values)
    with pytest.raises(ValueError):
        bench.replay("ck2", grid, np.append(values[:-1], VDD))
    with pytest.raises(ValueError):
        bench.replay("ck2", grid[::-1], values)


def test_sweep_schedule_deals_probes_to_copies():
    setup = [400e-12, 410e-12, 420e-12, 430e-12, 440e-12]
    hold = [20e-12, 10e-12]
    schedules, words, stop = bench.sweep_schedule(1e-9, setup, hold, copies=4)
    roles = [word[2] for word in words]
    assert roles[3] == [("setup", 0), ("setup", 1), ("setup", 2), ("setup", 3)]
    assert roles[3] == roles[4]
    assert roles[5] == [("setup", 4), None, None, None]
    assert words[5][3] == [440e-12, bench.SAFE_ARRIVAL, bench.SAFE_ARRIVAL, bench.SAFE_ARRIVAL]
    assert roles[9] == [("hold", 0), ("hold", 1), None, None]
    assert schedules[1][4] == (1e-9 + 4 * PERIOD + 410e-12, words[4][1])
    assert [word[1] for word in words[:4]] == [1, 0, 1, 0]
    assert stop > schedules[0][-1][0]
    for schedule in schedules:
        times = [time for time, _ in schedule]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


def synthetic_sweep(setup_limit, hold_limit, offset=-30e-12, hold_start=30e-12):
    """Waves of a capture that keeps the word only when it arrives inside [hold_limit, setup_limit]."""
    setup = [420e-12 + 10e-12 * k for k in range(6)]
    hold = [hold_start - 10e-12 * k for k in range(6)]
    first = 1e-9
    schedules, words, stop = bench.sweep_schedule(first, setup, hold, copies=4)
    time = np.arange(0, stop, 0.5e-12)
    launches = first + np.arange(len(words) + 1) * PERIOD
    captures = launches[1:] + offset
    waves = {"ck2": clock_wave(time, first + offset)}
    for copy, schedule in enumerate(schedules):
        bits = np.zeros_like(time)
        held = np.zeros_like(time)
        level, previous = 0, 0
        for index, (change, value) in enumerate(schedule):
            bits[time >= change] = value
        for index, (_, value, _, arrivals) in enumerate(words):
            late = arrivals[copy] > setup_limit
            next_early = index + 1 < len(words) and words[index + 1][3][copy] < hold_limit
            kept = words[index - 1][1] if late and index > 0 else (words[index + 1][1] if next_early else value)
            held[time >= captures[index]] = kept
        for pin in ("d0", "d1"):
            waves[f"tx_word{copy}_{pin}"] = VDD * bits
        for node in ("a", "o4"):
            waves[f"xcapture{copy}.{node}"] = VDD * held
    return time, waves, words, launches, captures


def test_evaluate_sweep_finds_known_edges():
    time, waves, words, launches, captures = synthetic_sweep(455e-12, 5e-12)
    arrivals, passes = bench.evaluate_sweep(time, waves, VDD, words, launches, captures)
    from model import word_timing
    setup = word_timing.setup_edge(arrivals["setup"], passes["setup"])
    hold = word_timing.hold_edge(arrivals["hold"], passes["hold"])
    assert setup[0] == pytest.approx(450e-12, abs=1e-12)
    assert setup[1] == pytest.approx(460e-12, abs=1e-12)
    assert hold[0] == pytest.approx(10e-12, abs=1e-12)
    assert hold[1] == pytest.approx(0.0, abs=1e-12)


def test_evaluate_sweep_takes_early_hold_probes_after_a_late_word():
    # Probes from -110 ps on put each change within a quarter period of the safe word before it
    time, waves, words, launches, captures = synthetic_sweep(455e-12, -135e-12, hold_start=-110e-12)
    arrivals, passes = bench.evaluate_sweep(time, waves, VDD, words, launches, captures)
    from model import word_timing
    hold = word_timing.hold_edge(arrivals["hold"], passes["hold"])
    assert hold[0] == pytest.approx(-130e-12, abs=1e-12)
    assert hold[1] == pytest.approx(-140e-12, abs=1e-12)


def test_evaluate_sweep_refuses_an_extra_change():
    time, waves, words, launches, captures = synthetic_sweep(455e-12, 5e-12)
    glitch = (time > launches[6] + 100e-12) & (time < launches[6] + 120e-12)
    waves["tx_word1_d0"] = np.where(glitch, VDD - waves["tx_word1_d0"], waves["tx_word1_d0"])
    with pytest.raises(ValueError):
        bench.evaluate_sweep(time, waves, VDD, words, launches, captures)


def test_evaluate_sweep_refuses_a_missing_change():
    time, waves, words, launches, captures = synthetic_sweep(455e-12, 5e-12)
    waves["tx_word2_d1"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        bench.evaluate_sweep(time, waves, VDD, words, launches, captures)


# Bench runs

@pytest.fixture
def corner(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", str(VDD)), ("SIGNOFF_CSCALE", "1.0"),
                        ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    return bench.Corner()


def test_a_run_reads_its_own_sub_folder_and_no_stale_waves(corner, monkeypatch):
    stale = corner.folder / "clocks"
    stale.mkdir()
    (stale / "clocks.txt").write_text("time v(ck2)\n0 0\n1e-9 0.7\n2.2e-9 0\n")
    monkeypatch.setattr(bench.ngspice, "run", lambda deck, folder, finished=(): "")
    with pytest.raises(ValueError, match="clocks.txt"):
        bench.run(corner, corner.folder, "* deck\n", ["ck2"], 2.2e-9, "clocks")
    assert (stale / "clocks.sp").exists()


def test_a_run_that_ends_early_fails(corner, monkeypatch):
    def short(deck, folder, finished=()):
        Path(folder, "clocks.txt").write_text("time v(ck2)\n0 0\n1e-9 0.7\n")

    monkeypatch.setattr(bench.ngspice, "run", short)
    with pytest.raises(bench.ngspice.SimulationError, match="ended"):
        bench.run(corner, corner.folder, "* deck\n", ["ck2"], 2.2e-9, "clocks")


@pytest.mark.parametrize("side", ["measure_receive", "measure_transmit"])
def test_either_side_failing_fails_the_bench(corner, monkeypatch, capsys, side):
    def fails(corner, folder):
        raise bench.ngspice.SimulationError(f"{side}: ngspice exited with 1")

    def passes(corner, folder):
        return {"rx_min": 0.0, "rx_max": 0.0, "rx_inner_min": 0.0, "rx_inner_max": 0.0}

    for name in ("measure_receive", "measure_transmit"):
        monkeypatch.setattr(bench, name, fails if name == side else passes)
    monkeypatch.setattr(sys, "argv", ["word_windows.py"])
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1
    printed = capsys.readouterr().out
    assert side in printed
    assert "run time of word_windows" in printed
    assert "_margin_ps" not in printed
    assert not (corner.folder / "windows.json").exists()
