# ============================================================================
# test_channel.py          Channel loss and pulse response against FFT
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from isocharge import channel

ROOT = Path(__file__).resolve().parents[1]
LADDER_DECK = ROOT / "tests" / "cases" / "channel_ladder.sp"

UI = 781.25e-12
EDGE = 50e-12
DELAY = 100e-12

# Single RC pole with 2.0 dB at 640 MHz
R_KNOWN = 100.0
C_KNOWN = 1.9e-12


# ----------------------------------------------------------------------------
# Closed forms
# ----------------------------------------------------------------------------

def rc_response(freq, resistance=R_KNOWN, capacitance=C_KNOWN):
    return 1 / (1 + 2j * np.pi * freq * resistance * capacitance)


def rc_loss_db(freq, resistance=R_KNOWN, capacitance=C_KNOWN):
    return 10 * np.log10(1 + (2 * np.pi * freq * resistance * capacitance) ** 2)


def rc_pulse(time, resistance=R_KNOWN, capacitance=C_KNOWN, delay=DELAY):
    tau = resistance * capacitance

    def ramp(t):
        t = np.maximum(t, 0)
        return (t - tau * (1 - np.exp(-t / tau))) / EDGE

    start = time - delay
    return ramp(start) - ramp(start - EDGE) - ramp(start - UI) + ramp(start - UI - EDGE)


SWEEP = np.logspace(6, 11, 501)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_loss_of_rc_pole():
    expected = rc_loss_db(640e6)
    assert expected == pytest.approx(2.0, abs=0.01)
    measured = channel.loss_db(SWEEP, np.ones(SWEEP.size), rc_response(SWEEP))
    assert measured == pytest.approx(expected, abs=0.01)


def test_loss_at_a_sample_needs_no_interpolation():
    freq = np.array([100e6, 640e6, 2e9])
    assert channel.loss_db(freq, np.ones(3), rc_response(freq)) == pytest.approx(rc_loss_db(640e6), abs=1e-9)


@pytest.mark.parametrize("resistance, capacitance", [(2 * R_KNOWN, C_KNOWN), (R_KNOWN, 2 * C_KNOWN),
                                                     (R_KNOWN / 2, C_KNOWN), (R_KNOWN, C_KNOWN / 2)])
def test_loss_separates_a_factor_of_two(resistance, capacitance):
    wrong = channel.loss_db(SWEEP, np.ones(SWEEP.size), rc_response(SWEEP, resistance, capacitance))
    assert abs(wrong - rc_loss_db(640e6)) > 1.0


def test_loss_sign_follows_near_and_far():
    response = rc_response(SWEEP)
    assert channel.loss_db(SWEEP, np.ones(SWEEP.size), response) > 1.9
    assert channel.loss_db(SWEEP, response, np.ones(SWEEP.size)) < -1.9


def test_pulse_of_rc_pole():
    time, predicted = channel.predict_pulse(SWEEP, rc_response(SWEEP), UI, EDGE, DELAY, step=0.5e-12)
    exact = rc_pulse(time)
    assert np.max(exact) == pytest.approx(np.max(predicted), rel=1e-3)
    assert channel.pulse_error(time, predicted, time, exact) < 0.002


@pytest.mark.parametrize("resistance, capacitance, delay", [(2 * R_KNOWN, C_KNOWN, DELAY),
                                                            (R_KNOWN, 2 * C_KNOWN, DELAY),
                                                            (R_KNOWN, C_KNOWN, DELAY + 5e-12),
                                                            (R_KNOWN, C_KNOWN, DELAY - 5e-12)])
def test_pulse_error_catches_a_wrong_channel_or_edge(resistance, capacitance, delay):
    time, predicted = channel.predict_pulse(SWEEP, rc_response(SWEEP), UI, EDGE, DELAY, step=0.5e-12)
    wrong = rc_pulse(time, resistance, capacitance, delay)
    assert channel.pulse_error(time, predicted, time, wrong) > 0.01


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

GOOD = (np.array([1e8, 1e9, 1e10]), np.ones(3), np.full(3, 0.5 + 0.1j))


