#!/usr/bin/env python3
# ============================================================================
# lane.py                  Transistor lane, PRBS7 through the interposer
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from isocharge import measure, spice                              # noqa: E402
from isocharge.stimulus import (UI, PHASE_PERIOD, bit_source,     # noqa: E402
                                level_source, phase_sources, ramp)

CHANNEL = Path(__file__).resolve().parents[1] / "channel" / "interposer.spice"

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------

START = 1e-9                 # first rising edge of CK0
DATA_LEAD = 0.0              # D0..D3 change on CK0 rising, two UI from ser4's CK180 capture
SER_LATENCY = 4 * UI         # a group captured on CK180 leaves in the next phase period
SER_DELAY = 60e-12           # ser4 clock to DCUR, for the aggressors' sources
PREAMBLE = 64
PRBS_BITS = 160
AGGRESSOR_SHIFTS = (42, 85)
RESET_RELEASE = 24 * UI      # div4 reset held while the strobe settles
PW_TARGET = 300e-12          # recycle window at the driver's inputs
PW_STEP_UI = 4
ENERGY_SKIP = 8              # UI into the PRBS before the energy window
DELAY_CODES = (0, 16, 32)    # code 63 loses the strobe in the lane, see the design notes
VREF_CODES = (0, 28, 29, 30, 31, 32, 33, 34, 35, 63)
TIME_STEP = 10e-12
DELAY_SETTLE_UI = 10
DELAY_STEP_UI = 6
SHARED_OVER = 8
# Stand-in loads for the byte's other pins, held at every corner. The deser4
# pins are estimates that no bench has measured yet; the slicer figures come
# from its block testbench at tt, and the far-pad load is the channel bench's
# 304 fF at tt less the 200 fF of pad_esd.
DESER_CLK_CAP = 6e-15        # deser4 CLK pin, estimate
DESER_CLKDIV_CAP = 6e-15     # deser4 CLKDIV pin, estimate
SLICER_CLK_CAP = 9.4e-15     # strongarm CLK pin
SLICER_KICK = 1.6e-15        # strongarm kickback into INN per decision, coulombs
FAR_PAD_LOAD = 100e-15       # two slicer inputs and an idle driver

ENERGY_RAILS = ("v_ser", "v_rp", "v_drv", "v_pad", "s_ser", "s_rp", "s_drv", "s_pad",
                "srx", "dl", "sa", "des", "ref", "div")
TOTAL_BITS = PREAMBLE + PRBS_BITS
STOP = START + TOTAL_BITS * UI


def supply(name, corner):
    return f"vsup_{name} sup_{name} 0 {ramp(corner.vdd)}"


def levels(corner, pw_code):
    lines = level_source("lo", "lo", 0.0) + level_source("hi", "hi", corner.vdd)
    for bit in range(3):
        lines += level_source(f"pw{bit}", f"pw{bit}", corner.vdd * ((pw_code >> bit) & 1))
    lines += level_source("rec", "rec", corner.vdd) + level_source("oe", "oe", corner.vdd)
    return lines


# ----------------------------------------------------------------------------
# Blocks of the deck
# ----------------------------------------------------------------------------

def transmitter(prefix, pad, bits, corner, supplies=None):
    """ser4, recpulse, dq_driver and pad_esd on their own supplies."""
    supplies = supplies or {part: f"{prefix}_{part}" for part in ("ser", "rp", "drv", "pad")}
    lines = []
    if bits is None:
        for index, level in enumerate((1, 0, 1, 0)):
            lines += level_source(f"{prefix}_d{index}", f"{prefix}_d{index}", corner.vdd * level)
    else:
        for index in range(4):
            group_bits = bits[index::4]
            lines += bit_source(f"{prefix}_d{index}", f"{prefix}_d{index}", group_bits,
                                corner.vdd, START - DATA_LEAD, PHASE_PERIOD)
    lines.append(f"x{prefix}_ser {prefix}_d0 {prefix}_d1 {prefix}_d2 {prefix}_d3 ck0 ck90 ck180 "
                 f"ck270 {prefix}_dcur {prefix}_dnxt sup_{supplies['ser']} 0 ser4")
    return lines + driver_stage(prefix, pad, supplies)


