#!/usr/bin/env python3
"""Profile of a signoff run"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from flow import route_passes  # noqa: E402

RUSAGE = {
    "equations": re.compile(r"^Circuit Equations = (\d+)\s*$", re.M),
    "points": re.compile(r"^Transient timepoints = (\d+)\s*$", re.M),
    "iterations": re.compile(r"^Total iterations = (\d+)\s*$", re.M),
    "seconds": re.compile(r"^Total analysis time \(seconds\) = (\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", re.M),
}
STEP_TIME = re.compile(r"Elapsed time: ([\d:.]+)\[h:\]min:sec\. CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) "
                       r"\(\d+%\)\. Peak memory: (\d+)KB\.")
DECK_SUFFIXES = (".sp", ".cir", ".spice")


def rusage(text, name="log"):
    """Circuit equations, transient time points, iterations and analysis seconds of an ngspice log.

    ngspice's counters add up over the analyses of one circuit, so the last report holds the run.
    """
    found = {}
    for field, pattern in RUSAGE.items():
        values = pattern.findall(text)
        if not values:
            raise ValueError(f"{name}: no '{pattern.pattern.strip('^$').split(' =')[0]}' line; "
                             "the deck must end with 'rusage everything'")
        found[field] = float(values[-1]) if field == "seconds" else int(values[-1])
    return found


def logical_lines(text, title=False):
    """Deck lines with continuations joined, comments and control sections dropped, and the
    title line too where the text is a whole deck"""
    lines = []
    control = False
    for raw in text.splitlines()[1 if title else 0:]:
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
            continue
        if lowered.startswith(".endc"):
            control = False
            continue
        if control or not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any line")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line.split(";", 1)[0].split("$ ", 1)[0])
    return lines


def read_deck(path, seen=None):
    """Logical lines of a deck with its includes read in place"""
    path = Path(path)
    title = seen is None
    seen = set() if seen is None else seen
    if path in seen:
        raise ValueError(f"{path} includes itself")
    if not path.is_file():
        raise ValueError(f"missing deck or include {path}")
    seen = seen | {path}
    lines = []
    for line in logical_lines(path.read_text(errors="replace"), title):
        words = line.split()
        if words[0].lower() in (".include", ".inc"):
            if len(words) != 2:
                raise ValueError(f"{path}: cannot read '{line}'")
            included = Path(words[1].strip("'\""))
            lines += read_deck(included if included.is_absolute() else path.parent / included, seen)
        else:
            lines.append(line)
    return lines


def instance_cell(words):
    """Subcircuit name of an x line: its last word that sets no parameter"""
    names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if len(names) < 2:
        raise ValueError(f"cannot read the subcircuit of '{' '.join(words)}'")
    return names[-1].lower()


def device_counts(lines):
    """Devices and transistors of the top level, subcircuits expanded"""
    cells = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested subcircuit {words[1]}")
            current = cells.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends outside a subcircuit")
            current = None
        elif not keyword.startswith("."):
            (top if current is None else current).append(words)
    if current is not None:
        raise ValueError("a subcircuit has no .ends")

    totals = {}

    def count(elements, path):
        devices = transistors = 0
        for words in elements:
            kind = words[0][0].lower()
            if kind == "x":
                name = instance_cell(words)
                if name not in cells:
                    raise ValueError(f"subcircuit {name} is not defined")
                if name in path:
                    raise ValueError(f"subcircuit {name} instantiates itself")
                if name not in totals:
                    totals[name] = count(cells[name], path | {name})
                devices += totals[name][0]
                transistors += totals[name][1]
            else:
                devices += 1
                transistors += kind in "mn"
        return devices, transistors

    return count(top, frozenset())


def deck_of(log):
    """The deck that wrote an ngspice log: the same name in the same folder"""
    for suffix in DECK_SUFFIXES:
        deck = log.with_suffix(suffix)
        if deck.is_file():
            return deck
    return None


def ngspice_runs(folder):
    """One row an ngspice run of the benches under a signoff build folder.

    The planted faults' runs are left out, because signoff deletes the patched copy that their
    decks include.
    """
    folder = Path(folder)
    rows = []
    for log in sorted((folder / "spec").rglob("*.log")):
        deck = deck_of(log)
        if deck is None:
            continue
        parts = log.relative_to(folder).parts
        if "spec" not in parts:
            continue
        at = parts.index("spec")
        if len(parts) < at + 4:
            continue
        part = "/".join(parts[:at]) or "."
        bench, corner = parts[at + 1], parts[at + 2]
        name = "/".join(parts[at + 3:-1] + (log.stem,))
        usage = rusage(log.read_text(errors="replace"), str(log))
        devices, transistors = device_counts(read_deck(deck))
        rows.append(dict(part=part, bench=bench, corner=corner, deck=name, devices=devices,
                         transistors=transistors, **usage))
    if not rows:
        raise ValueError(f"no ngspice run under {folder}")
    return rows


def elapsed_seconds(text):
    """Seconds of an elapsed time written as [hours:]minutes:seconds"""
    fields = text.split(":")
    if len(fields) not in (2, 3):
        raise ValueError(f"cannot read the elapsed time '{text}'")
    seconds = 0.0
    for field in fields:
        seconds = seconds * 60 + float(field)
    return seconds


def step_times(text, name="step"):
    """Wall seconds, CPU seconds and peak memory in GB of one flow step, from its log's last time line"""
    found = STEP_TIME.findall(text)
    if not found:
        raise ValueError(f"{name}: no time line")
    wall, user, system, peak = found[-1]
    return elapsed_seconds(wall), float(user) + float(system), int(peak) / 1e6


