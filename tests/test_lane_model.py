# ============================================================================
# test_lane_model.py       Training set of the model for the lane
# ============================================================================

import types

import numpy as np
import pytest

from isocharge import model_flow as flow


def hold(code, rise):
    return {"code": code, "rise": rise, "fall": rise, "supply": 1.0, "current": 1e-3}


NOMINAL = [hold(0, 1.0e-9), hold(32, 1.6e-9), hold(63, 2.2e-9)]
LOW = [hold(0, 1.02e-9), hold(32, 1.64e-9), hold(63, 2.25e-9)]
HOT = [hold(0, 1.1e-9), hold(32, 1.7e-9), hold(63, 2.3e-9)]
DRIFT_ENTRIES = {"regulator_settle_ps", "delay_supply_coefficient", "delay_temp_coefficient_per_c",
                 "ring_delay_supply_coefficient", "ring_delay_temp_coefficient_per_c",
                 "ring_pw_temp_coefficient_per_c"}


def blocks(drift, offset_sigma_v=flow.OFFSET_SIGMA_V, rings=True):
    response = np.linspace(0.0, 1.0, 8)
    channel = {"latency_ps": 900.0, "load_cap_f": 1.5e-12, "store_cap_f": 3.7e-12,
               "share_efficiency": 0.35, "store_mean_v": 0.6, "far_low_v": 0.0, "far_high_v": 1.2,
               "strobe_rise_ps": 900.0, "strobe_fall_ps": 940.0, "strobe_rise_slew_v_per_ps": 2.5e-3,
               "strobe_fall_slew_v_per_ps": 2.8e-3, "share_efficiency_fall": 0.33, "pw_code": 2,
               "share_store_v": 0.58, "strobe_mean_v": 0.6}
    for name in ("rise_self", "fall_self", "rise_after_fall", "fall_after_rise", "rise_cross",
                 "fall_cross", "rise_even", "fall_even", "rise_odd", "fall_odd", "share"):
        channel[name] = response
    ring_values = {"delay": 4.2e7, "pw": list(np.linspace(1.3e8, 5.8e7, 8))}
    if drift:
        ring_values.update(delay_other=4.0e7, pw_other=list(np.linspace(1.25e8, 5.6e7, 8)))
    if not rings:
        ring_values = {key: None for key in ring_values}
    return {
        "temp_other": 105.0, "channel": channel,
        "path": flow.path_tables(NOMINAL, LOW if drift else None, HOT if drift else None, 27.0, 105.0),
        "regulator": {"present": True, "vreg_v": 0.95, "settle_ps": 26300.0 if drift else None,
                      "step_change_v": 1e-3 if drift else None},
        "vref": {"vref_v": np.linspace(0.42, 0.78, 64), "vref_supply_coefficient": np.ones(64),
                 "vmid_v": np.full(16, 0.6), "vmid_supply_coefficient": 1.0},
        "slicer": {"trim_step_v": 2.3e-3, "offset_v": 0.4e-3, "sample_offset_ps": 32.0,
                   "aperture_ps": 7.0},
        "srx": {"offset_v": 9e-3, "trim_step_v": 4.3e-3}, "rings": ring_values,
        "drift": drift, "offset_sigma_v": offset_sigma_v,
    }


CORNER = types.SimpleNamespace(name="tt", vdd=1.2, temp=27.0)


def test_training_set_holds_every_entry_of_the_full_set():
    full = flow.blocks_params(CORNER, blocks(True))
    training = flow.blocks_params(CORNER, blocks(False))
    assert set(training) == set(full)
    assert DRIFT_ENTRIES < set(full)
    for name in DRIFT_ENTRIES:
        assert np.all(np.asarray(training[name]) == flow.DRIFT_DEFAULT)
        assert np.any(np.asarray(full[name]) != flow.DRIFT_DEFAULT)
    for name in set(full) - DRIFT_ENTRIES:
        assert np.asarray(training[name]) == pytest.approx(np.asarray(full[name]))


def test_full_set_keeps_its_measured_coefficients():
    full = flow.blocks_params(CORNER, blocks(True))
    assert full["regulator_settle_ps"] == 26300.0
    assert full["delay_supply_coefficient"][0] == pytest.approx((1.02 - 1) / -0.05)
    assert full["ring_delay_temp_coefficient_per_c"] == pytest.approx((4.2 / 4.0 - 1) / 78)


def test_missing_rings_leave_their_entries_out_in_both_sets():
    for drift in (True, False):
        params = flow.blocks_params(CORNER, blocks(drift, rings=False))
        assert not [name for name in params if name.startswith("ring_")]


def test_offset_sigma_reaches_the_file():
    assert flow.blocks_params(CORNER, blocks(False, 0.0))["slicer_offset_sigma_v"] == 0.0
    assert flow.blocks_params(CORNER, blocks(True))["slicer_offset_sigma_v"] == flow.OFFSET_SIGMA_V


def test_training_file_says_what_it_lacks(tmp_path):
    path = tmp_path / "params.txt"
    flow.write_params(path, flow.blocks_params(CORNER, blocks(False, 0.0)), CORNER, 1,
                      notes=flow.params_notes(False, 0.0))
    header = [line for line in path.read_text().splitlines() if line.startswith("#")]
    assert any("can't run drift" in line for line in header)
    assert any("slicer_offset_sigma_v is 0 V" in line for line in header)
    assert flow.params_notes(True, flow.OFFSET_SIGMA_V) == []
    assert flow.read_params(path)["regulator_settle_ps"] == pytest.approx([0.0])


def test_training_set_still_refuses_a_falling_delay():
    with pytest.raises(flow.spice.SimulationError):
        flow.path_tables([hold(0, 1.6e-9), hold(32, 1.0e-9), hold(63, 2.2e-9)], None, None, 27.0,
                         105.0)