def aggressor(prefix, pad, bits, corner, rail):
    """An aggressor lane fed at recpulse with the bits that ser4 would give."""
    first = START + SER_LATENCY + SER_DELAY
    lines = bit_source(f"{prefix}_dcur", f"{prefix}_dcur", bits, corner.vdd, first, UI)
    lines += bit_source(f"{prefix}_dnxt", f"{prefix}_dnxt", bits[1:] + bits[:1], corner.vdd,
                        first, UI)
    supplies = {part: rail for part in ("rp", "drv", "pad")}
    return lines + driver_stage(prefix, pad, supplies)


def driver_stage(prefix, pad, supplies):
    return [
        f"x{prefix}_rp {prefix}_dcur {prefix}_dnxt ck0 ck90 ck180 ck270 pw0 pw1 pw2 rec oe "
        f"{prefix}_up {prefix}_dn {prefix}_swn {prefix}_swpb sup_{supplies['rp']} 0 recpulse",
        f"x{prefix}_drv {prefix}_up {prefix}_dn {prefix}_swn {prefix}_swpb {pad} "
        f"sup_{supplies['drv']} sup_{supplies['drv']} sup_{supplies['drv']} 0 dq_driver",
        f"x{prefix}_esd {pad} sup_{supplies['pad']} 0 pad_esd",
    ]


def far_load(prefix, pad, rail):
    """pad_esd with the rest of a far pad's load as its measured capacitance."""
    return [f"x{prefix}_esd {pad} sup_{rail} 0 pad_esd",
            f"c{prefix}_load {pad} 0 {FAR_PAD_LOAD:.4g}"]


def idle_driver(prefix, pad, rail):
    return [f"x{prefix}_idle lo lo lo hi {pad} sup_{rail} sup_{rail} sup_{rail} 0 dq_driver",
            f"x{prefix}_esd {pad} sup_{rail} 0 pad_esd"]


def slicer(name, inp, inn, clock, q, rail):
    trims = " ".join(["lo"] * 6)
    return [f"x{name} {inp} {inn} {clock} lo {trims} {q} {q}b sup_{rail} 0 strongarm"]


def strobe_receiver(code, rail_rx, rail_delay):
    """strobe_rx and the delay line, at a code or on thermometer nets."""
    if isinstance(code, int):
        thermometer = " ".join("hi" if k < code else "lo" for k in range(63))
    else:
        thermometer = " ".join(code)
    return [
        f"xsrx sf vmid hi lo lo lo lo lo srx_out sup_{rail_rx} 0 strobe_rx",
        f"xdl srx_out {thermometer} clk_e clk_o sup_{rail_delay} 0 delay_line",
    ]


def clock_loads(corner):
    """The other seven pins' slicers and deserialisers on the clock spine.

    Their clock pins are their measured capacitance, and their kickback is a
    capacitor from each clock to VREF that moves the same charge per edge.
    """
    lines = []
    for clock in ("clk_e", "clk_o"):
        lines.append(f"cload_{clock} {clock} 0 {7 * (DESER_CLK_CAP + SLICER_CLK_CAP):.4g}")
        lines.append(f"ckick_{clock} {clock} vref {7 * SLICER_KICK / corner.vdd:.4g}")
    lines.append(f"cload_div clkdiv 0 {14 * DESER_CLKDIV_CAP:.4g}")
    return lines


def vref_ladder(code, rail):
    lines = []
    code_nodes = " ".join("hi" if (code >> bit) & 1 else "lo" for bit in range(6))
    lines.append(f"xref {code_nodes} vref vmid sup_{rail} 0 vref_ladder")
    return lines


def rails(corner, names):
    return [supply(name, corner) for name in names]


# ----------------------------------------------------------------------------
# Short block runs
# ----------------------------------------------------------------------------

def measure_vref(corner):
    """VREF of every code from operating points of the ladder alone."""
    body = [f"vsup_ref sup_ref 0 {corner.vdd:.4g}"]
    for bit in range(6):
        body += [f"vr{bit} r{bit}_src 0 0", f"rr{bit} r{bit}_src r{bit} 100"]
    body.append("xref r0 r1 r2 r3 r4 r5 vref vmid sup_ref 0 vref_ladder")
    body.append(".control")
    for code in VREF_CODES:
        for bit in range(6):
            body.append(f"alter vr{bit} dc = {corner.vdd * ((code >> bit) & 1):.4g}")
        body.append("op")
        body.append(f'echo "vref_{code} = $&v(vref)"')
    body.append('echo "vmid_v = $&v(vmid)"')
    body.append(".endc")
    report = spice.run(corner, "lane_vref", spice.deck(corner, "lane VREF per code", "\n".join(body)))
    figures = spice.read_figures(report, [f"vref_{code}" for code in VREF_CODES] + ["vmid_v"])
    return {code: figures[f"vref_{code}"] for code in VREF_CODES}, figures["vmid_v"]


