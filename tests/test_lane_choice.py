# ============================================================================
# test_lane_choice.py      Code choice of the lane bench
# ============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane                                                       # noqa: E402
from isocharge import model_flow                                  # noqa: E402
from isocharge.spice import SimulationError                       # noqa: E402


def test_strobe_path_rails_are_shared():
    own, shared = set(lane.OWN_RAILS), set(lane.SHARED_RAILS)
    assert not own & shared
    assert {"s_ser", "s_rp", "s_drv", "s_pad", "srx", "dl", "ref", "div"} <= shared
    assert {"v_ser", "v_rp", "v_drv", "sa", "des"} <= own


def test_segments_own_the_period_once():
    plan = lane.segment_plan()
    owned = [index for first, count in plan for index in range(first, first + count)]
    assert sorted(owned) == list(range(127))
    assert lane.PREAMBLE >= 20


def test_model_codes_take_pin_zero():
    found = {"pw_code": 5, "delay_code": 23, "vref_code": 30, "srx_trim": -3, "vmid_code": 6,
             "slicer_trims": [4, -2] + [9] * 14, "source": "dq_ctrl trained on slice_rnm"}
    codes = lane.model_codes(found)
    assert (codes["pw"][0], codes["delay"][0], codes["vref"][0]) == (5, 23, 30)
    assert codes["trims"][0] == (4, -2)
    assert codes["strobe_trim"][0] == -3
    assert codes["vmid"][0] == 6
    for key in ("pw", "delay", "vref", "trims", "strobe_trim", "vmid"):
        assert codes[key][1] == "dq_ctrl trained on slice_rnm"


def training_stub(chosen, fault=None):
    """find_codes_from that picks a PW code, or fails before it does."""
    def run(corner, blocks, log=print, executable=None, picked=None):
        if fault:
            raise fault
        picked(chosen)
        return {"pw_code": chosen}, {}, blocks, executable, None
    return run


def test_lane_settles_once_at_the_logic_pw_code(monkeypatch, tmp_path):
    monkeypatch.setattr(model_flow, "find_codes_from", training_stub(6))
    settled = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        found, measured = lane.train_on_model(stub_lane(tmp_path), {}, None, pool,
                                              lambda code: settled.append(code) or "runs")
    assert settled == [6] and measured == "runs" and found["pw_code"] == 6


def test_lane_does_not_settle_when_training_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model_flow, "find_codes_from",
                        training_stub(6, fault=model_flow.CellMissing("pw_ring is not built")))
    settled = []
    with ThreadPoolExecutor(max_workers=1) as pool, pytest.raises(model_flow.CellMissing):
        lane.train_on_model(stub_lane(tmp_path), {}, None, pool, settled.append)
    assert settled == []


STUBS = {
    "ser4": "D0 D1 D2 D3 CK0 CK90 CK180 CK270 DCUR DNXT VDD VSS",
    "recpulse": "DCUR DNXT CK0 CK90 CK180 CK270 PW0 PW1 PW2 REC OE UP DN SWN SWPB VDD VSS",
    "dq_driver": "UP DN SWN SWPB PAD VDD VDDPRE VDDSW VSS",
    "pad_esd": "PAD VDD VSS",
    "strobe_rx": "IN VMID EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT VDD VSS",
    "delay_line": "IN " + " ".join(f"T{k}" for k in range(63)) + " "
                  + " ".join(f"TB{k}" for k in range(63)) + " OUT OUTB VDD VSS",
    "strongarm": "INP INN CLK CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 Q QB VDD VSS",
    "vref_ladder": "R0 R1 R2 R3 R4 R5 M0 M1 M2 M3 VBG VREF VMID VDD VSS",
    "deser4": "D CLK CLKDIV Q0 Q1 Q2 Q3 VDD VSS",
    "div4": "CLK RSTB CLKDIV VDD VSS",
    "pw_ring": "PW0 PW1 PW2 EN OUT VDD VSS",
    "delay_ring": "EN OUT VREG VDD VSS",
}


