#!/usr/bin/env python3
# ============================================================================
# driver.py                Recycling saving of the DQ driver on PRBS7
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from isocharge import measure, spice                              # noqa: E402
from isocharge.stimulus import (UI, PHASE_PERIOD, bit_source,     # noqa: E402
                                level_source, phase_sources)

CHANNEL = Path(__file__).resolve().parents[1] / "channel" / "interposer.spice"

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------

START = 1e-9                 # first rising edge of CK0
DATA_LEAD = 1.5 * UI         # D0..D3 change this long before their CK0 edge
PREAMBLE = 64
PERIOD = 127
SKIP = 4                     # PRBS bits before the energy window
TAIL = 8                     # bits after the window, for the pipeline
PW_CODE = 3
OFF_FRACTION = 0.1           # a gate within this share of VDD of its off rail is off

STREAM = measure.toggle(PREAMBLE, first=1) + (measure.prbs7(PERIOD) * 2)[:SKIP + PERIOD + TAIL]
STOP = START + len(STREAM) * UI

GATES = {                    # gate node, off rail (1 = VDD)
    "pg": ("xdrv.pg", 1),
    "ng": ("xdrv.ng", 0),
    "sn": ("xdrv.sn", 0),
    "sp": ("xdrv.sp", 1),
}
SUPPLIES = {                 # figure, source
    "load": "vsup_vdd",
    "predrive": "vsup_pre",
    "switchdrive": "vsup_sw",
    "recpulse": "vsup_rp",
}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_body(corner, rec, pw_code, wave, far_load):
    vdd = corner.vdd
    lines = [f".include {CHANNEL}"]

    # supplies
    for name in ("vdd", "pre", "sw", "rp", "ser", "pad", "far"):
        lines.append(f"vsup_{name} sup_{name} 0 {vdd:.4g}")

    # controls and phases
    lines += level_source("lo", "lo", 0.0) + level_source("hi", "hi", vdd)
    lines += level_source("vref", "vref", vdd / 2)
    for bit in range(3):
        lines += level_source(f"pw{bit}", f"pw{bit}", vdd * ((pw_code >> bit) & 1))
    lines += level_source("rec", "rec", vdd * rec) + level_source("oe", "oe", vdd)
    lines += phase_sources(vdd, START)

    # transmitter
    for index in range(4):
        lines += bit_source(f"d{index}", f"d{index}", STREAM[index::4], vdd,
                            START - DATA_LEAD, PHASE_PERIOD)
    lines += [
        "xser d0 d1 d2 d3 ck0 ck90 ck180 ck270 dcur dnxt sup_ser 0 ser4",
        "xrp dcur dnxt ck0 ck90 ck180 ck270 pw0 pw1 pw2 rec oe up dn swn swpb sup_rp 0 recpulse",
        "xdrv up dn swn swpb padn sup_vdd sup_pre sup_sw 0 dq_driver",
        "xesdn padn sup_pad 0 pad_esd",
    ]

    # channel, aggressors quiet and held low at the near end
    lines += [
        "xline a1n padn a2n a1f padf a2f interposer",
        "ra1n a1n 0 100",
        "ra2n a2n 0 100",
        "xesda1n a1n sup_pad 0 pad_esd",
        "xesda2n a2n sup_pad 0 pad_esd",
    ]

    # far pads: the victim's with an idle driver and two slicer inputs (clock
    # low), the quiet aggressors' with a capacitor stand-in of the same load
    lines += [
        "xesd_padf padf sup_far 0 pad_esd",
        "xidle_padf lo lo lo hi padf sup_far sup_far sup_far 0 dq_driver",
        "xsa_even padf vref lo lo lo lo lo lo lo lo q_even qb_even sup_far 0 strongarm",
        "xsa_odd padf vref lo lo lo lo lo lo lo lo q_odd qb_odd sup_far 0 strongarm",
    ]
    for pad in ("a1f", "a2f"):
        lines += [f"xesd_{pad} {pad} sup_far 0 pad_esd",
                  f"cstandin_{pad} {pad} 0 {far_load * 1e15:.2f}f"]

    probes = ["v(dcur)", "v(padn)", "v(padf)", "v(xdrv.store)"]
    probes += [f"v({node})" for node, _ in GATES.values()]
    for source in SUPPLIES.values():
        probes += [f"v({source.replace('vsup_', 'sup_')})", f"i({source})"]
    lines += [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "option numdgt=8",
        f"tran 20p {STOP:.6e}",
        f"wrdata {wave} " + " ".join(probes),
        ".endc",
    ]
    return "\n".join(lines)


def far_load_capacitance(corner):
    """Idle driver and two slicer inputs at mid-rail, for the aggressors' stand-in."""
    vdd = corner.vdd
    body = "\n".join([
        f"vsup sup 0 {vdd:.4g}",
        f"vref vref 0 {vdd / 2:.4g}",
        f"vpad pad 0 dc {vdd / 2:.4g} ac 1",
        "xidle 0 0 0 sup pad sup sup sup 0 dq_driver",
        "xsa_even pad vref 0 0 0 0 0 0 0 0 qe qeb sup 0 strongarm",
        "xsa_odd pad vref 0 0 0 0 0 0 0 0 qo qob sup 0 strongarm",
        ".control",
        "ac lin 1 640e6 640e6",
        "let far_f = -imag(i(vpad))/(2*pi*640e6)",
        'echo "far_load_f = $&far_f"',
        ".endc",
    ])
    report = spice.run(corner, "driver_farcap", spice.deck(corner, "far-pad load", body))
    value = spice.read_figures(report, ["far_load_f"])["far_load_f"]
    if not 10e-15 < value < 1e-12:
        raise spice.SimulationError(f"far-pad load of {value:g} F is implausible")
    return value


