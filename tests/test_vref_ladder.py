# ============================================================================
# test_vref_ladder.py      Known answers for the ladder's supply figures
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import vref_ladder_figures as figures                             # noqa: E402
from isocharge.measure import MeasureError                        # noqa: E402


# ----------------------------------------------------------------------------
# Supply step
# ----------------------------------------------------------------------------

def dip(depth, static=0.0, sign=-1.0):
    """0.6 V with a dip after 50 ns that settles to a static offset."""
    t = np.linspace(0, 400e-9, 4001)
    after = t >= 50e-9
    v = np.full_like(t, 0.6)
    v[after] += sign * (static + (depth - static) * np.exp(-(t[after] - 50e-9) / 30e-9))
    return t, v


def test_step_shift_reads_the_dip():
    t, v = dip(4e-3, 1e-3)
    assert figures.step_shift(t, v, 50e-9) == pytest.approx(4e-3, rel=1e-6)


def test_step_shift_reads_a_rise_as_well():
    t, v = dip(2.5e-3, sign=1.0)
    assert figures.step_shift(t, v, 50e-9) == pytest.approx(2.5e-3, rel=1e-6)


def test_step_shift_keeps_the_static_part():
    t = np.linspace(0, 400e-9, 401)
    v = np.where(t < 50e-9, 0.6, 0.6 - 3e-3)
    assert figures.step_shift(t, v, 50e-9) == pytest.approx(3e-3, rel=1e-6)


def test_step_shift_needs_a_level_before_the_step():
    t, v = dip(4e-3)
    with pytest.raises(MeasureError):
        figures.step_shift(t, v, 0.0)


@pytest.mark.parametrize("fault", ["short", "nan", "backwards"])
def test_step_shift_refuses_a_garbled_wave(fault):
    t, v = dip(4e-3)
    if fault == "short":
        t, v = t[:2], v[:2]
    elif fault == "nan":
        v[100] = np.nan
    else:
        t = t[::-1]
    with pytest.raises(MeasureError):
        figures.step_shift(t, v, 50e-9)


# ----------------------------------------------------------------------------
# Static shift
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pairs", [[(0.40, 0.401), (0.83, 0.827)], [(0.83, 0.827), (0.40, 0.401)]])
def test_static_shift_takes_the_worst_in_either_order(pairs):
    assert figures.static_shift(pairs) == pytest.approx(3e-3, abs=1e-12)


def test_static_shift_fails_without_levels():
    with pytest.raises(MeasureError):
        figures.static_shift([])
    with pytest.raises(MeasureError):
        figures.static_shift([(0.6, float("nan"))])


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def start(tau, delay=1e-6, final=0.83, stop=6e-6):
    t = np.linspace(0, stop, 6001)
    v = np.where(t < delay, 0.0, final * (1 - np.exp(-(t - delay) / tau)))
    return t, v


def test_settle_time_of_an_exponential():
    t, v = start(200e-9)
    expected = 1e-6 + 200e-9 * np.log(0.83 / 3.4e-3)
    assert figures.settle_time(t, v, 0.83, 3.4e-3) == pytest.approx(expected, abs=2e-9)


def test_settle_time_reads_the_last_exit_of_a_ringing_start():
    t = np.linspace(0, 3e-6, 3001)
    v = 0.6 + 0.02 * np.exp(-t / 300e-9) * np.cos(2 * np.pi * t / 200e-9)
    found = figures.settle_time(t, v, 0.6, 1e-3)
    assert np.all(np.abs(v[t >= found] - 0.6) <= 1e-3)
    assert abs(v[np.searchsorted(t, found) - 1] - 0.6) > 1e-3


def test_settle_time_fails_when_the_run_ends_outside():
    t, v = start(2e-6)
    with pytest.raises(MeasureError):
        figures.settle_time(t, v, 0.83, 3.4e-3)


def test_settle_time_needs_a_band():
    t, v = start(200e-9)
    with pytest.raises(MeasureError):
        figures.settle_time(t, v, 0.83, 0.0)


# ----------------------------------------------------------------------------
# Model flow deck
# ----------------------------------------------------------------------------

def test_model_flow_ladder_deck_takes_vbg_and_vmid_code(tmp_path, monkeypatch):
    from isocharge import model_flow, spice
    netlist = tmp_path / "cells.spice"
    device = "XM1 a b c d sg13_lv_nmos w=1u l=0.13u"
    netlist.write_text(
        f".subckt strobe_reg EN VREG VBG VDD VSS\n{device}\n.ends strobe_reg\n"
        f".subckt vref_ladder R0 R1 R2 R3 R4 R5 M0 M1 M2 M3 VBG VREF VMID VDD VSS\n{device}\n"
        ".ends vref_ladder\n")
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n")
    corner = spice.Corner("tt", "tt", 1.2, 27, header, netlist, tmp_path)
    decks = []

    def run(corner, name, text, outputs=()):
        decks.append(text)
        levels = [f"vref_{code} = {0.4 + code * 0.42 / 63:.5f}" for code in model_flow.VREF_CODES]
        levels += [f"vmid_{code} = {0.4 + (22 + code) * 0.42 / 63:.5f}" for code in model_flow.VMID_CODES]
        levels += [f"vref_low_{code} = {0.4 + code * 0.42 / 63:.5f}" for code in model_flow.SUPPLY_CODES]
        return "\n".join(levels + [f"vmid_low = {0.4 + 30 * 0.42 / 63:.5f}"])

    monkeypatch.setattr(model_flow.spice, "run", run)
    measured = model_flow.measure_vref(corner, model_flow.Netlist(netlist))
    assert measured["vmid_v"][8] == pytest.approx(0.6, abs=1e-4)
    assert measured["vmid_v"][0] < measured["vmid_v"][15]
    assert measured["vmid_supply_coefficient"] == pytest.approx(0.0, abs=1e-3)
    lines = decks[0].splitlines()
    ladder = [line.split() for line in lines if line.startswith("xref ")][0]
    reg = [line.split() for line in lines if line.startswith("xreg ")][0]
    assert ladder[7:15] == ["m0", "m1", "m2", "m3", "vbg", "vref", "vmid", "sup"]
    assert reg[3] == "vbg"
    selects = [line for line in lines if line.startswith("alter vm")][:4]
    assert selects == ["alter vm0 dc = 0", "alter vm1 dc = 0", "alter vm2 dc = 0", "alter vm3 dc = 1.2"]
