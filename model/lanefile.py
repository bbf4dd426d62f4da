# Lane file between the link model and the logic

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

UI_PS = 62.5
CODES = 128
LANES = 17
FLOOR = -30.0
LANE_KEYS = ("skew_ps", "tap_ps", "drift_ps_per_degc", "drift_ps_per_mv")
ROWS = ("phase", "mission", "loopback")


class LaneFileError(ValueError):
    pass


@dataclass
class Lane:
    skew_ps: float
    tap_ps: float
    drift_ps_per_degc: float
    drift_ps_per_mv: float
    phase: np.ndarray
    mission: np.ndarray
    loopback: np.ndarray


@dataclass
class LaneFile:
    corner: str
    lanes: list = field(default_factory=list)
    ui_ps: float = UI_PS
    codes: int = CODES


def log_rate(rate):
    """log10 of an error probability, floored as the file requires."""
    with np.errstate(divide="ignore"):
        return np.maximum(np.log10(np.clip(np.asarray(rate, float), 0.0, 1.0)), FLOOR)


def format_values(values):
    return " ".join(f"{value:.3f}" for value in values)


def write(path, lane_file, origin):
    """Write the lane file; origin names the generator and the run on the first comment line."""
    if len(lane_file.lanes) != LANES:
        raise LaneFileError(f"a lane file holds {LANES} lanes, not {len(lane_file.lanes)}")
    lines = [f"# {origin}", "# sampling phase in ps against the lane's earliest data eye, rates as log10",
             f"corner {lane_file.corner}", f"ui_ps {lane_file.ui_ps:g}", f"codes {lane_file.codes}",
             f"lanes {LANES}"]
    for index, lane in enumerate(lane_file.lanes):
        for name in ROWS:
            if len(getattr(lane, name)) != lane_file.codes:
                raise LaneFileError(f"lane {index} {name} has {len(getattr(lane, name))} values")
        if np.any(np.diff(lane.phase) <= 0):
            raise LaneFileError(f"lane {index} phase does not rise with the code")
        lines.append(f"lane {index} " + " ".join(f"{key} {getattr(lane, key):.4f}" for key in LANE_KEYS))
        lines.append(f"phase {index} {format_values(lane.phase)}")
        lines.append(f"mission {index} {format_values(lane.mission)}")
        lines.append(f"loopback {index} {format_values(lane.loopback)}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LaneFileError(f"{where}: '{text}' is not a number") from None
    if not np.isfinite(value):
        raise LaneFileError(f"{where}: '{text}' is not finite")
    return value


def read(path):
    """Read and check a lane file; any missing record or garbled value raises."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LaneFileError(f"cannot read {path}: {error}") from None
    header, records = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key = fields[0]
        if key in ("corner", "ui_ps", "codes", "lanes"):
            if len(fields) != 2:
                raise LaneFileError(f"{where}: {key} takes one value")
            header[key] = fields[1] if key == "corner" else _number(fields[1], where)
        elif key in ("lane",) + ROWS:
            if len(fields) < 2 or not fields[1].isdigit():
                raise LaneFileError(f"{where}: {key} needs a lane index")
            index = int(fields[1])
            records.setdefault(index, {})[key] = (fields[2:], where)
        else:
            raise LaneFileError(f"{where}: unknown record '{key}'")
    for key in ("corner", "ui_ps", "codes", "lanes"):
        if key not in header:
            raise LaneFileError(f"{path}: no {key} record")
    codes, count = int(header["codes"]), int(header["lanes"])
    if sorted(records) != list(range(count)):
        raise LaneFileError(f"{path}: lanes {sorted(records)} do not match lanes {count}")

    result = LaneFile(header["corner"], [], header["ui_ps"], codes)
    for index in range(count):
        found = records[index]
        for key in ("lane",) + ROWS:
            if key not in found:
                raise LaneFileError(f"{path}: lane {index} has no {key} record")
        fields, where = found["lane"]
        if len(fields) != 2 * len(LANE_KEYS) or fields[::2] != list(LANE_KEYS):
            raise LaneFileError(f"{where}: lane record must give {' '.join(LANE_KEYS)}")
        values = {key: _number(value, where) for key, value in zip(fields[::2], fields[1::2])}
        rows = {}
        for name in ROWS:
            fields, where = found[name]
            if len(fields) != codes:
                raise LaneFileError(f"{where}: {name} has {len(fields)} values, not {codes}")
            rows[name] = np.array([_number(value, where) for value in fields])
        if np.any(np.diff(rows["phase"]) <= 0):
            raise LaneFileError(f"{path}: lane {index} phase does not rise with the code")
        result.lanes.append(Lane(**values, **rows))
    return result


def rate_at(lane, code, drift_ps=0.0, mode="mission"):
    """Error probability at a code after the sampling instant has drifted by drift_ps."""
    return float(10 ** np.interp(lane.phase[code] + drift_ps, lane.phase, getattr(lane, mode)))
