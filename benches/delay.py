#!/usr/bin/env python3
# ============================================================================
# delay.py                 Strobe delay per code, steps and supply steps
# ============================================================================

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from isocharge import delay, measure, spice                       # noqa: E402
from isocharge.delay import DelayError                            # noqa: E402
from isocharge.stimulus import EDGE, SOURCE_OHMS, UI              # noqa: E402

CHANNEL = Path(__file__).resolve().parents[1] / "channel" / "interposer.spice"

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------

PERIOD = 2 * UI
START = 0.5e-9                    # first rising edge of the strobe source
SETTLE = 40e-9                    # VREG takes the line's load this long after START
SPACING = 2.125 * PERIOD          # each switch lands 1/8 period later in the strobe phase
CODES = 64
STAGES = 16
GUARD = 250e-12                   # an edge this close before a switch at its stage is mixed
SETTLE_UNIT = 0.6 * PERIOD        # and one this close after it
SPREAD = 6e-12                    # edges that saw one code must agree this well
CLEAR = 7e-9                      # after a switch, for clean edges of the new code
TIME_STEP = 20e-12                # a 10 ps step moves no step figure by more than 0.8 ps
RESET_RELEASE = START + 2.25 * PERIOD

SUPPLY_STEP = 0.05
SUPPLY_CODES = (0, 32, 63)
SUPPLY_JOBS = 2
RAMP = 10e-9
HOLD = 30e-9

BURST_START = 5e-9                # the line idles from the operating point until then
BURST_STOP = 250e-9
BURST_CODE = 63
BURST_TAIL = 20e-9                # edges launched this close to the end give the settled delay
BURST_EDGES = 16
BURST_TOLERANCE = 0.05            # UI
BURST_DRIFT = 0.025               # UI, the most the settled tail may move

START_RAMP = 1e-6                 # VDD and EN together
START_STOP = 20e-6
START_FINAL = 1e-6                # the final level is the mean over the last microsecond
START_BAND = 0.01
START_MAX_STEP = 10e-9

RING_EN = 1e-9
RING_STOP = 120e-9
RING_SETTLED = 50e-9              # VREG has taken the ring's load by then
RING_STAGES = 5

SLICER_CODES = (0, 63)
SLICER_PILOT = 8                  # strobe periods that time OUT before the data is placed
SLICER_PERIODS = 40
SLICER_FIRST = 6                  # periods before the first judged decision
SLICER_LEAST = 30                 # decisions that each slicer must make at each code
SLICER_INPUT = 0.1                # V either side of the reference
SLICER_RECHARGED = 0.9            # of VDD, dn1 and dn2 before an evaluation
VBG_GUESS = 0.585                 # nodesets for strobe_reg's operating point
VREG_GUESS = 0.95

PAD_BAND = 0.08                   # far-pad edge thresholds about VMID, volts
SLICERS_PER_PHASE = 8
DESERIALISERS_PER_PHASE = 8
DESERIALISERS = 16


def plan():
    """Switch times and the end of the sweep run.

    Code 0 settles first, then one line switches every SPACING, and the run
    ends once code 63 has given clean edges.
    """
    switches = START + SETTLE + SPACING * np.arange(CODES - 1)
    return switches, switches[-1] + CLEAR


def supply_wave(vdd, down, step=SUPPLY_STEP):
    low = vdd * (1 - step)
    return f"pwl(0 {vdd:.5g} {down:.6e} {vdd:.5g} {down + RAMP:.6e} {low:.5g})"


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def levels():
    """The low level of the strobe_rx trim bits, through the source resistance."""
    return ["vlo lo_src 0 0", f"rlo lo_src lo {SOURCE_OHMS}"]


def receiver(vdd_wave, vdd, start=START):
    """Receiving die's supply, regulator, strobe channel and strobe_rx.

    The far die's driver is a source with real edges through its own
    resistance. VMID stands in for the ladder's mid tap and follows the
    receiving die's supply.
    """
    high = UI - EDGE
    return [
        f"vsup sup 0 {vdd_wave}",
        f"vtx sup_tx 0 {vdd:.4g}",
        f"vstrobe strobe_src 0 pulse(0 {vdd:.4g} {start - EDGE / 2:.4e} {EDGE:.3e} "
        f"{EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        f"rstrobe strobe_src sn {SOURCE_OHMS}",
        "xesd_near sn sup_tx 0 pad_esd",
        "xchs sn sf interposer_strobe",
        "xesd_far sf sup 0 pad_esd",
        "rmid_top sup vmid 6k",
        "rmid_bot vmid 0 6k",
        "cmid vmid 0 2p",
        "xreg sup vreg_reg vbg sup 0 strobe_reg",
        "vload vreg_reg vreg 0",
        "xsrx sf vmid sup lo lo lo lo lo dlin sup 0 strobe_rx",
    ]


