#!/usr/bin/env python3
# ============================================================================
# sweep.py                 Driver energy against far-pad eye over PW
# ============================================================================

import argparse
import csv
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
TABLE = "sweep.csv"
COLUMNS = ("label", "pw", "rec", "driver_pj", "load_pj", "predrive_pj", "switchdrive_pj",
           "recpulse_pj", "swing_v", "eye_ui", "eye_vertical_mv", "saving_pct",
           "saving_same_code_pct", "cost_mismatch_pct")


def parse_codes(text):
    if "-" in text:
        low, high = (int(x) for x in text.split("-"))
        return list(range(low, high + 1))
    return [int(x) for x in text.split(",")]


def case_row(label, code, rec, run):
    energy = run["energy"]
    return {"label": label, "pw": code, "rec": rec,
            "driver_pj": driver.driver_energy(energy),
            "load_pj": energy["load"], "predrive_pj": energy["predrive"],
            "switchdrive_pj": energy["switchdrive"], "recpulse_pj": energy["recpulse"],
            "swing_v": run["swing"], "eye_ui": run["eye"]["width_ui"],
            "eye_vertical_mv": run["eye"]["vertical_v"] * 1e3}


def switch_figures(run):
    """Conduction, least gap and store with REC high; raises where a switch never turns on."""
    gates = run["gates"]
    t0, t1 = run["span"]
    sn = driver.pulse_widths(gates["sn"], t0, t1)
    sp = driver.pulse_widths(gates["sp"], t0, t1)
    outputs = sorted(gates["pg"] + gates["ng"])
    return {"sn_conduction_ps": sn.mean() * 1e12, "sp_conduction_ps": sp.mean() * 1e12,
            "gap_min_ps": driver.least_gap(sorted(gates["sn"] + gates["sp"]), outputs) * 1e12,
            "store_mean_v": run["store"][2]}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", default="0-7", help="PW codes, as 1,2,5 or 0-7")
    parser.add_argument("--sizes", default="base", help="labels from SIZES, comma separated")
    parser.add_argument("--size-code", type=int, default=4,
                        help="PW code of the size points other than base")
    args = parser.parse_args()

    corner = spice.Corner.from_env()
    vdd = corner.vdd
    codes = parse_codes(args.codes)
    labels = args.sizes.split(",")
    unknown = [label for label in labels if label not in SIZES]
    if unknown or any(not 0 <= code <= 7 for code in codes + [args.size_code]):
        raise spice.SimulationError(f"unknown sweep point {unknown or codes}")

    # every size gets its own REC-low reference at the shortest window
    plan = {}
    for label in labels:
        for code in (codes if label == "base" else [args.size_code]):
            plan[(label, code, 1)] = None
            plan[(label, code, 0)] = None
        plan[(label, bench.SHORTEST, 0)] = None
    far_load = bench.far_load_capacitance(corner)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {key: pool.submit(bench.stream_run, corner, f"sweep_{key[0]}_pw{key[1]}_rec{key[2]}",
                                 key[2], key[1], far_load, SIZES[key[0]])
                for key in plan}
        waves = {key: job.result() for key, job in jobs.items()}

    # a point that cannot be measured is reported, and the others still print
    runs, failures = {}, []
    for key, wave in waves.items():
        try:
            runs[key] = bench.evaluate(wave, vdd, swing_required=False)
        except measure.MeasureError as fault:
            failures.append(f"{key[0]}_pw{key[1]}_rec{key[2]}: {fault}")

    rows = []
    for label in labels:
        reference = runs.get((label, bench.SHORTEST, 0))
        for code in (codes if label == "base" else [args.size_code]):
            on, off = runs.get((label, code, 1)), runs.get((label, code, 0))
            if reference is None or on is None or off is None:
                continue
            for rec, run in ((1, on), (0, off)):
                rows.append(case_row(label, code, rec, run))
            prefix = f"{label}_pw{code}"
            try:
                if not np.isfinite(on["swing"] + off["swing"] + reference["swing"]):
                    raise measure.MeasureError("a far pad does not turn after every bit, "
                                               "so its swing is not defined")
                equal = driver.equal_swing_saving(on["energy"], reference["energy"], off["energy"],
                                                  on["swing"], reference["swing"], off["swing"])
                figures = {"saving_pct": equal["saving_pct"],
                           "saving_same_code_pct": driver.saving_pct(on["energy"], off["energy"]),
                           "cost_mismatch_pct": equal["cost_mismatch_pct"]}
                rows[-2].update(figures)
                figures.update(switch_figures(on))
            except measure.MeasureError as fault:
                failures.append(f"{prefix}: {fault}")
                figures = {}
            for row in rows[-2:]:
                for name in COLUMNS[3:11]:
                    figures[f"{name}_rec{row['rec']}"] = row[name]
            for name, value in figures.items():
                if np.isfinite(value):
                    print(f"{prefix}_{name} = {value:.6g}", flush=True)

    with open(corner.workdir / TABLE, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(rows)
    print(f"sweep table written to {corner.workdir / TABLE}")
    if failures:
        raise measure.MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as fault:
        print(f"sweep failed: {fault}", file=sys.stderr)
        sys.exit(1)
