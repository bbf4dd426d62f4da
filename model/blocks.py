# Block simulations for the link model

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import ngspice, timing, waveform
from model.floorplan import route

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ROOT / "cells" / "levels"

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 15e-12
SUPPLY_RAMP = 100e-12
MAX_STEP = "1p"
WORKERS = 1

# Pulse decks: one UI pulse after the operating point has settled, tail long enough for the reflections
PULSE_START = 1.0e-9
PULSE_TAIL = 1.0e-9
BASELINE = 0.2e-9
AGGRESSORS = ("victim", "near1", "near3", "own")

# Driver segments as the lane sets them (zcode 4)
ZCODE = ("0", "0", "vdd_tx")

# Clock-path decks: the path's delay settles to within 0.1 ps of its final value 1.8 ns after the
# clock starts at tt, then one high phase is held for a whole period so that the marker ties every
# output edge to its input edge.
CLOCK_START = 0.1e-9
SETTLE = 1.8e-9
MARKER = 2.2e-9
MARKER_TAIL = 0.8e-9
DUTY_WINDOW = (1.7e-9, 2.2e-9)
# Spine node that feeds each data lane: lane 0 at the west end, 1 to 8 along the west arm towards
# the centre, 9 to 16 along the east arm away from it
LANE_TAPS = ["out"] + [f"w{9 - lane}" for lane in range(1, 9)] + [f"e{lane - 8}" for lane in range(9, 17)]

# Supply steps of vdd_ck at a fixed code, each held for a window and measured over its second half
STEP_WINDOW = 1.2e-9
STEP_RAMP = 0.1e-9
SUPPLY_LOW = 0.665
SUPPLY_HIGH = 0.735
SENSITIVITY_STEP = 0.010
TEMPERATURES = (0.0, 105.0)

# Deskew table: the line alone at a few codes, one burst a window, split over two decks. The
# windows start late because the line's output and ckgen toggle once or twice at power-up.
TABLE_CODES = ((0, 32, 64), (96, 127))
TABLE_START = 0.4e-9
TABLE_WINDOW = 1.2e-9
TABLE_LEAD = 0.2e-9
TABLE_BURST = 3


class BlockError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    vdd: float
    temperature: float

    @classmethod
    def from_environment(cls):
        needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise BlockError(f"{', '.join(missing)} not set; run the model through signoff")
        return cls(os.environ.get("SIGNOFF_CORNER", "corner"), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]))


@dataclass
class Pulse:
    """A response to a one-UI pulse, time from the source edge of the pulse, baseline removed."""
    time: np.ndarray
    volts: np.ndarray
    baseline: float = 0.0

    def __call__(self, when):
        return np.interp(when, self.time, self.volts, left=0.0, right=0.0)


@dataclass
class ClockPath:
    delta_tau: float
    source_to_pad: float
    duty_error: float
    taps: np.ndarray
    clkrx_loopback_extra: float
    loopback_source_to_pad: float
    pad_rising: bool
    clock_rising: bool
    code: int = 0


@dataclass
class Drift:
    code: int
    supplies: list
    delays: list
    temperatures: list = field(default_factory=list)
    temperature_delays: list = field(default_factory=list)
    sensitivity: float = 0.0
    per_mv: float = 0.0
    per_degc: float = 0.0


# Sources

def pwl(name, node, levels, times, edge=EDGE):
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, level)]
    if len(points) == 1:
        points.append((1e-9, levels[0]))
    text = " ".join(f"{time:.5e} {level:.4g}" for time, level in points)
    return f"V{name} {node} 0 pwl({text})"


def driven(name, node, levels, times, vdd):
    """A source behind a kit inverter, so the block sees a real edge and source impedance."""
    return [pwl(name, f"{node}_src", [vdd - level for level in levels], times),
            f"Xinv_{name} 0 vdd_bench {node}_src {node} INVx2_ASAP7_75t_R"]


