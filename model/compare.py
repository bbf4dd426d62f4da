# Model pattern eye against the transistor lane

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import blocks, estimate, eye, statistical
from model.statistical import UI

STEP = 0.5e-12
SKIP = 16
SEARCH = 3e-9
NEIGHBOURS = ("near1", "near3", "own")


@dataclass
class Agreement:
    height_error_pct: float
    width_error_pct: float
    model: object
    transistor: object
    victim_start: float


def worst_own_phase(corner, folder, pulses=None):
    """Own-transmitter source offset from the victim's source edges, in [0, UI), that closes the eye most."""
    pulses = pulses or blocks.pulse_responses(corner, Path(folder) / "pulses")
    phase, openings = estimate.worst_phase(pulses)
    print(f"model: own-transmitter phase sweep, worst at {phase * 1e12:.1f} ps "
          f"(openings {min(openings) * 1e3:.1f} to {max(openings) * 1e3:.1f} mV)", flush=True)
    return phase


def victim_start(pulses, bits, found_start, grid_start, vdd):
    """Source time of victim bit 0 that puts the model's bit 0 at the slicer input where the lane's was found.

    The result is moved onto the neighbours' bit grid, since the lane lines their sources up with the
    victim's serialiser edges.
    """
    length = SKIP + 127 + 4
    time = np.arange(0.0, (length + 8) * UI + SEARCH, STEP)
    wave = pulses["victim"].baseline + statistical.superpose(pulses["victim"], bits[:length], 0.0, time)
    model_start = eye.find_data_delay(time, wave, bits[SKIP:SKIP + 127], UI, vdd / 2, SKIP * UI,
                                      SKIP * UI + SEARCH / 3) - SKIP * UI
    start = found_start - model_start
    return grid_start + UI * np.round((start - grid_start) / UI)


def model_wave(pulses, streams, starts, start, time):
    aggressors = [(pulses[name], streams[name], starts[name]) for name in NEIGHBOURS if name in streams]
    return statistical.pattern_wave(time, pulses["victim"], streams["victim"], start, aggressors,
                                    pulses["victim"].baseline)


def pattern_error_pct(model, transistor):
    if transistor <= 0:
        raise ValueError("the transistor eye is closed, so no agreement can be taken")
    return float(100 * abs(model - transistor) / transistor)


def lane_agreement(corner, folder, time, volts, streams, starts, eye_start, first, last, pulses=None):
    """Pattern eye of the model and of the transistor lane on the same bits, neighbours and phases.

    time, volts: the lane's slicer input; streams: victim bits and each neighbour's and the own
    transmitter's bits; starts: source time of bit 0 of each of those; eye_start, first, last: where the
    lane found bit 0 at the slicer input and the bits it folded.
    """
    pulses = pulses or blocks.pulse_responses(corner, Path(folder) / "pulses")
    transistor = eye.pattern_eye(time, volts, streams["victim"], UI, eye_start, first, last)

    # Model wave on the same bits, victim placed by correlation, neighbours at their own sources
    start = victim_start(pulses, np.asarray(streams["victim"]), eye_start, starts["near1"], corner.vdd)
    grid = np.arange(eye_start + (first - 1) * UI, eye_start + (last + 2) * UI, STEP)
    wave = model_wave(pulses, streams, starts, start, grid)
    model = eye.pattern_eye(grid, wave, streams["victim"], UI, eye_start, first, last)

    agreement = Agreement(pattern_error_pct(model.height, transistor.height),
                          pattern_error_pct(model.width_ui, transistor.width_ui), model, transistor, start)
    print(f"model: pattern eye {model.height * 1e3:.1f} mV, {model.width_ui:.3f} UI against the lane's "
          f"{transistor.height * 1e3:.1f} mV, {transistor.width_ui:.3f} UI", flush=True)
    print(f"model_height_error_pct = {agreement.height_error_pct:.2f}")
    print(f"model_width_error_pct = {agreement.width_error_pct:.2f}")
    return agreement