def measure_pw(corner):
    """Recycle window per PW code, at recpulse's outputs into a dq_driver.

    DCUR toggles every UI and the code steps every PW_STEP_UI. The window of
    a rising edge runs from DN falling to UP rising, and of a falling edge
    from UP falling to DN rising.
    """
    half = corner.vdd / 2
    windows = [START + PW_STEP_UI * UI * (code + 1) for code in range(8)]
    stop = windows[-1] + PW_STEP_UI * UI
    body = phase_sources(corner.vdd, START)
    body += level_source("lo", "lo", 0.0) + level_source("hi", "hi", corner.vdd)
    body += [supply("rp", corner), supply("drv", corner)]
    for bit in range(3):
        points = [(0.0, 0.0)]
        for code in range(8):
            edge = windows[code] - PW_STEP_UI * UI + 0.5 * UI
            points += [(edge, points[-1][1]), (edge + 50e-12, corner.vdd * ((code >> bit) & 1))]
        pairs = " ".join(f"{t:.6e} {v:.4g}" for t, v in points[1:])
        body += [f"vpw{bit} pw{bit}_src 0 pwl(0 0 {pairs})", f"rpw{bit} pw{bit}_src pw{bit} 100"]
    toggle = measure.toggle(int((stop - START) / UI) + 2)
    body += bit_source("dcur", "dcur", toggle, corner.vdd, START + UI, UI)
    body += bit_source("dnxt", "dnxt", toggle[1:], corner.vdd, START + UI, UI)
    body += ["xrp dcur dnxt ck0 ck90 ck180 ck270 pw0 pw1 pw2 hi hi up dn swn swpb sup_rp 0 recpulse",
             "xdrv up dn swn swpb pad sup_drv sup_drv sup_drv 0 dq_driver",
             "xesd pad sup_drv 0 pad_esd", "cline pad 0 1.2p"]
    body += [f".tran {TIME_STEP:.3e} {stop:.6e}", ".control", "run"]
    for code, window in enumerate(windows):
        after = window - 2.2 * UI
        body += [f"meas tran dnf_{code} when v(dn)={half:.4g} fall=1 td={after:.6e}",
                 f"meas tran upr_{code} when v(up)={half:.4g} rise=1 td=$&dnf_{code}",
                 f"meas tran upf_{code} when v(up)={half:.4g} fall=1 td={after:.6e}",
                 f"meas tran dnr_{code} when v(dn)={half:.4g} rise=1 td=$&upf_{code}",
                 f'echo "rise_{code} = $&dnf_{code} $&upr_{code}"',
                 f'echo "fall_{code} = $&upf_{code} $&dnr_{code}"']
    body.append(".endc")
    report = spice.run(corner, "lane_pw", spice.deck(corner, "lane recycle window per code",
                                                      "\n".join(body)))
    widths = []
    for code in range(8):
        pairs = []
        for edge in ("rise", "fall"):
            found = [line for line in report.splitlines() if line.startswith(f"{edge}_{code} =")]
            parts = found[-1].split("=")[1].split() if found else []
            if len(parts) != 2:
                raise spice.SimulationError(f"window of PW code {code} ({edge}) was not measured")
            width = float(parts[1]) - float(parts[0])
            if not 0 < width < UI:
                raise spice.SimulationError(f"window of PW code {code} ({edge}) is {width:.3e} s")
            pairs.append(width)
        widths.append(sum(pairs) / 2)
    return np.array(widths)


