# Link model estimates

import numpy as np
import pytest

from model import estimate
from model.blocks import Pulse
from model.statistical import UI

STEP = 0.25e-12


def triangle(amplitude, centre, half_width=UI):
    time = np.arange(0.0, 6 * UI, STEP)
    return Pulse(time, amplitude * np.clip(1 - np.abs(time - centre) / half_width, 0, None))


def rates_with_runs(runs):
    rates = np.full(estimate.CODES, 0.4)
    for first, last in runs:
        rates[first:last + 1] = 1e-20
    return rates


# Training code choice

def test_lowest_run_is_taken_when_it_leaves_the_allowance():
    rates = rates_with_runs([(10, 30), (60, 90)])
    beyond = np.zeros(estimate.CODES, bool)
    assert estimate.choose_code(rates, beyond, allowance_ps=10.0, step_ps=1.0) == 20


def test_run_too_near_the_range_start_is_passed_over():
    rates = rates_with_runs([(0, 8), (60, 90)])
    beyond = np.zeros(estimate.CODES, bool)
    assert estimate.choose_code(rates, beyond, allowance_ps=10.0, step_ps=1.0) == 75


def test_codes_past_the_table_never_pass():
    rates = rates_with_runs([(100, 127)])
    beyond = np.arange(estimate.CODES) > 112
    with pytest.raises(ValueError):
        estimate.choose_code(rates, beyond, allowance_ps=10.0, step_ps=1.0)


def test_every_code_interpolates_and_flags_extrapolated_codes():
    offsets, beyond = estimate.every_code([0, 32, 64, 96], [100e-12, 164e-12, 228e-12, 292e-12])
    assert offsets[16] == pytest.approx(32e-12)
    assert offsets[127] == pytest.approx(254e-12)
    assert beyond.sum() == 31 and beyond[97] and not beyond[96]


# Jitter and margin

def test_jitter_doubles_a_tone_at_half_the_inverse_delay():
    assumptions = estimate.Assumptions(tx_tones_ps={2e9: 1.0, 4e9: 1.0})
    jitter = estimate.jitter_at(250e-12, 0.5, assumptions, rail_mv=4.0)
    assert jitter.tones[2e9] == pytest.approx(2e-12)
    assert jitter.tones[4e9] == pytest.approx(0.0, abs=1e-18)
    assert jitter.rail == pytest.approx(2e-12)
    assert jitter.random == pytest.approx(np.sqrt(jitter.tx_random ** 2 + 0.5e-12 ** 2 + 2e-12 ** 2))


def test_timing_margin_takes_every_term_once():
    class Eye:
        width = 40e-12
    assert estimate.timing_margin(Eye, 2e-12, -1.5e-12, 4e-12) == pytest.approx(32.5e-12)


# Own transmitter phase

def test_worst_own_phase_lands_on_the_victim_peak():
    victim = triangle(0.4, 2 * UI)
    quiet = triangle(0.0, 2 * UI)
    for own_peak, expected in [(2 * UI + 20e-12, UI - 20e-12), (2 * UI - 10e-12, 10e-12)]:
        pulses = {"victim": victim, "near1": quiet, "near3": quiet, "own": triangle(0.02, own_peak, UI / 8)}
        phase, openings = estimate.worst_phase(pulses, steps=16)
        # the own pulse is narrow, so it hurts most when one of its bits peaks at the victim's peak
        assert phase == pytest.approx(np.mod(expected, UI), abs=UI / 16)
        assert max(openings) - min(openings) > 0.01


# Spine taps and sort

def test_spine_tap_is_taken_for_each_lane():
    taps = -np.linspace(0.0, 40e-12, 17)
    assert estimate.spine_tap(0, taps) == 0.0
    assert estimate.spine_tap(16, taps) == pytest.approx(-40e-12)
    with pytest.raises(ValueError):
        estimate.spine_tap(3, taps[:9])


def test_sort_estimate_is_a_seeded_poisson_draw():
    assert estimate.sort_estimate(0.0) == 0
    assert estimate.sort_estimate(1e-9) == estimate.sort_estimate(1e-9)
    draws = [estimate.sort_estimate(1e-9, seed=seed) for seed in range(200)]
    assert np.mean(draws) == pytest.approx(6.4, rel=0.15)
    with pytest.raises(ValueError):
        estimate.sort_estimate(-1e-9)


# Lane file rows

