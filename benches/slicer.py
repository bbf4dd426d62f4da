#!/usr/bin/env python3
"""Slicer offset and noise"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ngspice, waveform  # noqa: E402
from model.run_time import job_count, timed  # noqa: E402

SEEDS = tuple(range(1, 31))
SIGMA_ONE_FIN = 15e-3
CLOCK_PERIOD = 125e-12
EDGE = 15e-12
SUPPLY_RAMP = 100e-12
# Start deciding once the reference has charged through its 500 ohm to within 0.2 mV at ss
FIRST_EDGE = 1.0e-9
SAMPLE_DELAY = 100e-12
SOURCE_OHMS = 50
REFERENCE_OHMS = 500
REFERENCE_FARADS = 200e-15

# Two sweeps, each up and then down: a coarse one over the whole range and a fine one
# around each seed's coarse result
COARSE_SPAN = 64e-3
COARSE_STEP = 4e-3
FINE_SPAN = 3e-3
FINE_STEP = 0.2e-3

# Open each sweep with a few decisions well below its range, so that the latch and the
# slicer's internal nodes start the up sweep from a known state
PRELUDE = 4
PRELUDE_DROP = 10e-3

# Integrate the input-referred noise density from here up
NOISE_START = 1e6
NOISE_STOP = 1e12

# Hold the outputs this far under vdd in the noise run. At exactly vdd the reset devices have
# no voltage across them and their thermal nodes leave the matrix singular.
HOLD_DROP = 5e-3

DEVICE = re.compile(r"^N\S*\s", re.I)


class Corner:
    """The corner that signoff set up for this run."""

    def __init__(self, environ=os.environ):
        needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        missing = [name for name in needed if not environ.get(name)]
        if missing:
            raise SystemExit(f"slicer: {', '.join(missing)} not set; run this bench through signoff")
        self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.name = environ.get("SIGNOFF_CORNER", "corner")


# Netlist copies with mismatch

def subcircuit(text, name):
    """The lines of one subcircuit in a netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    start = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if len(start) != 1:
        raise ValueError(f"netlist holds {len(start)} definitions of subcircuit {name}")
    for index in range(start[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[index], re.I):
            return lines[start[0]:index + 1]
    raise ValueError(f"subcircuit {name} has no .ends")


def device_fins(line):
    """nfin times m of one device line."""
    fields = dict(re.findall(r"(\w+)\s*=\s*([^\s{}]+|\{[^}]*\})", line))
    fields = {key.lower(): value for key, value in fields.items()}
    if "nfin" not in fields:
        raise ValueError(f"device has no nfin: {line}")
    try:
        return int(fields["nfin"]) * int(fields.get("m", "1"))
    except ValueError:
        raise ValueError(f"fin count is not a plain integer: {line}") from None


def with_mismatch(lines, new_name, rng, sigma_one_fin=SIGMA_ONE_FIN):
    """A copy of a subcircuit under a new name, every device given its own delvtrand."""
    header = lines[0].split()
    copied = [" ".join([header[0], new_name] + header[2:])]
    shifts = {}
    for line in lines[1:]:
        if DEVICE.match(line):
            if re.search(r"\bdelvtrand\s*=", line, re.I):
                raise ValueError(f"device already has delvtrand: {line}")
            shift = float(rng.normal(0.0, sigma_one_fin / math.sqrt(device_fins(line))))
            shifts[line.split()[0]] = shift
            line = f"{line} delvtrand={shift:.6g}"
        copied.append(line)
    if not shifts:
        raise ValueError(f"subcircuit {header[1]} has no devices")
    return copied, shifts


# Offset search

def switching_point(levels, decisions):
    """The input at which a monotonic sweep's decisions change, or None if they never do.

    levels are the sweep's inputs in order, strictly rising or strictly falling, and decisions
    the slicer's 0 or 1 at each. The point is the middle of the span between the last decision
    of the starting value and the first of the other value.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 2:
        raise ValueError("a sweep needs two or more levels, each with one decision")
    if not np.all(np.isfinite(levels)):
        raise ValueError("sweep levels must be finite")
    if not np.isin(decisions, (0, 1)).all():
        raise ValueError("decisions must be 0 or 1")
    steps = np.diff(levels)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("sweep levels must be strictly monotonic")
    changed = np.flatnonzero(decisions != decisions[0])
    if changed.size == 0:
        return None
    last_start = np.flatnonzero(decisions == decisions[0])[-1]
    return float((levels[last_start] + levels[changed[0]]) / 2)


def sweep_offset(up_levels, up_decisions, down_levels, down_decisions):
    """Offset from an up and a down sweep: the mean of the two switching points, and the up
    point less the down point (the hysteresis).

    A rising input must turn the decision from 0 to 1, so a sweep that switches the other way
    means swapped outputs and raises.
    """
    points = []
    for levels, decisions, start in ((up_levels, up_decisions, 0), (down_levels, down_decisions, 1)):
        point = switching_point(levels, decisions)
        if point is None:
            return None, None
        if int(np.asarray(decisions)[0]) != start:
            raise ValueError("the decision falls as the input rises; check the output order")
        points.append(point)
    return (points[0] + points[1]) / 2, points[0] - points[1]


def worst_offset(offsets):
    """The largest absolute offset of those found; seeds that gave none are skipped."""
    found = [value for value in offsets if value is not None]
    if not found:
        raise ValueError("no seed gave an offset")
    if not all(math.isfinite(value) for value in found):
        raise ValueError("an offset is not finite")
    return max(abs(value) for value in found)


def offset_spread(offsets):
    """Mean and sample standard deviation of the offsets found."""
    found = np.array([value for value in offsets if value is not None], dtype=float)
    if found.size < 2:
        raise ValueError("a spread needs two offsets or more")
    return float(found.mean()), float(found.std(ddof=1))


# Offset decks

def staircase(levels, first_edge, period=CLOCK_PERIOD, edge=EDGE):
    """PWL points that hold levels[k] over the decision at first_edge + k periods.

    Each step is taken a quarter period before its decision, while the slicer is in reset.
    """
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        change = first_edge + index * period - period / 4 - edge / 2
        points += [(change, levels[index - 1]), (change + edge, levels[index])]
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def sweep_levels(centre, span, step):
    """The prelude, then an up and a down sweep over centre +- span."""
    count = int(round(2 * span / step))
    up = centre - span + step * np.arange(count + 1)
    return np.concatenate((np.full(PRELUDE, centre - span - PRELUDE_DROP), up, up[::-1]))


def split_sweep(levels, decisions):
    """The up and down halves of a sweep, each as (levels, decisions), without the prelude."""
    levels, decisions = np.asarray(levels)[PRELUDE:], np.asarray(decisions)[PRELUDE:]
    half = len(levels) // 2
    return (levels[:half], decisions[:half]), (levels[half:], decisions[half:])


def offset_deck(corner, folder, cells, instances, levels):
    """One transient with a slicer and latch for every instance, each on its own staircase."""
    vdd = corner.vdd
    stop = FIRST_EDGE + (len(levels[0]) + 1) * CLOCK_PERIOD
    lines = ["* Slicer offset sweep", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             f'.include "{cells}"', "",
             f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd:.4g})", "",
             "* Clock source, inverted by each slicer's own kit inverter",
             f"Vck ck_src 0 pulse({vdd:.4g} 0 {FIRST_EDGE - EDGE / 2:.6e} {EDGE:.4e} {EDGE:.4e} "
             f"{CLOCK_PERIOD / 2 - EDGE:.6e} {CLOCK_PERIOD:.6e})"]
    for name, sweep in zip(instances, levels):
        lines += ["", f"* Instance {name}",
                  f"Vin_{name} in_src_{name} 0 pwl({staircase(vdd / 2 + sweep, FIRST_EDGE)})",
                  f"Rin_{name} in_src_{name} pad_{name} {{{SOURCE_OHMS}*rscale}}",
                  f"Xpad_{name} pad_{name} vdd 0 pad",
                  f"Vref_{name} ref_src_{name} 0 {vdd / 2:.6g}",
                  f"Rref_{name} ref_src_{name} ref_{name} {{{REFERENCE_OHMS}*rscale}}",
                  f"Cref_{name} ref_{name} 0 {{{REFERENCE_FARADS:.4g}*cscale}}",
                  f"Xck_{name} 0 vdd ck_src ck_{name} INVx2_ASAP7_75t_R",
                  f"Xslice_{name} pad_{name} ref_{name} ck_{name} outp_{name} outm_{name} vdd 0 strongarm_{name}",
                  f"Xhold_{name} outm_{name} outp_{name} q_{name} qb_{name} vdd 0 srlatch_{name}",
                  f"Cq_{name} q_{name} 0 {{0.5f*cscale}}"]
    probes = [f"v(q_{name})" for name in instances]
    lines += ["", ".options interp", f".tran 5p {stop:.6e} 0 1p uic", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7", "run", "rusage everything", f"wrdata sweep.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, stop


def decisions_from(time, volts, count, vdd):
    """The latch output sampled after each of count decisions."""
    samples = FIRST_EDGE + CLOCK_PERIOD * np.arange(count) + SAMPLE_DELAY
    if samples[-1] > time[-1]:
        raise ValueError("the run ended before the last decision")
    return (np.interp(samples, time, volts) > vdd / 2).astype(int)


def run_sweep(corner, folder, cells, instances, sweeps):
    """Run one sweep deck and return each instance's (offset, gap)."""
    folder.mkdir(parents=True, exist_ok=True)
    text, probes, stop = offset_deck(corner, folder, cells, instances, sweeps)
    deck = folder / "sweep.sp"
    deck.write_text(text)
    ngspice.run(deck, folder)
    waves = waveform.read_wrdata(folder / "sweep.txt", probes)
    if waves[probes[0]][0][-1] < 0.999 * stop:
        raise ValueError(f"{folder.name}: the run stopped early")
    results = {}
    for name, sweep, probe in zip(instances, sweeps, probes):
        decided = decisions_from(*waves[probe], len(sweep), corner.vdd)
        (up_levels, up_decisions), (down_levels, down_decisions) = split_sweep(sweep, decided)

        # Count a sweep that switches the wrong way as no offset, and say so
        try:
            results[name] = sweep_offset(up_levels, up_decisions, down_levels, down_decisions)
        except ValueError as error:
            print(f"slicer: {folder.name} {name}: {error}; decisions "
                  + "".join(str(bit) for bit in decided), flush=True)
            results[name] = (None, None)
    return results


def mismatch_cells(netlist, folder, seeds):
    """Per-seed copies of strongarm and srlatch, plus an unmatched nominal pair."""
    text = Path(netlist).read_text()
    cells = {name: subcircuit(text, name) for name in ("strongarm", "srlatch")}
    lines = ["* Slicer and latch copies with fixed-seed threshold mismatch, written by benches/slicer.py"]
    for name, body in cells.items():
        header = body[0].split()
        lines += ["", " ".join([header[0], f"{name}_nominal"] + header[2:])] + body[1:]
    for seed in seeds:
        rng = np.random.default_rng(seed)
        for name, body in cells.items():
            copied, _ = with_mismatch(body, f"{name}_seed{seed}", rng)
            lines += [""] + copied
    path = folder / "mismatch.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def offset_sigma(header, netlist, folder, vdd, seeds=SEEDS, jobs=1):
    """Offsets of the slicer under fixed-seed mismatch at one corner.

    header and netlist are signoff's for this corner, folder a scratch folder, vdd the supply.
    Returns a dict with offset_sigma (V, sample standard deviation over the seeds), offset_mean (V),
    offset_max (V, worst absolute), offset_nominal (V, no mismatch), offsets (seed to V, None where
    no offset was found inside the sweep), and gaps (seed to the up and down sweeps' difference in V).
    """
    corner = _corner(header, netlist, folder, vdd)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = mismatch_cells(netlist, folder, seeds)
    names = ["nominal"] + [f"seed{seed}" for seed in seeds]

    # Coarse sweep over the whole range, then a fine one around each result
    coarse = _split_runs(corner, folder / "coarse", cells, names,
                         [sweep_levels(0.0, COARSE_SPAN, COARSE_STEP)] * len(names), jobs)
    found = [name for name in names if coarse[name][0] is not None]
    fine = _split_runs(corner, folder / "fine", cells, found,
                       [sweep_levels(coarse[name][0], FINE_SPAN, FINE_STEP) for name in found], jobs)

    offsets, gaps = {}, {}
    for seed in seeds:
        name = f"seed{seed}"
        offsets[seed], gaps[seed] = fine.get(name, (None, None))
    mean, sigma = offset_spread(list(offsets.values()))
    return {"offset_sigma": sigma, "offset_mean": mean, "offset_max": worst_offset(list(offsets.values())),
            "offset_nominal": fine.get("nominal", (None, None))[0], "offsets": offsets, "gaps": gaps}


def _corner(header, netlist, folder, vdd):
    corner = Corner.__new__(Corner)
    corner.header, corner.netlist, corner.folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder)
    corner.vdd, corner.name = float(vdd), "corner"
    return corner


