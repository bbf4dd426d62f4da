#!/usr/bin/env python3
"""Deskew line delay over all codes"""

import argparse
import math
import os
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ngspice, timing, waveform  # noqa: E402
from model.run_time import RunTime  # noqa: E402

CODES = 128
BITS = 7
FINE_BITS = 3
PERIOD = 125e-12
EDGE = 15e-12
STEP = "0.5p"  # output grid that linearize resamples onto, where the crossings are read
MAX_STEP = "1p"  # ASAP7 needs a step of 1 ps or less
# Whole coarse taps need no common run, so the sweep runs as four transients of four taps
# each, which may run side by side. A run a tap would add a supply ramp and lead of 0.45 ns to every 3 ns burst.
TAPS_A_RUN = 4
JOBS = 1

# The codes of one coarse tap share a clock burst. The line is empty when the burst
# starts, so the output edges of a burst pair with its input edges in order, however
# long the line. Inside a burst only the fine loads change, which cannot glitch the
# output. The multiplexer changes over in the gap between bursts, with every tap at rest.
SUPPLY_RAMP = 100e-12
LEAD = 400e-12
SETTLE = 60e-12
FIRST_HOLD = 2
HOLD = 2
# The first code of a burst is held until its edges have crossed the line. Read an
# output edge as the new code's only if it left the fine loads after the decoder had settled.
CLEAN = 100e-12
# The gap after a burst is a delay bound above the slowest corner with doubled wire;
# an output edge later than the next code change fails the run. The line took 76 ps at
# code 0 and 311 ps at code 127 at ss with doubled wire, so the bound of a tap sits 11 to
# 16 ps above its last fine code there, and one tap above that under a crossed pick at ss.
DELAY_BOUND_BASE = 100e-12
DELAY_BOUND_SLOPE = 16e-12
TAIL = 50e-12
# Step the code bits 5 ps apart, as flip-flops with unequal wires would
BIT_STAGGER = 5e-12
# Feed each code inverter through a resistor, as the clock is fed. A PWL source straight on its
# gate put the gate capacitance between two ideal sources (the code bit and vdd), and the time
# step then stopped on the vdd branch after code changes at tt with doubled wire.
CODE_SOURCE_OHMS = 50.0

PROBES = ["v(in)", "v(out)"]
DONE = "deskew analysis done"

Burst = namedtuple("Burst", "change start periods close codes changes")
CodeResult = namedtuple("CodeResult", "code delay rise fall swing")


def coarse(code):
    return code >> FINE_BITS


def plan(codes):
    """Bursts for the codes: code change, clock start, clock periods, close, and each code's change time."""
    codes = sorted(set(codes))
    if not codes:
        raise ValueError("no codes to run")
    for code in codes:
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise ValueError(f"code {code!r} is not 0 to {CODES - 1}")
    groups = {}
    for code in codes:
        groups.setdefault(coarse(code), []).append(code)
    bursts, change = [], LEAD
    for tap, members in groups.items():
        start = change + SETTLE
        bound = DELAY_BOUND_BASE + DELAY_BOUND_SLOPE * tap
        first = math.ceil(bound / PERIOD) + FIRST_HOLD
        periods = first + HOLD * (len(members) - 1)
        changes = [change] + [start + (first + HOLD * index) * PERIOD for index in range(len(members) - 1)]
        stop = start + periods * PERIOD
        close = stop + bound
        bursts.append(Burst(change, start, periods, close, members, changes))
        change = close
    return bursts


def code_levels(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def clock_points(bursts, vdd):
    """PWL points of the clock, rising first in every burst."""
    points = [(0.0, 0.0)]
    for burst in bursts:
        for half in range(2 * burst.periods):
            time = burst.start + half * PERIOD / 2
            level = vdd * (half % 2)
            points += [(time, level), (time + EDGE, vdd - level)]
    return points


def code_points(bit, bursts, vdd):
    """PWL points of one code bit, each code held from its change time."""
    schedule = [(time, code) for burst in bursts for time, code in zip(burst.changes, burst.codes)]
    points = [(0.0, vdd * code_levels(schedule[0][1])[bit])]
    for (_, before), (time, after) in zip(schedule, schedule[1:]):
        old, new = code_levels(before)[bit], code_levels(after)[bit]
        if old != new:
            points += [(time + bit * BIT_STAGGER, vdd * old), (time + bit * BIT_STAGGER + EDGE, vdd * new)]
    return points


def pwl(points, invert):
    return " ".join(f"{time:.6g} {invert - value:.6g}" for time, value in points)


def write_deck(folder, header, netlist, codes, vdd):
    bursts = plan(codes)
    stop = bursts[-1].close + TAIL
    lines = [
        "Deskew line over codes",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* Ramp the supply and skip the operating point, which fails at ff and ss with the default solver",
        f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.4g} {{vdd}})",
        "",
        "* Clock through a kit inverter, so the PWL is inverted",
        f"Vck ck_src 0 PWL({pwl(clock_points(bursts, vdd), vdd)})",
        "Rck ck_src ck_drv {50*rscale}",
        "Xdrv 0 vdd ck_drv in INVx2_ASAP7_75t_R",
        "",
        "* Code bits through kit inverters, each fed through a resistor as the clock is",
    ]
    for bit in range(BITS):
        lines.append(f"Vcode{bit} code{bit}_src 0 PWL({pwl(code_points(bit, bursts, vdd), vdd)})")
        lines.append(f"Rcode{bit} code{bit}_src code{bit}_drv {CODE_SOURCE_OHMS:g}")
        lines.append(f"Xcode{bit} 0 vdd code{bit}_drv code{bit} INVx2_ASAP7_75t_R")
    ports = " ".join(f"code{bit}" for bit in range(BITS))
    lines += [
        "",
        "* Line and its clock generator, loaded as in the lane",
        "* Tie vss to ground, because a 0 V source on vss stalled the time step at a code change",
        f"Xline in out {ports} vdd 0 dsk_line",
        "Xckgen out ck ckb vdd 0 ckgen",
        "Cck ck 0 {3.5f*cscale}",
        "Cckb ckb 0 {3.5f*cscale}",
        "",
        "* The default solver: with KLU this deck stopped at a code change at tt with doubled wire",
        f".tran {STEP} {stop:.6g} 0 {MAX_STEP} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "run",
        "rusage everything",
        "* Resample onto the fixed grid, because the steps after a breakpoint repeat the time in wrdata",
        "linearize " + " ".join(PROBES),
        "wrdata deskew.txt " + " ".join(PROBES),
        f"echo {DONE}",
        ".endc",
        ".end",
    ]
    deck = Path(folder) / "deskew.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, bursts


