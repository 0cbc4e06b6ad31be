# ============================================================================
# test_driver_figures.py   Saving, energy split, timing and duty figures
# ============================================================================

import numpy as np
import pytest

from isocharge import driver
from isocharge.measure import MeasureError

VDD = 1.2
UI = 781.25e-12


def split(load, predrive, switchdrive, recpulse=0.05):
    return {"load": load, "predrive": predrive, "switchdrive": switchdrive,
            "recpulse": recpulse}


def square(t, period, high_fraction, delay=0.0, low=0.0, high=VDD):
    phase = ((t - delay) / period) % 1.0
    return np.where(phase < high_fraction, high, low)


# ----------------------------------------------------------------------------
# Energy and saving
# ----------------------------------------------------------------------------

def test_energy_split_known_answer():
    t = np.linspace(0, 100e-9, 1001)
    volts = np.full_like(t, VDD)
    # a source that delivers 2 mA shows -2 mA in ngspice
    amps = np.full_like(t, -2e-3)
    energy = driver.energy_split(t, {"load": (volts, amps)}, 10e-9, 90e-9, 100)
    assert energy["load"] == pytest.approx(VDD * 2e-3 * 80e-9 / 100 * 1e12)


def test_energy_split_sign_follows_the_source():
    t = np.linspace(0, 10e-9, 101)
    volts = np.full_like(t, VDD)
    energy = driver.energy_split(t, {"sw": (volts, np.full_like(t, 1e-3))}, 0, 10e-9, 10)
    assert energy["sw"] < 0


def test_energy_split_needs_bits_and_supplies():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        driver.energy_split(t, {}, 0, 10e-9, 10)
    with pytest.raises(MeasureError):
        driver.energy_split(t, {"load": (t, t)}, 0, 10e-9, 0)


def test_driver_energy_counts_the_three_driver_supplies_only():
    assert driver.driver_energy(split(0.30, 0.05, 0.03, 9.0)) == pytest.approx(0.38)


def test_driver_energy_rejects_a_missing_supply():
    energy = split(0.30, 0.05, 0.03)
    del energy["switchdrive"]
    with pytest.raises(MeasureError):
        driver.driver_energy(energy)


def test_saving_known_answer_and_sign():
    on = split(0.28, 0.05, 0.03)
    off = split(0.40, 0.05, 0.0)
    assert driver.saving_pct(on, off) == pytest.approx((0.45 - 0.36) / 0.45 * 100)
    assert driver.saving_pct(off, on) == pytest.approx((0.36 - 0.45) / 0.36 * 100)


def test_saving_charges_switch_drive_to_recycling():
    off = split(0.40, 0.05, 0.0)
    cheap = driver.saving_pct(split(0.30, 0.05, 0.01), off)
    costly = driver.saving_pct(split(0.30, 0.05, 0.04), off)
    assert cheap - costly == pytest.approx(0.03 / 0.45 * 100)


def test_saving_ignores_recpulse():
    off = split(0.40, 0.05, 0.0, 0.04)
    assert driver.saving_pct(split(0.3, 0.05, 0.02, 0.05), off) == pytest.approx(
        driver.saving_pct(split(0.3, 0.05, 0.02, 0.50), off))


def test_saving_rejects_an_empty_reference():
    with pytest.raises(MeasureError):
        driver.saving_pct(split(0.3, 0.05, 0.02), split(0.0, 0.0, 0.0))


# ----------------------------------------------------------------------------
# Gate timing
# ----------------------------------------------------------------------------

def test_pulse_widths_keep_whole_pulses():
    intervals = [(0.0, 100e-12), (1e-9, 1.4e-9), (2e-9, 2.35e-9), (3e-9, 4e-9)]
    widths = driver.pulse_widths(intervals, 0.5e-9, 3.5e-9)
    assert widths == pytest.approx([400e-12, 350e-12])


def test_pulse_widths_fail_without_a_pulse():
    with pytest.raises(MeasureError):
        driver.pulse_widths([(0.0, 1e-9)], 0.5e-9, 2e-9)


def test_gate_windows_pair_each_turn_off_with_the_next_turn_on():
    ng = [(0.0, 1.0e-9), (3.0e-9, 4.0e-9)]
    pg = [(1.45e-9, 2.5e-9), (4.5e-9, 5e-9)]
    assert driver.gate_windows(ng, pg, UI) == pytest.approx([450e-12, 500e-12])
    # the other direction finds the falling windows
    assert driver.gate_windows(pg, ng, UI) == pytest.approx([500e-12])


