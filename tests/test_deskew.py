"""Deskew bench arithmetic, plan and wave reading"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import deskew  # noqa: E402

VDD = 0.7
SLOPE = 10e-12
GRID = 0.5e-12


def rise_delay(code):
    return 60e-12 + 1.5e-12 * code


def fall_delay(code):
    return 62e-12 + 1.5e-12 * code


def code_at(bursts, time):
    """The code that is held at a time."""
    held = None
    for burst in bursts:
        for code, change in zip(burst.codes, burst.changes):
            if change <= time:
                held = code
    return held


def wave(edges, stop):
    """A wave from 0 V that swings to VDD at each rising edge time and back at each falling one."""
    points = [(0.0, 0.0)]
    for time, rising in sorted(edges):
        level = points[-1][1]
        points += [(time - SLOPE / 2, level), (time + SLOPE / 2, VDD if rising else 0.0)]
    points.append((stop, points[-1][1]))
    time = np.arange(0.0, stop, GRID)
    return time, np.interp(time, [p[0] for p in points], [p[1] for p in points])


def synthetic(codes, rise=rise_delay, fall=fall_delay):
    """In and out waves of a line whose delays depend on the code held when an edge leaves."""
    bursts = deskew.plan(codes)
    entering, leaving = [], []
    for burst in bursts:
        for period in range(burst.periods):
            for rising, offset, delay in ((True, 0.0, rise), (False, deskew.PERIOD / 2, fall)):
                time = burst.start + period * deskew.PERIOD + offset
                guess = time + delay(code_at(bursts, time))
                entering.append((time, rising))
                leaving.append((time + delay(code_at(bursts, guess)), rising))
    stop = bursts[-1].close + deskew.TAIL
    return bursts, {"v(in)": wave(entering, stop), "v(out)": wave(leaving, stop)}


# Check the summary of a table
def test_known_table():
    delays = [100e-12 + 1.5e-12 * code for code in range(128)]
    step_max, step_min, span = deskew.summarize(delays)
    assert step_max == pytest.approx(1.5)
    assert step_min == pytest.approx(1.5)
    assert span == pytest.approx(190.5)


def test_reversal_gives_negative_step_min():
    delays = [100e-12, 102e-12, 101e-12, 104e-12]
    step_max, step_min, span = deskew.summarize(delays)
    assert step_min == pytest.approx(-1.0)
    assert step_max == pytest.approx(3.0)
    assert span == pytest.approx(4.0)


@pytest.mark.parametrize("steps", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, -1.0, 2.0], [2.0, -1.0, 3.0]])
def test_unequal_steps_in_both_orders(steps):
    delays = [200e-12]
    for step in steps:
        delays.append(delays[-1] + step * 1e-12)
    step_max, step_min, span = deskew.summarize(delays)
    assert step_max == pytest.approx(max(steps))
    assert step_min == pytest.approx(min(steps))
    assert span == pytest.approx(sum(steps))


def test_range_is_last_minus_first():
    delays = [300e-12, 250e-12]
    assert deskew.summarize(delays)[2] == pytest.approx(-50.0)


@pytest.mark.parametrize("delays", [[], [1e-10], [1e-10, float("nan")], [1e-10, -2e-11], [1e-10, "x"]])
def test_bad_tables_raise(delays):
    with pytest.raises(ValueError):
        deskew.summarize(delays)


# Check the plan
def test_codes_share_a_burst_by_coarse_tap():
    bursts = deskew.plan(range(128))
    assert len(bursts) == 16
    assert [burst.codes for burst in bursts[:2]] == [list(range(8)), list(range(8, 16))]
    for earlier, later in zip(bursts, bursts[1:]):
        assert later.change == pytest.approx(earlier.close)


def test_codes_are_sorted_and_checked():
    assert [burst.codes for burst in deskew.plan([17, 3, 16, 3])] == [[3], [16, 17]]
    for bad in ([], [128], [-1], [1.5]):
        with pytest.raises(ValueError):
            deskew.plan(bad)


def test_first_code_is_held_past_the_delay_bound():
    for burst in deskew.plan([0, 1, 120, 121]):
        tap = burst.codes[0] >> deskew.FINE_BITS
        bound = deskew.DELAY_BOUND_BASE + deskew.DELAY_BOUND_SLOPE * tap
        assert burst.changes[1] - burst.start >= bound + deskew.FIRST_HOLD * deskew.PERIOD
        assert burst.close - (burst.start + burst.periods * deskew.PERIOD) == pytest.approx(bound)


def level_at(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low if end == start else low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


@pytest.mark.parametrize("code", [0, 1, 7, 8, 63, 64, 127])
def test_code_holds_while_it_is_read(code):
    bursts = deskew.plan(range(128))
    changes = [(change, held) for burst in bursts for change, held in zip(burst.changes, burst.codes)]
    index = [held for _, held in changes].index(code)
    start = changes[index][0] + deskew.EDGE + (deskew.BITS - 1) * deskew.BIT_STAGGER
    stop = changes[index + 1][0] if index + 1 < len(changes) else bursts[-1].close
    for bit in range(deskew.BITS):
        points = deskew.code_points(bit, bursts, VDD)
        expected = VDD * deskew.code_levels(code)[bit]
        assert level_at(points, start) == pytest.approx(expected)
        assert level_at(points, stop - 1e-13) == pytest.approx(expected)


def test_code_bits_step_apart():
    bursts = deskew.plan([7, 8])
    first = [deskew.code_points(bit, bursts, VDD)[1][0] for bit in range(4)]
    assert first == pytest.approx([bursts[1].changes[0] + bit * deskew.BIT_STAGGER for bit in range(4)])


def test_code_bits_are_lsb_first():
    assert deskew.code_levels(1) == [1, 0, 0, 0, 0, 0, 0]
    assert deskew.code_levels(64) == [0, 0, 0, 0, 0, 0, 1]


def test_no_source_drives_an_inverter_gate_directly(tmp_path):
    deck, _ = deskew.write_deck(tmp_path, Path("header.spice"), Path("cells.spice"), [7, 8], VDD)
    lines = deck.read_text().splitlines()
    sources = {line.split()[1] for line in lines if line.startswith("V")}
    gates = [line.split()[3] for line in lines if line.startswith("X") and line.endswith("INVx2_ASAP7_75t_R")]
    resistors = {line.split()[2]: line.split()[1] for line in lines if line.startswith("R")}
    assert len(gates) == deskew.BITS + 1
    for gate in gates:
        assert gate not in sources
        assert resistors[gate] in sources
    for bit in range(deskew.BITS):
        assert f"Rcode{bit} code{bit}_src code{bit}_drv {deskew.CODE_SOURCE_OHMS:g}" in lines


def test_clock_bursts_start_rising():
    bursts = deskew.plan([0, 8])
    points = deskew.clock_points(bursts, VDD)
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == VDD and before == 0.0]
    assert len(rises) == sum(burst.periods for burst in bursts)
    assert rises[0] == pytest.approx(bursts[0].start + deskew.EDGE)
    assert rises[bursts[0].periods] == pytest.approx(bursts[1].start + deskew.EDGE)


# Check the wave reading
def test_known_delays_and_swing():
    codes = [0, 1, 2, 9, 127]
    bursts, waves = synthetic(codes)
    results = deskew.measure(waves, bursts, VDD)
    assert [result.code for result in results] == codes
    for result in results:
        assert result.rise == pytest.approx(rise_delay(result.code), abs=0.05e-12)
        assert result.fall == pytest.approx(fall_delay(result.code), abs=0.05e-12)
        assert result.delay == pytest.approx((rise_delay(result.code) + fall_delay(result.code)) / 2, abs=0.05e-12)
        assert result.swing == pytest.approx(1.0, abs=1e-3)


def test_a_line_longer_than_many_periods():
    bursts, waves = synthetic([126, 127], rise=lambda code: 250e-12 + code * 1e-12,
                              fall=lambda code: 230e-12 + code * 1e-12)
    results = deskew.measure(waves, bursts, VDD)
    assert [result.rise for result in results] == pytest.approx([376e-12, 377e-12], abs=0.05e-12)
    assert [result.fall for result in results] == pytest.approx([356e-12, 357e-12], abs=0.05e-12)


def test_low_swing_of_one_code_is_found():
    bursts, waves = synthetic([0, 1, 2])
    time, volts = waves["v(out)"]
    change, close = bursts[0].changes[1], bursts[0].changes[2]
    weak = (time > change) & (time < close)
    waves["v(out)"] = (time, np.where(weak, volts * 0.7, volts))
    swings = [result.swing for result in deskew.measure(waves, bursts, VDD)]
    assert swings[0] == pytest.approx(1.0, abs=1e-3)
    assert swings[1] == pytest.approx(0.7, abs=1e-3)


def test_lost_pulse_fails():
    bursts, waves = synthetic([0, 1])
    time, volts = waves["v(out)"]
    start = bursts[0].start + rise_delay(0) + deskew.PERIOD
    waves["v(out)"] = (time, np.where((time > start - 5e-12) & (time < start + 70e-12), 0.0, volts))
    with pytest.raises(ValueError, match="lost"):
        deskew.measure(waves, bursts, VDD)


def test_edge_after_the_next_burst_fails():
    bursts, waves = synthetic([0, 8], rise=lambda code: 500e-12, fall=lambda code: 500e-12)
    with pytest.raises(ValueError):
        deskew.measure(waves, bursts, VDD)


def test_short_run_fails():
    bursts, waves = synthetic([0, 1])
    for name in waves:
        time, volts = waves[name]
        keep = time < bursts[-1].close - 1e-9
        waves[name] = (time[keep], volts[keep])
    with pytest.raises(ValueError, match="ends"):
        deskew.measure(waves, bursts, VDD)


def test_garbled_wave_fails():
    bursts, waves = synthetic([0, 1])
    time, volts = waves["v(out)"]
    waves["v(out)"] = (time, np.where(time > 1e-9, np.nan, volts))
    with pytest.raises(ValueError):
        deskew.measure(waves, bursts, VDD)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        deskew.delay_table([0, 1])


# Check the sweep in parts
@pytest.fixture
def corner(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", str(VDD))):
        monkeypatch.setenv(name, value)
    return tmp_path


def synthetic_part(codes, folder, header, netlist, vdd):
    bursts, waves = synthetic(codes)
    return deskew.measure(waves, bursts, vdd)


def test_sweep_in_parts_gives_the_known_table(corner):
    results = deskew.sweep(range(128), jobs=2, runner=synthetic_part)
    assert [result.code for result in results] == list(range(128))
    step_max, step_min, span = deskew.summarize([result.delay for result in results])
    assert step_max == pytest.approx(1.5, abs=0.05)
    assert step_min == pytest.approx(1.5, abs=0.05)
    assert span == pytest.approx(190.5, abs=0.05)


def test_each_part_has_whole_taps_and_its_own_folder(corner):
    seen = {}

    def record(codes, folder, header, netlist, vdd):
        seen[folder] = list(codes)
        return [deskew.CodeResult(code, 1e-10 + code * 1e-12, 0, 0, 1.0) for code in codes]

    deskew.sweep(range(128), jobs=1, runner=record)
    assert len(seen) == 128 // (8 * deskew.TAPS_A_RUN)
    assert len({folder.name for folder in seen}) == len(seen)
    assert all(folder.parent == corner for folder in seen)
    for codes in seen.values():
        assert codes == list(range(codes[0], codes[0] + 8 * deskew.TAPS_A_RUN))
        assert codes[0] % (8 * deskew.TAPS_A_RUN) == 0


@pytest.mark.parametrize("slow_part", [0, 3])
def test_parts_finishing_in_either_order_keep_code_order(corner, slow_part):
    import time

    def uneven(codes, folder, header, netlist, vdd):
        if deskew.coarse(codes[0]) // deskew.TAPS_A_RUN == slow_part:
            time.sleep(0.2)
        return [deskew.CodeResult(code, 1e-10 + code * 1e-12, 0, 0, 1.0) for code in codes]

    results = deskew.sweep(range(128), jobs=4, runner=uneven)
    assert [result.code for result in results] == list(range(128))


def test_a_failed_part_fails_the_sweep(corner):
    def one_fails(codes, folder, header, netlist, vdd):
        if 64 in codes:
            raise deskew.ngspice.SimulationError("deskew.sp: ngspice reported 'timestep too small'")
        return [deskew.CodeResult(code, 1e-10, 0, 0, 1.0) for code in codes]

    with pytest.raises(RuntimeError, match="taps08-11.*timestep too small"):
        deskew.sweep(range(128), jobs=2, runner=one_fails)


def test_a_part_that_drops_a_code_fails_the_sweep(corner):
    def drops(codes, folder, header, netlist, vdd):
        return [deskew.CodeResult(code, 1e-10, 0, 0, 1.0) for code in codes if code != 40]

    with pytest.raises(RuntimeError, match="returned codes"):
        deskew.sweep(range(128), jobs=2, runner=drops)


def test_a_part_with_no_waves_fails(corner, monkeypatch):
    stale = corner / deskew.part_name(0)
    stale.mkdir()
    (stale / "deskew.txt").write_text("time v(in) v(out)\n0 0 0\n1e-9 0 0\n")
    monkeypatch.setattr(deskew.ngspice, "run", lambda deck, folder, finished=(): "")
    with pytest.raises(RuntimeError, match="taps00-03"):
        deskew.sweep(range(32), jobs=1)


def test_main_fails_and_prints_its_run_time(corner, monkeypatch, capsys):
    def broken(codes, jobs):
        raise RuntimeError("taps00-03: ngspice exited with 1")

    monkeypatch.setattr(deskew, "sweep", broken)
    monkeypatch.setattr(sys, "argv", ["deskew.py"])
    with pytest.raises(SystemExit) as stop:
        deskew.main()
    assert stop.value.code == 1
    printed = capsys.readouterr().out
    assert "taps00-03" in printed
    assert "run time of deskew" in printed
    assert "step_max_ps" not in printed
