#!/usr/bin/env python3
"""Word interface windows"""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ngspice, word_timing  # noqa: E402
from model.floorplan import Net, route  # noqa: E402
from model.prbs import prbs7  # noqa: E402
from model.run_time import job_count, timed  # noqa: E402
from model.timing import crossings  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
PERIOD = word_timing.WORD_PERIOD
EDGE = 15e-12
SUPPLY_RAMP = 100e-12
MAX_STEP = "1p"  # ASAP7 needs a step of 1 ps or less
SDC = ROOT / "flow" / "word_interface.sdc"

# The floorplan draws no wire between the logic and ser8 yet. ser8 sits 41 um below the
# logic's edge and the transmit clock wire 20 um below it, so the words get 45 um and the
# logic's clock tap 20 um, on the same M4 as the receive words.
TX_NETS = {
    "tx_word": Net("tx_word", "logic edge", "ser8", "M4", 1, 0.120, 45),
    "tx_word_clk": Net("tx_word_clk", "transmit clock wire", "logic edge", "M4", 1, 0.120, 20),
}

# Input capacitance of a ser8 word input, the largest over tt, ss and ff in the transmitter guide
SER8_INPUT_FF = 1.1

# Receive run
RX_RELEASE = 0.5e-9
RX_WORDS = 20
RX_SETTLED_WORDS = 4
# The slicer latches change about 18 ps after their clock edge at the divider.
LATCH_DELAY = 18e-12

# Transmit runs
TX_RELEASE = 0.3e-9
TX_CLOCK_RUN = 2.2e-9
SAFE_ARRIVAL = 250e-12
COARSE_STEP = 10e-12
SETUP_SPAN = (-130e-12, 30e-12)
HOLD_SPAN = (-20e-12, 120e-12)
FINE_STEP = 1e-12
FINE_OVERLAP = 3e-12
# Three true-polarity taps of each clock's repeated wire; ck2 taps 1, 2, 5 and 6 sit behind an
# odd count of repeaters, so the true ck2 there is the ck2b wire.
TAPS = ["xtxclk.ck2b_1", "xtxclk.ck2b_2", "xtxclk.ck2_3", "xtxclk.ck2_4",
        "xtxclk.ck2b_5", "xtxclk.ck2b_6", "xtxclk.ck2_7", "ck2"]
# The four capture mux2 of ser8 are one cell on one clock pair with one kind of data net, so
# each copy here is one mux2 whose flops a (d0) and o4 (d1) stand for every bit, and each
# copy takes its own arrival, so that one word tests four probes.
COPIES = 4
WORDS = (1, 0)


class Corner:
    def __init__(self):
        needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CSCALE")
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"word_windows: {', '.join(missing)} not set; run this bench through signoff")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        self.cscale = float(os.environ["SIGNOFF_CSCALE"])


def pwl(name, node, points):
    text = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
    return f"V{name} {node} 0 pwl({text})"


def steps(changes, first, vdd, edge=EDGE):
    """PWL points of a logic wave that rises with the supply to first and takes level k at time k."""
    points, level = [(0.0, 0.0), (SUPPLY_RAMP, vdd * first)], first
    for time, value in changes:
        if value != level:
            points += [(time, vdd * level), (time + edge, vdd * value)]
            level = value
    return points


def head(corner, title, levels):
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{ROOT / "cells" / "levels" / level}.sp"' for level in levels]
    lines += [f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.4e} {corner.vdd:.4g})", "Vss vss 0 0"]
    return lines


def tail(stop, probes, name):
    return [f".tran {MAX_STEP} {stop:.5e} uic", ".control", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=12", "run", "rusage everything", f"wrdata {name}.txt " + " ".join(f"v({probe})" for probe in probes),
            f"echo {name} finished", ".endc", ".end"]


def kit(cell, name, node_in, node_out):
    return f"X{name} vss vdd {node_in} {node_out} {cell}_ASAP7_75t_R"


# Receive side

