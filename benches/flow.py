#!/usr/bin/env python3
"""Flow bench"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.run_time import RunTime  # noqa: E402

LEVELS = {"slice": "lane_slice", "core": "phy_core", "top": "phy_logic"}
CONFIGS = {"slice": ROOT / "flow" / "slice.mk", "core": ROOT / "flow" / "core.mk", "top": ROOT / "flow" / "config.mk"}
SECTION = re.compile(r"^== (.+?)\s*$")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
GEARBOX_CLOCKS = ["tx_word_clk"] + [f"rx_word_clk_{lane}" for lane in range(18)]
SLICE_GEARBOX_CLOCKS = ["tx_word_clk", "rx_word_clk"]
CORE_CLOCK = "clk_core"
CORNERS = ("slow", "fast")
SLICES = 18
BUDGETS = {"slice": 5000, "core": 8000}
# Blocks that the top holds, with their counts
TOP_BLOCKS = {"lane_slice": SLICES, "phy_core": 1}
FLIP_FLOP = re.compile(r"^(DFF|SDF|ASYNC_DFF)")
SET_RESET_FLIP_FLOP = re.compile(r"^DFFASR")
TIE_CELL = re.compile(r"^TIE(HI|LO)")
PEAK = re.compile(r"Peak memory: (\d+)KB")
# The clock lane's slice is the last, with its receive word clock tied low by the logic
CLOCK_LANE = 17
CLOCK_LANE_SLICE = f"lanes[{CLOCK_LANE}].slice"
CHECK_KINDS = ("max slew", "max capacitance", "max fanout")
COUNTED_KINDS = {"max slew": "max_slew", "max capacitance": "max_capacitance"}
ROUTE_PASS = re.compile(r"Start (\d+)(?:st|nd|rd|th) .*iteration\.")
ROUTE_TIME = re.compile(r"DRT-0267\] cpu time = [\d:]+, elapsed time = (\d+):(\d+):(\d+)")
# Static IR drop target a rail, 2 % of the 0.7 V supply (flow guide, Benches)
IR_TARGET_MV = 14.0


def sections(text):
    """Lines of the report under each '== name' heading; a heading may appear once"""
    found = {}
    current = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            current = match.group(1)
            if current in found:
                raise ValueError(f"section '{current}' printed twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    return found


def section(found, name):
    if name not in found:
        raise ValueError(f"report section '{name}' missing")
    return found[name]


def time_scale_ns(lines):
    """Nanoseconds per unit of time in the report, from report_units"""
    for line in lines:
        match = re.match(r"^\s*time\s+(\d+(?:\.\d+)?)\s*([fpnu]s)\s*$", line)
        if match:
            return float(match.group(1)) * TIME_UNITS[match.group(2)]
    raise ValueError("no time unit in report_units")


def clock_periods(lines, scale):
    """Clock periods in ns from report_clock_properties"""
    periods = {}
    row = re.compile(rf"^(\S+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}(\s+\(generated\))?\s*$")
    for line in lines:
        match = row.match(line.strip())
        if match:
            if match.group(1) in periods:
                raise ValueError(f"clock {match.group(1)} listed twice")
            periods[match.group(1)] = float(match.group(2)) * scale
        elif line.strip() and not line.startswith(("Clock", "---")):
            raise ValueError(f"unparsed clock line: {line.strip()}")
    return periods


def derate_pct(lines):
    """Smallest derate in percent over early and late, cell and net delays, from write_sdc"""
    values = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] != "set_timing_derate":
            raise ValueError(f"unparsed derate line: {line.strip()}")
        try:
            factor = float(words[-1])
        except ValueError:
            raise ValueError(f"derate with objects or no value: {line.strip()}") from None
        edges = [edge for edge in ("early", "late") if f"-{edge}" in words]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words]
        if len(edges) != 1:
            raise ValueError(f"derate without one of -early and -late: {line.strip()}")
        if "-cell_check" in words and not kinds:
            continue
        for kind in kinds or ["cell_delay", "net_delay"]:
            key = (edges[0], kind)
            values[key] = min(values.get(key, factor), factor) if edges[0] == "late" else max(values.get(key, factor), factor)
    missing = [f"{edge} {kind}" for edge in ("early", "late") for kind in ("cell_delay", "net_delay") if (edge, kind) not in values]
    if missing:
        raise ValueError("no derate on " + ", ".join(missing))
    margins = [100.0 * (values[("late", kind)] - 1.0) for kind in ("cell_delay", "net_delay")]
    margins += [100.0 * (1.0 - values[("early", kind)]) for kind in ("cell_delay", "net_delay")]
    return min(margins)


def worst_slack(lines, scale):
    """Worst slack in ns over every path group of a slack_only report"""
    slacks = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith(("Group", "---")):
            continue
        match = re.match(rf"^(\S.*?)\s+{NUMBER}$", text)
        if not match:
            raise ValueError(f"unparsed slack line: {text}")
        slacks.append(float(match.group(2)) * scale)
    if not slacks:
        raise ValueError("no path group in slack report")
    return min(slacks)


def route_violations(log_text):
    """Violations left after the last detailed-route iteration"""
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise ValueError("no violation count in the detailed-route log")
    return int(counts[-1])


def route_passes(log_text):
    """Each detailed-routing pass as its number, the violations left after it and its minutes,
    from 5_2_route.log"""
    passes = []
    current = None
    for line in log_text.splitlines():
        start = ROUTE_PASS.search(line)
        if start:
            if current is not None:
                raise ValueError(f"route pass {current[0]} has no violation count or time")
            current = [int(start.group(1)), None]
            continue
        if current is None:
            continue
        count = re.search(r"Number of violations = (\d+)", line)
        if count:
            current[1] = int(count.group(1))
            continue
        elapsed = ROUTE_TIME.search(line)
        if elapsed and current[1] is not None:
            hours, minutes, seconds = (int(value) for value in elapsed.groups())
            passes.append((current[0], current[1], hours * 60 + minutes + seconds / 60))
            current = None
    if current is not None:
        raise ValueError(f"route pass {current[0]} has no violation count or time")
    if not passes:
        raise ValueError("no detailed-route pass in the route log")
    if [number for number, _, _ in passes] != list(range(len(passes))):
        raise ValueError("route passes out of order: " + ", ".join(str(number) for number, _, _ in passes))
    return passes


def ir_drops(log_text):
    """Worst static IR drop in mV and in percent of the supply for each rail, from 6_report.log"""
    drops = {}
    for block in re.split(r"#{5,} IR report #{5,}", log_text)[1:]:
        net = re.search(r"^Net\s*:\s*(\S+)\s*$", block, re.MULTILINE)
        drop = re.search(rf"^Worstcase IR drop\s*:\s*{NUMBER}\s*V\s*$", block, re.MULTILINE)
        share = re.search(rf"^Percentage drop\s*:\s*{NUMBER}\s*%\s*$", block, re.MULTILINE)
        if not (net and drop and share):
            raise ValueError("unparsed IR report: " + " ".join(block.split()[:12]))
        if net.group(1) in drops:
            raise ValueError(f"IR report of {net.group(1)} printed twice")
        drops[net.group(1)] = (float(drop.group(1)) * 1e3, float(share.group(1)))
    missing = [name for name in ("VDD", "VSS") if name not in drops]
    if missing:
        raise ValueError("no IR report of " + ", ".join(missing))
    return drops


def constant_clock_pins(lines):
    """Register clock pins that the timer holds at a constant 0 or 1"""
    pins = set()
    for line in lines:
        if not line.strip():
            continue
        match = re.match(r"^(\S+) ([01])$", line.strip())
        if not match:
            raise ValueError(f"unparsed constant clock pin line: {line.strip()}")
        pins.add(match.group(1))
    return pins


def clock_lane_registers(lines):
    """The clock lane's slice and the count of its receive registers, from the 'clock lane receive
    registers' section"""
    rows = [line.strip() for line in lines if line.strip()]
    if len(rows) != 1:
        raise ValueError(f"clock lane receive registers: {len(rows)} lines, not 1")
    match = re.match(r"^(\S+) (\d+)$", rows[0])
    if not match:
        raise ValueError(f"unparsed clock lane line: {rows[0]}")
    if match.group(1) != CLOCK_LANE_SLICE:
        raise ValueError(f"clock lane's slice is {match.group(1)}, not {CLOCK_LANE_SLICE}")
    return match.group(1), int(match.group(2))


