# Channel loss and crosstalk plot

import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import channel

OUTPUT = channel.REPO / "doc" / "plots" / "channel_loss.png"
SHOWN_UP_TO = 40e9


def decibels(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-12))


def main():
    workdir = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp(prefix="channel_plot_"))
    workdir.mkdir(parents=True, exist_ok=True)

    # Run the tt figures
    header = channel.write_header(workdir / "header_tt.sp", "tt")
    print(f"plot_channel: channel_figures at tt on {channel.NETLIST_PATH} in {workdir}", flush=True)
    figures = channel.channel_figures(header, channel.NETLIST_PATH, workdir)

    # Draw S21 and crosstalk
    frequency = figures["victim"].f
    shown = (frequency > 0) & (frequency <= SHOWN_UP_TO)
    gigahertz = frequency[shown] / 1e9
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(gigahertz, decibels(figures["victim"].s[shown, 1, 0]), label="victim S21 (a2 to b2)")
    axis.plot(gigahertz, decibels(figures["near_end"].s[shown, 1, 0]), label="near-end crosstalk (a1 to a2)")
    axis.plot(gigahertz, decibels(figures["far_end"].s[shown, 1, 0]), label="far-end crosstalk (a1 to b2)")
    loss = figures["channel_loss_db"]
    axis.plot([channel.LOSS_FREQUENCY / 1e9], [-loss], "ko", markersize=4)
    axis.annotate(f"{loss:.2f} dB at 8 GHz", (channel.LOSS_FREQUENCY / 1e9, -loss),
                  textcoords="offset points", xytext=(8, 8), fontsize=8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("magnitude (dB)")
    axis.set_ylim(-70, 5)
    axis.set_xlim(0, SHOWN_UP_TO / 1e9)
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title(f"2 mm interposer channel at tt, pulse check {figures['pulse_fft_error_pct']:.2f} %",
                   fontsize=9)
    figure.tight_layout()

    # Save the plot
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"plot_channel: wrote {OUTPUT} ({OUTPUT.stat().st_size // 1024} kB), "
          f"loss {loss:.3f} dB, pulse error {figures['pulse_fft_error_pct']:.2f} %", flush=True)


if __name__ == "__main__":
    main()
