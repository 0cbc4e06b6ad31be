# ============================================================================
# test_driver_gaps.py      Gate intervals, gaps and DCUR alignment
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from isocharge import measure, spice

from isocharge import driver as gates

SPEC = importlib.util.spec_from_file_location(
    "driver_bench", Path(__file__).resolve().parents[1] / "benches" / "driver.py")
driver = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(driver)

VDD = 1.2


def trapezoid(t, start, stop, edge, high, low):
    """low before start, ramps to high over edge, back to low from stop."""
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((t - stop) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


# ----------------------------------------------------------------------------
# On intervals
# ----------------------------------------------------------------------------

def test_nmos_gate_interval_uses_ten_percent():
    t = np.linspace(0, 1e-9, 10001)
    v = trapezoid(t, 200e-12, 600e-12, 100e-12, VDD, 0.0)
    (start, stop), = gates.on_intervals(t, v, VDD, 0)
    assert start == pytest.approx(210e-12, abs=0.2e-12)
    assert stop == pytest.approx(690e-12, abs=0.2e-12)


def test_pmos_gate_interval_is_low_going():
    t = np.linspace(0, 1e-9, 10001)
    v = trapezoid(t, 200e-12, 600e-12, 100e-12, 0.0, VDD)
    (start, stop), = gates.on_intervals(t, v, VDD, 1)
    assert start == pytest.approx(210e-12, abs=0.2e-12)
    assert stop == pytest.approx(690e-12, abs=0.2e-12)


def test_gate_on_at_both_ends():
    t = np.linspace(0, 1e-9, 1001)
    v = np.full_like(t, VDD)
    assert gates.on_intervals(t, v, VDD, 0) == [(t[0], t[-1])]
    assert gates.on_intervals(t, v, VDD, 1) == []


# ----------------------------------------------------------------------------
# Least gap
# ----------------------------------------------------------------------------

def test_gap_either_side_and_worst_taken():
    switch = [(100e-12, 300e-12)]
    outputs = [(0.0, 60e-12), (345e-12, 900e-12)]
    assert gates.least_gap(switch, outputs) == pytest.approx(40e-12)
    outputs = [(0.0, 75e-12), (330e-12, 900e-12)]
    assert gates.least_gap(switch, outputs) == pytest.approx(25e-12)
    assert gates.least_gap(switch, list(reversed(outputs))) == pytest.approx(25e-12)


def test_overlap_is_negative():
    assert gates.least_gap([(100e-12, 300e-12)], [(280e-12, 500e-12)]) == pytest.approx(-20e-12)
    assert gates.least_gap([(280e-12, 500e-12)], [(100e-12, 300e-12)]) == pytest.approx(-20e-12)


def test_gap_needs_both_sets():
    with pytest.raises(measure.MeasureError):
        gates.least_gap([], [(0.0, 1e-9)])
    with pytest.raises(measure.MeasureError):
        gates.least_gap([(0.0, 1e-9)], [])


def test_gap_from_waveforms_known_answer():
    t = np.linspace(0, 2e-9, 20001)
    ng = trapezoid(t, -1e-9, 100e-12, 50e-12, VDD, 0.0)
    sn = trapezoid(t, 170e-12, 420e-12, 50e-12, VDD, 0.0)
    pg = VDD - trapezoid(t, 520e-12, 5e-9, 50e-12, VDD, 0.0)
    switch = gates.on_intervals(t, sn, VDD, 0)
    outputs = gates.on_intervals(t, ng, VDD, 0) + gates.on_intervals(t, pg, VDD, 1)
    # NG off at 145 ps, SN on from 175 ps to 465 ps, PG on from 525 ps
    assert gates.least_gap(switch, outputs) == pytest.approx(30e-12, abs=0.5e-12)


# ----------------------------------------------------------------------------
# Bit alignment on DCUR
# ----------------------------------------------------------------------------

def dcur_wave(delay_ui, flips=()):
    bits = list(driver.STREAM)
    for index in flips:
        bits[index] ^= 1
    t = np.arange(0, driver.STOP + 4 * driver.UI, 2e-12)
    index = np.floor((t - driver.START - delay_ui * driver.UI) / driver.UI).astype(int)
    level = np.where((index >= 0) & (index < len(bits)),
                     np.array(bits)[np.clip(index, 0, len(bits) - 1)], 0)
    return t, VDD * level.astype(float)


def test_alignment_finds_latency():
    t, v = dcur_wave(2.3)
    first = driver.align(t, v, VDD)
    assert first == pytest.approx(driver.START + 2.3 * driver.UI, abs=3e-12)


def test_alignment_rejects_wrong_bits():
    t, v = dcur_wave(1.0, flips=(100, 150))
    with pytest.raises(spice.SimulationError):
        driver.align(t, v, VDD)


def test_alignment_rejects_dead_dcur():
    t = np.arange(0, driver.STOP, 5e-12)
    with pytest.raises(spice.SimulationError):
        driver.align(t, np.zeros_like(t), VDD)


# ----------------------------------------------------------------------------
# Store windows of the REC-high run
# ----------------------------------------------------------------------------

def stepped_store(plan, levels):
    """Store at levels[name] in each named stretch of the plan's bits."""
    first = driver.START
    t = np.arange(0, plan.stop, 5e-12)
    bit = (t - first) / driver.UI
    prbs = plan.preamble + driver.SKIP
    judged = plan.preamble + plan.settle + driver.SKIP
    span = plan.toggle_span
    v = np.full_like(t, levels["rest"])
    v[(bit >= driver.TOGGLE_SPAN[0]) & (bit < driver.TOGGLE_SPAN[1])] = levels["start_toggle"]
    v[(bit >= 2 * span[0] - span[1]) & (bit < span[0])] = levels["toggle_before"]
    v[(bit >= span[0]) & (bit < span[1])] = levels["toggle"]
    v[(bit >= prbs) & (bit < prbs + driver.PERIOD)] = levels["start"]
    v[(bit >= judged) & (bit < judged + driver.PERIOD)] = levels["judged"]
    return t, v


def test_store_levels_take_each_stretch():
    plan = driver.SETTLED
    levels = {"rest": 0.5, "start_toggle": 0.55, "toggle_before": 0.56, "toggle": 0.58,
              "start": 0.61, "judged": 0.70}
    t, v = stepped_store(plan, levels)
    found = driver.store_levels(t, v, driver.START, plan)
    assert found["store"][2] == pytest.approx(0.70, abs=1e-3)
    assert found["store"][:2] == pytest.approx((0.70, 0.70), abs=1e-9)
    assert found["store_toggle"] == pytest.approx(0.58, abs=1e-3)
    assert found["store_start"] == pytest.approx(0.61, abs=1e-3)
    assert found["store_start_toggle"] == pytest.approx(0.55, abs=1e-3)
    assert found["store_toggle_change"] == pytest.approx(0.02, abs=1e-3)


def test_store_levels_need_a_settle_period():
    t, v = stepped_store(driver.SETTLED, dict.fromkeys(
        ("rest", "start_toggle", "toggle_before", "toggle", "start", "judged"), 0.6))
    with pytest.raises(spice.SimulationError):
        driver.store_levels(t, v, driver.START, driver.PLAIN)
    with pytest.raises(measure.MeasureError):
        driver.store_levels(t[t < 100e-9], v[t < 100e-9], driver.START, driver.SETTLED)


def test_settled_run_judges_the_same_bits():
    plain, settled = driver.PLAIN, driver.SETTLED
    count = driver.SKIP + driver.PERIOD
    judged = settled.preamble + settled.settle
    assert settled.stream[judged:judged + count] == plain.stream[plain.preamble:plain.preamble + count]
    assert settled.stream[:settled.preamble] == measure.toggle(settled.preamble, first=1)
    assert len(settled.stream) == judged + count + driver.TAIL