def clock_levels(vdd, stop, marker=None):
    """Levels and times of the 8 GHz clock, one high phase doubled at the marker."""
    times, levels, time, level = [0.0], [0.0], CLOCK_START, vdd
    while time < stop:
        times.append(time)
        levels.append(level)
        step = PERIOD if marker is not None and level > 0 and abs(time - marker) < UI / 2 else UI
        time, level = time + step, vdd - level
    return levels, times


def head(corner, title, levels=()):
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{LEVELS / level}.sp"' for level in levels]

    # Ramp the supplies from zero
    for supply in ("tx", "rx", "bench"):
        lines.append(f"Vdd_{supply} vdd_{supply} 0 pwl(0 0 {SUPPLY_RAMP:.4e} {corner.vdd:.4g})")
    lines.append(f"Vref vref 0 {corner.vdd / 2:.4g}")
    return lines


def tail(stop, probes, name, temperature=None):
    lines = [] if temperature is None else [f".temp {temperature:g}"]
    # End off the picosecond grid, where ngspice can fail on a last step of 1e-24 s
    stop += 0.317e-12
    return lines + [f".tran {MAX_STEP} {stop:.6e} uic", ".control", "set wr_singlescale", "set wr_vecnames",
                    "option numdgt=8", "run", "rusage everything", f"wrdata {name}.txt " + " ".join(probes), ".endc", ".end"]


def transmitter(prefix, source, pad, supply="vdd_tx"):
    """The source stands in for ser8, so the serial net runs from it to the predriver."""
    return [route("serial", f"{prefix}_serial", source, f"{prefix}_pre_in", supply),
            f"X{prefix}_pre {prefix}_pre_in {prefix}_pre_out {supply} 0 predrv",
            route("predriver", f"{prefix}_predriver", f"{prefix}_pre_out", f"{prefix}_drive", supply),
            f"X{prefix}_drv {prefix}_drive {prefix}_drv_out {' '.join(ZCODE)} {supply} 0 sst_drv",
            route("driver_pad", f"{prefix}_driver_pad", f"{prefix}_drv_out", pad, supply),
            f"X{prefix}_pad {pad} {supply} 0 pad"]


def slicer_loads(prefix, node, clock="0"):
    """Both slicers at the end of the trunk from the pad node."""
    return [route("pad_slicers", f"{prefix}_pad_slicers", node, f"{prefix}_slicer_in", "vdd_rx"),
            f"X{prefix}_even {prefix}_slicer_in vref {clock} {prefix}_ep {prefix}_em vdd_rx 0 strongarm",
            f"X{prefix}_odd {prefix}_slicer_in vref {clock} {prefix}_op {prefix}_om vdd_rx 0 strongarm"]


def sampling_clocks(prefix, supply):
    """Routes from ckgen to the slicers' clock pins (ck, ckb) and to the divider (ck_div, ckb_div)."""
    return [route("clock_slicer", f"{prefix}ck_slicer", f"{prefix}ckgen_ck", f"{prefix}ck", supply),
            route("clock_slicer", f"{prefix}ckb_slicer", f"{prefix}ckgen_ckb", f"{prefix}ckb", supply),
            route("clock_divider", f"{prefix}ck_divider", f"{prefix}ckgen_ck", f"{prefix}ck_div", supply),
            route("clock_divider", f"{prefix}ckb_divider", f"{prefix}ckgen_ckb", f"{prefix}ckb_div", supply)]


# Pulse responses

