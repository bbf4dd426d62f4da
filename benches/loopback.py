#!/usr/bin/env python3
"""Loopback bench"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bits as bitcheck  # noqa: E402
from model import eye, ngspice, prbs, timing, waveform  # noqa: E402
from model.floorplan import route  # noqa: E402
from model.run_time import RunTime  # noqa: E402

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
EDGE = 15e-12
SUPPLY_RAMP = 100e-12
MAX_STEP = "1p"  # ASAP7 needs a step of 1 ps or less
LEVELS = ("rxdiv",)

# Run plan: data and clock start together, and bits are compared once clkrx has settled
DATA_START = 0.2e-9
BITS = 164  # leaves 133 bits after SETTLED, over the 127 of rows loopback_bits
SETTLED = 2.2e-9  # clkrx settles within 1.625 ns of its start at ss
SAMPLE_DELAY = 60e-12
DATA_SEED = 0x35

# Deskew sweep: one code a window after clkrx has settled, the sampling phase read over the
# window's last 0.2 ns. Edges already in the line when the code changes come out with the old
# loads, so a window must hold the slowest code's delay through dsk_line and ckgen ahead of the
# span that is read. 0.85 ns was sized on the first-cut line (about 0.65 ns at code 127 at ss).
# The present line needs about 0.5 ns, but a shorter window reads its phase over other data
# bits, which moved the readings by up to 6 ps at tt, so the window stays.
SWEEP_CODES = (0, 32, 64, 96, 127)
SWEEP_START = SETTLED
SWEEP_WINDOW = 0.85e-9
SWEEP_SPAN = 0.2e-9  # about three rising edges of ck and ckb

# Stop reading a window this long before the next code's edge starts
SWEEP_GUARD = 20e-12

# Driver segments at zcode 4, as in the lane
ZCODE = ("0", "0", "vdd_tx")


class Corner:
    """The corner that signoff set up for this run."""

    def __init__(self, environ=os.environ):
        needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        missing = [name for name in needed if not environ.get(name)]
        if missing:
            raise SystemExit(f"loopback: {', '.join(missing)} not set; run this bench through signoff")
        self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.name = environ.get("SIGNOFF_CORNER", "corner")


# Stimulus

def pwl(name, node, levels, times, edge=EDGE):
    """A PWL source that steps to levels[k] at times[k], with real edges."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, level)]
    text = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
    return f"V{name} {node} 0 pwl({text})"


def driven(name, node, levels, times, vdd, edge=EDGE):
    """A bench signal through a kit inverter, for a real edge and source impedance."""
    return [pwl(name, f"{node}_src", [vdd - level for level in levels], times, edge),
            f"Xinv_{name} 0 vdd_bench {node}_src {node} INVx2_ASAP7_75t_R"]


def serial(name, node, bits, start, vdd):
    """A serial stream, bit k from start + k UI."""
    times = [0.0] + [start + k * UI for k in range(len(bits))]
    return driven(name, node, [vdd * bits[0]] + [vdd * bit for bit in bits], times, vdd)


def code_nets(code, supply="vdd_ck"):
    if not 0 <= int(code) <= 127:
        raise ValueError(f"deskew code {code} is outside 0 to 127")
    return [supply if (int(code) >> bit) & 1 else "0" for bit in range(7)]


def code_schedule(schedule, vdd):
    """Code inputs that step through (time, code) pairs, each bit through a kit inverter."""
    times = [0.0] + [time for time, _ in schedule]
    codes = [schedule[0][1]] + [code for _, code in schedule]
    for code in codes:
        code_nets(code)
    lines = []
    for bit in range(7):
        lines += driven(f"code{bit}", f"code{bit}", [vdd * ((code >> bit) & 1) for code in codes], times, vdd)
    return lines, [f"code{bit}" for bit in range(7)]


# Decks

