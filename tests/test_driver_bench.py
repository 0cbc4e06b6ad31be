# ============================================================================
# test_driver_bench.py     PW choice of the driver bench
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

from isocharge import spice
from isocharge.measure import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "driver_bench", Path(__file__).resolve().parents[1] / "benches" / "driver.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# pw_ring output at tt, ss and ff from the driver bench's ring run, in MHz
RING_TT = [134.14, 101.87, 83.37, 70.55, 61.92, 54.91, 49.62, 45.23]
RING_SS = [90.92, 67.34, 54.26, 45.44, 39.58, 34.91, 31.41, 28.54]
RING_FF = [188.9, 147.9, 123.3, 105.7, 93.7, 83.7, 76.1, 69.7]


def rings(values):
    return {f"pw_ring_out_mhz_code{code}": value for code, value in enumerate(values)}


def test_ring_count_over_the_logic_window():
    assert [bench.ring_count(value) for value in RING_TT] == [429, 326, 267, 226, 198, 176, 159, 145]


@pytest.mark.parametrize("values, code", [(RING_TT, 2), (RING_SS, 0), (RING_FF, 5)])
def test_logic_code_at_each_corner(values, code):
    assert bench.logic_pw_code(rings(values)) == code


def test_logic_code_follows_the_ring_not_the_order_given():
    slower = [value * 0.8 for value in RING_TT]
    assert bench.logic_pw_code(rings(slower)) < bench.logic_pw_code(rings(RING_TT))


def test_logic_code_needs_every_ring():
    partial = rings(RING_TT)
    del partial["pw_ring_out_mhz_code5"]
    with pytest.raises(spice.SimulationError):
        bench.logic_pw_code(partial)
    with pytest.raises(MeasureError):
        bench.logic_pw_code(rings(RING_TT[:7] + [float("nan")]))


def test_ring_run_stops_at_the_edge_that_ends_its_timing(monkeypatch, tmp_path):
    decks = []

    def run(corner, name, text, outputs=()):
        decks.append(text)
        return "\n".join(f"ring_mhz_{code} = {1600 - 100 * code}" for code in range(8))

    monkeypatch.setattr(bench.spice, "run", run)
    corner = spice.Corner("tt", "tt", 1.2, 27.0, tmp_path / "h", tmp_path / "n", tmp_path)
    values = bench.ring_frequencies(corner)
    assert values["pw_ring_out_mhz_code0"] == pytest.approx(100.0)
    assert values["pw_ring_out_mhz_code7"] == pytest.approx(56.25)
    deck = decks[0]
    assert ".meas tran ring_end when v(xring.r0)=0.6 rise=14" in deck
    assert ".option autostop" in deck
    assert "trig v(xring.r0) val=0.6 rise=4 targ v(xring.r0) val=0.6 rise=14" in deck
    assert "let ring_mhz = 10/ring_t/1e6" in deck


def test_keeper_run_pauses_with_its_own_largest_step(tmp_path):
    corner = spice.Corner("ff", "ff", 1.26, 0.0, tmp_path / "h", tmp_path / "n", tmp_path)
    text, marks, pause = bench.static_deck(corner, 7, "static.txt", 87e-15)
    assert pause == pytest.approx(5e-6, rel=1e-9)
    assert marks[1] > marks[0]
    steps = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert len(steps) == 1 and steps[0][1] == "20p"
    assert float(steps[0][4]) == bench.STATIC_STEP == 5e-9
    assert pause / bench.STATIC_STEP > 999
