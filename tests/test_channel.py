# Channel model and figures

import numpy as np
import pytest

from model import channel

GRID = np.arange(0, 200e9 + 1, 0.125e9)


def closed_form_rc_pulse(time, tau, amplitude=1.0):
    def ramp(t):
        t = np.maximum(t, 0)
        return t - tau * (1 - np.exp(-t / tau))

    start = channel.PULSE_DELAY
    edge, width = channel.EDGE_TIME, channel.UNIT_INTERVAL
    return amplitude * (ramp(time - start) - ramp(time - start - edge)
                        - ramp(time - start - width) + ramp(time - start - width - edge)) / edge


# S parameters from node voltages

def test_series_resistor_attenuator():
    # 100 ohm in series between two 50 ohm ports: S21 = S11 = 0.5
    through = channel.s_from_voltage(50 / 200, 1.0, driven=False)
    reflected = channel.s_from_voltage(150 / 200, 1.0, driven=True)
    assert through == pytest.approx(0.5)
    assert reflected == pytest.approx(0.5)


def test_source_amplitude_scales_out():
    assert channel.s_from_voltage(0.5, 2.0, driven=False) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        channel.s_from_voltage(0.5, 0.0, driven=False)


# Loss at a frequency

def test_loss_of_ideal_attenuator_is_positive_6db():
    s21 = np.full(GRID.shape, 0.5 + 0j)
    assert channel.loss_db(GRID, s21) == pytest.approx(6.0206, abs=1e-3)


def test_loss_is_read_at_8ghz_not_elsewhere():
    # Magnitude falls linearly in dB, 0.25 dB per GHz
    s21 = 10 ** (-0.25 * GRID / 1e9 / 20)
    assert channel.loss_db(GRID, s21) == pytest.approx(2.0, abs=1e-6)
    assert channel.loss_db(GRID, s21, at=4e9) == pytest.approx(1.0, abs=1e-6)


def test_loss_outside_sweep_or_garbled_raises():
    s21 = np.full(GRID.shape, 0.5)
    with pytest.raises(ValueError):
        channel.loss_db(GRID[:10], s21[:10])
    bad = s21.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        channel.loss_db(GRID, bad)
    with pytest.raises(ValueError):
        channel.loss_db(GRID, s21[:-1])


# Inverse FFT pulse

def test_ifft_of_attenuator_is_half_the_pulse():
    spectrum = channel.trapezoid_spectrum(GRID)
    time, wave = channel.ifft_pulse(GRID, np.full(GRID.shape, 0.5 + 0j), spectrum)
    expected = 0.5 * channel.trapezoid_wave(time)
    assert np.max(wave) == pytest.approx(0.5, abs=0.01)

    # Allow for ripple at the corners, because the sweep stops at 200 GHz
    assert np.max(np.abs(wave - expected)) < 0.015


def test_ifft_delay_moves_pulse_later():
    delay = 30e-12
    transfer = np.exp(-2j * np.pi * GRID * delay)
    time, wave = channel.ifft_pulse(GRID, transfer, channel.trapezoid_spectrum(GRID))
    expected = channel.trapezoid_wave(time - delay)
    assert np.max(np.abs(wave - expected)) < 0.03
    centre = channel.PULSE_DELAY + (channel.UNIT_INTERVAL + channel.EDGE_TIME) / 2 + delay
    window = time < 1e-9
    centroid = np.sum(time[window] * wave[window]) / np.sum(wave[window])
    assert centroid == pytest.approx(centre, abs=1e-12)


def test_ifft_of_rc_matches_closed_form():
    tau = 20e-12
    transfer = 1 / (1 + 2j * np.pi * GRID * tau)
    time, wave = channel.ifft_pulse(GRID, transfer, channel.trapezoid_spectrum(GRID))
    expected = closed_form_rc_pulse(time, tau)
    window = time < 1e-9
    assert np.max(np.abs(wave[window] - expected[window])) < 0.01 * np.max(expected)


def test_ifft_rejects_grid_without_dc():
    shifted = GRID + 0.125e9
    with pytest.raises(ValueError):
        channel.ifft_pulse(shifted, np.ones(shifted.shape), channel.trapezoid_spectrum(shifted))


# Pulse error percentage

def test_pulse_error_is_zero_for_equal_waves():
    time = np.linspace(0, 1e-9, 2001)
    wave = channel.trapezoid_wave(time)
    assert channel.pulse_error_pct(time, wave, time, wave) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.03, 0.01), (0.01, 0.03), (-0.03, 0.01), (0.01, -0.03)])
