"""Tests of the slicer offset search and noise reading."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import slicer  # noqa: E402

MV = 1e-3


def up_sweep(threshold, start=-10 * MV, stop=10 * MV, step=1 * MV):
    levels = np.arange(start, stop + step / 2, step)
    return levels, (levels > threshold).astype(int)


def down_sweep(threshold, **kwargs):
    levels, decisions = up_sweep(threshold, **kwargs)
    return levels[::-1], decisions[::-1]


class FixedDraw:
    """Stands in for a random generator and returns exactly one sigma."""

    def normal(self, mean, sigma):
        return mean + sigma


# Offset search

def test_rising_sweep_finds_its_threshold():
    assert slicer.switching_point(*up_sweep(3.5 * MV)) == pytest.approx(3.5 * MV)


def test_falling_sweep_finds_its_threshold():
    assert slicer.switching_point(*down_sweep(-4.5 * MV)) == pytest.approx(-4.5 * MV)


def test_negative_and_positive_offsets_keep_their_sign():
    assert slicer.switching_point(*up_sweep(-6.5 * MV)) == pytest.approx(-6.5 * MV)
    assert slicer.switching_point(*up_sweep(6.5 * MV)) == pytest.approx(6.5 * MV)


def test_sweep_without_a_switch_gives_none():
    assert slicer.switching_point(*up_sweep(50 * MV)) is None


def test_up_and_down_sweeps_average_out_hysteresis():
    up_levels, up_decisions = up_sweep(4.5 * MV)
    down_levels, down_decisions = down_sweep(2.5 * MV)
    offset, gap = slicer.sweep_offset(up_levels, up_decisions, down_levels, down_decisions)
    assert offset == pytest.approx(3.5 * MV)
    assert gap == pytest.approx(2.0 * MV)


def test_swapped_outputs_are_refused():
    levels, decisions = up_sweep(1.5 * MV)
    with pytest.raises(ValueError, match="output order"):
        slicer.sweep_offset(levels, 1 - decisions, levels[::-1], 1 - decisions[::-1])


def test_a_sweep_that_never_switches_gives_no_offset():
    levels, decisions = up_sweep(30 * MV)
    assert slicer.sweep_offset(levels, decisions, levels[::-1], decisions[::-1]) == (None, None)


@pytest.mark.parametrize("levels, decisions", [
    ([0.0, 1e-3, 2e-3], [0, 1]),
    ([0.0, 1e-3, 2e-3], [0, 2, 1]),
    ([0.0, 2e-3, 1e-3], [0, 0, 1]),
    ([0.0, float("nan"), 2e-3], [0, 0, 1]),
    ([0.0], [0]),
])
def test_garbled_sweeps_fail(levels, decisions):
    with pytest.raises(ValueError):
        slicer.switching_point(levels, decisions)


def test_worst_offset_in_both_orders():
    assert slicer.worst_offset([10 * MV, -30 * MV]) == pytest.approx(30 * MV)
    assert slicer.worst_offset([-30 * MV, 10 * MV]) == pytest.approx(30 * MV)
    assert slicer.worst_offset([25 * MV, -5 * MV]) == pytest.approx(25 * MV)
    assert slicer.worst_offset([-5 * MV, 25 * MV]) == pytest.approx(25 * MV)


def test_worst_offset_skips_seeds_without_one():
    assert slicer.worst_offset([None, 12 * MV, None]) == pytest.approx(12 * MV)


@pytest.mark.parametrize("offsets", [[], [None, None], [float("nan"), 1e-3]])
def test_worst_offset_of_nothing_fails(offsets):
    with pytest.raises(ValueError):
        slicer.worst_offset(offsets)


def test_offset_spread_known_answer():
    mean, sigma = slicer.offset_spread([1 * MV, 2 * MV, 3 * MV, None])
    assert mean == pytest.approx(2 * MV)
    assert sigma == pytest.approx(1 * MV)


def test_offset_spread_needs_two_offsets():
    with pytest.raises(ValueError):
        slicer.offset_spread([1 * MV, None])


# Mismatch copies

CELL = """* strongarm
.subckt strongarm inp inm ck outp outm vdd vss
Ntail tail ck vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)}
Ninp xp inp tail vss nmos_slvt l=20n nfin=2 m=2 asej={sd_area(2)}
Cw_tail tail vss {0.15f*wscale*cscale}
.ends strongarm
"""


def test_every_device_gets_its_own_sigma():
    copied, shifts = slicer.with_mismatch(slicer.subcircuit(CELL, "strongarm"), "strongarm_seed1", FixedDraw())
    assert copied[0].split()[:2] == [".subckt", "strongarm_seed1"]
    assert shifts["Ntail"] == pytest.approx(15 * MV / math.sqrt(8))
    assert shifts["Ninp"] == pytest.approx(15 * MV / math.sqrt(4))
    assert sum("delvtrand=" in line for line in copied) == 2
    assert copied[-2].startswith("Cw_tail") and "delvtrand" not in copied[-2]


def test_fixed_seed_repeats_its_draw():
    body = slicer.subcircuit(CELL, "strongarm")
    first = slicer.with_mismatch(body, "a", np.random.default_rng(7))[1]
    second = slicer.with_mismatch(body, "a", np.random.default_rng(7))[1]
    other = slicer.with_mismatch(body, "a", np.random.default_rng(8))[1]
    assert first == second and first != other


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        slicer.subcircuit(CELL, "srlatch")


def test_device_without_fins_fails():
    with pytest.raises(ValueError):
        slicer.device_fins("Nbad a b c d nmos_lvt l=20n")


# Noise reading

def test_flat_density_through_the_window():
    frequency = np.logspace(6, 13, 141)
    density = np.full_like(frequency, 10e-9)
    expected = math.sqrt(10e-9 ** 2 / (2 * 10e-12))
    assert slicer.window_noise(frequency, density, 10e-12) == pytest.approx(expected, rel=0.02)


def test_a_longer_window_lowers_the_noise():
    frequency = np.logspace(6, 13, 141)
    density = np.full_like(frequency, 10e-9)
    short = slicer.window_noise(frequency, density, 5e-12)
    long = slicer.window_noise(frequency, density, 20e-12)
    assert short / long == pytest.approx(2.0, rel=0.03)


@pytest.mark.parametrize("frequency, density, window", [
    ([1e6, 1e9], [1e-9], 1e-11),
    ([1e9, 1e6], [1e-9, 1e-9], 1e-11),
    ([1e6, 1e9], [1e-9, float("nan")], 1e-11),
    ([1e6, 1e9], [1e-9, -1e-9], 1e-11),
    ([1e6, 1e9], [1e-9, 1e-9], 0.0),
])
def test_garbled_noise_fails(frequency, density, window):
    with pytest.raises(ValueError):
        slicer.window_noise(frequency, density, window)


def window_waves(falling="outp"):
    time = np.linspace(0, 100e-12, 1001)
    vdd = 0.7
    ck = np.clip((time - 2.5e-12) / 15e-12, 0, 1) * vdd
    quiet = np.full_like(time, vdd)
    fall = np.where(time < 30e-12, vdd, vdd - (time - 30e-12) * 1e10)
    outp, outm = (fall, quiet) if falling == "outp" else (quiet, fall)
    xp = np.full_like(time, 0.5)
    xm = np.full_like(time, 0.6)
    return time, ck, outp, outm, xp, xm, vdd


@pytest.mark.parametrize("falling", ["outp", "outm"])
def test_integration_window_known_answer(falling):
    length, bias = slicer.integration_window(*window_waves(falling))
    assert length == pytest.approx(30e-12 + 0.07 / 1e10 - 10e-12, abs=0.2e-12)
    assert bias == pytest.approx(0.55)


def test_integration_window_without_a_clock_fails():
    time, ck, outp, outm, xp, xm, vdd = window_waves()
    with pytest.raises(ValueError):
        slicer.integration_window(time, np.zeros_like(ck), outp, outm, xp, xm, vdd)


def test_integration_window_without_a_decision_fails():
    time, ck, outp, outm, xp, xm, vdd = window_waves()
    with pytest.raises(ValueError):
        slicer.integration_window(time, ck, np.full_like(time, vdd), np.full_like(time, vdd), xp, xm, vdd)


def test_noise_spectrum_file_must_hold_the_input_density(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1e6 1e-9\n 1e7 1e-9\n")
    with pytest.raises(ValueError):
        slicer.read_noise_spectrum(path)


# Sweep plan

def test_sweep_opens_below_its_range_and_splits_back():
    levels = slicer.sweep_levels(5 * MV, 4 * MV, 2 * MV)
    assert list(levels[:slicer.PRELUDE]) == pytest.approx([(5 - 4) * MV - slicer.PRELUDE_DROP] * slicer.PRELUDE)
    decisions = (levels > 5.5 * MV).astype(int)
    (up_levels, up_decisions), (down_levels, down_decisions) = slicer.split_sweep(levels, decisions)
    assert list(up_levels) == pytest.approx([1 * MV, 3 * MV, 5 * MV, 7 * MV, 9 * MV])
    assert list(down_levels) == pytest.approx([9 * MV, 7 * MV, 5 * MV, 3 * MV, 1 * MV])
    offset, gap = slicer.sweep_offset(up_levels, up_decisions, down_levels, down_decisions)
    assert offset == pytest.approx(6 * MV) and gap == pytest.approx(0.0)