def constraint_problems(lines, constant_pins=frozenset(), clock_lane=None):
    """Warnings of check_setup, with the names listed under each. A register clock pin that the
    timer holds at a constant is left out of the unclocked pins only under the clock lane's slice,
    given as its instance and its count of receive registers, and only when exactly that many are
    left out: those registers never capture, since the logic ties their clock low. Every other
    name stays."""
    warnings = []
    for line in lines:
        if not line.strip():
            continue
        if line.startswith("Warning"):
            warnings.append([line.strip(), []])
        elif line.startswith((" ", "\t")) and warnings:
            warnings[-1][1].append(line.strip())
        else:
            raise ValueError(f"unparsed check_setup line: {line.strip()}")
    problems = []
    for heading, names in warnings:
        if "unclocked register/latch pin" in heading:
            match = re.search(r"There (?:is|are) (\d+) unclocked", heading)
            if not match or int(match.group(1)) != len(names):
                raise ValueError(f"unclocked pins not listed in full: {heading}")
            excused = []
            if clock_lane is not None:
                instance, registers = clock_lane
                excused = [name for name in names if name in constant_pins and name.startswith(instance + "/")]
                if excused and len(excused) != registers:
                    problems.append(f"{len(excused)} tied clock pins in {instance}, not its {registers} receive registers")
            names = [name for name in names if name not in excused]
            if not names:
                continue
        problems += [heading] + names
    return problems


