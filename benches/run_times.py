#!/usr/bin/env python3
"""Run times of a signoff run"""

import re
import sys
from pathlib import Path

BENCH_LINE = re.compile(r"^run time of (\S+): wall (\d+(?:\.\d+)?) min, cpu (\d+(?:\.\d+)?) min\s*$")
DECK_LINE = re.compile(r"^Total (analysis|elapsed) time \(seconds\) = (\d+(?:\.\d+)?)\s*$")


def bench_minutes(text, bench):
    """Wall and CPU minutes from the bench's own closing line"""
    found = [match for match in map(BENCH_LINE.match, text.splitlines()) if match and match.group(1) == bench]
    if len(found) != 1:
        raise ValueError(f"{len(found)} run-time lines of bench {bench}")
    return float(found[0].group(2)), float(found[0].group(3))


def deck_minutes(text):
    """Wall and CPU minutes of an ngspice deck: elapsed time where printed, analysis time as CPU"""
    times = {}
    for line in text.splitlines():
        match = DECK_LINE.match(line.strip())
        if match:
            times[match.group(1)] = float(match.group(2)) / 60
    if "analysis" not in times:
        raise ValueError("no analysis time in the deck's log")
    return times.get("elapsed", times["analysis"]), times["analysis"]


def runs(folder):
    """One row a bench run under a signoff build folder: part, bench, corner, wall and CPU minutes.

    A run whose log has no closing time (a time-out, a crash) gets None for both times.
    """
    folder = Path(folder)
    rows = []
    for log in sorted(folder.rglob("*.log")):
        if log.name not in ("command.log", "run.log"):
            continue
        corner_folder = log.parent
        bench = corner_folder.parent.name
        if corner_folder.parent.parent.name != "spec":
            continue
        text = log.read_text(errors="replace")
        try:
            wall, cpu = bench_minutes(text, bench) if log.name == "command.log" else deck_minutes(text)
        except ValueError:
            wall = cpu = None
        part = corner_folder.parent.parent.parent.relative_to(folder)
        rows.append((str(part), bench, corner_folder.name, wall, cpu))
    if not rows:
        raise ValueError(f"no bench run under {folder}")
    return rows


def table(rows):
    lines = ["| Part | Bench | Corner | Wall, min | CPU, min |", "|---|---|---|---|---|"]
    for part, bench, corner, wall, cpu in rows:
        if wall is None:
            lines.append(f"| {part} | {bench} | {corner} | not finished | not finished |")
        else:
            lines.append(f"| {part} | {bench} | {corner} | {wall:.1f} | {cpu:.1f} |")
    total = sum(row[4] for row in rows if row[4] is not None)
    lines.append(f"| all finished runs |  |  |  | {total:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: run_times.py SIGNOFF_BUILD_FOLDER", file=sys.stderr)
        return 2
    rows = runs(argv[1])
    print(table(rows))
    unfinished = [f"{bench} at {corner}" for _, bench, corner, wall, _ in rows if wall is None]
    if unfinished:
        print("runs without a closing time: " + ", ".join(unfinished), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