def simulate(corner, rec, pw_code, far_load):
    name = f"driver_rec{rec}"
    wave = f"{name}.txt"
    text = spice.deck(corner, f"dq_driver recycling bench, REC={rec}, PW={pw_code}",
                      deck_body(corner, rec, pw_code, wave, far_load))
    spice.run(corner, name, text, outputs=[wave])
    return spice.read_wrdata(corner.workdir / wave)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def bit_phase(t, dcur, vdd):
    """Offset of the DCUR bit boundaries from START, modulo one UI."""
    edges = measure.crossings(t, dcur, vdd / 2)
    edges = edges[edges > START + PREAMBLE * UI / 2]
    if edges.size < 16:
        raise spice.SimulationError("DCUR hardly toggles")
    angle = 2 * np.pi * (edges - START) / UI
    phase = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * UI
    return phase % UI


def align(t, dcur, vdd):
    """Time at which stream bit 0 starts on DCUR, from the bits themselves."""
    phase = bit_phase(t, dcur, vdd)
    first = START + phase
    count = int((t[-1] - first) / UI) - 1
    samples = np.interp(first + (np.arange(count) + 0.5) * UI, t, dcur)
    received = (samples > vdd / 2).astype(int)
    errors, compared, lag = measure.compare_bits(received, STREAM, min_overlap=PERIOD)
    if errors:
        raise spice.SimulationError(f"DCUR carries {errors} wrong bits of {compared}")
    return first - lag * UI


def on_intervals(t, v, vdd, off_rail):
    """Intervals in which a gate is away from its off rail by more than the threshold."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    level = OFF_FRACTION * vdd if off_rail == 0 else (1 - OFF_FRACTION) * vdd
    on = v > level if off_rail == 0 else v < level
    starts = [t[0]] if on[0] else []
    ends = []
    for index in np.nonzero(on[1:] != on[:-1])[0]:
        v0, v1 = v[index], v[index + 1]
        time = t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])
        (starts if on[index + 1] else ends).append(time)
    if on[-1]:
        ends.append(t[-1])
    return list(zip(starts, ends))


def least_gap(switch, output):
    """Least separation between any switch interval and any output interval.

    An overlap counts as a negative gap.
    """
    if not switch or not output:
        raise measure.MeasureError("no switch pulse or no output-device interval")
    best = None
    for a, b in switch:
        for x, y in output:
            if y <= a:
                gap = a - y
            elif x >= b:
                gap = x - b
            else:
                gap = -(min(b, y) - max(a, x))
            best = gap if best is None else min(best, gap)
    return best


def window_of(data, t0, t1):
    t = data["time"]
    keep = (t >= t0) & (t <= t1)
    return {name: values[keep] for name, values in data.items()}


def energies(data, t0, t1):
    t = data["time"]
    split = {}
    for figure, source in SUPPLIES.items():
        node = source.replace("vsup_", "sup_")
        joules = measure.supply_energy(t, data[f"v({node})"], data[f"i({source})"], t0, t1)
        split[figure] = joules / PERIOD * 1e12
    return split


def evaluate(data, vdd):
    t = data["time"]
    first = align(t, data["v(dcur)"], vdd)
    t0 = first + SKIP * UI + PREAMBLE * UI
    t1 = t0 + PERIOD * UI
    if t1 > t[-1]:
        raise spice.SimulationError("the run ends before the energy window")
    result = {"energy": energies(data, t0, t1)}
    part = window_of(data, t0, t1)
    store = part["v(xdrv.store)"]
    result["store"] = (float(store.min()), float(store.max()),
                       measure.window_integral(t, data["v(xdrv.store)"], t0, t1) / (t1 - t0))
    gates = {name: on_intervals(part["time"], part[f"v({node})"], vdd, rail)
             for name, (node, rail) in GATES.items()}
    result["gates"] = gates
    return result


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pw", type=int, default=PW_CODE)
    args = parser.parse_args()

    corner = spice.Corner.from_env()
    vdd = corner.vdd
    far_load = far_load_capacitance(corner)
    on = evaluate(simulate(corner, 1, args.pw, far_load), vdd)
    off = evaluate(simulate(corner, 0, args.pw, far_load), vdd)

    if off["gates"]["sn"] or off["gates"]["sp"]:
        raise spice.SimulationError("the switch turned on with REC low")

    total_on = on["energy"]["load"] + on["energy"]["predrive"] + on["energy"]["switchdrive"]
    total_off = off["energy"]["load"] + off["energy"]["predrive"] + off["energy"]["switchdrive"]
    if not total_off > 0:
        raise spice.SimulationError("no driver energy with REC low")
    saving = (total_off - total_on) / total_off * 100

    gates = on["gates"]
    switch = gates["sn"] + gates["sp"]
    outputs = gates["pg"] + gates["ng"]
    gap = least_gap(sorted(switch), sorted(outputs))

    figures = {
        "saving_pct": saving,
        "driver_pj_on": total_on,
        "driver_pj_off": total_off,
    }
    for name in SUPPLIES:
        figures[f"{name}_pj_on"] = on["energy"][name]
        figures[f"{name}_pj_off"] = off["energy"][name]
    figures["store_min_v"], figures["store_max_v"], figures["store_mean_v"] = on["store"]
    figures["gap_min_ps"] = gap * 1e12
    figures["gap_threshold_pct"] = OFF_FRACTION * 100
    figures["pw_code"] = args.pw
    figures["far_standin_ff"] = far_load * 1e15
    figures["bits"] = PERIOD

    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as fault:
        print(f"driver bench failed: {fault}", file=sys.stderr)
        sys.exit(1)