def flow_steps(folder):
    """Each flow level's steps of the benches under a signoff build folder, with their times, and its
    routing passes"""
    folder = Path(folder)
    levels = []
    for base in sorted((folder / "spec").glob("**/flow/logs/*/*/base")):
        parts = base.relative_to(folder).parts
        at = parts.index("spec") if "spec" in parts else None
        if at is None:
            continue
        bench = parts[at + 1]
        part = "/".join(parts[:at]) or "."
        steps = []
        for log in sorted(base.glob("*.log")):
            text = log.read_text(errors="replace")
            if not STEP_TIME.search(text):
                continue
            steps.append((log.stem, *step_times(text, str(log))))
        if not steps:
            raise ValueError(f"no timed step under {base}")
        route = base / "5_2_route.log"
        passes = route_passes(route.read_text()) if route.is_file() else []
        levels.append(dict(part=part, bench=bench, design=base.parent.name, steps=steps, passes=passes))
    if not levels:
        raise ValueError(f"no flow level under {folder}")
    return levels


def ngspice_table(rows):
    lines = ["| Part | Bench | Corner | Deck | Devices | Transistors | Equations | Time points | Iterations | CPU, s |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['part']} | {row['bench']} | {row['corner']} | {row['deck']} | {row['devices']:,}"
                     f" | {row['transistors']:,} | {row['equations']:,} | {row['points']:,} | {row['iterations']:,}"
                     f" | {row['seconds']:.1f} |")
    return "\n".join(lines)


def flow_table(levels):
    lines = ["| Part | Bench | Level | Step | Wall, min | CPU, min | Peak, GB |", "|---|---|---|---|---|---|---|"]
    for level in levels:
        for step, wall, cpu, peak in level["steps"]:
            lines.append(f"| {level['part']} | {level['bench']} | {level['design']} | {step} | {wall / 60:.2f}"
                         f" | {cpu / 60:.2f} | {peak:.2f} |")
    return "\n".join(lines)


def route_table(levels):
    lines = ["| Part | Bench | Level | Pass | Violations after it | Minutes |", "|---|---|---|---|---|---|"]
    for level in levels:
        for number, violations, minutes in level["passes"]:
            lines.append(f"| {level['part']} | {level['bench']} | {level['design']} | {number} | {violations:,}"
                         f" | {minutes:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: ci_profile.py SIGNOFF_BUILD_FOLDER", file=sys.stderr)
        return 2
    print("profile: reading the ngspice runs", file=sys.stderr, flush=True)
    runs = ngspice_runs(argv[1])
    print("profile: reading the flow's steps", file=sys.stderr, flush=True)
    levels = flow_steps(argv[1])
    print("### ngspice runs\n")
    print(ngspice_table(runs))
    print("\n### Flow steps\n")
    print(flow_table(levels))
    print("\n### Detailed-routing passes\n")
    print(route_table(levels))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
