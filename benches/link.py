#!/usr/bin/env python3
"""Link bench"""

import argparse
import os
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bits as bitcheck  # noqa: E402
from model import blocks, channel, compare, energy, estimate, eye, logic, ngspice, prbs, timing, waveform  # noqa: E402
from model.run_time import RunTime  # noqa: E402

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 8 * UI
EDGE = 15e-12
SUPPLY_RAMP = 100e-12
MAX_STEP = "1p"

# Run plan: resets, settling and length
TX_RESET_RELEASE = 0.3e-9
RX_RESET_RELEASE = 3.0e-9
SETTLED = 3.5e-9
FIRST_LAUNCH = 0.5e-9
WORDS = 28

# Receiver timing
WORD_SAMPLE_DELAY = UI

# Seeds of the PRBS7 streams
SEEDS = {"victim": 0x7F, "near1": 0x35, "near3": 0x5A, "own": 0x1B}

# Transmit calibration. The lane is placed by the first word clock edge after 0.8 ns, the first
# clock lane serialiser edge after 2 ns and the probe step at 1 ns, so the run ends a dozen
# serialiser edges past 2 ns.
CALIBRATION_STOP = 2.75e-9
SERIAL_SETTLED = 2e-9
INVERTER_PROBE = 1.0e-9

# Energy shares: txclk serves 18 transmitters, the clock lane and its spine 16 data lanes
TXCLK_SHARE = 1 / 18
CLOCK_LANE_SHARE = 1 / 16

# Supplies: die A transmitters and clocks, die B data receiver, the lane's own deskew line and
# ckgen, then clkrx with the spine. The last two are one rail, vdd_ck, split to charge them apart.
SUPPLIES = ("tx", "agg", "txclk", "cktx", "rx", "ck", "ckspine", "bench")


Calibration = namedtuple("Calibration", "ck2_edges serial_edges inverter_delay")
LaneRun = namedtuple("LaneRun", "waves streams starts launches stop code")
EyeWindow = namedtuple("EyeWindow", "opening start first last")

# Saved waves of the lane run and the supplies charged to the data lane
CHARGED = ("tx", "rx", "ck", "txclk", "cktx", "ckspine")
CALIBRATION_PROBES = ["v(ck2)", "v(xclocklane.xclock.q)", "v(probe)"]
LANE_PROBES = (["v(xlane.rx_v)", "v(word_clk)"] + [f"v(q{bit})" for bit in range(8)]
               + ["v(xlane.xrx.ck)", "v(xlane.xrx.ckb)", "v(xlane.xclocklane.rx_c)"]
               + [f"i(vdd_{supply})" for supply in CHARGED])


class Corner:
    """The corner that signoff set up for this run."""

    def __init__(self):
        needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"link: {', '.join(missing)} not set; run this bench through signoff")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "corner")


