# Link model estimates at one corner

from dataclasses import dataclass, field, replace

import numpy as np

from model import blocks, lanefile, statistical
from model.statistical import UI, Aggressor

SORT_BITS = 6.4e9
SORT_SEED = 6400
SKEW_SEED = 17
LANES = 17
CODES = 128
MARGIN_TARGET_UI = 0.25

# Supply sensitivity of the first-cut clock path at ss, in ps/mV. It serves only to place the
# training sweep before the trained code's own sensitivity is simulated.
FIRST_CUT_SENSITIVITY = 0.64


@dataclass
class Assumptions:
    """What the model assumes where no block simulation gives the figure."""
    tx_random_ps_rms: float = 0.3
    tx_bandwidth_hz: float = 8e9
    tx_tones_ps: dict = field(default_factory=lambda: {2e9: 1.0, 4e9: 1.0})
    rx_random_ps_rms: float = 0.5
    vdd_ck_noise_mv_rms: float = 2.0
    slicer_offset_mv_sigma: float = 12.0
    slicer_offset_sigmas: float = 3.0
    slicer_noise_mv_rms: float = 1.0
    recentre_degc: float = 10.0
    recentre_mv: float = 10.0
    skew_ps_sigma: float = 1.0
    drift_allowance_share: float = 0.1
    slicer_simulated: bool = False


@dataclass
class Jitter:
    delta_tau: float
    sensitivity_ps_per_mv: float
    tx_random: float
    tones: dict
    rx_random: float
    rail: float

    @property
    def random(self):
        return float(np.sqrt(self.tx_random ** 2 + self.rx_random ** 2 + self.rail ** 2))


def jitter_at(delta_tau, sensitivity_ps_per_mv, assumptions, rail_mv=None):
    """Sampling-time error: J_tx(t) - J_tx(t - dtau) + J_rx(t), and the vdd_ck noise through the path."""
    rail_mv = assumptions.vdd_ck_noise_mv_rms if rail_mv is None else rail_mv
    tx = statistical.untracked_random(assumptions.tx_random_ps_rms * 1e-12, assumptions.tx_bandwidth_hz, delta_tau)
    tones = {frequency: statistical.untracked_tone(amplitude * 1e-12, frequency, delta_tau)
             for frequency, amplitude in assumptions.tx_tones_ps.items()}
    return Jitter(delta_tau, sensitivity_ps_per_mv, tx, tones, assumptions.rx_random_ps_rms * 1e-12,
                  abs(sensitivity_ps_per_mv) * rail_mv * 1e-12)


def threshold(vdd, assumptions):
    return vdd / 2 + assumptions.slicer_offset_sigmas * assumptions.slicer_offset_mv_sigma * 1e-3


def eye_window(pulse):
    """One UI centred on the pulse's peak."""
    return float(pulse.time[np.argmax(pulse.volts)] - UI / 2)


def mission_aggressors(pulses, own_phase):
    return [Aggressor(pulses["near1"], 0.0), Aggressor(pulses["near3"], 0.0), Aggressor(pulses["own"], own_phase)]


def worst_phase(pulses, steps=16):
    """Own-transmitter phase that closes the peak-distortion eye most, over one UI."""
    victim = pulses["victim"]
    window = eye_window(victim) + np.linspace(0, UI, 64, endpoint=False)
    openings = []
    for phase in np.arange(steps) * UI / steps:
        aggressors = mission_aggressors(pulses, phase)
        openings.append(max(statistical.peak_distortion(victim, when, aggressors) for when in window))
    return float(np.argmin(openings) * UI / steps), openings


def eye(pulse, aggressors, vdd, jitter, assumptions):
    return statistical.stat_eye(pulse, aggressors, eye_window(pulse), threshold(vdd, assumptions),
                                noise=assumptions.slicer_noise_mv_rms * 1e-3, sigma=jitter.random,
                                tones=tuple(jitter.tones.values()))


def every_code(codes, delays):
    """Deskew delay over every code against code 0; codes past the table are extrapolated and flagged."""
    codes, delays = np.asarray(codes, float), np.asarray(delays, float)
    every = np.arange(CODES)
    slope = (delays[-1] - delays[-2]) / (codes[-1] - codes[-2])
    curve = np.interp(every, codes, delays)
    beyond = every > codes[-1]
    curve[beyond] = delays[-1] + slope * (every[beyond] - codes[-1])
    return curve - delays[0], beyond


def choose_code(rates, beyond, allowance_ps, step_ps):
    """Centre of the lowest-delay passing run whose centre leaves the allowance to both range ends."""
    passing = (rates <= statistical.TARGET_BER) & ~beyond
    spare = int(np.ceil(allowance_ps / max(step_ps, 1e-3)))
    top = int(np.flatnonzero(~beyond)[-1])
    index = 0
    while index < CODES:
        if passing[index]:
            end = index
            while end + 1 < CODES and passing[end + 1]:
                end += 1
            centre = (index + end) // 2
            if centre - spare >= 0 and centre + spare <= top:
                return centre
            index = end + 1
        else:
            index += 1
    raise ValueError("no passing run of codes leaves the drift allowance at both ends of the range")