def figures(reports, route_logs, gearbox_clocks=GEARBOX_CLOCKS, core_clock=CORE_CLOCK):
    """Flow figures from the routed report of each corner, keyed 'slow' and 'fast', and the
    detailed-route log of each level, whose violations are summed"""
    setup, hold, derates, gearbox, core = [], [], [], [], []
    for corner in CORNERS:
        if corner not in reports:
            raise ValueError(f"no report at the {corner} corner")
        found = sections(reports[corner])
        scale = time_scale_ns(section(found, "units"))
        periods = clock_periods(section(found, "clocks"), scale)
        missing = [name for name in gearbox_clocks + [core_clock] if name not in periods]
        if missing:
            raise ValueError(f"clocks missing at the {corner} corner: " + ", ".join(missing))
        constant_pins = constant_clock_pins(section(found, "constant clock pins"))
        clock_lane = None
        if "clock lane receive registers" in found:
            clock_lane = clock_lane_registers(found["clock lane receive registers"])
        problems = constraint_problems(section(found, "check_setup"), constant_pins, clock_lane)
        if problems:
            shown = "; ".join(problems[:12]) + (f"; and {len(problems) - 12} more" if len(problems) > 12 else "")
            raise ValueError(f"unconstrained at the {corner} corner: {shown}")
        section(found, "end check_setup")
        section(found, "done")
        setup.append(worst_slack(section(found, f"setup {corner}"), scale))
        hold.append(worst_slack(section(found, f"hold {corner}"), scale))
        derates.append(derate_pct(section(found, "sdc")))
        gearbox.append(max(periods[name] for name in gearbox_clocks))
        core.append(periods[core_clock])
    if not route_logs:
        raise ValueError("no detailed-route log")
    return {
        "setup_slack_ns": min(setup),
        "hold_slack_ns": min(hold),
        "route_violations": sum(route_violations(text) for text in route_logs),
        "derate_pct": min(derates),
        "gearbox_period_ns": max(gearbox),
        "core_period_ns": max(core),
    }


