# Training on the Verilated logic

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TESTBENCH = ROOT / "tb"
FIGURES = ("cold_training_us", "wake_us", "recentre_us", "sort_us")
FIGURE = re.compile(r"^\s*(" + "|".join(FIGURES) + r")\s*=\s*(\S+)\s*$", re.M)
LANE_LINE = re.compile(r"^\s*(trained_code|sort_count|sort_pass)\b(.*)$", re.M)
LANE_VALUE = re.compile(r"^\s+(\d+)\s+(\d+)\s*$")
LANES = 17
DATA_LANES = 16


class LogicError(RuntimeError):
    pass


@dataclass
class Training:
    """Times and results of the training code on the Verilated logic"""
    cold_training_us: float
    wake_us: float
    codes: dict = field(default_factory=dict)
    recentre_us: float = 0.0
    sort_us: float = 0.0
    sort_counts: dict = field(default_factory=dict)
    sort_pass: dict = field(default_factory=dict)


def lane_values(text, name, lanes, top):
    """One 'name LANE VALUE' line for each lane, every value 0 to top"""
    values = {}
    for found, rest in LANE_LINE.findall(text):
        if found != name:
            continue
        match = LANE_VALUE.match(rest)
        if not match:
            raise LogicError(f"harness printed '{found}{rest}', which does not parse")
        lane, value = int(match.group(1)), int(match.group(2))
        if lane in values:
            raise LogicError(f"harness printed {name} of lane {lane} twice")
        if not 0 <= value <= top:
            raise LogicError(f"harness printed {name} {value} for lane {lane}, outside 0 to {top}")
        values[lane] = value
    missing = [lane for lane in range(lanes) if lane not in values]
    extra = [lane for lane in values if lane >= lanes]
    if missing or extra:
        raise LogicError(f"harness printed no {name} for lanes {missing}" if missing
                         else f"harness printed {name} for lanes {extra}, past lane {lanes - 1}")
    return values


def parse_training(text):
    """Figures, trained codes and sort results from the harness's output; a missing or unparsed line raises."""
    figures = {}
    for name, value in FIGURE.findall(text):
        if name in figures:
            raise LogicError(f"harness printed {name} twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise LogicError(f"harness printed {name} = {value}, which is not a number") from None
    for name in FIGURES:
        if name not in figures:
            raise LogicError(f"the harness printed no {name}")
        if not figures[name] > 0:
            raise LogicError(f"harness printed {name} = {figures[name]}, which is not a time")
    codes = lane_values(text, "trained_code", LANES, 127)
    counts = lane_values(text, "sort_count", DATA_LANES, 63)
    passes = lane_values(text, "sort_pass", DATA_LANES, 1)

    # A lane passes sort only at a count of 0
    for lane in range(DATA_LANES):
        if passes[lane] and counts[lane]:
            raise LogicError(f"harness printed a sort pass for lane {lane} at a count of {counts[lane]}")
    return Training(figures["cold_training_us"], figures["wake_us"], codes, figures["recentre_us"],
                    figures["sort_us"], counts, {lane: bool(value) for lane, value in passes.items()})


def build_harness(folder):
    """Build the two-die harness around the Verilated logic from source, in the run's own folder."""
    build = Path(folder).resolve() / "harness"
    print(f"model: building the logic harness in {build}", flush=True)
    done = subprocess.run(["make", "-C", str(TESTBENCH), f"BUILD={build}", "JOBS=1", "bench"],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    Path(folder, "harness_build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"the harness build exited with {done.returncode}; see {Path(folder, 'harness_build.log')}")
    return build / "phy_tb"


def train_on_logic(lane_file, folder, harness=None):
    """Run the training code on the Verilated logic with the lane file, and return its times, codes and sort results."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    harness = Path(harness) if harness else build_harness(folder)
    if not (harness.is_file() and os.access(harness, os.X_OK)):
        raise LogicError(f"no harness program at {harness}")
    done = subprocess.run([str(harness), "--lanes", str(lane_file)], cwd=folder, capture_output=True, text=True)
    (folder / "harness.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"the harness exited with {done.returncode}; see {folder / 'harness.log'}")
    return parse_training(done.stdout)