def receive_deck(corner):
    """rxdiv and demux8 as in rx_lane, from a clean 8 GHz clock, to the logic's edge."""
    vdd = corner.vdd
    lines = head(corner, "Receive word window", ["rxdiv", "demux8"])

    # Clean sampling clocks through two kit inverters and the divider's route
    first = 0.2e-9
    stop = RX_RELEASE + (RX_WORDS + 3) * PERIOD
    clock = [(first + k * UI, (k + 1) % 2) for k in range(int(stop / UI) + 2)]
    complement = [(time, 1 - value) for time, value in clock]
    lines += [pwl("ck", "ck_src", steps(clock, 0, vdd)), pwl("ckb", "ckb_src", steps(complement, 1, vdd))]
    lines += [kit("INVx2", "ck1", "ck_src", "ck_mid"), kit("INVx2", "ck2", "ck_mid", "ck_gen"),
              kit("INVx2", "ckb1", "ckb_src", "ckb_mid"), kit("INVx2", "ckb2", "ckb_mid", "ckb_gen")]
    lines += [route("clock_divider", "ck_divider", "ck_gen", "ck_div", "vdd", "vss"),
              route("clock_divider", "ckb_divider", "ckb_gen", "ckb_div", "vdd", "vss")]

    # Reset released on a running clock
    lines += [pwl("rst", "rst_src", steps([(RX_RELEASE, 0)], 1, vdd)), kit("INVx2", "rst", "rst_src", "rx_rstb")]

    # Latch outputs, each changing just after its own slicer's clock edge
    count = int((stop - first) / CLOCK_PERIOD)
    stream = [int(bit) for bit in prbs7(2 * count)]
    for name, offset, bits in (("even", 0.0, stream[0::2]), ("odd", UI, stream[1::2])):
        changes = [(first + offset + k * CLOCK_PERIOD + LATCH_DELAY, 1 - bit) for k, bit in enumerate(bits)]
        lines += [pwl(name, f"{name}_src", steps(changes, 1 - bits[0], vdd)), kit("INVx1", name, f"{name}_src", name)]

    # Divider, demultiplexer, word buffers and routes into the logic's first gates
    lines.append("Xrxdiv ck_div ckb_div rx_rstb ck4 ck4b ck4q ck4qb ck2 ck2b divider_word_clk vdd vss rxdiv")
    lines.append("Xdemux even odd ck4 ck4b ck4q ck4qb ck2 ck2b " + " ".join(f"word{bit}" for bit in range(8))
                 + " vdd vss demux8")
    for bit in range(8):
        lines += [kit("BUFx4", f"buffer_q{bit}", f"word{bit}", f"buffered{bit}"),
                  route("word", f"route_q{bit}", f"buffered{bit}", f"q{bit}", "vdd", "vss"),
                  kit("INVx1", f"logic_q{bit}", f"q{bit}", f"logic_q{bit}")]
    lines += [route("word", "route_word_clk", "divider_word_clk", "word_clk", "vdd", "vss"),
              kit("INVx1", "logic_word_clk", "word_clk", "logic_word_clk")]

    probes = ["word_clk", "divider_word_clk", "ck2", "ck_div"] + [f"q{bit}" for bit in range(8)] + \
             [f"word{bit}" for bit in range(8)]
    lines += tail(stop, probes, "receive")
    return "\n".join(lines) + "\n", probes, stop


