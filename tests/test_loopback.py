"""Tests of the loopback bench's bit reading and deck builder."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loopback  # noqa: E402
from model.prbs import prbs7  # noqa: E402

VDD = 0.7
UI = loopback.UI


def clocks_and_latches(bits, first_edge=100e-12, latency=20e-12):
    """ck, ckb and two latch outputs that hold the even and odd bits from just after each edge."""
    time = np.arange(0, first_edge + (len(bits) + 2) * UI, 0.5e-12)
    phase = np.mod(time - first_edge, 2 * UI)
    ck = np.where(phase < UI, VDD, 0.0)
    ck[time < first_edge] = 0.0
    ckb = np.where(phase >= UI, VDD, 0.0)
    ckb[time < first_edge] = VDD
    q_even = np.zeros_like(time)
    q_odd = np.zeros_like(time)
    for index, bit in enumerate(bits):
        change = first_edge + index * UI + latency
        target = q_even if index % 2 == 0 else q_odd
        target[time >= change] = VDD * bit
    return time, ck, ckb, q_even, q_odd


def test_bits_come_back_in_time_order():
    bits = [int(bit) for bit in prbs7(40)]
    time, ck, ckb, q_even, q_odd = clocks_and_latches(bits)
    received = loopback.received_bits(time, ck, ckb, q_even, q_odd, VDD, 0.0)
    assert received[:len(bits)] == bits


def test_swapped_latches_count_errors():
    sent = [int(bit) for bit in prbs7(160)]
    time, ck, ckb, q_even, q_odd = clocks_and_latches(sent)
    straight = loopback.received_bits(time, ck, ckb, q_even, q_odd, VDD, 0.0)
    swapped = loopback.received_bits(time, ck, ckb, q_odd, q_even, VDD, 0.0)
    assert loopback.compare(straight[:140], sent, 20)[:2] == (0, 140)
    assert loopback.compare(swapped[:140], sent, 20)[0] > 20


def test_one_flipped_bit_counts_once():
    sent = [int(bit) for bit in prbs7(160)]
    received = sent[5:150]
    received[60] ^= 1
    assert loopback.compare(received, sent, 10) == (1, 145, 5)


def test_start_time_drops_early_bits():
    bits = [int(bit) for bit in prbs7(40)]
    time, ck, ckb, q_even, q_odd = clocks_and_latches(bits)
    received = loopback.received_bits(time, ck, ckb, q_even, q_odd, VDD, 100e-12 + 10 * UI - 1e-12)
    assert received[:len(bits) - 10] == bits[10:]


def test_a_stopped_clock_fails():
    bits = [int(bit) for bit in prbs7(20)]
    time, _, _, q_even, q_odd = clocks_and_latches(bits)
    with pytest.raises(ValueError):
        loopback.received_bits(time, np.zeros_like(time), np.zeros_like(time), q_even, q_odd, VDD, 0.0)


def test_clocks_in_phase_fail():
    bits = [int(bit) for bit in prbs7(20)]
    time, ck, _, q_even, q_odd = clocks_and_latches(bits)
    with pytest.raises(ValueError):
        loopback.received_bits(time, ck, ck, q_even, q_odd, VDD, 0.0)


def test_garbled_bits_fail_the_comparison():
    with pytest.raises(ValueError):
        loopback.compare([0, 1, 2], [0, 1, 1, 0], 1)


# Deskew choice

def test_pick_code_takes_the_phase_nearest_mid_bit_in_both_orders():
    phases = np.array([10e-12, 30e-12, 50e-12])
    assert loopback.pick_code([0, 32, 64], phases) == 32
    assert loopback.pick_code([64, 32, 0], phases[::-1]) == 32


def test_pick_code_reads_phases_modulo_the_ui():
    assert loopback.pick_code([0, 64], [5e-12, 62e-12]) == 0
    assert loopback.pick_code([0, 64], [62e-12, 5e-12 + UI]) == 64
    assert loopback.pick_code([0, 64], [UI + 30e-12, 45e-12]) == 0


def test_pick_code_skips_codes_without_a_clock():
    assert loopback.pick_code([0, 32, 64], [5e-12, float("nan"), 50e-12]) == 64
    assert loopback.pick_code([64, 32, 0], [50e-12, float("nan"), 5e-12]) == 64


@pytest.mark.parametrize("codes, phases", [([], []), ([0, 1], [1e-12]), ([0, 1], [float("nan"), float("nan")]),
                                           ([0, 1], [1e-12, float("inf")])])
def test_pick_code_refuses_garbled_phases(codes, phases):
    with pytest.raises(ValueError):
        loopback.pick_code(codes, phases)


def sweep_waves(delays):
    """Data crossings every UI from 0, sampling clocks at a fixed delay after them in each window."""
    time = np.arange(0, loopback.SWEEP_START + len(delays) * loopback.SWEEP_WINDOW, 0.25e-12)
    rx_d = np.where(np.mod(time, 2 * UI) < UI, VDD, 0.0)
    ck = np.zeros_like(time)
    ckb = np.zeros_like(time)
    for index, delay in enumerate(delays):
        start = loopback.SWEEP_START + index * loopback.SWEEP_WINDOW
        inside = (time >= start) & (time < start + loopback.SWEEP_WINDOW)
        phase = np.mod(time - delay, 2 * UI)
        ck[inside] = np.where(phase[inside] < UI, VDD, 0.0)
        ckb[inside] = np.where(phase[inside] >= UI, VDD, 0.0)
    return time, rx_d, ck, ckb


def test_sweep_phases_read_each_window():
    delays = [10e-12, 20e-12, 30e-12, 40e-12, 50e-12]
    phases = loopback.sweep_phases(*sweep_waves(delays), VDD)
    assert phases == pytest.approx(delays, abs=0.5e-12)


def test_sweep_phases_mark_a_stopped_clock():
    time, rx_d, ck, ckb = sweep_waves([10e-12] * 5)
    start = loopback.SWEEP_START + 3 * loopback.SWEEP_WINDOW
    ck[time > start] = 0.0
    ckb[time > start] = 0.0
    phases = loopback.sweep_phases(time, rx_d, ck, ckb, VDD)
    assert phases[:3] == pytest.approx([10e-12] * 3, abs=0.5e-12)
    assert np.isnan(phases[3]) and np.isnan(phases[4])


def test_sweep_phases_mark_a_clock_that_skips_edges():
    time, rx_d, ck, ckb = sweep_waves([10e-12] * 5)
    start = loopback.SWEEP_START + loopback.SWEEP_WINDOW
    inside = (time > start) & (time < start + loopback.SWEEP_WINDOW)
    ckb[inside] = 0.0
    assert np.isnan(loopback.sweep_phases(time, rx_d, ck, ckb, VDD)[1])


# Deck builder

def test_code_nets_read_the_code_bit_by_bit():
    assert loopback.code_nets(5) == ["vdd_ck", "0", "vdd_ck", "0", "0", "0", "0"]
    assert loopback.code_nets(64)[6] == "vdd_ck"


@pytest.mark.parametrize("code", [-1, 128])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        loopback.code_nets(code)


def test_deck_has_the_clock_path_on_its_own_rail():
    text = loopback.loopback_deck("h.spice", "n.spice", VDD, [0, 1, 1, 0], 3, 1e-9, ["v(rx_d)"])
    lines = text.splitlines()
    assert any(line.startswith("Vdd_ck vdd_ck 0") for line in lines)
    assert "Xckgen ck_dsk ckgen_ck ckgen_ckb vdd_ck 0 ckgen" in lines
    assert any(line.startswith("Xck_slicer ckgen_ck ck vdd_ck 0 route ") for line in lines)
    assert any(line.startswith("Xckb_divider ckgen_ckb ckb_div vdd_ck 0 route ") for line in lines)
    assert any(line.startswith("Xdeskew ck_lane ck_dsk vdd_ck vdd_ck 0 0 0 0 0 vdd_ck 0 dsk_line") for line in lines)
    assert "Xline" not in text


def test_bonded_deck_hangs_the_channel_on_the_transmitter_pad():
    text = loopback.loopback_deck("h.spice", "n.spice", VDD, [0, 1], 0, 1e-9, ["v(rx_d)"], bonded=True)
    assert "Xline idle_b tx_d idle_b far_1 far_2 far_3 0 channel" in text.splitlines()


def test_sweep_deck_drives_the_code_through_kit_inverters():
    text = loopback.loopback_deck("h.spice", "n.spice", VDD, [0, 1], [(0.0, 0), (1e-9, 127)], 2e-9, ["v(rx_d)"])
    assert "Xdeskew ck_lane ck_dsk code0 code1 code2 code3 code4 code5 code6 vdd_ck 0 dsk_line" in text.splitlines()
    assert "Xinv_code6 0 vdd_bench code6_src code6 INVx2_ASAP7_75t_R" in text.splitlines()


def test_pulse_deck_leaves_out_the_clock_lane():
    text = loopback.loopback_deck("h.spice", "n.spice", VDD, [0, 1, 0], 0, 1e-9, ["v(rx_d)"], clock=False)
    assert "clkrx" not in text and "Xdrv_c" not in text


@pytest.mark.parametrize("bits", [[], [0, 2]])
def test_deck_refuses_garbled_bits(bits):
    with pytest.raises(ValueError):
        loopback.loopback_deck("h.spice", "n.spice", VDD, bits, 0, 1e-9, ["v(rx_d)"])


# Bench runs

@pytest.fixture
def corner(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", str(VDD)), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    return tmp_path


def run_main(monkeypatch, *arguments):
    monkeypatch.setattr(sys, "argv", ["loopback.py", *arguments])
    with pytest.raises(SystemExit) as stop:
        loopback.main()
    return stop.value.code


def test_a_failed_sweep_fails_the_bench(corner, monkeypatch, capsys):
    started = []

    def fails(folder, name, text):
        started.append(name)
        raise loopback.ngspice.SimulationError(f"{name}.sp: ngspice exited with 1")

    monkeypatch.setattr(loopback, "run_deck", fails)
    code = run_main(monkeypatch)
    assert code and "sweep.sp" in str(code)
    assert started == ["sweep"]
    assert "run time of loopback" in capsys.readouterr().out


def test_a_run_that_left_no_waves_fails_the_bench(corner, monkeypatch, capsys):
    def silent(folder, name, text):
        (folder / name).mkdir(parents=True, exist_ok=True)
        return folder / name

    monkeypatch.setattr(loopback, "run_deck", silent)
    code = run_main(monkeypatch)
    assert code and "sweep.txt" in str(code)
    printed = capsys.readouterr().out
    assert "eye_height_mv" not in printed
    assert "run time of loopback" in printed


def test_the_bonded_case_runs_only_when_asked(corner, monkeypatch):
    started = []

    def record(folder, name, text):
        started.append(name)
        raise loopback.ngspice.SimulationError("stop")

    monkeypatch.setattr(loopback, "run_deck", record)
    run_main(monkeypatch)
    assert "bonded" not in started
    started.clear()
    run_main(monkeypatch, "--cases", "unbonded,bonded")
    assert sorted(started) == ["bonded", "sweep"]


@pytest.mark.parametrize("cases", ["bonded", "unbonded,eye", ""])
def test_garbled_cases_fail(corner, monkeypatch, cases):
    assert run_main(monkeypatch, "--cases", cases) == 2


def test_a_short_run_fails_the_eye(tmp_path):
    time = np.arange(0, 2e-9, 1e-12)
    (tmp_path / "unbonded.txt").write_text("time v(rx_d)\n" + "".join(f"{t:.6e} 0.35\n" for t in time))
    with pytest.raises(ValueError, match="stopped"):
        loopback.read_eye(tmp_path, "unbonded", ["v(rx_d)"], [0, 1] * 80, VDD, 10e-9)