def mission_copy(corner, copy, pulsed):
    """Victim line between its neighbours, and the die's own transmitter behind the off switch."""
    vdd = corner.vdd
    lines = [f"* {copy}: {pulsed} pulsed"]
    for name in AGGRESSORS:
        levels, times = [0.0], [0.0]
        if name == pulsed:
            levels, times = [0.0, vdd, 0.0], [0.0, PULSE_START, PULSE_START + UI]
        lines += driven(f"{copy}_{name}", f"{copy}_{name}_in", levels, times, vdd)
        lines += transmitter(f"{copy}_{name}", f"{copy}_{name}_in", f"{copy}_tx_{name}")

    # Data channel and die B pads
    lines += [f"X{copy}_data {copy}_tx_near1 {copy}_tx_victim {copy}_tx_near3 "
              f"{copy}_rx_near1 {copy}_rx {copy}_rx_near3 0 channel"]
    lines += [f"X{copy}_pad_{node} {copy}_{node} vdd_rx 0 pad" for node in ("rx", "rx_near1", "rx_near3")]

    # Own line towards die A, outer lines idle
    lines += [f"X{copy}_ownline {copy}_idle {copy}_tx_own {copy}_idle {copy}_open1 {copy}_far {copy}_open3 0 channel",
              f"X{copy}_idle vdd_tx {copy}_idle vdd_tx vdd_tx vdd_tx vdd_tx 0 sst_drv"]
    lines += [f"X{copy}_pad_{node} {copy}_{node} vdd_tx 0 pad" for node in ("idle", "open1", "far", "open3")]

    # Loopback path, switch off
    lines += [f"X{copy}_lbw {copy}_tx_own {copy}_lb_mid vdd_rx 0 lb_wire",
              f"X{copy}_lbs {copy}_lb_mid {copy}_lb_pad 0 vdd_rx vdd_rx 0 lb_switch",
              route("pad_switch", f"{copy}_pad_switch", f"{copy}_lb_pad", f"{copy}_rx", "vdd_rx")]
    return lines + slicer_loads(copy, f"{copy}_rx")


def loopback_copy(corner, copy):
    """Driver, pad, wire and closed switch into the receiver pad, unbonded."""
    vdd = corner.vdd
    lines = [f"* {copy}: loopback path pulsed"]
    lines += driven(copy, f"{copy}_in", [0.0, vdd, 0.0], [0.0, PULSE_START, PULSE_START + UI], vdd)
    lines += transmitter(copy, f"{copy}_in", f"{copy}_tx")
    lines += [f"X{copy}_lbw {copy}_tx {copy}_lb_mid vdd_rx 0 lb_wire",
              f"X{copy}_lbs {copy}_lb_mid {copy}_lb_pad vdd_rx 0 vdd_rx 0 lb_switch",
              route("pad_switch", f"{copy}_pad_switch", f"{copy}_lb_pad", f"{copy}_rx", "vdd_rx"),
              f"X{copy}_pad_rx {copy}_rx vdd_rx 0 pad"]
    return lines + slicer_loads(copy, f"{copy}_rx")


def pulse_deck(corner, copies):
    stop = PULSE_START + PULSE_TAIL
    lines = head(corner, "Pulse responses for the link model")
    probes = []
    for copy, pulsed in copies:
        lines += loopback_copy(corner, copy) if pulsed == "loopback" else mission_copy(corner, copy, pulsed)
        probes.append(f"v({copy}_rx)")
    return lines + tail(stop, probes, "pulses"), probes


