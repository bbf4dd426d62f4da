#!/usr/bin/env python3
"""Training plot"""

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
LANE_COUNT = 17
STEPS = 32


def read_sweep(path):
    """Pass maps, picks and trained codes of die 1, as the harness wrote them"""
    maps, picks, trained = {}, {}, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "step" and len(words) == 4:
                [int(word) for word in words[1:]]
            elif words[0] == "map" and len(words) == 4:
                maps[int(words[1])] = (int(words[2], 16), int(words[3]))
            elif words[0] == "pick" and len(words) == 5:
                picks[int(words[1])] = tuple(int(word) for word in words[2:])
            elif words[0] == "trained" and len(words) == 4:
                trained[int(words[1])] = (int(words[2]), int(words[3]))
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: unexpected line '{line}'") from None
    for name, table in (("map", maps), ("pick", picks), ("trained", trained)):
        if sorted(table) != list(range(LANE_COUNT)):
            raise ValueError(f"{path}: not one {name} line for each of the {LANE_COUNT} lanes")
    return maps, picks, trained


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
    command = [str(PROGRAM), "--lanes", str(lanes), "--sweep", str(SWEEP)]
    print("running " + " ".join(command), flush=True)
    subprocess.run(command, check=True, stdout=subprocess.DEVNULL)
    maps, picks, trained = read_sweep(SWEEP)
    rates = read_rates(lanes)
    print(f"read the pass maps of {len(maps)} lanes from {SWEEP}")

    figure, axes = plt.subplots(figsize=(8, 5.6), dpi=100)
    axes.imshow(rates < -12, aspect="auto", origin="lower", cmap="Greys", alpha=0.25,
                extent=(-0.5, rates.shape[1] - 0.5, -0.5, rates.shape[0] - 0.5))
    passed, failed = [], []
    for lane, (passmap, _) in maps.items():
        for step in range(STEPS):
            (passed if (passmap >> step) & 1 else failed).append((4 * step, lane))
    passed, failed = np.array(passed), np.array(failed)
    axes.plot(failed[:, 0], failed[:, 1], "x", color="tab:red", markersize=3, label="coarse code failed")
    axes.plot(passed[:, 0], passed[:, 1], "o", color="tab:green", markersize=3, label="coarse code passed")
    for lane, (first, last, pick_failed) in picks.items():
        if not pick_failed:
            axes.plot([4 * first, 4 * last], [lane, lane], "-", color="tab:blue", linewidth=5, alpha=0.35,
                      label="run picked by the code" if lane == 0 else None)
    for lane, (code, lane_failed) in trained.items():
        if lane_failed:
            axes.text(2, lane, "failed, repaired onto the spare", va="center", fontsize=7,
                      bbox=dict(facecolor="white", edgecolor="none", pad=1))
        else:
            axes.plot(code, lane, "D", color="black", markersize=5, label="trained code" if lane == 0 else None)
    axes.set_xlabel("deskew code")
    axes.set_ylabel("lane (16 is the spare)")
    axes.set_yticks(range(LANE_COUNT))
    axes.set_xlim(-1, 128)
    axes.set_title(f"Die 1 cold training by the training code, Verilated logic on the link model's {lanes.name}\n"
                   f"(phy_tb --lanes {lanes.name}; grey: error rate under 1e-12)", fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.11), ncol=4, fontsize=7)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
