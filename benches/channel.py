#!/usr/bin/env python3
"""Channel bench"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402
from model.run_time import RunTime  # noqa: E402


def main():
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"channel bench: {', '.join(missing)} not set; run this bench through signoff", file=sys.stderr)
        return 1
    clock = RunTime("channel")

    # Loss and pulse of the victim line
    try:
        figures = channel.channel_figures(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                                          Path(os.environ["SIGNOFF_DIR"]) / "channel")
    except (OSError, ValueError, channel.ChannelError) as error:
        print(f"channel bench: {error}", file=sys.stderr)
        clock.report()
        return 1
    print(f"channel_loss_db = {figures['channel_loss_db']:.4f}")
    print(f"pulse_fft_error_pct = {figures['pulse_fft_error_pct']:.4f}")
    clock.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