def extract_pulse(time, volts, start=PULSE_START):
    """Pulse response from a wave with one pulse at start, less its level just before."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.size < 2 or time.shape != volts.shape or time[0] > start - BASELINE or time[-1] < start + UI:
        raise ValueError("the wave does not cover the baseline and the pulse")
    before = (time >= start - BASELINE) & (time < start)
    if before.sum() < 2:
        raise ValueError("too few samples before the pulse")
    baseline = float(np.mean(volts[before]))
    grid = np.arange(0.0, time[-1] - start, 0.25e-12)
    shape = np.interp(start + grid, time, volts) - baseline
    if not np.any(np.abs(shape) > 1e-6):
        raise ValueError("the pulse response is flat")
    return Pulse(grid, shape, baseline)


def pulse_responses(corner, folder, workers=None):
    """Victim, neighbour, own-transmitter and loopback pulse responses at the victim receiver."""
    folder = Path(folder)
    plans = {"pulses_a": [("victim", "victim"), ("near1", "near1"), ("loop", "loopback")],
             "pulses_b": [("near3", "near3"), ("own", "own")]}

    def simulate(name):
        where = folder / name
        where.mkdir(parents=True, exist_ok=True)
        text, probes = pulse_deck(corner, plans[name])
        (where / "pulses.sp").write_text("\n".join(text) + "\n")
        print(f"model: {name} at {corner.name}", flush=True)
        ngspice.run(where / "pulses.sp", where)
        return waveform.read_wrdata(where / "pulses.txt", probes)

    with ThreadPoolExecutor(workers or WORKERS) as pool:
        waves = {}
        for result in pool.map(simulate, plans):
            waves.update(result)
    pulses = {copy: extract_pulse(*waves[f"v({copy}_rx)"]) for plan in plans.values() for copy, _ in plan}
    pulses["loopback"] = pulses.pop("loop")
    for name, pulse in pulses.items():
        peak = np.argmax(np.abs(pulse.volts))
        print(f"model: {name} pulse peaks at {pulse.volts[peak] * 1e3:.1f} mV, "
              f"{pulse.time[peak] * 1e12:.1f} ps after its source edge", flush=True)
    return pulses


# Clock path

def clock_path(corner, prefix, code_nets, supply, source):
    """Forwarded clock from its driver through the line to ckgen and the slicer and divider loads."""
    lines = transmitter(f"{prefix}tx", source, f"{prefix}tx_c")
    lines += [f"X{prefix}line {prefix}idle {prefix}tx_c {prefix}idle {prefix}open1 {prefix}rx_c {prefix}open3 0 channel",
              f"X{prefix}idle vdd_tx {prefix}idle vdd_tx vdd_tx vdd_tx vdd_tx 0 sst_drv"]
    lines += [f"X{prefix}pad_{node} {prefix}{node} vdd_tx 0 pad" for node in ("idle", "open1", "open3")]
    lines += [f"X{prefix}pad_rc {prefix}rx_c {supply} 0 pad",
              f"X{prefix}clkrx {prefix}rx_c {supply} {prefix}ck_rx {supply} 0 clkrx",
              f"X{prefix}spine {prefix}ck_rx {prefix}ck_lane {supply} 0 clkspine",
              f"X{prefix}deskew {prefix}ck_lane {prefix}ck_dsk {' '.join(code_nets)} {supply} 0 dsk_line",
              f"X{prefix}ckgen {prefix}ck_dsk {prefix}ckgen_ck {prefix}ckgen_ckb {supply} 0 ckgen"]
    lines += sampling_clocks(prefix, supply)
    lines += [f"X{prefix}slice_even vref 0 {prefix}ck {prefix}even_p {prefix}even_m vdd_rx 0 strongarm",
              f"X{prefix}slice_odd vref 0 {prefix}ckb {prefix}odd_p {prefix}odd_m vdd_rx 0 strongarm"]
    lines += [f"X{prefix}rxdiv {prefix}ck_div {prefix}ckb_div 0 {prefix}ck4 {prefix}ck4b {prefix}ck4q {prefix}ck4qb "
              f"{prefix}ck2 {prefix}ck2b {prefix}word_clk vdd_rx 0 rxdiv"]
    return lines


def code_nets(code, supply):
    return [supply if (code >> bit) & 1 else "0" for bit in range(7)]


def marker_deck(corner, code):
    """Clock path at one code with a marker, and a second clkrx fed through the closed loopback path."""
    vdd = corner.vdd
    stop = MARKER + MARKER_TAIL
    lines = head(corner, "Clock path with a marker", ["rxdiv"])
    lines.append(f"Vdd_ck vdd_ck 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd:.4g})")
    levels, times = clock_levels(vdd, stop, MARKER)
    lines += driven("clock", "clock_in", levels, times, vdd)
    lines += clock_path(corner, "", code_nets(code, "vdd_ck"), "vdd_ck", "clock_in")

    # Loopback copy of the clock up to clkrx, loaded by its own spine
    lines += driven("lbclock", "lbclock_in", levels, times, vdd)
    lines += transmitter("lbtx", "lbclock_in", "lb_tx")
    lines += ["Xlb_wire lb_tx lb_mid vdd_ck 0 lb_wire", "Xlb_switch lb_mid lb_pad vdd_ck 0 vdd_ck 0 lb_switch",
              route("pad_switch", "lb_pad_switch", "lb_pad", "lb_rx", "vdd_ck"),
              "Xlb_pad lb_rx vdd_ck 0 pad", "Xlb_clkrx lb_rx vdd_ck lb_ck_rx vdd_ck 0 clkrx",
              "Xlb_spine lb_ck_rx lb_ck_lane vdd_ck 0 clkspine"]
    probes = ["v(rx_c)", "v(ck_rx)", "v(ck)", "v(lb_rx)", "v(lb_ck_rx)"]
    probes += [f"v(xspine.{tap})" for tap in LANE_TAPS[1:]] + ["v(ck_lane)"]
    return lines + tail(stop, probes, "marker"), probes, (levels, times)


def longest_phase_end(crossings, start, stop):
    """The crossing that ends the longest interval between crossings inside the window."""
    inside = crossings[(crossings > start) & (crossings < stop)]
    if inside.size < 3:
        raise ValueError("too few crossings to find the marker")
    gaps = np.diff(inside)
    index = int(np.argmax(gaps))
    ordered = np.sort(gaps)
    if ordered[-1] < 1.5 * ordered[-2]:
        raise ValueError("no marker stands out among the crossings")
    return float(inside[index + 1])


def edge_directions(time, volts, level):
    both = timing.crossings(time, volts, level)
    rising = timing.crossings(time, volts, level, rising=True)
    return both, rising


def marker_delay(source_time, source_volts, clock_time, clock_volts, level, start, stop):
    """Delay from the marker's end at the source to its end at the clock, and the edges' directions."""
    source_both, source_rising = edge_directions(source_time, source_volts, level)
    clock_both, clock_rising = edge_directions(clock_time, clock_volts, level)
    source_end = longest_phase_end(source_both, start, stop)
    clock_end = longest_phase_end(clock_both, source_end - 1.5 * PERIOD, stop + 2 * (stop - start))
    return (clock_end - source_end, bool(np.any(np.isclose(source_rising, source_end, rtol=0, atol=1e-15))),
            bool(np.any(np.isclose(clock_rising, clock_end, rtol=0, atol=1e-15))))


def following_delay(inputs, outputs, limit=PERIOD):
    """Mean delay from each input edge to the first output edge after it, for delays under limit."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    delays = []
    for edge in inputs:
        after = outputs[outputs > edge]
        if after.size and after[0] - edge < limit:
            delays.append(after[0] - edge)
    if not delays:
        raise ValueError("no output edge follows an input edge")
    return float(np.mean(delays))


