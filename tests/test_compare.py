# Model pattern eye against a lane wave

from types import SimpleNamespace

import numpy as np
import pytest

from model import compare, prbs, statistical
from model.blocks import Pulse
from model.statistical import UI

STEP = 0.25e-12
CORNER = SimpleNamespace(vdd=0.7, name="tt")


def smooth(amplitude, peak, half_width=UI):
    time = np.arange(0.0, 8 * UI, STEP)
    shape = np.cos(np.clip((time - peak) / half_width, -1, 1) * np.pi / 2) ** 2
    return Pulse(time, amplitude * shape)


def pulses():
    return {"victim": smooth(0.6, 100e-12), "near1": smooth(0.04, 90e-12, UI / 2),
            "near3": smooth(0.02, 90e-12, UI / 2), "own": smooth(0.0, 90e-12)}


def lane_case(victim_source):
    streams = {"victim": prbs.prbs7(224, 0x7F), "near1": prbs.prbs7(240, 0x35),
               "near3": prbs.prbs7(240, 0x5A), "own": prbs.prbs7(240, 0x1B)}
    starts = {"near1": 0.3e-9, "near3": 0.3e-9, "own": 0.3e-9 + UI / 2}
    time = np.arange(0.0, 16e-9, 0.5e-12)
    volts = compare.model_wave(pulses(), streams, starts, victim_source, time)
    return time, volts, streams, starts


def test_model_agrees_with_a_lane_built_from_its_own_pulses(tmp_path):
    source = 0.3e-9 + 8 * UI
    time, volts, streams, starts = lane_case(source)
    eye_start = source + 100e-12 - UI / 2
    found = compare.lane_agreement(CORNER, tmp_path, time, volts, streams, starts, eye_start, 40, 200, pulses())
    assert found.victim_start == pytest.approx(source)
    assert found.height_error_pct < 0.5 and found.width_error_pct < 0.5


@pytest.mark.parametrize("lit, expected", [("near1", 0.04), ("near3", 0.02)])
def test_each_neighbour_uses_its_own_pulse_and_stream(lit, expected):
    streams = {name: np.zeros(20, np.uint8) for name in ("victim", "near1", "near3", "own")}
    streams[lit][5] = 1
    starts = {"near1": 1e-9, "near3": 1e-9, "own": 1e-9}
    peak = np.array([1e-9 + 5 * UI + 90e-12])
    assert compare.model_wave(pulses(), streams, starts, 0.0, peak) == pytest.approx([expected])


def test_error_is_relative_to_the_transistor_eye():
    assert compare.pattern_error_pct(0.44, 0.40) == pytest.approx(10.0)
    assert compare.pattern_error_pct(0.36, 0.40) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        compare.pattern_error_pct(0.3, 0.0)


def test_lane_wave_without_the_bits_raises(tmp_path):
    source = 0.3e-9 + 8 * UI
    time, volts, streams, starts = lane_case(source)
    with pytest.raises(ValueError):
        compare.lane_agreement(CORNER, tmp_path, time, np.zeros_like(volts), streams, starts,
                               source, 40, 200, pulses())
