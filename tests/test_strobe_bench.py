# ============================================================================
# test_strobe_bench.py     Strobe bench trim search on a stand-in
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "strobe.sp"
STANDIN = ROOT / "tests" / "cases" / "strobe_standin.sp"

VDD = 1.2
PERIOD = 1562.5e-12
AMPLITUDE = 0.3
WIDTH = 0.010
RESIDUES = {"p30": 0.030, "p60": 0.060, "m30": -0.030, "m60": -0.060}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


# ----------------------------------------------------------------------------
# Stand-in runs
# ----------------------------------------------------------------------------

def control_block():
    text = BENCH.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def run_bench(folder, offset, step, mean=0.602, live=1):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = folder / "strobe_standin_run.sp"
    deck.write_text(
        "strobe bench control on the kit-free stand-in\n"
        f".param vdd = {VDD}\n.param mean = {mean}\n.param amp = {AMPLITUDE}\n"
        f".param offset = {offset}\n.param step = {step}\n.param width = {WIDTH}\n"
        f".param live = {live}\n"
        f".include {STANDIN}\n"
        + control_block() + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    if done.returncode != 0:
        pytest.fail(f"ngspice failed (exit {done.returncode}):\n{(done.stdout + done.stderr)[-2000:]}")
    log = done.stdout + done.stderr
    faults = [line for line in log.splitlines()
              if "checkvalid" in line or line.lstrip().lower().startswith(("fatal", "error: rhs"))]
    if faults:
        pytest.fail("ngspice reported: " + "; ".join(faults[:3]))
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    if "trim_runs" not in figures:
        pytest.fail("the bench printed no figures:\n" + done.stdout[-2000:])
    return figures


def expected(offset, step, mean, figures):
    """Best code and error at each residue, from the triangle's closed form."""
    # the tanh crosses VREG/2 a fixed fraction of its width below the threshold,
    # and VMID is set from the bench's own reading of the mean
    crossing_shift = WIDTH * math.atanh(2 * 0.475 / VDD - 1)
    misread = mean - (VDD / 2 + number(figures, "far_mean_mv") / 1000)
    result = {}
    for tag, residue in RESIDUES.items():
        errors = {code: PERIOD * (residue + misread - offset - step * code - crossing_shift) / (2 * AMPLITUDE) * 1e12
                  for code in range(-16, 16)}
        code = min(errors, key=lambda key: abs(errors[key]))
        result[tag] = (code, abs(errors[code]))
    return result


def number(figures, name):
    value = figures[name]
    try:
        return float(value)
    except ValueError:
        pytest.fail(f"{name} = {value} is not a number")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# The worst residue is -60 mV in the first case and -30 mV in the second.
@pytest.mark.parametrize("offset", [0.005, -0.005])
def test_search_finds_known_codes(tmp_path, offset):
    step = 0.0065
    figures = run_bench(tmp_path, offset, step)
    answer = expected(offset, step, 0.602, figures)
    for tag, (code, error) in answer.items():
        assert number(figures, f"trim_code_{tag}") == code, tag
        assert number(figures, f"dcd_{tag}_ps") == pytest.approx(error, abs=0.3), tag
        assert number(figures, f"residue_{tag}_mv") == pytest.approx(1000 * RESIDUES[tag], abs=0.1)
    worst = max(error for _, error in answer.values())
    assert number(figures, "dcd_ps") == pytest.approx(worst, abs=0.3)
    assert number(figures, "offset_mv") == pytest.approx(1000 * offset, abs=0.2)


def test_error_at_code_zero_has_sign_and_scale(tmp_path):
    figures = run_bench(tmp_path, 0.0, 0.0065, mean=VDD / 2 + 0.020)
    crossing_shift = WIDTH * math.atanh(2 * 0.475 / VDD - 1)
    error = PERIOD * (0.020 - crossing_shift) / (2 * AMPLITUDE) * 1e12
    assert number(figures, "dcd0_ps") == pytest.approx(error, abs=0.3)
    assert number(figures, "residue0_mv") == pytest.approx(20, abs=0.5)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_trim_run_out_fails_its_residue(tmp_path):
    figures = run_bench(tmp_path, -0.045, 0.0065)
    assert figures["dcd_p60_ps"] == "failed"
    assert figures["dcd_ps"] == "failed"
    assert number(figures, "trim_code_p60") == 15
    assert float(figures["dcd_m60_ps"]) >= 0


def test_dead_receiver_fails_every_figure(tmp_path):
    figures = run_bench(tmp_path, 0.005, 0.0065, live=0)
    for name in ("offset_mv", "dcd0_ps", "dcd_p30_ps", "dcd_p60_ps", "dcd_m30_ps",
                 "dcd_m60_ps", "dcd_ps", "dcd_stage_ps"):
        assert figures[name] == "failed", name
