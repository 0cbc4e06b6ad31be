# ============================================================================
# test_lane.py             Known answers for the lane's judged figures
# ============================================================================

import numpy as np
import pytest

from isocharge import lane, measure
from isocharge.measure import MeasureError

UI = 781.25e-12


def steps(bits, rise_ui, points=200, level=1.0):
    """Linear transitions rise_ui long, starting at each bit boundary."""
    t = np.arange((len(bits) + 1) * points) / points * UI
    v = np.empty_like(t)
    for k in range(len(bits) + 1):
        span = (t >= k * UI) & (t < (k + 1) * UI)
        now = bits[min(k, len(bits) - 1)]
        before = bits[k - 1] if k else now
        phase = np.clip((t[span] - k * UI) / (rise_ui * UI), 0, 1) if rise_ui else 1.0
        v[span] = level * (before + (now - before) * phase)
    return t, v


# ----------------------------------------------------------------------------
# Edges and words
# ----------------------------------------------------------------------------

def test_edges_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert lane.edges(t, v, 0.5, 1) == pytest.approx([0.5, 2.5])
    assert lane.edges(t, v, 0.5, -1) == pytest.approx([1.5, 3.5])
    with pytest.raises(MeasureError):
        lane.edges(t, v, 0.5, 0)


def word_waves(words, move_after=100e-12):
    """CLKDIV of 8 UI, rising at 0; outputs move move_after each rise."""
    period = 8 * UI
    t = np.arange(0, len(words) * period, 10e-12)
    clkdiv = ((t % period) < period / 2).astype(float)
    outputs = [np.zeros_like(t) for _ in range(4)]
    for index, word in enumerate(words):
        inside = t >= index * period + move_after
        for k in range(4):
            outputs[k][inside] = word[k]
    return t, clkdiv, outputs


def test_words_read_on_falling_edge():
    # read on the rising edge, every word would come one word late
    words = [(1, 0, 0, 1), (0, 1, 1, 0), (1, 1, 0, 0), (0, 0, 1, 1), (1, 0, 1, 0)]
    t, clkdiv, outputs = word_waves(words)
    bits, falls = lane.read_words(t, clkdiv, outputs, 0.5, 0.0)
    assert falls[0] == pytest.approx(4 * UI, abs=10e-12)
    assert bits == [b for word in words for b in word]


@pytest.mark.parametrize("fault", ["three", "late", "nan"])
def test_words_bad_input_fails(fault):
    words = [(1, 0, 0, 1)] * 5
    t, clkdiv, outputs = word_waves(words)
    after = 0.0
    if fault == "three":
        outputs = outputs[:3]
    elif fault == "late":
        after = t[-1]
    else:
        outputs[2][50] = np.nan
    with pytest.raises(MeasureError):
        lane.read_words(t, clkdiv, outputs, 0.5, after)


# ----------------------------------------------------------------------------
# Bit judgement
# ----------------------------------------------------------------------------

