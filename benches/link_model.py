"""Link model bench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, channel, estimate, eye, lanefile, logic, ngspice, prbs, statistical  # noqa: E402
from model.statistical import UI  # noqa: E402

PATTERN_BITS = 254
SEEDS = {"victim": 0x7F, "near1": 0x35, "near3": 0x5A, "own": 0x1B}

# The slicer bench's first ten mismatch seeds, which keep its offset search to a third of the
# slicer bench's time while the model reruns it at every corner
SLICER_SEEDS = tuple(range(1, 11))


def pattern_eye(figures, vdd):
    """PRBS7 on the victim and its neighbours, the own transmitter at its worst phase, folded."""
    pulses = figures["pulses"]
    streams = {name: prbs.prbs7(PATTERN_BITS, seed) for name, seed in SEEDS.items()}
    starts = {"victim": 0.0, "near1": 0.0, "near3": 0.0, "own": figures["own_phase"]}
    aggressors = [(pulses[name], streams[name], starts[name]) for name in ("near1", "near3", "own")]
    time = np.arange(0.0, (PATTERN_BITS + 4) * UI, 0.5e-12)
    wave = statistical.pattern_wave(time, pulses["victim"], streams["victim"], 0.0, aggressors,
                                    pulses["victim"].baseline)
    delay = float(pulses["victim"].time[np.argmax(pulses["victim"].volts)]) - UI / 2
    return eye.pattern_eye(time, wave, streams["victim"], UI, delay, 16, PATTERN_BITS - 8)


def write_bathtub(path, mission, bare, loopback):
    offsets = np.linspace(-0.5, 0.5, 201)
    columns = [offsets] + [lanefile.log_rate(statistical.bathtub_at(stat, stat.centre + offsets * UI))
                           for stat in (mission, bare, loopback)]
    np.savetxt(path, np.column_stack(columns), fmt="%.4f", header="offset_ui mission mission_without_jitter loopback")


def slicer_figures(corner):
    """Offset sigma over the fixed seeds and input-referred noise, from the slicer bench's own decks."""
    import slicer

    def simulate(folder):
        print(f"model: slicer offset and noise at {corner.name}", flush=True)
        offset = slicer.offset_sigma(corner.header, corner.netlist, folder / "offset", corner.vdd,
                                     seeds=SLICER_SEEDS, jobs=1)
        noise = slicer.input_noise(corner.header, corner.netlist, folder / "noise", corner.vdd)
        if offset["offset_sigma"] is None or not np.isfinite(offset["offset_sigma"]):
            raise ValueError("the slicer offset run found no offset sigma")
        return offset["offset_sigma"], noise["noise_rms"]

    return simulate


def deskew_tables(corner):
    """Delay of the deskew line at the first and last code of every coarse tap, from the deskew bench's deck."""
    import deskew

    def simulate(folder):
        codes = sorted({code for tap in range(0, 128, 8) for code in (tap, tap + 7)})
        print(f"model: deskew delay at {len(codes)} codes", flush=True)
        table = deskew.delay_table(codes, Path(folder))
        delays = [table[code] for code in codes]
        print("model: deskew delay " + ", ".join(f"{code}: {delay * 1e12:.1f}"
                                                  for code, delay in zip(codes[::4], delays[::4])) + " ps", flush=True)
        return codes, delays

    return simulate


def train(corner, folder, margins):
    """Block simulations, the model at its own code, the lane file and the logic trained on it."""
    result = estimate.run(corner, folder / "model", slicer=slicer_figures(corner), table=deskew_tables(corner),
                          margins=margins)

    # Lane file for the logic
    written = lanefile.write(folder / "lane_file.txt", result["lanes"],
                             f"written by model/lanefile.py from the link model at {corner.name}, run folder {folder}")
    lanefile.read(written)
    print(f"link: lane file {written}", flush=True)

    # Train both dies' logic on the lane file
    training = logic.train_on_logic(written, folder / "logic")
    print("link: sort counters read by the training code, lanes 0 to 15: "
          + " ".join(str(training.sort_counts[lane]) for lane in sorted(training.sort_counts)), flush=True)
    print(f"link: the logic trained lane {estimate.VICTIM_LANE} at code {training.codes[estimate.VICTIM_LANE]}, "
          f"the model's own choice is code {result['code']}", flush=True)
    return result, training


def lane_settings(folder):
    """The model as far as the lane run needs it: the logic's code, the own phase and the pulses.

    The lane file and the code are the same as in main(). Channel figures, the budget at the
    logic's code, the bathtub and the pattern eye are left out, because only the model's rows read them.
    """
    corner = blocks.Corner.from_environment()
    return train(corner, Path(folder), margins=False)


