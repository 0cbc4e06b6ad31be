#!/usr/bin/env python3
# ============================================================================
# plot_train.py            Makes train_tt.png from a training run on the model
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

OUTPUT = Path(__file__).resolve().parent / "train_tt.png"


def read_trace(path):
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        sys.exit(f"{path} holds no trace")
    columns = {}
    for index, name in enumerate(names):
        values = [row[index] for row in rows]
        try:
            columns[name] = np.array([float(value) for value in values])
        except ValueError:
            columns[name] = np.array(values)
    return columns


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / "tests/cases/model_params_tt.txt"))
    parser.add_argument("--seed", type=int, default=3)
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--workdir", default=str(ROOT / "build/model_train"))
    args = parser.parse_args()

    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()
    model_flow.read_params(params)
    executable = model_flow.build_harness(workdir)
    trace = workdir / "train_trace.txt"
    figures = model_flow.train(executable, params, workdir, args.seed, trace=trace)
    for name in ("train_word_clocks", "pw_code", "delay_code", "vref_code", "srx_trim", "eye_width_ui",
                 "margin_ui", "cal_failed"):
        print(f"{name} = {figures[name]:g}")

    data = read_trace(trace)
    clocks = data["word_clock"]
    figure, (codes, errors) = plt.subplots(2, 1, figsize=(7.5, 5.5), sharex=True)
    codes.step(clocks, data["delay_code"], where="post", label="delay code")
    codes.step(clocks, data["vref_code"], where="post", label="VREF code")
    codes.step(clocks, 8 * data["pw_code"], where="post", label="PW code x 8")
    codes.set_ylabel("code")
    codes.set_ylim(-2, 66)
    codes.legend(loc="upper right", fontsize=8)
    codes.grid(alpha=0.3)
    rate = np.divide(data["errors"], np.maximum(data["decisions"], 1))
    errors.semilogy(clocks, np.maximum(rate, 1e-5), ".", markersize=2)
    errors.set_ylabel("errors per decision (none at 1e-5)")
    errors.set_xlabel("word clocks after reset")
    errors.set_ylim(5e-6, 1.5)
    errors.grid(alpha=0.3)
    for axis in (codes, errors):
        axis.axvline(figures["train_word_clocks"], color="k", linestyle=":", linewidth=1)
    figure.suptitle(f"Training on the slice model (seed {args.seed}), parameters {params.name}, "
                    f"trained after {figures['train_word_clocks']:.0f} word clocks", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=120)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