def measure_receive(corner, folder):
    deck, probes, stop = receive_deck(corner)
    time, waves = run(corner, folder, deck, probes, stop, "receive")
    clock = waves["word_clk"]
    vdd = corner.vdd

    # Skip the words after the release
    falls = crossings(time, clock, vdd / 2, rising=False)
    falls = falls[falls > RX_RELEASE]
    if len(falls) < RX_SETTLED_WORDS + 8:
        raise ValueError(f"only {len(falls)} falling word clock edges after the release")
    start = falls[RX_SETTLED_WORDS] - PERIOD / 4
    end = stop - PERIOD / 2
    window = word_timing.receive_window(time, clock, [waves[f"q{bit}"] for bit in range(8)], vdd, start, end)
    inner = word_timing.receive_window(time, waves["divider_word_clk"],
                                       [waves[f"word{bit}"] for bit in range(8)], vdd, start, end)
    high, low = word_timing.high_and_low(time, clock, vdd, start)
    slopes = [word_timing.transition(time, waves[f"q{bit}"], vdd, start, end) for bit in range(8)]
    span = time > start
    return {"rx_min": window["min"] * 1e12, "rx_max": window["max"] * 1e12,
            "rx_bits": [(low_ * 1e12, high_ * 1e12) for low_, high_ in window["bits"]],
            "rx_inner_min": inner["min"] * 1e12, "rx_inner_max": inner["max"] * 1e12,
            "rx_clock_high": high * 1e12, "rx_clock_low": low * 1e12,
            "rx_clock_swing": float(np.max(clock[span]) - np.min(clock[span])),
            "rx_transition": max(slopes) * 1e12,
            "rx_clock_transition": word_timing.transition(time, clock, vdd, start, end) * 1e12}


# Transmit side

def clocks_deck(corner):
    """txclk with the far-end lanes, one ser8 among them, and the logic's clock tap."""
    vdd = corner.vdd
    lines = head(corner, "Transmit word clocks", ["txclk", "ser8"])

    # Clean 8 GHz clock through 50 ohm, reset released on a running clock
    edges = [(0.5 * UI + k * UI, (k + 1) % 2) for k in range(2, int(TX_CLOCK_RUN / UI) + 2)]
    lines += [pwl("ck8", "ck8_src", steps(edges, 0, vdd)), "Rck8 ck8_src ck8_in 50"]
    lines += [pwl("txrst", "txrst_src", steps([(TX_RELEASE, 0)], 1, vdd)),
              kit("INVx2", "txrst", "txrst_src", "tx_rstb")]
    lines.append("Xtxclk ck8_in tx_rstb ck8 ck8b ck4 ck4b ck2 ck2b vdd vss txclk")

    # The far end carries ser8 and two ckload, one lane more than the lane bench
    lines += ["Xser vss vdd vss vdd vss vdd vss vdd ck8 ck8b ck4 ck4b ck2 ck2b ser_q vdd vss ser8",
              "Cser_q ser_q vss {0.6f*cscale}",
              "Xnear_load ck8 ck8b ck4 ck4b ck2 ck2b vdd vss ckload",
              "Xclock_load ck8 ck8b ck4 ck4b ck2 ck2b vdd vss ckload"]

    # Logic's clock, tapped at the far end
    lines += [kit("BUFx2", "tap_clock", "ck2", "tap_clock"),
              TX_NETS["tx_word_clk"].instance("route_clock", "tap_clock", "tx_word_clk", "vdd", "vss"),
              kit("INVx1", "logic_clock", "tx_word_clk", "logic_clock")]

    probes = ["tx_word_clk", "ck2", "ck2b"] + TAPS[:-1]
    lines += tail(TX_CLOCK_RUN, probes, "clocks")
    return "\n".join(lines) + "\n", probes


def one_period(time, wave, rise, period=PERIOD, step=0.25e-12, tolerance=1e-3):
    """One period of a clock wave from a quarter period before rise, as PWL points that repeat.

    Every PWL point is a breakpoint, and a dense grid held the time step near 10 fs, so only
    the points that keep the wave within tolerance volts of the run are kept.
    """
    start = rise - period / 4
    if start < time[0] or start + period > time[-1]:
        raise ValueError("the clock run is too short for a whole period")
    grid = np.arange(0.0, period + step / 2, step)
    values = np.interp(start + grid, time, wave)
    values[-1] = values[0]
    kept = [0]
    while kept[-1] < len(grid) - 1:
        first, last = kept[-1], kept[-1] + 1
        while last + 1 < len(grid):
            span = slice(first, last + 2)
            line = np.interp(grid[span], [grid[first], grid[last + 1]], [values[first], values[last + 1]])
            if np.max(np.abs(line - values[span])) > tolerance:
                break
            last += 1
        kept.append(last)
    return grid[kept], values[kept], period / 4