def _split_runs(corner, folder, cells, names, sweeps, jobs):
    """Run the instances in up to jobs decks at once and merge their results."""
    jobs = max(1, min(jobs, len(names)))
    groups = [(names[index::jobs], sweeps[index::jobs]) for index in range(jobs)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        parts = list(pool.map(lambda item: run_sweep(corner, folder / f"part{item[0]}", cells, *item[1]),
                              enumerate(groups)))
    merged = {}
    for part in parts:
        merged.update(part)
    return merged


# Input-referred noise

def window_noise(frequency, density, integration_time):
    """RMS of a noise density seen through a box integrator of the given length.

    density is the input-referred noise in V/sqrt(Hz) at each frequency (rising). The integrator
    passes |sinc(f T)|^2, whose noise bandwidth is 1/(2T). The band ends at the last frequency
    given, which for a flat density at T times f of 8 leaves out about 1 % of the power.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("noise needs two or more frequencies, each with a density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("noise spectrum holds a non-finite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("noise frequencies must be positive and rising")
    if np.any(density < 0):
        raise ValueError("a noise density cannot be negative")
    if not integration_time > 0:
        raise ValueError("integration time must be positive")

    # Resample on a grid fine enough for the sinc's lobes, interpolating the density in log-log
    step = 1 / (50 * integration_time)
    grid = np.union1d(frequency, np.arange(frequency[0], frequency[-1], step))
    floor = np.finfo(float).tiny
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, floor))))
    power = values ** 2 * np.sinc(grid * integration_time) ** 2
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))))


def read_noise_spectrum(path):
    """Frequency and input-referred density from a wrdata file of the noise analysis."""
    waves = waveform.read_wrdata(path, ["inoise_spectrum"])
    return waves["inoise_spectrum"]


def integration_window(time, ck, outp, outm, xp, xm, vdd):
    """Integration phase of one decision: its length and the mean voltage of xp and xm over it.

    The phase runs from the clock's rising mid-rail crossing until the first output has fallen
    to 90 % of vdd, which is where the cross-coupled pair takes over from the input pair.
    """
    time, ck, outp, outm, xp, xm = (np.asarray(values, dtype=float) for values in (time, ck, outp, outm, xp, xm))
    if not (time.ndim == 1 and time.size >= 2 and all(values.shape == time.shape for values in (ck, outp, outm, xp, xm))):
        raise ValueError("the integration window needs equal one-dimensional waves")
    rises = np.flatnonzero((ck[:-1] <= vdd / 2) & (ck[1:] > vdd / 2))
    if rises.size == 0:
        raise ValueError("the clock never rises")
    index = rises[0]
    start = time[index] + (vdd / 2 - ck[index]) / (ck[index + 1] - ck[index]) * (time[index + 1] - time[index])
    lowest = np.minimum(outp, outm)
    falls = np.flatnonzero((time > start) & (lowest < 0.9 * vdd))
    if falls.size == 0:
        raise ValueError("neither output falls after the clock edge")
    stop = time[falls[0]]
    inside = (time >= start) & (time <= stop)
    middle = (xp + xm) / 2
    if np.count_nonzero(inside) < 2:
        bias = float(np.interp((start + stop) / 2, time, middle))
    else:
        bias = float(np.trapezoid(middle[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return float(stop - start), bias


def window_deck(corner):
    """One decision of the nominal slicer on a 1 mV input, for its integration window."""
    vdd = corner.vdd
    lines = ["* Slicer integration window", f'.include "{corner.header}"', f'.include "{corner.netlist}"', "",
             f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd:.4g})",
             f"Vck ck_src 0 pulse({vdd:.4g} 0 {FIRST_EDGE - EDGE / 2:.6e} {EDGE:.4e} {EDGE:.4e} "
             f"{CLOCK_PERIOD / 2 - EDGE:.6e} {CLOCK_PERIOD:.6e})",
             "Xck 0 vdd ck_src ck INVx2_ASAP7_75t_R",
             f"Vin in_src 0 {vdd / 2 + 1e-3:.6g}",
             f"Rin in_src pad {{{SOURCE_OHMS}*rscale}}",
             "Xpad pad vdd 0 pad",
             f"Vref ref_src 0 {vdd / 2:.6g}",
             f"Rref ref_src ref {{{REFERENCE_OHMS}*rscale}}",
             f"Cref ref 0 {{{REFERENCE_FARADS:.4g}*cscale}}",
             "Xslice pad ref ck outp outm vdd 0 strongarm",
             "Xhold outm outp q qb vdd 0 srlatch",
             "Cq q 0 {0.5f*cscale}",
             f".tran 0.1p {FIRST_EDGE + CLOCK_PERIOD / 2:.6e} 0 0.1p uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run", "rusage everything",
             "wrdata window.txt v(ck) v(outp) v(outm) v(xslice.xp) v(xslice.xm)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe_cell(lines):
    """A copy of strongarm with its outputs and integrating nodes as ports, for the noise run."""
    header = lines[0].split()
    if header[2:] != ["inp", "inm", "ck", "outp", "outm", "vdd", "vss"]:
        raise ValueError(f"strongarm ports are {' '.join(header[2:])}, not inp inm ck outp outm vdd vss")
    return [" ".join([header[0], "strongarm_probe"] + header[2:] + ["xp", "xm"])] + lines[1:]


def noise_deck(corner, cells, bias):
    """The pair in its integration phase: clock high, outputs held at vdd, xp and xm held at bias.

    The differential current into xp and xm is read through a 1 ohm transresistance, so the
    input-referred density is the noise of the pair and tail over the pair's own gm. The inputs
    are driven directly, because the pad's RC would otherwise refer the pair's noise above its
    pole back to the source as a rising density that no decision sees.
    """
    vdd = corner.vdd
    lines = ["* Slicer input-referred noise", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             f'.include "{cells}"', "",
             f"Vdd vdd 0 {vdd:.4g}",
             "Vck_src ck_src 0 0",
             "Xck 0 vdd ck_src ck INVx2_ASAP7_75t_R",
             f"Vin inp 0 dc {vdd / 2:.6g} ac 1",
             f"Vref inm 0 {vdd / 2:.6g}",
             "Xslice inp inm ck outp outm vdd 0 xp xm strongarm_probe",
             f"Vholdp outp 0 {vdd - HOLD_DROP:.4g}",
             f"Vholdm outm 0 {vdd - HOLD_DROP:.4g}",
             f"Vbias bias 0 {bias:.6g}",
             "Vsensep bias xp 0",
             "Vsensem bias xm 0",
             "Hdiff diff 0 poly(2) Vsensep Vsensem 0 1 -1",
             "Rdiff diff 0 1meg noisy=0",
             f".noise v(diff) Vin dec 20 {NOISE_START:.4g} {NOISE_STOP:.4g}",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run", "rusage everything",
             "setplot noise1", "wrdata noise.txt inoise_spectrum onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def input_noise(header, netlist, folder, vdd):
    """Input-referred noise of the nominal slicer over its integration window at one corner.

    header and netlist are signoff's for this corner, folder a scratch folder, vdd the supply.
    Returns a dict with noise_rms (V), integration_time (s), bias (V, xp and xm in the noise run)
    and density (V/sqrt(Hz) at 1 GHz).
    """
    corner = _corner(header, netlist, folder, vdd)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Find the integration window from one decision
    deck = folder / "window.sp"
    deck.write_text(window_deck(corner))
    ngspice.run(deck, folder)
    probes = ["v(ck)", "v(outp)", "v(outm)", "v(xslice.xp)", "v(xslice.xm)"]
    waves = waveform.read_wrdata(folder / "window.txt", probes)
    time = waves["v(ck)"][0]
    integration, bias = integration_window(time, *(waves[name][1] for name in probes), vdd)

    # Run the noise analysis at the window's mean bias
    cells = folder / "probe.sp"
    cells.write_text("* Slicer copy with its inner nodes as ports, written by benches/slicer.py\n"
                     + "\n".join(probe_cell(subcircuit(Path(netlist).read_text(), "strongarm"))) + "\n")
    deck = folder / "noise.sp"
    deck.write_text(noise_deck(corner, cells, bias))
    ngspice.run(deck, folder)
    frequency, density = read_noise_spectrum(folder / "noise.txt")
    return {"noise_rms": window_noise(frequency, density, integration), "integration_time": integration,
            "bias": bias, "density": float(np.interp(1e9, frequency, density))}


def bench(jobs=1):
    corner = Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    try:
        print(f"slicer: offset sweeps over {len(SEEDS)} seeds at {corner.name}", flush=True)
        result = offset_sigma(corner.header, corner.netlist, corner.folder / "offset", corner.vdd, jobs=jobs)
        for seed, offset in result["offsets"].items():
            text = "none found" if offset is None else \
                f"{offset * 1e3:+.2f} mV, up and down {result['gaps'][seed] * 1e3:.2f} mV apart"
            print(f"slicer: seed {seed}: {text}", flush=True)
        print(f"slicer: input noise at {corner.name}", flush=True)
        noise = input_noise(corner.header, corner.netlist, corner.folder / "noise", corner.vdd)
    except (ngspice.SimulationError, ValueError) as error:
        raise SystemExit(f"slicer: {error}")

    print(f"slicer: {noise['density'] * 1e9:.2f} nV/sqrt(Hz) at 1 GHz, integrated over {noise['integration_time'] * 1e12:.2f} ps"
          f" with xp and xm at {noise['bias']:.3f} V", flush=True)
    nominal = result["offset_nominal"]
    print(f"offset_max_mv = {result['offset_max'] * 1e3:.3f}")
    print(f"seeds = {sum(value is not None for value in result['offsets'].values())}")
    print(f"offset_sigma_mv = {result['offset_sigma'] * 1e3:.3f}")
    print(f"offset_mean_mv = {result['offset_mean'] * 1e3:.3f}")
    if nominal is not None:
        print(f"offset_nominal_mv = {nominal * 1e3:.3f}")
    print(f"noise_mv_rms = {noise['noise_rms'] * 1e3:.4f}")


def main():
    jobs = job_count("Measure the slicer's offset over fixed seeds and its input noise at one corner.")
    return timed("slicer", bench, jobs)


if __name__ == "__main__":
    main()
