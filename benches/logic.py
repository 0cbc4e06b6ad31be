#!/usr/bin/env python3
# ============================================================================
# logic.py                 logic bench: dq_ctrl on the model, reset test
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RTL = ["dq_pkg", "sync_2ff", "reset_sync", "prbs_gen", "prbs_check", "tx_gearbox",
       "rx_gearbox", "rx_align", "delay_therm", "ring_counter", "slicer_cal",
       "train_seq", "dq_regs", "dq_ctrl"]
MODEL = ["rnm_pkg", "channel_rnm", "dq_driver_rnm", "receiver_rnm", "slice_rnm"]
PARAMS = "tests/cases/model_params_{corner}.txt"

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# Each run is one simulation. Its checks are named after the case they belong
# to, and a run that covers two cases counts both.
RUNS = [
    ("tt",         "tt", 1, ["bringup_tt", "insertion_tt"], ["+insertion_steps=16", "+bist"]),
    ("ss",         "ss", 2, ["bringup_ss", "insertion_ss"], ["+insertion_steps=16",
                                                             "+train_prbs=2"]),
    ("ff",         "ff", 3, ["bringup_ff", "insertion_ff"], ["+insertion_steps=16",
                                                             "+train_prbs=1", "+srx_offset_mv=60"]),
    ("cal_fail",   "tt", 4, ["cal_fail"],                   ["+fail_slicer=5", "+restart"]),
    ("ramp",       "tt", 5, ["delay_ramp"],                 ["+run_words=40960", "+shift_ui=-0.3"]),
    ("step",       "ff", 6, ["supply_step"],                ["+run_words=40960", "+step_pct=-5"]),
    ("warming",    "tt", 7, ["warming"],                    ["+run_words=98304", "+find_cut",
                                                             "+temp_start=0", "+temp_stop=105"]),
]

class BenchError(Exception):
    pass


# Every simulation ends after a fixed number of word clocks, so no run needs
# a time limit of its own.
def run(command, cwd, log):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    return done.returncode, Path(log).read_text()


def need(tool):
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} is not installed")


# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------

def build_verilator(work):
    need("verilator")
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in RTL]
    sources += [str(ROOT / "model" / f"{name}.sv") for name in MODEL]
    sources += [str(ROOT / "benches" / "logic" / "tb_logic.sv")]
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing {source}")
    # -Os, the default, runs the model about ten times slower than -O1
    command = ["verilator", "--binary", "--timing", "-j", "1", "-O3", "-CFLAGS", "-O1",
               "--timescale", "1ps/1fs", "-Wno-fatal", "--top-module", "tb_logic",
               "-Mdir", str(work / "verilator"), "-o", "tb_logic"] + sources
    status, text = run(command, work, work / "verilator_build.log")
    binary = work / "verilator" / "tb_logic"
    if status != 0 or not binary.is_file():
        raise BenchError(f"Verilator build failed, see {work / 'verilator_build.log'}")
    return binary


def build_icarus(work, root=ROOT):
    need("iverilog")
    need("vvp")
    sources = [str(Path(root) / "rtl" / f"{name}.sv") for name in RTL]
    sources += [str(Path(root) / "benches" / "logic" / "tb_reset.sv")]
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing {source}")
    image = work / "tb_reset.vvp"
    command = ["iverilog", "-g2012", "-gsupported-assertions", "-s", "tb_reset",
               "-o", str(image)] + sources
    status, _ = run(command, work, work / "icarus_build.log")
    if status != 0 or not image.is_file():
        raise BenchError(f"Icarus build failed, see {work / 'icarus_build.log'}")
    return image


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

UNREGISTERED = re.compile(r"^ERROR: Assertion failed: selection is not empty: o:(\w+) ", re.MULTILINE)


# rtl/synth.ys stops at the first port to an analog cell that is not driven
# by a flop, so at most one is named a run.
def run_synthesis(root, work):
    need("yosys")
    script = Path(root) / "rtl" / "synth.ys"
    if not script.is_file():
        raise BenchError(f"missing {script}")
    status, text = run(["yosys", "-q", "-l", str(work / "synth.log"), str(script)], root,
                       work / "synth_output.log")
    text = (work / "synth.log").read_text() if (work / "synth.log").is_file() else text
    found = UNREGISTERED.search(text)
    if status == 0 and not found:
        return []
    if status != 0 and found:
        return [found.group(1)]
    raise BenchError(f"synthesis failed, see {work / 'synth.log'}")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