def pwl(name, node, levels, times, edge=EDGE):
    """A PWL source that steps to levels[k] at times[k], with real edges."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, level)]
    text = " ".join(f"{time:.5e} {level:.4g}" for time, level in points)
    return f"V{name} {node} 0 pwl({text})"


def driven(name, node, levels, times, vdd):
    """A bench signal through a kit inverter, so the block sees a real edge and source impedance."""
    return [pwl(name, f"{node}_src", [vdd - level for level in levels], times),
            f"Xinv_{name} 0 vdd_bench {node}_src {node} INVx2_ASAP7_75t_R"]


def serial(name, node, bits, start, vdd):
    """A serial stream, bit k from start + k UI."""
    times = [0.0] + [start + k * UI for k in range(len(bits))]
    return driven(name, node, [vdd * bits[0]] + [vdd * bit for bit in bits], times, vdd)


def word_sources(prefix, stream, launches, vdd):
    """Eight word inputs, word k launched at launches[k]."""
    words = stream.reshape(-1, 8)
    lines = []
    for bit in range(8):
        levels = [vdd * words[0, bit]] + [vdd * word[bit] for word in words]
        lines += driven(f"{prefix}{bit}", f"{prefix}{bit}", levels, [0.0] + list(launches), vdd)
    return lines


def clock_source(vdd, stop):
    """The 8 GHz transmit clock through 50 ohm, first rising edge at half a period."""
    times, levels, time, level = [0.0], [0.0], CLOCK_PERIOD / 2, vdd
    while time < stop:
        times.append(time)
        levels.append(level)
        time, level = time + CLOCK_PERIOD / 2, vdd - level
    return [pwl("ck8", "ck8_src", levels, times), "Rck8 ck8_src ck8_in 50"]


def deck_head(corner, title, levels):
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{ROOT / "cells" / "levels" / level}.sp"' for level in levels]

    # supplies, one a domain for energy, ramped from zero so that the run starts from power-up
    for supply in SUPPLIES:
        lines.append(f"Vdd_{supply} vdd_{supply} 0 pwl(0 0 {SUPPLY_RAMP:.4e} {corner.vdd:.4g})")
    lines += clock_source(corner.vdd, 30e-9)
    lines += driven("txrst", "tx_rstb", [0, corner.vdd], [0, TX_RESET_RELEASE], corner.vdd)
    return lines


def deck_tail(stop, probes, name):
    return [f".tran {MAX_STEP} {stop:.5e} uic", ".control", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=8", "run", "rusage everything",
            f"wrdata {name}.txt " + " ".join(probes), ".endc", ".end"]


def calibration_deck(corner, stop, probes):
    """The transmit clock and the clock lane, whose serialiser stands for the victim's."""
    vdd = corner.vdd
    lines = deck_head(corner, "Transmit calibration", ["txclk", "ser8", "tx_lane", "clock_lane"])
    lines += ["Xtxclk ck8_in tx_rstb ck8 ck8b ck4 ck4b ck2 ck2b vdd_txclk 0 txclk",
              "Xvictim_load ck8 ck8b ck4 ck4b ck2 ck2b vdd_txclk 0 ckload",
              "Xnear_load ck8 ck8b ck4 ck4b ck2 ck2b vdd_txclk 0 ckload"]

    # Clock lane to the far tap of the spine, receiver enabled. The deskew line, ckgen and the slicer and
    # divider loads are left out, because the lane takes only transmit-side edges from this run.
    lines.append("Xclocklane ck8 ck8b ck4 ck4b ck2 ck2b 0 0 vdd_cktx vdd_ckspine ck_lane vdd_cktx vdd_ckspine vdd_agg 0 "
                 "clock_lane")

    # a lone kit inverter stepped at a known time, for its delay
    lines += driven("probe", "probe", [0, vdd], [0, INVERTER_PROBE], vdd)
    lines += deck_tail(stop, probes, "calibration")
    return "\n".join(lines) + "\n"


def lane_deck(corner, streams, starts, launches, code, stop, probes):
    """The whole lane at this corner: the level, its stimulus and the saved waves."""
    vdd = corner.vdd
    lines = deck_head(corner, "Lane run", ["txclk", "ser8", "tx_lane", "rxdiv", "demux8", "rx_lane", "clock_lane", "lane"])
    lines += driven("rxrst", "rx_rstb", [0, vdd], [0, RX_RESET_RELEASE], vdd)
    lines += ["Rref vref_src vref 500", f"Vref vref_src 0 {vdd / 2:.4g}", "Cref vref 0 200f"]

    # words of the victim, serial streams of the neighbours and the own transmitter
    lines += word_sources("vd", streams["victim"], launches, vdd)
    for name in ("near1", "near3", "own"):
        lines += serial(name, f"{name}_in", streams[name], starts[name], vdd)

    # the lane, loopback off, clock receiver on, static deskew code
    code_nets = ["vdd_ck" if (code >> bit) & 1 else "0" for bit in range(7)]
    ports = [f"vd{bit}" for bit in range(8)] + ["near1_in", "near3_in", "own_in", "ck8_in", "tx_rstb", "rx_rstb"]
    ports += ["vdd_ckspine", "0", "vdd_rx", "vref", "0", "0", "vdd_tx"] + code_nets
    ports += [f"q{bit}" for bit in range(8)] + ["word_clk", "vdd_tx", "vdd_rx", "vdd_ck", "vdd_ckspine", "vdd_cktx",
                                                 "vdd_txclk", "vdd_agg", "0"]
    lines.append("Xlane " + " ".join(ports) + " lane")
    lines += deck_tail(stop, probes, "lane")
    return "\n".join(lines) + "\n"


