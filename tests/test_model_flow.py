# ============================================================================
# test_model_flow.py       Known answers for the model's block measurements
# ============================================================================

import math

import numpy as np
import pytest

from isocharge import model_flow as flow
from isocharge.measure import MeasureError
from isocharge.spice import SimulationError

UI = 781.25e-12


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

NETLIST = """* cells
.subckt inv A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends inv
.subckt pair IN OUT
+ VDD VSS
X1 IN mid VDD VSS inv
X2 mid OUT VDD VSS inv
C1 mid VSS 2f
.ends pair
.subckt stub EN VREG VDD VSS
R1 VREG VSS 1meg
.ends stub
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return flow.Netlist(path)


def test_ports_follow_continuation_lines(netlist):
    assert netlist.ports("pair") == ["IN", "OUT", "VDD", "VSS"]


def test_devices_found_through_children_only(netlist):
    assert netlist.has_devices("pair")
    assert not netlist.has_devices("stub")
    with pytest.raises(flow.CellMissing):
        netlist.require("stub")
    with pytest.raises(flow.CellMissing):
        netlist.ports("nokit_cell")


def test_instance_by_port_name(netlist):
    line = netlist.instance("a", "pair", {"out": "o", "IN": "i", "VDD": "s", "VSS": "0", "EXTRA": "x"})
    assert line == "xa i o s 0 pair"
    with pytest.raises(SimulationError):
        netlist.instance("b", "pair", {"IN": "i", "VDD": "s", "VSS": "0"})


def test_initial_state_holds_vreg_and_vbg_only():
    state = {"vreg": 0.95, "vbg": 0.585}
    line, = flow.initial_state(state)
    assert line == ".ic v(vreg)=0.95 v(vbg)=0.585"
    assert flow.initial_state(None) == []
    with pytest.raises(KeyError):
        flow.initial_state({"vreg": 0.95})


TRANSMIT_CELLS = """* port stubs of the transmit cells
.subckt ser4 D0 D1 D2 D3 CK0 CK90 CK180 CK270 DCUR DNXT VDD VSS
R1 DCUR VSS 1meg
.ends ser4
.subckt recpulse DCUR DNXT CK0 CK90 CK180 CK270 PW0 PW1 PW2 REC OE UP DN SWN SWPB VDD VSS
R1 UP VSS 1meg
.ends recpulse
.subckt dq_driver UP DN SWN SWPB PAD VDD VDDPRE VDDSW VSS
R1 PAD VSS 1meg
.ends dq_driver
.subckt pad_esd PAD VDD VSS
R1 PAD VSS 1meg
.ends pad_esd
"""


def recpulse_nets(tmp_path, recycles):
    path = tmp_path / "transmit.spice"
    path.write_text(TRANSMIT_CELLS)
    netlist = flow.Netlist(path)
    rails = {"rp": "sup_tx", "drv": "sup_tx", "pre": "sup_tx", "sw": "sup_tx"}
    lines = flow.driver_lane(netlist, "s", "sn", [1, 0, 1, 0], 1.2, rails, recycles=recycles)
    line = next(text for text in lines if text.startswith("xs_rp "))
    nets = line.split()[1:-1]
    return dict(zip(netlist.ports("recpulse"), nets))


def test_strobe_lane_ties_rec_and_pw_low(tmp_path):
    nets = recpulse_nets(tmp_path, recycles=False)
    assert [nets[port] for port in ("REC", "PW0", "PW1", "PW2")] == ["lo"] * 4


def test_data_lane_takes_rec_and_pw_from_the_controls(tmp_path):
    nets = recpulse_nets(tmp_path, recycles=True)
    assert [nets[port] for port in ("REC", "PW0", "PW1", "PW2")] == ["rec", "pw0", "pw1", "pw2"]


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def test_crossings_by_direction():
    t = np.linspace(0, 4e-9, 4001)
    v = 0.6 - 0.5 * np.cos(2 * np.pi * t / 2e-9)
    rising = flow.crossings(t, v, 0.6, 1)
    falling = flow.crossings(t, v, 0.6, -1)
    assert rising == pytest.approx([0.5e-9, 2.5e-9], abs=2e-12)
    assert falling == pytest.approx([1.5e-9, 3.5e-9], abs=2e-12)
    with pytest.raises(MeasureError):
        flow.crossings(t[::-1], v, 0.6, 1)
    with pytest.raises(MeasureError):
        flow.crossings(t, v, 0.6, 0)


def test_step_response_of_an_rc_edge():
    t = np.linspace(0, 10e-9, 10001)
    edge, tau = 2e-9, 300e-12
    v = 0.1 + np.where(t > edge, 1.0 * (1 - np.exp(-(t - edge) / tau)), 0.0)
    response = flow.step_response(t, v, edge, 3e-9, 5e-12)
    assert response.size == 600
    assert response[0] == pytest.approx(0.0, abs=1e-6)
    assert response[60] == pytest.approx(1 - math.exp(-1), abs=2e-3)
    with pytest.raises(MeasureError):
        flow.step_response(t, v, 9e-9, 3e-9, 5e-12)


def test_pair_delays_respects_the_floor():
    inputs = np.array([0.0, 2e-9])
    outputs = np.array([0.4e-9, 1.9e-9, 2.4e-9, 3.9e-9])
    assert flow.pair_delays(inputs, outputs, 0.0) == pytest.approx([0.4e-9, 0.4e-9])
    assert flow.pair_delays(inputs, outputs, 1.0e-9) == pytest.approx([1.9e-9, 1.9e-9])


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_constant(sign):
    t = np.linspace(0, 300e-9, 30001)
    start, end, tau = 20e-9, 30e-9, 8e-9
    change = sign * 5e-3
    v = 0.95 + np.where(t > end, change * (1 - np.exp(-(t - end) / tau)), 0.0)
    settle, measured = flow.settling(t, v, start, end)
    assert measured == pytest.approx(change, rel=1e-3)
    assert settle == pytest.approx(tau * 1e12, rel=0.02)


def test_settling_needs_the_ramp_inside_the_run():
    t = np.linspace(0, 20e-9, 101)
    with pytest.raises(MeasureError):
        flow.settling(t, np.zeros_like(t), 20e-9, 30e-9)


# ----------------------------------------------------------------------------
# Strobe path
# ----------------------------------------------------------------------------

def square(t, first, period, delay, vdd, duty=0.5):
    phase = ((t - first - delay) % period) / period
    return np.where((t >= first + delay) & (phase < duty), vdd, 0.0)


@pytest.mark.parametrize("rise, fall", [(700e-12, 650e-12), (1810e-12, 1790e-12)])
def test_path_figures_pair_rise_and_fall_apart(rise, fall):
    vdd = 1.2
    schedule, stop_ui = flow.path_schedule((0,), False)
    t = np.arange(0, flow.START + (stop_ui + 2) * UI, 1e-12)
    pad = square(t, flow.START, 2 * UI, 0.0, vdd)
    out = square(t, flow.START, 2 * UI, rise, vdd)
    outb = square(t, flow.START + UI, 2 * UI, fall, vdd)
    wave = {"time": t, "v(pad)": pad, "v(out)": out, "v(outb)": outb,
            "v(sup_rx)": np.full_like(t, vdd), "i(vline)": np.full_like(t, 1e-3)}
    holds = flow.path_figures(wave, vdd, schedule, "sup_rx")
    assert holds[0]["rise"] == pytest.approx(rise, abs=2e-12)
    assert holds[0]["fall"] == pytest.approx(fall, abs=2e-12)
    assert holds[0]["current"] == pytest.approx(1e-3)


@pytest.mark.parametrize("creep, settles", [(4e-12, True), (12e-12, False)])
def test_path_figures_allow_a_creep_in_proportion_to_the_delay(creep, settles):
    vdd = 1.2
    schedule, stop_ui = flow.path_schedule((0,), False)
    t = np.arange(0, flow.START + (stop_ui + 8) * UI, 1e-12)
    delay = 4e-9 + creep * (t - flow.START) / UI
    pad = square(t, flow.START, 2 * UI, 0.0, vdd)
    out = square(t, flow.START, 2 * UI, delay, vdd)
    outb = square(t, flow.START + UI, 2 * UI, delay, vdd)
    wave = {"time": t, "v(pad)": pad, "v(out)": out, "v(outb)": outb,
            "v(sup_rx)": np.full_like(t, vdd), "i(vline)": np.full_like(t, 1e-3)}
    if settles:
        assert flow.path_figures(wave, vdd, schedule, "sup_rx")[0]["rise"] > 4e-9
    else:
        with pytest.raises(SimulationError):
            flow.path_figures(wave, vdd, schedule, "sup_rx")


def hold(code, rise, fall=None):
    return {"code": code, "rise": rise, "fall": fall or rise, "supply": 1.0, "current": 1e-3}


def test_path_tables_coefficients():
    nominal = [hold(0, 1.0e-9), hold(32, 1.6e-9), hold(63, 2.2e-9)]
    low = [hold(0, 1.02e-9), hold(32, 1.64e-9), hold(63, 2.2e-9)]
    hot = [hold(0, 1.1e-9), hold(32, 1.6e-9), hold(63, 2.2e-9)]
    table = flow.path_tables(nominal, low, hot, 27.0, 105.0)
    assert table["delay_codes"] == [0, 32, 63]
    # 2% longer for a 5% lower supply is S = -0.4
    assert table["delay_supply_coefficient"][0] == pytest.approx(-0.4)
    assert table["delay_supply_coefficient"][2] == pytest.approx(0.0)
    assert table["delay_temp_coefficient_per_c"][0] == pytest.approx(0.1 / 78)


def test_path_tables_refuse_a_falling_delay():
    nominal = [hold(0, 1.6e-9), hold(32, 1.0e-9), hold(63, 2.2e-9)]
    with pytest.raises(SimulationError):
        flow.path_tables(nominal, nominal, nominal, 27.0, 105.0)


def test_other_temperature_takes_the_far_end():
    assert flow.other_temperature(105.0) == 0.0
    assert flow.other_temperature(0.0) == 105.0
    assert flow.other_temperature(27.0) == 105.0


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

def test_coupled_figures_halve_the_two_aggressors():
    edges = flow.edge_times(flow.COUPLED_EDGES, flow.COUPLED_SEGMENTS)
    t = np.arange(0, max(edges.values()) + 5 * UI, 2e-12)
    far = np.zeros_like(t)
    for name, peak in (("rise_agg", 0.04), ("fall_agg", -0.04)):
        x = np.clip(t - edges[name], 0, None) / 200e-12
        far += peak * x * np.exp(1 - x)
    result = flow.coupled_figures({"time": t, "v(vf)": far})
    assert result["rise_cross"].max() == pytest.approx(0.02, abs=1e-3)
    assert result["fall_cross"].min() == pytest.approx(-0.02, abs=1e-3)


@pytest.mark.parametrize("segments, edges", [
    ("QUIET_SEGMENTS", "QUIET_EDGES"), ("COUPLED_SEGMENTS", "COUPLED_EDGES")])
def test_named_edges_lie_where_the_victim_bits_change(segments, edges):
    segments, edges = getattr(flow, segments), getattr(flow, edges)
    bits = flow.segment_bits(segments, 0)
    for name, when in flow.edge_times(edges, segments).items():
        index = int(round((when - flow.FIRST_BOUNDARY) / UI))
        if name.endswith("agg"):
            continue
        assert bits[index] != bits[index - 1], name


def test_pulses_leave_their_responses_clear_of_the_next_edge():
    bits = flow.segment_bits(flow.QUIET_SEGMENTS, 0)
    edges = flow.edge_times(flow.QUIET_EDGES, flow.QUIET_SEGMENTS)
    for name in ("pulse_high", "pulse_low"):
        first = int(round((edges[name] - flow.FIRST_BOUNDARY) / UI))
        assert bits[first] != bits[first - 1] and bits[first + 1] != bits[first]
        after = bits[first + 1:first + 1 + int(np.ceil(flow.RESPONSE_UI))]
        assert len(set(after)) == 1, name


def test_replay_source_keeps_time_increasing():
    offsets = np.arange(-0.2 * UI, 1.6 * UI, 25e-12)
    rise = (offsets, np.clip(offsets / 200e-12, 0, 1) * 1.2)
    fall = (offsets, 1.2 - np.clip(offsets / 200e-12, 0, 1) * 1.2)
    lines = flow.replay_source("r", "n", [0, 1, 1, 0, 1, 0], rise, fall, 1.2)
    values = [float(x) for x in lines[0].split("pwl(")[1].rstrip(")").split()]
    times = values[0::2]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert lines[1].endswith(f"n {flow.REPLAY_OHMS}")


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(flow.format_params({"vdd_v": 1.2, "table": [1.0, 2.5, -3e-12]}, ["generated"]))
    params = flow.read_params(path)
    assert params["vdd_v"] == pytest.approx([1.2])
    assert params["table"] == pytest.approx([1.0, 2.5, -3e-12])


@pytest.mark.parametrize("text", ["a 2 1.0\n", "a x 1.0\n", "a 1 one\n", "a 1 1\na 1 2\n"])
def test_params_refuse_garbled_lines(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        flow.read_params(path)


def test_params_refuse_non_finite_values():
    with pytest.raises(SimulationError):
        flow.format_params({"bad": [1.0, float("nan")]}, [])


# ----------------------------------------------------------------------------
# Error-rate estimate
# ----------------------------------------------------------------------------

def test_ber_estimate_known_answer():
    # a margin of seven sigma leaves 1.28e-12 in one tail
    margin_ui = 7 * 3.0 / (UI * 1e12)
    assert flow.ber_estimate_log10(margin_ui, 3.0) == pytest.approx(math.log10(1.28e-12), abs=0.01)
    assert flow.ber_estimate_log10(2 * margin_ui, 3.0) < flow.ber_estimate_log10(margin_ui, 3.0)
    assert flow.ber_estimate_log10(-0.1, 3.0) == 0.0
    with pytest.raises(MeasureError):
        flow.ber_estimate_log10(0.1, 0.0)


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

def test_ring_period_of_a_divided_output():
    t = np.arange(0, 100e-9, 5e-12)
    out = square(t, flow.START + 3e-9, 23.6e-9, 0.0, 1.2)
    assert flow.ring_period(t, out, 1.2) == pytest.approx(23.6e-9, abs=10e-12)
    with pytest.raises(SimulationError):
        flow.ring_period(t, square(t, flow.START + 3e-9, 120e-9, 0.0, 1.2), 1.2)


def test_ring_period_skips_a_short_first_period():
    # a divider from no set state: its first period is 4 ns short
    t = np.arange(0, 100e-9, 5e-12)
    out = square(t, flow.START + 3e-9, 20e-9, 0.0, 1.2)
    late = square(t, flow.START + 3e-9 - 4e-9, 20e-9, 0.0, 1.2)
    out[t > flow.START + 3e-9 + 10e-9] = late[t > flow.START + 3e-9 + 10e-9]
    assert flow.ring_period(t, out, 1.2, skip=1) == pytest.approx(20e-9, abs=10e-12)
    assert flow.ring_period(t, out, 1.2) < 19.5e-9
    with pytest.raises(SimulationError):
        flow.ring_period(t, out, 1.2, skip=1, least=6)


# ----------------------------------------------------------------------------
# First PW code for the channel runs
# ----------------------------------------------------------------------------

def ring_edges_up_to(period, count, step=5e-12):
    """A ring wave sampled to just past its count-th rising edge after START."""
    first = flow.START + 0.3e-9
    stop = first + (count - 1) * period + 2 * step
    t = np.arange(0, stop, step)
    return t, square(t, first, period, 0.0, 1.2)


@pytest.mark.parametrize("edges, period", [(flow.PW_RING_EDGES, 611e-12),
                                           (flow.PW_OUT_EDGES, 16 * 611e-12)])
def test_pw_ring_run_stops_after_the_edges_that_it_times(edges, period):
    skip, least = edges
    t, out = ring_edges_up_to(period, skip + least)
    assert flow.ring_period(t, out, 1.2, skip=skip, least=least) == pytest.approx(period, abs=10e-12)
    t, out = ring_edges_up_to(period, skip + least - 1)
    with pytest.raises(SimulationError):
        flow.ring_period(t, out, 1.2, skip=skip, least=least)


def test_ring_deck_stops_at_counted_edges_only_when_asked():
    corner = type("Corner", (), {"vdd": 1.2})()
    body = flow.ring_deck(corner, None, None, [], 70e-9, [("xpring0.r0", 15), ("pout0", 4)])
    assert ".meas tran ring_end0 when v(xpring0.r0)=0.6 rise=15 td=1.000000e-09" in body
    assert ".meas tran ring_end1 when v(pout0)=0.6 rise=4 td=1.000000e-09" in body
    assert ".option autostop" in body
    assert body[-1] == "tran 1.000e-11 7.000000e-08"
    plain = flow.ring_deck(corner, None, None, [], 100e-9)
    assert not any("autostop" in line or ".meas" in line for line in plain)


# ----------------------------------------------------------------------------
# Charge sharing of one rising edge
# ----------------------------------------------------------------------------

def test_sharing_known_answer():
    vdd, load, store = 1.2, 1.5e-12, 3.7e-12
    before, efficiency = 0.6, 0.5
    shared = efficiency * before                      # the pad rises to 0.3 V by sharing
    after = before - load * shared / store
    recycled, plain = load * (vdd - shared), load * vdd
    got = flow.sharing(recycled, plain, before, after, vdd)
    assert got == pytest.approx((load, store, efficiency), rel=1e-9)


def test_sharing_of_an_edge_that_the_switch_leaves_alone():
    load, vdd = 1.5e-12, 1.2
    plain = load * vdd
    assert flow.sharing(plain * 1.001, plain, 0.570, 0.5705, vdd) == (pytest.approx(load), None, 0.0)


@pytest.mark.parametrize("recycled, plain, before, after", [
    (1.3 * 1.8e-12, 1.8e-12, 0.6, 0.55),      # more charge from the rail than without the switch
    (1.0e-12, 1.8e-12, 0.6, 0.65),            # the store rises while it gives charge
    (1.0e-12, 1.8e-12, 0.6, 0.6),             # charge saved with the store still
    (1.0e-12, 0.0, 0.6, 0.55),                # no charge without recycling
])
def test_sharing_refuses_what_is_not_physical(recycled, plain, before, after):
    with pytest.raises(SimulationError):
        flow.sharing(recycled, plain, before, after, 1.2)


# ----------------------------------------------------------------------------
# Pair term of an edge one UI after the opposite edge
# ----------------------------------------------------------------------------

STEP = 5e-12
SPACING = 100e-12


def rc_step(amplitude, tau, count, delay=0.0):
    t = np.arange(count) * STEP
    return amplitude * (1 - np.exp(-np.clip(t - delay, 0, None) / tau))


def test_pair_correction_of_a_linear_channel_is_zero():
    rise, fall = rc_step(1.0, 20e-12, 80), -rc_step(1.0, 25e-12, 80)
    shift = int(SPACING / STEP)
    pulse = rc_step(1.0, 20e-12, 80 + shift) - rc_step(1.0, 25e-12, 80 + shift, SPACING)
    assert np.allclose(flow.pair_correction(pulse, rise, fall, SPACING, STEP), 0.0, atol=1e-6)


@pytest.mark.parametrize("extra", [0.05, -0.08])
def test_pair_correction_known_answer(extra):
    rise, fall = rc_step(1.0, 20e-12, 80), -rc_step(1.0, 25e-12, 80)
    shift = int(SPACING / STEP)
    added = extra * rc_step(1.0, 30e-12, 80)
    pulse = rc_step(1.0, 20e-12, 80 + shift) - rc_step(1.0, 25e-12, 80 + shift, SPACING)
    pulse[shift:] += added
    found = flow.pair_correction(pulse, rise, fall, SPACING, STEP)
    assert np.allclose(found, added, atol=1e-6)
    # swapping the steps gives another answer
    swapped = flow.pair_correction(pulse, fall, rise, SPACING, STEP)
    assert not np.allclose(swapped, added, atol=1e-3)


def test_pair_correction_refuses_a_short_pulse():
    rise, fall = rc_step(1.0, 20e-12, 80), -rc_step(1.0, 25e-12, 80)
    with pytest.raises(MeasureError):
        flow.pair_correction(rise, rise, fall, SPACING, STEP)


def ring_for_counts(counts):
    window = flow.rtl_parameter("RingWindow")
    return [(count + 0.2) * flow.WORD_CLOCK_HZ / window for count in counts]


def test_rtl_parameters_are_read_from_dq_ctrl():
    assert flow.rtl_parameter("RingWindow") == 256
    assert 100 < flow.rtl_parameter("PwTargetDefault") < 1000
    with pytest.raises(SimulationError):
        flow.rtl_parameter("NoSuchParameter")


def test_expected_pw_code_takes_the_code_nearest_the_target():
    target = flow.rtl_parameter("PwTargetDefault")
    counts = [target + 100 - 20 * code for code in range(8)]
    assert flow.expected_pw_code(ring_for_counts(counts)) == 5
    # the code above the target is nearer: 1 count against 20
    counts = [target + 1, target - 20] + [target - 40] * 6
    assert flow.expected_pw_code(ring_for_counts(counts)) == 0
    # the same counts the other way round: 20 counts against 1
    counts = [target + 20, target - 1] + [target - 40] * 6
    assert flow.expected_pw_code(ring_for_counts(counts)) == 1
    # a tie keeps the longer code
    counts = [target + 5, target - 5] + [target - 40] * 6
    assert flow.expected_pw_code(ring_for_counts(counts)) == 1
    assert flow.expected_pw_code(ring_for_counts([target + 50] * 8)) == 7
    assert flow.expected_pw_code(ring_for_counts([target - 50] * 8)) == 0
    window = flow.rtl_parameter("RingWindow")
    near = [(target + 20.8) * flow.WORD_CLOCK_HZ / window] + ring_for_counts([target - 10] * 7)
    assert flow.expected_pw_code(near) == 1


@pytest.mark.parametrize("rings", [[1e8] * 7, [1e8] * 7 + [float("nan")], [1e8] * 7 + [-1.0]])
def test_expected_pw_code_refuses_garbled_rings(rings):
    with pytest.raises(MeasureError):
        flow.expected_pw_code(rings)


# ----------------------------------------------------------------------------
# Harness built before the benches
# ----------------------------------------------------------------------------

def test_harness_digest_follows_every_byte_of_a_source(tmp_path):
    source = tmp_path / "extra.sv"
    source.write_text("module extra; endmodule\n")
    first = flow.harness_digest(extra=[source])
    assert flow.harness_digest(extra=[source]) == first
    source.write_text("module extra; endmodule \n")
    assert flow.harness_digest(extra=[source]) != first
    assert flow.harness_digest() != first


@pytest.fixture
def prebuilt(tmp_path, monkeypatch):
    executable = tmp_path / "made" / "model_harness"
    executable.parent.mkdir()
    executable.write_text("")
    monkeypatch.setenv(flow.HARNESS_VARIABLE, str(executable))
    monkeypatch.setattr(flow, "harness_digest", lambda *args: "a1b2")
    built = tmp_path / "work" / "model_harness"
    monkeypatch.setattr(flow, "build_harness", lambda workdir: built)
    return executable, built


def test_harness_taken_where_its_digest_matches(prebuilt, tmp_path):
    executable, built = prebuilt
    (executable.parent / flow.DIGEST_FILE).write_text("a1b2\n")
    assert flow.harness(tmp_path, log=lambda text: None) == executable


@pytest.mark.parametrize("stamp", ["c3d4\n", "", None])
def test_harness_built_again_for_other_sources(prebuilt, tmp_path, stamp):
    executable, built = prebuilt
    if stamp is not None:
        (executable.parent / flow.DIGEST_FILE).write_text(stamp)
    assert flow.harness(tmp_path, log=lambda text: None) == built


def test_harness_built_without_the_variable(prebuilt, tmp_path, monkeypatch):
    executable, built = prebuilt
    (executable.parent / flow.DIGEST_FILE).write_text("a1b2\n")
    monkeypatch.delenv(flow.HARNESS_VARIABLE)
    assert flow.harness(tmp_path, log=lambda text: None) == built
    monkeypatch.setenv(flow.HARNESS_VARIABLE, str(executable.parent / "missing"))
    assert flow.harness(tmp_path, log=lambda text: None) == built


def test_harness_digest_needs_verilator(monkeypatch):
    monkeypatch.setattr(flow.shutil, "which", lambda name: None)
    with pytest.raises(SimulationError):
        flow.harness_digest()


# ----------------------------------------------------------------------------
# Falling share, PW stop, supply step and committed parameters
# ----------------------------------------------------------------------------

def test_fall_sharing_known_answer():
    load, store, vdd = 1.5e-12, 3.7e-12, 1.2
    before = 0.6
    after = before + load * 0.4 * (vdd - before) / store
    assert flow.fall_sharing(load, store, before, after, vdd) == pytest.approx(0.4)


@pytest.mark.parametrize("store, before, after", [
    (3.7e-12, 0.6, 0.55),                     # the store falls while it takes charge
    (3.7e-12, 0.6, 0.85),                     # beyond C_S / (C_S + C_IO)
    (None, 0.6, 0.62),                        # the store moves with nothing shared on the rise
])
def test_fall_sharing_refuses_what_is_not_physical(store, before, after):
    with pytest.raises(SimulationError):
        flow.fall_sharing(1.5e-12, store, before, after, 1.2)


def test_sharing_refuses_a_pad_that_passes_the_store():
    vdd, load, store = 1.2, 1.5e-12, 3.7e-12
    before, efficiency = 0.6, 0.8                     # the limit is 0.712
    shared = efficiency * before
    after = before - load * shared / store
    with pytest.raises(SimulationError):
        flow.sharing(load * (vdd - shared), load * vdd, before, after, vdd)


def test_code_in_use_reads_the_model_stop():
    stop = SimulationError("[0] %Fatal: dq_driver_rnm: PW code 3 in use with REC high, "
                           "channel measured at PW code 1")
    assert flow.code_in_use(stop) == 3
    assert flow.code_in_use(SimulationError("model run failed (exit 1)")) is None


def test_step_reference_must_repeat_the_nominal_run():
    nominal = [hold(0, 1.0e-9), hold(32, 1.6e-9), hold(63, 2.2e-9)]
    flow.check_step_reference(nominal, [hold(0, 1.004e-9)])
    with pytest.raises(SimulationError):
        flow.check_step_reference(nominal, [hold(0, 1.03e-9)])


def test_step_tables_of_a_training_set_hold_one_zero():
    tables = flow.step_tables(None)
    assert tables["delay_supply_step_rise_ps"] == [0.0]
    assert tables["delay_supply_step_edge_ps"] == pytest.approx(10000)


def write(path, params):
    path.write_text(flow.format_params(params, ["test"]))
    return path


def test_stale_params_allow_the_rounding_only(tmp_path):
    old = write(tmp_path / "old.txt", {"a": 1.234567, "b": [0.0, 2.5e-12], "c": 7})
    same = write(tmp_path / "same.txt", {"a": 1.2345671, "b": [0.0, 2.5000001e-12], "c": 7})
    assert flow.stale_params(same, old) == []
    moved = write(tmp_path / "moved.txt", {"a": 1.234569, "b": [0.0, 2.5e-12], "c": 7})
    assert flow.stale_params(moved, old) == ["a"]
    assert flow.stale_params(old, moved) == ["a"]


def test_stale_params_count_a_missing_or_resized_name(tmp_path):
    old = write(tmp_path / "old.txt", {"a": 1.0, "b": [1.0, 2.0]})
    new = write(tmp_path / "new.txt", {"b": [1.0, 2.0, 3.0], "d": 4.0})
    assert flow.stale_params(new, old) == ["a", "b", "d"]


LADDERS = {
    "present": ".subckt vref_ladder R0 R1 R2 R3 R4 R5 VREF VMID VDD VSS\n"
               "R1 VDD VREF 1k\nR2 VREF VSS 1k\n.ends vref_ladder\n",
    "buffered": ".subckt vref_ladder R0 R1 R2 R3 R4 R5 M0 M1 M2 M3 VBG VREF VMID VDD VSS\n"
                "R1 VBG VREF 1k\nR2 VREF VSS 1k\n.ends vref_ladder\n"
                ".subckt strobe_reg EN VREG VBG VDD VSS\nR1 VREG VSS 1k\n.ends strobe_reg\n",
}


@pytest.mark.parametrize("kind", ["present", "buffered"])
def test_ladder_deck_wires_either_ladder_by_port_name(tmp_path, kind):
    path = tmp_path / "cells.spice"
    path.write_text(LADDERS[kind])
    lines, selects = flow.ladder_nets(flow.Netlist(path))
    ladder = [line for line in lines if line.endswith(" vref_ladder")]
    assert selects == (kind == "buffered")
    if kind == "present":
        assert ladder == ["xref r0 r1 r2 r3 r4 r5 vref vmid sup 0 vref_ladder"]
        assert not any("strobe_reg" in line for line in lines)
    else:
        assert ladder == ["xref r0 r1 r2 r3 r4 r5 m0 m1 m2 m3 vbg vref vmid sup 0 vref_ladder"]
        assert "xreg sup vreg vbg sup 0 strobe_reg" in lines
        assert sum(line.startswith("vm") for line in lines) == 4