def core_window(report):
    """Earliest and latest arrival of clk_core after tx_word_clk over the slices, in ps, from the
    'core window' section of a flat report, with the slice of each"""
    found = sections(report)
    scale = time_scale_ns(section(found, "units")) * 1e3
    rows = {}
    for line in section(found, "core window"):
        if not line.strip():
            continue
        match = re.match(rf"^(\S+)\s+{NUMBER}\s+{NUMBER}\s*$", line.strip())
        if not match:
            raise ValueError(f"unparsed core window line: {line.strip()}")
        if match.group(1) in rows:
            raise ValueError(f"slice {match.group(1)} listed twice in the core window")
        rows[match.group(1)] = (float(match.group(2)) * scale, float(match.group(3)) * scale)
    if len(rows) != SLICES:
        raise ValueError(f"core window lists {len(rows)} slices, not {SLICES}")
    earliest = min(rows, key=lambda name: rows[name][0])
    latest = max(rows, key=lambda name: rows[name][1])
    return (rows[earliest][0], earliest), (rows[latest][1], latest)


def check_rows(lines):
    """Rows of report_check_types under each kind of check, as (pin, limit, value, slack, met)"""
    rows = {}
    kind = None
    row = re.compile(r"^(\S+)\s+(-?\d+\.\d{2})\s*(-?\d+\.\d{2})\s*(-?\d+\.\d{2})\s+\((VIOLATED|MET)\)$")
    for line in lines:
        text = line.strip()
        if not text or text.startswith("---") or re.match(r"^Pin\s+Limit\s+\S+\s+Slack$", text):
            continue
        if text in CHECK_KINDS:
            if text in rows:
                raise ValueError(f"check '{text}' listed twice")
            kind = text
            rows[kind] = []
            continue
        match = row.match(text)
        if not match or kind is None:
            raise ValueError(f"unparsed check line: {text}")
        pin, limit, value, slack, status = match.groups()
        # A slack that rounds to zero may carry either status
        if (float(slack) < 0 and status == "MET") or (float(slack) > 0 and status == "VIOLATED"):
            raise ValueError(f"check line with slack and status apart: {text}")
        rows[kind].append((pin, float(limit), float(value), float(slack), status == "MET"))
    return rows


def electrical_violations(found, corner):
    """Slew, capacitance and fanout violations at one corner, each kind's count, from the
    'electrical', 'electrical violators' and 'electrical counts' sections"""
    worst = check_rows(section(found, f"electrical {corner}"))
    for kind in COUNTED_KINDS:
        if len(worst.get(kind, [])) != 1:
            raise ValueError(f"no worst pin of the {kind} check at the {corner} corner")
    violators = check_rows(section(found, f"electrical violators {corner}"))
    if any(met for rows in violators.values() for *_, met in rows):
        raise ValueError(f"a met pin among the violators at the {corner} corner")
    counts = {}
    for line in section(found, f"electrical counts {corner}"):
        if not line.strip():
            continue
        match = re.match(r"^(max_slew|max_capacitance) (\d+)$", line.strip())
        if not match or match.group(1) in counts:
            raise ValueError(f"unparsed electrical count: {line.strip()}")
        counts[match.group(1)] = int(match.group(2))
    found_counts = {}
    for kind in CHECK_KINDS:
        listed = len(violators.get(kind, []))
        if kind in COUNTED_KINDS:
            name = COUNTED_KINDS[kind]
            if name not in counts:
                raise ValueError(f"no {name} count at the {corner} corner")
            if counts[name] != listed:
                raise ValueError(f"{listed} {kind} violators listed at the {corner} corner, {counts[name]} counted")
        if kind in worst and worst[kind] and (not worst[kind][0][4]) != bool(listed):
            raise ValueError(f"worst {kind} pin and violators disagree at the {corner} corner")
        found_counts[kind] = listed
    return found_counts


def measured_transitions(text):
    """Input transition of each port that the word interface constrains, from its SDC text"""
    edges = {}
    for line in text.splitlines():
        if not line.startswith("set_input_transition"):
            continue
        match = re.match(rf"^set_input_transition\s+{NUMBER}\s+\[get_ports \{{([^}}]*)\}}\]\s*$", line)
        if not match:
            raise ValueError(f"unparsed word interface line: {line}")
        for name in match.group(2).split():
            edges[name] = float(match.group(1))
    if not edges:
        raise ValueError("no input transition in the word interface")
    return edges


