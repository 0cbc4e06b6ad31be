#!/usr/bin/env python3
# ============================================================================
# plot_eye.py              Makes eye_CORNER.png from the lane testbench
# ============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from isocharge import spice                                    # noqa: E402
from isocharge.stimulus import UI                              # noqa: E402

FIGURES = Path(__file__).resolve().parent
SEARCH = "build/signoff/isocharge_dq*/spec/lane/{corner}/lane_seg1.txt"
SEGMENTS = ("lane_seg1.txt", "lane_seg2.txt")
SEGMENT_BITS = (64, 63)
START = 1e-9
SER_LATENCY = 4 * UI
PREAMBLE = 20


def newest_run(corner):
    pattern = SEARCH.format(corner=corner)
    found = sorted(ROOT.glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        sys.exit(f"no lane_seg1.txt under {pattern}: run 'make lane' first")
    return found[-1]


def main():
    """plot_eye.py [CORNER [LANE_RUN_FOLDER]]: the newest lane run at CORNER (tt) or the given one."""
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    path = Path(sys.argv[2]) / "lane_seg1.txt" if len(sys.argv) > 2 else newest_run(corner)
    if not path.is_file():
        sys.exit(f"{path} is missing")
    output = FIGURES / f"eye_{corner}.png"

    # fold two UI at a time over each segment's own bits
    grid = np.arange(0, 2 * UI, UI / 100)
    traces, levels = [], []
    for name, owned in zip(SEGMENTS, SEGMENT_BITS):
        wave = spice.read_wrdata(path.with_name(name))
        t, far = wave["time"], wave["v(vf)"]
        first = START + SER_LATENCY + PREAMBLE * UI
        levels.append(np.mean(wave["v(vref)"][t > first]))
        for bit in range(owned - 1):
            traces.append(np.interp(first + (bit - 0.5) * UI + grid, t, far))
    level = float(np.mean(levels))

    times = np.tile(grid / UI, len(traces))
    values = np.concatenate(traces)
    density, x_edges, y_edges = np.histogram2d(times, values, bins=(100, 60),
                                               range=((0, 2), (-0.1, 1.35)))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    axes.imshow(np.log1p(density.T), origin="lower", aspect="auto", cmap="Blues", interpolation="nearest",
                extent=(x_edges[0], x_edges[-1], y_edges[0], y_edges[-1]))
    axes.axhline(level, color="tab:red", linewidth=1, label=f"VREF {level:.3f} V")
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("far pad (V)")
    axes.set_title(f"Far-pad eye, transistor lane at {corner}, {len(traces)} UI of PRBS7")
    axes.legend(loc="upper right")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"{output.relative_to(ROOT)} from {path}")


if __name__ == "__main__":
    main()