def replay(node, grid, values):
    """A behavioural source on node that repeats one period of PWL points from time 0."""
    period = float(grid[-1])
    if len(grid) < 2 or period <= 0 or np.any(np.diff(grid) <= 0):
        raise ValueError(f"{node}: the points of one period must rise in time")
    if abs(values[-1] - values[0]) > 1e-9:
        raise ValueError(f"{node}: the period must end at the level where it starts")
    points = ", ".join(f"{time:.6e}, {value:.5g}" for time, value in zip(grid, values))
    return f"B{node} {node} 0 V=pwl(time-{period:.6e}*floor(time/{period:.6e}), {points})"


def sweep_deck(corner, clock, schedules, stop, name):
    """Capture mux2 copies on the replayed ck2 and ck2b, each fed from the logic's edge.

    clock maps ck2 and ck2b to the PWL times and values of one period and the rise time in it.
    schedules lists, for each copy, the (change time, bit) of both of its data inputs.
    """
    vdd = corner.vdd
    lines = head(corner, "Transmit word capture", [])

    # ck2 and ck2b at ser8's pins, as the clocks run left them
    # Replay each period through a behavioural source, because every point of a PWL source is a
    # breakpoint and cut the step there; the kit's 1 ps maximum step still holds the edges.
    for node in ("ck2", "ck2b"):
        lines.append(replay(node, *clock[node][:2]))

    # Words from the logic's output drivers to the capture flops
    # An inverter stands in for the driver, because a kit BUFx2 fed from a source here held
    # ngspice's time step near 10 fs from the first clock edge on.
    for copy, schedule in enumerate(schedules):
        changes = [(time, 1 - value) for time, value in schedule]
        lines.append(pwl(f"word{copy}", f"word{copy}_src", steps(changes, 1 - WORDS[1], vdd)))
        for pin in ("d0", "d1"):
            lines += [kit("INVx2", f"launch{copy}_{pin}", f"word{copy}_src", f"tx_word{copy}_{pin}"),
                      TX_NETS["tx_word"].instance(f"route{copy}_{pin}", f"tx_word{copy}_{pin}", f"{pin}_{copy}",
                                                  "vdd", "vss")]
        lines += [f"Xcapture{copy} d0_{copy} d1_{copy} ck2 ck2b q_{copy} vdd vss mux2",
                  f"Cq_{copy} q_{copy} vss {{0.5f*cscale}}"]

    probes = ["ck2"] + [f"tx_word{copy}_{pin}" for copy in range(len(schedules)) for pin in ("d0", "d1")] + \
             [f"xcapture{copy}.{node}" for copy in range(len(schedules)) for node in ("a", "o4")]
    lines += tail(stop, probes, name)
    return "\n".join(lines) + "\n", probes


def run(corner, folder, deck, probes, stop, name):
    """Run one deck in its own sub-folder of folder and return its time and probe waves."""
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    print(f"running ngspice on {name}.sp", flush=True)
    ngspice.run(folder / f"{name}.sp", folder, finished=[f"{name} finished"])
    waves = read_wrdata(folder / f"{name}.txt", [f"v({probe})" for probe in probes])
    time = waves[f"v({probes[0]})"][0]
    if time[-1] < 0.999 * stop:
        raise ngspice.SimulationError(f"{name} run ended at {time[-1] * 1e12:.0f} ps")
    return time, {probe: waves[f"v({probe})"][1] for probe in probes}


def rising(time, wave, vdd, after):
    edges = crossings(time, wave, vdd / 2, rising=True)
    return edges[edges > after]


