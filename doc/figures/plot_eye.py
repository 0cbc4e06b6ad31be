#!/usr/bin/env python3
# ============================================================================
# plot_eye.py              Makes eye_CORNER.png from the lane testbench
# ============================================================================

import re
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

FIGURES      = Path(__file__).resolve().parent
SEARCH       = ("build/lane/{corner}/spec/lane/{corner}/lane_seg1.txt",
                "build/signoff/isocharge_dq*/spec/lane/{corner}/lane_seg1.txt")
SEGMENTS     = ("lane_seg1.txt", "lane_seg2.txt")
SEGMENT_BITS = (64, 63)
START        = 1e-9
SER_LATENCY  = 4 * UI
PREAMBLE     = 20


def newest_run(corner):
    found = [path for pattern in SEARCH for path in ROOT.glob(pattern.format(corner=corner))]
    if not found:
        sys.exit(f"no lane_seg1.txt of a lane run at {corner}: run 'make lane CORNER={corner}' first")
    return max(found, key=lambda path: path.stat().st_mtime)


def printed_eye_width(folder):
    log = folder / "command.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    match = re.search(r"(?m)^eye_width_ui = (\S+)", text)
    return float(match.group(1)) if match else None


def run_source(folder):
    """Netlists and commit of the run, where signoff and 'make lane' left them."""
    words = []
    for parent in folder.parents:
        if (parent / ".signoff").exists():
            netlists = list((parent / "netlists").glob("*.spice"))
            if netlists and all(path.name.endswith(".schematic.spice") for path in netlists):
                words.append("schematic")
            record = parent / "source.txt"
            words.append(record.read_text().strip() if record.is_file() else "commit not recorded")
            break
    return ", ".join(words) or "run folder not recognised"


def eye_centre(crossings):
    """Middle of the widest gap between VREF crossings, in UI within one UI."""
    phases = np.sort(np.mod(crossings, 1.0))
    gaps = np.diff(np.append(phases, phases[0] + 1.0))
    widest = int(np.argmax(gaps))
    return float(np.mod(phases[widest] + gaps[widest] / 2, 1.0))


def main():
    """plot_eye.py [CORNER [LANE_RUN_FOLDER]]: the newest lane run at CORNER (tt) or the given one."""
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    path = Path(sys.argv[2]) / "lane_seg1.txt" if len(sys.argv) > 2 else newest_run(corner)
    if not path.is_file():
        sys.exit(f"{path} is missing")
    output = FIGURES / f"eye_{corner}.png"

    # fold two UI at a time over each segment's own bits
    grid = np.arange(0, 2 * UI, UI / 100)
    traces, levels, runs = [], [], []
    for name, owned in zip(SEGMENTS, SEGMENT_BITS):
        wave = spice.read_wrdata(path.with_name(name))
        t, far = wave["time"], wave["v(vf)"]
        first = START + SER_LATENCY + PREAMBLE * UI
        levels.append(np.mean(wave["v(vref)"][t > first]))
        runs.append((t, far, first, owned))
        for bit in range(owned - 1):
            traces.append(np.interp(first + (bit - 0.5) * UI + grid, t, far))
    level = float(np.mean(levels))

    # VREF crossings in the fold's time
    crossings = []
    for t, far, first, owned in runs:
        inside = (t > first) & (t < first + owned * UI)
        above = far[inside] > level
        index = np.flatnonzero(above[1:] != above[:-1])
        t_in, v_in = t[inside], far[inside]
        times = t_in[index] + (level - v_in[index]) * (t_in[index + 1] - t_in[index]) \
            / (v_in[index + 1] - v_in[index])
        crossings.extend((times - first) / UI + 0.5)

    # eye plot
    times = np.tile(grid / UI, len(traces))
    values = np.concatenate(traces)
    density, x_edges, y_edges = np.histogram2d(times, values, bins=(100, 60),
                                               range=((0, 2), (-0.1, 1.35)))
    figure, axes = plt.subplots(figsize=(6, 4.3), dpi=80)
    axes.imshow(np.log1p(density.T), origin="lower", aspect="auto", cmap="Blues", interpolation="nearest",
                extent=(x_edges[0], x_edges[-1], y_edges[0], y_edges[-1]))
    axes.axhline(level, color="tab:red", linewidth=1, label=f"VREF {level:.3f} V")

    # The width is the lane's printed figure. It is drawn about the middle of
    # the widest gap between crossings, which the lane does not print.
    width = printed_eye_width(path.parent)
    if width is not None and width > 0 and crossings:
        centre = eye_centre(np.array(crossings))
        centre += 1.0 if centre < 0.5 else 0.0
        axes.annotate("", xy=(centre - width / 2, level), xytext=(centre + width / 2, level),
                      arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 1.2})
        axes.text(centre, level + 0.04, f"eye width {width:.4g} UI", ha="center",
                  va="bottom", fontsize=9)
    eye_text = f"eye width {width:.4g} UI" if width is not None else "no eye width printed"

    axes.set_xlabel("time (UI)")
    axes.set_ylabel("far pad (V)")
    axes.set_title(f"Far-pad eye, transistor lane, {len(traces)} UI of PRBS7\n"
                   f"lane bench at {corner}, {run_source(path.parent)}, {eye_text}", fontsize=10)
    axes.legend(loc="upper right")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"{output.relative_to(ROOT)} from {path}")


if __name__ == "__main__":
    main()
