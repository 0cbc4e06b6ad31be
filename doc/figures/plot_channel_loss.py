#!/usr/bin/env python3
# ============================================================================
# plot_channel_loss.py     Makes channel_loss.png from the channel testbench
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = Path(__file__).resolve().parent / "channel_loss.png"
SEARCH = "build/signoff/*/spec/channel/tt/channel_loss.txt"

F_NYQUIST = 640e6
WINDOW_DB = (1.9, 2.1)


# ----------------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------------

def newest_run():
    found = sorted(ROOT.glob(SEARCH), key=lambda path: path.stat().st_mtime)
    if not found:
        sys.exit(f"no channel_loss.txt under {SEARCH}: run the channel bench at tt first")
    return found[-1]


def read_loss(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 5 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        sys.exit(f"{path} is not a wrdata table of v(near) and v(far)")
    freq = data[:, 0]
    near = data[:, 1] + 1j * data[:, 2]
    far = data[:, 3] + 1j * data[:, 4]
    return freq, -20 * np.log10(np.abs(far) / np.abs(near))


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Plot the interposer loss written by the channel testbench.")
    parser.add_argument("data", nargs="?", type=Path, help="channel_loss.txt of a typical-corner run")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args()

    path = options.data or newest_run()
    freq, loss = read_loss(path)
    at_nyquist = np.interp(np.log(F_NYQUIST), np.log(freq), loss)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(freq / 1e9, loss, color="tab:blue", linewidth=1.5, label="victim, aggressors quiet")
    axes.axhspan(*WINDOW_DB, color="tab:green", alpha=0.2, label="channel_loss window")
    axes.axvline(F_NYQUIST / 1e9, color="grey", linestyle=":", linewidth=1)
    axes.plot(F_NYQUIST / 1e9, at_nyquist, "o", color="tab:red", markersize=5,
              label=f"{at_nyquist:.2f} dB at 640 MHz")
    axes.set_xlim(0.01, 5)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Loss, near pad to far pad (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(options.output, dpi=100)
    print(f"wrote {options.output} from {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