def measure_delay(corner, pw_code):
    """Strobe path delay at each of DELAY_CODES, and the DQ-to-strobe skew.

    One run steps the code, the way training does, and measures each code
    after the step has settled. The victim toggles with the strobe, so the
    skew is its far-pad crossing less that of the strobe, both at mid-rail.
    """
    body = phase_sources(corner.vdd, START) + levels(corner, pw_code)
    windows = [START + (DELAY_SETTLE_UI + DELAY_STEP_UI * k) * UI for k in range(len(DELAY_CODES))]
    thermometer = []
    for line in range(63):
        bits = [int(code > line) for code in DELAY_CODES]
        name = "t_" + "".join(map(str, bits))
        if name not in thermometer:
            levels_pwl = [(0.0, 0.0), (50e-12 + 150e-12, corner.vdd * bits[0])]
            for index in range(1, len(bits)):
                edge = windows[index] - (DELAY_STEP_UI - 2) * UI
                levels_pwl += [(edge, corner.vdd * bits[index - 1]),
                               (edge + 50e-12, corner.vdd * bits[index])]
            pairs = " ".join(f"{t:.6e} {v:.4g}" for t, v in levels_pwl)
            body += [f"v{name} {name}_src 0 pwl({pairs})", f"r{name} {name}_src {name} 100"]
        thermometer.append(name)
    stop = windows[-1] + 3 * UI
    toggle = measure.toggle(4 * int(np.ceil((stop - START) / PHASE_PERIOD)))
    body += rails(corner, ["v_ser", "v_rp", "v_drv", "v_pad", "s_ser", "s_rp", "s_drv", "s_pad",
                           "far", "srx", "dl", "sa", "ref", "div"])
    body += transmitter("v", "vn", toggle, corner)
    body += transmitter("s", "sn", None, corner)
    body += ["xchan a1n vn a2n a1f vf a2f interposer",
             "ra1n a1n 0 100", "ra2n a2n 0 100",
             "xchs sn sf interposer_strobe"]
    body += idle_driver("vf", "vf", "far") + idle_driver("sf", "sf", "far")
    body += far_load("a1f", "a1f", "far") + far_load("a2f", "a2f", "far")
    body += strobe_receiver(thermometer, "srx", "dl")
    body += vref_ladder(32, "ref")
    body += slicer("sa_e", "vf", "vref", "clk_e", "qe", "sa")
    body += slicer("sa_o", "vf", "vref", "clk_o", "qo", "sa")
    body += ["xdiv clk_e hi clkdiv sup_div 0 div4"]
    body += clock_loads(corner)
    half = corner.vdd / 2
    body += [f".tran {TIME_STEP:.3e} {stop:.6e}", ".control", "run"]
    for index, window in enumerate(windows):
        body += [f"meas tran sf_{index} when v(sf)={half:.4g} rise=1 td={window:.6e}",
                 f"meas tran clk_{index} when v(clk_e)={half:.4g} rise=1 td={window:.6e}",
                 f'echo "strobe_{index} = $&sf_{index}"',
                 f'echo "clock_{index} = $&clk_{index}"']
    body += [f"meas tran vf_cross when v(vf)={half:.4g} cross=1 td={windows[0]:.6e}",
             f"meas tran sf_cross when v(sf)={half:.4g} cross=1 td={windows[0]:.6e}",
             'echo "dq_cross = $&vf_cross"', 'echo "strobe_cross = $&sf_cross"', ".endc"]
    text = spice.deck(corner, "lane strobe delay per code", "\n".join(body), includes=[CHANNEL])
    report = spice.run(corner, "lane_delay", text)
    names = [f"strobe_{k}" for k in range(len(windows))] + [f"clock_{k}" for k in range(len(windows))]
    figures = spice.read_figures(report, names + ["dq_cross", "strobe_cross"])
    delays = []
    for index in range(len(windows)):
        delay = figures[f"clock_{index}"] - figures[f"strobe_{index}"]
        floor = delays[-1] if delays else 0.0
        while delay < floor:
            delay += 2 * UI
        delays.append(delay)
    return np.array(delays), figures["dq_cross"] - figures["strobe_cross"]


def choose_delay_code(codes, delays, skew):
    """Measured code whose rising slicer clock lands nearest mid-eye.

    Mid-eye lies at skew + 0.5 UI + k UI after the far-pad strobe edge for
    any whole k, because the two slicers take alternate bits either way.
    The least delay wins a tie.
    """
    if np.any(np.diff(delays) <= 0):
        raise spice.SimulationError("strobe delay is not monotonic over the measured codes")
    span = np.arange(codes[0], codes[-1] + 1)
    table = np.interp(span, codes, delays)
    error = (table - skew - 0.5 * UI + 0.5 * UI) % UI - 0.5 * UI
    best = int(np.argmin(np.abs(error)))
    return int(span[best]), table, table[best] - error[best]


