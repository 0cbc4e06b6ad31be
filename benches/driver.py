#!/usr/bin/env python3
# ============================================================================
# driver.py                Recycling saving and timing of the DQ driver
# ============================================================================

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from isocharge import driver, measure, spice                      # noqa: E402
from isocharge.model_flow import (WORD_CLOCK_HZ, expected_pw_code,  # noqa: E402
                                  rtl_parameter)
from isocharge.stimulus import (EDGE, SOURCE_OHMS, UI,  # noqa: E402
                                PHASE_PERIOD, bit_source, level_source,
                                phase_sources)

CHANNEL = Path(__file__).resolve().parents[1] / "channel" / "interposer.spice"

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------

START = 1e-9                 # first rising edge of CK0
DATA_LEAD = 1.5 * UI         # D0..D3 change this long before their CK0 edge
PREAMBLE = 32                # toggling bits, the strobe's pattern
PERIOD = 127
SKIP = 4                     # PRBS bits before the energy window
TAIL = 8                     # bits after the window, for the pipeline
TOGGLE_SPAN = (12, 28)       # preamble bits judged for duty and the store's start
SHORTEST = 0                 # the product's code whenever REC is low
SECOND = 4                   # REC-low check code when the logic takes the shortest
STATIC_TIME = 5e-6
STATIC_BURST = 8             # toggling bits after each static run
STATIC_STEP = 5e-9           # largest step; 1 ns moved the first crossings by 3e-6 ps



@dataclass(frozen=True)
class Plan:
    """Toggling preamble, PRBS7 bits ahead of the judged period, judged preamble bits."""
    preamble: int
    settle: int
    toggle_span: tuple

    @property
    def stream(self):
        prbs = (measure.prbs7(PERIOD) * 3)[:self.settle + SKIP + PERIOD + TAIL]
        return measure.toggle(self.preamble, first=1) + prbs

    @property
    def stop(self):
        return START + len(self.stream) * UI


# The store climbs over the first PRBS7 period with REC high, so that run
# settles it for a whole period and judges the next one, which at ss and tt
# agreed with a third period within 5 mV. On the toggling pattern the store
# settles over about 50 bits at ss, so that run judges the last 24 preamble
# bits and compares them with the 24 before.
PLAIN = Plan(PREAMBLE, 0, TOGGLE_SPAN)
SETTLED = Plan(96, PERIOD, (72, 96))
STREAM = PLAIN.stream
STOP = PLAIN.stop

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

def paused_pwl(points, pause_at, pause):
    """Shift every breakpoint after pause_at by pause, holding the level."""
    return [(t if t <= pause_at else t + pause, v) for t, v in points]


def phase_points(vdd, start, index, stop):
    """Breakpoints of one quarter-rate phase, as phase_sources draws it."""
    points = [(0.0, 0.0)]
    edge = start + index * UI
    while edge < stop:
        for level, at in ((vdd, edge), (0.0, edge + 2 * UI)):
            points += [(at - EDGE / 2, vdd - level), (at + EDGE / 2, level)]
        edge += PHASE_PERIOD
    return points


def pwl_line(name, node, points):
    pairs = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return [f"v{name} {name}_src 0 pwl({pairs})", f"r{name} {name}_src {node} {SOURCE_OHMS}"]


