#!/usr/bin/env python3
# ============================================================================
# lane.py                  Transistor lane, PRBS7 through the interposer
# ============================================================================

import resource
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, Future, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from isocharge import lane, measure, model_flow, spice            # noqa: E402
from isocharge.stimulus import (UI, PHASE_PERIOD, EDGE, POWER_UP,  # noqa: E402
                                bit_source, level_source, phase_sources, ramp)

CHANNEL = Path(__file__).resolve().parents[1] / "channel" / "interposer.spice"

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------

START            = 1e-9       # first rising edge of CK0
SER_LATENCY      = 4 * UI     # a group captured on CK180 leaves in the next phase period
TIME_STEP        = 10e-12     # short runs, whose edges are replayed
SEGMENT_STEP     = 20e-12     # segments; edges move by about 2 ps against 10e-12
PROGRESS_STEP    = 10e-9
PROCESSES        = 2

SEGMENT_BITS     = (64, 63)   # PRBS bits owned by each segment, one period in all
PREAMBLE         = 20         # UI of the preceding sequence before the owned bits
TAIL             = 17         # UI after the owned bits, until the last word is read
RESET_RELEASE    = 8 * UI     # div4 reset held while the strobe path settles
WORDS_AFTER      = 16 * UI    # two words of pipeline after reset
AGGRESSOR_SHIFTS = (42, 85)

SETTLE_TOGGLE    = 16         # UI of toggling that settles a store from mid-rail
SETTLE_PRBS      = 48         # PRBS bits of the transmitter run
SHAPE_BEFORE     = 0.35 * UI  # replayed edge, before and after the mean crossing
SHAPE_AFTER      = 0.6 * UI
REPLAY_OHMS      = 2
REPLAY_TOLERANCE = 0.01       # V, largest error of a replayed edge
REPLAY_SPACING   = 40e-12     # closest corners of a replayed edge

DELAY_CODES      = (0, 8, 16, 24, 32, 40, 48, 56)
DELAY_SETTLE     = 12         # UI before the first code
DELAY_STEP_UI    = 5
LOAD_UI          = 12
RIPPLE_WINDOW    = 8 * UI     # one word; slower movement of VREF counts as drift

OWN_RAILS        = ("v_ser", "v_rp", "v_drv", "v_pad", "sa", "des")
SHARED_RAILS     = ("s_ser", "s_rp", "s_drv", "s_pad", "srx", "dl", "ref", "div")
OTHER_PINS       = 7
VMID_CODE        = 8                # tap 30, the reset value of the logic's VMID register