def thermometer(switch_times, vdd, code=None, high=None):
    """Lines T0..T62 and their complements from the logic, at VDD levels.

    A static code may take its high level as a wave (high), for a supply
    that ramps.
    """
    lines = []
    for j in range(CODES - 1):
        if code is not None:
            on = j < code
            level = high if high is not None else f"{vdd:.4g}"
            lines += [f"vt{j} t{j}_src 0 {level if on else 0}",
                      f"vtb{j} tb{j}_src 0 {0 if on else level}"]
        else:
            at = switch_times[j]
            lines += [f"vt{j} t{j}_src 0 pwl(0 0 {at - EDGE / 2:.6e} 0 {at + EDGE / 2:.6e} {vdd:.4g})",
                      f"vtb{j} tb{j}_src 0 pwl(0 {vdd:.4g} {at - EDGE / 2:.6e} {vdd:.4g} "
                      f"{at + EDGE / 2:.6e} 0)"]
        lines += [f"rt{j} t{j}_src t{j} {SOURCE_OHMS}", f"rtb{j} tb{j}_src tb{j} {SOURCE_OHMS}"]
    nets = " ".join(f"t{j}" for j in range(CODES - 1)) + " " + " ".join(f"tb{j}" for j in range(CODES - 1))
    lines.append(f"xdl dlin {nets} out outb vreg 0 delay_line")
    return lines


def spine_loads(pins, slicers=SLICERS_PER_PHASE):
    """Slicer and deserialiser clock pins as their measured capacitance, div4 as itself."""
    per_phase = slicers * pins["slicer_clk"] + DESERIALISERS_PER_PHASE * pins["deser_clk"]
    return [
        f"cpins_out out 0 {per_phase:.4g}",
        f"cpins_outb outb 0 {per_phase:.4g}",
        f"vrstb rstb_src 0 pwl(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + EDGE:.6e} {{vdd}})",
        f"rrstb rstb_src rstb {SOURCE_OHMS}",
        "xdiv out rstb clkdiv sup 0 div4",
        f"cpins_div clkdiv 0 {DESERIALISERS * pins['deser_clkdiv']:.4g}",
    ]


PROBES = (["v(sf)", "v(vmid)", "v(dlin)", "v(xdl.n_in)"]
          + [f"v(xdl.n{k})" for k in range(STAGES)]
          + ["v(xdl.nb)", "v(out)", "v(outb)", "v(clkdiv)", "v(vreg)", "v(sup)", "i(vload)",
             "v(vbg)"])


def analysis(stop, wave):
    return [".control", "set wr_vecnames", "set wr_singlescale", "option numdgt=8",
            f"tran {TIME_STEP:.3e} {stop:.6e}", f"wrdata {wave} " + " ".join(PROBES), ".endc"]


def simulate(corner, name, title, body, stop):
    wave = f"{name}.txt"
    text = spice.deck(corner, title, "\n".join(body + analysis(stop, wave)), includes=[CHANNEL])
    spice.run(corner, name, text, outputs=[wave])
    return spice.read_wrdata(corner.workdir / wave)