# ----------------------------------------------------------------------------
# The whole lane
# ----------------------------------------------------------------------------

def lane_deck(corner, pw_code, delay_code, vref_code, vref_levels, victim, aggressors):
    body = phase_sources(corner.vdd, START) + levels(corner, pw_code)
    body += rails(corner, ["v_ser", "v_rp", "v_drv", "v_pad", "s_ser", "s_rp", "s_drv", "s_pad",
                           "agg", "far", "near", "srx", "dl", "sa", "des", "ref", "div"])
    body += transmitter("v", "vn", victim, corner)
    body += aggressor("a1", "a1n", aggressors[0], corner, "agg")
    body += aggressor("a2", "a2n", aggressors[1], corner, "agg")
    body += transmitter("s", "sn", None, corner)
    body += level_source("near_vref", "near_vref", corner.vdd / 2)
    body += slicer("near_e", "vn", "near_vref", "lo", "near_qe", "near")
    body += slicer("near_o", "vn", "near_vref", "lo", "near_qo", "near")
    body += ["xchan a1n vn a2n a1f vf a2f interposer",
             "xchs sn sf interposer_strobe"]
    body += idle_driver("vf", "vf", "far") + idle_driver("sf", "sf", "far")
    body += far_load("a1f", "a1f", "far") + far_load("a2f", "a2f", "far")
    body += strobe_receiver(delay_code, "srx", "dl")
    body += vref_ladder(vref_code, "ref")
    body += slicer("sa_e", "vf", "vref", "clk_e", "qe", "sa")
    body += slicer("sa_o", "vf", "vref", "clk_o", "qo", "sa")
    body += clock_loads(corner)
    reset = START + RESET_RELEASE
    body += [f"vrstb rstb_src 0 pwl(0 0 {reset:.6e} 0 {reset + 50e-12:.6e} {corner.vdd:.4g})",
             "rrstb rstb_src rstb 100",
             "xdiv clk_e rstb clkdiv sup_div 0 div4",
             "xdes_e qe clk_e clkdiv we0 we1 we2 we3 sup_des 0 deser4",
             "xdes_o qo clk_o clkdiv wo0 wo1 wo2 wo3 sup_des 0 deser4"]
    probes = ["v(vf)", "v(vref)", "v(clkdiv)", "v(xv_drv.store)"]
    probes += [f"v(we{k})" for k in range(4)] + [f"v(wo{k})" for k in range(4)]
    probes += [f"i(vsup_{name})" for name in ENERGY_RAILS]
    # The reference is settled long before data flows on a real die, but its
    # 60 pF of decoupling takes about 60 ns to charge from power-up here.
    body.append(f".ic v(vref)={vref_levels[0]:.4g} v(vmid)={vref_levels[1]:.4g}")
    body += [f".tran {TIME_STEP:.3e} {STOP:.6e}", ".control", "set wr_vecnames", "set wr_singlescale",
             "run", f"wrdata lane_wave.txt {' '.join(probes)}", ".endc"]
    return spice.deck(corner, "isocharge-dq lane", "\n".join(body), includes=[CHANNEL])


def read_words(wave, vdd, after):
    """Deserialiser words at every falling CLKDIV edge after reset."""
    t = wave["time"]
    falls = [x for x in measure.crossings(t, wave["v(clkdiv)"], vdd / 2)
             if x > after and np.interp(x - 20e-12, t, wave["v(clkdiv)"]) > vdd / 2]
    if len(falls) < 8:
        raise spice.SimulationError(f"only {len(falls)} CLKDIV falling edges after reset")
    even, odd = [], []
    for edge in falls:
        for stream, prefix in ((even, "we"), (odd, "wo")):
            stream += [int(np.interp(edge, t, wave[f"v({prefix}{k})"]) > vdd / 2) for k in range(4)]
    return even, odd


