# ============================================================================
# model_flow.py            Block measurements and runs of the slice model
# ============================================================================

import hashlib
import math
import os
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

from isocharge import measure, spice
from isocharge.stimulus import (EDGE, PHASE_PERIOD, SOURCE_OHMS, UI, bit_source,
                                level_source, phase_sources)

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "channel" / "interposer.spice"
MODEL_DIR = ROOT / "model"
RTL_DIR = ROOT / "rtl"
MODEL_SOURCES = ["rnm_pkg.sv", "dq_driver_rnm.sv", "channel_rnm.sv", "receiver_rnm.sv",
                 "slice_rnm.sv"]

UI_PS = UI * 1e12
STEP = 10e-12
START = 1e-9                       # first rising edge of CK0

# Assumed, because ngspice devices are silent in transient and the slicer's
# mismatch run does not feed this flow. Every error-rate figure of the model
# is an estimate under these numbers.
NOISE_SIGMA_V = 1.0e-3             # input-referred noise of a slicer decision, rms
JITTER_SIGMA_PS = 3.0              # random jitter of a sampling instant, rms
OFFSET_SIGMA_V = 10e-3             # slicer offset before trim, one sigma

# Training holds the supply and the temperature at the corner's, where the
# model multiplies the supply and temperature coefficients and the regulator's
# time constant by a zero change. A training-only parameter file therefore
# carries this value for them, and it can't run drift.
DRIFT_DEFAULT = 0.0

# Internal node probed for the store, the only name below the cells' ports
STORE_NODE = "store"

KIT_DEVICE = re.compile(r"\b(sg13_lv_nmos|sg13_lv_pmos|sg13_hv_nmos|sg13_hv_pmos|npn13G2\w*|"
                        r"cap_cmim|rppd|rhigh|rsil|diodevdd_\w+|diodevss_\w+|dantenna|dpantenna)\b",
                        re.IGNORECASE)


class CellMissing(spice.SimulationError):
    pass


# ----------------------------------------------------------------------------
# Netlist and instances
# ----------------------------------------------------------------------------

class Netlist:
    """Subcircuits of the corner's netlist, so that decks wire cells by port name."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise spice.SimulationError(f"{self.path} is missing")
        self.cells = {}
        current = None
        lines = []
        for raw in self.path.read_text(errors="replace").splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            words = line.split()
            if not words or line.startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = words[1].lower()
                self.cells[current] = {"ports": ports, "body": []}
            elif keyword == ".ends":
                current = None
            elif current is not None:
                self.cells[current]["body"].append(line)

    def ports(self, cell):
        if cell.lower() not in self.cells:
            raise CellMissing(f"{cell} is not in {self.path.name}")
        return self.cells[cell.lower()]["ports"]

    def has_devices(self, cell, seen=None):
        """True when the cell, or a cell it instantiates, holds a kit device."""
        seen = set() if seen is None else seen
        name = cell.lower()
        if name not in self.cells or name in seen:
            return False
        seen.add(name)
        for line in self.cells[name]["body"]:
            if KIT_DEVICE.search(line.split("$")[0]):
                return True
            words = line.split("$")[0].split()
            if words and words[0][0] in "xX":
                children = [word for word in words[1:] if "=" not in word]
                if children and self.has_devices(children[-1], seen):
                    return True
        return False

    def require(self, cell):
        if not self.has_devices(cell):
            raise CellMissing(f"{cell} holds no kit device in this netlist, so it is not built yet")

    def instance(self, name, cell, nets):
        """An instance line; every port must have a net, matched without case."""
        table = {key.upper(): value for key, value in nets.items()}
        missing = [port for port in self.ports(cell) if port.upper() not in table]
        if missing:
            raise spice.SimulationError(f"{cell} ports {' '.join(missing)} have no net in {name}")
        return f"x{name} " + " ".join(table[port.upper()] for port in self.ports(cell)) + f" {cell}"


def thermometer_nets(prefix):
    nets = {f"T{k}": f"{prefix}{k}" for k in range(63)}
    nets.update({f"TB{k}": f"{prefix}b{k}" for k in range(63)})
    return nets


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def crossings(t, v, level, direction):
    """Crossings of a level in one direction (+1 rising, -1 falling)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise measure.MeasureError("waveform needs sorted, equal time and value arrays")
    if direction not in (1, -1):
        raise measure.MeasureError("direction must be +1 or -1")
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == (direction > 0)]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def step_response(t, v, edge, length, step):
    """Change of v after an edge, sampled every step from the edge on."""
    t = np.asarray(t, dtype=float)
    if edge < t[0] or edge + length > t[-1]:
        raise measure.MeasureError(f"response at {edge:.4e} s runs outside the wave")
    samples = edge + np.arange(int(round(length / step))) * step
    return np.interp(samples, t, v) - np.interp(edge, t, v)


def slope_at(t, v, when, span=10e-12):
    return (np.interp(when + span, t, v) - np.interp(when - span, t, v)) / (2 * span)


def pair_delays(inputs, outputs, floor):
    """Delay from each input edge to the first output edge at least floor later."""
    outputs = np.sort(np.asarray(outputs))
    delays = []
    for edge in inputs:
        later = outputs[outputs >= edge + floor]
        if later.size:
            delays.append(later[0] - edge)
    return np.array(delays)


# ----------------------------------------------------------------------------
# Pad loads
# ----------------------------------------------------------------------------

def pad_loads(corner, netlist):
    """Capacitance at 640 MHz of the receive loads that the transients replace.

    near: two slicer inputs. far: an idle driver and two slicer inputs.
    strobe: an idle driver and the strobe receiver input.
    """
    vdd = corner.vdd
    lo, hi, mid = "0", "sup", "mid"
    body = [f"vsup sup 0 {vdd:.4g}", f"vmid mid 0 {vdd / 2:.4g}"]
    groups = {"near": ("slicers",), "far": ("idle", "slicers"), "strobe": ("idle", "strobe_rx")}
    for group, parts in groups.items():
        pad = f"p_{group}"
        body.append(f"v{group} {pad} 0 dc {vdd / 2:.4g} ac 1")
        if "idle" in parts:
            body.append(netlist.instance(f"idle_{group}", "dq_driver", {
                "UP": lo, "DN": lo, "SWN": lo, "SWPB": hi, "PAD": pad, "VDD": hi,
                "VDDPRE": hi, "VDDSW": hi, "VSS": "0"}))
        if "slicers" in parts:
            for name, clock in (("even", hi), ("odd", lo)):
                nets = {"INP": pad, "INN": mid, "CLK": clock, "CAL": lo, "Q": f"q_{group}_{name}",
                        "QB": f"qb_{group}_{name}", "VDD": hi, "VSS": "0"}
                nets.update({f"TRIM{k}": lo for k in range(6)})
                body.append(netlist.instance(f"sa_{group}_{name}", "strongarm", nets))
        if "strobe_rx" in parts:
            nets = {"IN": pad, "VMID": mid, "EN": hi, "OUT": f"srx_{group}", "VDD": hi, "VSS": "0"}
            nets.update({f"TRIM{k}": lo for k in range(5)})
            body.append(netlist.instance(f"srx_{group}", "strobe_rx", nets))
    body += [".control", "ac lin 1 640e6 640e6"]
    for group in groups:
        body += [f"let c_{group} = -imag(i(v{group}))/(2*pi*640e6)", f'echo "load_{group}_f = $&c_{group}"']
    body.append(".endc")
    report = spice.run(corner, "model_loads", spice.deck(corner, "model pad loads", "\n".join(body)))
    figures = spice.read_figures(report, [f"load_{group}_f" for group in groups])
    loads = {group: figures[f"load_{group}_f"] for group in groups}
    for group, value in loads.items():
        if not 1e-15 < value < 1e-12:
            raise spice.SimulationError(f"{group} pad load of {value:g} F is implausible")
    return loads


# ----------------------------------------------------------------------------
# Channel with the real driver
# ----------------------------------------------------------------------------

PREAMBLE = 12                      # toggling UI that settle the store from .ic
HOLD = 4                           # UI between the edges of a response run
RESPONSE_UI = 3.5
RESPONSE_STEP = 5e-12
SER_LATENCY = 4 * UI               # a group captured on CK180 leaves in the next phase period
DATA_LEAD = 1.5 * UI               # D0..D3 change this long before their CK0 edge
FIRST_BOUNDARY = START + SER_LATENCY
REPLAY_OHMS = 2
REPLAY_SPACING = 25e-12
STROBE_SPREAD = 50e-12             # far-pad strobe edges of the four phases and a settling store

# Run A, aggressors held low by their drivers: victim edges with and
# without recycling, a one-UI pulse of each polarity, and the strobe lane.
# Run B, aggressors replayed from run A's near-pad edges: even, odd and
# aggressor-only edges. A segment is HOLD bits of one level, or the bits
# themselves; a pulse segment holds its second level for four UI, so that the
# next edge lies beyond the response of its second edge.
QUIET_SEGMENTS = [(0,), (1,), (0,), ((1, 0, 0, 0, 0),), (1,), ((0, 1, 1, 1, 1),), (0,), (1,), (0,)]
QUIET_EDGES = {"rise_self": 1, "fall_self": 2, "pulse_high": 3, "pulse_low": 5, "rise_norec": 7}
COUPLED_SEGMENTS = [(0, 0), (1, 1), (0, 0), (0, 1), (1, 0), (0, 1), (0, 0)]
COUPLED_EDGES = {"rise_even": 1, "fall_even": 2, "rise_agg": 3, "rise_odd": 4, "fall_odd": 5,
                 "fall_agg": 6}


def segment_values(segment, column):
    value = segment[column]
    return list(value) if isinstance(value, tuple) else [value] * HOLD


def segment_bits(segments, column):
    bits = measure.toggle(PREAMBLE)
    for segment in segments:
        bits += segment_values(segment, column)
    return bits + [bits[-1]] * 3


def edge_times(edges, segments):
    """Start of each named segment, where its first edge lies."""
    starts = PREAMBLE + np.concatenate([[0], np.cumsum([len(segment_values(segment, 0))
                                                         for segment in segments])])
    return {name: FIRST_BOUNDARY + starts[index] * UI for name, index in edges.items()}


def driver_lane(netlist, prefix, pad, bits, vdd, rails, recycles=True):
    """ser4, recpulse, dq_driver and pad_esd, fed at D0..D3 a phase period at a time.

    ser4 stays in, because recpulse latches the direction against the DCUR
    and DNXT edges that ser4 gives at the corner, and a fixed source delay
    that suits tt leaves the window late at ss. The strobe's lane has REC
    and PW tied low, as in the slice.
    """
    rec, pw = ("rec", ("pw0", "pw1", "pw2")) if recycles else ("lo", ("lo",) * 3)
    bits = bits + [bits[-1]] * (-len(bits) % 4)
    lines = []
    for index in range(4):
        lines += bit_source(f"{prefix}_d{index}", f"{prefix}_d{index}", bits[index::4], vdd,
                            START - DATA_LEAD, PHASE_PERIOD)
    phases = {"CK0": "ck0", "CK90": "ck90", "CK180": "ck180", "CK270": "ck270"}
    lines.append(netlist.instance(f"{prefix}_ser", "ser4", dict(
        phases, D0=f"{prefix}_d0", D1=f"{prefix}_d1", D2=f"{prefix}_d2", D3=f"{prefix}_d3",
        DCUR=f"{prefix}_dcur", DNXT=f"{prefix}_dnxt", VDD=rails["rp"], VSS="0")))
    lines.append(netlist.instance(f"{prefix}_rp", "recpulse", dict(
        phases, DCUR=f"{prefix}_dcur", DNXT=f"{prefix}_dnxt", PW0=pw[0], PW1=pw[1], PW2=pw[2],
        REC=rec, OE="oe", UP=f"{prefix}_up", DN=f"{prefix}_dn", SWN=f"{prefix}_swn",
        SWPB=f"{prefix}_swpb", VDD=rails["rp"], VSS="0")))
    lines.append(netlist.instance(f"{prefix}_drv", "dq_driver", dict(
        UP=f"{prefix}_up", DN=f"{prefix}_dn", SWN=f"{prefix}_swn", SWPB=f"{prefix}_swpb", PAD=pad,
        VDD=rails["drv"], VDDPRE=rails["pre"], VDDSW=rails["sw"], VSS="0")))
    lines.append(netlist.instance(f"{prefix}_esd", "pad_esd", dict(PAD=pad, VDD=rails["rp"], VSS="0")))
    return lines