def tap_skews(time, waves, vdd, capture):
    """Each tap's true ck2 rising edge less the far end's, over the last two edges of the run."""
    skews = []
    for tap in TAPS[:-1]:
        edges = rising(time, waves[tap], vdd, TX_RELEASE)
        if len(edges) < 2:
            raise ValueError(f"tap {tap} did not toggle")
        ends = word_timing.nearest_edges(capture, edges[-2:], PERIOD / 4)
        skews.append(float(np.mean(edges[-2:] - ends)))
    return skews


def sweep_schedule(first_edge, setup_probes, hold_probes, copies=COPIES):
    """Word changes of each copy for a setup and a hold sweep, a probe on a pair of words.

    The probes are dealt to the copies, so each pair of words carries up to `copies` probes and
    a copy left over takes the safe arrival. A setup probe sets the arrival of both words of
    its pair, and a hold probe's arrival tests the hold of the word before each of its pair.
    Returns each copy's schedule, the words as (index, value, roles, nominal arrivals) with
    one role and arrival a copy, and the stop time.
    """
    rows = [(None, [SAFE_ARRIVAL] * copies)] * 3
    for kind, probes in (("setup", setup_probes), ("hold", hold_probes)):
        for first in range(0, len(probes), copies):
            chunk = list(enumerate(probes))[first:first + copies]
            roles = [(kind, probe) for probe, _ in chunk] + [None] * (copies - len(chunk))
            arrivals = [arrival for _, arrival in chunk] + [SAFE_ARRIVAL] * (copies - len(chunk))
            rows += [(roles, arrivals)] * 2
        rows += [(None, [SAFE_ARRIVAL] * copies)] * 2
    rows += [(None, [SAFE_ARRIVAL] * copies)]
    words, schedules = [], [[] for _ in range(copies)]
    for index, (roles, arrivals) in enumerate(rows):
        value = WORDS[index % 2]
        words.append((index, value, roles or [None] * copies, arrivals))
        for copy in range(copies):
            schedules[copy].append((first_edge + index * PERIOD + arrivals[copy], value))
    stop = first_edge + (len(rows) + 2) * PERIOD
    return schedules, words, stop


def evaluate_sweep(time, waves, vdd, words, launches, captures):
    """Measured arrival and result of every probe of a sweep.

    launches[k] is the logic's clock edge that launches word k, and captures[k] the ser8 edge
    that must capture it.
    """
    copies = len(words[0][2])
    arrivals = {"setup": {}, "hold": {}}
    results = {"setup": [], "hold": []}
    for copy in range(copies):
        pins = [f"tx_word{copy}_{pin}" for pin in ("d0", "d1")]

        # Take the changes in order, one a word, because every word flips the input
        # A window around each nominal arrival also caught the word before an early hold
        # probe at ss, where the driver's delay brought the two changes within 130 ps.
        changes = {}
        for pin in pins:
            found = crossings(time, waves[pin], vdd / 2)
            found = found[found > launches[0] - PERIOD / 2]
            if len(found) != len(words):
                raise ValueError(f"copy {copy} {pin}: {len(found)} changes at the logic's edge for {len(words)} words")
            changes[pin] = found
        rights = []
        for index, value, roles, nominals in words:
            # Arrival of both inputs at the logic's edge
            launch = launches[index]
            times = []
            for pin in pins:
                change = changes[pin][index]
                if abs(change - (launch + nominals[copy])) > PERIOD / 4:
                    raise ValueError(f"copy {copy} word {index} {pin}: change at {(change - launch) * 1e12:.1f} ps,"
                                     f" away from its arrival at {nominals[copy] * 1e12:.1f} ps")
                times.append(change - launch)

            # Bits the capture flops hold after the ser8 edge that follows the launch
            sample = int(np.searchsorted(time, captures[index] + 0.4 * PERIOD))
            if sample >= len(time):
                raise ValueError(f"word {index} is captured after the end of the run")
            levels = [waves[f"xcapture{copy}.{node}"][sample] for node in ("a", "o4")]
            rights.append(word_timing.word_value(levels, vdd) == [value, value])
            role = roles[copy]
            if role:
                kind, probe = role
                bound = max(times) if kind == "setup" else min(times)
                previous = arrivals[kind].get(probe, bound)
                arrivals[kind][probe] = max(previous, bound) if kind == "setup" else min(previous, bound)

        # A setup probe owns its own words, a hold probe the words before its own
        for index, _, roles, _ in words:
            role = roles[copy]
            if role:
                results[role[0]].append((role[1], rights[index] if role[0] == "setup" else rights[index - 1]))
    return arrivals, {kind: word_timing.probe_passes(results[kind]) for kind in results}


