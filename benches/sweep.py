#!/usr/bin/env python3
# ============================================================================
# sweep.py                 Saving and far-pad eye over PW and device sizes
# ============================================================================

import argparse
import importlib.util
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from isocharge import driver, measure, spice                      # noqa: E402

SPEC = importlib.util.spec_from_file_location("driver_bench", ROOT / "benches" / "driver.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

SIZES = {                    # label, dq_driver parameters
    "base": "",
    "sw12": "wsn=12u wsp=24u",
    "sw20": "wsn=20u wsp=40u",
    "out30": "wpu=30u wpd=12u",
    "out48": "wpu=48u wpd=20u",
    "drive07": "sdrive=0.7",
}


def far_eye(data, vdd, first):
    t = data["time"]
    bits = bench.STREAM[bench.PREAMBLE:bench.PREAMBLE + bench.SKIP + bench.PERIOD]
    return measure.eye_width(t, data["v(padf)"], vdd / 2, bench.UI,
                             first + bench.PREAMBLE * bench.UI, bits)


def point(corner, label, params, pw_code, far_load):
    waves = {}
    for rec in (1, 0):
        name = f"sweep_{label}_pw{pw_code}_rec{rec}"
        text = spice.deck(corner, f"driver sweep {label}, PW={pw_code}, REC={rec}",
                          bench.stream_deck(corner, rec, pw_code, f"{name}.txt", far_load, params))
        waves[rec] = bench.simulate(corner, name, text, f"{name}.txt")
    on = bench.evaluate(waves[1], corner.vdd)
    off = bench.evaluate(waves[0], corner.vdd)
    t0, t1 = on["span"]
    sn = driver.pulse_widths(on["gates"]["sn"], t0, t1)
    sp = driver.pulse_widths(on["gates"]["sp"], t0, t1)
    outputs = sorted(on["gates"]["pg"] + on["gates"]["ng"])
    return {
        "saving_pct": driver.saving_pct(on["energy"], off["energy"]),
        "eye_rec1_ui": far_eye(waves[1], corner.vdd, on["first"]),
        "eye_rec0_ui": far_eye(waves[0], corner.vdd, off["first"]),
        "conduction_ps": 0.5 * (sn.mean() + sp.mean()) * 1e12,
        "gap_min_ps": driver.least_gap(sorted(on["gates"]["sn"] + on["gates"]["sp"]),
                                       outputs) * 1e12,
        "store_mean_v": on["store"][2],
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", default="0-7", help="PW codes, as 1,2,5 or 0-7")
    parser.add_argument("--sizes", default="base", help="labels from SIZES, comma separated")
    parser.add_argument("--size-code", type=int, default=None,
                        help="PW code for the size points (the corner's own by default)")
    args = parser.parse_args()

    corner = spice.Corner.from_env()
    if "-" in args.codes:
        low, high = (int(x) for x in args.codes.split("-"))
        codes = list(range(low, high + 1))
    else:
        codes = [int(x) for x in args.codes.split(",")]
    labels = args.sizes.split(",")
    unknown = [label for label in labels if label not in SIZES]
    if unknown or any(not 0 <= code <= 7 for code in codes):
        raise spice.SimulationError(f"unknown sweep point {unknown or codes}")
    size_code = bench.PW_CODES.get(corner.process, 2) if args.size_code is None else args.size_code

    plan = [("base", "", code) for code in codes]
    plan += [(label, SIZES[label], size_code) for label in labels if label != "base"]
    far_load = bench.far_load_capacitance(corner)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(point, corner, label, params, code, far_load)
                for label, params, code in plan]
        results = [job.result() for job in jobs]

    for (label, _, code), figures in zip(plan, results):
        for name, value in figures.items():
            if not np.isfinite(value):
                raise spice.SimulationError(f"{label} PW {code}: {name} is not finite")
            print(f"{label}_pw{code}_{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as fault:
        print(f"sweep failed: {fault}", file=sys.stderr)
        sys.exit(1)