def test_gate_windows_fail_when_nothing_follows():
    with pytest.raises(MeasureError):
        driver.gate_windows([(0.0, 1e-9)], [(3e-9, 4e-9)], UI)


def test_mismatch_either_order():
    assert driver.mismatch_pct(400e-12, 360e-12) == pytest.approx(10.0)
    assert driver.mismatch_pct(360e-12, 400e-12) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        driver.mismatch_pct(0.0, 400e-12)


# ----------------------------------------------------------------------------
# Pad waveforms
# ----------------------------------------------------------------------------

def test_high_low_times_of_an_uneven_toggle():
    t = np.arange(0, 40e-9, 1e-12)
    v = square(t, 2 * UI, 0.55)
    high, low = driver.high_low_times(t, v, VDD / 2, 5e-9, 35e-9)
    assert high == pytest.approx(1.1 * UI, abs=2e-12)
    assert low == pytest.approx(0.9 * UI, abs=2e-12)
    high, low = driver.high_low_times(t, VDD - v, VDD / 2, 5e-9, 35e-9)
    assert high == pytest.approx(0.9 * UI, abs=2e-12)


def test_high_low_times_fail_on_a_flat_pad():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        driver.high_low_times(t, np.full_like(t, 0.3), VDD / 2, 1e-9, 9e-9)


def test_mean_level_of_an_uneven_toggle():
    t = np.arange(0, 40e-9, 0.5e-12)
    v = square(t, 2 * UI, 0.6, low=0.2, high=1.0)
    assert driver.mean_level(t, v, 0, 20 * 2 * UI) == pytest.approx(0.68, abs=1e-3)


def test_first_edge_shift_known_answer():
    edges = 10e-9 + np.arange(8) * UI
    edges[0] += 30e-12
    assert driver.first_edge_shift(edges, UI, 8) == pytest.approx(30e-12)
    edges[0] -= 50e-12
    assert driver.first_edge_shift(edges, UI, 8) == pytest.approx(-20e-12)


def test_first_edge_shift_fails_on_a_broken_burst():
    with pytest.raises(MeasureError):
        driver.first_edge_shift(np.arange(3) * UI, UI, 8)
    edges = np.arange(8) * UI
    edges[5] += 0.5 * UI
    with pytest.raises(MeasureError):
        driver.first_edge_shift(edges, UI, 8)


# ----------------------------------------------------------------------------
# Settled store
# ----------------------------------------------------------------------------

def test_settled_level_of_a_climbing_store():
    t = np.linspace(0, 300e-9, 30001)
    v = 0.5 + 1e6 * t
    level, drift = driver.settled_level(t, v, 200e-9, 300e-9)
    assert level == pytest.approx(0.75, abs=1e-6)
    assert drift == pytest.approx(0.1, abs=1e-6)
    level, drift = driver.settled_level(t, 1.0 - 1e6 * t, 200e-9, 300e-9)
    assert level == pytest.approx(0.75, abs=1e-6)
    assert drift == pytest.approx(-0.1, abs=1e-6)


def test_settled_level_of_a_settling_toggle():
    t = np.arange(0, 200e-9, 1e-12)
    tau = 10e-9
    v = 0.65 - 0.1 * np.exp(-t / tau) + square(t, 2 * UI, 0.5, low=0.0, high=0.04)
    t0, t1 = 100 * UI, 200 * UI
    level, drift = driver.settled_level(t, v, t0, t1)

    def tail(a, b):
        return tau / (b - a) * (np.exp(-a / tau) - np.exp(-b / tau))

    assert level == pytest.approx(0.67 - 0.1 * tail(t0, t1), abs=2e-5)
    assert drift == pytest.approx(0.1 * (tail(0, t0) - tail(t0, t1)), abs=2e-5)
    assert drift > 0.01


def test_settled_level_rejects_bad_windows_and_samples():
    t = np.linspace(0, 100e-9, 1001)
    v = np.full_like(t, 0.6)
    for t0, t1 in ((60e-9, 40e-9), (50e-9, 50e-9), (20e-9, 60e-9), (60e-9, 110e-9)):
        with pytest.raises(MeasureError):
            driver.settled_level(t, v, t0, t1)
    v[500] = np.nan
    with pytest.raises(MeasureError):
        driver.settled_level(t, v, 60e-9, 90e-9)
    with pytest.raises(MeasureError):
        driver.settled_level(t, v[:-1], 60e-9, 90e-9)