def main(folder):
    corner = blocks.Corner.from_environment()
    folder = Path(folder)

    # Channel figures
    print(f"link: channel figures at {corner.name}", flush=True)
    figures = channel.channel_figures(corner.header, corner.netlist, folder / "channel")
    print(f"channel_loss_db = {figures['channel_loss_db']:.4f}")
    print(f"pulse_fft_error_pct = {figures['pulse_fft_error_pct']:.4f}")

    # Block simulations, the model and the logic's training
    result, training = train(corner, folder, margins=True)
    path, assumptions = result["path"], result["assumptions"]
    code = training.codes[estimate.VICTIM_LANE]

    # Timing budget at the logic's code, which the product runs; the model's own drift serves where they agree
    own = result["drift"] if code == result["code"] else None
    budget = estimate.budget_at(corner, folder / "model" / "logic_drift", result, code, drift=own)
    drift, jitter, mission, bare, loopback = (budget[name] for name in ("drift", "jitter", "mission", "bare",
                                                                          "loopback"))
    rail_noise = jitter.rail

    # Bathtubs for the plot, from the eye centre
    write_bathtub(folder / "bathtub.txt", mission, bare, loopback)

    # Pattern eye on PRBS7 with the own transmitter at its worst phase
    pattern = pattern_eye(result, corner.vdd)

    # Assumptions, then the timing budget term by term
    print(f"link: assumed S_tx: {assumptions.tx_random_ps_rms} ps rms white to "
          f"{assumptions.tx_bandwidth_hz / 1e9:g} GHz, tones "
          + ", ".join(f"{amplitude} ps peak at {frequency / 1e9:g} GHz"
                      for frequency, amplitude in assumptions.tx_tones_ps.items()), flush=True)
    print(f"link: assumed receive clock path jitter {assumptions.rx_random_ps_rms} ps rms, vdd_ck noise "
          f"{assumptions.vdd_ck_noise_mv_rms} mV rms, {assumptions.recentre_degc:g} C and "
          f"{assumptions.recentre_mv:g} mV since the last recentre", flush=True)
    print(f"link: slicer offset {assumptions.slicer_offset_sigmas:g} x {assumptions.slicer_offset_mv_sigma:.2f} mV, "
          f"noise {assumptions.slicer_noise_mv_rms:.3f} mV rms, "
          + ("from the slicer's simulations" if assumptions.slicer_simulated else "assumed"), flush=True)
    print(f"link: budget at 1e-12 at code {code}: width without jitter {bare.width * 1e12:.2f} ps, with jitter "
          f"{mission.width * 1e12:.2f} ps, centring {budget['centring'] * 1e12:.2f} ps, duty "
          f"{abs(path.duty_error) * 1e12:.2f} ps, drift {budget['recentre'] * 1e12:.2f} ps, margin "
          f"{budget['margin'] * 1e12:.2f} ps", flush=True)
    print(f"link: at the model's own code {result['code']} the margin would be {result['margin'] / UI:.4f} UI",
          flush=True)
    print(f"link: sort run, loopback rate {budget['sort_rate']:.3g} a bit", flush=True)

    print(f"delta_tau_ps = {drift.delays[0] * 1e12:.3f}")
    print(f"logic_code = {code}")
    print(f"model_code = {result['code']}")
    print(f"model_code_margin_ui = {result['margin'] / UI:.4f}")
    print(f"clock_duty_error_ps = {abs(path.duty_error) * 1e12:.3f}")
    print(f"supply_sensitivity_ps_per_mv = {abs(drift.sensitivity) * 1e12:.4f}")
    print(f"vdd_ck_noise_allowed_mv_rms = {budget['rail_allowed_mv']:.3f}")
    print(f"vdd_ck_noise_jitter_ps_rms = {rail_noise * 1e12:.4f}")
    print(f"tx_jitter_untracked_random_ps_rms = {jitter.tx_random * 1e12:.4f}")
    print(f"tx_jitter_untracked_2ghz_ps = {jitter.tones[2e9] * 1e12:.4f}")
    print(f"tx_jitter_untracked_4ghz_ps = {jitter.tones[4e9] * 1e12:.4f}")
    print(f"random_jitter_ps_rms = {jitter.random * 1e12:.4f}")
    print(f"eye_centre_offset_ps = {budget['offset'] * 1e12:.3f}")
    print(f"centring_error_ps = {budget['centring'] * 1e12:.3f}")
    print(f"drift_ps_per_degc = {drift.per_degc * 1e12:.4f}")
    print(f"drift_ps_per_mv = {drift.per_mv * 1e12:.4f}")
    print(f"drift_since_recentre_ps = {budget['recentre'] * 1e12:.3f}")
    print(f"own_phase_worst_ps = {result['own_phase'] * 1e12:.2f}")
    print(f"pattern_eye_height_mv = {pattern.height * 1e3:.2f}")
    print(f"pattern_eye_width_ui = {pattern.width_ui:.4f}")
    print(f"stat_eye_height_mv = {mission.height * 1e3:.2f}")
    print(f"stat_eye_width_ui = {mission.width / UI:.4f}")
    print(f"timing_margin_ui = {budget['margin'] / UI:.4f}")
    print(f"loopback_delta_tau_ps = {budget['loop_delta_tau'] * 1e12:.3f}")
    print(f"loopback_stat_eye_height_mv = {loopback.height * 1e3:.2f}")
    print(f"loopback_stat_eye_width_ui = {loopback.width / UI:.4f}")
    print(f"cold_training_us = {training.cold_training_us:.3f}")
    print(f"wake_us = {training.wake_us:.3f}")
    print(f"recentre_us = {training.recentre_us:.3f}")
    print(f"sort_sequence_us = {training.sort_us:.3f}")
    print(f"sort_failed_lanes = {sum(not passed for passed in training.sort_pass.values())}")
    print(f"sort_errors = {budget['sort_errors']}")
    print(f"sort_bits = {estimate.SORT_BITS:.4g}")
    print(f"slicer_offset_sigma_mv = {assumptions.slicer_offset_mv_sigma:.3f}")
    print(f"slicer_noise_mv_rms = {assumptions.slicer_noise_mv_rms:.4f}")
    print(f"slicer_simulated = {int(assumptions.slicer_simulated)}")
    return result, training
