#!/usr/bin/env python3
# Bathtub plot

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ("offset_ui", "mission", "mission_without_jitter", "loopback")
TARGET = -12


def read_bathtub(path):
    """Columns of a bathtub file that bench model writes; a missing or garbled file raises."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read bathtub file {path}: {error}") from None
    if not lines or lines[0].lstrip("# ").split() != list(COLUMNS):
        raise ValueError(f"{path}: the first line must name the columns {' '.join(COLUMNS)}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[0] < 10 or table.shape[1] != len(COLUMNS) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected {len(COLUMNS)} finite columns and at least ten rows")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_bathtub.py BATHTUB_FILE OUTPUT_PNG TITLE")
    source, output, title = sys.argv[1:]
    print(f"plot_bathtub: reading {source}", flush=True)
    bathtub = read_bathtub(source)

    # Draw the three curves against the target rate
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(bathtub["offset_ui"], bathtub["mission"], label="mission, with jitter")
    axes.plot(bathtub["offset_ui"], bathtub["mission_without_jitter"], "--", label="mission, no jitter")
    axes.plot(bathtub["offset_ui"], bathtub["loopback"], ":", label="loopback, with jitter")
    axes.axhline(TARGET, color="grey", linewidth=0.8)
    axes.set_ylim(-30, 0)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("log10 bit error rate")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_bathtub: wrote {output}", flush=True)


if __name__ == "__main__":
    main()