def high_time_error(time, volts, level, start, stop):
    """Mean high time less the mean low time, halved, inside the window."""
    rising = timing.crossings(time, volts, level, rising=True)
    falling = timing.crossings(time, volts, level, rising=False)
    rising = rising[(rising > start) & (rising < stop)]
    falling = falling[(falling > start) & (falling < stop)]
    highs = [falling[falling > edge][0] - edge for edge in rising[:-1] if np.any(falling > edge)]
    lows = [rising[rising > edge][0] - edge for edge in falling if np.any(rising > edge)]
    if len(highs) < 2 or len(lows) < 2:
        raise ValueError("too few clock phases in the duty window")
    return float((np.mean(highs) - np.mean(lows)) / 2)


def measure_clock_path(corner, folder, code=0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, probes, (levels, times) = marker_deck(corner, code)
    (folder / "marker.sp").write_text("\n".join(text) + "\n")
    print(f"model: clock path with a marker at code {code}, {corner.name}", flush=True)
    ngspice.run(folder / "marker.sp", folder)
    waves = waveform.read_wrdata(folder / "marker.txt", probes)
    return clock_path_figures(waves, levels, times, corner.vdd, code)


def marker_end(levels, times):
    """Source time of the falling edge that ends the doubled high phase."""
    changes = [time for time, before, after in zip(times[1:], levels[:-1], levels[1:]) if before != after]
    for earlier, later in zip(changes, changes[1:]):
        if later - earlier > 1.5 * UI:
            return later
    raise ValueError("the clock source holds no marker")


def clock_path_figures(waves, levels, times, vdd, code):
    level = vdd / 2
    source_end = marker_end(levels, times)
    pad_window = (source_end - 4 * UI, source_end + 8 * UI)
    steady = DUTY_WINDOW

    # Marker through the whole path, pad to the slicer clock pin
    pad_time, pad_volts = waves["v(rx_c)"]
    ck_time, ck_volts = waves["v(ck)"]
    delta_tau, pad_rising, clock_rising = marker_delay(pad_time, pad_volts, ck_time, ck_volts, level, *pad_window)

    # Source to pad, from the source's own marker edge
    pad_edges = timing.crossings(pad_time, pad_volts, level)
    source_to_pad = longest_phase_end(pad_edges, *pad_window) - source_end

    # Duty error that the clock path adds to the pad clock
    duty = (high_time_error(ck_time, ck_volts, level, *steady)
            - high_time_error(pad_time, pad_volts, level, *steady))

    # Spine taps against the west end, which feeds lane 0 and the deskew line here
    def rising(name, window=steady):
        edges = timing.crossings(*waves[name], level, rising=True)
        return edges[(edges > window[0]) & (edges < window[1] + PERIOD)]

    spine_in = rising("v(ck_rx)")
    spine_in = spine_in[spine_in < steady[1]]
    names = ["v(ck_lane)"] + [f"v(xspine.{tap})" for tap in LANE_TAPS[1:]]
    taps = np.array([following_delay(spine_in, rising(name)) for name in names])

    # clkrx through the closed loopback path against clkrx behind the line
    pad_in = rising("v(rx_c)")
    direct = following_delay(pad_in[pad_in < steady[1]], rising("v(ck_rx)"))
    lb_in = rising("v(lb_rx)")
    looped = following_delay(lb_in[lb_in < steady[1]], rising("v(lb_ck_rx)"))
    lb_end = longest_phase_end(timing.crossings(*waves["v(lb_rx)"], level), *pad_window)
    return ClockPath(delta_tau, source_to_pad, duty, taps - taps[0], looped - direct, lb_end - source_end,
                     pad_rising, clock_rising, code)


def step_deck(corner, code, supplies, temperature=None):
    """Clock path at a fixed code with vdd_ck stepped through the supplies, one window each."""
    vdd = corner.vdd
    stop = SETTLE + STEP_WINDOW * (len(supplies) - 1) + UI
    lines = head(corner, "Clock path across its supply", ["rxdiv"])
    points = [(0.0, 0.0), (SUPPLY_RAMP, supplies[0])]
    for index, supply in enumerate(supplies[1:], 1):
        start = SETTLE + STEP_WINDOW * (index - 1)
        points += [(start, points[-1][1]), (start + STEP_RAMP, supply)]
    lines.append("Vdd_ck vdd_ck 0 pwl(" + " ".join(f"{time:.5e} {level:.4g}" for time, level in points) + ")")
    levels, times = clock_levels(vdd, stop)
    lines += driven("clock", "clock_in", levels, times, vdd)
    lines += clock_path(corner, "", code_nets(code, "vdd_ck"), "vdd_ck", "clock_in")
    windows = [(SETTLE + STEP_WINDOW * (index - 0.5), SETTLE + STEP_WINDOW * index) for index in range(len(supplies))]
    return lines + tail(stop, ["v(rx_c)", "v(ck)"], "steps", temperature), windows, stop


def wrapped_delay(pad_edges, clock_edges, start, stop, reference):
    """Delay from pad to clock edges in the window, taken modulo the period nearest the reference."""
    pad_edges = pad_edges[(pad_edges > start - PERIOD) & (pad_edges < stop)]
    clock_edges = clock_edges[(clock_edges > start) & (clock_edges < stop)]
    if pad_edges.size < 2 or clock_edges.size < 2:
        raise ValueError(f"too few edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    offsets = [np.mod(edge - pad_edges[pad_edges < edge][-1] - reference + PERIOD / 2, PERIOD) - PERIOD / 2
               for edge in clock_edges if np.any(pad_edges < edge)]
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.array(offsets) / PERIOD)))
    return float(reference + angle * PERIOD / (2 * np.pi))


