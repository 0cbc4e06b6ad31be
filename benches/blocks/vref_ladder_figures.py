# ============================================================================
# vref_ladder_figures.py   supply, start-up and device figures of the ladder
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from isocharge import lane, spice                                 # noqa: E402
from isocharge.measure import MeasureError                        # noqa: E402

VREF_CODES = (0, 31, 63)
VMID_CODES = (0, 8, 15)
STEP_START = 50e-9


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise MeasureError("a waveform needs matching time and value vectors of 3 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    return t, v


def step_shift(t, v, t_step):
    """Largest move from the mean level before t_step, static part included."""
    t, v = waveform(t, v)
    before = t < t_step
    if before.sum() < 2 or not np.any(~before):
        raise MeasureError("the run needs samples before and after the step")
    return float(np.max(np.abs(v - np.mean(v[before]))))


def static_shift(pairs):
    """Largest change over (level at VDD, level at 95%) pairs."""
    if not pairs:
        raise MeasureError("no static levels")
    shifts = [abs(float(low) - float(high)) for high, low in pairs]
    if not np.all(np.isfinite(shifts)):
        raise MeasureError("a static level is not finite")
    return max(shifts)


def settle_time(t, v, final, band):
    """Time after which v stays within band of final."""
    t, v = waveform(t, v)
    if not band > 0:
        raise MeasureError("the band must be positive")
    outside = np.abs(v - final) > band
    if outside[-1]:
        raise MeasureError(f"still {abs(v[-1] - final) * 1e3:.2f} mV from its final level "
                           f"at {t[-1] * 1e6:.2f} us")
    if not outside.any():
        return float(t[0])
    return float(t[np.nonzero(outside)[0][-1] + 1])


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    netlist = folder / "cells.spice"
    report = folder / "run.log"
    for path in (netlist, report):
        if not path.is_file():
            sys.exit(f"{path} is missing")

    cells = lane.subcircuits(netlist.read_text())
    if "vref_ladder" not in cells:
        sys.exit(f"{netlist} holds no vref_ladder")
    count = lane.count_devices(["xdut vref_ladder"], cells)
    if count <= 0:
        sys.exit("vref_ladder holds no transistor")

    names = [f"vref_code{c}_v" for c in VREF_CODES] + [f"vref_code{c}_low_v" for c in VREF_CODES]
    names += [f"vmid_code{c}_v" for c in VMID_CODES] + [f"vmid_code{c}_low_v" for c in VMID_CODES]
    names += ["lsb_mv", "vbg_v"]
    try:
        levels = spice.read_figures(report.read_text(), names)
        step = spice.read_wrdata(folder / "vref_ladder_step.txt")
        start = spice.read_wrdata(folder / "vref_ladder_start.txt")
    except spice.SimulationError as fault:
        sys.exit(str(fault))

    try:
        vref_static = static_shift([(levels[f"vref_code{c}_v"], levels[f"vref_code{c}_low_v"])
                                    for c in VREF_CODES])
        vmid_static = static_shift([(levels[f"vmid_code{c}_v"], levels[f"vmid_code{c}_low_v"])
                                    for c in VMID_CODES])
        vref_step = step_shift(step["time"], step["v(vref)"], STEP_START)
        vmid_step = step_shift(step["time"], step["v(vmid)"], STEP_START)
    except MeasureError as fault:
        sys.exit(f"supply step: {fault}")

    print(f"device_count = {count}")
    print(f"vref_static_supply_mv = {vref_static * 1e3:.4g}")
    print(f"vmid_static_supply_mv = {vmid_static * 1e3:.4g}")
    print(f"vref_step_supply_mv = {vref_step * 1e3:.4g}")
    print(f"vmid_step_supply_mv = {vmid_step * 1e3:.4g}")
    print(f"vref_supply_mv = {max(vref_static, vref_step) * 1e3:.4g}")
    print(f"vmid_supply_mv = {max(vmid_static, vmid_step) * 1e3:.4g}")

    # VREF at code 63 against half an LSB, VBG against the same band scaled
    # to its level; an unsettled start leaves its figure out, so its row fails
    band = 0.5 * levels["lsb_mv"] * 1e-3
    final = levels["vref_code63_v"]
    try:
        vref_start = settle_time(start["time"], start["v(vref)"], final, band)
        print(f"vref_start_us = {vref_start * 1e6:.4g}")
    except MeasureError as fault:
        print(f"vref start-up not settled: {fault}")
    try:
        vbg_start = settle_time(start["time"], start["v(vbg)"], levels["vbg_v"],
                                band * levels["vbg_v"] / final)
        print(f"vbg_start_us = {vbg_start * 1e6:.4g}")
    except MeasureError as fault:
        print(f"vbg start-up not settled: {fault}")


if __name__ == "__main__":
    main()