def transmit_timing(waves, vdd):
    """Word clock edges after reset, clock lane serialiser edges once settled, and a kit inverter's delay."""
    for name in CALIBRATION_PROBES:
        if name not in waves:
            raise ValueError(f"the calibration run saved no {name}")

    # word clock and serialiser edges after reset
    ck2_edges = timing.crossings(*waves["v(ck2)"], vdd / 2, rising=True)
    ck2_edges = ck2_edges[ck2_edges > TX_RESET_RELEASE + 4 * CLOCK_PERIOD]
    serial_edges = timing.crossings(*waves["v(xclocklane.xclock.q)"], vdd / 2)
    serial_edges = serial_edges[serial_edges > SERIAL_SETTLED]
    if len(ck2_edges) < 2 or len(serial_edges) < 8:
        raise ValueError("the transmit clocks or the clock lane do not toggle after reset")

    # skip the probe's power-up kick, which crosses mid-rail within the first picosecond
    inverter = timing.crossings(*waves["v(probe)"], vdd / 2, rising=True)
    inverter = inverter[inverter > INVERTER_PROBE]
    if not len(inverter):
        raise ValueError("the probe inverter does not switch")
    return Calibration(ck2_edges, serial_edges, float(inverter[0] - INVERTER_PROBE - EDGE / 2))


def calibrate(corner, folder):
    """Transmit-side timing for placing the lane's stimulus."""
    deck = folder / "calibration.sp"
    deck.write_text(calibration_deck(corner, CALIBRATION_STOP, CALIBRATION_PROBES))
    print(f"link: transmit calibration run at {corner.name}", flush=True)
    ngspice.run(deck, folder)
    calibration = transmit_timing(waveform.read_wrdata(folder / "calibration.txt", CALIBRATION_PROBES), corner.vdd)
    print(f"link: a kit inverter takes {calibration.inverter_delay * 1e12:.1f} ps", flush=True)
    return calibration


def lane_settings(folder):
    """Deskew code and own-transmitter phase for the lane run, from the link model and the logic.

    The model runs its block simulations at this corner and writes the lane file, the logic of both
    dies trains on it, and the lane runs the code that the logic chose for lane 0. The own
    transmitter runs at the phase that closes the model's eye most.
    """
    import link_model

    result, training = link_model.lane_settings(folder)
    code = training.codes[estimate.VICTIM_LANE]
    own_phase = result["own_phase"]
    print(f"link: deskew code {code} from the logic trained on the link model, own transmitter "
          f"{own_phase * 1e12:.2f} ps after the victim's edges", flush=True)
    return code, own_phase, result["pulses"]


def prepare(corner, folder):
    """Transmit calibration beside the model part, so that it is off the lane's wall-time path.

    A child's CPU time is counted by whichever timer sees it end, so the two parts print their
    wall times and one CPU time for both.
    """
    both = RunTime("the transmit calibration and the model part")
    with ThreadPoolExecutor(1) as pool:
        calibrating = pool.submit(timed_calibration, corner, folder)
        part = RunTime("the model part")
        code, own_phase, pulses = lane_settings(corner.folder)
        print(f"link: the model part took {part.minutes()[0]:.2f} min of wall time", flush=True)
        calibration = calibrating.result()
    both.report()
    return code, own_phase, pulses, calibration


def timed_calibration(corner, folder):
    part = RunTime("the transmit calibration")
    calibration = calibrate(corner, folder)
    print(f"link: the transmit calibration took {part.minutes()[0]:.2f} min of wall time", flush=True)
    return calibration


def lane(corner):
    """The transistor lane at this corner; returns the run and its eye window for the model's comparison."""
    folder = corner.folder / "lane"
    folder.mkdir(parents=True, exist_ok=True)

    # Transmit calibration beside the model part, then the transistor lane, each timed
    code, own_phase, pulses, calibration = prepare(corner, folder)
    part = RunTime("the lane deck")
    run = run_lane(corner, folder, calibration, code, own_phase)
    part.report()
    window = measure_lane(corner, folder, run)

    # Model against transistors on the same bits, neighbours and phases
    time, volts = run.waves["v(xlane.rx_v)"]
    compare.lane_agreement(corner, folder, time, volts, run.streams, run.starts, window.start, window.first,
                           window.last, pulses=pulses)
    return run, window