def slicer_deck(corner, pins, code, periods, data, wave):
    """The line on strobe_reg from a strobe of even duty, with a slicer on each spine.

    The strobe comes from a source at VDD levels, the slicers compare
    data with a reference at VDD/2, and the other clock pins stand in as
    their capacitance. data is a PWL of the slicers' input, or None for a
    steady input above the reference.
    """
    vdd = corner.vdd
    high = UI - EDGE
    trims = " ".join(["lo"] * 6)
    steady = f"{vdd / 2 + SLICER_INPUT:.4g}"
    body = levels() + [
        f"vsup sup 0 {vdd:.4g}",
        "xreg sup vreg_reg vbg sup 0 strobe_reg",
        "vload vreg_reg vreg 0",
        f"vstrobe strobe_src 0 pulse(0 {vdd:.4g} {START - EDGE / 2:.4e} {EDGE:.3e} "
        f"{EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        f"rstrobe strobe_src dlin {SOURCE_OHMS}",
        f"vdata data_src 0 {data if data else steady}",
        f"rdata data_src data {SOURCE_OHMS}",
        "vref ref_src 0 {vdd/2}",
        f"rref ref_src ref {SOURCE_OHMS}",
        "cref ref 0 2p",
        f"xsa_e data ref out lo {trims} qe qeb sup 0 strongarm",
        f"xsa_o data ref outb lo {trims} qo qob sup 0 strongarm",
    ]
    body += thermometer(None, vdd, code) + spine_loads(pins, SLICERS_PER_PHASE - 1)
    probes = ["v(out)", "v(outb)", "v(vreg)", "v(data)", "v(ref)", "v(qe)", "v(qo)"]
    probes += [f"v({slicer}.{node})" for slicer in ("xsa_e", "xsa_o")
               for node in ("dn1", "dn2", "op", "on")]
    stop = START + periods * PERIOD
    # The bandgap finds no operating point at ff, 1.14 V and 105 C without a start.
    body += [f".nodeset v(vbg)={VBG_GUESS} v(vreg)={VREG_GUESS}"]
    body += [".control", "set wr_vecnames", "set wr_singlescale", "option numdgt=8",
             f"tran {TIME_STEP:.3e} {stop:.6e}", f"wrdata {wave} " + " ".join(probes), ".endc"]
    return "\n".join(body)