def phase_extreme(time, volts, start, stop, high):
    inside = (time > start) & (time < stop)
    if not np.any(inside):
        raise ValueError(f"no sample between the output crossings at {start:.4g} s and {stop:.4g} s")
    return volts[inside].max() if high else volts[inside].min()


def measure(waves, bursts, vdd):
    """Delay, edge delays and output swing of every code from the in and out waves."""
    time_in, volts_in = waves["v(in)"]
    time_out, volts_out = waves["v(out)"]
    if time_out[-1] < bursts[-1].close:
        raise ValueError(f"the run ends at {time_out[-1]:.4g} s, before the last burst closes")
    level = vdd / 2
    edges = {}
    for name, time, volts in (("in", time_in, volts_in), ("out", time_out, volts_out)):
        for rising in (True, False):
            edges[name, rising] = timing.crossings(time, volts, level, rising=rising)

    results = []
    for burst in bursts:
        # Pair the burst's output edges with its input edges in order
        pairs = {}
        for rising in (True, False):
            found_in = edges["in", rising]
            found_out = edges["out", rising]
            entering = found_in[(found_in > burst.change) & (found_in < burst.close)]
            leaving = found_out[(found_out > burst.change) & (found_out < burst.close)]
            kind = "rising" if rising else "falling"
            if len(entering) != burst.periods:
                raise ValueError(f"burst of code {burst.codes[0]}: {len(entering)} {kind} input edges, "
                                 f"expected {burst.periods}")
            if len(leaving) != len(entering):
                raise ValueError(f"burst of code {burst.codes[0]}: {len(entering)} {kind} edges in and "
                                 f"{len(leaving)} out; an edge was lost or left after the next code change")
            if np.any(leaving <= entering):
                raise ValueError(f"burst of code {burst.codes[0]}: a {kind} edge leaves before it enters")
            pairs[rising] = (entering, leaving)

        # Take the last pair of each direction that left inside each code's hold
        closes = burst.changes[1:] + [burst.close]
        for code, change, close in zip(burst.codes, burst.changes, closes):
            delays, crossing = {}, {}
            for rising, (entering, leaving) in pairs.items():
                held = np.nonzero((leaving > change + CLEAN) & (leaving < close))[0]
                if not len(held):
                    kind = "rising" if rising else "falling"
                    raise ValueError(f"code {code}: no {kind} edge left while the code was held")
                delays[rising] = leaving[held[-1]] - entering[held[-1]]
                crossing[rising] = leaving[held[-1]]

            # Swing over the high and the low phase that end at those crossings
            every = np.sort(np.concatenate([pairs[True][1], pairs[False][1]]))
            low_start = every[every < crossing[True]]
            high_start = every[every < crossing[False]]
            if not len(low_start) or not len(high_start):
                raise ValueError(f"code {code}: no whole output phase to read the swing from")
            high = phase_extreme(time_out, volts_out, high_start[-1], crossing[False], True)
            low = phase_extreme(time_out, volts_out, low_start[-1], crossing[True], False)
            results.append(CodeResult(code, (delays[True] + delays[False]) / 2, delays[True], delays[False],
                                      (high - low) / vdd))
    return results


def summarize(delays):
    """Return (step_max_ps, step_min_ps, range_ps) of delays listed in code order, in seconds."""
    if len(delays) < 2:
        raise ValueError(f"need at least two codes, got {len(delays)}")
    for code, delay in enumerate(delays):
        if not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
            raise ValueError(f"code {code}: bad delay {delay!r}")
    steps = [(later - earlier) * 1e12 for earlier, later in zip(delays, delays[1:])]
    return max(steps), min(steps), (delays[-1] - delays[0]) * 1e12