def timing_margin(mission, centring, duty, drift):
    return mission.width - centring - abs(duty) - drift


def allowed_rail_noise(pulses, aggressors, vdd, delta_tau, sensitivity, assumptions, centring, duty, drift):
    """vdd_ck noise that leaves exactly the 0.25 UI timing margin, by bisection."""
    def margin(rail_mv):
        jitter = jitter_at(delta_tau, sensitivity, assumptions, rail_mv)
        return timing_margin(eye(pulses["victim"], aggressors, vdd, jitter, assumptions), centring, duty, drift)

    low, high = 0.0, 40.0
    if margin(low) < MARGIN_TARGET_UI * UI:
        return 0.0
    if margin(high) >= MARGIN_TARGET_UI * UI:
        return high
    for _ in range(12):
        middle = (low + high) / 2
        low, high = (middle, high) if margin(middle) >= MARGIN_TARGET_UI * UI else (low, middle)
    return low


def sort_estimate(rate, bits=SORT_BITS, seed=SORT_SEED):
    """Errors counted in a sort run, as a seeded Poisson draw on the loopback error rate."""
    return int(np.random.default_rng(seed).poisson(rate * bits))


def run(corner, folder, assumptions=None, slicer=None, table=None, margins=True):
    """Block simulations at the corner, then every estimate of the model.

    slicer, where given, runs the slicer's own offset and noise simulations and returns the offset
    sigma and the input-referred noise in volts, which then replace the assumed values, or None
    when those runs failed. table, where given, returns the deskew line's codes and delays.
    margins=False leaves out what only the model's own rows read (see budget_at); the lane file
    is the same either way.
    """
    assumptions = assumptions or Assumptions()
    folder.mkdir(parents=True, exist_ok=True)

    # Pulse responses, the clock path at code 0, the deskew table and the slicer
    extra = {"slicer": lambda: slicer(folder / "slicer")} if slicer else {}
    results = blocks.simulate_all(corner, folder, extra, table)
    pulses, path, (codes, delays) = results["pulses"], results["marker"], results["table"]
    if results.get("slicer"):
        sigma, noise = results["slicer"]
        assumptions = replace(assumptions, slicer_offset_mv_sigma=sigma * 1e3, slicer_noise_mv_rms=noise * 1e3,
                              slicer_simulated=True)
    offsets, beyond = every_code(codes, delays)
    step_ps = float(np.max(np.diff(delays) / np.diff(codes))) * 1e12
    print(f"model: at code 0, dtau {path.delta_tau * 1e12:.2f} ps, source to pad {path.source_to_pad * 1e12:.2f} ps, "
          f"duty error {path.duty_error * 1e12:.2f} ps", flush=True)

    # Mission eye with the jitter at code 0, only to place the sampling phases for training
    own_phase, _ = worst_phase(pulses)
    aggressors = mission_aggressors(pulses, own_phase)
    first = jitter_at(path.delta_tau, FIRST_CUT_SENSITIVITY, assumptions)
    mission = eye(pulses["victim"], aggressors, corner.vdd, first, assumptions)
    sampling = path.source_to_pad + path.delta_tau + offsets
    rates = statistical.bathtub_at(mission, sampling)
    allowance = assumptions.drift_allowance_share * path.delta_tau * 1e12
    code = choose_code(rates, beyond, allowance, step_ps)
    print(f"model: own choice of code {code}, predicted dtau {(path.delta_tau + offsets[code]) * 1e12:.2f} ps",
          flush=True)

    # Timing budget at the model's own code
    base = {"pulses": pulses, "path": path, "codes": codes, "delays": delays, "offsets": offsets,
            "own_phase": own_phase, "aggressors": aggressors, "assumptions": assumptions, "step_ps": step_ps}
    budget = budget_at(corner, folder / "drift", base, code, margins=margins)

    # Lane file over the 17 data lanes
    lanes = lane_file(corner, path, budget["drift"], offsets, beyond, budget["mission"], budget["loopback"],
                      assumptions)
    return {**base, **budget, "lanes": lanes}


def sampling_offset(sampling, centre):
    """Sampling instant against the nearest eye centre, folded into one UI."""
    return float(np.mod(sampling - centre + UI / 2, UI) - UI / 2)


def centring_error(offset, step_ps):
    """The code's own distance from the eye centre, and never less than half the largest step."""
    return max(abs(offset), step_ps * 1e-12 / 2)