def stub_lane(tmp_path, leave_out=(), extra=None):
    from isocharge import spice
    stubs = dict(STUBS, **(extra or {}))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(f".subckt {name} {ports}\n.ends {name}"
                                 for name, ports in stubs.items() if name not in leave_out))
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n")
    return lane.Lane(spice.Corner("tt", "tt", 1.2, 27, header, netlist, tmp_path))


def test_trims_are_twos_complement(tmp_path):
    cell = stub_lane(tmp_path)
    words = cell.slicer("xs", "a", "b", "c", "q", -2, "sa")[0].split()
    assert words[5:11] == ["lo", "hi", "hi", "hi", "hi", "hi"]
    words = cell.strobe_path(cell.thermometer_static(2), -3, "sup_dl")[0].split()
    assert words[4:9] == ["hi", "lo", "hi", "hi", "hi"]


def test_delay_line_gets_complements(tmp_path):
    cell = stub_lane(tmp_path)
    words = cell.strobe_path(cell.thermometer_static(2), 0, "sup_dl")[1].split()
    assert words[1:5] == ["srx_out", "hi", "hi", "lo"]
    assert words[64:68] == ["lo", "lo", "lo", "hi"]


@pytest.mark.parametrize("kick,source", [(0.4e-15, "clk_e"), (-0.4e-15, "clk_o")])
def test_kick_capacitor_follows_the_charge_sign(tmp_path, kick, source):
    cell = stub_lane(tmp_path)
    loads = {"slicer_clk": 10e-15, "deser_clk": 2e-15, "deser_clkdiv": 2e-15, "kick": kick,
             "swing": 1.0}
    lines = cell.spine_loads(loads, 7)
    kick_line = [line for line in lines if line.startswith("cstandin_kick_clk_e")][0].split()
    assert kick_line[1] == source and kick_line[2] == "vref"
    assert float(kick_line[3]) == pytest.approx(7 * 0.4e-15)


def test_lane_needs_the_rings_that_the_logic_counts(tmp_path):
    with pytest.raises(SimulationError, match="pw_ring"):
        stub_lane(tmp_path, leave_out=("pw_ring",))


def ladder_nets(cell, code, vmid_code):
    line = [text for text in cell.vref_ladder(code, vmid_code) if text.startswith("xref ")][0]
    words = line.split()
    return dict(zip(STUBS["vref_ladder"].split(), words[1:-1]))


@pytest.mark.parametrize("code,vmid_code", [(5, 8), (58, 3)])
def test_ladder_takes_both_codes_and_vbg(tmp_path, code, vmid_code):
    cell = stub_lane(tmp_path, extra={"strobe_reg": "EN VREG VBG VDD VSS"})
    nets = ladder_nets(cell, code, vmid_code)
    assert [nets[f"R{bit}"] for bit in range(6)] == \
        ["ref_hi" if (code >> bit) & 1 else "lo" for bit in range(6)]
    assert [nets[f"M{bit}"] for bit in range(4)] == \
        ["ref_hi" if (vmid_code >> bit) & 1 else "lo" for bit in range(4)]
    assert (nets["VBG"], nets["VREF"], nets["VMID"]) == ("vbg", "vref", "vmid")


def test_ladder_vmid_code_defaults_to_tap_30(tmp_path):
    cell = stub_lane(tmp_path, extra={"strobe_reg": "EN VREG VBG VDD VSS"})
    nets = ladder_nets(cell, 0, lane.VMID_CODE)
    assert lane.VMID_CODE == 8
    assert [nets[f"M{bit}"] for bit in range(4)] == ["lo", "lo", "lo", "ref_hi"]


def test_ladder_needs_strobe_reg_for_its_feed(tmp_path):
    cell = stub_lane(tmp_path)
    with pytest.raises(SimulationError):
        cell.vref_ladder(31)


def test_reference_deck_holds_its_own_strobe_reg(tmp_path):
    cell = stub_lane(tmp_path, extra={"strobe_reg": "EN VREG VBG VDD VSS"})
    deck = lane.ref_deck(cell, 31)
    regs = [line.split() for line in deck.splitlines() if line.startswith("xreg ")]
    assert len(regs) == 1 and regs[0][3] == "vbg" and regs[0][-1] == "strobe_reg"
