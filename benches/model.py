#!/usr/bin/env python3
# ============================================================================
# model.py                 Logic trained on the slice model at a corner
# ============================================================================

import argparse
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from isocharge import measure, model_flow, spice                  # noqa: E402

RUN_PARAMS = "build/signoff/isocharge_dq*/spec/model/tt/model_params.txt"
CASE_PARAMS = ROOT / "tests/cases/model_params_tt.txt"
COMMITTED = "tests/cases/model_params_{corner}.txt"
CORNERS = ("tt", "ss", "ff")


def show(name, value):
    print(f"{name} = {value:.6g}")


def newest_params():
    """Parameters of the newest model bench run at tt, else the committed ones."""
    found = sorted(ROOT.glob(RUN_PARAMS), key=lambda path: path.stat().st_mtime)
    return found[-1] if found else CASE_PARAMS


def plot(script, args):
    params = args.params or newest_params()
    command = [sys.executable, str(ROOT / "doc/figures" / script), "--params", str(params),
               "--seed", str(args.seed)]
    return subprocess.run(command).returncode


def store_params(folder):
    """Copy each corner's fresh parameters from a model bench run folder into tests/cases."""
    sources = {corner: Path(folder) / corner / "model_params.txt" for corner in CORNERS}
    missing = [str(path) for path in sources.values() if not path.is_file()]
    if missing:
        raise model_flow.CellMissing("no parameters in " + ", ".join(missing))
    for corner, source in sources.items():
        shutil.copyfile(source, ROOT / COMMITTED.format(corner=corner))
        print(f"{source} -> {COMMITTED.format(corner=corner)}")


def stale_count(fresh, corner):
    """Parameters that differ from the committed file of the corner, listed on stderr."""
    committed = ROOT / COMMITTED.format(corner=corner)
    if not committed.is_file():
        print(f"model: no committed parameters {committed.name}, so every one is stale", file=sys.stderr)
        return len(model_flow.read_params(fresh))
    stale = model_flow.stale_params(fresh, committed)
    if stale:
        print(f"model: {len(stale)} parameters differ from {committed.name}: " + " ".join(stale),
              file=sys.stderr)
    return len(stale)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1,
                        help="ngspice runs at once, or compilers for --harness")
    parser.add_argument("--seed", type=int, default=3)
    parser.add_argument("--ramp-words", type=int, default=200000)
    parser.add_argument("--train", action="store_true", help="plot a training run on the model")
    parser.add_argument("--drift", action="store_true", help="plot a drift run on the model")
    parser.add_argument("--params", help="parameter file for --train and --drift")
    parser.add_argument("--harness", metavar="FOLDER",
                        help="build the logic and the model into FOLDER for the benches")
    parser.add_argument("--store-params", metavar="FOLDER",
                        help="copy FOLDER/{tt,ss,ff}/model_params.txt of a model bench run into tests/cases")
    args = parser.parse_args()

    if args.store_params:
        store_params(args.store_params)
        return

    if args.harness:
        Path(args.harness).mkdir(parents=True, exist_ok=True)
        executable = model_flow.build_harness(args.harness, jobs=args.jobs)
        print(f"{executable} built; the benches take it through {model_flow.HARNESS_VARIABLE}")
        return

    if args.train or args.drift:
        status = plot("plot_train.py", args) if args.train else 0
        if args.drift and status == 0:
            status = plot("plot_drift.py", args)
        sys.exit(status)

    corner = spice.Corner.from_env()
    workdir = Path(corner.workdir)
    begin = time.monotonic()

    # block measurements
    blocks = model_flow.measure_blocks(corner, None, args.jobs)
    params_path = workdir / "model_params.txt"
    model_flow.write_params(params_path, blocks["params"], corner, blocks["pw_code_measured"],
                            blocks["missing"], blocks["notes"])
    for name, value in model_flow.block_figures(blocks).items():
        show(f"block_{name}", value)
    show("block_minutes", (time.monotonic() - begin) / 60)
    if blocks["missing"]:
        raise model_flow.CellMissing("not measured: " + "; ".join(blocks["missing"]))

    # training, with the channel measured again if the logic picks another PW code
    start = time.monotonic()
    codes, figures, blocks, executable, params_path = model_flow.find_codes_from(
        corner, blocks, args.seed)
    show("train_minutes", (time.monotonic() - start) / 60)

    # drift, with the channel measured again if it trains at another PW code
    start = time.monotonic()
    drift, drift_params = model_flow.drift_at_its_code(corner, blocks, executable, params_path,
                                                       args.seed, args.ramp_words)
    show("drift_minutes", (time.monotonic() - start) / 60)

    show("train_word_clocks", figures["train_word_clocks"])
    show("drift_margin_ui", drift["drift_margin_ui"])
    show("margin_after_step_ui", drift["margin_after_step_ui"])
    for term in ("half_eye", "strobe_step", "vref_step", "vmid_step"):
        show(f"drift_{term}_ui", drift[f"drift_{term}_ui"])
    show("drift_pw_code", drift["pw_code"])
    show("drift_channel_pw_code", model_flow.read_params(drift_params)["channel_pw_code"][0])
    show("params_stale", stale_count(params_path, corner.name))
    show("eye_width_ui", codes["eye_width_ui"])
    show("trained_margin_ui", figures["margin_ui"])
    show("pw_code", codes["pw_code"])
    show("delay_code", codes["delay_code"])
    show("vref_code", codes["vref_code"])
    show("vmid_code", codes["vmid_code"])
    show("srx_trim", codes["srx_trim"])
    for k, trim in enumerate(codes["slicer_trims"]):
        show(f"slicer_trim_{k}", trim)
    show("cal_failed", figures["cal_failed"])
    show("ber_estimate_log10", model_flow.ber_estimate_log10(drift["drift_margin_ui"]))
    show("noise_sigma_mv", model_flow.NOISE_SIGMA_V * 1e3)
    show("jitter_sigma_ps", model_flow.JITTER_SIGMA_PS)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as fault:
        print(f"model bench failed: {fault}", file=sys.stderr)
        sys.exit(1)
