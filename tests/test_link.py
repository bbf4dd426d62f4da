# Transmit calibration of the lane bench

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import link  # noqa: E402

VDD = 0.7
STEP = 0.1e-12
STOP = link.CALIBRATION_STOP


def square(period, first_rise, stop=STOP):
    """A 0 to VDD square wave with 10 ps ramps, first rising at first_rise."""
    time = np.arange(0.0, stop, STEP)
    phase = np.mod(time - first_rise, period)
    ramp = 10e-12
    volts = np.where(phase < ramp, phase / ramp, np.where(phase < period / 2, 1.0,
                     np.where(phase < period / 2 + ramp, 1 - (phase - period / 2) / ramp, 0.0)))
    volts[time < first_rise] = 0.0
    return time, VDD * volts


def probe_step(delay, kick=True):
    """Probe inverter output rising delay after the step's midpoint, with a power-up kick at the start."""
    time = np.arange(0.0, STOP, STEP)
    crossing = link.INVERTER_PROBE + link.EDGE / 2 + delay
    volts = VDD * np.clip((time - crossing) / 10e-12 + 0.5, 0.0, 1.0)
    if kick:
        volts[(time > 0.05e-12) & (time < 1e-12)] = 0.9 * VDD
    return time, volts


def waves(serial_first=0.4e-9, ck2_first=0.2e-9, delay=5e-12):
    return {"v(ck2)": square(link.WORD_PERIOD, ck2_first),
            "v(xclocklane.xclock.q)": square(2 * link.UI, serial_first),
            "v(probe)": probe_step(delay)}


def test_inverter_delay_known_answer_past_the_kick():
    calibration = link.transmit_timing(waves(delay=5e-12), VDD)
    assert calibration.inverter_delay == pytest.approx(5e-12, abs=0.05e-12)
    later = link.transmit_timing(waves(delay=12e-12), VDD)
    assert later.inverter_delay == pytest.approx(12e-12, abs=0.05e-12)


def test_edges_are_taken_after_reset_and_after_the_serialiser_settles():
    calibration = link.transmit_timing(waves(), VDD)
    assert calibration.ck2_edges[0] > link.TX_RESET_RELEASE + 4 * link.CLOCK_PERIOD
    assert np.all(np.diff(calibration.ck2_edges) == pytest.approx(link.WORD_PERIOD, abs=0.2e-12))
    assert calibration.serial_edges[0] > link.SERIAL_SETTLED
    assert calibration.serial_edges[0] - link.SERIAL_SETTLED < link.UI

    # both directions of the serialiser count, one UI apart
    assert np.diff(calibration.serial_edges) == pytest.approx(np.full(len(calibration.serial_edges) - 1, link.UI),
                                                              abs=0.2e-12)
    assert len(calibration.serial_edges) >= 8


def test_calibration_window_holds_eight_serialiser_edges():
    assert (link.CALIBRATION_STOP - link.SERIAL_SETTLED) / link.UI >= 9


def test_missing_probe_fails():
    partial = waves()
    del partial["v(probe)"]
    with pytest.raises(ValueError):
        link.transmit_timing(partial, VDD)


def test_quiet_serialiser_fails():
    quiet = waves()
    time = quiet["v(xclocklane.xclock.q)"][0]
    quiet["v(xclocklane.xclock.q)"] = (time, np.zeros_like(time))
    with pytest.raises(ValueError):
        link.transmit_timing(quiet, VDD)


def test_probe_that_never_switches_after_its_step_fails():
    stuck = waves()
    time = stuck["v(probe)"][0]
    volts = np.zeros_like(time)
    volts[(time > 0.05e-12) & (time < 1e-12)] = 0.9 * VDD
    stuck["v(probe)"] = (time, volts)
    with pytest.raises(ValueError):
        link.transmit_timing(stuck, VDD)


def test_calibration_deck_leaves_out_the_receive_clock_path():
    class Corner:
        header = Path("header.spice")
        netlist = Path("cells.spice")
        vdd = VDD
        name = "tt"

    deck = link.calibration_deck(Corner, link.CALIBRATION_STOP, link.CALIBRATION_PROBES)
    assert "Xclocklane" in deck and "Xtxclk" in deck
    for cell in ("dsk_line", "ckgen", "strongarm", "rxdiv"):
        assert f" {cell}\n" not in deck
    assert f"{link.CALIBRATION_STOP:.5e} uic" in deck


def test_calibration_runs_beside_the_model_part(monkeypatch, tmp_path):
    started = []

    def calibrate(corner, folder):
        started.append("calibration")
        return "calibration"

    def lane_settings(folder):
        started.append("model")
        return 26, 58e-12, {"victim": None}

    monkeypatch.setattr(link, "calibrate", calibrate)
    monkeypatch.setattr(link, "lane_settings", lane_settings)

    class Corner:
        folder = tmp_path

    print("checking that prepare returns the model's settings and the calibration")
    assert link.prepare(Corner, tmp_path) == (26, 58e-12, {"victim": None}, "calibration")
    assert sorted(started) == ["calibration", "model"]


def test_failed_calibration_beside_the_model_part_fails(monkeypatch, tmp_path):
    def calibrate(corner, folder):
        raise ValueError("the transmit clocks or the clock lane do not toggle after reset")

    monkeypatch.setattr(link, "calibrate", calibrate)
    monkeypatch.setattr(link, "lane_settings", lambda folder: (26, 0.0, {}))

    class Corner:
        folder = tmp_path

    print("checking that a failed calibration fails the lane's preparation")
    with pytest.raises(ValueError, match="do not toggle"):
        link.prepare(Corner, tmp_path)


def test_failed_model_part_fails_after_the_calibration_ends(monkeypatch, tmp_path):
    ended = []

    def calibrate(corner, folder):
        ended.append(True)
        return "calibration"

    def lane_settings(folder):
        raise ValueError("the slicer offset run found no offset sigma")

    monkeypatch.setattr(link, "calibrate", calibrate)
    monkeypatch.setattr(link, "lane_settings", lane_settings)

    class Corner:
        folder = tmp_path

    print("checking that a failed model part fails the lane's preparation")
    with pytest.raises(ValueError, match="offset sigma"):
        link.prepare(Corner, tmp_path)
    assert ended == [True]


def test_lane_decks_print_their_profile_after_the_run():
    print("checking that the lane and calibration decks end their transient with rusage")
    lines = link.deck_tail(2.75e-9, link.CALIBRATION_PROBES, "calibration")
    assert lines.index("rusage everything") == lines.index("run") + 1
