#!/usr/bin/env python3
"""Training sweep plot"""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LANES = ROOT / "tests" / "cases" / "lanes_tt.txt"
PROGRAM = ROOT / "tb" / "build" / "phy_tb"
SWEEP = ROOT / "tb" / "build" / "sweep_tt.txt"
OUTPUT = ROOT / "doc" / "plots" / "training_tt.png"


def read_sweep(path):
    """Visited codes with pass or fail, and trained codes with the lane's fail bit"""
    steps, trained = [], {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] not in ("step", "trained") or len(words) != 4:
            raise ValueError(f"{path}:{number}: unexpected line '{line}'")
        lane, code, flag = (int(word) for word in words[1:])
        if words[0] == "step":
            steps.append((lane, code, flag))
        else:
            trained[lane] = (code, flag)
    if not steps or len(trained) != 17:
        raise ValueError(f"{path}: no sweep or not every lane's trained code")
    return steps, trained


def read_rates(path):
    """log10 error rate in mission mode, lanes by codes"""
    rows = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] == "mission":
            rows[int(words[1])] = [float(word) for word in words[2:]]
    return np.array([rows[lane] for lane in sorted(rows)])


def main():
    lanes = Path(sys.argv[1]) if len(sys.argv) > 1 else LANES
    SWEEP.parent.mkdir(parents=True, exist_ok=True)
    print(f"training on {lanes}")
    subprocess.run([str(PROGRAM), "--lanes", str(lanes), "--sweep", str(SWEEP)], check=True)
    steps, trained = read_sweep(SWEEP)
    rates = read_rates(lanes)

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.imshow(rates < -12, aspect="auto", origin="lower", cmap="Greys", alpha=0.25,
                extent=(-0.5, rates.shape[1] - 0.5, -0.5, rates.shape[0] - 0.5))
    passed = np.array([(code, lane) for lane, code, ok in steps if ok])
    failed = np.array([(code, lane) for lane, code, ok in steps if not ok])
    axes.plot(failed[:, 0], failed[:, 1], "x", color="tab:red", markersize=3, label="failed at this code")
    axes.plot(passed[:, 0], passed[:, 1], "o", color="tab:green", markersize=3, label="passed at this code")
    for lane, (code, lane_failed) in trained.items():
        if lane_failed:
            axes.text(2, lane, "failed, repaired onto the spare", va="center", fontsize=7,
                      bbox=dict(facecolor="white", edgecolor="none", pad=1))
        else:
            axes.plot(code, lane, "D", color="black", markersize=5, label="trained code" if lane == 0 else None)
    axes.set_xlabel("deskew code")
    axes.set_ylabel("lane (16 is the spare)")
    axes.set_yticks(range(17))
    axes.set_xlim(-1, 128)
    axes.set_title(f"Cold training of die 1 on {lanes.name} (Verilated logic; grey: error rate under 1e-12)",
                   fontsize=9)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