class Lane:
    """Cells of the corner's netlist and the nets that every deck shares."""

    def __init__(self, corner):
        self.corner = corner
        self.cells = lane.subcircuits(corner.netlist.read_text())
        missing = [cell for cell in ("ser4", "recpulse", "dq_driver", "pad_esd", "strobe_rx",
                                     "delay_line", "strongarm", "vref_ladder", "deser4", "div4")
                   if cell not in self.cells]
        if missing:
            raise spice.SimulationError("netlist lacks " + ", ".join(missing))
        # The rings are not in the lane, but the logic counts them on the
        # model, so the bench must list them among its cells.
        rings = [cell for cell in ("pw_ring", "delay_ring") if cell not in self.cells]
        if rings:
            raise spice.SimulationError("netlist lacks " + ", ".join(rings) + ", which the logic "
                                        "counts on the model to find the lane's codes")
        self.regulated = "strobe_reg" in self.cells
        self.reg_levels = {}
        self.ref_levels = {}
        self.vdd = corner.vdd
        self.half = corner.vdd / 2

    def x(self, name, cell, **nets):
        return lane.instance(name, cell, self.cells, nets)

    def rails(self, names):
        """Supplies that ramp from 0 V, so that the operating point is all zeros.

        The regulated strobe path and the reference ladder are the
        exceptions: their rails, code lines and inner nodes start at their
        own operating points, because a bandgap started from zero would not
        settle within the preamble, and the ladder's decoupling takes about
        60 ns to recover from a power-up kick.
        """
        lines = []
        for name in names:
            static = (self.regulated and name == "dl") or (self.ref_levels and name == "ref")
            level = f"{self.vdd:.4g}" if static else ramp(self.vdd)
            lines.append(f"vsup_{name} sup_{name} 0 {level}")
        return lines

    def regulator_ic(self):
        if not self.regulated:
            return []
        if not self.reg_levels:
            raise spice.SimulationError("the regulator's operating point was not read")
        pairs = " ".join(f"v({node})={value:.5g}" for node, value in self.reg_levels.items())
        return [f".ic {pairs}"]

    # ------------------------------------------------------------------------
    # Blocks
    # ------------------------------------------------------------------------

    def levels(self, pw_code):
        lines = level_source("lo", "lo", 0.0) + level_source("hi", "hi", self.vdd)
        for bit in range(3):
            lines += level_source(f"pw{bit}", f"pw{bit}", self.vdd * ((pw_code >> bit) & 1))
        return lines

    def transmitter(self, prefix, pad, bits, recycles=True):
        """ser4, recpulse, dq_driver and pad_esd on their own rails.

        The strobe's transmitter (bits None) has REC and PW tied low, as in
        the slice: a store that moves with the pattern would move its duty
        cycle, which sets the even and odd sampling points.
        """
        rec, pw = ("hi", ("pw0", "pw1", "pw2")) if recycles else ("lo", ("lo",) * 3)
        lines = []
        if bits is None:
            for index, level in enumerate((1, 0, 1, 0)):
                lines += level_source(f"{prefix}_d{index}", f"{prefix}_d{index}", self.vdd * level)
        else:
            for index in range(4):
                lines += bit_source(f"{prefix}_d{index}", f"{prefix}_d{index}", bits[index::4],
                                    self.vdd, START, PHASE_PERIOD)
        ser = {f"D{k}": f"{prefix}_d{k}" for k in range(4)}
        ser.update(CK0="ck0", CK90="ck90", CK180="ck180", CK270="ck270", DCUR=f"{prefix}_dcur",
                   DNXT=f"{prefix}_dnxt", VDD=f"sup_{prefix}_ser", VSS="0")
        lines.append(self.x(f"x{prefix}_ser", "ser4", **ser))
        lines.append(self.x(f"x{prefix}_rp", "recpulse", DCUR=f"{prefix}_dcur",
                            DNXT=f"{prefix}_dnxt", CK0="ck0", CK90="ck90", CK180="ck180",
                            CK270="ck270", PW0=pw[0], PW1=pw[1], PW2=pw[2], REC=rec, OE="hi",
                            UP=f"{prefix}_up", DN=f"{prefix}_dn", SWN=f"{prefix}_swn",
                            SWPB=f"{prefix}_swpb", VDD=f"sup_{prefix}_rp", VSS="0"))
        lines.append(self.x(f"x{prefix}_drv", "dq_driver", UP=f"{prefix}_up", DN=f"{prefix}_dn",
                            SWN=f"{prefix}_swn", SWPB=f"{prefix}_swpb", PAD=pad,
                            VDD=f"sup_{prefix}_drv", VDDPRE=f"sup_{prefix}_drv",
                            VDDSW=f"sup_{prefix}_drv", VSS="0"))
        lines.append(self.x(f"x{prefix}_esd", "pad_esd", PAD=pad, VDD=f"sup_{prefix}_pad", VSS="0"))
        return lines

    def idle_pad(self, prefix, pad, rail):
        """A far pad with its driver in Hi-Z, as on a bidirectional pin."""
        return [self.x(f"x{prefix}_idle", "dq_driver", UP="lo", DN="lo", SWN="lo", SWPB="hi",
                       PAD=pad, VDD=f"sup_{rail}", VDDPRE=f"sup_{rail}", VDDSW=f"sup_{rail}",
                       VSS="0"),
                self.x(f"x{prefix}_esd", "pad_esd", PAD=pad, VDD=f"sup_{rail}", VSS="0")]

    def slicer(self, name, inp, inn, clock, q, trim, rail):
        nets = dict(INP=inp, INN=inn, CLK=clock, CAL="lo", Q=q, QB=f"{q}b",
                    VDD=f"sup_{rail}", VSS="0")
        for bit in range(6):
            nets[f"TRIM{bit}"] = "hi" if (trim >> bit) & 1 else "lo"
        return [self.x(name, "strongarm", **nets)]

    def strobe_path(self, thermometer, strobe_trim, spine_rail):
        """strobe_rx, the delay line and strobe_reg where the netlist has it."""
        lines = []
        nets = dict(IN="sf", VMID="vmid", EN="hi", OUT="srx_out", VDD="sup_srx", VSS="0")
        for bit in range(5):
            nets[f"TRIM{bit}"] = "hi" if (strobe_trim >> bit) & 1 else "lo"
        lines.append(self.x("xsrx", "strobe_rx", **nets))
        nets = dict(IN="srx_out", OUT="clk_e", OUTB="clk_o", VDD=spine_rail, VSS="0")
        ports = self.cells["delay_line"]["ports"]
        for line, net in enumerate(thermometer):
            nets[f"T{line}"] = net
            if f"TB{line}" in ports:
                nets[f"TB{line}"] = {"hi": "lo", "lo": "hi"}.get(net, f"{net}_b")
        lines.append(self.x("xdl", "delay_line", **nets))
        if self.regulated:
            lines += [f"ven_reg en_reg_src 0 {self.vdd:.4g}", "ren_reg en_reg_src en_reg 100",
                      self.x("xreg", "strobe_reg", EN="en_reg", VREG="vreg", VBG="vbg", VDD="sup_dl",
                             VSS="0")]
            lines += self.regulator_ic()
        return lines

    @property
    def spine(self):
        return "vreg" if self.regulated else "sup_dl"

    def vref_ladder(self, code, vmid_code=VMID_CODE):
        """The ladder on static code lines, from its loaded operating point.

        Its feed is strobe_reg's VBG, so the deck must hold the strobe_reg
        instance that drives net vbg.
        """
        if "strobe_reg" not in self.cells:
            raise spice.SimulationError("netlist lacks strobe_reg, whose VBG feeds vref_ladder")
        nets = {f"R{bit}": "ref_hi" if (code >> bit) & 1 else "lo" for bit in range(6)}
        nets.update({f"M{bit}": "ref_hi" if (vmid_code >> bit) & 1 else "lo" for bit in range(4)})
        lines = [f"vref_hi ref_hi_src 0 {self.vdd:.4g}", "rref_hi ref_hi_src ref_hi 100",
                 self.x("xref", "vref_ladder", VBG="vbg", VREF="vref", VMID="vmid", VDD="sup_ref",
                        VSS="0", **nets)]
        if self.ref_levels:
            pairs = " ".join(f"v({node})={value:.5g}" for node, value in self.ref_levels.items())
            lines.append(f".ic {pairs}")
        return lines

    def spine_loads(self, loads, pins):
        """Stand-ins for the slicers and deserialisers of the other pins.

        Each clock carries their measured clock-pin capacitance. A slicer
        puts a charge into VREF as its clock rises and takes it back as it
        falls, so each clock also gets a capacitor to VREF that moves the
        measured charge of its slicers (from the other clock if that charge
        is negative). The even and odd kicks then cancel at each strobe edge
        as the real ones do, up to their timing.
        """
        lines = []
        for clock, other in (("clk_e", "clk_o"), ("clk_o", "clk_e")):
            lines.append(f"cstandin_{clock} {clock} 0 "
                         f"{pins * (loads['slicer_clk'] + loads['deser_clk']):.4g}")
            kick = pins * loads["kick"] / loads["swing"]
            source = clock if kick > 0 else other
            lines.append(f"cstandin_kick_{clock} {source} vref {abs(kick):.4g}")
        lines.append(f"cstandin_div clkdiv 0 {2 * pins * loads['deser_clkdiv']:.4g}")
        return lines

    def thermometer_static(self, code):
        return ["hi" if line < code else "lo" for line in range(63)]


# ----------------------------------------------------------------------------
# Parallel ngspice runs
# ----------------------------------------------------------------------------

def run_decks(corner, jobs, label="lane"):
    """Run decks at most PROCESSES at a time and report their progress.

    Each job is (name, text, outputs). Progress lines echoed by a deck
    ("progress T") are passed on to stderr as they arrive. A failed run
    stops the others, so that no ngspice outlives the bench.
    """
    pending = list(jobs)
    running = {}
    reports = {}
    seen = {}
    try:
        while pending or running:
            while pending and len(running) < PROCESSES:
                name, text, outputs = pending.pop(0)
                (corner.workdir / f"{name}.sp").write_text(text)
                for output in outputs:
                    (corner.workdir / output).unlink(missing_ok=True)
                log = corner.workdir / f"{name}.log"
                log.unlink(missing_ok=True)
                process = subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", log.name],
                                           cwd=corner.workdir, stdout=subprocess.DEVNULL,
                                           stderr=subprocess.STDOUT)
                running[name] = (process, outputs, time.time())
                seen[name] = 0
                print(f"{label}: {name} started", file=sys.stderr, flush=True)
            time.sleep(2)
            for name in list(running):
                process, outputs, started = running[name]
                text = read_log(corner.workdir / f"{name}.log")
                marks = [line.split()[1] for line in text.splitlines()
                         if line.startswith("progress ")]
                for mark in marks[seen[name]:]:
                    print(f"{label}: {name} at {float(mark) * 1e9:.0f} ns after "
                          f"{time.time() - started:.0f} s", file=sys.stderr, flush=True)
                seen[name] = len(marks)
                if process.poll() is None:
                    continue
                del running[name]
                check_run(corner, name, process.returncode, text, outputs)
                print(f"{label}: {name} done in {time.time() - started:.0f} s", file=sys.stderr,
                      flush=True)
                reports[name] = text
    finally:
        for process, _, _ in running.values():
            process.kill()
            process.wait()
    return reports