def word_port_edges(found, edges, scale_ps):
    """Check that every word port with a measured edge takes exactly that transition in the
    timer, rising and falling; the count of ports at each edge in ps"""
    seen = {}
    for line in section(found, "word ports"):
        if not line.strip():
            continue
        match = re.match(rf"^(\S+)\s+{NUMBER}\s+{NUMBER}$", line.strip())
        if not match or match.group(1) in seen:
            raise ValueError(f"unparsed word port line: {line.strip()}")
        seen[match.group(1)] = (float(match.group(2)) * scale_ps, float(match.group(3)) * scale_ps)
    tally = {}
    for name, edge in edges.items():
        if name not in seen:
            raise ValueError(f"word port {name} not in the report")
        if any(abs(value - edge) > 0.01 for value in seen[name]):
            raise ValueError(f"word port {name} takes {seen[name][0]:.2f} and {seen[name][1]:.2f} ps, not its measured {edge:.2f} ps")
        tally[edge] = tally.get(edge, 0) + 1
    return tally


def toggle_paths(found, corner, scale_ps):
    """Longest byte toggle path in ps with its slice, and the least slack in ps, from the
    'toggle paths' section, which must hold every slice"""
    row = re.compile(rf"^(\S+) \(\S+\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((MET|VIOLATED)\)$")
    paths = {}
    for line in section(found, f"toggle paths {corner}"):
        text = line.strip()
        if (not text or text.startswith("---") or text.startswith("max_delay/setup group")
                or re.match(r"^Required\s+Actual$", text) or re.match(r"^Endpoint\s+Delay\s+Delay\s+Slack$", text)):
            continue
        match = row.match(text)
        if not match:
            raise ValueError(f"unparsed toggle path line: {text}")
        slice_name = match.group(1).split("/")[0]
        delay, slack = float(match.group(3)) * scale_ps, float(match.group(4)) * scale_ps
        previous = paths.get(slice_name)
        if previous is None or delay > previous[0]:
            paths[slice_name] = (delay, min(slack, previous[1]) if previous else slack)
    if len(paths) != SLICES:
        raise ValueError(f"toggle paths of {len(paths)} slices at the {corner} corner, not {SLICES}")
    longest = max(paths, key=lambda name: paths[name][0])
    return paths[longest][0], longest, min(slack for _, slack in paths.values())


def divider_division(found):
    """Division of the core clock by its divider's counter of n registers, 2 to the n"""
    registers = [line.strip() for line in section(found, "core divider") if line.strip()]
    if not registers:
        raise ValueError("no register in the core's clock divider")
    if len(set(registers)) != len(registers):
        raise ValueError("a divider register listed twice")
    return 2 ** len(registers), registers


def flat_figures(reports, route_logs, word_interface):
    """Figures of the assembled logic timed flat: those of figures(), the electrical violations
    over both corners and the checks of the flat report's own sections"""
    for corner in CORNERS:
        if corner in reports:
            clock_lane_registers(section(sections(reports[corner]), "clock lane receive registers"))
    found_figures = figures(reports, route_logs)
    edges = measured_transitions(word_interface)
    electrical, checks = 0, {}
    for corner in CORNERS:
        found = sections(reports[corner])
        scale_ps = time_scale_ns(section(found, "units")) * 1e3
        periods = clock_periods(section(found, "clocks"), scale_ps / 1e3)
        kinds = electrical_violations(found, corner)
        electrical += sum(kinds.values())
        division, registers = divider_division(found)
        constrained = periods[CORE_CLOCK] / periods["tx_word_clk"]
        if abs(constrained - division) > 1e-6:
            raise ValueError(f"the core's {len(registers)}-register divider divides by {division}, the constraints by {constrained:g}")
        checks[corner] = {"electrical": kinds, "word_ports": word_port_edges(found, edges, scale_ps),
                          "toggle": toggle_paths(found, corner, scale_ps), "division": (division, len(registers))}
    found_figures["electrical_violations"] = electrical
    return found_figures, checks