def make_segment(first, owned, preamble=20, tail=14, lag_even=3, lag_odd=4, flips=()):
    prbs = measure.prbs7(127)
    count = preamble + owned + tail
    sent = [prbs[(first - preamble + k) % 127] for k in range(count)]
    even = list(sent[lag_even::2])[:30 + owned // 2]
    odd = list(sent[lag_odd::2])[:30 + owned // 2]
    for position in flips:
        stream, offset = (even, lag_even) if (position - lag_even) % 2 == 0 else (odd, lag_odd)
        stream[(position - offset) // 2] ^= 1
    return lane.Segment(even, odd, sent, (first - preamble) % 127, preamble, preamble + owned)


def test_two_segments_compare_the_period_once():
    segments = [make_segment(0, 64), make_segment(64, 63)]
    assert lane.judge_bits(segments) == (0, 127, 1)


def test_errors_count_only_in_own_bits():
    inside = make_segment(0, 64, flips=(25, 40))
    outside = make_segment(64, 63, flips=(5,))
    assert lane.judge_bits([inside, outside]) == (2, 127, 1)
    assert lane.judge_bits([outside, inside]) == (2, 127, 1)


def test_failed_interleave_counts_every_bit():
    good = make_segment(0, 64)
    bad = make_segment(64, 63, lag_even=3, lag_odd=6)
    errors, compared, ok = lane.judge_bits([good, bad])
    assert ok == 0
    assert errors == 63 and compared == 127


def test_slicers_on_the_same_bits_count_each_bit_once():
    good = make_segment(0, 64)
    same = make_segment(64, 63, lag_even=3, lag_odd=5)
    for order in ([good, same], [same, good]):
        errors, compared, ok = lane.judge_bits(order)
        assert ok == 0
        assert 64 < compared < 127 and errors == compared - 64


def test_bit_owned_twice_fails():
    with pytest.raises(MeasureError):
        lane.judge_bits([make_segment(0, 64), make_segment(60, 67)])


def test_missing_bits_are_not_compared():
    segments = [make_segment(0, 64), make_segment(64, 60)]
    assert lane.judge_bits(segments)[1] == 124


def test_garbled_stream_fails():
    segment = make_segment(0, 64)
    segment.even[3] = 2
    with pytest.raises(MeasureError):
        lane.judge_bits([segment])
    with pytest.raises(MeasureError):
        lane.judge_bits([])


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def test_eye_of_one_run():
    bits = measure.prbs7(60)
    t, v = steps(bits, 0.4)
    run = (t, v, 0.0, bits[5:50])
    assert lane.eye_width_segments([run], 0.5, UI, span=(3.5, 6.5)) == \
        pytest.approx(1.0, abs=0.005)
    # at 0.75 a rising bit passes from 0.3 UI and a falling one until 1.1 UI
    t = t + 5 * UI
    run = (t, v, 5 * UI, bits[5:50])
    assert lane.eye_width_segments([run], 0.75, UI, span=(4.5, 7.5)) == \
        pytest.approx(0.8, abs=0.005)


@pytest.mark.parametrize("order", [0, 1])
def test_eye_of_two_runs_is_their_common_opening(order):
    bits = measure.prbs7(60)
    runs = []
    for rise in (0.2, 0.6):
        t, v = steps(bits, rise)
        runs.append((t, v, 0.0, bits[5:50]))
    if order:
        runs.reverse()
    # openings at 0.75: (0.15, 1.05) and (0.45, 1.15) UI after the boundary
    assert lane.eye_width_segments(runs, 0.75, UI, span=(3.5, 6.5)) == \
        pytest.approx(0.6, abs=0.005)


def test_eye_bad_input_fails():
    bits = measure.prbs7(60)
    t, v = steps(bits, 0.2)
    with pytest.raises(MeasureError):
        lane.eye_width_segments([], 0.5, UI)
    v[300] = np.nan
    with pytest.raises(MeasureError):
        lane.eye_width_segments([(t, v, 0.0, bits[5:50])], 0.5, UI, span=(3.5, 6.5))


# ----------------------------------------------------------------------------
# Energy and reference
# ----------------------------------------------------------------------------

def test_slice_energy_shares_the_strobe_path_over_eight():
    energy = {"drv": 2e-12, "sa": 1e-12, "dl": 8e-12, "srx": 8e-12}
    total, own, shared = lane.slice_energy(energy, ("drv", "sa"), ("dl", "srx"), 2)
    assert own == pytest.approx(1.5e-12)
    assert shared == pytest.approx(1e-12)
    assert total == pytest.approx(2.5e-12)


@pytest.mark.parametrize("energy,bits", [({"drv": 1e-12}, 1), ({"drv": 1e-12, "dl": np.nan}, 1),
                                         ({"drv": 1e-12, "dl": 1e-12}, 0)])
def test_slice_energy_bad_input_fails(energy, bits):
    with pytest.raises(MeasureError):
        lane.slice_energy(energy, ("drv",), ("dl",), bits)


@pytest.mark.parametrize("order", [0, 1])
def test_ripple_takes_the_larger_window(order):
    windows = [np.array([0.600, 0.610, 0.605]), np.array([0.590, 0.620])]
    if order:
        windows.reverse()
    assert lane.ripple(windows) == pytest.approx(0.030)


def test_ripple_bad_input_fails():
    with pytest.raises(MeasureError):
        lane.ripple([])
    with pytest.raises(MeasureError):
        lane.ripple([np.array([0.6])])


# ----------------------------------------------------------------------------
# Stand-in timing and latch margins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_skew_sign_and_largest(order):
    victim = np.arange(20) * UI + 100e-12
    late = victim[::2] + np.where(np.arange(10) % 2, 30e-12, 10e-12)
    pairs = [(victim, late), (victim + 0.5 * UI, victim[::2] + 0.5 * UI - 20e-12)]
    if order:
        pairs.reverse()
    mean, largest = lane.crossing_skew(pairs, 0.4 * UI)
    assert mean == pytest.approx(0.0, abs=1e-15)
    assert largest == pytest.approx(30e-12)
    mean, largest = lane.crossing_skew(pairs[1:] if not order else pairs[:1], 0.4 * UI)
    assert mean == pytest.approx(-20e-12)
    assert largest == pytest.approx(-20e-12)


def test_skew_pairs_only_its_own_direction():
    rises = np.arange(20) * 2 * UI
    falls = rises + UI + 200e-12
    # an aggressor fall 10 ps after a victim fall, and 210 ps after a rise
    mean, _ = lane.crossing_skew([(rises, rises + 5e-12), (falls, falls + 10e-12)], 0.4 * UI)
    assert mean == pytest.approx(7.5e-12)


def test_skew_ignores_edges_far_from_the_victim():
    victim = np.arange(20) * 2 * UI
    aggressor = np.concatenate([victim + 5e-12, victim[:5] + UI])
    assert lane.crossing_skew([(victim, aggressor)], 0.4 * UI)[0] == pytest.approx(5e-12)
    with pytest.raises(MeasureError):
        lane.crossing_skew([(victim, victim[:3] + UI)], 0.4 * UI)
    with pytest.raises(MeasureError):
        lane.crossing_skew([(victim, [])], 0.4 * UI)


@pytest.mark.parametrize("delay_ui", [0.3, 1.3])
def test_crossing_delay_beyond_one_ui(delay_ui):
    bits = measure.prbs7(50)
    t, v = steps(bits, 0.2)
    t = t + delay_ui * UI
    bounds = np.arange(50) * UI
    # a ramp of 0.2 UI crosses mid-level 0.1 UI after it starts
    assert lane.crossing_delay(t, v, 0.5, bounds, bits) == \
        pytest.approx((delay_ui + 0.1) * UI, abs=2e-12)


def test_crossing_delay_without_transitions_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        lane.crossing_delay(t, np.zeros_like(t), 0.5, np.arange(10) * UI, [1] * 10)


@pytest.mark.parametrize("order", [0, 1])
def test_setup_margin_takes_the_least(order):
    t = np.arange(0, 20e-9, 5e-12)
    period = 2 * UI
    closes = np.array([3, 5, 7]) * period
    moves = closes - np.array([400e-12, 250e-12, 600e-12])
    if order:
        moves = closes - np.array([600e-12, 400e-12, 250e-12])
    data = np.zeros_like(t)
    for k, move in enumerate(moves):
        data[t >= move] = (k + 1) % 2
    enable = np.zeros_like(t)
    for close in closes:
        enable[(t >= close - UI) & (t < close)] = 1
    assert lane.setup_margins(t, data, enable, 0.5, period) == pytest.approx(250e-12, abs=6e-12)


def test_setup_margin_without_data_fails():
    t = np.arange(0, 10e-9, 5e-12)
    enable = ((t % (2 * UI)) < UI).astype(float)
    with pytest.raises(MeasureError):
        lane.setup_margins(t, np.zeros_like(t), enable, 0.5, 2 * UI)


# ----------------------------------------------------------------------------
# Stand-in sources and loads
# ----------------------------------------------------------------------------

def test_replayed_edges_give_back_their_shapes():
    offsets = np.linspace(-0.3 * UI, 0.6 * UI, 64)
    rise = np.clip((offsets + 0.1 * UI) / (0.4 * UI), 0, 1) * 1.1 + 0.05
    fall = 1.2 - np.clip((offsets + 0.05 * UI) / (0.3 * UI), 0, 1) * 1.1
    bits = measure.prbs7(40)
    bounds = 2e-9 + np.arange(40) * UI
    points = lane.replay_points(bits, bounds, (offsets, rise), (offsets, fall))
    t, v = np.array(points).T
    assert np.all(np.diff(t) > 0)
    got_offsets, got_rise, got_fall = lane.edge_shapes(t, v, bounds, bits, 0.3 * UI, 0.6 * UI)
    assert got_rise == pytest.approx(np.interp(got_offsets, offsets, rise), abs=1e-3)
    assert got_fall == pytest.approx(np.interp(got_offsets, offsets, fall), abs=1e-3)
    assert got_rise[-1] > got_rise[0] and got_fall[-1] < got_fall[0]


def test_edge_shapes_need_edges():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasureError):
        lane.edge_shapes(t, np.zeros_like(t), 1e-9 + np.arange(10) * UI, [0] * 10, 0.3 * UI,
                         0.6 * UI)
    with pytest.raises(MeasureError):
        lane.edge_shapes(t, np.zeros_like(t), np.arange(3) * UI, [0, 1], 0.3 * UI, 0.6 * UI)


def test_simplify_keeps_the_corners():
    x = np.linspace(0, 1e-9, 201)
    y = np.interp(x, [0, 0.3e-9, 0.5e-9, 1e-9], [0.0, 0.2, 1.1, 1.2])
    kept = lane.simplify(x, y, 0.005, 50e-12)
    assert x[kept] == pytest.approx([0, 0.3e-9, 0.5e-9, 1e-9])
    coarse = lane.simplify(x, y, 0.005, 0.6e-9)
    assert list(coarse) == [0, 200]
    with pytest.raises(MeasureError):
        lane.simplify(x[:1], y[:1], 0.005, 50e-12)


def test_charge_per_edge_sign_follows_ngspice():
    t = np.linspace(0, 10e-9, 10001)
    amps = np.zeros_like(t)
    for edge in (1e-9, 4e-9, 7e-9):
        amps[(t >= edge) & (t < edge + 100e-12)] = -2e-3
    charge = lane.charge_per_edge(t, amps, [1e-9, 4e-9, 7e-9], 500e-12)
    assert charge == pytest.approx(200e-15, rel=0.02)
    with pytest.raises(MeasureError):
        lane.charge_per_edge(t, amps, [], 500e-12)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

NETLIST = """
.subckt inv A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u m=4
.ends inv
.subckt buf A Y
+ VDD VSS
X1 A M VDD VSS inv
X2 M Y VDD VSS inv   $ the second stage
C1 M VSS 2f
.ends buf
"""


def test_device_count_through_levels():
    cells = lane.subcircuits(NETLIST)
    assert cells["buf"]["ports"] == ["A", "Y", "VDD", "VSS"]
    assert lane.count_devices(["xb1 a b vdd 0 buf", "xi a c vdd 0 inv", "r1 a 0 1k"], cells) == 6


def test_instance_by_port_name():
    cells = lane.subcircuits(NETLIST)
    line = lane.instance("xb", "buf", cells, {"vss": "0", "A": "in", "Y": "out", "VDD": "sup"})
    assert line == "xb in out sup 0 buf"
    with pytest.raises(MeasureError):
        lane.instance("xb", "buf", cells, {"A": "in", "Y": "out", "VDD": "sup"})
    with pytest.raises(MeasureError):
        lane.instance("xb", "buf", cells, {"A": "in", "Y": "out", "VDD": "sup", "VSS": "0",
                                           "EN": "hi"})
    with pytest.raises(MeasureError):
        lane.instance("xn", "nokit_cell", cells, {})