def read_log(path):
    return path.read_text(errors="replace") if path.exists() else ""


def check_run(corner, name, returncode, text, outputs):
    if returncode != 0:
        raise spice.SimulationError(f"{name}: ngspice exited with {returncode}")
    fault = spice.FAULT.search(text)
    if fault:
        raise spice.SimulationError(f"{name}: ngspice reported '{fault.group(0).strip()}'")
    for output in outputs:
        path = corner.workdir / output
        if not path.is_file() or path.stat().st_size == 0:
            raise spice.SimulationError(f"{name}: {output} was not written")


def transient(stop, probes, wave, step=TIME_STEP):
    """A transient that echoes its progress and writes its probes."""
    # The step cap, not the tolerances, sets the time points here; these
    # tolerances save about 6% of the iterations and move edges by 0.02 ps.
    lines = [".options reltol=2e-3 abstol=1e-10 vntol=1e-5",
             f".tran {step:.3e} {stop:.6e}", ".control", "set wr_vecnames",
             "set wr_singlescale", "option klu"]
    marks = np.arange(PROGRESS_STEP, stop, PROGRESS_STEP)
    for index, mark in enumerate(marks):
        lines.append(f"stop when time > {mark:.4e}")
        lines.append("run" if index == 0 else "resume")
        lines += [f"echo progress {mark:.4e}", "delete all"]
    lines.append("run" if not len(marks) else "resume")
    lines += [f"wrdata {wave} {' '.join(probes)}", "rusage all", ".endc"]
    return lines


# ----------------------------------------------------------------------------
# Short runs at the corner
# ----------------------------------------------------------------------------

def loads_deck(cell, spine_level, vref_level):
    """Input loads of the cells that the lane replaces by stand-ins.

    One slicer and one deserialiser run on clock sources at the spine
    level; two more slicers hold their clocks low and high while a ramp on
    their inputs gives the pad load, as do an idle driver and strobe_rx.
    """
    corner = cell.corner
    vdd = corner.vdd
    period = 2 * UI
    stop = START + LOAD_UI * UI
    body = [f"vsup sup 0 {vdd:.4g}", f"vspine spine 0 {spine_level:.4g}",
            f"vvref vref 0 {vref_level:.4g}", f"vvmid vmid 0 {vdd / 2:.4g}"]
    body += level_source("lo", "lo", 0.0) + level_source("hi", "hi", vdd)
    high = UI - EDGE
    clock = (f"pulse(0 {spine_level:.4g} {START:.4e} {EDGE:.3e} {EDGE:.3e} {high:.4e} "
             f"{period:.4e})")
    body += [f"vclk clk 0 {clock}", f"vclkd clkd 0 {clock}",
             f"vdiv clkdiv 0 pulse(0 {vdd:.4g} {START + 150e-12:.4e} {EDGE:.3e} {EDGE:.3e} "
             f"{2 * period - EDGE:.4e} {4 * period:.4e})",
             f"vdata data 0 pulse(0 {vdd:.4g} {START + 300e-12:.4e} {EDGE:.3e} {EDGE:.3e} "
             f"{period - EDGE:.4e} {2 * period:.4e})",
             f"vinp inp 0 {vdd / 2 + 0.01:.4g}"]

    # slow triangle on the pad-load pins, 0.4 to 0.8 V
    points = f"0 0.4 {START:.4e} 0.4 {START + 4 * UI:.4e} 0.8 {START + 8 * UI:.4e} 0.4"
    for pin in ("pin_r", "pin_e", "pin_idle", "pin_srx"):
        body.append(f"v{pin} {pin} 0 pwl({points})")
    trims = {f"TRIM{b}": "lo" for b in range(6)}
    body.append(cell.x("xsa_clk", "strongarm", INP="inp", INN="vref", CLK="clk", CAL="lo",
                       Q="q_clk", QB="qb_clk", VDD="sup", VSS="0", **trims))
    body.append(cell.x("xsa_r", "strongarm", INP="pin_r", INN="vmid", CLK="lo", CAL="lo",
                       Q="q_r", QB="qb_r", VDD="sup", VSS="0", **trims))
    body.append(cell.x("xsa_e", "strongarm", INP="pin_e", INN="vmid", CLK="spine", CAL="lo",
                       Q="q_e", QB="qb_e", VDD="sup", VSS="0", **trims))
    body.append(cell.x("xdes", "deser4", D="data", CLK="clkd", CLKDIV="clkdiv", Q0="w0", Q1="w1",
                       Q2="w2", Q3="w3", VDD="sup", VSS="0"))
    body.append(cell.x("xidle", "dq_driver", UP="lo", DN="lo", SWN="lo", SWPB="hi", PAD="pin_idle",
                       VDD="sup", VDDPRE="sup", VDDSW="sup", VSS="0"))
    body.append(cell.x("xsrx", "strobe_rx", IN="pin_srx", VMID="vmid", EN="hi", OUT="srx_out",
                       VDD="sup", VSS="0", **{f"TRIM{b}": "lo" for b in range(5)}))
    body += [f"cword{k} w{k} 0 10f" for k in range(4)]
    probes = ["v(clk)", "v(clkdiv)", "i(vclk)", "i(vclkd)", "i(vdiv)", "i(vvref)", "i(vpin_r)",
              "i(vpin_e)", "i(vpin_idle)", "i(vpin_srx)"]
    body.append(f".tran {TIME_STEP:.3e} {stop:.6e}")
    body += [".control", "set wr_vecnames", "set wr_singlescale", "option klu", "run",
             f"wrdata lane_loads.txt {' '.join(probes)}", ".endc"]
    return spice.deck(corner, "lane stand-in loads", "\n".join(body))