def cell_rows(text, design):
    """Cell count and each cell type's count and area of the design after the flow's synthesis,
    from synth_stat.txt"""
    match = re.search(rf"^=== {re.escape(design)} ===$(.*?)(?=^=== |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"no statistics of {design}")
    total, rows = None, {}
    for row in re.finditer(rf"^\s*(\d+)\s+{NUMBER}\s+(\S+)\s*$", match.group(1), re.MULTILINE):
        count, value, name = int(row.group(1)), float(row.group(2)), row.group(3)
        if name == "cells":
            total = count
        elif name in rows:
            raise ValueError(f"cell {name} listed twice in {design}")
        else:
            rows[name] = (count, value)
    if total is None:
        raise ValueError(f"no cell count of {design}")
    if sum(count for count, _ in rows.values()) != total:
        raise ValueError(f"the cell rows of {design} add up to {sum(count for count, _ in rows.values())},"
                         f" not its {total} cells")
    return total, rows


def synthesis_size(text, design, blocks=()):
    """Cells and cell area in um2 of the design's own logic after the flow's synthesis, from
    synth_stat.txt, with the instances of the named blocks taken out, and the count of each"""
    if isinstance(blocks, str):
        blocks = (blocks,)
    _, rows = cell_rows(text, design)
    counts = {}
    for block in blocks:
        counts[block] = rows.get(block, (0, 0.0))[0]
        if not counts[block]:
            raise ValueError(f"no {block} instances in {design}")
    own = [row for name, row in rows.items() if name not in counts]
    return sum(count for count, _ in own), sum(area for _, area in own), counts


def register_cells(text, design):
    """Flip-flops, those of them with set and reset, and tie cells of the design's own logic
    after the flow's synthesis, from synth_stat.txt"""
    _, rows = cell_rows(text, design)
    flip_flops = sum(count for name, (count, _) in rows.items() if FLIP_FLOP.match(name))
    set_reset = sum(count for name, (count, _) in rows.items() if SET_RESET_FLIP_FLOP.match(name))
    ties = sum(count for name, (count, _) in rows.items() if TIE_CELL.match(name))
    return flip_flops, set_reset, ties


def budget_text(cells, budget):
    """Cell count against its budget, an overrun said plainly"""
    if cells > budget:
        return f"OVER its budget of {budget:,} by {cells - budget:,} cells"
    return f"within its budget of {budget:,}"


def peak_memory_gb(log_texts):
    """Largest peak memory of any step in GB, from the flow's step logs"""
    peaks = [int(value) for text in log_texts for value in PEAK.findall(text)]
    if not peaks:
        raise ValueError("no peak memory in the step logs")
    return max(peaks) / 1e6


def run_logged(command, environment, log, prefix=""):
    """Run a command, keep its output in a log and echo its step lines, each after the prefix"""
    print(prefix + "running " + " ".join(str(part) for part in command), flush=True)
    with open(log, "w") as output, subprocess.Popen(
        command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True
    ) as process:
        for line in process.stdout:
            output.write(line)
            if line.startswith(("Running ", "Elapsed time", "[ERROR", "Error", "flow:", "core clock window")):
                print(prefix + line, end="", flush=True)
    return process.returncode


def library_lists(environment):
    """Slow and fast Liberty files of the kit, as the slice's run reads them"""
    command = ["make", "-s", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIGS['slice']}", "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    lists = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(":")
        if name in ("SLOW_LIB_FILES", "FAST_LIB_FILES"):
            lists[name] = value.split()
    if result.returncode != 0 or any(not lists.get(name) for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES")):
        raise RuntimeError("flow does not name its slow and fast Liberty files\n" + result.stdout + result.stderr)
    return lists["SLOW_LIB_FILES"], lists["FAST_LIB_FILES"]


class Level:
    def __init__(self, name, work):
        self.name = name
        self.design = LEVELS[name]
        self.results = work / "flow" / "results" / "asap7" / self.design / "base"
        self.logs = work / "flow" / "logs" / "asap7" / self.design / "base"
        self.reports = work / "flow" / "reports" / "asap7" / self.design / "base"
        self.wall = None
        self.threads = None

    def run(self, environment, work):
        start = time.monotonic()
        code = run_logged([str(ROOT / "flow" / "run.sh"), self.name], environment, work / f"flow_{self.name}.log",
                          f"{self.name}: ")
        self.wall = time.monotonic() - start
        self.threads = int(environment["NUM_CORES"])
        return code

    def route_log(self):
        return (self.logs / "5_2_route.log").read_text()

    def ir_drops(self):
        return ir_drops((self.logs / "6_report.log").read_text())

    def summary(self):
        """Cells, area, flip-flops and tie cells after synthesis, and the peak memory of its steps"""
        blocks = TOP_BLOCKS if self.name == "top" else {}
        statistics = (self.reports / "synth_stat.txt").read_text()
        cells, area, counts = synthesis_size(statistics, self.design, tuple(blocks))
        for block, expected in blocks.items():
            if counts[block] != expected:
                raise ValueError(f"the top holds {counts[block]} {block}, not {expected}")
        flip_flops, set_reset, ties = register_cells(statistics, self.design)
        peak = peak_memory_gb(path.read_text() for path in sorted(self.logs.glob("*.log")))
        return {"cells": cells, "area": area, "flip_flops": flip_flops, "set_reset": set_reset,
                "ties": ties, "peak": peak}


def timing_reports(script, program, environment, work, libraries, extra):
    """One fresh timing session a corner"""
    reports = {}
    for corner, corner_libraries in zip(CORNERS, libraries):
        environment.update(extra)
        environment.update({
            "FLOW_CORNER": corner,
            "FLOW_LIBS": " ".join(corner_libraries),
            "FLOW_REPORT_SDC": str(work / f"{script.stem}_{corner}.sdc"),
        })
        log = work / f"{script.stem}_{corner}.log"
        command = [program, "-no_init", "-no_splash", "-exit", str(script)]
        if run_logged(command, environment, log) != 0:
            print(log.read_text()[-4000:], file=sys.stderr)
            raise RuntimeError(f"the timing report at the {corner} corner failed")
        reports[corner] = log.read_text()
    return reports


def main():
    parser = argparse.ArgumentParser(description="Run the logic's flow and time it.")
    parser.add_argument("level", nargs="?", choices=("all", "slice"), default="all",
                        help="the slice, the core and the top with the assembled logic timed flat, or the slice alone")
    arguments = parser.parse_args()
    clock = RunTime("flow" if arguments.level == "all" else "flow_slice")
    code = bench(arguments.level)
    clock.report()
    return code


def bench(mode):
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # The logic has no transistor cells, so the netlist and header are read to prove they
    # exist and are otherwise unused.
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            print(f"flow bench: ${name} is not set or not a file", file=sys.stderr)
            return 1
        print(f"read {name}: {len(Path(path).read_text())} characters")
    if "FLOW_HOME" not in os.environ:
        print("flow bench: $FLOW_HOME is not set", file=sys.stderr)
        return 1

    environment = dict(os.environ)
    environment["FLOW_WORK"] = str(work / "flow")
    environment.setdefault("NUM_CORES", os.environ.get("FLOW_CORES", "4"))
    environment["WORD_INTERFACE_SDC"] = str(ROOT / "flow" / "word_interface.sdc")

    # Each level from source into this run's own folder
    # The slice and the core do not read each other's views, so they run side by side. The core
    # and then the top are CI's longest path, so they get every thread and the slice half of them:
    # side by side on 2 threads each the slice took 12.6 minutes and the core 21.8, and alone on 4
    # threads the core took 12.1.
    threads = int(environment["NUM_CORES"])
    start = time.monotonic()
    levels = [Level(name, work) for name in (("slice", "core", "top") if mode == "all" else ("slice",))]
    if mode == "all":
        shares = (dict(environment, NUM_CORES=str(max(1, threads // 2))), environment)
        with ThreadPoolExecutor(max_workers=2) as pool:
            codes = list(pool.map(lambda level, share: level.run(share, work), levels[:2], shares))
        stages = list(zip(levels[:2], codes))
        if all(code == 0 for code in codes):
            stages.append((levels[2], levels[2].run(environment, work)))
    else:
        stages = [(levels[0], levels[0].run(environment, work))]
    for level, code in stages:
        if code != 0:
            print((work / f"flow_{level.name}.log").read_text()[-4000:], file=sys.stderr)
            print(f"flow bench: the {level.name} level failed", file=sys.stderr)
            return 1
    flow_wall = time.monotonic() - start

    # Routed timing, one corner a session
    try:
        libraries = library_lists(environment)
        if mode == "all":
            extra = {"FLOW_TOP": str(levels[2].results), "FLOW_SLICE": str(levels[0].results),
                     "FLOW_CORE": str(levels[1].results), "PHY_SDC": str(ROOT / "flow" / "constraint.sdc")}
            reports = timing_reports(ROOT / "flow" / "flat_timing.tcl", "sta", environment, work, libraries, extra)
            word_interface = Path(environment["WORD_INTERFACE_SDC"]).read_text()
            found, checks = flat_figures(reports, [level.route_log() for level in levels], word_interface)
        else:
            extra = {"FLOW_RESULTS": str(levels[0].results)}
            reports = timing_reports(ROOT / "flow" / "slice_timing.tcl", "openroad", environment, work, libraries, extra)
            found = figures(reports, [levels[0].route_log()], SLICE_GEARBOX_CLOCKS)
            found = {name: found[name] for name in ("setup_slack_ns", "hold_slack_ns", "route_violations")}
        summaries = [(level, level.summary()) for level in levels]
        passes = {level.name: route_passes(level.route_log()) for level in levels}
        drops = {level.name: level.ir_drops() for level in levels if level.name in ("slice", "top")}
    except (OSError, ValueError, RuntimeError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    # Core clock against tx_word_clk at the slices
    if mode == "all":
        try:
            for corner in CORNERS:
                (earliest, first), (latest, last) = core_window(reports[corner])
                print(f"core clock window at the {corner} corner: clk_core {earliest:.1f} ps ({first})"
                      f" to {latest:.1f} ps ({last}) after tx_word_clk at the slices", flush=True)
        except ValueError as error:
            print(f"flow bench: {error}", file=sys.stderr)
            return 1

        # Checks of the flat report: electrical, word ports, byte toggles, core clock division
        for corner in CORNERS:
            check = checks[corner]
            kinds = ", ".join(f"{count:,} {kind}" for kind, count in check["electrical"].items())
            edges = ", ".join(f"{count} at {edge:.1f} ps" for edge, count in sorted(check["word_ports"].items()))
            longest, slice_name, slack = check["toggle"]
            division, registers = check["division"]
            print(f"flat checks at the {corner} corner: violations {kinds}; word ports with measured edges {edges};"
                  f" longest byte toggle {longest:.1f} ps ({slice_name}), least slack {slack:.1f} ps;"
                  f" core clock divided by {division} ({registers}-register divider), as in the constraints", flush=True)

    # Static IR drop of the slice and the top, from the flow's own analysis at the slow corner
    for name, rails in drops.items():
        text = ", ".join(f"{rail} {drop:.2f} mV ({share:.2f} %)" for rail, (drop, share) in rails.items())
        worst = max(drop for drop, _ in rails.values())
        verdict = "within" if worst <= IR_TARGET_MV else "OVER"
        print(f"{name} static IR drop: {text}, {verdict} its target of {IR_TARGET_MV:.0f} mV", flush=True)

    # Sizes and costs of each level
    for level, size in summaries:
        if level.name in BUDGETS:
            own = f"{level.name} of {size['cells']:,} ASAP7 cells after synthesis, {budget_text(size['cells'], BUDGETS[level.name])}"
        else:
            own = f"{size['cells']:,} ASAP7 cells of its own after synthesis beside its blocks"
        print(f"{level.name} level: {own}, {size['area']:,.1f} um2,"
              f" {size['flip_flops']:,} flip-flops ({size['set_reset']:,} with set and reset),"
              f" {size['ties']:,} tie cells; wall {level.wall / 60:.1f} min on {level.threads} threads,"
              f" peak memory of a step {size['peak']:.2f} GB", flush=True)
        route_text = "; ".join(f"pass {number}: {count:,} violations, {minutes:.1f} min"
                               for number, count, minutes in passes[level.name])
        print(f"{level.name} detailed routing: {route_text}", flush=True)
    if mode == "all":
        print(f"flow levels: slice on {levels[0].threads} and core on {levels[1].threads} threads side by side,"
              f" then the top on {levels[2].threads}, {flow_wall / 60:.1f} min wall", flush=True)
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