def run_lane(corner, folder, calibration, code, own_phase):
    """The transistor lane at one deskew code, with the own transmitter at own_phase from the victim's edges."""

    # launch words half a word clock after each ck2 rising edge
    ck2_edges = calibration.ck2_edges
    period = float(np.median(np.diff(ck2_edges)))
    if abs(period - WORD_PERIOD) > 5e-12:
        raise SystemExit(f"link: ck2 period is {period * 1e12:.1f} ps, not {WORD_PERIOD * 1e12:.0f} ps")
    first = ck2_edges[0] - WORD_PERIOD * np.floor((ck2_edges[0] - FIRST_LAUNCH) / WORD_PERIOD)
    launches = [first + WORD_PERIOD / 2 + k * WORD_PERIOD for k in range(WORDS)]
    stop = launches[-1] + WORD_PERIOD

    # line the neighbours' edges up with the victim's serialiser, the own transmitter at its phase
    serial_edges = calibration.serial_edges
    edge = serial_edges[0] - UI * np.floor((serial_edges[0] - FIRST_LAUNCH) / UI) - calibration.inverter_delay
    starts = {"near1": edge, "near3": edge, "own": edge + own_phase}
    streams = {name: prbs.prbs7(WORDS * 8 if name == "victim" else int((stop - edge) / UI) + 2, seed)
               for name, seed in SEEDS.items()}

    deck = folder / "lane.sp"
    deck.write_text(lane_deck(corner, streams, starts, launches, code, stop, LANE_PROBES))
    print(f"link: lane run at {corner.name}, {WORDS * 8} bits sent", flush=True)
    ngspice.run(deck, folder)
    waves = waveform.read_wrdata(folder / "lane.txt", LANE_PROBES)
    return LaneRun(waves, streams, starts, launches, stop, code)


