#!/usr/bin/env python3
"""Sort plot"""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import logic  # noqa: E402

LANES = ROOT / "tests" / "cases" / "lanes_tt.txt"
PROGRAM = ROOT / "tb" / "build" / "phy_tb"
OUTPUT = ROOT / "doc" / "plots" / "sort_tt.png"


def main():
    lanes = Path(sys.argv[1]) if len(sys.argv) > 1 else LANES
    command = [str(PROGRAM), "--lanes", str(lanes)]
    print("running " + " ".join(command), flush=True)
    done = subprocess.run(command, check=True, capture_output=True, text=True)
    training = logic.parse_training(done.stdout)
    failed = [lane for lane, ok in training.sort_pass.items() if not ok]
    print(f"sort counters {[training.sort_counts[lane] for lane in range(logic.DATA_LANES)]}, failed lanes {failed}")

    figure, axes = plt.subplots(figsize=(8, 4), dpi=100)
    lanes_axis = list(range(logic.DATA_LANES))
    counts = [training.sort_counts[lane] for lane in lanes_axis]
    colours = ["tab:green" if training.sort_pass[lane] else "tab:red" for lane in lanes_axis]
    axes.bar(lanes_axis, [max(count, 0.6) for count in counts], color=colours, width=0.7)
    for lane, count in zip(lanes_axis, counts):
        verdict = "pass" if training.sort_pass[lane] else "fail"
        axes.text(lane, max(count, 0.6) + 1, f"{count}\n{verdict}", ha="center", va="bottom", fontsize=7)
    axes.set_xticks(lanes_axis)
    axes.set_xlabel("data lane")
    axes.set_ylabel("error counter after sort-done")
    axes.set_ylim(0, 75)
    axes.axhline(63, color="grey", linewidth=0.8, linestyle=":")
    axes.set_title(f"Sort of die 0 by the training code, {training.sort_us:.2f} µs, lane 5's word clock dead by the "
                   f"bench\n(Verilated logic on the link model's {lanes.name}, phy_tb --lanes {lanes.name}; "
                   "a lane passes at a count of 0 only)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
