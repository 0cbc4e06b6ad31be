# ============================================================================
# test_model_rnm.py        Slice model on fixed codes under Verilator
# ============================================================================

import os
import re

import numpy as np
import pytest

from isocharge import model_flow as flow

UI_PS = 781.25
BUILD_JOBS = min(4, len(os.sched_getaffinity(0)))


def synthetic_params():
    """RC edges of known shape, a linear ladder and a linear delay line."""
    step = 5.0
    t = np.arange(int(4 * UI_PS / step)) * step

    def edge(delay, tau, amplitude):
        return amplitude * (1 - np.exp(-np.clip(t - delay, 0, None) / tau))

    rise, fall = edge(80, 180, 1.1), -edge(80, 190, 1.1)
    cross = edge(80, 120, 0.05) - edge(250, 200, 0.05)
    codes = np.array([0, 32, 63])
    return {
        "vdd_v": 1.2, "temp_c": 27, "serialiser_latency_ps": 60,
        "driver_load_cap_f": 1.5e-12, "driver_store_cap_f": 3.7e-12,
        "driver_share_efficiency": 0.6, "driver_share_efficiency_fall": 0.6,
        "driver_store_mean_v": 0.6, "channel_pw_code": 4, "channel_share_store_v": 0.6,
        "channel_step_ps": step, "channel_share_v": edge(80, 180, 0.2) - edge(400, 180, 0.2),
        "channel_rise_self_v": rise, "channel_fall_self_v": fall,
        "channel_rise_cross_v": cross, "channel_fall_cross_v": -cross,
        "channel_rise_after_fall_v": 0 * rise, "channel_fall_after_rise_v": 0 * fall,
        "channel_rise_even_v": rise + 2 * cross, "channel_fall_even_v": fall - 2 * cross,
        "channel_rise_odd_v": rise - 2 * cross, "channel_fall_odd_v": fall + 2 * cross,
        "channel_far_low_v": 0.05, "channel_far_high_v": 1.15,
        "strobe_far_rise_ps": 300, "strobe_far_fall_ps": 305,
        "strobe_far_rise_slew_v_per_ps": 0.003, "strobe_far_fall_slew_v_per_ps": 0.003,
        "strobe_far_mean_v": 0.6,
        "vmid_v": 0.6 + 0.0067 * (np.arange(16) - 8), "vmid_supply_coefficient": 0.0,
        "vref_v": 0.42 + 0.36 * np.arange(64) / 63, "vref_supply_coefficient": [0.0] * 64,
        "srx_offset_v": 0.005, "srx_trim_step_v": 0.004, "regulator_settle_ps": 20000,
        "delay_codes": codes, "delay_rise_ps": 900 + 19 * codes, "delay_fall_ps": 905 + 19 * codes,
        "delay_supply_coefficient": [-0.4] * 3, "delay_temp_coefficient_per_c": [1.5e-3] * 3,
        "delay_supply_step_edge_ps": 10000,
        "delay_supply_step_rise_time_ps": [0, 10000, 40000], "delay_supply_step_rise_ps": [0, 30, 18],
        "delay_supply_step_fall_time_ps": [0, 10000, 40000], "delay_supply_step_fall_ps": [0, 30, 18],
        "slicer_trim_step_v": 0.0025, "slicer_sample_offset_ps": 40, "slicer_aperture_ps": 30,
        "slicer_offset_sigma_v": 0.012, "noise_sigma_v": 0.001, "jitter_sigma_ps": 3,
        "ring_pw_out_hz": [30e6 - 2e6 * k for k in range(8)], "ring_delay_out_hz": 40e6,
        "ring_delay_supply_coefficient": -0.4, "ring_delay_temp_coefficient_per_c": 1.5e-3,
        "ring_pw_temp_coefficient_per_c": 1.5e-3,
    }