def test_lane_file_rows_follow_the_bathtub_and_close_past_the_table():
    from types import SimpleNamespace

    from model import blocks, statistical

    victim = triangle(0.4, 2 * UI)
    mission = statistical.stat_eye(victim, [], estimate.eye_window(victim), 0.1)
    path = blocks.ClockPath(300e-12, 70e-12, 1e-12, np.zeros(17), 1e-12, 65e-12, True, True)
    drift = blocks.Drift(40, [0.7], [300e-12], per_mv=-0.5e-12, per_degc=0.3e-12)
    offsets, beyond = estimate.every_code([0, 32, 64, 96], [0.0, 48e-12, 96e-12, 144e-12])
    lanes = estimate.lane_file(SimpleNamespace(name="tt"), path, drift, offsets, beyond, mission, mission,
                               estimate.Assumptions(skew_ps_sigma=0.0)).lanes
    lane = lanes[0]
    assert -UI * 1e12 < lane.phase[0] <= 0
    assert np.all(np.diff(lane.phase) > 0)
    assert lane.phase[10] - lane.phase[0] == pytest.approx(15.0)
    at_centre = int(np.argmin(np.abs(lane.phase)))
    assert lane.mission[at_centre] == pytest.approx(-30)
    assert lane.mission[97:] == pytest.approx(np.full(31, np.log10(0.5)))
    assert lane.drift_ps_per_degc == pytest.approx(0.3) and lane.drift_ps_per_mv == pytest.approx(-0.5)


def test_allowed_rail_noise_leaves_exactly_the_target_margin():
    victim = triangle(0.6, 2 * UI)
    quiet = triangle(0.0, 2 * UI)
    pulses = {"victim": victim, "near1": quiet, "near3": quiet, "own": quiet}
    assumptions = estimate.Assumptions(slicer_offset_sigmas=0.0)
    rail = estimate.allowed_rail_noise(pulses, [], 0.6, 300e-12, 0.5, assumptions, 1e-12, 1e-12, 5e-12)
    jitter = estimate.jitter_at(300e-12, 0.5, assumptions, rail)
    margin = estimate.timing_margin(estimate.eye(victim, [], 0.6, jitter, assumptions), 1e-12, 1e-12, 5e-12)
    assert 0 < rail < 40
    assert margin == pytest.approx(estimate.MARGIN_TARGET_UI * UI, abs=1e-12)


def test_deck_pulses_one_driver_a_copy_with_the_switch_off():
    from types import SimpleNamespace

    from model import blocks

    corner = SimpleNamespace(header="header.sp", netlist="cells.sp", vdd=0.7, name="tt")
    lines, probes = blocks.pulse_deck(corner, [("near1", "near1"), ("loop", "loopback")])
    sources = [line for line in lines if line.startswith("Vnear1_") and "pwl(" in line]
    pulsed = [line for line in sources if len(line.split("pwl(")[1].split()) > 4]
    assert len(sources) == 4 and len(pulsed) == 1 and pulsed[0].startswith("Vnear1_near1 ")
    assert "Xnear1_lbs near1_lb_mid near1_lb_pad 0 vdd_rx vdd_rx 0 lb_switch" in lines
    assert "Xloop_lbs loop_lb_mid loop_lb_pad vdd_rx 0 vdd_rx 0 lb_switch" in lines
    assert any(line.startswith("Xnear1_pad_switch near1_lb_pad near1_rx vdd_rx 0 route ") for line in lines)
    assert probes == ["v(near1_rx)", "v(loop_rx)"]


# Budget at a given code

def test_sampling_offset_folds_into_one_ui_with_its_sign():
    assert estimate.sampling_offset(100e-12 + 3 * UI, 100e-12) == pytest.approx(0.0, abs=1e-18)
    assert estimate.sampling_offset(107e-12, 100e-12) == pytest.approx(7e-12)
    assert estimate.sampling_offset(93e-12 + 2 * UI, 100e-12) == pytest.approx(-7e-12)
    assert estimate.sampling_offset(100e-12 + 0.75 * UI, 100e-12) == pytest.approx(-0.25 * UI)


def test_centring_is_the_code_offset_or_half_a_step_whichever_is_larger():
    assert estimate.centring_error(-5e-12, 4.0) == pytest.approx(5e-12)
    assert estimate.centring_error(0.5e-12, 4.0) == pytest.approx(2e-12)
    assert estimate.centring_error(3e-12, 2.0) == pytest.approx(3e-12)


class FakeCorner:
    vdd = 0.6


