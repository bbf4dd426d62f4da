#!/usr/bin/env python3
"""Synthetic lane files"""
# These files stand in for the link model's lane files until the model writes them.
# Every eye is a Gaussian-edged bathtub repeating every unit interval. The numbers
# are plausible for the deskew line, not measured.

import math
import random
import sys
from pathlib import Path

UI_PS = 62.5
CODES = 128
LANES = 17

# Step in ps a code, half opening in ps (mission, loopback), edge sigma in ps, drift
CORNERS = {
    "tt": dict(step=1.3, half=(21.0, 19.0), sigma=1.2, per_degc=0.22, per_mv=0.45, seed=11),
    "ss": dict(step=1.6, half=(16.0, 15.0), sigma=1.5, per_degc=0.40, per_mv=0.64, seed=12),
    "ff": dict(step=1.0, half=(23.0, 21.0), sigma=1.0, per_degc=0.15, per_mv=0.35, seed=13),
}


def log10_error_rate(phase_ps, half_ps, sigma_ps):
    """log10 of the error probability at a sampling phase, floored at -30"""
    offset = (phase_ps + UI_PS / 2) % UI_PS - UI_PS / 2
    x = (half_ps - abs(offset)) / sigma_ps
    rate = 0.5 * math.erfc(x / math.sqrt(2))
    if rate <= 1e-30:
        return -30.0
    return max(-30.0, math.log10(min(rate, 0.5)))


def lane_file(corner):
    spec = CORNERS[corner]
    rng = random.Random(spec["seed"])
    lines = [
        f"# tests/cases/gen_lanes.py {corner}: synthetic lane file, generated, not from the link model",
        f"corner {corner}",
        f"ui_ps {UI_PS}",
        f"codes {CODES}",
        f"lanes {LANES}",
    ]
    for lane in range(LANES):
        skew = rng.uniform(-3.0, 3.0)
        tap = 2.5 * abs(lane - 8.5)
        start = -(8.0 + (skew + tap + rng.uniform(0.0, 40.0)) % 50.0)
        bow = rng.uniform(-0.03, 0.03)
        phase = [start + spec["step"] * code * (1.0 + bow * code / CODES) for code in range(CODES)]
        mission = [log10_error_rate(p, spec["half"][0], spec["sigma"]) for p in phase]
        loopback = [log10_error_rate(p, spec["half"][1], spec["sigma"]) for p in phase]
        lines.append(f"lane {lane} skew_ps {skew:.2f} tap_ps {tap:.2f} "
                     f"drift_ps_per_degc {spec['per_degc']:.3f} drift_ps_per_mv {spec['per_mv']:.3f}")
        lines.append(f"phase {lane} " + " ".join(f"{p:.2f}" for p in phase))
        lines.append(f"mission {lane} " + " ".join(f"{v:.2f}" for v in mission))
        lines.append(f"loopback {lane} " + " ".join(f"{v:.2f}" for v in loopback))
    return "\n".join(lines) + "\n"


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    for corner in CORNERS:
        path = folder / f"synthetic_lanes_{corner}.txt"
        print(f"writing {path}")
        path.write_text(lane_file(corner))


if __name__ == "__main__":
    main()