def measure_lane(corner, folder, run):
    """Print the lane's figures and write the files that the eye plot reads; returns the eye and its bits."""
    vdd, waves, sent, launches = corner.vdd, run.waves, run.streams["victim"], run.launches

    # pattern eye at the slicer input, found from the third word on
    time, volts = waves["v(xlane.rx_v)"]
    skip = 16
    earliest = launches[0] + skip * UI
    found = eye.find_data_delay(time, volts, sent[skip:skip + 127], UI, vdd / 2, earliest, earliest + 3e-9)
    start = found - skip * UI
    first = int(np.ceil((SETTLED - start) / UI))
    last = min(len(sent), int(np.floor((time[-1] - start) / UI))) - 2
    opening = eye.pattern_eye(time, volts, sent, UI, start, first, last)
    np.savetxt(folder / "eye_bits.txt", sent, fmt="%d")
    (folder / "eye_delay.txt").write_text(f"{start:.6e}\n")
    (folder / "eye_window.txt").write_text(f"--first {first} --last {last}\n")
    print(f"link: eye over bits {first} to {last}, bit 0 at the slicer input at {start * 1e9:.4f} ns", flush=True)

    # sampling instants at the slicer clock pins over the same bits
    window = (start + first * UI, start + (last + 1) * UI)
    pins = {}
    for pin in ("ck", "ckb"):
        rises = timing.crossings(*waves[f"v(xlane.xrx.{pin})"], vdd / 2, rising=True)
        pins[pin] = rises[(rises > window[0]) & (rises < window[1])]
    centre = 0.5 * (opening.left_ui + opening.right_ui)
    offsets = {pin: timing.sample_offset(edges, start, UI, centre) for pin, edges in pins.items()}
    worst = timing.worst_offset(list(offsets.values()))
    marks = {pin: (centre * UI + offset) * 1e12 for pin, offset in offsets.items()}
    (folder / "eye_sample.txt").write_text(" ".join(f"--sample-{pin} {mark:.3f}" for pin, mark in marks.items()) + "\n")
    print(f"link: eye centre {centre * UI * 1e12:.2f} ps into the bit; ck samples {offsets['ck'] * 1e12:+.2f} ps "
          f"and ckb {offsets['ckb'] * 1e12:+.2f} ps from it", flush=True)

    # swing and duty at the slicer clock pins against the clock pad
    pad_time, pad_volts = waves["v(xlane.xclocklane.rx_c)"]
    pad_edges = [timing.crossings(pad_time, pad_volts, vdd / 2, rising=rising) for rising in (True, False)]
    pad_edges = [edges[(edges > window[0]) & (edges < window[1])] for edges in pad_edges]
    duty = timing.duty_change(*pad_edges, pins["ck"], pins["ckb"])
    clock_time, clock_volts = waves["v(xlane.xrx.ck)"]
    settled = (clock_time > window[0]) & (clock_time < window[1])
    print(f"link: ck swings {clock_volts[settled].min():.3f} to {clock_volts[settled].max():.3f} V; the high time "
          f"changes by {duty * 1e12:+.2f} ps from the clock pad to the slicer clock pins", flush=True)

    # received words against the sent stream, from the eye's first settled bit
    clock_time, clock_volts = waves["v(word_clk)"]
    kept = clock_time >= RX_RESET_RELEASE + 2 * WORD_PERIOD
    bit_waves = [waves[f"v(q{bit})"][1][kept] for bit in range(8)]
    words = bitcheck.sample_words(clock_time[kept], bit_waves, clock_volts[kept], vdd / 2, WORD_SAMPLE_DELAY)
    received = prbs.bits_from_words(np.array(words))
    everything = bitcheck.align_and_count(received, sent, len(sent) - len(received))
    errors, compared, shift = bitcheck.align_and_count(received, sent, len(sent) - len(received), first)
    print(f"link: {len(words)} words received, matching the sent stream at a shift of {shift} bits", flush=True)
    print(f"link: bits from {first} on are compared, as in the eye; the {everything[1] - compared} bits before them "
          f"reached the slicers while the dividers started and hold {everything[0] - errors} errors", flush=True)

    # energy of the data lane with its shares of the clocks
    bits_in_window = int((run.stop - WORD_PERIOD - SETTLED) / UI)
    energy_window = (SETTLED, SETTLED + bits_in_window * UI)
    joules = {}
    for supply in CHARGED:
        current_time, current = waves[f"i(vdd_{supply})"]
        joules[supply] = energy.supply_energy(current_time, current, np.full_like(current, vdd), *energy_window,
                                              ngspice_branch=True)
        print(f"link: supply {supply} draws {joules[supply] / (energy_window[1] - energy_window[0]) * 1e3:.3f} mW",
              flush=True)
    lane_joules = (joules["tx"] + joules["rx"] + joules["ck"] + TXCLK_SHARE * joules["txclk"]
                   + CLOCK_LANE_SHARE * (joules["cktx"] + joules["ckspine"]))

    print(f"bit_errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"eye_height_mv = {opening.height * 1e3:.2f}")
    print(f"eye_width_ui = {opening.width_ui:.4f}")
    print(f"sample_offset_ps = {abs(worst) * 1e12:.2f}")
    print(f"clock_duty_ps = {duty * 1e12:.2f}")
    print(f"energy_pj_per_bit = {energy.energy_per_bit(lane_joules, bits_in_window) * 1e12:.4f}")
    print(f"deskew_code = {run.code}")
    return EyeWindow(opening, start, first, last)


def model(corner):
    import link_model

    link_model.main(corner.folder)


def main():
    parser = argparse.ArgumentParser(description="Run the link model, or the model and the transistor lane.")
    parser.add_argument("bench", choices=("model", "lane"))
    parser.add_argument("--jobs", type=int, default=1, help="block simulations at once (default 1)")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    blocks.set_workers(arguments.jobs)
    timer = RunTime(arguments.bench)
    try:
        corner = Corner()
        {"model": model, "lane": lane}[arguments.bench](corner)
    except (ngspice.SimulationError, channel.ChannelError, logic.LogicError, ValueError) as error:
        raise SystemExit(f"link: {error}")
    finally:
        timer.report()


if __name__ == "__main__":
    main()