def main():
    corner = spice.Corner.from_env()

    vref_table, vmid = measure_vref(corner)
    vref_code = min(vref_table, key=lambda code: abs(vref_table[code] - corner.vdd / 2))

    pw_widths = measure_pw(corner)
    pw_code = int(np.argmin(np.abs(pw_widths - PW_TARGET)))
    delays, skew = measure_delay(corner, pw_code)
    delay_code, table, target = choose_delay_code(np.array(DELAY_CODES), delays, skew)

    prbs = measure.prbs7(PRBS_BITS + max(AGGRESSOR_SHIFTS))
    victim = measure.toggle(PREAMBLE) + prbs[:PRBS_BITS]
    aggressors = [measure.toggle(PREAMBLE) + prbs[shift:shift + PRBS_BITS]
                  for shift in AGGRESSOR_SHIFTS]
    levels_at_code = (vref_table[vref_code], vmid)
    spice.run(corner, "lane", lane_deck(corner, pw_code, delay_code, vref_code, levels_at_code,
                                        victim, aggressors),
              outputs=["lane_wave.txt"])
    wave = spice.read_wrdata(corner.workdir / "lane_wave.txt")
    t = wave["time"]

    # bits
    even, odd = read_words(wave, corner.vdd, START + RESET_RELEASE + 4 * PHASE_PERIOD)
    sent = prbs[:PRBS_BITS]
    even_result = measure.compare_bits(even, sent, step=2, min_overlap=64)
    odd_result = measure.compare_bits(odd, sent, step=2, min_overlap=63)
    errors = even_result[0] + odd_result[0]
    compared = even_result[1] + odd_result[1]
    interleaved = (odd_result[2] - even_result[2]) % 127 in (1, 126)
    if not interleaved:
        errors = compared

    # eye at the far pad
    prbs_start = START + PREAMBLE * UI
    vref_level = float(np.mean(wave["v(vref)"][t > prbs_start]))
    eye = measure.eye_width(t, wave["v(vf)"], vref_level, UI, prbs_start,
                            sent[:PRBS_BITS - 12], span=(-1.0, 8.0))

    # energy
    t0 = prbs_start + ENERGY_SKIP * UI
    t1 = t0 + 127 * UI
    rail = np.full_like(t, corner.vdd)
    energy = {name: measure.supply_energy(t, rail, wave[f"i(vsup_{name})"], t0, t1) / 127
              for name in ENERGY_RAILS}
    own = sum(energy[name] for name in ("v_ser", "v_rp", "v_drv", "v_pad", "sa", "des"))
    shared = sum(energy[name] for name in ("s_ser", "s_rp", "s_drv", "s_pad", "srx", "dl", "ref",
                                           "div")) / SHARED_OVER
    vref_window = wave["v(vref)"][(t > t0) & (t < t1)]
    store = wave["v(xv_drv.store)"][(t > t0) & (t < t1)]

    figures = {
        "prbs_errors": errors,
        "bits_compared": compared,
        "alignment_ok": int(interleaved),
        "eye_width_ui": eye,
        "energy_pj_per_bit": (own + shared) * 1e12,
        "energy_dq_pj_per_bit": own * 1e12,
        "energy_shared_pj_per_bit": shared * 1e12,
        "energy_driver_pj_per_bit": energy["v_drv"] * 1e12,
        "energy_recpulse_pj_per_bit": energy["v_rp"] * 1e12,
        "energy_ser4_pj_per_bit": energy["v_ser"] * 1e12,
        "energy_slicers_pj_per_bit": energy["sa"] * 1e12,
        "energy_deser_pj_per_bit": energy["des"] * 1e12,
        "pw_code": pw_code,
        "pw_window_ps": pw_widths[pw_code] * 1e12,
        "delay_code": delay_code,
        "strobe_intrinsic_ps": delays[0] * 1e12,
        "strobe_unit_ps": (delays[-1] - delays[0]) / (DELAY_CODES[-1] - DELAY_CODES[0]) * 1e12,
        "strobe_target_ps": target * 1e12,
        "dq_strobe_skew_ps": skew * 1e12,
        "vref_code": vref_code,
        "vref_v": vref_level,
        "vmid_v": vmid,
        "vref_ripple_mv": (vref_window.max() - vref_window.min()) * 1e3,
        "store_min_v": store.min(),
        "store_max_v": store.max(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as fault:
        print(f"lane: {fault}", file=sys.stderr)
        sys.exit(1)
