#!/usr/bin/env python3
# Pattern eye plot

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# Run as a script from the repository, so put its root on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.eye import pattern_eye  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402

UI = 62.5e-12


def read_bits(path):
    """Read a bits file of 0 and 1 characters, whitespace ignored."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read bits file {path}: {error}") from None
    digits = "".join(text.split())
    if not digits or set(digits) - {"0", "1"}:
        raise ValueError(f"{path}: bits file must hold only 0 and 1")
    return [int(digit) for digit in digits]


def covered_bits(time, bits, ui, t0):
    """Return the first and last bit whose fold window lies inside the waveform."""
    # Pull in by a hair so that rounding cannot leave a window past the data
    first = max(0, math.ceil((time[0] - t0) / ui + 0.5 + 1e-9))
    last = min(len(bits) - 1, math.floor((time[-1] - t0) / ui - 1.5 - 1e-9))
    if last < first:
        raise ValueError("waveform does not cover a single bit at this delay")
    return first, last


def draw(eye, ui, title, out, samples=None):
    """Draw the folded traces with the eye height and width marked, and each sampling instant given in ps."""
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    picoseconds = eye.phases_ui * ui * 1e12

    # Draw ones and zeros
    for trace, value in zip(eye.traces, eye.bit_values):
        axes.plot(picoseconds, trace, color="tab:blue" if value else "tab:orange",
                  linewidth=0.5, alpha=0.35)

    # Mark height at the best phase
    best = int(round((eye.best_phase_ui - eye.phases_ui[0]) / (eye.phases_ui[1] - eye.phases_ui[0])))
    top, bottom = eye.lowest_one[best], eye.highest_zero[best]
    x = eye.best_phase_ui * ui * 1e12
    axes.annotate("", xy=(x, top), xytext=(x, bottom),
                  arrowprops=dict(arrowstyle="<->", color="black", linewidth=1.0))
    axes.text(x, top - 0.25 * (top - bottom), f" {eye.height * 1e3:.0f} mV", va="center", fontsize=8)

    # Mark width at the middle of the opening
    if eye.width_ui > 0:
        middle = 0.5 * (top + bottom)
        axes.annotate("", xy=(eye.left_ui * ui * 1e12, middle), xytext=(eye.right_ui * ui * 1e12, middle),
                      arrowprops=dict(arrowstyle="<->", color="black", linewidth=1.0))
        axes.text(eye.right_ui * ui * 1e12, middle, f" {eye.width_ui:.2f} UI", va="center", fontsize=8)

    # Mark the sampling instants
    for row, (name, when) in enumerate((samples or {}).items()):
        axes.axvline(when, color="black", linestyle="--", linewidth=0.8)
        axes.text(when, bottom - (0.12 + 0.1 * row) * (top - bottom), f" {name}", fontsize=8, va="center")

    axes.set_xlim(picoseconds[0], picoseconds[-1])
    axes.set_xlabel("time from bit start (ps)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(title, fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the pattern eye of one node.")
    parser.add_argument("wrdata", help="ngspice wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("node", help="vector name in the wrdata header, for example v(slicer_inp)")
    parser.add_argument("bits_file", help="sent bits as 0 and 1 characters")
    parser.add_argument("t0", type=float, help="time at which bit 0 begins at the node (s)")
    parser.add_argument("out", help="PNG file to write")
    parser.add_argument("run_name", help="run name for the title")
    parser.add_argument("--ui", type=float, default=UI, help="unit interval (s), default 62.5 ps")
    parser.add_argument("--first", type=int, help="first bit folded, default the first covered")
    parser.add_argument("--last", type=int, help="last bit folded, default the last covered")
    parser.add_argument("--sample-ck", type=float, help="rising edge of ck at the slicer, ps from bit start")
    parser.add_argument("--sample-ckb", type=float, help="rising edge of ckb at the slicer, ps from bit start")
    args = parser.parse_args(argv)

    # Read waveform and bits
    print(f"plot_eye: reading {args.node} from {args.wrdata}")
    time, volts = read_wrdata(args.wrdata, [args.node])[args.node]
    bits = read_bits(args.bits_file)

    # Fold and measure
    first, last = covered_bits(time, bits, args.ui, args.t0)
    first = first if args.first is None else args.first
    last = last if args.last is None else args.last
    print(f"plot_eye: folding bits {first} to {last} at t0 = {args.t0 * 1e12:.2f} ps")
    eye = pattern_eye(time, volts, bits, args.ui, args.t0, first, last)
    print(f"plot_eye: height {eye.height * 1e3:.1f} mV, width {eye.width_ui:.3f} UI "
          f"at phase {eye.best_phase_ui:.3f} UI")

    # Draw
    title = f"{args.run_name}: {args.node}, bits {first} to {last}"
    samples = {name: when for name, when in (("ck", args.sample_ck), ("ckb", args.sample_ckb)) if when is not None}
    for name, when in samples.items():
        print(f"plot_eye: {name} samples {when:.2f} ps into the bit")
    draw(eye, args.ui, title, args.out, samples)
    print(f"plot_eye: wrote {args.out} ({Path(args.out).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"plot_eye: error: {error}", file=sys.stderr)
        sys.exit(1)
