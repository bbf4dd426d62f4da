#!/usr/bin/env python3
"""Deskew line delay over all codes."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

CODES = 128
BITS = 7
PERIOD = 125e-12
EDGE = 15e-12
SOURCE_START = 50e-12
# Start with one wide high and one wide low. The first edges still see the
# switched plates at their operating-point voltage and run up to 30 ps slow,
# which can swallow a first pulse of normal width at ss.
WIDE_PULSE = 300e-12
CLOCK_START = SOURCE_START + 2 * WIDE_PULSE
# Give the line two more periods to settle before the first code window.
LEAD = 2 * PERIOD
# Change the code a quarter period before each window, away from the input edges.
CODE_ADVANCE = PERIOD / 4
# Measure the rising edge one period into the window and the falling edge after
# it, so that the decoder and the plates have settled. Both edges must leave the
# line before the next code arrives, so the window grows with the code along a
# bound above the slowest corner's delay. A delay above the bound raises.
MEASURED_PERIOD = 1
DELAY_BOUND_BASE = 280e-12
DELAY_BOUND_SLOPE = 4e-12
EXIT_MARGIN = 20e-12
# Run on after the last window long enough for the slowest edge to come out.
TAIL = 1.2e-9
FAILURE = re.compile(r"^\s*(error|fatal)\b|interrupted due to error|timestep too small|simulation\(s\) aborted",
                     re.I | re.M)
MEASURE = re.compile(r"^\s*(rise|fall)_(\d{3})\s*=\s*(\S+)\s+targ\s*=\s*(\S+)", re.M)


def summarize(delays):
    """Return (step_max_ps, step_min_ps, range_ps) of delays listed in code order, in seconds."""
    if len(delays) < 2:
        raise ValueError(f"need at least two codes, got {len(delays)}")
    for code, delay in enumerate(delays):
        if not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
            raise ValueError(f"code {code}: bad delay {delay!r}")
    steps = [(later - earlier) * 1e12 for earlier, later in zip(delays, delays[1:])]
    return max(steps), min(steps), (delays[-1] - delays[0]) * 1e12


def window_periods(code):
    """Return the clock periods that a code is held for."""
    exit_time = (MEASURED_PERIOD + 0.5) * PERIOD + DELAY_BOUND_BASE + DELAY_BOUND_SLOPE * code + EXIT_MARGIN
    return math.ceil((exit_time + CODE_ADVANCE) / PERIOD)


def window_start(code):
    return CLOCK_START + LEAD + PERIOD * sum(window_periods(earlier) for earlier in range(code))


def code_change(code):
    return window_start(code) - CODE_ADVANCE


def measured_edge(code):
    """Return the crossing count on in of the rising and of the falling edge measured for a code."""
    # The wide pulse is edge 1 in both directions, and regular period n starts with edge n + 2.
    period = round((window_start(code) - CLOCK_START) / PERIOD) + MEASURED_PERIOD
    return period + 2


def read_delays(text, codes):
    """Return the mean delay in seconds of each of codes 0 to codes-1 from one ngspice log, or raise."""
    if re.search(r"^\s*\.?meas\S*.*failed", text, re.I | re.M):
        raise ValueError("a measure failed")
    if FAILURE.search(text):
        raise ValueError("ngspice reported an error")
    found = {}
    for edge, code, value, exit_time in MEASURE.findall(text):
        key = (edge, int(code))
        if key in found:
            raise ValueError(f"{edge}_{code} printed twice")
        try:
            found[key] = float(value), float(exit_time)
        except ValueError:
            raise ValueError(f"{edge}_{code} is not a number: {value!r} {exit_time!r}") from None

    delays = []
    for code in range(codes):
        values = []
        for edge in ("rise", "fall"):
            key = (edge, code)
            if key not in found:
                raise ValueError(f"{edge}_{code:03d} missing from the log")
            delay, exit_time = found[key]
            if not math.isfinite(delay) or delay <= 0:
                raise ValueError(f"{edge}_{code:03d} is not a positive delay: {delay}")
            # An edge still in the line when the next code arrives has seen both codes.
            if not math.isfinite(exit_time) or exit_time > code_change(code + 1):
                raise ValueError(f"{edge}_{code:03d} left the line at {exit_time:.4g} s, after the next code")
            values.append(delay)
        # Edges of one code that disagree by half a period mean an edge was lost or paired wrongly.
        if abs(values[0] - values[1]) > PERIOD / 2:
            raise ValueError(f"code {code}: rise and fall delays {values} disagree by more than half a period")
        delays.append(sum(values) / 2)
    return delays


def code_levels(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def clock_points(vdd, stop):
    """PWL points of the clock at in, one wide period and then a regular clock, with linear edges."""
    points = [(0.0, 0.0), (SOURCE_START, 0.0), (SOURCE_START + EDGE, vdd),
              (SOURCE_START + WIDE_PULSE, vdd), (SOURCE_START + WIDE_PULSE + EDGE, 0.0)]
    time = CLOCK_START
    level = 0.0
    while time < stop:
        points += [(time, level), (time + EDGE, vdd - level)]
        level = vdd - level
        time += PERIOD / 2
    return points


def code_points(bit, codes, vdd):
    """PWL points of one code bit, each code held for its window."""
    points = [(0.0, vdd * code_levels(0)[bit])]
    for code in range(1, codes):
        before, after = code_levels(code - 1)[bit], code_levels(code)[bit]
        if before != after:
            time = code_change(code)
            points += [(time, vdd * before), (time + EDGE, vdd * after)]
    return points


def pwl(points, invert=None):
    if invert is not None:
        points = [(time, invert - value) for time, value in points]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def write_deck(folder, header, netlist, codes, vdd):
    stop = window_start(codes) + TAIL
    lines = [
        "Deskew line over all codes",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* Clock through a kit inverter",
        f"Vck ck_src 0 PWL({pwl(clock_points(vdd, stop), invert=vdd)})",
        "Rck ck_src ck_drv {50*rscale}",
        "Xdrv vss vdd ck_drv in INVx2_ASAP7_75t_R",
        "",
        "* Code bits through kit inverters",
    ]
    for bit in range(BITS):
        lines.append(f"Vcode{bit} code{bit}_src 0 PWL({pwl(code_points(bit, codes, vdd), invert=vdd)})")
        lines.append(f"Xcode{bit} vss vdd code{bit}_src code{bit} INVx2_ASAP7_75t_R")
    ports = " ".join(f"code{bit}" for bit in range(BITS))
    lines += [
        "",
        "* Line and its clock generator",
        f"Xline in out {ports} vdd vss dsk_line",
        "Xckgen out ck ckb vdd vss ckgen",
        "Cck ck 0 {3.5f*cscale}",
        "Cckb ckb 0 {3.5f*cscale}",
        "",
        "* Use KLU, because the default solver lost the operating point at ff",
        ".options klu",
        f".tran 1p {stop:.6g}",
    ]
    level = f"{vdd / 2:.6g}"
    for code in range(codes):
        edge = measured_edge(code)
        lines.append(f".meas tran rise_{code:03d} trig v(in) val={level} rise={edge}"
                     f" targ v(out) val={level} rise={edge}")
        lines.append(f".meas tran fall_{code:03d} trig v(in) val={level} fall={edge}"
                     f" targ v(out) val={level} fall={edge}")
    lines.append(".end")
    deck = folder / "deskew.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=int, default=CODES,
                        help="sweep codes 0 to N-1 only, for design work (default all 128)")
    arguments = parser.parse_args()
    if not 2 <= arguments.codes <= CODES:
        parser.error(f"--codes must be 2 to {CODES}")

    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)

    # Sweep every code in one transient
    deck = write_deck(folder, header, netlist, arguments.codes, vdd)
    log = deck.with_suffix(".log")
    print(f"simulating codes 0 to {arguments.codes - 1} in {deck}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice finished with code {result.returncode} after {cpu.ru_utime + cpu.ru_stime:.0f} s of CPU",
          flush=True)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        print(f"ngspice failed, see {log}", flush=True)
        sys.exit(1)
    try:
        delays = read_delays(text, arguments.codes)
        step_max, step_min, span = summarize(delays)
    except ValueError as problem:
        print(f"{problem}, see {log}", flush=True)
        sys.exit(1)

    # Write the table and the figures
    table = folder / "deskew_delays.csv"
    table.write_text("code,delay_ps\n" + "".join(f"{code},{delay * 1e12:.3f}\n"
                                                   for code, delay in enumerate(delays)))
    for code, delay in enumerate(delays):
        print(f"code {code:3d}: delay {delay * 1e12:.2f} ps", flush=True)
    # Rename the figures of a partial sweep so that no row can judge them
    prefix = "" if arguments.codes == CODES else "partial_"
    print(f"{prefix}step_max_ps = {step_max:.3f}")
    print(f"{prefix}step_min_ps = {step_min:.3f}")
    print(f"{prefix}range_ps = {span:.3f}")


if __name__ == "__main__":
    main()