def controls(vdd, pw_code, rec_off=None):
    """PW and REC, with REC and PW dropping together at rec_off."""
    lines = level_source("oe", "oe", vdd) + level_source("hi", "hi", vdd) + level_source("lo", "lo", 0.0)
    for name, level in [(f"pw{bit}", vdd * ((pw_code >> bit) & 1)) for bit in range(3)] + [("rec", vdd)]:
        if rec_off is None:
            lines += level_source(name, name, level)
        else:
            lines += [f"v{name} {name}_src 0 pwl(0 {level:.4g} {rec_off:.6e} {level:.4g} "
                      f"{rec_off + EDGE:.6e} 0)", f"r{name} {name}_src {name} {SOURCE_OHMS}"]
    return lines


def far_pads(netlist, loads, pads):
    lines = []
    for pad, load in pads:
        lines.append(netlist.instance(f"esd_{pad}", "pad_esd", dict(PAD=pad, VDD="sup_far", VSS="0")))
        lines.append(f"cfar_{pad} {pad} 0 {loads[load]:.4e}")
    return lines


def transient(stop, probes, name):
    return [".control", "set wr_vecnames", "set wr_singlescale", "option numdgt=8",
            f"tran {STEP:.3e} {stop:.6e}", f"wrdata {name}.txt {' '.join(probes)}", ".endc"]


def quiet_deck(corner, netlist, pw_code, loads):
    vdd = corner.vdd
    victim = segment_bits(QUIET_SEGMENTS, 0)
    strobe = measure.toggle(len(victim))
    rec_off = edge_times(QUIET_EDGES, QUIET_SEGMENTS)["rise_norec"] - 2 * UI
    stop = FIRST_BOUNDARY + (len(victim) - 1) * UI
    body = [f"vsup_{name} sup_{name} 0 {vdd:.4g}" for name in ("drv", "pre", "sw", "tx", "far")]
    body += phase_sources(vdd, START) + controls(vdd, pw_code, rec_off)
    body += driver_lane(netlist, "v", "vn", victim, vdd,
                        {"rp": "sup_tx", "drv": "sup_drv", "pre": "sup_pre", "sw": "sup_sw"})
    body += driver_lane(netlist, "s", "sn", strobe, vdd,
                        {"rp": "sup_tx", "drv": "sup_tx", "pre": "sup_tx", "sw": "sup_tx"},
                        recycles=False)
    for pad in ("a1n", "a2n"):
        body.append(netlist.instance(f"hold_{pad}", "dq_driver", dict(
            UP="lo", DN="hi", SWN="lo", SWPB="hi", PAD=pad, VDD="sup_tx", VDDPRE="sup_tx",
            VDDSW="sup_tx", VSS="0")))
        body.append(netlist.instance(f"esd_{pad}", "pad_esd", dict(PAD=pad, VDD="sup_tx", VSS="0")))
    body += [f"cnear_{pad} {pad} 0 {loads['near']:.4e}" for pad in ("vn", "a1n", "a2n", "sn")]
    body += ["xchan a1n vn a2n a1f vf a2f interposer", "xchs sn sf interposer_strobe"]
    body += far_pads(netlist, loads, [("vf", "far"), ("a1f", "far"), ("a2f", "far"), ("sf", "strobe")])
    body.append(f".ic v(xv_drv.{STORE_NODE})={vdd / 2:.4g} v(xs_drv.{STORE_NODE})={vdd / 2:.4g}")
    body += transient(stop, ["v(vn)", "v(vf)", "v(sf)", f"v(xv_drv.{STORE_NODE})", "i(vsup_drv)"],
                      "model_quiet")
    return spice.deck(corner, "model channel, victim and strobe with quiet aggressors",
                      "\n".join(body), includes=[CHANNEL]), rec_off


# A rising edge that the switch leaves alone: the store moves by less than
# STILL_STORE_V and the rail's charge by less than STILL_CHARGE of C_IO x VDD.
STILL_STORE_V = 2e-3
STILL_CHARGE = 0.02


# The pad and the store meet at C_S / (C_S + C_IO) of the gap, and a share
# measured this far beyond that is more than rounding.
SHARE_LIMIT_MARGIN = 0.01


def sharing(recycled, plain, before, after, vdd):
    """C_IO, C_S and the sharing efficiency of one rising edge.

    recycled and plain are the charges that the output stage's rail gives a
    rising edge with and without recycling, before and after the store's
    voltage about it. The pad reaches VDD - recycled / C_IO by sharing, which
    closes efficiency x before of the gap. An edge that the switch leaves alone
    (the store still and the charges equal) has efficiency 0, and then C_S is
    not seen, so it is None. Anything else that is not a physical share, a
    pad that ends above the store included, raises.
    """
    if not plain > 0:
        raise spice.SimulationError(f"the rising edge draws {plain:.3e} C from the rail")
    load_cap = plain / vdd
    shared = vdd - recycled / load_cap
    if abs(before - after) < STILL_STORE_V and abs(shared) < STILL_CHARGE * vdd:
        return load_cap, None, 0.0
    efficiency = shared / before
    if not (0 < efficiency and after < before):
        raise spice.SimulationError(f"sharing efficiency {efficiency:.3f} with the store from "
                                    f"{before:.3f} to {after:.3f} V is not physical")
    store_cap = load_cap * shared / (before - after)
    limit = store_cap / (store_cap + load_cap)
    if efficiency > limit + SHARE_LIMIT_MARGIN:
        raise spice.SimulationError(f"sharing efficiency {efficiency:.3f} exceeds the limit "
                                    f"{limit:.3f} where pad and store meet")
    return load_cap, store_cap, min(efficiency, limit)


def fall_sharing(load_cap, store_cap, before, after, vdd):
    """Sharing efficiency of one falling edge, from the store's rise over it.

    The store takes C_IO x efficiency x (VDD - before) from the pad. Without
    a C_S from the rising edge the store must stay still, and the share is 0.
    """
    if store_cap is None:
        if abs(after - before) >= STILL_STORE_V:
            raise spice.SimulationError(f"the store moves {1e3 * (after - before):.1f} mV on a falling "
                                        "edge while the rising edge shares nothing")
        return 0.0
    if abs(after - before) < STILL_STORE_V:
        return 0.0
    efficiency = store_cap * (after - before) / (load_cap * (vdd - before))
    limit = store_cap / (store_cap + load_cap)
    if not 0 < efficiency <= limit + SHARE_LIMIT_MARGIN:
        raise spice.SimulationError(f"falling sharing efficiency {efficiency:.3f} with the store "
                                    f"from {before:.3f} to {after:.3f} V is not physical")
    return min(efficiency, limit)


def held_response(response, count):
    """A step response read past its end holds its last sample, as in channel_rnm."""
    response = np.asarray(response, dtype=float)
    index = np.minimum(np.arange(count), response.size - 1)
    return response[index]


def pair_correction(pulse, first, second, spacing, step):
    """What an edge that follows another by one spacing adds to the two steps.

    pulse is the far-pad change from the first edge of an isolated pulse,
    sampled every step over the spacing and the response length; first and
    second are the step responses of its two edges. The result is timed from
    the second edge and has the length of a step response. A linear channel
    gives zero.
    """
    shift = int(round(spacing / step))
    length = len(second)
    if len(pulse) < shift + length or len(first) != length:
        raise measure.MeasureError("the pulse run is shorter than a response after its second edge")
    expected = held_response(first, shift + length)[shift:] + np.asarray(second, dtype=float)
    return np.asarray(pulse, dtype=float)[shift:shift + length] - expected


def quiet_figures(wave, vdd, rec_off):
    t = wave["time"]
    edge = edge_times(QUIET_EDGES, QUIET_SEGMENTS)
    length = RESPONSE_UI * UI
    far = wave["v(vf)"]
    result = {name: step_response(t, far, edge[name], length, RESPONSE_STEP)
              for name in ("rise_self", "fall_self")}
    # the second edge of each pulse, less the two steps that it follows
    result["fall_after_rise"] = pair_correction(
        step_response(t, far, edge["pulse_high"], length + UI, RESPONSE_STEP),
        result["rise_self"], result["fall_self"], UI, RESPONSE_STEP)
    result["rise_after_fall"] = pair_correction(
        step_response(t, far, edge["pulse_low"], length + UI, RESPONSE_STEP),
        result["fall_self"], result["rise_self"], UI, RESPONSE_STEP)
    result["far_low_v"] = float(np.interp(edge["rise_self"], t, far))
    result["far_high_v"] = float(np.interp(edge["fall_self"], t, far))
    if not result["far_high_v"] - result["far_low_v"] > 0.5 * vdd:
        raise spice.SimulationError("the far pad does not swing")

    # near-pad edges to replay on the aggressors
    offsets = np.arange(-0.2 * UI, 1.6 * UI, REPLAY_SPACING)
    for name, key in (("rise_self", "near_rise"), ("fall_self", "near_fall")):
        result[key] = (offsets, np.interp(edge[name] + offsets, t, wave["v(vn)"]))

    # strobe at the far pad: crossings of its own mean, over whole periods,
    # after their launching boundary
    strobe = wave["v(sf)"]
    begin = FIRST_BOUNDARY + PREAMBLE * UI / 2
    periods = int((rec_off - begin) / (2 * UI))
    if periods < 3:
        raise spice.SimulationError("the strobe runs fewer than three periods before REC drops")
    mean = measure.window_integral(t, strobe, begin, begin + periods * 2 * UI) / (periods * 2 * UI)
    result["strobe_mean_v"] = mean
    for name, direction, offset in (("rise", 1, 0.0), ("fall", -1, UI)):
        times = crossings(t, strobe, mean, direction)
        times = times[(times > begin) & (times < rec_off)][-8:]
        if times.size < 6:
            raise spice.SimulationError(f"the far-pad strobe has {times.size} {name} crossings")
        delays = (times - FIRST_BOUNDARY - offset) % (2 * UI)
        if np.ptp(delays) > STROBE_SPREAD:
            raise spice.SimulationError(f"the far-pad strobe {name} moves by {np.ptp(delays) * 1e12:.0f} ps")
        result[f"strobe_{name}_ps"] = float(np.median(delays)) * 1e12
        slopes = np.array([abs(slope_at(t, strobe, x)) for x in times])
        result[f"strobe_{name}_slew_v_per_ps"] = float(np.median(slopes)) * 1e-12
    window = (t > begin) & (t < rec_off)
    result["strobe_swing_v"] = float(strobe[window].max() - strobe[window].min())

    # charge from the output stage's rail over a rising edge, with and
    # without recycling, gives C_IO and the pad level that sharing leaves
    current = wave["i(vsup_drv)"]
    def charge(name):
        return -measure.window_integral(t, current, edge[name] - 0.5 * UI, edge[name] + (HOLD - 0.5) * UI)
    recycled, plain = charge("rise_self"), charge("rise_norec")
    store = wave[f"v(xv_drv.{STORE_NODE})"]
    before = float(np.interp(edge["rise_self"] - 0.2 * UI, t, store))
    after = float(np.interp(edge["rise_self"] + (HOLD - 0.5) * UI, t, store))
    load_cap, store_cap, efficiency = sharing(recycled, plain, before, after, vdd)
    result["load_cap_f"] = load_cap
    result["store_cap_f"] = store_cap
    result["share_efficiency"] = efficiency
    fall_before = float(np.interp(edge["fall_self"] - 0.2 * UI, t, store))
    fall_after = float(np.interp(edge["fall_self"] + (HOLD - 0.5) * UI, t, store))
    result["share_efficiency_fall"] = fall_sharing(load_cap, store_cap, fall_before, fall_after, vdd)

    # far-pad change per volt of shared pad level: the recycled rising edge
    # less the plain one, over the level that sharing gave it
    plain_rise = step_response(t, far, edge["rise_norec"], length, RESPONSE_STEP)
    result["share_store_v"] = before
    if efficiency > 0:
        result["share"] = (result["rise_self"] - plain_rise) / (efficiency * before)
    else:
        result["share"] = np.zeros_like(plain_rise)
    preamble = (t > FIRST_BOUNDARY + 4 * UI) & (t < FIRST_BOUNDARY + PREAMBLE * UI)
    result["store_mean_v"] = float(np.mean(store[preamble]))
    result["rise_energy_pj"] = recycled * vdd * 1e12
    result["rise_energy_norec_pj"] = plain * vdd * 1e12
    result["latency_ps"] = (FIRST_BOUNDARY - START) * 1e12
    return result