def nominal_shift(measured, nominal, arrival):
    """Measured less nominal arrival of the probe that arrived at arrival, the driver's delay."""
    probe = min(measured, key=lambda key: abs(measured[key] - arrival))
    return float(measured[probe] - nominal[probe])


def measure_transmit(corner, folder):
    vdd = corner.vdd

    # Clocks at ser8 and at the logic's edge
    deck, probes = clocks_deck(corner)
    time, waves = run(corner, folder, deck, probes, TX_CLOCK_RUN, "clocks")
    logic = rising(time, waves["tx_word_clk"], vdd, TX_RELEASE)
    capture = rising(time, waves["ck2"], vdd, TX_RELEASE)
    if len(logic) < 3 or len(capture) < 3:
        raise ValueError("the transmit clocks did not start")
    offset = float(np.mean(word_timing.nearest_edges(capture, logic[-2:], PERIOD / 4) - logic[-2:]))
    skews = tap_skews(time, waves, vdd, capture)
    high, low = word_timing.high_and_low(time, waves["tx_word_clk"], vdd, logic[0])
    clock = {node: one_period(time, waves[node], capture[-2]) for node in ("ck2", "ck2b")}
    rise = clock["ck2"][2]
    print(f"ser8 ck2 rises {offset * 1e12:.1f} ps after the logic's clock; tap skews "
          + " ".join(f"{skew * 1e12:.1f}" for skew in skews) + " ps", flush=True)

    # Coarse and then fine sweeps of the arrival at the logic's edge
    setup_probes = [PERIOD + offset - 25e-12 + step
                    for step in np.arange(SETUP_SPAN[0], SETUP_SPAN[1] + 1e-15, COARSE_STEP)]
    hold_probes = [offset - step for step in np.arange(HOLD_SPAN[0], HOLD_SPAN[1] + 1e-15, COARSE_STEP)]
    first_edge = rise + 2 * PERIOD - offset
    edges = {}
    for name in ("coarse", "fine"):
        schedules, words, stop = sweep_schedule(first_edge, setup_probes, hold_probes)
        deck, probes = sweep_deck(corner, clock, schedules, stop, name)
        time, waves = run(corner, folder, deck, probes, stop, name)
        captures = rising(time, waves["ck2"], vdd, 0.0)
        launches = word_timing.nearest_edges(captures, first_edge + np.arange(len(words) + 1) * PERIOD + offset,
                                             PERIOD / 4) - offset
        arrivals, passes = evaluate_sweep(time, waves, vdd, words, launches, launches[1:] + offset)
        setup = word_timing.setup_edge(arrivals["setup"], passes["setup"])
        hold = word_timing.hold_edge(arrivals["hold"], passes["hold"])
        print(f"{name} sweep: latest setup pass {setup[0] * 1e12:.1f} ps, fail {setup[1] * 1e12:.1f} ps;"
              f" earliest hold pass {hold[0] * 1e12:.1f} ps, fail {hold[1] * 1e12:.1f} ps", flush=True)
        edges[name] = (setup, hold)

        # Fine probes from inside the coarse pass to beyond the coarse failure, as nominal arrivals
        # The driver's delay moves by about a ps with the arrival, so the fine probes start
        # FINE_OVERLAP inside the last coarse pass and take the shift of that probe.
        setup_probes = list(np.arange(setup[0] - FINE_OVERLAP, setup[1] + FINE_OVERLAP, FINE_STEP)
                            - nominal_shift(arrivals["setup"], setup_probes, setup[0]))
        hold_probes = list(np.arange(hold[0] + FINE_OVERLAP, hold[1] - FINE_OVERLAP, -FINE_STEP)
                           - nominal_shift(arrivals["hold"], hold_probes, hold[0]))

    (setup, setup_fail), (hold, hold_fail) = edges["fine"]
    early = max(0.0, -min(skews))
    late = max(0.0, max(skews))
    return {"tx_setup_far": (PERIOD - setup) * 1e12, "tx_hold_far": hold * 1e12,
            "tx_setup": (PERIOD - setup + early) * 1e12, "tx_hold": (hold + late) * 1e12,
            "tx_resolution": max(setup_fail - setup, hold - hold_fail) * 1e12,
            "tx_capture_offset": offset * 1e12, "tx_tap_early": early * 1e12, "tx_tap_late": late * 1e12,
            "tx_clock_high": high * 1e12, "tx_clock_low": low * 1e12,
            "tx_load": TX_NETS["tx_word"].ff * corner.cscale + SER8_INPUT_FF}