def measure_drift(corner, folder, path, predicted):
    """Delay at the trained code across vdd_ck and temperature, against the prediction from the table."""
    folder = Path(folder)
    nominal = corner.vdd
    supplies = [nominal, nominal - SENSITIVITY_STEP] + [level for level in (SUPPLY_LOW, SUPPLY_HIGH)
                                                         if abs(level - nominal) > 1e-4]
    temperatures = [value for value in TEMPERATURES if abs(value - corner.temperature) > 0.5]
    plans = [("steps", supplies, None)] + [(f"temp{int(value)}", [nominal], value) for value in temperatures]

    def simulate(plan):
        name, levels, temperature = plan
        where = folder / name
        where.mkdir(parents=True, exist_ok=True)
        text, windows, _ = step_deck(corner, path.code, levels, temperature)
        (where / "steps.sp").write_text("\n".join(text) + "\n")
        print(f"model: clock path at code {path.code}, {name}, {corner.name}", flush=True)
        ngspice.run(where / "steps.sp", where)
        waves = waveform.read_wrdata(where / "steps.txt", ["v(rx_c)", "v(ck)"])
        pad = timing.crossings(*waves["v(rx_c)"], nominal / 2, rising=path.pad_rising)
        clock = timing.crossings(*waves["v(ck)"], nominal / 2, rising=path.clock_rising)
        return [wrapped_delay(pad, clock, start, stop, predicted) for start, stop in windows]

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(simulate, plans))
    delays = results[0]
    drift = Drift(path.code, supplies, delays)
    drift.sensitivity = (delays[1] - delays[0]) / (SENSITIVITY_STEP * 1e3)
    by_supply = dict(zip(supplies, delays))
    drift.per_mv = (by_supply.get(SUPPLY_HIGH, delays[0]) - by_supply.get(SUPPLY_LOW, delays[0])) / (
        (SUPPLY_HIGH - SUPPLY_LOW) * 1e3)
    drift.temperatures = [corner.temperature] + temperatures
    drift.temperature_delays = [delays[0]] + [result[0] for result in results[1:]]
    order = np.argsort(drift.temperatures)
    low, high = order[0], order[-1]
    drift.per_degc = ((drift.temperature_delays[high] - drift.temperature_delays[low])
                      / (drift.temperatures[high] - drift.temperatures[low]))
    for supply, delay in zip(supplies, delays):
        print(f"model: vdd_ck {supply * 1e3:.0f} mV, delay {delay * 1e12:.2f} ps", flush=True)
    for temperature, delay in zip(drift.temperatures, drift.temperature_delays):
        print(f"model: {temperature:g} C, delay {delay * 1e12:.2f} ps", flush=True)
    return drift