@pytest.mark.parametrize("freq, v_near, v_far, f0", [
    (None, GOOD[1], GOOD[2], 640e6),
    (GOOD[0], None, GOOD[2], 640e6),
    (GOOD[0], GOOD[1], None, 640e6),
    ([], [], [], 640e6),
    (GOOD[0], GOOD[1], GOOD[2][:2], 640e6),
    (GOOD[0][::-1], GOOD[1], GOOD[2], 640e6),
    (np.array([1e8, 1e9, 1e9]), GOOD[1], GOOD[2], 640e6),
    (np.array([1e8, np.nan, 1e10]), GOOD[1], GOOD[2], 640e6),
    (GOOD[0], GOOD[1], np.array([0.5, np.inf, 0.5]), 640e6),
    (GOOD[0], np.zeros(3), GOOD[2], 640e6),
    (GOOD[0], ["a", "b", "c"], GOOD[2], 640e6),
    (GOOD[0], GOOD[1], GOOD[2], 50e6),
    (GOOD[0], GOOD[1], GOOD[2], 20e9),
    (GOOD[0], GOOD[1], GOOD[2], float("nan")),
])
def test_loss_rejects_bad_input(freq, v_near, v_far, f0):
    with pytest.raises(ValueError):
        channel.loss_db(freq, v_near, v_far, f0)


def test_pulse_functions_reject_bad_input():
    with pytest.raises(ValueError):
        channel.predict_pulse(GOOD[0][::-1], GOOD[2])
    with pytest.raises(ValueError):
        channel.predict_pulse(GOOD[0], np.array([0.5, np.nan, 0.5]))
    with pytest.raises(ValueError):
        channel.predict_pulse(GOOD[0], GOOD[2], width=10e-12, edge=50e-12)
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        channel.pulse_error(time, np.ones(11), time + 2e-9, np.ones(11))
    with pytest.raises(ValueError):
        channel.pulse_error(time, np.ones(11), time, np.zeros(11))
    with pytest.raises(ValueError):
        channel.pulse_error(time, np.ones(10), time, np.ones(11))


# ----------------------------------------------------------------------------
# Interposer ladder in ngspice
# ----------------------------------------------------------------------------

def read_columns(path):
    if not path.is_file() or path.stat().st_size == 0:
        pytest.fail(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or not np.all(np.isfinite(data)):
        pytest.fail(f"{path.name} holds too few or non-finite rows")
    return data


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("channel_ladder")
    done = subprocess.run(["ngspice", "-b", str(LADDER_DECK)], cwd=folder, capture_output=True,
                          text=True, timeout=25)
    log = done.stdout + done.stderr
    if done.returncode != 0 or not done.stdout.strip():
        pytest.fail(f"ngspice failed (exit {done.returncode}):\n{log[-2000:]}")
    faults = [line for line in log.splitlines()
              if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if faults:
        pytest.fail("ngspice reported: " + "; ".join(faults[:3]))

    ac = read_columns(folder / "channel_ac.txt")
    tran = read_columns(folder / "channel_tran.txt")
    return {
        "freq": ac[:, 0],
        "near": ac[:, 1] + 1j * ac[:, 2],
        "far": ac[:, 3] + 1j * ac[:, 4],
        "time": tran[:, 0],
        "pulse_near": tran[:, 1],
        "pulse_far": tran[:, 2],
    }


def test_ladder_loss_is_near_the_window(ladder):
    loss = channel.loss_db(ladder["freq"], ladder["near"], ladder["far"])
    assert 1.0 < loss < 3.5


def test_ladder_passes_dc(ladder):
    assert abs(ladder["far"][0] / ladder["near"][0]) == pytest.approx(1.0, abs=1e-3)


def test_ladder_pulse_matches_fft_of_ac(ladder):
    response = ladder["far"] / ladder["near"]
    time, predicted = channel.predict_pulse(ladder["freq"], response, UI, EDGE, DELAY, step=0.5e-12)
    error = channel.pulse_error(time, predicted, ladder["time"], ladder["pulse_far"])
    assert np.max(ladder["pulse_far"]) > 0.3
    assert error < 0.01


def test_ladder_near_pulse_is_the_source(ladder):
    time = ladder["time"]
    assert channel.pulse_error(time, rc_pulse(time, 1e-6, 1e-12), time, ladder["pulse_near"]) < 0.02
