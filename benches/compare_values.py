#!/usr/bin/env python3
"""Row figures of two signoff runs side by side"""

import csv
import io
import sys
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit")


def read_values(text, name="values"):
    """Figures of a signoff run's values.csv as {(row, where): (value, unit)}"""
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or any(column not in reader.fieldnames for column in COLUMNS):
        raise ValueError(f"{name}: not a values table with columns {', '.join(COLUMNS)}")
    values = {}
    for line, record in enumerate(reader, start=2):
        key = (record["row"], record["where"])
        if not key[0] or not key[1] or key in values:
            raise ValueError(f"{name}, line {line}: missing or repeated row")
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise ValueError(f"{name}, line {line}: '{record['value']}' is not a number") from None
        values[key] = (value, record["unit"])
    if not values:
        raise ValueError(f"{name}: no figure")
    return values


def change_text(before, after):
    if before == after:
        return "same"
    if before == 0:
        return f"{after - before:+g}"
    return f"{after - before:+.4g} ({100 * (after - before) / abs(before):+.2f} %)"


def comparison(before, after):
    """Table of every row and corner in either run, in the order of the first run"""
    keys = list(before) + [key for key in after if key not in before]
    lines = ["| Row | Corner | Before | After | Change | Unit |", "|---|---|---|---|---|---|"]
    for key in keys:
        old, new = before.get(key), after.get(key)
        unit = (new or old)[1]
        old_text = f"{old[0]:g}" if old else "not run"
        new_text = f"{new[0]:g}" if new else "not run"
        change = change_text(old[0], new[0]) if old and new else "missing"
        lines.append(f"| {key[0]} | {key[1]} | {old_text} | {new_text} | {change} | {unit} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: compare_values.py BEFORE_VALUES_CSV AFTER_VALUES_CSV", file=sys.stderr)
        return 2
    before, after = (read_values(Path(name).read_text(), name) for name in argv[1:])
    print(comparison(before, after))
    missing = [f"{row} at {where}" for row, where in set(before) ^ set(after)]
    if missing:
        print("rows in one run only: " + ", ".join(sorted(missing)), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