# Deskew table

def table_deck(corner, codes):
    """The deskew line and ckgen with their loads, one code and one clock burst a window."""
    vdd = corner.vdd
    lines = head(corner, "Deskew line delay at a few codes", ["rxdiv"])
    lines.append(f"Vdd_ck vdd_ck 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd:.4g})")
    times = [0.0] + [TABLE_START + index * TABLE_WINDOW for index in range(len(codes))]
    levels = [codes[0]] + list(codes)
    for bit in range(7):
        lines += driven(f"code{bit}", f"code{bit}", [vdd * ((code >> bit) & 1) for code in levels], times, vdd)
    pulse_times, pulse_levels = [0.0], [0.0]
    for index in range(len(codes)):
        for pulse in range(TABLE_BURST):
            start = TABLE_START + index * TABLE_WINDOW + TABLE_LEAD + pulse * PERIOD
            pulse_times += [start, start + UI]
            pulse_levels += [vdd, 0.0]
    lines += driven("burst", "ck_lane", pulse_levels, pulse_times, vdd)
    lines += [f"Xdeskew ck_lane ck_dsk {' '.join(f'code{bit}' for bit in range(7))} vdd_ck 0 dsk_line",
              "Xckgen ck_dsk ckgen_ck ckgen_ckb vdd_ck 0 ckgen"]
    lines += sampling_clocks("", "vdd_ck")
    lines += ["Xslice_even vref 0 ck even_p even_m vdd_rx 0 strongarm",
              "Xslice_odd vref 0 ckb odd_p odd_m vdd_rx 0 strongarm",
              "Xrxdiv ck_div ckb_div 0 ck4 ck4b ck4q ck4qb ck2 ck2b word_clk vdd_rx 0 rxdiv"]
    windows = [(TABLE_START + TABLE_LEAD / 2 + index * TABLE_WINDOW, TABLE_START + TABLE_LEAD / 2 + (index + 1) * TABLE_WINDOW)
               for index in range(len(codes))]
    return lines + tail(windows[-1][1], ["v(ck_lane)", "v(ck)"], "table"), windows