def slicer_run(corner, pins, code):
    """A pilot run times OUT's rising edges, then PRBS7 data is placed half a
    UI from them, so that the even slicer takes the even bits and the odd
    slicer the odd ones."""
    name = f"delay_slicers_c{code}"
    wave = f"{name}_pilot.txt"
    text = spice.deck(corner, f"slicer pilot at code {code}",
                      slicer_deck(corner, pins, code, SLICER_PILOT, None, wave))
    spice.run(corner, f"{name}_pilot", text, outputs=[wave])
    pilot = spice.read_wrdata(corner.workdir / wave)
    vreg = float(np.median(pilot["v(vreg)"]))
    rises = delay.edges(pilot["time"], pilot["v(out)"], 0.2 * vreg, 0.8 * vreg).rise
    if rises.size < 2:
        raise DelayError(f"OUT gave {rises.size} rising edges in the pilot at code {code}")
    first = rises[-1] + UI / 2 - UI * np.ceil((rises[-1] - START) / UI)

    level = {1: corner.vdd / 2 + SLICER_INPUT, 0: corner.vdd / 2 - SLICER_INPUT}
    bits = measure.prbs7(2 * SLICER_PERIODS + 8)
    points = [(0.0, level[bits[0]])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            middle = first + k * UI
            points += [(middle - EDGE / 2, level[bits[k - 1]]), (middle + EDGE / 2, level[bits[k]])]
    data = "pwl(" + " ".join(f"{t:.6e} {v:.5g}" for t, v in points) + ")"
    wave = f"{name}.txt"
    text = spice.deck(corner, f"slicers on the spine at code {code}",
                      slicer_deck(corner, pins, code, SLICER_PERIODS, data, wave))
    spice.run(corner, name, text, outputs=[wave])
    return spice.read_wrdata(corner.workdir / wave)


def slicer_figures(corner, data, code):
    t = data["time"]
    vdd = corner.vdd
    vreg = float(np.median(data["v(vreg)"]))
    judged_from = START + SLICER_FIRST * PERIOD
    figures, errors, decisions, levels_all, margins_all, lows = {}, 0, 0, [], [], []
    for side, clock, slicer, q in (("even", "v(out)", "xsa_e", "v(qe)"),
                                   ("odd", "v(outb)", "xsa_o", "v(qo)")):
        spine = delay.edges(t, data[clock], 0.2 * vreg, 0.8 * vreg)
        high, low = delay.phase_times(delay.Edges(spine.rise[spine.rise > judged_from],
                                                  spine.fall[spine.fall > judged_from], spine.runts))
        rises = spine.rise[spine.rise > judged_from]
        falls = spine.fall[spine.fall > judged_from]
        wrong, count = delay.slicer_errors(t, data["v(data)"], data["v(ref)"], data[q], rises,
                                           vdd / 2, SLICER_INPUT / 2)
        if count < SLICER_LEAST:
            raise DelayError(f"the {side} slicer made only {count} decisions at code {code}")
        nodes = [data[f"v({slicer}.dn1)"], data[f"v({slicer}.dn2)"]]
        levels_here = delay.precharge_levels(t, nodes, rises)
        margins = delay.recharge_margins(t, nodes, falls, rises, SLICER_RECHARGED * vdd)
        figures[f"{side}_errors_c{code}"] = wrong
        figures[f"{side}_high_ps_c{code}"] = float(np.mean(high)) * 1e12
        figures[f"{side}_low_ps_c{code}"] = float(np.mean(low)) * 1e12
        figures[f"{side}_precharge_pct_c{code}"] = float(levels_here.min()) / vdd * 100
        figures[f"{side}_recharge_margin_ps_c{code}"] = float(margins.min()) * 1e12
        errors += wrong
        decisions += count
        levels_all.append(levels_here.min())
        margins_all.append(margins.min())
        lows.append(low.min())
    out = delay.edges(t, data["v(out)"], 0.2 * vreg, 0.8 * vreg).rise
    outb = delay.edges(t, data["v(outb)"], 0.2 * vreg, 0.8 * vreg).rise
    spacing = delay.rise_spacing(out[out > judged_from], outb[outb > judged_from], PERIOD)
    figures[f"rise_spacing_error_ps_c{code}"] = (float(np.mean(spacing)) - UI) * 1e12
    return figures, errors, decisions, min(levels_all), min(margins_all), min(lows)


def slicer_bench(corner, pins):
    with ThreadPoolExecutor(max_workers=SUPPLY_JOBS) as pool:
        runs = {code: pool.submit(slicer_run, corner, pins, code) for code in SLICER_CODES}
        waves = {code: runs[code].result() for code in SLICER_CODES}
    figures, errors, decisions, levels, margins, lows = {}, 0, 0, [], [], []
    for code in SLICER_CODES:
        part, wrong, count, level, margin, low = slicer_figures(corner, waves[code], code)
        figures.update(part)
        errors += wrong
        decisions += count
        levels.append(level)
        margins.append(margin)
        lows.append(low)
    figures["slicer_errors"] = errors
    figures["slicer_decisions"] = decisions
    figures["precharge_min_pct"] = min(levels) / corner.vdd * 100
    figures["recharge_margin_ps"] = min(margins) * 1e12
    figures["spine_low_min_ps"] = min(lows) * 1e12
    return figures


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def measure_pins(corner):
    """Clock-pin capacitance of a slicer and a deserialiser, charge over swing.

    Each pin gets a deck of its own, because the three instances together
    have no operating point at ss, 1.14 V and 0 C.
    """
    vdd = corner.vdd
    swing = 0.95
    rise = 1e-9
    fall = 3e-9
    trims = " ".join(["lo"] * 6)
    pins = {"slicer_clk": f"xsa mid mid slicer_clk lo {trims} q qb sup 0 strongarm",
            "deser_clk": "xdes lo deser_clk lo d0 d1 d2 d3 sup 0 deser4",
            "deser_clkdiv": "xdes2 lo lo deser_clkdiv e0 e1 e2 e3 sup 0 deser4"}
    values = {}
    for name, instance in pins.items():
        body = levels() + [
            f"vsup sup 0 {vdd:.4g}",
            "vmid mid 0 {vdd/2}",
            f"v{name} {name}_src 0 pwl(0 0 {rise:.3e} 0 {rise + EDGE:.3e} {swing} "
            f"{fall:.3e} {swing} {fall + EDGE:.3e} 0)",
            f"r{name} {name}_src {name} {SOURCE_OHMS}",
            instance,
            ".control", "tran 5p 5n",
            f"meas tran q_{name}_r integ i(v{name}) from={rise - EDGE:.3e} to={fall - EDGE:.3e}",
            f"meas tran q_{name}_f integ i(v{name}) from={fall - EDGE:.3e} to=5n",
            f"let c_{name} = (q_{name}_f - q_{name}_r)/2/{swing}",
            f'echo "pin_{name} = $&c_{name}"',
            ".endc"]
        report = spice.run(corner, f"delay_pin_{name}",
                           spice.deck(corner, f"delay clock pin {name}", "\n".join(body)))
        values[name] = spice.read_figures(report, [f"pin_{name}"])[f"pin_{name}"]
    for name, value in values.items():
        if not 0.2e-15 < value < 100e-15:
            raise spice.SimulationError(f"{name} pin measured {value:.3e} F")
    return values


def chains(data, vdd):
    """Pad, strobe_rx, every stage and the clock outputs as edge lists."""
    t = data["time"]
    vreg = float(np.median(data["v(vreg)"]))
    pad = delay.edges(t, data["v(sf)"] - data["v(vmid)"], -PAD_BAND, PAD_BAND)
    receiver_out = delay.edges(t, data["v(dlin)"], 0.2 * vdd, 0.8 * vdd)
    nodes = ["v(xdl.n_in)"] + [f"v(xdl.n{k})" for k in range(STAGES)] + ["v(xdl.nb)"]
    inner = [delay.edges(t, data[node], 0.2 * vreg, 0.8 * vreg) for node in nodes]
    out = delay.edges(t, data["v(out)"], 0.2 * vreg, 0.8 * vreg)
    outb = delay.edges(t, data["v(outb)"], 0.2 * vreg, 0.8 * vreg)

    # n_in inverts the strobe, and the stages alternate from there
    rising = [receiver_out.rise] + [edge.fall if k % 2 == 0 else edge.rise
                                    for k, edge in enumerate(inner)] + [out.rise]
    falling = [receiver_out.fall] + [edge.rise if k % 2 == 0 else edge.fall
                                     for k, edge in enumerate(inner)] + [outb.rise]
    runts = pad.runts + receiver_out.runts + out.runts + outb.runts + sum(e.runts for e in inner)
    return {"rise": (pad.rise, rising), "fall": (pad.fall, falling), "runts": runts, "vreg": vreg}


def paths(data, vdd, settled):
    """Crossings of every edge through the path, per polarity, from the settled part."""
    edge_lists = chains(data, vdd)
    result = {"runts": edge_lists["runts"], "vreg": edge_lists["vreg"]}
    for polarity in ("rise", "fall"):
        start, stages = edge_lists[polarity]
        crossings = delay.follow(start, stages, PERIOD / 2)
        launch = start[:crossings.shape[0]]
        keep = launch >= settled
        if np.count_nonzero(keep) < 2:
            raise DelayError(f"fewer than two settled {polarity} edges came through")
        result[polarity] = (launch[keep], crossings[keep])
    return result


def stepped_run(corner, pins):
    vdd = corner.vdd
    switch_times, stop = plan()
    body = (levels() + receiver(f"{vdd:.4g}", vdd)
            + thermometer(switch_times, vdd) + spine_loads(pins))
    data = simulate(corner, "delay_steps", "delay per code, one line switched at a time", body, stop)
    # VREG is still settling slowly, so code 0 takes only its last edges
    result = paths(data, vdd, START + SETTLE - 1.5 * PERIOD)
    stage_of_line = np.arange(CODES - 1) % STAGES

    tables, jumps, mixed, runs = {}, [], 0, {}
    for polarity in ("rise", "fall"):
        launch, crossings = result[polarity]
        delays = crossings[:, -1] - launch
        codes = delay.seen_codes(crossings[:, 2:2 + STAGES], switch_times, stage_of_line, GUARD,
                                 SETTLE_UNIT)
        tables[polarity] = delay.code_table(codes, delays, CODES, SPREAD)
        jumps.append(delay.largest_jump(delays))
        mixed += int(np.count_nonzero(codes < 0))
        runs[polarity] = (crossings, codes)

    # transitions of the loaded stages on the last clean edge at code 63
    crossings, codes = runs["rise"]
    t = data["time"]
    last = np.nonzero(codes == CODES - 1)[0]
    if last.size == 0:
        raise DelayError("no clean edge at code 63")
    worst_transition = 0.0
    for k in range(STAGES):
        level = result["vreg"]
        worst_transition = max(worst_transition, delay.transition_time(
            t, data[f"v(xdl.n{k})"], crossings[last[-1], 2 + k], 0.1 * level, 0.9 * level))

    # divider on the delayed strobe, from its release
    divided = delay.edges(t, data["v(clkdiv)"], 0.2 * vdd, 0.8 * vdd)
    ratios = np.diff(divided.rise[divided.rise > RESET_RELEASE + 2 * PERIOD]) / PERIOD
    if ratios.size < 10:
        raise DelayError(f"div4 gave only {ratios.size + 1} rising edges after its release")
    if divided.runts or np.any(np.abs(ratios - 4) > 0.25):
        raise DelayError(f"div4 did not divide by 4 (ratios {ratios.min():.3f} to {ratios.max():.3f}, "
                         f"{divided.runts} runts)")

    return {
        "tables": tables,
        "jump": max(jumps),
        "mixed": mixed,
        "runts": result["runts"],
        "phases": delay.phases_covered(switch_times, START, PERIOD),
        "transition": worst_transition,
        "vreg": result["vreg"],
        "div_min": float(ratios.min()),
        "div_max": float(ratios.max()),
        "edges": sum(result[p][0].size for p in ("rise", "fall")),
    }


def supply_run(corner, pins, code, step):
    """A static code through a 5% step of VDD with a 10 ns edge, or with VDD held.

    VREG is still settling 40 ns after the strobe starts (the delay at code
    63 falls by about 0.5 ps/ns at tt), so the step is measured against a
    run that holds VDD, with the same breakpoints so that both take the
    same steps until then. Returns the launch times and delays of the
    rising edges.
    """
    vdd = corner.vdd
    down = START + SETTLE
    stop = down + RAMP + HOLD
    name, title = ("", "through a supply step") if step else ("_held", "with VDD held")
    body = (levels() + receiver(supply_wave(vdd, down, step), vdd)
            + thermometer(None, vdd, code) + spine_loads(pins))
    data = simulate(corner, f"delay_supply_c{code}{name}", f"delay at code {code} {title}",
                    body, stop)
    # code 63 takes 3.9 ns at ss, so two edges launched this early are out before the step
    result = paths(data, vdd, START + SETTLE - 6 * PERIOD)
    if result["runts"]:
        raise DelayError(f"{result['runts']} runts on the strobe path at code {code}")
    launch, crossings = result["rise"]
    return launch, crossings[:, -1] - launch


def burst_run(corner, pins):
    """A static code from an idle line: the strobe starts at BURST_START.

    The run starts from the operating point with the strobe low, which is
    the state that any idle longer than the regulator's settling leaves.
    Returns the edges of both polarities and VREG, VBG and the load current.
    """
    vdd = corner.vdd
    body = (levels() + receiver(f"{vdd:.4g}", vdd, BURST_START)
            + thermometer(None, vdd, BURST_CODE) + spine_loads(pins))
    data = simulate(corner, "delay_burst", f"burst start at code {BURST_CODE} after an idle line",
                    body, BURST_STOP)
    result = paths(data, vdd, BURST_START - PERIOD / 4)
    if result["runts"]:
        raise DelayError(f"{result['runts']} runts on the strobe path in the burst run")
    return result, data


def start_run(corner, pins):
    """VDD and EN ramp together with the line idle; VREG and VBG are kept."""
    vdd = corner.vdd
    ramp = f"pwl(0 0 {START_RAMP:.4e} {vdd:.4g})"
    body = (levels() + receiver(ramp, vdd, START_STOP + PERIOD)
            + thermometer(None, vdd, 0, high=ramp) + spine_loads(pins))
    body += [".control", "set wr_vecnames", "set wr_singlescale", "option numdgt=8",
             f"tran {START_MAX_STEP:.3e} {START_STOP:.4e} 0 {START_MAX_STEP:.3e} uic",
             "wrdata delay_start.txt v(vreg) v(vbg) v(sup)", ".endc"]
    text = spice.deck(corner, "strobe_reg start-up with the line idle", "\n".join(body),
                      includes=[CHANNEL])
    spice.run(corner, "delay_start", text, outputs=["delay_start.txt"])
    return spice.read_wrdata(corner.workdir / "delay_start.txt")


def operating_point(corner, pins):
    """VREG and VBG at the operating point with the line idle at code 63, for mismatch samples."""
    vdd = corner.vdd
    body = (levels() + receiver(f"{vdd:.4g}", vdd, START + PERIOD)
            + thermometer(None, vdd, BURST_CODE) + spine_loads(pins))
    body += [".control", "op", 'echo "vreg_op_v = $&v(vreg)"', 'echo "vbg_op_v = $&v(vbg)"', ".endc"]
    text = spice.deck(corner, "strobe_reg operating point with the line idle", "\n".join(body),
                      includes=[CHANNEL])
    return spice.read_figures(spice.run(corner, "delay_op", text), ["vreg_op_v", "vbg_op_v"])


def burst_figures(result, data):
    rise_launch, rise_crossings = result["rise"]
    fall_launch, fall_crossings = result["fall"]
    burst = delay.burst_deviation(rise_launch, rise_crossings[:, -1] - rise_launch,
                                  fall_launch, fall_crossings[:, -1] - fall_launch, BURST_TAIL)
    if burst.launch.size < BURST_EDGES + 8:
        raise DelayError(f"the burst run gave only {burst.launch.size} edges")
    if abs(burst.launch[0] - BURST_START) > PERIOD / 4:
        raise DelayError(f"the first burst edge left at {burst.launch[0]:.4e} s")
    figures = {f"burst_edge{k:02d}_ui": burst.deviation[k] / UI for k in range(BURST_EDGES)}
    figures["burst_worst_ui"] = delay.worst(burst.deviation[:BURST_EDGES]) / UI
    figures["burst_preamble_ui"] = delay.preamble(burst.launch, burst.deviation, UI,
                                                  BURST_TOLERANCE * UI)
    figures["burst_tail_drift_ui"] = burst.drift / UI
    figures["burst_settled_ps"] = burst.settled_rise * 1e12

    t = data["time"]
    idle = delay.window_mean(t, data["v(vreg)"], START, BURST_START)
    whole = BURST_START + PERIOD * np.floor((BURST_STOP - BURST_START) / PERIOD)
    loaded = delay.window_mean(t, data["v(vreg)"], whole - BURST_TAIL, whole)
    figures["vreg_idle_v"] = idle
    figures["vreg_loaded_v"] = loaded
    figures["vreg_load_pct"] = delay.load_change(idle, loaded)
    figures["vreg_load_ma"] = delay.window_mean(t, data["i(vload)"], whole - BURST_TAIL, whole) * 1e3
    vbg = data["v(vbg)"][t >= BURST_START]
    figures["vbg_burst_pp_mv"] = float(np.ptp(vbg)) * 1e3

    if burst.drift > BURST_DRIFT * UI:
        report(figures)
        raise DelayError(f"the settled tail of the burst moved by {burst.drift / UI:.4f} UI")
    return figures


def start_figures(data):
    t = data["time"]
    figures = {}
    for name, node in (("vreg", "v(vreg)"), ("vbg", "v(vbg)")):
        settled = delay.settle_time(t, data[node], START_STOP - START_FINAL, START_STOP, START_BAND)
        figures[f"{name}_start_us"] = settled * 1e6
    figures["vreg_start_final_v"] = delay.window_mean(t, data["v(vreg)"], START_STOP - START_FINAL,
                                                      START_STOP)
    return figures


def ring(corner):
    vdd = corner.vdd
    body = [f"vsup sup 0 {vdd:.4g}",
            f"ven en_src 0 pwl(0 0 {RING_EN:.3e} 0 {RING_EN + EDGE:.3e} {vdd:.4g})",
            f"ren en_src en {SOURCE_OHMS}",
            "xreg sup vreg vbg sup 0 strobe_reg",
            "xring en ring_out vreg sup 0 delay_ring",
            ".control", "set wr_vecnames", "set wr_singlescale", "option numdgt=8",
            f"tran {TIME_STEP:.3e} {RING_STOP:.6e}",
            "wrdata delay_ring.txt v(xring.r4) v(ring_out) v(vreg)", ".endc"]
    text = spice.deck(corner, "delay_line stage ring", "\n".join(body))
    spice.run(corner, "delay_ring", text, outputs=["delay_ring.txt"])
    data = spice.read_wrdata(corner.workdir / "delay_ring.txt")
    t = data["time"]
    vreg = float(np.median(data["v(vreg)"]))
    inner = delay.edges(t, data["v(xring.r4)"], 0.2 * vreg, 0.8 * vreg).rise
    outer = delay.edges(t, data["v(ring_out)"], 0.2 * vdd, 0.8 * vdd)
    inner = inner[inner > RING_SETTLED]
    if inner.size < 8 or outer.rise.size < 3 or outer.runts:
        raise DelayError("the ring or its divider did not run")
    ring_period = float(np.mean(np.diff(inner)))
    out_period = float(outer.rise[-1] - outer.rise[-2])
    return ring_period, out_period


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise DelayError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def steps_bench(corner, pins):
    # the sweep, the burst and the start-up, two at a time
    with ThreadPoolExecutor(max_workers=SUPPLY_JOBS) as pool:
        stepped_job = pool.submit(stepped_run, corner, pins)
        start_job = pool.submit(start_run, corner, pins)
        burst_job = pool.submit(burst_run, corner, pins)
        started = start_job.result()
        bursted = burst_job.result()
        stepped = stepped_job.result()
    rise, fall = stepped["tables"]["rise"], stepped["tables"]["fall"]
    both = delay.both_edges(rise, fall)
    duty = fall - rise

    figures = {
        "step_max_ps": both.step_max * 1e12,
        "step_min_ps": both.step_min * 1e12,
        "range_ui": both.range / UI,
        "unit_ps": both.unit * 1e12,
        "codes_per_ui": UI / both.unit,
        "intrinsic_ps": rise[0] * 1e12,
        "delay_c63_ps": rise[-1] * 1e12,
        "dcd_ps": delay.worst(duty) * 1e12,
        "dcd_c0_ps": duty[0] * 1e12,
        "dcd_c63_ps": duty[-1] * 1e12,
        "transition_max_ps": stepped["transition"] * 1e12,
        "transition_pct_half": stepped["transition"] / UI * 100,
        "switch_phases": stepped["phases"],
        "switch_edges": stepped["mixed"],
        "switch_jump_ps": stepped["jump"] * 1e12,
        "runts": stepped["runts"],
        "edges_paired": stepped["edges"],
        "div_ratio_min": stepped["div_min"],
        "div_ratio_max": stepped["div_max"],
        "vreg_v": stepped["vreg"],
    }
    for name, value in pins.items():
        figures[f"pin_{name}_ff"] = value * 1e15

    figures.update(start_figures(started))
    figures.update(burst_figures(*bursted))
    if stepped["runts"]:
        raise DelayError(f"{stepped['runts']} runts on the strobe path")
    return figures


def supply_bench(corner, pins):
    # seven independent runs, two at a time
    down = START + SETTLE
    with ThreadPoolExecutor(max_workers=SUPPLY_JOBS) as pool:
        runs = {(code, step): pool.submit(supply_run, corner, pins, code, step)
                for code in SUPPLY_CODES for step in (SUPPLY_STEP, 0.0)}
        ring_job = pool.submit(ring, corner)
        changes = {code: delay.supply_change(*runs[code, SUPPLY_STEP].result(),
                                             *runs[code, 0.0].result(), down, down + RAMP + HOLD)
                   for code in SUPPLY_CODES}
        ring_period, out_period = ring_job.result()
    figures = {}
    for code, change in changes.items():
        figures[f"supply_step_ui_c{code}"] = change["static"] / UI
        figures[f"supply_step_transient_ui_c{code}"] = change["transient"] / UI
    worst_code, worst_change = delay.worst_code({code: change["transient"]
                                                 for code, change in changes.items()})
    figures["supply_step_worst_ui"] = worst_change / UI
    figures["supply_step_worst_code"] = worst_code
    figures["supply_hold_drift_ps"] = max(change["drift"] for change in changes.values()) * 1e12

    figures["ring_mhz"] = 1e-6 / out_period
    figures["ring_divide"] = out_period / ring_period
    figures["ring_stage_ps"] = ring_period / (2 * RING_STAGES) * 1e12
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--supply", action="store_true",
                        help="supply steps at codes 0, 32 and 63, and the ring")
    parser.add_argument("--slicers", action="store_true",
                        help="a slicer on each spine, clocked from a strobe of even duty")
    parser.add_argument("--operating-point", action="store_true",
                        help="VREG and VBG at the operating point only")
    options = parser.parse_args()
    corner = spice.Corner.from_env()
    pins = measure_pins(corner)
    if options.operating_point:
        report(operating_point(corner, pins))
    elif options.supply:
        report(supply_bench(corner, pins))
    elif options.slicers:
        report(slicer_bench(corner, pins))
    else:
        report(steps_bench(corner, pins))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, DelayError) as fault:
        print(f"delay bench failed: {fault}", file=sys.stderr)
        sys.exit(1)