def budget_at(corner, folder, base, code, drift=None, margins=True):
    """Drift, untracked jitter, centring and margin with the clock path at one deskew code.

    base holds the block figures that run() returns; drift, where given, is the clock path's
    drift already measured at this code, which is then not simulated again. margins=False skips
    the eye without jitter, the rail noise search and the sort estimate, which only the model's
    rows read, and keeps the drift, the mission eye and the loopback eye that the lane file needs.
    """
    path, pulses, assumptions = base["path"], base["pulses"], base["assumptions"]
    aggressors, offsets, step_ps = base["aggressors"], base["offsets"], base["step_ps"]

    # Drift at the code across supply and temperature
    if drift is None:
        path = replace(path, code=code)
        drift = blocks.measure_drift(corner, folder, path, path.delta_tau + offsets[code])
    elif drift.code != code:
        raise ValueError(f"the drift given was measured at code {drift.code}, not {code}")
    delta_tau = drift.delays[0]
    sensitivity = abs(drift.sensitivity) * 1e12
    jitter = jitter_at(delta_tau, sensitivity, assumptions)

    # Mission eye, the code's place in it and the timing budget
    mission = eye(pulses["victim"], aggressors, corner.vdd, jitter, assumptions)
    offset = sampling_offset(path.source_to_pad + delta_tau, mission.centre)
    centring = centring_error(offset, step_ps)
    recentre = abs(drift.per_degc) * assumptions.recentre_degc + abs(drift.per_mv) * assumptions.recentre_mv
    margin = timing_margin(mission, centring, path.duty_error, recentre)
    print(f"model: at code {code}, dtau {delta_tau * 1e12:.2f} ps, {offset * 1e12:+.2f} ps from the eye centre, "
          f"margin {margin / UI:.4f} UI", flush=True)

    # Loopback eye with its own clock delay
    loop_delta_tau = delta_tau + path.clkrx_loopback_extra
    loop_jitter = jitter_at(loop_delta_tau, sensitivity, assumptions)
    loopback = eye(pulses["loopback"], [], corner.vdd, loop_jitter, assumptions)
    budget = {"code": code, "drift": drift, "jitter": jitter, "mission": mission, "offset": offset,
              "centring": centring, "recentre": recentre, "margin": margin, "loop_delta_tau": loop_delta_tau,
              "loopback": loopback}
    if not margins:
        return budget

    # Eye without jitter, rail noise allowed, and the count over the sort run
    bare = statistical.stat_eye(pulses["victim"], aggressors, eye_window(pulses["victim"]),
                                threshold(corner.vdd, assumptions), noise=assumptions.slicer_noise_mv_rms * 1e-3)
    rail = allowed_rail_noise(pulses, aggressors, corner.vdd, delta_tau, sensitivity, assumptions, centring,
                              path.duty_error, recentre)
    sort_rate = max(float(statistical.bathtub_at(loopback, loopback.centre + centring)),
                    float(statistical.bathtub_at(loopback, loopback.centre - centring)))
    return {**budget, "bare": bare, "rail_allowed_mv": rail, "sort_rate": sort_rate,
            "sort_errors": sort_estimate(sort_rate)}


def spine_tap(lane, taps):
    """Spine delay at a data lane's tap against lane 0, whose tap the clock path above simulates."""
    if len(taps) != LANES:
        raise ValueError(f"the spine gives {len(taps)} taps, not one for each of the {LANES} lanes")
    return float(taps[lane])


# The lane at the far end of a spine arm, which the transistor lane run simulates
VICTIM_LANE = 0


def lane_file(corner, path, drift, offsets, beyond, mission, loopback, assumptions):
    """Rows of the lane file: sampling phase and error rates at every code for each data lane."""
    rng = np.random.default_rng(SKEW_SEED)
    skews = rng.normal(0.0, assumptions.skew_ps_sigma * 1e-12, LANES)

    # Give lane 0 no trace skew, because the transistor lane simulates it with none
    skews[VICTIM_LANE] = 0.0
    closed = lanefile.log_rate(0.5)
    lanes = []
    for index in range(LANES):
        tap = spine_tap(index, path.taps)
        sampling = path.source_to_pad + path.delta_tau + offsets + tap - skews[index]
        looped = (path.loopback_source_to_pad + path.delta_tau + path.clkrx_loopback_extra + offsets + tap)

        # Phase against the earliest eye centre at or after code 0's sampling instant
        reference = mission.centre + UI * np.ceil((sampling[0] - mission.centre) / UI)
        phase = (sampling - reference) * 1e12
        rates = lanefile.log_rate(statistical.bathtub_at(mission, sampling))
        loop_rates = lanefile.log_rate(statistical.bathtub_at(loopback, looped))
        rates[beyond], loop_rates[beyond] = closed, closed
        lanes.append(lanefile.Lane(skews[index] * 1e12, tap * 1e12, drift.per_degc * 1e12, drift.per_mv * 1e12,
                                   phase, rates, loop_rates))
    return lanefile.LaneFile(corner.name, lanes)