CHECK = re.compile(r"^check (\S+) = (pass|FAIL)(.*)$")
FAILURES = re.compile(r"^failures = (\d+)$")
ERROR = re.compile(r"^\[\d+\] %Error: (\S+): (.*)$")


def parse_run(name, text, cases):
    lines = text.splitlines()
    totals = [FAILURES.match(line) for line in lines if FAILURES.match(line)]
    if not totals:
        raise BenchError(f"run {name} printed no failure count")

    failed = {case: [] for case in cases}
    for line in lines:
        found = CHECK.match(line)
        if not found:
            continue
        check, verdict, value = found.groups()
        owner = next((case for case in cases if check.startswith(case.rsplit("_", 1)[0])), cases[0])
        if verdict == "FAIL":
            failed[owner].append(f"{check}{value}")
    counted = sum(len(items) for items in failed.values())
    if counted != int(totals[-1].group(1)):
        raise BenchError(f"run {name}: {counted} failed checks parsed, the run says {totals[-1].group(1)}")

    # Assertions in the logic and the model are checks too, one per source line
    places = sorted({found.group(1) for found in map(ERROR.match, lines) if found})
    failed[cases[0]] += [f"assertion at {place}" for place in places]
    return failed


def run_case(binary, work, params_dir, name, corner, seed, cases, arguments):
    params = Path(params_dir) / Path(PARAMS.format(corner=corner)).name
    if not params.is_file():
        raise BenchError(f"missing model parameters {params}")
    log = work / f"{name}.log"
    # Assertion errors are counted, not fatal
    command = [str(binary), f"+params={params}", f"+seed={seed}", f"+case={name}",
               "+verilator+error+limit+1000000"] + arguments
    status, text = run(command, work, log)
    if status != 0:
        raise BenchError(f"run {name} exited with {status}, see {log}")
    failed = parse_run(name, text, cases)

    for line in text.splitlines():
        if re.match(r"^\S+_(codes|margin_ui|eye|srx|train_word_clocks) = ", line) or line.startswith("run_"):
            print(f"  {name}: {line}", file=sys.stderr)
    return failed


def run_reset(image, work):
    status, text = run(["vvp", "-n", str(image)], work, work / "reset.log")
    found = re.search(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    if not found:
        raise BenchError(f"reset test did not finish, see {work / 'reset.log'}")
    unknowns = int(found.group(1))
    if (unknowns == 0) != (status == 0):
        raise BenchError(f"reset test exit status {status} disagrees with {unknowns} unknown bits")
    return unknowns


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    params_dir = Path(os.environ.get("LOGIC_PARAMS_DIR", ROOT / "tests" / "cases")).resolve()
    only = sys.argv[1:]

    unregistered = run_synthesis(ROOT, work)
    verdict = "pass" if not unregistered else "FAIL not from a flop: " + ", ".join(unregistered)
    print(f"case outputs_from_flops: {verdict}", file=sys.stderr)

    image = build_icarus(work)
    unknowns = run_reset(image, work)
    binary = build_verilator(work)

    # A run whose corner has no parameter file cannot run, so each of its
    # cases counts as a failure and is named.
    failures = len(unregistered)
    cases = 1
    missing = 0
    for name, corner, seed, owned, arguments in RUNS:
        if only and name not in only:
            continue
        params = params_dir / Path(PARAMS.format(corner=corner)).name
        if params.is_file():
            failed = run_case(binary, work, params_dir, name, corner, seed, owned, arguments)
        else:
            missing += 1
            failed = {case: [f"no model parameters {params.name}"] for case in owned}
        for case, items in failed.items():
            cases += 1
            failures += len(items)
            verdict = "pass" if not items else "FAIL " + ", ".join(items)
            print(f"case {case}: {verdict}", file=sys.stderr)

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"runs_without_parameters = {missing}")
    print(f"reset_unknowns = {unknowns}")
    print(f"unregistered_outputs = {len(unregistered)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