def environment():
    """Header, netlist, run folder and supply from the signoff environment."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not set: " + ", ".join(missing))
    return (Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            Path(os.environ["SIGNOFF_DIR"]).resolve(), float(os.environ["SIGNOFF_VDD"]))


def simulate(codes, folder=None):
    """Run the codes at the corner of the environment and return one CodeResult a code."""
    header, netlist, default_folder, vdd = environment()
    return run_part(codes, Path(folder or default_folder).resolve(), header, netlist, vdd)


def run_part(codes, folder, header, netlist, vdd):
    """Run codes in their own deck in folder and return one CodeResult a code."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deskew.txt").unlink(missing_ok=True)
    deck, bursts = write_deck(folder, header, netlist, codes, vdd)
    ngspice.run(deck, folder, finished=(DONE,))
    waves = waveform.read_wrdata(folder / "deskew.txt", PROBES)
    return measure(waves, bursts, vdd)


def sweep(codes, jobs=JOBS, folder=None, runner=run_part):
    """Run the codes in parts of TAPS_A_RUN coarse taps, each in its own sub-folder and jobs at a time.

    Returns one CodeResult a code in code order. Each part starts from a line at rest, as every
    burst of one transient does. A part that fails or returns other codes than it was given
    fails the sweep.
    """
    header, netlist, default_folder, vdd = environment()
    folder = Path(folder or default_folder).resolve()
    parts = {}
    for code in sorted(set(codes)):
        parts.setdefault(coarse(code) // TAPS_A_RUN, []).append(code)

    # Start the longest parts, those of the top taps, first
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {part: pool.submit(runner, members, folder / part_name(part), header, netlist, vdd)
                for part, members in sorted(parts.items(), reverse=True)}

    # Gather the parts in code order
    results, failures = [], []
    for part, members in sorted(parts.items()):
        try:
            found = runs[part].result()
        except (RuntimeError, ValueError, OSError) as problem:
            failures.append(f"{part_name(part)}: {problem}")
            continue
        if [result.code for result in found] != members:
            failures.append(f"{part_name(part)}: returned codes {[result.code for result in found]}, "
                            f"expected {members}")
            continue
        results += found
    if failures:
        raise RuntimeError("; ".join(failures))
    return results


def part_name(part):
    first = part * TAPS_A_RUN
    return f"taps{first:02d}-{first + TAPS_A_RUN - 1:02d}"


def delay_table(codes, folder=None):
    """Delay in seconds from in to out of dsk_line at each of codes, at the corner of the environment.

    Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD, runs in folder (default
    SIGNOFF_DIR) and raises on a failed run or a lost edge.
    """
    return {result.code: result.delay for result in simulate(codes, folder)}


def main():
    timer = RunTime("deskew")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=int, default=CODES,
                        help="sweep codes 0 to N-1 only, for design work (default all 128)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    arguments = parser.parse_args()
    if not 2 <= arguments.codes <= CODES:
        parser.error(f"--codes must be 2 to {CODES}")
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")

    # Sweep the codes in parts
    codes = list(range(arguments.codes))
    print(f"deskew: simulating codes 0 to {codes[-1]}, one clock burst a coarse tap, "
          f"{arguments.jobs} runs at once", flush=True)
    try:
        header, netlist, folder, vdd = environment()
        results = sweep(codes, arguments.jobs)
        delays = [result.delay for result in results]
        step_max, step_min, span = summarize(delays)
    except (RuntimeError, ValueError, OSError) as problem:
        print(f"deskew: {problem}", flush=True)
        timer.report()
        sys.exit(1)

    # Write the table
    table = folder / "deskew_delays.csv"
    table.write_text("code,delay_ps,rise_ps,fall_ps,swing_pct\n" + "".join(
        f"{r.code},{r.delay * 1e12:.3f},{r.rise * 1e12:.3f},{r.fall * 1e12:.3f},{r.swing * 100:.2f}\n"
        for r in results))
    for r in results:
        print(f"code {r.code:3d}: delay {r.delay * 1e12:7.2f} ps, rise {r.rise * 1e12:7.2f}, fall {r.fall * 1e12:7.2f}, "
              f"swing {r.swing * 100:5.1f} %", flush=True)

    # Print the figures; a partial sweep gets other names so that no row judges it
    prefix = "" if arguments.codes == CODES else "partial_"
    skew = [(r.fall - r.rise) * 1e12 for r in results]
    print(f"{prefix}step_max_ps = {step_max:.3f}")
    print(f"{prefix}step_min_ps = {step_min:.3f}")
    print(f"{prefix}range_ps = {span:.3f}")
    print(f"{prefix}code0_delay_ps = {delays[0] * 1e12:.3f}")
    print(f"{prefix}swing_min_pct = {min(r.swing for r in results) * 100:.2f}")
    print(f"{prefix}fall_minus_rise_spread_ps = {max(skew) - min(skew):.3f}")
    timer.report()


if __name__ == "__main__":
    main()