def read_loads(cell, spine_level):
    wave = spice.read_wrdata(cell.corner.workdir / "lane_loads.txt")
    t = wave["time"]
    after = START + 2 * UI
    rises = lane.edges(t, wave["v(clk)"], spine_level / 2, 1)
    rises = rises[rises > after] - EDGE
    div_rises = lane.edges(t, wave["v(clkdiv)"], cell.half, 1) - EDGE

    # charge that the slicer puts into VREF as its clock rises; it takes the
    # same back as the clock falls, so nothing flows on average
    kick = -lane.charge_per_edge(t, wave["i(vvref)"], rises, UI - EDGE)

    def pad_cap(name):
        rising = (t > START + 0.5 * UI) & (t < START + 3.5 * UI)
        falling = (t > START + 4.5 * UI) & (t < START + 7.5 * UI)
        values = []
        for window, sign in ((rising, 1), (falling, -1)):
            charge = -np.trapezoid(wave[f"i(v{name})"][window], t[window])
            values.append(sign * charge / (0.4 * 3 / 4))
        return float(np.mean(values))

    return {
        "swing": spine_level,
        "slicer_clk": lane.charge_per_edge(t, wave["i(vclk)"], rises, UI - EDGE) / spine_level,
        "deser_clk": lane.charge_per_edge(t, wave["i(vclkd)"], rises, UI - EDGE) / spine_level,
        "deser_clkdiv": lane.charge_per_edge(t, wave["i(vdiv)"], div_rises[div_rises > START],
                                             2 * UI) / cell.vdd,
        "kick": kick,
        "reset_input": pad_cap("pin_r"),
        "eval_input": pad_cap("pin_e"),
        "idle_pad": pad_cap("pin_idle"),
        "srx_input": pad_cap("pin_srx"),
    }


def inner_nodes(cell, name):
    """Internal nets of a cell, as seen from an instance of it."""
    definition = cell.cells[name]
    nets = set()
    for words in definition["lines"]:
        names = [w for w in words if "=" not in w]
        if words[0][0].lower() == "x":
            nets.update(n.lower() for n in names[1:-1])
        elif words[0][0].lower() in "rcld":
            nets.update(n.lower() for n in names[1:3])
    ports = {port.lower() for port in definition["ports"]}
    return sorted(net for net in nets - ports if net != "0")


def regulator_nodes(cell):
    return inner_nodes(cell, "strobe_reg")


def ref_deck(cell, code, vmid_code=VMID_CODE):
    """The ladder's operating point at a code, with its decoder powered.

    The deck has no strobe path, so a strobe_reg of its own feeds VBG.
    """
    corner = cell.corner
    body = [f"vsup_ref sup_ref 0 {corner.vdd:.4g}", "vlo lo 0 0"]
    body += cell.vref_ladder(code, vmid_code)
    body += [cell.x("xreg", "strobe_reg", EN="ref_hi", VREG="vreg", VBG="vbg", VDD="sup_ref",
                    VSS="0"), f"rload vreg 0 {0.95 / 1.3e-3:.4g}"]
    body += [".control", "op", 'echo "vref_v = $&v(vref)"', 'echo "vmid_v = $&v(vmid)"']
    body += [f'echo "node {net} = $&v(xref.{net})"' for net in inner_nodes(cell, "vref_ladder")]
    body.append(".endc")
    return spice.deck(corner, "lane reference operating point", "\n".join(body))


def read_ref(cell, report):
    figures = spice.read_figures(report, ["vref_v", "vmid_v"])
    levels = {"vref": figures["vref_v"], "vmid": figures["vmid_v"]}
    for net in inner_nodes(cell, "vref_ladder"):
        levels[f"xref.{net}"] = spice.read_figures(report, [f"node {net}"])[f"node {net}"]
    return levels


def vreg_deck(cell):
    """strobe_reg's operating point under the line and spine's mean current."""
    corner = cell.corner
    body = [f"vsup sup 0 {corner.vdd:.4g}", f"vhi hi 0 {corner.vdd:.4g}",
            cell.x("xreg", "strobe_reg", EN="hi", VREG="vreg", VBG="vbg", VDD="sup", VSS="0"),
            f"rload vreg 0 {0.95 / 1.3e-3:.4g}", ".control", "op", 'echo "vreg_v = $&v(vreg)"',
            'echo "vbg_v = $&v(vbg)"']
    body += [f'echo "node {net} = $&v(xreg.{net})"' for net in regulator_nodes(cell)]
    body.append(".endc")
    return spice.deck(corner, "lane strobe_reg level", "\n".join(body))


def read_regulator(cell, report):
    figures = spice.read_figures(report, ["vreg_v", "vbg_v"])
    levels = {"vreg": figures["vreg_v"], "vbg": figures["vbg_v"]}
    if not 0.5 * cell.vdd < levels["vreg"] < cell.vdd:
        raise spice.SimulationError(f"strobe_reg settled at {levels['vreg']:.3f} V")
    for net in regulator_nodes(cell):
        levels[f"xreg.{net}"] = spice.read_figures(report, [f"node {net}"])[f"node {net}"]
    return levels


def boundaries(count, shift=0.0):
    """Nominal start of each bit at the near pad."""
    return START + SER_LATENCY + np.arange(count) * UI + shift


def transmitter_deck(cell, pw_code, loads, bits):
    """The victim transmitter alone, settling its store and giving its edges."""
    corner = cell.corner
    stop = START + SER_LATENCY + (len(bits) + 2) * UI
    body = phase_sources(corner.vdd, START) + cell.levels(pw_code)
    body += cell.rails(["v_ser", "v_rp", "v_drv", "v_pad", "far", "agg"])
    body += cell.transmitter("v", "vn", bits)
    body.append(f"cstandin_near vn 0 {2 * loads['reset_input']:.4g}")
    body += ["xchan a1n vn a2n a1f vf a2f interposer"]
    for pad in ("a1n", "a2n"):
        body += [cell.x(f"x{pad}_esd", "pad_esd", PAD=pad, VDD="sup_agg", VSS="0"),
                 f"r{pad}_quiet {pad} 0 {REPLAY_OHMS}"]
    body += cell.idle_pad("vf", "vf", "far")
    body.append(f"cstandin_vf vf 0 {loads['reset_input'] + loads['eval_input']:.4g}")
    for pad in ("a1f", "a2f"):
        body += far_standin(cell, pad, loads)
    body.append(f".ic v(xv_drv.store)={cell.half:.4g}")
    body += transient(stop, ["v(vn)", "v(vf)", "v(xv_drv.store)"], "lane_tx.txt")
    return spice.deck(corner, "lane transmitter settle run", "\n".join(body), includes=[CHANNEL])


def far_standin(cell, pad, loads):
    """Far pad of an aggressor pin, its receiver and idle driver as their load."""
    return [cell.x(f"x{pad}_esd", "pad_esd", PAD=pad, VDD="sup_far", VSS="0"),
            f"cstandin_{pad} {pad} 0 "
            f"{loads['reset_input'] + loads['eval_input'] + loads['idle_pad']:.4g}"]