# Report

def measure(corner, jobs=1):
    """Receive and transmit windows, the receive run beside the transmit runs, which follow each other."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        receive = pool.submit(measure_receive, corner, corner.folder)
        transmit = pool.submit(measure_transmit, corner, corner.folder)
        window = receive.result()
        print(f"receive word after the falling word clock edge: {window['rx_min']:.1f} to {window['rx_max']:.1f} ps"
              f" at the logic's edge, {window['rx_inner_min']:.1f} to {window['rx_inner_max']:.1f} ps at demux8",
              flush=True)
        window.update(transmit.result())
    return window


def report(corner, jobs=1):
    corner.folder.mkdir(parents=True, exist_ok=True)
    try:
        window = measure(corner, jobs)
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"word_windows: {error}", flush=True)
        sys.exit(1)
    (corner.folder / "windows.json").write_text(json.dumps({corner.name: window}, indent=1) + "\n")

    figures = [("rx_clock_to_word_min_ps", window["rx_min"]), ("rx_clock_to_word_max_ps", window["rx_max"]),
               ("rx_setup_left_ps", PERIOD * 1e12 / 2 - window["rx_max"]),
               ("rx_hold_left_ps", PERIOD * 1e12 / 2 + window["rx_min"]),
               ("rx_word_clk_high_ps", window["rx_clock_high"]), ("rx_word_clk_low_ps", window["rx_clock_low"]),
               ("rx_word_clk_swing_v", window["rx_clock_swing"]),
               ("rx_word_transition_ps", window["rx_transition"]),
               ("rx_word_clk_transition_ps", window["rx_clock_transition"]),
               ("tx_setup_ps", window["tx_setup"]), ("tx_hold_ps", window["tx_hold"]),
               ("tx_setup_far_ps", window["tx_setup_far"]), ("tx_hold_far_ps", window["tx_hold_far"]),
               ("tx_sweep_step_ps", window["tx_resolution"]),
               ("tx_capture_offset_ps", window["tx_capture_offset"]),
               ("tx_tap_early_ps", window["tx_tap_early"]), ("tx_tap_late_ps", window["tx_tap_late"]),
               ("tx_word_clk_high_ps", window["tx_clock_high"]), ("tx_word_clk_low_ps", window["tx_clock_low"])]
    for name, value in figures:
        print(f"{name} = {value:.2f}")

    # Margins of the committed port delays over this corner's window
    try:
        margins = word_timing.delay_margins(word_timing.read_port_delays(SDC.read_text()), window)
    except (OSError, ValueError) as error:
        print(f"word_windows: {SDC.relative_to(ROOT)}: {error}", flush=True)
        sys.exit(1)
    for name, value in margins.items():
        print(f"{name}_margin_ps = {value:.2f}")


def main():
    jobs = job_count("Measure the word interface's windows at one corner.")
    timed("word_windows", lambda: report(Corner(), jobs))


if __name__ == "__main__":
    main()