def transmitter(name, source, pad):
    """Predriver, driver and transmitter pad of one lane, the source standing in for ser8."""
    return [route("serial", f"serial_{name}", source, f"pre_in_{name}", "vdd_tx"),
            f"Xpre_{name} pre_in_{name} pre_out_{name} vdd_tx 0 predrv",
            route("predriver", f"predriver_{name}", f"pre_out_{name}", f"drive_{name}", "vdd_tx"),
            f"Xdrv_{name} drive_{name} drv_out_{name} {' '.join(ZCODE)} vdd_tx 0 sst_drv",
            route("driver_pad", f"driver_pad_{name}", f"drv_out_{name}", pad, "vdd_tx"),
            f"Xpad_t{name} {pad} vdd_tx 0 pad"]


def loopback_path(name, tx_pad, rx_pad, supply):
    """Wire and switch from the transmitter pad to the receiver pad, switch on."""
    return [f"Xlb_wire_{name} {tx_pad} lb_{name} {supply} 0 lb_wire",
            f"Xlb_switch_{name} lb_{name} lb_pad_{name} {supply} 0 {supply} 0 lb_switch",
            route("pad_switch", f"pad_switch_{name}", f"lb_pad_{name}", rx_pad, supply),
            f"Xpad_r{name} {rx_pad} {supply} 0 pad"]


def bonded_channel(tx_pad):
    """The 2 mm channel on the transmitter pad, neighbours held by an idle driver, far end open."""
    return [f"Xline idle_b {tx_pad} idle_b far_1 far_2 far_3 0 channel",
            "Xidle_b vdd_tx idle_b vdd_tx vdd_tx vdd_tx vdd_tx 0 sst_drv",
            "Xpad_idle idle_b vdd_tx 0 pad"] + [f"Xpad_far{line} far_{line} vdd_tx 0 pad" for line in (1, 2, 3)]


def receive_clock(nets):
    """clkrx, spine, deskew line and ckgen on vdd_ck, with the divider's clock load."""
    return ["Xclkrx rx_c vdd_ck ck_rx vdd_ck 0 clkrx",
            "Xspine ck_rx ck_lane vdd_ck 0 clkspine",
            f"Xdeskew ck_lane ck_dsk {' '.join(nets)} vdd_ck 0 dsk_line",
            "Xckgen ck_dsk ckgen_ck ckgen_ckb vdd_ck 0 ckgen",
            route("clock_slicer", "ck_slicer", "ckgen_ck", "ck", "vdd_ck"),
            route("clock_slicer", "ckb_slicer", "ckgen_ckb", "ckb", "vdd_ck"),
            route("clock_divider", "ck_divider", "ckgen_ck", "ck_div", "vdd_ck"),
            route("clock_divider", "ckb_divider", "ckgen_ckb", "ckb_div", "vdd_ck"),
            "Xrxdiv ck_div ckb_div 0 ck4 ck4b ck4q ck4qb ck2 ck2b word_clk vdd_ck 0 rxdiv"]


def slicers(vdd):
    """Two slicers at the end of the trunk from the receiver pad, against a reference, each with its latch."""
    return ["Vref vref_src 0 {:.4g}".format(vdd / 2), "Rref vref_src vref {500*rscale}", "Cref vref 0 {200f*cscale}",
            route("pad_slicers", "pad_slicers", "pad_d", "rx_d", "vdd_rx"),
            "Xslice_even rx_d vref ck even_p even_m vdd_rx 0 strongarm",
            "Xslice_odd rx_d vref ckb odd_p odd_m vdd_rx 0 strongarm",
            "Xhold_even even_m even_p q_even q_evenb vdd_rx 0 srlatch",
            "Xhold_odd odd_m odd_p q_odd q_oddb vdd_rx 0 srlatch",
            "Cq_even q_even 0 {0.5f*cscale}", "Cq_odd q_odd 0 {0.5f*cscale}"]