def strobe_deck(cell, pw_code, loads, vref_levels):
    """The strobe path alone, settling the strobe store and timing each code."""
    corner = cell.corner
    windows = [START + (DELAY_SETTLE + DELAY_STEP_UI * k) * UI for k in range(len(DELAY_CODES))]
    stop = windows[-1] + (DELAY_STEP_UI + 3) * UI
    body = phase_sources(corner.vdd, START) + cell.levels(pw_code)
    body += cell.rails(["s_ser", "s_rp", "s_drv", "s_pad", "far", "srx", "dl", "div",
                        "ref"])
    body += [f"vvref vref 0 {vref_levels[0]:.4g}", f"vvmid vmid_src 0 {vref_levels[1]:.4g}",
             "rvmid vmid_src vmid 1k", "cvmid vmid 0 2p"]
    thermometer = []
    for line in range(63):
        bits = [int(code > line) for code in DELAY_CODES]
        name = "t_" + "".join(map(str, bits))
        if name not in thermometer:
            points = [(0.0, 0.0), (POWER_UP, corner.vdd * bits[0])]
            for index in range(1, len(bits)):
                edge = windows[index]
                points += [(edge, corner.vdd * bits[index - 1]),
                           (edge + EDGE, corner.vdd * bits[index])]
            pairs = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
            body += [f"v{name} {name}_src 0 pwl({pairs})", f"r{name} {name}_src {name} 100"]
            complement = [(t, corner.vdd - v) for t, v in points[1:]]
            pairs = " ".join(f"{t:.6e} {v:.4g}" for t, v in [(0.0, 0.0)] + complement)
            body += [f"v{name}_b {name}_b_src 0 pwl({pairs})",
                     f"r{name}_b {name}_b_src {name}_b 100"]
        thermometer.append(name)
    body += cell.transmitter("s", "sn", None, recycles=False)
    body.append(f"cstandin_near sn 0 {loads['srx_input']:.4g}")
    body += ["xchs sn sf interposer_strobe"]
    body += cell.idle_pad("sf", "sf", "far")
    body += cell.strobe_path(thermometer, 0, cell.spine)
    body.append(cell.x("xdiv", "div4", CLK="clk_e", RSTB="hi", CLKDIV="clkdiv", VDD="sup_div",
                       VSS="0"))
    body += cell.spine_loads(loads, OTHER_PINS + 1)
    body.append(f".ic v(xs_drv.store)={cell.half:.4g}")
    body += transient(stop, ["v(sf)", "v(clk_e)", "v(xs_drv.store)"], "lane_strobe.txt")
    return spice.deck(corner, "lane strobe path settle run", "\n".join(body),
                      includes=[CHANNEL]), windows



def read_delays(cell, windows, spine_level):
    """Strobe path delay of each code, unwrapped over the strobe period.

    Within a window the slicer clock keeps one phase against the far-pad
    strobe, which gives the delay less whole strobe periods. The clock edge
    taken is the last one launched before the next code step. Code 0 takes
    its whole periods from the first edges of the run, and the other codes
    are unwrapped from it, since no step between measured codes reaches a
    strobe period.
    """
    wave = spice.read_wrdata(cell.corner.workdir / "lane_strobe.txt")
    t = wave["time"]
    strobe = lane.edges(t, wave["v(sf)"], cell.half, 1)
    clock = lane.edges(t, wave["v(clk_e)"], spine_level / 2, 1)
    ends = list(windows[1:]) + [windows[-1] + DELAY_STEP_UI * UI]
    delays, working = [], []
    for code, start, end in zip(DELAY_CODES, windows, ends):
        limit = end + (delays[0] - 0.1 * UI if delays else 0.0)
        edges_before = clock[clock < limit]
        # A code step stretches one clock period, so the last edge may lie up
        # to 2.5 UI before the limit; a stuck clock leaves none there.
        if edges_before.size < 2 or edges_before[-1] < limit - 2.5 * UI or \
                abs(edges_before[-1] - edges_before[-2] - 2 * UI) > 0.5 * UI:
            print(f"lane: delay code {code} did not pass the strobe", file=sys.stderr)
            continue
        taken = edges_before[-1]
        launch = strobe[strobe < taken]
        if launch.size == 0:
            continue
        phase = (taken - launch[-1]) % (2 * UI)
        if delays:
            phase = delays[-1] + (phase - delays[-1]) % (2 * UI)
        else:
            # The first slicer-clock edge after the first real strobe edge
            # (power-up makes a runt before it) is that edge's own, which
            # fixes the whole strobe periods of code 0's delay.
            first = strobe[strobe > START + 2 * UI]
            after = clock[clock > first[0]] if first.size else clock[:0]
            if after.size == 0:
                raise spice.SimulationError("no slicer clock follows the strobe")
            phase += 2 * UI * round((after[0] - first[0] - phase) / (2 * UI))
        delays.append(phase)
        working.append(code)
    if len(working) < 2:
        raise spice.SimulationError("the strobe path toggled at fewer than two delay codes")
    settle = (t > windows[0] - 4 * UI) & (t < windows[-1])
    return np.array(working), np.array(delays), float(np.mean(wave["v(xs_drv.store)"][settle]))


def settle(cell, pw_code, loads, spine_level):
    """Stores, edges and strobe delays from short runs at the corner."""
    corner = cell.corner
    prbs = measure.prbs7(lane.PRBS_PERIOD)
    tx_bits = measure.toggle(SETTLE_TOGGLE) + prbs[:SETTLE_PRBS]
    strobe_text, windows = strobe_deck(cell, pw_code, loads, (cell.half, cell.half))
    run_decks(corner, [("lane_strobe", strobe_text, ["lane_strobe.txt"]),
                       ("lane_tx", transmitter_deck(cell, pw_code, loads, tx_bits),
                        ["lane_tx.txt"])])
    delay_codes, delays, strobe_store = read_delays(cell, windows, spine_level)

    # far-pad strobe against the victim's far pad
    strobe = spice.read_wrdata(corner.workdir / "lane_strobe.txt")
    strobe_bits = measure.toggle(int((strobe["time"][-1] - START - SER_LATENCY) / UI) - 2)
    strobe_delay = lane.crossing_delay(strobe["time"], strobe["v(sf)"], cell.half,
                                       boundaries(len(strobe_bits))[4:], strobe_bits[4:])
    tx = spice.read_wrdata(corner.workdir / "lane_tx.txt")
    t = tx["time"]
    prbs_part = boundaries(len(tx_bits))[SETTLE_TOGGLE:]
    prbs_bits = tx_bits[SETTLE_TOGGLE:]
    near_delay = lane.crossing_delay(t, tx["v(vn)"], cell.half, prbs_part, prbs_bits)
    far_delay = lane.crossing_delay(t, tx["v(vf)"], cell.half, prbs_part, prbs_bits)

    # victim edges for the aggressors
    offsets, rise, fall = lane.edge_shapes(t, tx["v(vn)"], prbs_part + near_delay, prbs_bits,
                                           SHAPE_BEFORE, SHAPE_AFTER)
    window = (t > prbs_part[0]) & (t < prbs_part[-1])
    far = tx["v(vf)"][window]
    return {
        "delay_codes": delay_codes, "delays": delays, "skew": far_delay - strobe_delay,
        "strobe_store": strobe_store, "store": float(np.mean(tx["v(xv_drv.store)"][window])),
        "eye_centre": 0.5 * (np.percentile(far, 95) + np.percentile(far, 5)),
        "shapes": {"offsets": offsets, "rise": rise, "fall": fall, "delay": near_delay},
    }