@pytest.fixture(scope="module")
def checker(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("rnm")
    return workdir, flow.build_harness(workdir, top="rnm_check", jobs=BUILD_JOBS)


def run(checker, params, seed=3):
    workdir, executable = checker
    path = workdir / "params.txt"
    path.write_text(flow.format_params(params, ["synthetic test input"]))
    return flow.run_model(executable, path, seed, workdir, "rnm_check")


def test_model_passes_its_own_checks(checker):
    run(checker, synthetic_params())
    log = (checker[0] / "rnm_check.log").read_text()
    assert "rnm_check failures = 0" in log
    eye = float(re.search(r"eye ([0-9.]+) UI", log).group(1))
    # the synthetic edges leave a wide, but not a full, eye
    assert 0.8 < eye < 1.0


def test_model_refuses_a_missing_parameter(checker):
    params = synthetic_params()
    del params["slicer_trim_step_v"]
    with pytest.raises(flow.spice.SimulationError):
        run(checker, params)


def test_superposition_assertion_catches_a_wrong_crosstalk(checker):
    params = synthetic_params()
    params["channel_rise_cross_v"] = 2 * params["channel_rise_cross_v"]
    params["channel_fall_cross_v"] = 2 * params["channel_fall_cross_v"]
    with pytest.raises(flow.spice.SimulationError):
        run(checker, params)


def test_model_runs_without_store_where_nothing_is_shared(checker):
    params = synthetic_params()
    params["driver_share_efficiency"] = 0.0
    params["driver_share_efficiency_fall"] = 0.0
    del params["driver_store_cap_f"]
    run(checker, params)
    assert "rnm_check failures = 0" in (checker[0] / "rnm_check.log").read_text()


def test_model_needs_the_store_where_charge_is_shared(checker):
    params = synthetic_params()
    del params["driver_store_cap_f"]
    with pytest.raises(flow.spice.SimulationError):
        run(checker, params)


def test_pair_term_that_slows_a_second_edge_narrows_the_eye(checker):
    run(checker, synthetic_params())
    wide = float(re.search(r"eye ([0-9.]+) UI", (checker[0] / "rnm_check.log").read_text()).group(1))
    params = synthetic_params()
    # the second edge of a pulse lags through its first UI and then catches up
    shift = int(round(UI_PS / params["channel_step_ps"]))
    for name, step in (("rise_after_fall", "rise_self"), ("fall_after_rise", "fall_self")):
        own = np.asarray(params[f"channel_{step}_v"])
        late = np.concatenate([np.zeros(shift), own[:-shift]])
        params[f"channel_{name}_v"] = -0.15 * (own - late)
    run(checker, params)
    narrow = float(re.search(r"eye ([0-9.]+) UI", (checker[0] / "rnm_check.log").read_text()).group(1))
    assert narrow < wide - 0.02


def test_model_refuses_a_pair_term_beyond_the_swing(checker):
    params = synthetic_params()
    params["channel_rise_after_fall_v"] = 2.0 * params["channel_rise_self_v"]
    with pytest.raises(flow.spice.SimulationError):
        run(checker, params)


def eye_of(checker):
    return float(re.search(r"eye ([0-9.]+) UI", (checker[0] / "rnm_check.log").read_text()).group(1))


@pytest.mark.parametrize("name", ["driver_share_efficiency", "driver_share_efficiency_fall"])
def test_model_refuses_a_share_beyond_where_pad_and_store_meet(checker, name):
    params = synthetic_params()
    # C_S / (C_S + C_IO) is 0.712 here
    params[name] = 0.75
    with pytest.raises(flow.spice.SimulationError):
        run(checker, params)


def test_model_stops_where_the_pw_code_is_not_the_channels(checker):
    params = synthetic_params()
    params["channel_pw_code"] = 3
    with pytest.raises(flow.spice.SimulationError) as stopped:
        run(checker, params)
    assert flow.code_in_use(stopped.value) == 4


def test_store_away_from_the_measured_one_reaches_the_eye(checker):
    run(checker, synthetic_params())
    centred = eye_of(checker)
    params = synthetic_params()
    # the model's store settles at 0.6 V, 0.15 V above the channel's, so
    # every recycled edge carries 90 mV more of shared level
    params["channel_share_store_v"] = 0.45
    params["channel_share_v"] = 5 * np.asarray(params["channel_share_v"])
    run(checker, params)
    assert eye_of(checker) < centred - 0.01