def loopback_deck(header, netlist, vdd, bits, code, stop, probes, bonded=False, clock=True,
                  data_start=DATA_START, output="loopback.txt", title="Loopback run"):
    """Deck text of the unbonded loopback path at one corner.

    header and netlist are signoff's files for the corner and vdd its supply. bits (0 or 1) leave
    the data driver one a UI from data_start, and the 8 GHz clock toggles on the same instants.
    code is the static deskew code, or a list of (time, code) steps for a sweep. bonded hangs the
    2 mm channel on the data transmitter pad.
    clock False leaves out the clock lane and the slicers' clock, for a pulse response of the data
    path alone. The deck writes probes (ngspice vectors such as v(rx_d)) to output in its folder.
    Nodes: tx_d and pad_d (data pads), rx_d (slicer input), tx_c and rx_c (clock pads),
    ck and ckb (sampling clocks), q_even and q_odd (latch outputs).
    """
    bits = [int(bit) for bit in bits]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "cells" / "levels" / level}.sp"' for level in LEVELS]

    # Supplies, ramped from zero
    lines += [""] + [f"Vdd_{supply} vdd_{supply} 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd:.4g})"
                     for supply in ("tx", "rx", "ck", "bench")]

    # Data lane, PRBS through kit inverters into its own driver
    lines += ["", "* Data lane"] + serial("data", "data_in", bits, data_start, vdd)
    lines += transmitter("d", "data_in", "tx_d") + loopback_path("d", "tx_d", "pad_d", "vdd_rx")
    if bonded:
        lines += ["", "* Bonded channel on the data pad"] + bonded_channel("tx_d")

    # Clock lane, an inverter-built 8 GHz clock through its own driver and loopback path
    if clock:
        count = int(np.ceil((stop - data_start) / UI)) + 2
        lines += ["", "* Clock lane"] + serial("clock", "clock_in", [(k + 1) % 2 for k in range(count)], data_start, vdd)
        lines += transmitter("c", "clock_in", "tx_c") + loopback_path("c", "tx_c", "rx_c", "vdd_ck")
        if isinstance(code, (list, tuple)):
            steps, nets = code_schedule(code, vdd)
            lines += ["", "* Deskew code steps"] + steps
        else:
            nets = code_nets(code)
        lines += ["", "* Receive clock path"] + receive_clock(nets)
    else:
        lines += ["", "* Slicer clocks held low"] + driven("ck_hold", "ck", [0.0], [0.0], vdd)
        lines += driven("ckb_hold", "ckb", [0.0], [0.0], vdd)

    lines += ["", "* Slicers"] + slicers(vdd)
    # KLU factors this matrix about a tenth faster than the default solver
    lines += ["", ".options klu", f".tran {MAX_STEP} {stop:.6e} uic", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8", "run", "rusage everything", f"wrdata {output} {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Measurements

def received_bits(time, ck, ckb, q_even, q_odd, vdd, start, delay=SAMPLE_DELAY):
    """Bits in time order: q_even after each rising ck and q_odd after each rising ckb, from start on."""
    samples = []
    for clock, latch in ((ck, q_even), (ckb, q_odd)):
        edges = timing.crossings(time, clock, vdd / 2, rising=True)
        edges = edges[(edges >= start) & (edges + delay <= time[-1])]
        values = np.interp(edges + delay, time, latch) > vdd / 2
        samples += list(zip(edges, values.astype(int)))
    if not samples:
        raise ValueError("no sampling clock edge after the start")
    samples.sort()
    times = np.array([edge for edge, _ in samples])
    if np.any(np.diff(times) < UI / 4):
        raise ValueError("sampling edges of ck and ckb do not alternate")
    return [bit for _, bit in samples]


def compare(received, sent, max_shift):
    """Errors and bits compared at the alignment with the fewest errors."""
    errors, compared, shift = bitcheck.align_and_count(received, sent, max_shift)
    return errors, compared, shift


def slicer_eye(time, volts, sent, vdd, data_start, settled=SETTLED):
    """Pattern eye at the slicer input over the bits that arrive after settled."""
    skip = 8
    earliest = data_start + skip * UI
    found = eye.find_data_delay(time, volts, sent[skip:skip + 127], UI, vdd / 2, earliest, earliest + 0.5e-9)
    start = found - skip * UI
    first = int(np.ceil((settled - start) / UI))
    last = min(len(sent), int(np.floor((time[-1] - start) / UI))) - 2
    return eye.pattern_eye(time, volts, sent, UI, start, first, last), start, first, last


def run_deck(folder, name, text):
    """Write and run one deck in its own sub-folder of folder, and return that sub-folder."""
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    ngspice.run(deck, folder)
    return folder


def pick_code(codes, phases, ui=UI):
    """The code whose sampling phase, taken modulo the UI, lies nearest the middle of the bit.

    A phase of NaN marks a code at which the clock did not run, and that code is skipped.
    """
    codes, phases = list(codes), np.asarray(phases, dtype=float)
    if not codes or len(codes) != phases.size:
        raise ValueError("pick_code needs one phase for every code")
    if np.any(np.isinf(phases)):
        raise ValueError("a sampling phase is infinite")
    if np.all(np.isnan(phases)):
        raise ValueError("the clock ran at none of the codes")
    distance = np.abs(np.mod(phases, ui) - ui / 2)
    return codes[int(np.nanargmin(distance))]


def sweep_phases(time, rx_d, ck, ckb, vdd):
    """Sampling phase after the last data crossing in each sweep window, NaN where the clock stopped.

    A window counts only if its edges of ck and ckb alternate one UI apart, within a quarter UI.
    """
    data_edges = timing.crossings(time, rx_d, vdd / 2)
    clock_edges = np.sort(np.concatenate([timing.crossings(time, clock, vdd / 2, rising=True) for clock in (ck, ckb)]))
    phases = []
    for index in range(len(SWEEP_CODES)):
        stop = SWEEP_START + (index + 1) * SWEEP_WINDOW
        edges = clock_edges[(clock_edges > stop - SWEEP_SPAN) & (clock_edges < stop - SWEEP_GUARD)]
        spacing = np.diff(edges)
        if len(edges) < 2 or np.any(np.abs(spacing - UI) > UI / 4):
            phases.append(float("nan"))
            continue
        phases.append(timing.sampling_phase(edges, data_edges, UI))
    return np.array(phases)


def sweep_deck(corner):
    """The unbonded path with the deskew code stepping through the sweep codes."""
    stop = SWEEP_START + len(SWEEP_CODES) * SWEEP_WINDOW
    bits = [int(bit) for bit in prbs.prbs7(int((stop - DATA_START) / UI) + 2, DATA_SEED)]
    schedule = [(0.0, SWEEP_CODES[0])] + [(SWEEP_START + index * SWEEP_WINDOW, code)
                                           for index, code in enumerate(SWEEP_CODES) if index]
    probes = ["v(rx_d)", "v(ck)", "v(ckb)", "v(rx_c)", "v(ck_lane)"]
    return loopback_deck(corner.header, corner.netlist, corner.vdd, bits, schedule, stop, probes,
                         output="sweep.txt", title="Loopback deskew sweep"), probes


def choose_deskew(corner, folder, probes):
    """Deskew code from the sweep run's sampling phases."""
    waves = waveform.read_wrdata(folder / "sweep.txt", probes)
    time = waves["v(rx_d)"][0]
    phases = sweep_phases(time, waves["v(rx_d)"][1], waves["v(ck)"][1], waves["v(ckb)"][1], corner.vdd)
    code = pick_code(SWEEP_CODES, phases)
    print("loopback: sampling phase after a data crossing " +
          ", ".join(f"code {c}: " + ("no clock" if np.isnan(p) else f"{p * 1e12:.1f} ps")
                    for c, p in zip(SWEEP_CODES, phases)), flush=True)
    return code, dict(zip(SWEEP_CODES, phases))


def bonded_deck(corner, sent, stop):
    """The data lane alone with the channel on its pad, since the bonded case prints only the eye."""
    return loopback_deck(corner.header, corner.netlist, corner.vdd, sent, 0, stop, ["v(rx_d)", "v(tx_d)"],
                         bonded=True, clock=False, output="bonded.txt", title="Loopback run, bonded, data lane alone")


def read_eye(folder, case, probes, sent, vdd, stop):
    """Waves and slicer-input eye of one finished run."""
    waves = waveform.read_wrdata(folder / f"{case}.txt", probes)
    time = waves["v(rx_d)"][0]
    if time[-1] < 0.999 * stop:
        raise ValueError(f"{case} run stopped at {time[-1]:.4g} s")
    opening, start, first, last = slicer_eye(time, waves["v(rx_d)"][1], sent, vdd, DATA_START)
    print(f"loopback: {case} eye over bits {first} to {last}, bit 0 at the slicer input at "
          f"{start * 1e9:.4f} ns, best phase {opening.best_phase_ui:.3f} UI", flush=True)
    return waves, opening


def run_cases(corner, cases, jobs=1):
    """Run the sweep and the cases at the corner and return the figures."""
    folder = corner.folder / "loopback"
    vdd = corner.vdd
    stop = DATA_START + BITS * UI + 2 * UI
    sent = [int(bit) for bit in prbs.prbs7(BITS, DATA_SEED)]
    figures = {}

    # Sweep the deskew code, with the bonded case beside it since it needs no clock
    sweep, sweep_probes = sweep_deck(corner)
    print(f"loopback: deskew sweep at {corner.name}" + (", bonded run beside it" if "bonded" in cases else ""),
          flush=True)
    probes = ["v(rx_d)", "v(ck)", "v(ckb)", "v(q_even)", "v(q_odd)", "v(tx_d)", "v(rx_c)", "v(ck_lane)"]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        swept = pool.submit(run_deck, folder, "sweep", sweep)
        if "bonded" in cases:
            bonded = pool.submit(run_deck, folder, "bonded", bonded_deck(corner, sent, stop))
        code, _ = choose_deskew(corner, swept.result(), sweep_probes)
        print(f"loopback: deskew code {code}", flush=True)
        figures["deskew_code"] = f"{code}"

        # Unbonded run at that code
        print(f"loopback: unbonded run at {corner.name}, {BITS} bits sent", flush=True)
        unbonded = pool.submit(run_deck, folder, "unbonded",
                               loopback_deck(corner.header, corner.netlist, vdd, sent, code, stop, probes,
                                             output="unbonded.txt", title="Loopback run, unbonded"))
        if "bonded" in cases:
            _, opening = read_eye(bonded.result(), "bonded", ["v(rx_d)"], sent, vdd, stop)
            figures["bonded_eye_height_mv"] = f"{opening.height * 1e3:.2f}"
            figures["bonded_eye_width_ui"] = f"{opening.width_ui:.4f}"
        run = unbonded.result()

    # Eye and bits of the unbonded run
    waves, opening = read_eye(run, "unbonded", probes, sent, vdd, stop)
    time = waves["v(rx_d)"][0]
    received = received_bits(time, waves["v(ck)"][1], waves["v(ckb)"][1], waves["v(q_even)"][1],
                             waves["v(q_odd)"][1], vdd, SETTLED)
    errors, compared, shift = compare(received, sent, len(sent) - 127)
    print(f"loopback: {len(received)} bits received, matching the sent stream at a shift of {shift}", flush=True)
    figures["eye_height_mv"] = f"{opening.height * 1e3:.2f}"
    figures["eye_width_ui"] = f"{opening.width_ui:.4f}"
    figures["bit_errors"] = f"{errors}"
    figures["bits_compared"] = f"{compared}"
    return figures


FIGURE_ORDER = ("eye_height_mv", "eye_width_ui", "bit_errors", "bits_compared", "bonded_eye_height_mv",
                "bonded_eye_width_ui", "deskew_code")
CASES = ("unbonded", "bonded")


def main():
    timer = RunTime("loopback")
    try:
        parser = argparse.ArgumentParser(description=__doc__)
        parser.add_argument("--cases", default="unbonded",
                            help="runs after the sweep, with commas between them: unbonded, bonded (default unbonded)")
        parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each (default 1)")
        arguments = parser.parse_args()
        if arguments.jobs < 1:
            parser.error("--jobs must be 1 or more")
        cases = arguments.cases.split(",")
        if "unbonded" not in cases or any(case not in CASES for case in cases):
            parser.error(f"--cases must name unbonded, and may add bonded, not {arguments.cases!r}")
        corner = Corner()
        try:
            figures = run_cases(corner, cases, arguments.jobs)
        except (ngspice.SimulationError, ValueError, OSError) as error:
            raise SystemExit(f"loopback: {error}")
        for name in FIGURE_ORDER:
            if name in figures:
                print(f"{name} = {figures[name]}")
    finally:
        timer.report()


if __name__ == "__main__":
    main()
