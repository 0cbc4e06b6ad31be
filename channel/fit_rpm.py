#!/usr/bin/env python3
# ============================================================================
# fit_rpm.py               Resistance per mm for 2.0 dB loss
# ============================================================================

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

LADDER = Path(__file__).resolve().parent / "interposer.spice"
DEFAULT = re.compile(r"(?m)^(\.subckt\s+interposer(?:_strobe)?\s[^\n]*\brpm=)([0-9.eE+-]+)")
NOTE = re.compile(r"(?m)^\* [0-9.]+ fF with [0-9.]+ uS, and channel/fit_rpm.py solved [0-9.]+ ohm/mm from it\.$")
FIGURE = re.compile(r"(?m)^\s*(far_cap_ff|far_g_us|loss_db)\s*=\s*(\S+)")


# ----------------------------------------------------------------------------
# Ladder model
# ----------------------------------------------------------------------------

DECK = """fit_rpm ladder
.include {ladder}
VNEAR vn 0 dc 0 ac 1
RA1   a1n 0 100
RA2   a2n 0 100
CN1   a1n 0 {near_cap}f
CN2   a2n 0 {near_cap}f
XLINE a1n vn a2n a1f vf a2f interposer rpm={rpm}
CF1   a1f 0 {far_cap}f
CFV   vf  0 {far_cap}f
CF2   a2f 0 {far_cap}f
RF1   a1f 0 {far_r}
RFV   vf  0 {far_r}
RF2   a2f 0 {far_r}
.control
ac lin 1 640meg 640meg
let model_loss = -db(v(vf) / v(vn))
print model_loss
.endc
.end
"""


def model_loss(rpm, load, near_cap, folder):
    far_cap, far_g = load
    far_r = 1e6 / far_g if far_g > 0 else 1e12
    deck = Path(folder) / "fit.sp"
    deck.write_text(DECK.format(ladder=LADDER, rpm=rpm, far_cap=far_cap, far_r=far_r, near_cap=near_cap))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    found = re.search(r"(?m)^model_loss\s*=\s*(\S+)", done.stdout)
    if done.returncode != 0 or not found:
        raise RuntimeError(f"ngspice failed at rpm {rpm}:\n{done.stdout[-1500:]}{done.stderr[-500:]}")
    return float(found[1])


def solve(target, load, near_cap, offset, folder, low=10.0, high=400.0):
    # loss rises monotonically with rpm, so bisect
    if not model_loss(low, load, near_cap, folder) + offset < target < model_loss(high, load, near_cap, folder) + offset:
        raise RuntimeError(f"no rpm between {low} and {high} ohm/mm gives {target} dB")
    for _ in range(40):
        middle = (low + high) / 2
        if model_loss(middle, load, near_cap, folder) + offset < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Solve the interposer rpm for the loss target from the measured far-pad load.")
    parser.add_argument("--log", type=Path, help="channel bench run.log to read far_cap_ff and loss_db from")
    parser.add_argument("--far-cap-ff", type=float, help="measured far-pad capacitance (fF)")
    parser.add_argument("--far-g-us", type=float, help="measured far-pad conductance at 640 MHz (uS)")
    parser.add_argument("--loss-db", type=float, help="bench loss at the rpm now in interposer.spice (dB)")
    parser.add_argument("--near-cap-ff", type=float, help="aggressor near-pad load (fF), the far-pad load if not given")
    parser.add_argument("--target", type=float, default=2.0, help="loss target at 640 MHz (dB)")
    parser.add_argument("--write", action="store_true", help="write the fitted default into interposer.spice")
    options = parser.parse_args()

    figures = {}
    if options.log:
        figures = {name: float(value) for name, value in FIGURE.findall(options.log.read_text(errors="replace"))}
    far_cap = options.far_cap_ff if options.far_cap_ff is not None else figures.get("far_cap_ff")
    far_g = options.far_g_us if options.far_g_us is not None else figures.get("far_g_us", 0.0)
    bench_loss = options.loss_db if options.loss_db is not None else figures.get("loss_db")
    if far_cap is None:
        parser.error("give --far-cap-ff or a --log that holds far_cap_ff")

    near_cap = far_cap if options.near_cap_ff is None else options.near_cap_ff
    text = LADDER.read_text()
    current = float(DEFAULT.search(text)[2])
    with tempfile.TemporaryDirectory() as folder:
        load = (far_cap, far_g)
        offset = 0.0
        if bench_loss is not None:
            # What the capacitor and conductance miss of the cells is carried as an offset.
            offset = bench_loss - model_loss(current, load, near_cap, folder)
        rpm = solve(options.target, load, near_cap, offset, folder)

    print(f"far_cap_ff     = {far_cap:.2f}")
    print(f"far_g_us       = {far_g:.2f}")
    print(f"model_offset   = {offset:.4f} dB")
    print(f"rpm_now        = {current:g}")
    print(f"rpm_fitted     = {rpm:.1f}")
    if options.write:
        note = f"* {far_cap:.1f} fF with {far_g:.1f} uS, and channel/fit_rpm.py solved {rpm:.1f} ohm/mm from it."
        text = DEFAULT.sub(lambda match: f"{match[1]}{rpm:.1f}", text)
        LADDER.write_text(NOTE.sub(note, text))
        print(f"wrote rpm={rpm:.1f} into {LADDER.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