# ----------------------------------------------------------------------------
# Codes from the logic on the model
# ----------------------------------------------------------------------------

def model_log(text):
    print(f"lane: {text}", file=sys.stderr, flush=True)


def model_blocks(corner):
    """The model's training set at the corner, and its wall minutes."""
    begin = time.time()
    blocks = model_flow.measure_blocks(corner, None, PROCESSES, model_log,
                                       drift=False, offset_sigma_v=0.0)
    minutes = (time.time() - begin) / 60
    model_log(f"model: training set measured in {minutes:.1f} min")
    return blocks, minutes


def model_codes(found):
    """The codes that the logic found on the model, and their source.

    The lane's two slicers are pin 0's, which are slicers 0 (even) and 1
    (odd) of the model.
    """
    source = found["source"]
    trims = found["slicer_trims"]
    return {
        "pw":          (found["pw_code"], source),
        "delay":       (found["delay_code"], source),
        "vref":        (found["vref_code"], source),
        "trims":       ((trims[0], trims[1]), source),
        "strobe_trim": (found["srx_trim"], source),
        "vmid":        (found["vmid_code"], source),
    }


def train_on_model(cell, blocks, executable, pool, settle_at):
    """The logic's codes on the model, with the lane settled at its PW code.

    The settle runs start as soon as the first training run has chosen the
    PW code, while the channel is measured again at that code.
    """
    corner = cell.corner
    picked = Future()
    print("lane: training dq_ctrl on the model", file=sys.stderr, flush=True)
    training = pool.submit(model_flow.find_codes_from, corner, blocks, log=model_log,
                           executable=executable, picked=picked.set_result)
    wait([picked, training], return_when=FIRST_COMPLETED)
    if not picked.done():
        training.result()
        raise spice.SimulationError("training on the model chose no PW code")
    print(f"lane: the logic chose PW code {picked.result()}, so the lane settles there",
          file=sys.stderr, flush=True)
    measured = settle_at(picked.result())
    print("lane: settle runs read, waiting for the training to finish", file=sys.stderr,
          flush=True)
    found = training.result()[0]
    print("lane: training on the model finished", file=sys.stderr, flush=True)
    return found, measured


# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------

def segment_plan():
    """First PRBS index and owned bits of each segment."""
    plan, first = [], 0
    for bits in SEGMENT_BITS:
        plan.append((first, bits))
        first += bits
    if first != lane.PRBS_PERIOD:
        raise spice.SimulationError("segments must own one PRBS period between them")
    return plan


def segment_deck(cell, number, first, owned, codes, settled, loads, shapes):
    corner = cell.corner
    prbs = measure.prbs7(lane.PRBS_PERIOD)
    count = PREAMBLE + owned + TAIL
    indices = [(first - PREAMBLE + k) % lane.PRBS_PERIOD for k in range(count)]
    victim = [prbs[i] for i in indices]
    stop = START + SER_LATENCY + count * UI
    body = phase_sources(corner.vdd, START) + cell.levels(codes["pw"][0])
    body += cell.rails(["v_ser", "v_rp", "v_drv", "v_pad", "s_ser", "s_rp", "s_drv", "s_pad",
                        "agg", "far", "srx", "dl", "sa", "des", "ref", "div"])

    # transmitters
    body += cell.transmitter("v", "vn", victim)
    body += cell.transmitter("s", "sn", None, recycles=False)
    body.append(f"cstandin_near_vn vn 0 {2 * loads['reset_input']:.4g}")
    body.append(f"cstandin_near_sn sn 0 {loads['srx_input']:.4g}")

    # aggressor stand-ins
    offsets = shapes["offsets"]
    edges = {}
    for name in ("rise", "fall"):
        corners = lane.simplify(offsets, shapes[name], REPLAY_TOLERANCE, REPLAY_SPACING)
        edges[name] = (offsets[corners], shapes[name][corners])
    times = boundaries(count, shapes["delay"])
    for number_a, shift in enumerate(AGGRESSOR_SHIFTS, start=1):
        bits = [prbs[(i + shift) % lane.PRBS_PERIOD] for i in indices]
        points = lane.replay_points(bits, times, edges["rise"], edges["fall"])
        points = [(0.0, 0.0), (POWER_UP, points[0][1])] + \
            [(t, v) for t, v in points if t > POWER_UP]
        pairs = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
        pad = f"a{number_a}n"
        body += [f"vstandin_{pad} {pad}_src 0 pwl({pairs})",
                 f"rstandin_{pad} {pad}_src {pad} {REPLAY_OHMS}",
                 cell.x(f"x{pad}_esd", "pad_esd", PAD=pad, VDD="sup_agg", VSS="0"),
                 f"cstandin_near_{pad} {pad} 0 {2 * loads['reset_input']:.4g}"]

    # channel and far pads
    body += ["xchan a1n vn a2n a1f vf a2f interposer", "xchs sn sf interposer_strobe"]
    body += cell.idle_pad("vf", "vf", "far") + cell.idle_pad("sf", "sf", "far")
    for pad in ("a1f", "a2f"):
        body += far_standin(cell, pad, loads)

    # receiver
    body += cell.strobe_path(cell.thermometer_static(codes["delay"][0]), codes["strobe_trim"][0],
                             cell.spine)
    body += cell.vref_ladder(codes["vref"][0], codes["vmid"][0])
    trims = codes["trims"][0]
    body += cell.slicer("xsa_e", "vf", "vref", "clk_e", "qe", trims[0], "sa")
    body += cell.slicer("xsa_o", "vf", "vref", "clk_o", "qo", trims[1], "sa")
    body += cell.spine_loads(loads, OTHER_PINS)
    reset = START + RESET_RELEASE
    body += [f"vrstb rstb_src 0 pwl(0 0 {reset:.6e} 0 {reset + EDGE:.6e} {corner.vdd:.4g})",
             "rrstb rstb_src rstb 100",
             cell.x("xdiv", "div4", CLK="clk_e", RSTB="rstb", CLKDIV="clkdiv", VDD="sup_div",
                    VSS="0"),
             cell.x("xdes_e", "deser4", D="qe", CLK="clk_e", CLKDIV="clkdiv", Q0="we0", Q1="we1",
                    Q2="we2", Q3="we3", VDD="sup_des", VSS="0"),
             cell.x("xdes_o", "deser4", D="qo", CLK="clk_o", CLKDIV="clkdiv", Q0="wo0", Q1="wo1",
                    Q2="wo2", Q3="wo3", VDD="sup_des", VSS="0")]
    body += [f"cword_{w}{k} {w}{k} 0 10f" for w in ("we", "wo") for k in range(4)]

    # Start the stores where the short runs left them, as on a die whose
    # stores settled before this stretch; the ladder starts from its own
    # operating point.
    body.append(f".ic v(xv_drv.store)={settled['store']:.4g} "
                f"v(xs_drv.store)={settled['strobe_store']:.4g}")
    probes = ["v(vn)", "v(vf)", "v(a1n)", "v(a2n)", "v(vref)", "v(clkdiv)", "v(qe)", "v(qo)",
              "v(xv_drv.store)"]
    probes += [f"v({w}{k})" for w in ("we", "wo") for k in range(4)]
    probes += [f"v({d}.{e})" for d in ("xdes_e", "xdes_o") for e in ("e00", "e10", "e11", "e01")]
    probes += [f"i(vsup_{name})" for name in OWN_RAILS + SHARED_RAILS]
    body += transient(stop, probes, f"lane_seg{number}.txt", SEGMENT_STEP)
    text = spice.deck(corner, f"isocharge-dq lane, segment {number}", "\n".join(body),
                      includes=[CHANNEL])
    return text, victim, indices, body