def budget_base(source_to_pad):
    from model import blocks

    victim = triangle(0.6, 2 * UI)
    quiet = triangle(0.0, 2 * UI)
    pulses = {"victim": victim, "near1": quiet, "near3": quiet, "own": quiet, "loopback": victim}
    path = blocks.ClockPath(0.0, source_to_pad, 1e-12, np.zeros(17), 0.0, source_to_pad, True, True)
    assumptions = estimate.Assumptions(slicer_offset_sigmas=0.0, tx_tones_ps={2e9: 1.0, 4e9: 1.0})
    return {"pulses": pulses, "path": path, "offsets": np.zeros(estimate.CODES), "aggressors": [],
            "assumptions": assumptions, "step_ps": 2.0}


def drift_at(code, delay):
    from model import blocks

    return blocks.Drift(code, [0.7, 0.69], [delay, delay + 1e-12], sensitivity=-0.1e-12, per_mv=-0.2e-12,
                        per_degc=0.1e-12)


@pytest.fixture
def no_rail_search(monkeypatch):
    # The rail noise search has its own test and takes a dozen eyes
    monkeypatch.setattr(estimate, "allowed_rail_noise", lambda *arguments: 0.0)


def test_budget_at_a_centred_code_charges_half_a_step(no_rail_search):
    centre = estimate.eye(triangle(0.6, 2 * UI), [], 0.6, estimate.jitter_at(0.0, 0.1, budget_base(0.0)["assumptions"]),
                          budget_base(0.0)["assumptions"]).centre
    delay = 250e-12
    base = budget_base(centre - delay + 4 * UI)
    budget = estimate.budget_at(FakeCorner, None, base, 40, drift=drift_at(40, delay))
    assert budget["code"] == 40
    assert abs(budget["offset"]) < 0.5e-12
    assert budget["centring"] == pytest.approx(1e-12)
    assert budget["recentre"] == pytest.approx(3e-12)
    assert budget["jitter"].tones[2e9] == pytest.approx(2e-12)
    expected = budget["mission"].width - 1e-12 - 1e-12 - 3e-12
    assert budget["margin"] == pytest.approx(expected)


def test_budget_at_an_off_centre_code_charges_its_offset(no_rail_search):
    assumptions = budget_base(0.0)["assumptions"]
    centre = estimate.eye(triangle(0.6, 2 * UI), [], 0.6, estimate.jitter_at(0.0, 0.1, assumptions), assumptions).centre
    delay = 250e-12
    centred = estimate.budget_at(FakeCorner, None, budget_base(centre - delay), 40, drift=drift_at(40, delay))
    late = estimate.budget_at(FakeCorner, None, budget_base(centre - delay + 9e-12), 40, drift=drift_at(40, delay))
    assert late["offset"] == pytest.approx(centred["offset"] + 9e-12, abs=0.3e-12)
    assert centred["margin"] - late["margin"] == pytest.approx(9e-12 - 1e-12, abs=0.6e-12)


def test_budget_at_refuses_a_drift_from_another_code():
    with pytest.raises(ValueError):
        estimate.budget_at(FakeCorner, None, budget_base(0.0), 57, drift=drift_at(7, 250e-12))


def test_budget_for_the_lane_keeps_what_the_lane_file_reads(monkeypatch):
    assumptions = budget_base(0.0)["assumptions"]
    centre = estimate.eye(triangle(0.6, 2 * UI), [], 0.6, estimate.jitter_at(0.0, 0.1, assumptions), assumptions).centre
    delay = 250e-12
    monkeypatch.setattr(estimate, "allowed_rail_noise", lambda *arguments: 3.5)
    full = estimate.budget_at(FakeCorner, None, budget_base(centre - delay + 5e-12), 40, drift=drift_at(40, delay))

    # The lane's budget never searches the rail noise
    def refuse(*arguments):
        raise AssertionError("the lane's budget searched the rail noise")

    monkeypatch.setattr(estimate, "allowed_rail_noise", refuse)
    lane = estimate.budget_at(FakeCorner, None, budget_base(centre - delay + 5e-12), 40, drift=drift_at(40, delay),
                              margins=False)
    assert full["rail_allowed_mv"] == 3.5
    for name in ("bare", "rail_allowed_mv", "sort_rate", "sort_errors"):
        assert name not in lane
    assert lane["drift"] == full["drift"]
    assert lane["mission"].width == full["mission"].width
    assert lane["mission"].centre == full["mission"].centre
    assert np.array_equal(lane["mission"].bathtub, full["mission"].bathtub)
    assert np.array_equal(lane["loopback"].bathtub, full["loopback"].bathtub)
    assert lane["margin"] == full["margin"]
    assert lane["offset"] == pytest.approx(full["offset"]) and abs(lane["offset"]) > 4e-12
