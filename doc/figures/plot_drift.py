#!/usr/bin/env python3
# ============================================================================
# plot_drift.py            Makes drift_tt.png from a drift run on the model
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from isocharge import model_flow                               # noqa: E402
from plot_train import read_trace                              # noqa: E402

OUTPUT = Path(__file__).resolve().parent / "drift_tt.png"
LIMIT_UI = 0.2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / "tests/cases/model_params_tt.txt"))
    parser.add_argument("--seed", type=int, default=3)
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--workdir", default=str(ROOT / "build/model_drift"))
    args = parser.parse_args()

    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()
    model_flow.read_params(params)
    executable = model_flow.build_harness(workdir)
    trace = workdir / "drift_trace.txt"
    figures = model_flow.drift(executable, params, workdir, args.seed, trace=trace)
    for name in ("drift_margin_ui", "margin_after_step_ui", "train_word_clocks", "delay_code",
                 "vref_code"):
        print(f"{name} = {figures[name]:g}")

    data = read_trace(trace)
    ramp = data["phase"] == "drift"
    clocks = data["word_clock"][ramp] - data["word_clock"][ramp][0]
    # retraining windows probe the eye edges, so only live sampling is drawn
    live = data["rx_valid"][ramp] == 1
    live_margin = np.where(live, data["margin_ui"][ramp], np.nan)
    live_code = np.where(live, data["delay_code"][ramp], np.nan)
    figure, (margin, codes) = plt.subplots(2, 1, figsize=(7.5, 5.5), sharex=True)
    margin.plot(clocks, live_margin, linewidth=1, label="margin to the nearer edge")
    margin.axhline(LIMIT_UI, color="r", linestyle="--", linewidth=1, label="limit")
    margin.set_ylabel("margin (UI)")
    margin.legend(loc="lower left", fontsize=8)
    margin.grid(alpha=0.3)
    supply = margin.twinx()
    supply.plot(clocks, data["vdd_rx_v"][ramp], color="gray", linewidth=0.8)
    supply.set_ylabel("receiving die VDD (V)", color="gray")
    codes.step(clocks, live_code, where="post", label="delay code")
    codes.set_ylabel("delay code")
    codes.set_xlabel("word clocks into the 0 to 105 C ramp")
    codes.grid(alpha=0.3)
    heat = codes.twinx()
    heat.plot(clocks, data["temp_c"][ramp], color="gray", linewidth=0.8)
    heat.set_ylabel("temperature (C)", color="gray")
    figure.suptitle(f"Drift on the slice model (seed {args.seed}), parameters {params.name}, "
                    f"least margin {figures['drift_margin_ui']:.3f} UI", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=120)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
