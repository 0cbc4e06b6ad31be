#!/usr/bin/env python3
# ============================================================================
# plot_sweep.py            Makes sweep_tt.png from the driver sweep's table
# ============================================================================

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

OUTPUT = Path(__file__).resolve().parent / "sweep_tt.png"
COLUMNS = ("pw", "rec", "driver_pj", "eye_ui", "eye_vertical_mv")


def read_table(path):
    """Rows of the base size from sweep.csv, each column as a number."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    missing = [name for name in COLUMNS if name not in rows[0]]
    if missing:
        raise SystemExit(f"{path} lacks the columns {', '.join(missing)}")
    table = []
    for row in rows:
        if row.get("label", "base") != "base":
            continue
        try:
            table.append({name: float(row[name]) for name in COLUMNS})
        except ValueError:
            raise SystemExit(f"{path} holds a value that is not a number: {row}") from None
    if not table:
        raise SystemExit(f"{path} holds no base-size rows")
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="sweep.csv in the sweep's run folder")
    parser.add_argument("--run", required=True, help="the run that made the table, for the title")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args()

    table = read_table(args.table)
    figure, (horizontal, vertical) = plt.subplots(1, 2, figsize=(7.5, 3.4), sharey=True)
    for rec, marker, label in ((1, "o", "REC high"), (0, "s", "REC low")):
        points = sorted((row for row in table if row["rec"] == rec), key=lambda row: row["pw"])
        energy = [row["driver_pj"] for row in points]
        for axis, key in ((horizontal, "eye_ui"), (vertical, "eye_vertical_mv")):
            axis.plot([row[key] for row in points], energy, marker=marker, label=label)
            for row in points:
                axis.annotate(f"{row['pw']:.0f}", (row[key], row["driver_pj"]), fontsize=7,
                              xytext=(3, 3), textcoords="offset points")
    horizontal.set_xlabel("far-pad eye at VDD/2 (UI)")
    vertical.set_xlabel("far-pad vertical eye (mV)")
    horizontal.set_ylabel("dq_driver energy (pJ/b)")
    for axis in (horizontal, vertical):
        axis.grid(alpha=0.3)
    horizontal.legend(fontsize=8)
    figure.suptitle(f"Driver energy against far-pad eye, PW codes labelled\n{args.run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=110)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