def transmitter(vdd, rec, pw_code, params=""):
    lines = [f".include {CHANNEL}"]

    # supplies
    for name in ("vdd", "pre", "sw", "rp", "ser", "pad", "far"):
        lines.append(f"vsup_{name} sup_{name} 0 {vdd:.4g}")

    # controls
    lines += level_source("lo", "lo", 0.0) + level_source("hi", "hi", vdd)
    lines += level_source("vref", "vref", vdd / 2)
    for bit in range(3):
        lines += level_source(f"pw{bit}", f"pw{bit}", vdd * ((pw_code >> bit) & 1))
    lines += level_source("rec", "rec", vdd * rec) + level_source("oe", "oe", vdd)

    # transmitter
    lines += [
        "xser d0 d1 d2 d3 ck0 ck90 ck180 ck270 dcur dnxt sup_ser 0 ser4",
        "xrp dcur dnxt ck0 ck90 ck180 ck270 pw0 pw1 pw2 rec oe up dn swn swpb sup_rp 0 recpulse",
        f"xdrv up dn swn swpb padn sup_vdd sup_pre sup_sw 0 dq_driver {params}",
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
    return lines


def far_end(far_load):
    # The victim's far pad has an idle driver and two slicer inputs (clock
    # low); the quiet aggressors' far pads carry a capacitor of the same load.
    lines = [
        "xesd_padf padf sup_far 0 pad_esd",
        "xidle_padf lo lo lo hi padf sup_far sup_far sup_far 0 dq_driver",
        "xsa_even padf vref lo lo lo lo lo lo lo lo q_even qb_even sup_far 0 strongarm",
        "xsa_odd padf vref lo lo lo lo lo lo lo lo q_odd qb_odd sup_far 0 strongarm",
    ]
    for pad in ("a1f", "a2f"):
        lines += [f"xesd_{pad} {pad} sup_far 0 pad_esd",
                  f"cstandin_{pad} {pad} 0 {far_load * 1e15:.2f}f"]
    return lines


def analysis(vdd, wave, stop, probes, max_step=None):
    step = f"tran 20p {stop:.6e}" + (f" 0 {max_step:.3e}" if max_step else "")
    return [
        # The keeper holds the store at mid-rail while the pin is idle, so
        # every run starts it there, as a burst after a pause does.
        f".ic v(xdrv.store)={vdd / 2:.4g}",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "option numdgt=8",
        step,
        f"wrdata {wave} " + " ".join(probes),
        ".endc",
    ]


def stream_deck(corner, rec, pw_code, wave, far_load, params="", plan=PLAIN):
    vdd = corner.vdd
    lines = transmitter(vdd, rec, pw_code, params) + far_end(far_load)
    lines += phase_sources(vdd, START)
    for index in range(4):
        lines += bit_source(f"d{index}", f"d{index}", plan.stream[index::4], vdd,
                            START - DATA_LEAD, PHASE_PERIOD)
    probes = ["v(dcur)", "v(padn)", "v(padf)", "v(xdrv.store)"]
    probes += [f"v({node})" for node, _ in GATES.values()]
    probes += [f"i({source})" for source in SUPPLIES.values()]
    lines += analysis(vdd, wave, plan.stop, probes)
    return "\n".join(lines)


def static_plan():
    """Bits and pause times of the keeper run: toggle, hold 0, burst, hold 1, burst."""
    settle = measure.toggle(16, first=1)
    low = [0] * 8 + measure.toggle(STATIC_BURST, first=1) + [1] * 8
    bits = settle + low + measure.toggle(STATIC_BURST, first=0) + [0] * 8
    # pauses in the middle of the two runs of equal bits, counted in DCUR bits
    holds = (len(settle) + 4, len(settle) + 8 + STATIC_BURST + 4)
    return bits, holds


def static_deck(corner, pw_code, wave, far_load):
    """Both pauses stop phases and data together, as a held clock would."""
    vdd = corner.vdd
    bits, holds = static_plan()
    plain_stop = START + (len(bits) + 4) * UI
    lines = transmitter(vdd, 1, pw_code) + far_end(far_load)
    pause = round(STATIC_TIME / PHASE_PERIOD) * PHASE_PERIOD
    marks = [START + (hold + 0.5) * UI for hold in holds]
    for index, node in enumerate(("ck0", "ck90", "ck180", "ck270")):
        points = phase_points(vdd, START, index, plain_stop)
        for shift, mark in enumerate(marks):
            points = paused_pwl(points, mark + shift * pause, pause)
        lines += pwl_line(f"{node}_src", node, points)
    for index in range(4):
        source = bit_source(f"d{index}", f"d{index}", bits[index::4], vdd,
                            START - DATA_LEAD, PHASE_PERIOD)[0]
        text = source[source.index("pwl(") + 4:-1].split()
        points = [(float(text[k]), float(text[k + 1])) for k in range(0, len(text), 2)]
        for shift, mark in enumerate(marks):
            points = paused_pwl(points, mark + shift * pause, pause)
        lines += pwl_line(f"d{index}", f"d{index}", points)
    probes = ["v(dcur)", "v(padn)", "v(padf)", "v(xdrv.store)"]
    lines += analysis(vdd, wave, plain_stop + 2 * pause, probes, max_step=STATIC_STEP)
    return "\n".join(lines), marks, pause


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


# The ring is timed over 10 periods from its fourth rising edge, and OUT is
# taken as a sixteenth of it, which the divider gives once it has settled.
# Timing OUT itself needs its second period (the first may be short), three
# times the run time. Each code's run stops at the edge that ends its timing,
# and RING_STOP only bounds a ring that is too slow. The bound covers 14
# periods at code 7 at ss and 0 C (2.3 ns each) with room to spare.
RING_STOP = 50e-9
RING_DIVIDER = 16
RING_EDGES = (4, 14)


def ring_frequencies(corner):
    """pw_ring's divided output per PW code, which the logic counts against the word clock."""
    vdd = corner.vdd
    body = [".param code=0", f"vsup sup 0 {vdd:.4g}"]
    body += level_source("en", "en", vdd)
    for bit in range(3):
        level = f"floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)})"
        body += [f"vpw{bit} pw{bit}_src 0 {{{vdd:.4g}*({level})}}",
                 f"rpw{bit} pw{bit}_src pw{bit} {SOURCE_OHMS}"]
    first, last = RING_EDGES
    body += ["xring en pw0 pw1 pw2 out sup 0 pw_ring",
             "cload out 0 5f",
             f".meas tran ring_end when v(xring.r0)={vdd / 2:.4g} rise={last}",
             ".option autostop",
             ".control",
             "let k = 0",
             "while k < 8",
             "alterparam code = $&k",
             "reset",
             f"tran 5p {RING_STOP:.3e}",
             f"meas tran ring_t trig v(xring.r0) val={vdd / 2:.4g} rise={first} "
             f"targ v(xring.r0) val={vdd / 2:.4g} rise={last}",
             f"let ring_mhz = {last - first}/ring_t/1e6",
             'echo "ring_mhz_$&k = $&ring_mhz"',
             "let k = k + 1",
             "end",
             ".endc"]
    report = spice.run(corner, "driver_pw_ring",
                       spice.deck(corner, "pw_ring per code", "\n".join(body)))
    values = spice.read_figures(report, [f"ring_mhz_{code}" for code in range(8)])
    return {f"pw_ring_out_mhz_code{code}": values[f"ring_mhz_{code}"] / RING_DIVIDER
            for code in range(8)}


def simulate(corner, name, text, wave):
    spice.run(corner, name, text, outputs=[wave])
    return spice.read_wrdata(corner.workdir / wave)


def stream_run(corner, name, rec, pw_code, far_load, params="", plan=PLAIN):
    text = spice.deck(corner, f"dq_driver bench, REC={rec}, PW={pw_code}",
                      stream_deck(corner, rec, pw_code, f"{name}.txt", far_load, params, plan))
    return simulate(corner, name, text, f"{name}.txt")


def ring_count(out_mhz):
    """pw_ring's count over the logic's ring window of word clocks."""
    return round(out_mhz * 1e6 * rtl_parameter("RingWindow") / WORD_CLOCK_HZ)


def logic_pw_code(rings):
    """The code that the sequencer takes from pw_ring's counts at this corner."""
    names = [f"pw_ring_out_mhz_code{code}" for code in range(8)]
    missing = [name for name in names if name not in rings]
    if missing:
        raise spice.SimulationError("pw_ring was not measured at " + ", ".join(missing))
    return expected_pw_code([rings[name] * 1e6 for name in names])


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def bit_phase(t, dcur, vdd):
    """Offset of the DCUR bit boundaries from START, modulo one UI."""
    edges = measure.crossings(t, dcur, vdd / 2)
    edges = edges[edges > START + 8 * UI]
    if edges.size < 16:
        raise spice.SimulationError("DCUR hardly toggles")
    angle = 2 * np.pi * (edges - START) / UI
    phase = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * UI
    return phase % UI


def align(t, dcur, vdd, stream=None):
    """Time at which stream bit 0 starts on DCUR, from the bits themselves."""
    stream = STREAM if stream is None else stream
    phase = bit_phase(t, dcur, vdd)
    first = START + phase
    count = int((t[-1] - first) / UI) - 1
    samples = np.interp(first + (np.arange(count) + 0.5) * UI, t, dcur)
    received = (samples > vdd / 2).astype(int)
    errors, compared, lag = measure.compare_bits(received, stream, min_overlap=PERIOD)
    if errors:
        raise spice.SimulationError(f"DCUR carries {errors} wrong bits of {compared}")
    return first - lag * UI


def supplies_of(data, vdd):
    return {name: (np.full_like(data["time"], vdd), data[f"i({source})"])
            for name, source in SUPPLIES.items()}


def evaluate(data, vdd, plan=PLAIN, swing_required=True):
    """Figures of one stream run; without swing_required an unmeasurable swing is NaN."""
    t = data["time"]
    stream = plan.stream
    first = align(t, data["v(dcur)"], vdd, stream)
    judged = plan.preamble + plan.settle
    t0 = first + (judged + SKIP) * UI
    t1 = t0 + PERIOD * UI
    if t1 > t[-1]:
        raise spice.SimulationError("the run ends before the energy window")
    toggle0 = first + plan.toggle_span[0] * UI
    toggle1 = first + plan.toggle_span[1] * UI
    keep = (t >= t0) & (t <= t1)
    gates = {name: driver.on_intervals(t[keep], data[f"v({node})"][keep], vdd, rail)
             for name, (node, rail) in GATES.items()}
    bits = stream[judged:judged + SKIP + PERIOD]
    eye = measure.eye_opening(t, data["v(padf)"], vdd / 2, UI, first + judged * UI, bits)
    try:
        swing = driver.far_swing(t, data["v(padf)"], vdd / 2, first + judged * UI, bits, UI)
    except measure.MeasureError:
        if swing_required:
            raise
        swing = float("nan")
    run = {
        "energy": driver.energy_split(t, supplies_of(data, vdd), t0, t1, PERIOD),
        "swing": swing,
        "eye": eye,
        "gates": gates,
        "span": (t0, t1),
        "toggle": (toggle0, toggle1),
        "first": first,
    }
    if plan.settle:
        run.update(store_levels(t, data["v(xdrv.store)"], first, plan))
    return run


def store_levels(t, store, first, plan):
    """Settled store means, and the means over the first PRBS7 period and early preamble."""
    if plan.settle < PERIOD:
        raise spice.SimulationError("the store is judged only after a whole PRBS7 period")
    t0 = first + (plan.preamble + plan.settle + SKIP) * UI
    t1 = t0 + PERIOD * UI
    mean = driver.mean_level(t, store, t0, t1)
    keep = (t >= t0) & (t <= t1)
    toggle, toggle_change = driver.settled_level(t, store, first + plan.toggle_span[0] * UI,
                                                 first + plan.toggle_span[1] * UI)
    start = first + (plan.preamble + SKIP) * UI
    return {
        "store": (float(store[keep].min()), float(store[keep].max()), mean),
        "store_toggle": toggle,
        "store_toggle_change": toggle_change,
        "store_start": driver.mean_level(t, store, start, start + PERIOD * UI),
        "store_start_toggle": driver.mean_level(t, store, first + TOGGLE_SPAN[0] * UI,
                                                first + TOGGLE_SPAN[1] * UI),
    }


def duty(data, vdd, run):
    t = data["time"]
    toggle0, toggle1 = run["toggle"]
    high, low = driver.high_low_times(t, data["v(padn)"], vdd / 2, toggle0, toggle1)
    far = driver.mean_level(t, data["v(padf)"], toggle0, toggle1)
    return high, low, far


def static_crossings(data, vdd, marks, pause):
    """Lag of the first far-pad crossing after each pause against the burst's timing."""
    t = data["time"]
    figures = {}
    for label, mark in zip(("static0", "static1"), (marks[0], marks[1] + pause)):
        resume = mark + pause
        edges = measure.crossings(t, data["v(padf)"], vdd / 2)
        edges = edges[edges > resume]
        figures[f"{label}_shift_ps"] = driver.first_edge_shift(edges, UI, STATIC_BURST) * 1e12
        figures[f"{label}_store_v"] = float(np.interp(resume, t, data["v(xdrv.store)"]))
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pw", type=int, default=None,
                        help="PW code for sweeps, in place of the logic's choice")
    parser.add_argument("--static", action="store_true",
                        help="run the keeper case at any corner")
    parser.add_argument("--no-static", action="store_true",
                        help="skip the keeper case at ff")
    parser.add_argument("--params", default="", help="dq_driver instance parameters")
    args = parser.parse_args()

    corner = spice.Corner.from_env()
    vdd = corner.vdd
    if args.pw is not None and not 0 <= args.pw <= 7:
        raise spice.SimulationError(f"PW code {args.pw} is out of range")
    far_load = far_load_capacitance(corner)

    # The REC-low reference does not depend on the code, so it runs beside the
    # ring, and the code that the logic takes from the ring starts the rest.
    pool = ThreadPoolExecutor(max_workers=2)
    short_job = pool.submit(stream_run, corner, "driver_rec0_short", 0, SHORTEST, far_load,
                            args.params)
    rings = ring_frequencies(corner) if args.pw is None else {}
    pw_code = logic_pw_code(rings) if args.pw is None else args.pw
    second = pw_code if pw_code != SHORTEST else SECOND
    static = args.static or (corner.process == "ff" and not args.no_static)
    if static:
        static_job = pool.submit(static_run, corner, pw_code, far_load)
    on_job = pool.submit(stream_run, corner, "driver_rec1", 1, pw_code, far_load, args.params,
                         SETTLED)
    second_job = pool.submit(stream_run, corner, "driver_rec0", 0, second, far_load, args.params)
    waves = {"on": on_job.result(), "second": second_job.result(), "short": short_job.result()}
    # At ss REC low at a long window can close the far-pad eye, which leaves
    # that run's swing, and with it the check of the cost per volt, unmeasured.
    runs = {case: evaluate(wave, vdd, SETTLED if case == "on" else PLAIN,
                           swing_required=case != "second")
            for case, wave in waves.items()}
    on, off, short = runs["on"], runs["second"], runs["short"]

    for run in (off, short):
        if run["gates"]["sn"] or run["gates"]["sp"]:
            raise spice.SimulationError("the switch turned on with REC low")
    if not on["gates"]["sn"] or not on["gates"]["sp"]:
        raise spice.SimulationError(f"a switch never turned on with REC high at PW {pw_code}, "
                                    "so nothing is recycled and the saving cannot be measured")

    # saving at equal far-pad swing
    second_split = off["energy"] if np.isfinite(off["swing"]) else None
    if second_split is None:
        print(f"cost_mismatch_pct not printed: the far-pad swing at PW {second} with REC low "
              "could not be measured", flush=True)
    equal = driver.equal_swing_saving(on["energy"], short["energy"], second_split,
                                      on["swing"], short["swing"], off["swing"])
    figures = {
        "saving_pct": equal["saving_pct"],
        "saving_same_code_pct": driver.saving_pct(on["energy"], off["energy"]),
        "saving_shortest_pct": driver.saving_pct(on["energy"], short["energy"]),
        "reference_pj": equal["reference_pj"],
        "cost_per_volt_pj": equal["cost_per_volt"],
        "pw_code": pw_code,
        "pw_second": second,
        "pw_shortest": SHORTEST,
    }
    for name in ("cost_per_volt_second", "cost_mismatch_pct"):
        if name in equal:
            figures[name + ("_pj" if name.startswith("cost_per") else "")] = equal[name]

    # energy, swing and eye of every case
    for case, run in (("on", on), ("off", off), ("off_shortest", short)):
        figures[f"driver_pj_{case}"] = driver.driver_energy(run["energy"])
        for name in SUPPLIES:
            figures[f"{name}_pj_{case}"] = run["energy"][name]
        if np.isfinite(run["swing"]):
            figures[f"swing_v_{case}"] = run["swing"]
        figures[f"eye_ui_{case}"] = run["eye"]["width_ui"]
        figures[f"eye_vertical_mv_{case}"] = run["eye"]["vertical_v"] * 1e3

    # recpulse against the driver's saving
    try:
        extra, share = driver.recpulse_share(on["energy"], short["energy"], equal["saving_pj"])
        figures["recpulse_extra_pj"] = extra
        figures["recpulse_share"] = share
    except measure.MeasureError as fault:
        figures["recpulse_extra_pj"] = on["energy"]["recpulse"] - short["energy"]["recpulse"]
        print(f"recpulse_share not printed: {fault}", flush=True)

    # store and switch timing
    gates = on["gates"]
    t0, t1 = on["span"]
    sn = driver.pulse_widths(gates["sn"], t0, t1)
    sp = driver.pulse_widths(gates["sp"], t0, t1)
    outputs = sorted(gates["pg"] + gates["ng"])
    rise = driver.gate_windows(gates["ng"], gates["pg"], UI)
    fall = driver.gate_windows(gates["pg"], gates["ng"], UI)
    figures["store_min_v"], figures["store_max_v"], figures["store_mean_v"] = on["store"]
    figures["store_range_v"] = on["store"][1] - on["store"][0]
    figures["store_toggle_mean_v"] = on["store_toggle"]
    figures["store_offset_mv"] = driver.worst_offset([on["store"][2], on["store_toggle"]],
                                                     vdd / 2) * 1e3
    figures["store_toggle_change_mv"] = on["store_toggle_change"] * 1e3
    figures["store_start_mean_v"] = on["store_start"]
    figures["store_start_toggle_mean_v"] = on["store_start_toggle"]
    figures["store_start_offset_mv"] = driver.worst_offset(
        [on["store_start"], on["store_start_toggle"]], vdd / 2) * 1e3
    figures["sn_conduction_ps"] = sn.mean() * 1e12
    figures["sn_conduction_min_ps"] = sn.min() * 1e12
    figures["sp_conduction_ps"] = sp.mean() * 1e12
    figures["sp_conduction_min_ps"] = sp.min() * 1e12
    figures["conduction_mismatch_pct"] = driver.mismatch_pct(sn.mean(), sp.mean())
    figures["window_rise_ps"] = rise.mean() * 1e12
    figures["window_fall_ps"] = fall.mean() * 1e12
    figures["gap_min_ps"] = driver.least_gap(sorted(gates["sn"] + gates["sp"]), outputs) * 1e12

    # duty with REC low, at the product's code and at the REC-high code
    # Where the logic took the shortest code the two are one run, and the check
    # code serves only the cost per volt, because no product mode holds it.
    cases = [("shortest", "short")]
    if second == pw_code:
        cases.append(("same_code", "second"))
    else:
        print(f"near-pad duty at PW {second} with REC low not taken: the REC-high code is "
              f"PW {pw_code}, the run at PW {SHORTEST}", flush=True)
    errors, means = [], []
    for case, key in cases:
        high, low, far = duty(waves[key], vdd, runs[key])
        figures[f"near_high_ps_{case}"] = high * 1e12
        figures[f"near_low_ps_{case}"] = low * 1e12
        figures[f"far_mean_v_{case}"] = far
        errors.append((high, low))
        means.append(far)
    figures["near_duty_error_ps"] = driver.worst_duty_error(errors) * 1e12
    figures["far_mean_offset_mv"] = driver.worst_offset(means, vdd / 2) * 1e3
    figures["far_standin_ff"] = far_load * 1e15
    figures["bits"] = PERIOD

    report(figures)
    report(rings)
    report({f"pw_count_code{code}": ring_count(rings[f"pw_ring_out_mhz_code{code}"])
            for code in range(8) if rings})

    # keeper case after long static data
    if static:
        data, marks, pause = static_job.result()
        report(static_crossings(data, vdd, marks, pause))
    pool.shutdown()


def static_run(corner, pw_code, far_load):
    text, marks, pause = static_deck(corner, pw_code, "driver_static.txt", far_load)
    data = simulate(corner, "driver_static",
                    spice.deck(corner, "dq_driver bench, static data", text),
                    "driver_static.txt")
    return data, marks, pause


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as fault:
        print(f"driver bench failed: {fault}", file=sys.stderr)
        sys.exit(1)