def replay_source(name, node, bits, rise, fall, vdd):
    """A PWL source that repeats the measured near-pad edges on another pattern."""
    level = {0: float(fall[1][-1]), 1: float(rise[1][-1])}
    points = [(0.0, 0.0), (50e-12, level[bits[0]])]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        offsets, values = rise if bits[k] else fall
        boundary = FIRST_BOUNDARY + k * UI
        for offset, value in zip(offsets, values):
            if boundary + offset > points[-1][0]:
                points.append((boundary + offset, float(value)))
    pairs = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return [f"v{name} {name}_src 0 pwl({pairs})", f"r{name} {name}_src {node} {REPLAY_OHMS}"]


def coupled_deck(corner, netlist, pw_code, loads, quiet):
    vdd = corner.vdd
    victim = segment_bits(COUPLED_SEGMENTS, 0)
    aggressor = segment_bits(COUPLED_SEGMENTS, 1)
    stop = FIRST_BOUNDARY + (len(victim) - 1) * UI
    body = [f"vsup_{name} sup_{name} 0 {vdd:.4g}" for name in ("tx", "far")]
    body += phase_sources(vdd, START) + controls(vdd, pw_code)
    body += driver_lane(netlist, "v", "vn", victim, vdd,
                        {"rp": "sup_tx", "drv": "sup_tx", "pre": "sup_tx", "sw": "sup_tx"})
    for pad in ("a1n", "a2n"):
        body += replay_source(f"replay_{pad}", pad, aggressor, quiet["near_rise"], quiet["near_fall"], vdd)
        body.append(netlist.instance(f"esd_{pad}", "pad_esd", dict(PAD=pad, VDD="sup_tx", VSS="0")))
    body += [f"cnear_{pad} {pad} 0 {loads['near']:.4e}" for pad in ("vn", "a1n", "a2n")]
    body += ["xchan a1n vn a2n a1f vf a2f interposer"]
    body += far_pads(netlist, loads, [("vf", "far"), ("a1f", "far"), ("a2f", "far")])
    body.append(f".ic v(xv_drv.{STORE_NODE})={vdd / 2:.4g}")
    body += transient(stop, ["v(vf)"], "model_coupled")
    return spice.deck(corner, "model channel, victim with replayed aggressors", "\n".join(body),
                      includes=[CHANNEL])


def coupled_figures(wave):
    t = wave["time"]
    edge = edge_times(COUPLED_EDGES, COUPLED_SEGMENTS)
    length = RESPONSE_UI * UI
    far = wave["v(vf)"]
    result = {name: step_response(t, far, edge[name], length, RESPONSE_STEP)
              for name in ("rise_even", "fall_even", "rise_odd", "fall_odd")}
    result["rise_cross"] = step_response(t, far, edge["rise_agg"], length, RESPONSE_STEP) / 2
    result["fall_cross"] = step_response(t, far, edge["fall_agg"], length, RESPONSE_STEP) / 2
    return result


def measure_quiet(corner, netlist, pw_code, loads):
    for cell in ("recpulse", "dq_driver", "pad_esd"):
        netlist.require(cell)
    text, rec_off = quiet_deck(corner, netlist, pw_code, loads)
    spice.run(corner, "model_quiet", text, outputs=["model_quiet.txt"])
    figures = quiet_figures(spice.read_wrdata(corner.workdir / "model_quiet.txt"), corner.vdd, rec_off)
    return dict(figures, pw_code=pw_code)


def measure_coupled(corner, netlist, pw_code, loads, quiet):
    spice.run(corner, "model_coupled", coupled_deck(corner, netlist, pw_code, loads, quiet),
              outputs=["model_coupled.txt"])
    return coupled_figures(spice.read_wrdata(corner.workdir / "model_coupled.txt"))


def measure_channel(corner, netlist, pw_code, loads):
    quiet = measure_quiet(corner, netlist, pw_code, loads)
    return dict(quiet, **measure_coupled(corner, netlist, pw_code, loads, quiet))


# ----------------------------------------------------------------------------
# Strobe path: strobe_rx, strobe_reg and delay_line
# ----------------------------------------------------------------------------

PATH_CODES = (0, 32, 63)
HOT_CODES = PATH_CODES
CODE_UI = 13                       # UI held at each code; an edge takes up to 6 UI at ss and 0 C
WINDOW_UI = (2.5, 5.5)             # strobe edges measured, UI after the hold starts, once VREG has recovered
LEAD_UI = 4                        # UI before the first hold
SETTLED = 12e-12                   # spread of the delays within a hold; VREG recovers from each code step
SETTLED_SHARE = 0.005              # or this share of the delay, well inside one delay unit
SUPPLY_DRIFT = 5e-3               # the path supply may move this much over one hold
REGULATED_LEAD_UI = 16             # the same behind strobe_reg, whose loop settles to the line's load
STEP_PCT = -5.0
STEP_EDGE = 10e-9
REGULATOR_LOAD = 0.75e-3           # line and spine at 640 MHz, A, from this flow's own tt run
REGULATOR_START = 12e-6
START_DRIFT = 5e-3                 # VREG may still move this much over the last 20% of its start-up
REGULATOR_TRACK = 300e-9
STEP_LEAD_UI = 6                   # UI at code 0 before the supply step, the step run's reference
STEP_HOLD_UI = 40                  # UI at code 0 from the step on; the delay_supply bench peaks within 20 ns


def path_schedule(codes, regulated):
    """(code, first UI) of each hold, and the UI at which the run stops.

    The code lines move one UI before their hold, and a hold is long enough
    that its last measured edge leaves the line before the next move.
    """
    ui = REGULATED_LEAD_UI if regulated else LEAD_UI
    schedule = []
    for code in codes:
        schedule.append((code, ui))
        ui += CODE_UI
    return schedule, ui


def initial_state(state):
    """A .ic line that starts strobe_reg at the VREG and VBG of regulator_state.

    The operating point finds the inner nets from these two. Holding the
    inner nets as well left the bandgap with no initial point at tt and
    105 C (design notes 13.24), and leaving VBG free did at every corner
    (13.23).
    """
    if not state:
        return []
    return [f".ic v(vreg)={state['vreg']:.5g} v(vbg)={state['vbg']:.5g}"]


def regulator_deck(corner, netlist, supply, load, temp=None, state=None, step=False):
    body = [] if temp is None else [f".temp {temp:.4g}"]
    if step:
        body.append(f"vsup sup 0 pwl(0 {supply:.4g} 20n {supply:.4g} {20e-9 + STEP_EDGE:.4e} "
                    f"{supply * (1 + STEP_PCT / 100):.4g})")
        body.append(f"iload vreg 0 {load:.4g}")
    else:
        body.append(f"vsup sup 0 pwl(0 0 10n {supply:.4g})")
        body.append(f"iload vreg 0 pwl(0 0 50n {load:.4g})")
    body.append(netlist.instance("reg", "strobe_reg", dict(EN="sup", VREG="vreg", VBG="vbg", VDD="sup", VSS="0")))
    return body + initial_state(state)


def regulator_state(corner, netlist, supply, temp=None, load=REGULATOR_LOAD):
    """strobe_reg's node voltages after start-up into the line's current.

    Its reference starts slowly behind large decoupling, so the decks with
    the delay line start it from these voltages with .ic instead of
    simulating the start-up beside the line. A start-up is run once per
    supply, temperature and load within one bench run.
    """
    key = (str(corner.workdir), round(supply, 6), temp, round(load, 9))
    # Two block threads may ask for the same start-up, and both would write
    # the same deck, so the second waits for the first.
    with STARTING:
        lock = STARTED_LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in STARTED:
            STARTED[key] = start_regulator(corner, netlist, supply, temp, load)
    return STARTED[key]


STARTED = {}
STARTED_LOCKS = {}
STARTING = threading.Lock()


def start_regulator(corner, netlist, supply, temp, load):
    body = regulator_deck(corner, netlist, supply, load, temp)
    body += [".control", f"tran 1n {REGULATOR_START:.4e}",
             f"meas tran vreg_late find v(vreg) at={0.8 * REGULATOR_START:.4e}",
             'echo "reg_settle = $&vreg_late"']
    for node in ("vreg", "vbg"):
        body += [f"let {node}_end = v({node})[length(v({node}))-1]",
                 f'echo "reg_{node} = $&{node}_end"']
    body.append(".endc")
    name = f"model_reg_{supply * 1000:.0f}mv" + ("" if temp is None else f"_{temp:.0f}c")
    report = spice.run(corner, name, spice.deck(corner, "model strobe_reg start-up", "\n".join(body)))
    figures = spice.read_figures(report, ["reg_vreg", "reg_vbg", "reg_settle"])
    state = {"vreg": figures["reg_vreg"], "vbg": figures["reg_vbg"]}
    if not 0.5 * corner.vdd < state["vreg"] < supply:
        raise spice.SimulationError(f"strobe_reg settles at {state['vreg']:.3f} V")
    moving = abs(state["vreg"] - figures["reg_settle"])
    if moving > START_DRIFT:
        raise spice.SimulationError(f"strobe_reg still moves {moving * 1e3:.1f} mV in the last "
                                    f"{0.2 * REGULATOR_START * 1e9:.0f} ns of its start-up")
    return state


def regulator_step(corner, netlist, state):
    """VREG after a 5% supply step with a 10 ns edge: time constant and static change."""
    body = regulator_deck(corner, netlist, corner.vdd, REGULATOR_LOAD, state=state, step=True)
    body += [".control", "set wr_vecnames", "set wr_singlescale", f"tran 0.2n {REGULATOR_TRACK:.4e}",
             "wrdata model_reg_step.txt v(vreg)", ".endc"]
    spice.run(corner, "model_reg_step", spice.deck(corner, "model strobe_reg supply step", "\n".join(body)),
              outputs=["model_reg_step.txt"])
    wave = spice.read_wrdata(corner.workdir / "model_reg_step.txt")
    return settling(wave["time"], wave["v(vreg)"], 20e-9, 20e-9 + STEP_EDGE)


