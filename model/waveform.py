# ngspice wrdata reader

import math
from pathlib import Path

import numpy as np


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _parse_rows(lines, width, path):
    rows = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)
    return np.array(rows, dtype=float).reshape(-1, width)


def read_wrdata(path, names):
    """Read vectors from a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict mapping each requested name to (time, values). Names are
    matched without regard to case, as ngspice treats node names.
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no vector names requested")

    # Read header and rows
    path = Path(path)
    header, lines = _header(path)

    # Reject files written without the single scale
    scale = header[0].lower()
    if any(name.lower() == scale for name in header[1:]):
        raise ValueError(f"{path}: repeated scale column, write it with 'set wr_singlescale'")

    data = _parse_rows(lines[1:], len(header), path)
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than two rows of data")
    time = data[:, 0]
    if not np.all(np.diff(time) > 0):
        row = int(np.argmax(np.diff(time) <= 0)) + 2
        raise ValueError(f"{path}: time does not increase at data row {row}")

    # Pick requested columns
    columns = {name.lower(): index for index, name in enumerate(header) if index > 0}
    result = {}
    for name in names:
        index = columns.get(name.lower())
        if index is None:
            raise ValueError(f"{path}: no vector {name!r} (has {', '.join(header[1:])})")
        result[name] = (time.copy(), data[:, index].copy())
    return result


def _header(path):
    """Header names and all lines of a wrdata file written with 'set wr_vecnames'."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read wrdata file {path}: {error}") from None
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = lines[0].split()
    if not header or _is_number(header[0]):
        raise ValueError(f"{path}: no header line, write it with 'set wr_vecnames'")
    return header, lines


def read_table(path, columns):
    """Read a wrdata table of exactly `columns` vectors and return its header and rows.

    A complex vector takes two columns. The scale is the first column of the result.
    """
    path = Path(path)
    header, lines = _header(path)
    if len(header) != columns + 1:
        raise ValueError(f"{path}: {len(header)} columns, expected {columns + 1}")
    table = _parse_rows(lines[1:], len(header), path)
    if len(table) < 2:
        raise ValueError(f"{path}: fewer than two rows of data")
    return header, table