def table_part(corner, folder, codes):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, windows = table_deck(corner, codes)
    (folder / "table.sp").write_text("\n".join(text) + "\n")
    print(f"model: deskew delay at codes {', '.join(map(str, codes))}, {corner.name}", flush=True)
    ngspice.run(folder / "table.sp", folder)
    waves = waveform.read_wrdata(folder / "table.txt", ["v(ck_lane)", "v(ck)"])
    inputs = timing.crossings(*waves["v(ck_lane)"], corner.vdd / 2, rising=True)
    outputs = timing.crossings(*waves["v(ck)"], corner.vdd / 2, rising=True)
    return list(timing.burst_delays(inputs, outputs, windows, TABLE_BURST))


def join_table(parts):
    """Codes and delays of the table parts, stopping at the first code whose burst was lost."""
    codes, delays = [], []
    for part, measured in zip(TABLE_CODES, parts):
        codes += list(part[:len(measured)])
        delays += list(measured)
        if len(measured) < len(part):
            print(f"model: the deskew line loses the burst at code {part[len(measured)]}, so higher codes are "
                  "taken as closed", flush=True)
            break
    if len(codes) < 2:
        raise BlockError("the deskew line passes the clock at fewer than two codes")
    print("model: deskew delay " + ", ".join(f"{code}: {delay * 1e12:.1f}" for code, delay in zip(codes, delays))
          + " ps", flush=True)
    return codes, delays


def set_workers(count):
    """Block simulations run this many at once, each ngspice run on one thread"""
    global WORKERS
    if count < 1:
        raise ValueError(f"worker count {count} is below 1")
    WORKERS = count


def simulate_all(corner, folder, extra=None, table=None):
    """Pulse responses, the clock path at code 0, the deskew table and any extra runs, WORKERS at a time.

    table, where given, runs the deskew line over its codes in a folder and returns its codes and
    delays, in place of the model's own burst decks.
    """
    folder = Path(folder)
    jobs = dict(extra or {})
    jobs["marker"] = lambda: measure_clock_path(corner, folder / "marker", 0)
    if table:
        jobs["table"] = lambda: table(folder / "table")
    else:
        jobs["table0"] = lambda: table_part(corner, folder / "table0", TABLE_CODES[0])
        jobs["table1"] = lambda: table_part(corner, folder / "table1", TABLE_CODES[1])
    jobs["pulses"] = lambda: pulse_responses(corner, folder / "pulses", workers=1)
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    if not table:
        results["table"] = join_table([results.pop("table0"), results.pop("table1")])
    return results