def settling(t, v, step_start, step_end):
    """Time constant and static change of a node after a supply ramp.

    The time constant runs from the end of the ramp to the last time that
    the node lies further than 1/e of its total change from its final value.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t[-1] <= step_end:
        raise measure.MeasureError("the run ends before the supply ramp does")
    before = float(np.interp(step_start, t, v))
    final = float(np.mean(v[t > t[-1] - 0.1 * (t[-1] - step_end)]))
    change = final - before
    if abs(change) < 1e-5:
        return 0.0, change
    after = t > step_end
    far = np.abs(v[after] - final) > abs(change) / math.e
    if not np.any(far):
        return 0.0, change
    return float(t[after][np.nonzero(far)[0][-1]] - step_end) * 1e12, change


def path_deck(corner, netlist, swing, schedule, stop_ui, supply, temp=None, state=None, step_at=None):
    vdd = corner.vdd
    regulated = state is not None
    body = [] if temp is None else [f".temp {temp:.4g}"]
    if step_at is None:
        body.append(f"vsup_rx sup_rx 0 {supply:.4g}")
    else:
        low = supply * (1 + STEP_PCT / 100)
        body.append(f"vsup_rx sup_rx 0 pwl(0 {supply:.4g} {step_at:.6e} {supply:.4g} "
                    f"{step_at + STEP_EDGE:.6e} {low:.4g})")
    body.append(f"vsup_div sup_div 0 {vdd:.4g}")
    body += level_source("hi", "hi", vdd) + level_source("lo", "lo", 0.0)

    # strobe at the far pad: a toggling source behind 300 ohm and 1 pF,
    # sized for the swing that the channel run measured
    source = swing / math.tanh(UI / (2 * 300 * 1e-12))
    body += [f"vstrobe strobe_src 0 pulse({vdd / 2 - source / 2:.4g} {vdd / 2 + source / 2:.4g} "
             f"{START:.6e} {EDGE:.3e} {EDGE:.3e} {UI - EDGE:.6e} {2 * UI:.6e})",
             "rstrobe strobe_src pad 300", "cstrobe pad 0 1p"]
    # VMID stays at the corner's mid-rail at every supply, because the model
    # moves strobe_rx's threshold with VMID's own measured coefficient, and a
    # VMID on the stepped supply would count that move twice.
    body += [f"vmid_src vmid_src 0 {vdd / 2:.4g}", "rmid vmid_src vmid 3k", "cmid vmid 0 2p"]

    # thermometer lines and their complements from the code schedule
    for line in range(63):
        points = [(0.0, 0.0)]
        for code, first_ui in schedule:
            level = vdd if code > line else 0.0
            edge = max(START + (first_ui - 1) * UI, 1e-12)
            points += [(edge, points[-1][1]), (edge + EDGE, level)]
        pairs = " ".join(f"{t:.6e} {v:.4g}" for t, v in points[1:])
        inverse = " ".join(f"{t:.6e} {vdd - v:.4g}" for t, v in points[1:])
        body += [f"vt{line} t{line}_src 0 pwl({pairs})", f"rt{line} t{line}_src t{line} {SOURCE_OHMS}",
                 f"vtb{line} tb{line}_src 0 pwl({inverse})", f"rtb{line} tb{line}_src tb{line} {SOURCE_OHMS}"]

    rail = "vreg" if regulated else "sup_rx"
    if regulated:
        body.append(netlist.instance("reg", "strobe_reg", dict(EN="sup_rx", VREG="vreg", VBG="vbg", VDD="sup_rx",
                                                               VSS="0")))
        body += initial_state(state)
    body.append(f"vline {rail} line 0")
    nets = {"IN": "pad", "VMID": "vmid", "EN": "sup_rx", "OUT": "dlin", "VDD": "sup_rx", "VSS": "0"}
    nets.update({f"TRIM{k}": "lo" for k in range(5)})
    body.append(netlist.instance("srx", "strobe_rx", nets))
    nets = dict(thermometer_nets("t"), IN="dlin", OUT="out", OUTB="outb", VDD="line", VSS="0", VREG="line")
    body.append(netlist.instance("dl", "delay_line", nets))
    # spine of 8 slicer and 8 deserialiser clocks with wire on each phase,
    # and div4 with its 16 deserialiser clocks, as in the delay testbench
    body += ["cspine_out out 0 200f", "cspine_outb outb 0 200f", "cdiv clkdiv 0 180f",
             netlist.instance("div", "div4", dict(CLK="out", RSTB="hi", CLKDIV="clkdiv", VDD="sup_div",
                                                  VSS="0"))]
    stop = START + (stop_ui + 1) * UI
    body += transient(stop, ["v(pad)", "v(out)", "v(outb)", f"v({rail})", "i(vline)"], "model_path")
    return "\n".join(body), rail


def path_figures(wave, vdd, schedule, rail):
    """Rising and falling path delay of every hold, from pad crossing to OUT or OUTB rising.

    Edges are paired by time. The line is quiet before the first strobe edge,
    so the first OUT edge belongs to it, which fixes the delay of the first
    code even where it exceeds a strobe period. Every hold then takes the
    first output edge no earlier than the previous delay less 60 ps.
    """
    t = wave["time"]
    pad_rise = crossings(t, wave["v(pad)"], vdd / 2, 1)
    pad_fall = crossings(t, wave["v(pad)"], vdd / 2, -1)
    supply = wave[f"v({rail})"]
    half = float(supply[0]) / 2
    first_out = crossings(t, wave["v(out)"], half, 1)
    first_out = first_out[first_out > pad_rise[0]] if pad_rise.size else first_out[:0]
    if first_out.size == 0:
        raise spice.SimulationError("the strobe path gives no OUT edge")
    results = []
    floor = first_out[0] - pad_rise[0] - 60e-12
    for code, first_ui in schedule:
        begin = START + (first_ui + WINDOW_UI[0]) * UI
        end = START + (first_ui + WINDOW_UI[1]) * UI
        half = float(np.interp(end, t, supply)) / 2
        out_rise = crossings(t, wave["v(out)"], half, 1)
        outb_rise = crossings(t, wave["v(outb)"], half, 1)
        rise = pair_delays(pad_rise[(pad_rise >= begin) & (pad_rise < end)], out_rise, floor)
        fall = pair_delays(pad_fall[(pad_fall >= begin) & (pad_fall < end)], outb_rise, floor)
        if rise.size == 0 or fall.size == 0:
            raise spice.SimulationError(f"the strobe path loses its edges at code {code}")
        # VREG still creeps by about 1 mV over a hold at ss, which moves a
        # path of 4 ns by up to 12 ps; the model keeps the mean.
        allowed = max(SETTLED, SETTLED_SHARE * float(np.mean(np.concatenate([rise, fall]))))
        if np.ptp(rise) > allowed or np.ptp(fall) > allowed:
            raise spice.SimulationError(f"the path delay at code {code} has not settled")
        drift = abs(float(np.interp(end, t, supply) - np.interp(begin, t, supply)))
        if drift > SUPPLY_DRIFT:
            raise spice.SimulationError(f"the path's supply moves {drift * 1e3:.1f} mV at code {code}")
        current = measure.window_integral(t, wave["i(vline)"], begin, end) / (end - begin)
        results.append({"code": code, "rise": float(np.mean(rise)), "fall": float(np.mean(fall)),
                        "supply": 2 * half, "current": current})
        floor = results[-1]["rise"] - 60e-12
    return results


def step_schedule(regulated):
    """Code 0 through the supply step.

    Returns the schedule, the UI at which the run stops and the UI of the step.
    """
    first = REGULATED_LEAD_UI if regulated else LEAD_UI
    step_ui = first + STEP_LEAD_UI
    return [(0, first)], step_ui + STEP_HOLD_UI, step_ui


def step_changes(wave, vdd, rail, reference, step_at, until):
    """Delay change of each edge through the supply step, against the hold before it.

    reference is the code's settled hold before the step. Edges are paired
    by time as in path_figures, from two UI before the step to the last
    edge whose output leaves the line before until. Returns, for rising and
    falling edges apart, the launch times after the step start and the
    changes, both in seconds.
    """
    t = wave["time"]
    half = float(np.interp(step_at, t, wave[f"v({rail})"])) / 2
    result = {}
    for name, direction, output, base in (("rise", 1, "v(out)", reference["rise"]),
                                          ("fall", -1, "v(outb)", reference["fall"])):
        pads = crossings(t, wave["v(pad)"], vdd / 2, direction)
        pads = pads[(pads >= step_at - 2 * UI) & (pads + base + 100e-12 < until)]
        outs = crossings(t, wave[output], half, 1)
        delays = pair_delays(pads, outs, base - 60e-12)
        if delays.size != pads.size or pads.size < 8:
            raise spice.SimulationError(f"the strobe path loses {name} edges through the supply step")
        result[name] = (pads - step_at, delays - base)
    return result


def measure_path(corner, netlist, swing, supply_scale=1.0, temp=None, step=False):
    """Strobe path delay at the corner, at a lower supply, at another temperature or through a step.

    At a lower supply strobe_reg starts there, so the run gives the static
    change. With step, code 0 is held through a 5% supply step with a 10 ns
    edge and its edges' changes are returned beside its hold before the step.
    """
    for cell in ("strobe_rx", "delay_line", "div4"):
        netlist.require(cell)
    regulated = netlist.has_devices("strobe_reg")
    supply = corner.vdd * supply_scale
    step_at = None
    if step:
        schedule, stop_ui, step_ui = step_schedule(regulated)
        step_at = START + step_ui * UI
    else:
        schedule, stop_ui = path_schedule(HOT_CODES if temp is not None else PATH_CODES, regulated)
    name = ("model_path" + ("_step" if step else "") + ("" if supply_scale == 1.0 else "_low")
            + ("" if temp is None else "_temp"))
    load = REGULATOR_LOAD
    for attempt in range(2):
        state = regulator_state(corner, netlist, supply, temp, load) if regulated else None
        body, rail = path_deck(corner, netlist, swing, schedule, stop_ui, supply, temp, state, step_at)
        body = body.replace("model_path.txt", f"{name}.txt")
        spice.run(corner, name, spice.deck(corner, "model strobe path delay", body), outputs=[f"{name}.txt"])
        wave = spice.read_wrdata(corner.workdir / f"{name}.txt")
        drawn = measure.window_integral(wave["time"], wave["i(vline)"], wave["time"][0],
                                         wave["time"][-1]) / (wave["time"][-1] - wave["time"][0])
        # The regulator was started into an assumed load; where the line draws
        # another current its loop needs longer to settle than the run lasts,
        # so the run is repeated from a start-up into the measured current.
        if not regulated or abs(drawn - load) < 0.1 * load or attempt == 1:
            break
        load = drawn
    holds = path_figures(wave, corner.vdd, schedule, rail)
    if not step:
        return holds, state
    until = START + stop_ui * UI
    return holds, state, step_changes(wave, corner.vdd, rail, holds[0], step_at, until)


def check_step_reference(nominal, step):
    """Code 0 before the supply step must repeat the nominal run.

    Both start strobe_reg from the same state, so the step run's changes
    are taken against a hold that the nominal run confirms.
    """
    before = step[0]
    allowed = max(SETTLED, SETTLED_SHARE * nominal[0]["rise"])
    for edge in ("rise", "fall"):
        if abs(before[edge] - nominal[0][edge]) > allowed:
            raise spice.SimulationError(
                f"code 0 {edge} takes {before[edge] * 1e12:.1f} ps before the supply step against "
                f"{nominal[0][edge] * 1e12:.1f} ps in the nominal run")


def step_tables(changes):
    """Code 0's delay change through the supply step, per edge, for the model.

    A training set has no step run, and its tables hold one zero change.
    """
    tables = {"delay_supply_step_edge_ps": STEP_EDGE * 1e12}
    for edge in ("rise", "fall"):
        if changes is None:
            times, values = [0.0], [DRIFT_DEFAULT]
        else:
            times, values = changes[edge]
        tables[f"delay_supply_step_{edge}_time_ps"] = list(np.asarray(times) * 1e12)
        tables[f"delay_supply_step_{edge}_ps"] = list(np.asarray(values) * 1e12)
    return tables


def path_tables(nominal, low, hot, temp, hot_temp):
    """Delay, supply and temperature coefficients on the measured codes.

    A training set has no low-supply or other-temperature holds (low and
    hot are None), and its coefficients are DRIFT_DEFAULT.
    """
    nominal = {h["code"]: h for h in nominal}
    low = None if low is None else {h["code"]: h for h in low}
    hot = None if hot is None else {h["code"]: h for h in hot}
    codes = sorted(nominal)
    for previous, code in zip(codes, codes[1:]):
        if nominal[code]["rise"] <= nominal[previous]["rise"]:
            raise spice.SimulationError(f"strobe path delay is not monotonic at code {code}")

    def coefficient(table, code, scale):
        if table is None:
            return DRIFT_DEFAULT
        points = sorted(table)
        values = [(table[c]["rise"] / nominal[c]["rise"] - 1) / scale for c in points]
        return float(np.interp(code, points, values))

    return {
        "delay_codes": codes,
        "delay_rise_ps": [nominal[c]["rise"] * 1e12 for c in codes],
        "delay_fall_ps": [nominal[c]["fall"] * 1e12 for c in codes],
        "delay_supply_coefficient": [coefficient(low, c, STEP_PCT / 100) for c in codes],
        "delay_temp_coefficient_per_c": [coefficient(hot, c, hot_temp - temp) for c in codes],
    }


# ----------------------------------------------------------------------------
# Reference ladder
# ----------------------------------------------------------------------------

VREF_CODES = tuple(range(0, 64, 4)) + (63,)
VMID_CODES = (0, 4, 8, 12, 15)
VMID_RESET = 8
SUPPLY_CODES = (0, 32, 63)


def ladder_nets(netlist):
    """Nets of vref_ladder, one entry a port, and the lines that feed them.

    Ports are matched by name, so the ladder with its own VMID select
    (M0..M3) and a VBG input from strobe_reg takes the same deck as the
    ladder without them.
    """
    ports = {port.upper() for port in netlist.ports("vref_ladder")}
    nets = {f"R{bit}": f"r{bit}" for bit in range(6)}
    nets.update({f"M{bit}": f"m{bit}" for bit in range(4)})
    nets.update({"VBG": "vbg", "VREF": "vref", "VMID": "vmid", "VDD": "sup", "VSS": "0"})
    lines = []
    for bit in range(6):
        lines += [f"vr{bit} r{bit}_src 0 0", f"rr{bit} r{bit}_src r{bit} {SOURCE_OHMS}"]
    selects = "M0" in ports
    if selects:
        for bit in range(4):
            lines += [f"vm{bit} m{bit}_src 0 0", f"rm{bit} m{bit}_src m{bit} {SOURCE_OHMS}"]
    if "VBG" in ports:
        lines.append(netlist.instance("reg", "strobe_reg", dict(EN="sup", VREG="vreg", VBG="vbg",
                                                                VDD="sup", VSS="0")))
        lines.append(f"iload vreg 0 {REGULATOR_LOAD:.4g}")
    lines.append(netlist.instance("ref", "vref_ladder", nets))
    return lines, selects


def code_lines(prefix, bits, code, vdd):
    return [f"alter v{prefix}{bit} dc = {vdd * ((code >> bit) & 1):.4g}" for bit in range(bits)]


def measure_vref(corner, netlist):
    """VREF per code and VMID per select code in volts, with their supply coefficients.

    VREF is taken on every fourth code and code 63, linear in between, and
    VMID on five select codes. Each coefficient is the relative change per
    relative change of VDD, from a 5% lower supply: 1 for a ladder on VDD,
    near 0 for one fed from the bandgap.
    """
    netlist.require("vref_ladder")
    netlist.require("strobe_reg")
    vdd = corner.vdd
    low = vdd * (1 + STEP_PCT / 100)
    ladder, selects = ladder_nets(netlist)
    body = [f"vsup sup 0 {vdd:.4g}"] + ladder + [".control"]
    body += code_lines("m", 4, VMID_RESET, vdd) if selects else []
    for code in VREF_CODES:
        body += code_lines("r", 6, code, vdd) + ["op", f'echo "vref_{code} = $&v(vref)"']
    vmid_codes = VMID_CODES if selects else (VMID_RESET,)
    for code in vmid_codes:
        body += (code_lines("m", 4, code, vdd) if selects else []) + ["op", f'echo "vmid_{code} = $&v(vmid)"']
    body += code_lines("m", 4, VMID_RESET, vdd) if selects else []
    body.append(f"alter vsup dc = {low:.4g}")
    for code in SUPPLY_CODES:
        body += code_lines("r", 6, code, vdd) + ["op", f'echo "vref_low_{code} = $&v(vref)"']
    body += ['echo "vmid_low = $&v(vmid)"', ".endc"]
    report = spice.run(corner, "model_vref", spice.deck(corner, "model VREF and VMID per code", "\n".join(body)))
    names = ([f"vref_{c}" for c in VREF_CODES] + [f"vmid_{c}" for c in vmid_codes]
             + [f"vref_low_{c}" for c in SUPPLY_CODES] + ["vmid_low"])
    figures = spice.read_figures(report, names)
    measured = np.array([figures[f"vref_{c}"] for c in VREF_CODES])
    if np.any(np.diff(measured) <= 0):
        raise spice.SimulationError("VREF is not monotonic in its code")
    vref = np.interp(np.arange(64), VREF_CODES, measured)
    vmid_points = np.array([figures[f"vmid_{c}"] for c in vmid_codes])
    if np.any(np.diff(vmid_points) <= 0):
        raise spice.SimulationError("VMID is not monotonic in its select code")
    vmid = np.interp(np.arange(16), vmid_codes, vmid_points) if selects else np.full(16, vmid_points[0])
    scale = STEP_PCT / 100
    vref_coefficient = [(figures[f"vref_low_{c}"] / vref[c] - 1) / scale for c in SUPPLY_CODES]
    return {
        "vref_v": vref,
        "vref_supply_coefficient": np.interp(np.arange(64), SUPPLY_CODES, vref_coefficient),
        "vmid_v": vmid,
        "vmid_supply_coefficient": (figures["vmid_low"] / vmid[VMID_RESET] - 1) / scale,
    }


# ----------------------------------------------------------------------------
# Slicer
# ----------------------------------------------------------------------------

SLICER_PERIOD = 2 * UI
TRIM_CODES = (-16, 0, 15)
BISECTIONS = 9


def slicer_deck(corner, netlist, clock_high):
    """One slicer clocked at 640 MHz; the control block bisects the input."""
    vdd = corner.vdd
    mid = vdd / 2
    first = START + 0.25 * SLICER_PERIOD
    decide = first + SLICER_PERIOD + 0.4 * SLICER_PERIOD
    stop = first + SLICER_PERIOD + 0.5 * SLICER_PERIOD
    body = [f"vsup sup 0 {vdd:.4g}",
            f"vclk clk_src 0 pulse(0 {clock_high:.4g} {first - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{SLICER_PERIOD / 2 - EDGE:.6e} {SLICER_PERIOD:.6e})", f"rclk clk_src clk {SOURCE_OHMS}",
            f"vinn inn_src 0 {mid:.4g}", f"rinn inn_src inn {SOURCE_OHMS}",
            f"vinp inp_src 0 pwl(0 {mid:.4g} 1 {mid:.4g})", f"rinp inp_src inp {SOURCE_OHMS}",
            "vcal cal 0 0"]
    for bit in range(6):
        body.append(f"vtrim{bit} trim{bit} 0 0")
    nets = {"INP": "inp", "INN": "inn", "CLK": "clk", "CAL": "cal", "Q": "q", "QB": "qb",
            "VDD": "sup", "VSS": "0"}
    nets.update({f"TRIM{k}": f"trim{k}" for k in range(6)})
    body += [netlist.instance("sa", "strongarm", nets), "cq q 0 5f", "cqb qb 0 5f"]
    edge = first + SLICER_PERIOD                       # the clock edge that decides
    return body, edge, decide, stop


def bisect_block(name, set_lines, low, high, decide, stop, half, invert=False):
    """ngspice lines that bisect a value between low and high on the decision at decide."""
    lines = [f"let {name}_lo = {low:.6e}", f"let {name}_hi = {high:.6e}", "let step = 0",
             f"while step < {BISECTIONS}", f"let {name}_x = ({name}_lo + {name}_hi)/2"]
    lines += set_lines
    lines += [f"tran {STEP:.3e} {stop:.6e}", f"meas tran qd find v(q) at={decide:.6e}",
              "set run = $curplot", "setplot $home",
              f"let qv = {{$run}}.qd"]
    test = "qv > " + f"{half:.4g}"
    lines += [f"if {test}"] + ([f"let {name}_lo = {name}_x"] if invert else [f"let {name}_hi = {name}_x"])
    lines += ["else"] + ([f"let {name}_hi = {name}_x"] if invert else [f"let {name}_lo = {name}_x"])
    lines += ["end", "destroy $run", "let step = step + 1", "end",
              f"let {name}_result = ({name}_lo + {name}_hi)/2", f'echo "{name} = $&{name}_result"']
    return lines


def measure_slicer(corner, netlist, clock_high):
    """Threshold at three trim codes, and the sampling instant of a rising and a falling input."""
    netlist.require("strongarm")
    vdd = corner.vdd
    mid = vdd / 2
    body, edge, decide, stop = slicer_deck(corner, netlist, clock_high)
    control = [".control", "setplot new", "set home = $curplot"]
    for code in TRIM_CODES:
        word = code & 0x3F
        for bit in range(6):
            control.append(f"alter vtrim{bit} dc = {vdd * ((word >> bit) & 1):.4g}")
        label = f"threshold_{'m' if code < 0 else 'p'}{abs(code)}"
        setter = [f"let vin = {mid:.6e} + {label}_x",
                  f"alter @vinp[pwl] = [ 0 $&vin 1 $&vin ]"]
        control += bisect_block(label, setter, -0.12, 0.12, decide, stop, vdd / 2)
    for bit in range(6):
        control.append(f"alter vtrim{bit} dc = 0")
    # input steps of 20 mV either way with 100 ps ramps, timed against the edge
    for name, before, after, invert in (("instant_rise", -0.02, 0.02, True),
                                        ("instant_fall", 0.02, -0.02, False)):
        setter = [f"let ta = {edge:.6e} + {name}_x - 50e-12", "let tb = ta + 100e-12",
                  f"alter @vinp[pwl] = [ 0 {mid + before:.6e} $&ta {mid + before:.6e} "
                  f"$&tb {mid + after:.6e} 1 {mid + after:.6e} ]"]
        control += bisect_block(name, setter, -250e-12, 250e-12, decide, stop, vdd / 2, invert)
    control.append(".endc")
    report = spice.run(corner, "model_slicer", spice.deck(corner, "model slicer threshold and aperture",
                                                            "\n".join(body + control)))
    names = [f"threshold_{'m' if c < 0 else 'p'}{abs(c)}" for c in TRIM_CODES]
    names += ["instant_rise", "instant_fall"]
    figures = spice.read_figures(report, names)
    low, zero, high = (figures[name] for name in names[:3])
    for name in names[:3]:
        if abs(figures[name]) > 0.119:
            raise spice.SimulationError(f"{name} reached the end of its search")
    step = (high - low) / (TRIM_CODES[2] - TRIM_CODES[0])
    if not step > 0:
        raise spice.SimulationError(f"slicer trim step {step * 1e3:.3f} mV is not positive")
    rise, fall = figures["instant_rise"], figures["instant_fall"]
    for name in ("instant_rise", "instant_fall"):
        if abs(figures[name]) > 249e-12:
            raise spice.SimulationError(f"{name} reached the end of its search")
    return {"trim_step_v": step, "offset_v": zero, "sample_offset_ps": (rise + fall) / 2 * 1e12,
            "aperture_ps": abs(rise - fall) * 1e12}


# ----------------------------------------------------------------------------
# Strobe receiver threshold
# ----------------------------------------------------------------------------

SRX_CODES = (-8, 0, 7)


def measure_strobe_rx(corner, netlist):
    netlist.require("strobe_rx")
    vdd = corner.vdd
    body = [f"vsup sup 0 {vdd:.4g}", f"vmid vmid 0 {vdd / 2:.4g}", f"vin in 0 {vdd / 2:.4g}",
            f"ven en 0 {vdd:.4g}"]
    for bit in range(5):
        body.append(f"vtrim{bit} trim{bit} 0 0")
    nets = {"IN": "in", "VMID": "vmid", "EN": "en", "OUT": "out", "VDD": "sup", "VSS": "0"}
    nets.update({f"TRIM{k}": f"trim{k}" for k in range(5)})
    body += [netlist.instance("srx", "strobe_rx", nets), "cout out 0 5f"]
    body += [".control", "setplot new", "set home = $curplot"]
    names = []
    for code in SRX_CODES:
        word = code & 0x1F
        for bit in range(5):
            body.append(f"alter vtrim{bit} dc = {vdd * ((word >> bit) & 1):.4g}")
        name = f"srx_{'m' if code < 0 else 'p'}{abs(code)}"
        names.append(name)
        body += [f"dc vin {vdd / 2 - 0.15:.4g} {vdd / 2 + 0.15:.4g} 0.0005",
                 f"meas dc th when v(out)={vdd / 2:.4g} cross=1", "set run = $curplot",
                 "setplot $home", f"let {name}_v = {{$run}}.th - {vdd / 2:.6e}",
                 f'echo "{name} = $&{name}_v"', "destroy $run"]
    body.append(".endc")
    report = spice.run(corner, "model_srx", spice.deck(corner, "model strobe_rx threshold", "\n".join(body)))
    figures = spice.read_figures(report, names)
    low, zero, high = (figures[name] for name in names)
    step = (high - low) / (SRX_CODES[2] - SRX_CODES[0])
    if not step > 0:
        raise spice.SimulationError(f"strobe_rx trim step {step * 1e3:.3f} mV is not positive")
    return {"offset_v": zero, "trim_step_v": step}


# ----------------------------------------------------------------------------
# Ring oscillators
# ----------------------------------------------------------------------------

PW_RING_CODES = (0, 3, 7)
RING_TIME = 60e-9
PW_RING_TIME = 70e-9              # ten ring periods, and five OUT edges of code 0 on the released ring at ss and 0 C
PW_RING_DIVIDER = 16
PW_RING_EDGES = (4, 11)            # ring node edges skipped and timed
PW_OUT_EDGES = (1, 3)              # OUT edges skipped and timed, as the check of the divider
DELAY_RING_TIME = 100e-9           # delay_ring's OUT period reaches about 35 ns at ss and 0 C


def ring_period(t, out, vdd, skip=0, least=2):
    """Mean period over the rising edges after the enable, less the first skip edges."""
    edges = crossings(t, out, vdd / 2, 1)
    edges = edges[edges > START][skip:]
    if edges.size < max(least, 2):
        raise spice.SimulationError(f"ring gave {edges.size} rising edges after the first {skip} "
                                    f"in {t[-1] * 1e9:.0f} ns")
    return float(np.mean(np.diff(edges)))


def ring_deck(corner, netlist, temp, cells, stop=RING_TIME, ends=()):
    """A ring run to stop, or to the last of the rising edges in ends, counted after START."""
    vdd = corner.vdd
    body = [] if temp is None else [f".temp {temp:.4g}"]
    body += [f"vsup sup 0 {vdd:.4g}", f"ven en_src 0 pwl(0 0 {START:.6e} 0 {START + EDGE:.6e} {vdd:.4g})",
             f"ren en_src en {SOURCE_OHMS}"]
    body += [f".meas tran ring_end{index} when v({node})={vdd / 2:.4g} rise={count} td={START:.6e}"
             for index, (node, count) in enumerate(ends)]
    if ends:
        body.append(".option autostop")
    return body + cells + [".control", "set wr_vecnames", "set wr_singlescale",
                           f"tran {STEP:.3e} {stop:.6e}"]


def measure_delay_ring(corner, netlist, temp=None):
    """OUT frequency of delay_ring on VREG."""
    netlist.require("delay_ring")
    cells = []
    rail = "sup"
    if netlist.has_devices("strobe_reg"):
        cells.append(netlist.instance("reg", "strobe_reg", dict(EN="sup", VREG="vreg", VBG="vbg", VDD="sup", VSS="0")))
        cells += initial_state(regulator_state(corner, netlist, corner.vdd, temp))
        rail = "vreg"
    cells += [netlist.instance("dring", "delay_ring", dict(EN="en", OUT="dout", VREG=rail, VDD="sup",
                                                          VSS="0")), "cdout dout 0 5f"]
    name = "model_delay_ring" + ("" if temp is None else "_temp")
    body = ring_deck(corner, netlist, temp, cells, DELAY_RING_TIME) + [f"wrdata {name}.txt v(dout)", ".endc"]
    spice.run(corner, name, spice.deck(corner, "model delay_ring", "\n".join(body)), outputs=[f"{name}.txt"])
    wave = spice.read_wrdata(corner.workdir / f"{name}.txt")
    return 1 / ring_period(wave["time"], wave["v(dout)"], corner.vdd)


def measure_pw_ring(corner, netlist, temp=None):
    """OUT frequency of pw_ring at PW codes 0, 3 and 7, linear in period between them.

    The ring node is timed over ten periods and OUT taken as its sixteenth,
    because the divider starts in no set state and its first period is short.
    OUT of code 0 checks the division.
    """
    netlist.require("pw_ring")
    cells = []
    for code in PW_RING_CODES:
        bits = {f"PW{bit}": ("sup" if (code >> bit) & 1 else "0") for bit in range(3)}
        cells += [netlist.instance(f"pring{code}", "pw_ring", dict(bits, EN="en", OUT=f"pout{code}",
                                                                  VDD="sup", VSS="0")),
                  f"cpout{code} pout{code} 0 5f"]
    name = "model_pw_ring" + ("" if temp is None else "_temp")
    probes = " ".join([f"v(xpring{code}.r0)" for code in PW_RING_CODES] + ["v(pout0)"])
    # The run ends once every edge that the figures take has come, so each
    # ring is timed over the periods that its code gives before OUT's last.
    ends = [(f"xpring{code}.r0", sum(PW_RING_EDGES)) for code in PW_RING_CODES]
    ends.append(("pout0", sum(PW_OUT_EDGES)))
    body = ring_deck(corner, netlist, temp, cells, PW_RING_TIME, ends)
    body += [f"wrdata {name}.txt {probes}", ".endc"]
    spice.run(corner, name, spice.deck(corner, "model pw_ring", "\n".join(body)), outputs=[f"{name}.txt"])
    wave = spice.read_wrdata(corner.workdir / f"{name}.txt")
    skip, least = PW_RING_EDGES
    rings = [ring_period(wave["time"], wave[f"v(xpring{code}.r0)"], corner.vdd, skip=skip, least=least)
             for code in PW_RING_CODES]
    skip, least = PW_OUT_EDGES
    divided = ring_period(wave["time"], wave["v(pout0)"], corner.vdd, skip=skip, least=least)
    if abs(divided / (PW_RING_DIVIDER * rings[0]) - 1) > 0.02:
        raise spice.SimulationError(f"pw_ring divides by {divided / rings[0]:.2f} at code 0")
    periods = [PW_RING_DIVIDER * ring for ring in rings]
    return list(1 / np.interp(np.arange(8), PW_RING_CODES, periods))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def format_params(params, header):
    lines = [f"# {line}" for line in header]
    width = max(len(name) for name in params)
    for name, value in params.items():
        values = np.atleast_1d(np.asarray(value, dtype=float))
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise spice.SimulationError(f"model parameter {name} is empty or not finite")
        lines.append(f"{name:<{width}} {values.size:4d} " + " ".join(f"{x:.7g}" for x in values))
    return "\n".join(lines) + "\n"


def read_params(path):
    """The parameter file back as a dict of float arrays."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            count = int(words[1])
            values = [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise spice.SimulationError(f"{path}:{number} is not 'name count values'") from None
        if count != len(values) or count < 1:
            raise spice.SimulationError(f"{path}:{number} holds {len(values)} values for {count}")
        if words[0] in params:
            raise spice.SimulationError(f"{path}:{number} repeats {words[0]}")
        params[words[0]] = np.array(values)
    return params


def model_params(corner, temp_other, channel, path_table, regulator, vref, slicer, srx, rings,
                 drift=True, offset_sigma_v=OFFSET_SIGMA_V):
    """Parameters of the slice model; a ring that is not built leaves its entries out.

    Without drift the file holds the training set, and DRIFT_DEFAULT stands
    for the regulator's time constant and every supply and temperature
    coefficient.
    """
    # The model reads ser_d at the CK0 edge after the logic sets it, one period
    # after the bench sources change, so that period comes off the latency.
    params = {
        "vdd_v": corner.vdd,
        "temp_c": corner.temp,
        "serialiser_latency_ps": channel["latency_ps"] - PHASE_PERIOD * 1e12,
        "driver_load_cap_f": channel["load_cap_f"],
        "driver_share_efficiency": channel["share_efficiency"],
        "driver_share_efficiency_fall": channel["share_efficiency_fall"],
        "driver_store_mean_v": channel["store_mean_v"],
        "channel_pw_code": channel["pw_code"],
        "channel_step_ps": RESPONSE_STEP * 1e12,
        "channel_share_store_v": channel["share_store_v"],
    }
    # C_S is seen only where the switch shares charge; without sharing the
    # model's store takes no part and the key is left out.
    if channel["store_cap_f"] is not None:
        params["driver_store_cap_f"] = channel["store_cap_f"]
    for name in ("rise_self", "fall_self", "rise_after_fall", "fall_after_rise", "rise_cross",
                 "fall_cross", "rise_even", "fall_even",
                 "rise_odd", "fall_odd", "share"):
        params[f"channel_{name}_v"] = channel[name]
    params.update({
        "channel_far_low_v": channel["far_low_v"],
        "channel_far_high_v": channel["far_high_v"],
        "strobe_far_rise_ps": channel["strobe_rise_ps"],
        "strobe_far_fall_ps": channel["strobe_fall_ps"],
        "strobe_far_rise_slew_v_per_ps": channel["strobe_rise_slew_v_per_ps"],
        "strobe_far_fall_slew_v_per_ps": channel["strobe_fall_slew_v_per_ps"],
        "strobe_far_mean_v": channel["strobe_mean_v"],
        "vref_v": vref["vref_v"],
        "vref_supply_coefficient": vref["vref_supply_coefficient"],
        "vmid_v": vref["vmid_v"],
        "vmid_supply_coefficient": vref["vmid_supply_coefficient"],
        "srx_offset_v": srx["offset_v"],
        "srx_trim_step_v": srx["trim_step_v"],
        "regulator_settle_ps": regulator["settle_ps"] if drift else DRIFT_DEFAULT,
        "slicer_trim_step_v": slicer["trim_step_v"],
        "slicer_sample_offset_ps": slicer["sample_offset_ps"],
        "slicer_aperture_ps": slicer["aperture_ps"],
        "slicer_offset_sigma_v": offset_sigma_v,
        "noise_sigma_v": NOISE_SIGMA_V,
        "jitter_sigma_ps": JITTER_SIGMA_PS,
    })
    params.update(path_table)
    span = temp_other - corner.temp

    def built(name):
        return rings.get(name) is not None and (not drift or rings.get(f"{name}_other") is not None)

    def temp_coefficient(name, index=None):
        if not drift:
            return DRIFT_DEFAULT
        now, other = rings[name], rings[f"{name}_other"]
        if index is not None:
            now, other = now[index], other[index]
        return (now / other - 1) / span

    if built("delay"):
        params["ring_delay_out_hz"] = rings["delay"]
        params["ring_delay_supply_coefficient"] = path_table["delay_supply_coefficient"][0]
        params["ring_delay_temp_coefficient_per_c"] = temp_coefficient("delay")
    if built("pw"):
        params["ring_pw_out_hz"] = rings["pw"]
        params["ring_pw_temp_coefficient_per_c"] = temp_coefficient("pw", 3)
    return params


def blocks_params(corner, blocks):
    """model_params on the results of measure_blocks."""
    return model_params(corner, blocks["temp_other"], blocks["channel"], blocks["path"],
                        blocks["regulator"], blocks["vref"], blocks["slicer"], blocks["srx"],
                        blocks["rings"], blocks["drift"], blocks["offset_sigma_v"])


# ----------------------------------------------------------------------------
# Block measurements at a corner
# ----------------------------------------------------------------------------

PW_FIRST = 1                       # channel code when pw_ring is not built
WORD_CLOCK_HZ = 80e6


def other_temperature(temp):
    """The far end of the 0 to 105 C range, for the temperature coefficients."""
    return 0.0 if temp > 52.5 else 105.0


def regulator_figures(corner, netlist, step=True):
    """VREG, its settling after a supply step and its static change; VDD where strobe_reg is missing.

    Without step the supply step is not run, and its two figures are None.
    """
    if not netlist.has_devices("strobe_reg"):
        return {"present": False, "vreg_v": corner.vdd, "settle_ps": 0.0, "step_change_v": 0.0}
    state = regulator_state(corner, netlist, corner.vdd)
    settle, change = regulator_step(corner, netlist, state) if step else (None, None)
    return {"present": True, "vreg_v": state["vreg"], "settle_ps": settle, "step_change_v": change}


def rtl_parameter(name):
    """Default value of one of dq_ctrl's integer parameters, read from its source."""
    text = (RTL_DIR / "dq_ctrl.sv").read_text()
    match = re.search(rf"parameter\b[^;=]*\b{name}\s*=\s*(?:\d+'d)?(\d+)\s*[,)]", text)
    if not match:
        raise spice.SimulationError(f"dq_ctrl has no integer parameter {name}")
    return int(match.group(1))


def expected_pw_code(ring_pw_hz):
    """The PW code that the sequencer should take from these pw_ring frequencies.

    The shortest code whose count over RingWindow word clocks is at or below
    the target, or the code below it where that count lies nearer the target
    (a tie keeps the longer code), else the longest. A count window catches
    the nearest whole number of edges more often than not, so the count is
    rounded. The channel runs start there; the logic's own choice on the
    model still decides.
    """
    window, target = rtl_parameter("RingWindow"), rtl_parameter("PwTargetDefault")
    hz = np.asarray(ring_pw_hz, dtype=float)
    if hz.shape != (8,) or not np.all(np.isfinite(hz)) or np.any(hz <= 0):
        raise measure.MeasureError("pw_ring frequencies must be eight positive numbers")
    counts = [round(frequency * window / WORD_CLOCK_HZ) for frequency in hz]
    for code, count in enumerate(counts):
        if count <= target:
            if code > 0 and counts[code - 1] - target < target - count:
                return code - 1
            return code
    return 7


def measure_blocks(corner, pw_code=None, jobs=1, log=print, drift=True,
                   offset_sigma_v=OFFSET_SIGMA_V):
    """Every block figure that the model takes, with independent runs on up to jobs processes.

    Without drift only the training set is measured. The supply step of
    strobe_reg, the strobe path at 95% supply and at the other temperature,
    and the rings at the other temperature are left out, and the parameter
    file cannot run drift. The channel runs at pw_code, or else at the code
    that the sequencer should take from pw_ring. Returns the results and the
    list of measurements that could not run because a cell is not built; any
    other failure raises.
    """
    from concurrent.futures import ThreadPoolExecutor

    netlist = Netlist(corner.netlist)
    timings = {}
    missing = []
    temp_other = other_temperature(corner.temp)

    def timed(name, function, *args):
        begin = time.monotonic()
        try:
            value = function(*args)
        except CellMissing as reason:
            missing.append(f"{name}: {reason}")
            value = None
        timings[name] = time.monotonic() - begin
        log(f"model: {name} {'measured' if value is not None else 'not measured'} "
            f"in {timings[name]:.1f} s")
        return value

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        loads = pool.submit(timed, "pad loads", pad_loads, corner, netlist)
        regulator = pool.submit(timed, "strobe_reg", regulator_figures, corner, netlist, drift)
        vref = pool.submit(timed, "VREF", measure_vref, corner, netlist)
        srx = pool.submit(timed, "strobe_rx threshold", measure_strobe_rx, corner, netlist)
        pw_ring = pool.submit(timed, "pw_ring", measure_pw_ring, corner, netlist)
        if pw_code is None:
            pw_code = expected_pw_code(pw_ring.result()) if pw_ring.result() else PW_FIRST
            log(f"model: channel runs at PW code {pw_code}")
        quiet = pool.submit(timed, "channel, quiet aggressors", measure_quiet, corner, netlist, pw_code,
                            loads.result())
        clock_high = regulator.result()["vreg_v"] if regulator.result() else corner.vdd
        slicer = pool.submit(timed, "slicer", measure_slicer, corner, netlist, clock_high)
        ring_runs = [("delay", "delay_ring", measure_delay_ring, ())]
        if drift:
            ring_runs += [("delay_other", "delay_ring at the other temperature", measure_delay_ring,
                           (temp_other,)),
                          ("pw_other", "pw_ring at the other temperature", measure_pw_ring,
                           (temp_other,))]
        rings = {key: pool.submit(timed, name, function, corner, netlist, *args)
                 for key, name, function, args in ring_runs}
        rings["pw"] = pw_ring
        if quiet.result() is None:
            raise spice.SimulationError("the channel could not be measured: " + "; ".join(missing))
        swing = quiet.result()["strobe_swing_v"]
        coupled = pool.submit(timed, "channel, replayed aggressors", measure_coupled, corner, netlist,
                              pw_code, loads.result(), quiet.result())
        path_runs = [("strobe path", (1.0,))]
        if drift:
            path_runs += [("strobe path at 95% supply", (1 + STEP_PCT / 100,)),
                          ("strobe path at the other temperature", (1.0, temp_other)),
                          ("strobe path through a 5% supply step", (1.0, None, True))]
        paths = [pool.submit(timed, name, measure_path, corner, netlist, swing, *args)
                 for name, args in path_runs]
        results = {"loads": loads.result(), "regulator": regulator.result(), "vref": vref.result(),
                   "srx": srx.result(), "slicer": slicer.result(), "quiet": quiet.result(),
                   "coupled": coupled.result(), "paths": [path.result() for path in paths],
                   "rings": {key: future.result() for key, future in rings.items()}}

    essential = [name for name in ("loads", "regulator", "vref", "srx", "slicer", "coupled")
                 if results[name] is None] + ["paths"] * any(path is None for path in results["paths"])
    if essential:
        raise spice.SimulationError("no model without " + ", ".join(essential) + ": " + "; ".join(missing))
    channel = dict(results["quiet"], **results["coupled"])
    holds = [path[0] for path in results["paths"]]
    nominal, low, hot = holds[:3] if drift else (holds[0], None, None)
    changes = None
    if drift:
        check_step_reference(nominal, holds[3])
        changes = results["paths"][3][2]
    results.update({
        "channel": channel,
        "path": dict(path_tables(nominal, low, hot, corner.temp, temp_other), **step_tables(changes)),
        "holds": (nominal, low, hot), "temp_other": temp_other, "timings": timings,
        "missing": missing, "pw_code_measured": pw_code, "drift": drift,
        "offset_sigma_v": offset_sigma_v, "notes": params_notes(drift, offset_sigma_v),
    })
    results["params"] = blocks_params(corner, results)
    return results


def params_notes(drift, offset_sigma_v):
    """Header lines of a parameter file that is not the full set."""
    notes = []
    if not drift:
        notes.append(f"Training set only: the supply and temperature coefficients and "
                     f"regulator_settle_ps are {DRIFT_DEFAULT:g},")
        notes.append("not measured, so this file can't run drift.")
    if offset_sigma_v != OFFSET_SIGMA_V:
        notes.append(f"slicer_offset_sigma_v is {offset_sigma_v:g} V, for slicers without mismatch.")
    return notes


def write_params(path, params, corner, pw_code, missing=(), notes=()):
    header = [f"Slice model parameters at corner {corner.name}, do not edit.",
              "Generated through isocharge/model_flow.py from block simulations",
              f"at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), channel at PW code {pw_code}.",
              "Each line is: name count values. Noise, jitter and the slicer offset sigma are",
              "assumptions, not simulation results."]
    header += list(notes)
    header += [f"Not measured, so absent: {reason}" for reason in missing]
    Path(path).write_text(format_params(params, header))


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

VERILATOR_FLAGS = ["--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style"]


def rtl_sources():
    if not (RTL_DIR / "dq_ctrl.sv").is_file():
        raise spice.SimulationError("rtl/dq_ctrl.sv is missing, so the logic can't run on the model")
    files = sorted(RTL_DIR.glob("*.sv"))
    packages = [path for path in files if path.name.endswith("_pkg.sv")]
    return packages + [path for path in files if path not in packages]


HARNESS_VARIABLE = "ISOCHARGE_MODEL_HARNESS"
DIGEST_FILE = "sources.sha256"


def harness_sources(top="model_harness", extra=()):
    sources = [MODEL_DIR / name for name in MODEL_SOURCES] + [MODEL_DIR / f"{top}.sv"]
    if top == "model_harness":
        sources = rtl_sources() + sources
    return sources + [Path(path) for path in extra]


def harness_digest(top="model_harness", extra=()):
    """SHA-256 of Verilator's version, the flags, the top and every source's name and text."""
    if shutil.which("verilator") is None:
        raise spice.SimulationError("verilator is not installed")
    version = subprocess.run(["verilator", "--version"], stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True).stdout.strip()
    digest = hashlib.sha256("\n".join([version, *VERILATOR_FLAGS, top]).encode())
    for path in harness_sources(top, extra):
        digest.update(f"\n{path.name}\n".encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def harness(workdir, log=print):
    """The executable that make built before the benches, else a build of its own.

    A build made elsewhere is taken only while its digest matches the sources
    here, so a planted fault in the logic or the model, applied to a copy of
    the project, is built afresh.
    """
    prebuilt = os.environ.get(HARNESS_VARIABLE)
    if prebuilt:
        executable = Path(prebuilt)
        stamp = executable.parent / DIGEST_FILE
        if executable.is_file() and stamp.is_file() and \
                stamp.read_text().strip() == harness_digest():
            log(f"model: logic and model taken from {executable}, built from these sources")
            return executable
        log(f"model: {executable} was not built from these sources, so they are built here")
    begin = time.monotonic()
    executable = build_harness(workdir)
    log(f"model: logic and model built in {time.monotonic() - begin:.0f} s")
    return executable


def build_harness(workdir, top="model_harness", extra=(), jobs=1):
    """Verilator build of the logic and the model on jobs compilers; returns the executable."""
    if shutil.which("verilator") is None:
        raise spice.SimulationError("verilator is not installed")
    sources = harness_sources(top, extra)
    build = Path(workdir).resolve() / f"obj_{top}"
    command = ["verilator", *VERILATOR_FLAGS, "--build-jobs", str(jobs), "--top-module", top,
               "-Mdir", str(build), "-o", top]
    command += [str(path) for path in sources]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (Path(workdir) / f"verilator_{top}.log").write_text(result.stdout)
    executable = build / top
    if result.returncode != 0 or not executable.is_file():
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise spice.SimulationError(f"verilator build of {top} failed:\n{tail}")
    (build / DIGEST_FILE).write_text(harness_digest(top, extra) + "\n")
    return executable


def run_model(executable, params_path, seed, workdir, name, options=()):
    """One model run; its 'name = number' lines become a dict."""
    log = Path(workdir) / f"{name}.log"
    command = [str(Path(executable).resolve()), f"+params={Path(params_path).resolve()}", f"+seed={seed}",
               *options]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            cwd=workdir)
    log.write_text(result.stdout)
    if result.returncode != 0 or re.search(r"%(Error|Fatal)", result.stdout):
        tail = "\n".join(result.stdout.splitlines()[-12:])
        raise spice.SimulationError(f"model run {name} failed (exit {result.returncode}):\n{tail}")
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    return figures


def ber_estimate_log10(margin_ui, jitter_sigma_ps=JITTER_SIGMA_PS):
    """log10 of the Gaussian tail beyond a timing margin, for random jitter alone.

    This is an estimate under the assumed jitter, never a measured rate.
    """
    if jitter_sigma_ps <= 0:
        raise measure.MeasureError("jitter sigma must be positive")
    q = margin_ui * UI_PS / jitter_sigma_ps
    if q <= 0:
        return 0.0
    if q < 30:
        return math.log10(max(0.5 * math.erfc(q / math.sqrt(2)), 1e-300))
    return -(q * q / 2) / math.log(10) - math.log10(q * math.sqrt(2 * math.pi))


def train(executable, params_path, workdir, seed=3, trace=None, corner_temp=None):
    options = ["+trace_every=16"]
    if trace:
        options.append(f"+trace={Path(trace).resolve()}")
    if corner_temp is not None:
        options.append(f"+temp_start={corner_temp:g}")
    figures = run_model(executable, params_path, seed, workdir, "model_train", options)
    if "train_word_clocks" not in figures or figures["train_word_clocks"] < 0:
        raise spice.SimulationError("the training run printed no training time")
    return figures


def drift(executable, params_path, workdir, seed=3, trace=None, ramp_words=200000):
    options = ["+drift=1", "+temp_start=0", "+temp_stop=105", f"+ramp_words={ramp_words}",
               "+step_pct=-5", "+trace_every=256"]
    if trace:
        options.append(f"+trace={Path(trace).resolve()}")
    figures = run_model(executable, params_path, seed, workdir, "model_drift", options)
    printed = ["drift_margin_ui", "drift_half_eye_ui", "drift_strobe_step_ui", "drift_vref_step_ui",
               "drift_vmid_step_ui", "pw_code"]
    missing = [name for name in printed if name not in figures]
    if missing:
        raise spice.SimulationError("the drift run printed no " + ", ".join(missing))
    return figures


# dq_driver_rnm stops a run whose PW code, with REC high, is not the channel's
PW_MISMATCH = re.compile(r"PW code (\d+) in use with REC high, channel measured at PW code (\d+)")


def code_in_use(error):
    """The PW code that a stopped model run was using, or None for any other failure."""
    match = PW_MISMATCH.search(str(error))
    return int(match.group(1)) if match else None


def remeasure_channel(corner, blocks, pw_code, params_path, log=print):
    """The channel measured again at pw_code, and the parameters written to params_path."""
    begin = time.monotonic()
    netlist = Netlist(corner.netlist)
    blocks["channel"] = measure_channel(corner, netlist, pw_code, blocks["loads"])
    log(f"model: channel at PW code {pw_code} measured in {time.monotonic() - begin:.1f} s")
    blocks["params"] = blocks_params(corner, blocks)
    blocks["pw_code_measured"] = pw_code
    write_params(params_path, blocks["params"], corner, pw_code, notes=blocks["notes"])


def find_codes_from(corner, blocks, seed=3, log=print, executable=None, picked=None):
    """Training on measured blocks, whose parameters are in the corner's model_params.txt.

    Returns the codes with their source and the model's eye width, the
    training run's figures, the block results, the executable and the
    parameter file. The channel is measured first at the code that
    measure_blocks chose. If the logic takes another PW code, the model
    stops there, and the channel is measured again at that code and
    training rerun. picked, where given, is called with the PW code as
    soon as the first training run has chosen it.
    """
    workdir = Path(corner.workdir)
    if blocks["missing"]:
        raise CellMissing("the model can't run the logic: " + "; ".join(blocks["missing"]))
    params_path = workdir / "model_params.txt"
    if executable is None:
        executable = harness(workdir, log)
    trace = workdir / "train_trace.txt"
    try:
        figures = train(executable, params_path, workdir, seed, trace=trace, corner_temp=corner.temp)
        chosen = int(figures["pw_code"])
    except spice.SimulationError as error:
        chosen = code_in_use(error)
        if chosen is None:
            raise
    if picked is not None:
        picked(chosen)
    if chosen != blocks["pw_code_measured"]:
        log(f"model: the logic chose PW code {chosen}, so the channel is measured again there")
        remeasure_channel(corner, blocks, chosen, params_path, log)
        figures = train(executable, params_path, workdir, seed, trace=trace, corner_temp=corner.temp)
    codes = {
        "pw_code": int(figures["pw_code"]),
        "delay_code": int(figures["delay_code"]),
        "vref_code": int(figures["vref_code"]),
        "vmid_code": int(figures["vmid_code"]),
        "srx_trim": int(figures["srx_trim"]),
        "slicer_trims": [int(figures[f"slicer_trim_{k}"]) for k in range(16)],
        "source": f"dq_ctrl trained on slice_rnm with parameters from block runs at {corner.name}",
        "eye_width_ui": figures["eye_width_ui"],
    }
    return codes, figures, blocks, executable, params_path


def drift_at_its_code(corner, blocks, executable, params_path, seed=3, ramp_words=200000, log=print):
    """The drift run, with the channel measured at the PW code that it trains at.

    The drift run trains at the ramp's first temperature, where pw_ring may
    give another code than at the corner's. The model then stops, and the
    channel is measured again at that code into model_params_drift.txt,
    which the drift run takes. Returns the figures and the parameter file used.
    """
    workdir = Path(corner.workdir)
    trace = workdir / "drift_trace.txt"
    try:
        return drift(executable, params_path, workdir, seed, trace=trace, ramp_words=ramp_words), params_path
    except spice.SimulationError as error:
        chosen = code_in_use(error)
        if chosen is None:
            raise
    log(f"model: the drift run took PW code {chosen}, so the channel is measured again there")
    drift_path = workdir / "model_params_drift.txt"
    remeasure_channel(corner, dict(blocks), chosen, drift_path, log)
    return drift(executable, drift_path, workdir, seed, trace=trace, ramp_words=ramp_words), drift_path


# ----------------------------------------------------------------------------
# Committed parameters
# ----------------------------------------------------------------------------

def stale_params(fresh, committed):
    """Names whose values in the two files differ by more than their rounding.

    Both files print seven significant digits, so one unit in the seventh
    digit of the larger value is rounding. A name in one file only, or with
    another count, is stale too.
    """
    new, old = read_params(fresh), read_params(committed)
    stale = []
    for name in sorted(set(new) | set(old)):
        if name not in new or name not in old or new[name].size != old[name].size:
            stale.append(name)
            continue
        largest = np.maximum(np.abs(new[name]), np.abs(old[name]))
        unit = np.where(largest > 0, 10.0 ** (np.floor(np.log10(np.where(largest > 0, largest, 1.0))) - 6), 0.0)
        if np.any(np.abs(new[name] - old[name]) > unit * (1 + 1e-9)):
            stale.append(name)
    return stale


def block_figures(blocks):
    """Block figures worth printing beside the model's own."""
    channel = blocks["channel"]
    nominal, low, hot = blocks["holds"]
    params = blocks["params"]
    figures = {
        "load_cap_pf": channel["load_cap_f"] * 1e12,
        "share_efficiency": channel["share_efficiency"],
        "store_mean_v": channel["store_mean_v"],
        "rise_energy_pj": channel["rise_energy_pj"],
        "rise_energy_norec_pj": channel["rise_energy_norec_pj"],
        "strobe_far_rise_ps": channel["strobe_rise_ps"],
        "strobe_far_fall_ps": channel["strobe_fall_ps"],
        "path_code0_ps": nominal[0]["rise"] * 1e12,
        "path_code63_ps": nominal[-1]["rise"] * 1e12,
        "path_unit_ps": (nominal[-1]["rise"] - nominal[0]["rise"]) / 63 * 1e12,
        "path_supply_coefficient_c0": params["delay_supply_coefficient"][0],
        "path_supply_coefficient_c63": params["delay_supply_coefficient"][-1],
        "path_temp_coefficient_ppm_per_c": params["delay_temp_coefficient_per_c"][0] * 1e6,
        "path_line_ma": nominal[0]["current"] * 1e3,
        "vreg_v": blocks["regulator"]["vreg_v"],
        "regulator_settle_ps": blocks["regulator"]["settle_ps"],
        "vref_code0_v": params["vref_v"][0],
        "vref_code63_v": params["vref_v"][63],
        "vref_supply_coefficient_c32": params["vref_supply_coefficient"][32],
        "vmid_code8_v": params["vmid_v"][VMID_RESET],
        "vmid_supply_coefficient": params["vmid_supply_coefficient"],
        "share_efficiency_fall": channel["share_efficiency_fall"],
        "strobe_far_mean_v": channel["strobe_mean_v"],
        "slicer_trim_step_mv": params["slicer_trim_step_v"] * 1e3,
        "slicer_sample_offset_ps": params["slicer_sample_offset_ps"],
        "slicer_aperture_ps": params["slicer_aperture_ps"],
        "srx_trim_step_mv": params["srx_trim_step_v"] * 1e3,
        "srx_offset_mv": params["srx_offset_v"] * 1e3,
    }
    if channel["store_cap_f"] is not None:
        figures["store_cap_pf"] = channel["store_cap_f"] * 1e12
    if "ring_delay_out_hz" in params:
        figures["ring_delay_mhz"] = float(params["ring_delay_out_hz"]) / 1e6
    if "ring_pw_out_hz" in params:
        figures["ring_pw_code0_mhz"] = params["ring_pw_out_hz"][0] / 1e6
        figures["ring_pw_code7_mhz"] = params["ring_pw_out_hz"][7] / 1e6
    return figures
