#!/usr/bin/env python3
"""Deskew line delay over all codes."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CODES = 128
PERIOD = 125e-12
EDGE = 15e-12
SOURCE_START = 50e-12
# Start with one wide high and one wide low. The first edges still see the
# switched plates at their operating-point voltage and run up to 30 ps slow,
# which swallowed a first pulse of normal width at ss and shifted the edge
# count by one period.
WIDE_PULSE = 300e-12
# Measure the fourth rising and falling edges, two periods into the regular clock.
MEASURED_EDGE = 4
# Each window covers the measured edge plus the previous code's delay with
# margin. A window that proves too short is doubled once. A line that does not
# pass the clock at all fails the measure again and stops the sweep.
RETRIES = 1
FAILURE = re.compile(r"^\s*(error|fatal)\b|interrupted due to error|timestep too small|simulation\(s\) aborted",
                     re.I | re.M)
MEASURE = re.compile(r"^\s*(delay_rise|delay_fall)\s*=\s*(\S+)", re.M)


def summarize(delays):
    """Return (step_max_ps, step_min_ps, range_ps) of delays listed in code order, in seconds."""
    if len(delays) < 2:
        raise ValueError(f"need at least two codes, got {len(delays)}")
    for code, delay in enumerate(delays):
        if not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
            raise ValueError(f"code {code}: bad delay {delay!r}")
    steps = [(later - earlier) * 1e12 for earlier, later in zip(delays, delays[1:])]
    return max(steps), min(steps), (delays[-1] - delays[0]) * 1e12


def read_delays(text):
    """Return (rise, fall) in seconds from one ngspice log, or raise."""
    if re.search(r"^\s*\.?meas\S*.*failed", text, re.I | re.M):
        raise ValueError("a measure failed")
    if FAILURE.search(text):
        raise ValueError("ngspice reported an error")
    found = {}
    for name, value in MEASURE.findall(text):
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value!r}") from None
    for name in ("delay_rise", "delay_fall"):
        if name not in found:
            raise ValueError(f"{name} missing from the log")
        if not math.isfinite(found[name]) or found[name] <= 0:
            raise ValueError(f"{name} is not a positive delay: {found[name]}")
    return found["delay_rise"], found["delay_fall"]


def code_levels(code):
    return [(code >> bit) & 1 for bit in range(7)]


def clock_points(vdd, stop):
    """PWL points of one wide period and then a regular clock, all with linear edges."""
    points = [(0.0, 0.0), (SOURCE_START, 0.0), (SOURCE_START + EDGE, vdd),
              (SOURCE_START + WIDE_PULSE, vdd), (SOURCE_START + WIDE_PULSE + EDGE, 0.0)]
    time = SOURCE_START + 2 * WIDE_PULSE
    level = 0.0
    while time < stop:
        points += [(time, level), (time + EDGE, vdd - level)]
        level = vdd - level
        time += PERIOD / 2
    return points


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def write_deck(folder, header, netlist, code, vdd, stop):
    lines = [
        f"Deskew line at code {code}",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* Clock through a kit inverter",
        f"Vck ck_src 0 PWL({pwl(clock_points(vdd, stop))})",
        "Rck ck_src ck_drv {50*rscale}",
        "Xdrv vss vdd ck_drv in INVx2_ASAP7_75t_R",
        "",
        "* Static code",
    ]
    for bit, level in enumerate(code_levels(code)):
        lines.append(f"Vcode{bit} code{bit} 0 {'{vdd}' if level else '0'}")
    ports = " ".join(f"code{bit}" for bit in range(7))
    lines += [
        "",
        "* Line and its clock generator",
        f"Xline in out {ports} vdd vss dsk_line",
        "Xckgen out ck ckb vdd vss ckgen",
        "Cck ck 0 {3.5f*cscale}",
        "Cckb ckb 0 {3.5f*cscale}",
        "",
        f".tran 1p {stop:.6g}",
        f".meas tran delay_rise trig v(in) val={vdd / 2:.6g} rise={MEASURED_EDGE}"
        f" targ v(out) val={vdd / 2:.6g} rise={MEASURED_EDGE}",
        f".meas tran delay_fall trig v(in) val={vdd / 2:.6g} fall={MEASURED_EDGE}"
        f" targ v(out) val={vdd / 2:.6g} fall={MEASURED_EDGE}",
        ".end",
    ]
    deck = folder / f"deskew_code{code:03d}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_code(folder, header, netlist, code, vdd, guess):
    """Simulate one code and return its mean delay in seconds."""
    stop = SOURCE_START + 2 * WIDE_PULSE + (MEASURED_EDGE - 1.5) * PERIOD + 1.3 * guess + 60e-12
    for attempt in range(RETRIES + 1):
        deck = write_deck(folder, header, netlist, code, vdd, stop)
        log = deck.with_suffix(".log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        # A measure that ran out of the window is retried below, any other error is fatal
        simulation = "\n".join(line for line in text.splitlines() if "measure" not in line.lower())
        if result.returncode != 0 or FAILURE.search(simulation):
            raise RuntimeError(f"ngspice failed at code {code}, see {log}")
        try:
            rise, fall = read_delays(text)
            return (rise + fall) / 2
        except ValueError as problem:
            if attempt == RETRIES:
                raise RuntimeError(f"code {code}: {problem}, see {log}") from None
            stop *= 2
            print(f"code {code}: {problem}, rerunning to {stop * 1e12:.0f} ps", flush=True)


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

    # Sweep the codes
    delays = []
    guess = 300e-12
    for code in range(arguments.codes):
        try:
            delay = run_code(folder, header, netlist, code, vdd, guess)
        except RuntimeError as problem:
            print(problem, flush=True)
            sys.exit(1)
        delays.append(delay)
        guess = delay
        print(f"code {code:3d}: delay {delay * 1e12:.2f} ps", flush=True)

    # Write the table and the figures
    table = folder / "deskew_delays.csv"
    table.write_text("code,delay_ps\n" + "".join(f"{code},{delay * 1e12:.3f}\n"
                                                   for code, delay in enumerate(delays)))
    step_max, step_min, span = summarize(delays)
    # Rename the figures of a partial sweep so that no row can judge them
    prefix = "" if arguments.codes == CODES else "partial_"
    print(f"{prefix}step_max_ps = {step_max:.3f}")
    print(f"{prefix}step_min_ps = {step_min:.3f}")
    print(f"{prefix}range_ps = {span:.3f}")


if __name__ == "__main__":
    main()