def judge_segments(cell, plans, shapes):
    """Bits, eye, energy and the lane's other figures from the segments' waves."""
    segments, eye_runs, energy, vref_windows, vref_means, store_windows = [], [], {}, [], [], []
    margins = {name: [] for name in ("e00", "e10", "e11", "e01")}
    skews = []
    for number, (first, owned, victim) in enumerate(plans, start=1):
        wave = spice.read_wrdata(cell.corner.workdir / f"lane_seg{number}.txt")
        t = wave["time"]
        after = START + RESET_RELEASE + WORDS_AFTER
        even, _ = lane.read_words(t, wave["v(clkdiv)"], [wave[f"v(we{k})"] for k in range(4)],
                                  cell.half, after)
        odd, _ = lane.read_words(t, wave["v(clkdiv)"], [wave[f"v(wo{k})"] for k in range(4)],
                                 cell.half, after)
        segments.append(lane.Segment(even, odd, victim, (first - PREAMBLE) % lane.PRBS_PERIOD,
                                     PREAMBLE, PREAMBLE + owned))
        own_first = START + SER_LATENCY + PREAMBLE * UI
        eye_runs.append((t, wave["v(vf)"], own_first, victim[PREAMBLE:PREAMBLE + owned]))
        t0 = own_first + shapes["delay"]
        t1 = t0 + owned * UI
        rail = np.full_like(t, cell.vdd)
        for name in OWN_RAILS + SHARED_RAILS:
            energy[name] = energy.get(name, 0.0) + measure.supply_energy(
                t, rail, wave[f"i(vsup_{name})"], t0, t1)
        inside = (t > t0) & (t < t1)
        for start in np.arange(t0, t1 - 0.5 * RIPPLE_WINDOW, RIPPLE_WINDOW):
            word = (t > start) & (t < start + RIPPLE_WINDOW)
            vref_windows.append(wave["v(vref)"][word])
            vref_means.append(float(np.mean(wave["v(vref)"][word])))
        store_windows.append(wave["v(xv_drv.store)"][inside])
        # capture-latch setup over the owned bits, after the power-up runts
        late = t > own_first
        for deser, data in (("xdes_e", "v(qe)"), ("xdes_o", "v(qo)")):
            for name in margins:
                try:
                    margins[name].append(lane.setup_margins(
                        t[late], wave[data][late], wave[f"v({deser}.{name})"][late], cell.half,
                        2 * UI))
                except measure.MeasureError:
                    pass
        for pad in ("v(a1n)", "v(a2n)"):
            pairs = []
            for direction in (1, -1):
                victim_cross = lane.edges(t, wave["v(vn)"], cell.half, direction)
                aggressor = lane.edges(t, wave[pad], cell.half, direction)
                pairs.append((victim_cross[victim_cross > own_first],
                              aggressor[aggressor > own_first]))
            skews.append(lane.crossing_skew(pairs, 0.4 * UI))

    errors, compared, interleave_ok = lane.judge_bits(segments)
    for number, segment in enumerate(segments, start=1):
        for name, (wrong, count, lag) in segment.matches.items():
            print(f"lane: segment {number} {name} slicer at lag {lag}, {wrong} of {count} "
                  f"bits of the whole run wrong", file=sys.stderr)
    eye = lane.eye_width_segments(eye_runs, float(np.mean(vref_means)), UI)
    total, own, shared = lane.slice_energy(energy, OWN_RAILS, SHARED_RAILS, lane.PRBS_PERIOD)
    store_all = np.concatenate(store_windows)
    if not all(margins.values()):
        raise measure.MeasureError("a capture latch of deser4 never took a changed bit")

    return {
        "errors": errors, "compared": compared, "interleave_ok": interleave_ok, "eye": eye,
        "energy": energy, "total": total, "own": own, "shared": shared,
        "vref_ripple": lane.ripple(vref_windows), "vref_drift": max(vref_means) - min(vref_means),
        "store_min": float(store_all.min()), "store_max": float(store_all.max()),
        "margins": margins, "skews": skews,
    }


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def main():
    started = time.time()
    corner = spice.Corner.from_env()
    cell = Lane(corner)
    print(f"lane: corner {corner.name}, strobe_reg "
          f"{'present' if cell.regulated else 'absent, delay line on its own VDD rail'}",
          file=sys.stderr, flush=True)

    with ThreadPoolExecutor(max_workers=1) as pool:
        # The model's block runs go beside the runs that need no code. Its
        # slicers are given no random offset, because the lane's slicers
        # have no mismatch and their trims must not correct one.
        print("lane: measuring the model's blocks beside the lane's short runs",
              file=sys.stderr, flush=True)
        blocks = pool.submit(model_blocks, corner)

        # regulator and stand-in loads
        spine_level = corner.vdd
        if cell.regulated:
            reports = run_decks(corner, [("lane_vreg", vreg_deck(cell), [])])
            cell.reg_levels = read_regulator(cell, reports["lane_vreg"])
            spine_level = cell.reg_levels["vreg"]
        run_decks(corner, [("lane_loads", loads_deck(cell, spine_level, cell.half),
                            ["lane_loads.txt"])])
        loads = read_loads(cell, spine_level)
        executable = model_flow.harness(corner.workdir, model_log)
        blocks, block_minutes = blocks.result()

        # codes from the logic, and settle runs at its PW code
        model_flow.write_params(corner.workdir / "model_params.txt", blocks["params"], corner,
                                blocks["pw_code_measured"], blocks["missing"], blocks["notes"])
        found, measured = train_on_model(
            cell, blocks, executable, pool,
            lambda pw_code: settle(cell, pw_code, loads, spine_level))
        model_minutes = (time.time() - started) / 60
    codes = model_codes(found)
    for key in ("pw", "delay", "vref", "trims", "strobe_trim"):
        print(f"lane: {key} code {codes[key][0]}, {codes[key][1]}", flush=True)
    shapes, store, strobe_store = measured["shapes"], measured["store"], measured["strobe_store"]
    delay_codes, delays, skew = measured["delay_codes"], measured["delays"], measured["skew"]
    reports = run_decks(corner, [("lane_ref", ref_deck(cell, codes["vref"][0], codes["vmid"][0]), [])])
    cell.ref_levels = read_ref(cell, reports["lane_ref"])
    settled = {"store": store, "strobe_store": strobe_store, "vref": cell.ref_levels["vref"],
               "vmid": cell.ref_levels["vmid"]}

    # segments
    jobs, plans, device_count = [], [], 0
    for number, (first, owned) in enumerate(segment_plan(), start=1):
        text, victim, indices, body = segment_deck(cell, number, first, owned, codes, settled,
                                                   loads, shapes)
        jobs.append((f"lane_seg{number}", text, [f"lane_seg{number}.txt"]))
        plans.append((first, owned, victim))
        device_count = lane.count_devices(body, cell.cells)
    print(f"lane: {len(jobs)} segments of {' and '.join(map(str, SEGMENT_BITS))} bits, "
          f"{device_count} devices each", file=sys.stderr, flush=True)
    run_decks(corner, jobs)

    result = judge_segments(cell, plans, shapes)
    energy, margins, skews = result["energy"], result["margins"], result["skews"]

    # A closed lane eye is a result, so the other figures are still judged and
    # the model's eye error is left out, which the sign-off reports as no
    # value. A comparison that can't be made fails the run after the figures.
    eye_error, fault = float("nan"), None
    if result["eye"] == 0:
        print("lane: the lane's eye is closed, so the model's eye error is not printed",
              file=sys.stderr, flush=True)
    else:
        try:
            eye_error = lane.model_eye_error_pct(found["eye_width_ui"], result["eye"])
        except measure.MeasureError as error:
            fault = error
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]

    figures = {
        "prbs_errors": result["errors"],
        "bits_compared": result["compared"],
        "alignment_ok": result["interleave_ok"],
        "eye_width_ui": result["eye"],
        "energy_pj_per_bit": result["total"] * 1e12,
        "energy_dq_pj_per_bit": result["own"] * 1e12,
        "energy_shared_pj_per_bit": result["shared"] * 1e12,
        "energy_driver_pj_per_bit": energy["v_drv"] / lane.PRBS_PERIOD * 1e12,
        "energy_recpulse_pj_per_bit": energy["v_rp"] / lane.PRBS_PERIOD * 1e12,
        "energy_ser4_pj_per_bit": energy["v_ser"] / lane.PRBS_PERIOD * 1e12,
        "energy_slicers_pj_per_bit": energy["sa"] / lane.PRBS_PERIOD * 1e12,
        "energy_deser_pj_per_bit": energy["des"] / lane.PRBS_PERIOD * 1e12,
        "pw_code": codes["pw"][0],
        "delay_code": codes["delay"][0],
        "vref_code": codes["vref"][0],
        "slicer_trim_even": codes["trims"][0][0],
        "slicer_trim_odd": codes["trims"][0][1],
        "strobe_trim": codes["strobe_trim"][0],
        "vmid_code": codes["vmid"][0],
        "strobe_intrinsic_ps": delays[0] * 1e12,
        "strobe_unit_ps": (delays[-1] - delays[0]) / (delay_codes[-1] - delay_codes[0]) * 1e12,
        "vref_from_eye_centre_mv": (settled["vref"] - measured["eye_centre"]) * 1e3,
        "model_eye_width_ui": found["eye_width_ui"],
        "model_eye_error_pct": eye_error,
        "slicer_offset_nominal_mv": blocks["slicer"]["offset_v"] * 1e3,
        "slicer_trim_step_mv": blocks["slicer"]["trim_step_v"] * 1e3,
        "dq_strobe_skew_ps": skew * 1e12,
        "vref_v": settled["vref"],
        "vmid_v": settled["vmid"],
        "vref_ripple_mv": result["vref_ripple"] * 1e3,
        "vref_drift_mv": result["vref_drift"] * 1e3,
        "store_settled_v": store,
        "strobe_store_settled_v": strobe_store,
        "store_min_v": result["store_min"],
        "store_max_v": result["store_max"],
        "deser_setup_ps": min(min(v) for v in margins.values()) * 1e12,
        "deser_setup_state00_ps": min(margins["e00"]) * 1e12,
        "standin_aggressor_skew_ps": float(np.mean([s[0] for s in skews])) * 1e12,
        "standin_aggressor_skew_max_ps": max((s[1] for s in skews), key=abs) * 1e12,
        "standin_replay_ohms": REPLAY_OHMS,
        "standin_near_pad_delay_ps": shapes["delay"] * 1e12,
        "standin_near_rx_ff": 2 * loads["reset_input"] * 1e15,
        "standin_far_pad_ff": (loads["reset_input"] + loads["eval_input"]
                               + loads["idle_pad"]) * 1e15,
        "standin_strobe_rx_in_ff": loads["srx_input"] * 1e15,
        "standin_slicer_clk_ff": loads["slicer_clk"] * 1e15,
        "standin_deser_clk_ff": loads["deser_clk"] * 1e15,
        "standin_deser_clkdiv_ff": loads["deser_clkdiv"] * 1e15,
        "standin_kick_fc": loads["kick"] * 1e15,
        "spine_v": spine_level,
        "devices": device_count,
        "model_block_minutes": block_minutes,
        "model_minutes": model_minutes,
        "wall_minutes": (time.time() - started) / 60,
        "cpu_minutes": sum(part.ru_utime + part.ru_stime for part in usage) / 60,
    }
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")

    # summary for the terminal
    trims = codes["trims"][0]
    for line in (
            f"corner           {corner.name}, the only corner of this run",
            f"PRBS7 errors     {result['errors']} in {result['compared']} bits compared",
            f"eye width        {result['eye']:.4g} UI at the far pad at VREF "
            f"(model {found['eye_width_ui']:.4g} UI)",
            f"slice energy     {result['total'] * 1e12:.3f} pJ/b "
            f"(pin {result['own'] * 1e12:.3f}, shared {result['shared'] * 1e12:.3f})",
            f"codes            PW {codes['pw'][0]}, delay {codes['delay'][0]}, "
            f"VREF {codes['vref'][0]}, slicer trims {trims[0]} and {trims[1]}, "
            f"strobe_rx trim {codes['strobe_trim'][0]}, VMID {codes['vmid'][0]}",
            f"time             {figures['wall_minutes']:.1f} min wall, "
            f"{figures['cpu_minutes']:.1f} CPU-minutes"):
        print(f"lane summary: {line}", file=sys.stderr, flush=True)
    if fault:
        raise measure.MeasureError(f"no model eye error: {fault}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as fault:
        print(f"lane: {fault}", file=sys.stderr)
        sys.exit(1)