def test_pulse_error_takes_largest_gap_in_either_order(first, second):
    time = np.linspace(0, 1e-9, 2001)
    wave = 0.4 * channel.trapezoid_wave(time)
    reference = wave.copy()
    reference[200] += first
    reference[1800] += second
    assert channel.pulse_error_pct(time, wave, time, reference) == pytest.approx(7.5, rel=1e-6)


def test_pulse_error_raises_on_flat_or_garbled_wave():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, np.zeros(101), time, np.zeros(101))
    wave = channel.trapezoid_wave(time)
    wave[5] = np.nan
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, wave, time, channel.trapezoid_wave(time))
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, channel.trapezoid_wave(time), time[:50],
                                channel.trapezoid_wave(time[:50]))


# AC table

def test_s_matrix_rejects_short_sweep(tmp_path):
    columns = 2 * len(channel.PORTS) ** 2
    path = tmp_path / "channel_ac.txt"
    header = " frequency" + " v(x)" * columns
    rows = "\n".join(" ".join(["%g" % f] + ["0.25"] * columns) for f in GRID[:100])
    path.write_text(header + "\n" + rows + "\n")
    with pytest.raises(channel.ChannelError):
        channel.read_s_matrix(path)


# Netlist generator

def test_committed_netlist_matches_generator():
    assert channel.NETLIST_PATH.read_text() == channel.channel_netlist()


def test_netlist_structure():
    text = channel.channel_netlist()
    lines = text.splitlines()
    assert "generated by model/channel.py" in lines[1].lower()
    assert lines[4] == ".subckt channel a1 a2 a3 b1 b2 b3 vss"
    elements = [line.split() for line in lines if line[:1] in "RLCK"]
    nets = {net for fields in elements if fields[0][0] in "RLC" for net in fields[1:3]}
    assert "eq" not in nets
    for fields in elements:
        if fields[0][0] == "R":
            assert fields[3].endswith("*rscale}")
        if fields[0][0] == "C":
            assert fields[3].endswith("*cscale}")
        if fields[0][0] == "L":
            assert "scale" not in fields[3]
    assert sum(fields[0].startswith("Lself_2_") for fields in elements) >= 20


def test_netlist_totals_per_line():
    parameters = channel.ChannelParameters()
    text = channel.channel_netlist(parameters)
    dc = [line for line in text.splitlines() if line.startswith("Rdc_2_")]
    total = sum(float(line.split("{")[1].split("*")[0]) for line in dc)
    assert total == pytest.approx(parameters.resistance_per_mm * parameters.length_mm)


def test_too_few_sections_raise():
    with pytest.raises(ValueError):
        channel.channel_netlist(channel.ChannelParameters(sections=10))


# ngspice runs

def test_channel_figures_at_tt(tmp_path):
    header = channel.write_header(tmp_path / "header.sp", "tt")
    figures = channel.channel_figures(header, channel.NETLIST_PATH, tmp_path / "run")
    assert 2.0 <= figures["channel_loss_db"] <= 2.3
    assert figures["pulse_fft_error_pct"] < 5
    index = np.argmin(np.abs(figures["victim"].f - 8e9))
    near = abs(figures["near_end"].s[index, 1, 0])
    far = abs(figures["far_end"].s[index, 1, 0])
    assert 0.02 < near < 0.1
    assert far < near


def test_channel_figures_without_channel_raises(tmp_path):
    header = channel.write_header(tmp_path / "header.sp", "tt")
    netlist = tmp_path / "empty.sp"
    netlist.write_text("* no channel here\n.subckt other a vss\nR1 a vss 50\n.ends other\n")
    with pytest.raises(channel.ChannelError):
        channel.channel_figures(header, netlist, tmp_path / "run")


def test_channel_figures_with_wrong_kit_raises(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* nokit\n.include /opt/pdk/nokit/models/nokit.pm\n.temp 25\n"
                      ".param vdd=0.7 rscale=1 cscale=1 wscale=1\n")
    with pytest.raises(channel.ChannelError):
        channel.channel_figures(header, channel.NETLIST_PATH, tmp_path / "run")


def test_figure_deck_prints_a_profile_after_each_analysis():
    print("checking that the channel deck profiles its AC and transient analyses")
    lines = channel._figure_deck("header.spice", "cells.spice").splitlines()
    for analysis, mark in (("ac lin", "echo done ac"), ("tran ", "echo done tran")):
        start = next(index for index, line in enumerate(lines) if line.startswith(analysis))
        assert lines[start + 1] == "rusage everything"
        assert lines[start + 2] == mark
