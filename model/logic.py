# Training on the Verilated logic

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TESTBENCH = ROOT / "tb"
FIGURE = re.compile(r"^\s*(cold_training_us|wake_us)\s*=\s*(\S+)\s*$", re.M)
CODE = re.compile(r"^\s*trained_code\s+(\d+)\s+(\d+)\s*$", re.M)
LANES = 17


class LogicError(RuntimeError):
    pass


@dataclass
class Training:
    cold_training_us: float
    wake_us: float
    codes: dict = field(default_factory=dict)


def parse_training(text):
    """Figures and trained codes from the harness's output; a missing or unparsed figure raises."""
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise LogicError(f"harness printed {name} = {value}, which is not a number") from None
    for name in ("cold_training_us", "wake_us"):
        if name not in figures:
            raise LogicError(f"the harness printed no {name}")
    codes = {int(lane): int(code) for lane, code in CODE.findall(text)}
    missing = [lane for lane in range(LANES) if lane not in codes]
    if missing:
        raise LogicError(f"the harness printed no trained code for lanes {missing}")
    if any(not 0 <= code < 128 for code in codes.values()):
        raise LogicError("the harness printed a trained code outside 0 to 127")
    return Training(figures["cold_training_us"], figures["wake_us"], codes)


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
    """Run the Verilated logic on the lane file, and return its training and wake times and codes."""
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
