# ============================================================================
# test_delay.py            Strobe delay pairing, codes and steps
# ============================================================================

import numpy as np
import pytest

from isocharge import delay
from isocharge.delay import DelayError

PERIOD = 1.5625e-9
STAGES = 4
LINES = 8
HOP = 400e-12
UNIT = 30e-12
FIRST_SWITCH = 5e-9
SPACING = 1.875 * PERIOD


# ----------------------------------------------------------------------------
# A line with a known delay table
# ----------------------------------------------------------------------------

def switch_times():
    return FIRST_SWITCH + SPACING * np.arange(LINES)


def known_line():
    """Crossings of a four-stage line whose lines switch on one at a time.

    Each hop is HOP plus UNIT for every line on that stage that switched on
    before the edge left the stage before, so code c delays an edge by
    STAGES*HOP + c*UNIT, which is longer than a period.
    """
    launch = np.arange(0, 40e-9, PERIOD)
    switches = switch_times()
    rows = []
    for start in launch:
        at = start
        row = []
        for stage in range(STAGES):
            on = sum(1 for line in range(LINES)
                     if line % STAGES == stage and switches[line] < at)
            at = at + HOP + UNIT * on
            row.append(at)
        rows.append(row)
    return launch, np.array(rows)


def test_known_table_through_follow():
    launch, rows = known_line()
    stages = [rows[:, k] for k in range(STAGES)]
    crossings = delay.follow(launch, stages, PERIOD / 2)
    assert crossings.shape == rows.shape
    codes = delay.seen_codes(crossings, switch_times(), np.arange(LINES) % STAGES, PERIOD / 4)
    table = delay.code_table(codes, crossings[:, -1] - launch, LINES + 1, 1e-15)
    expected = STAGES * HOP + UNIT * np.arange(LINES + 1)
    assert table == pytest.approx(expected, abs=1e-15)
    assert table[-1] > PERIOD


def test_mixed_edges_are_left_out():
    launch, rows = known_line()
    codes = delay.seen_codes(rows, switch_times(), np.arange(LINES) % STAGES, PERIOD / 4)
    assert np.any(codes == -1)
    assert set(codes[codes >= 0]) == set(range(LINES + 1))


def test_missing_edge_fails():
    launch, rows = known_line()
    stages = [rows[:, k] for k in range(STAGES)]
    stages[2] = np.delete(stages[2], 10)
    with pytest.raises(DelayError):
        delay.follow(launch, stages, PERIOD / 2)


def test_double_edge_fails():
    launch, rows = known_line()
    stages = [rows[:, k] for k in range(STAGES)]
    stages[1] = np.sort(np.append(stages[1], stages[1][7] + 100e-12))
    with pytest.raises(DelayError):
        delay.follow(launch, stages, PERIOD / 2)


def test_swapped_edge_fails():
    # the last stage's edges taken from the other polarity, half a period late
    launch, rows = known_line()
    stages = [rows[:, k] for k in range(STAGES)]
    stages[-1] = stages[-1] + PERIOD / 2
    with pytest.raises(DelayError):
        delay.follow(launch, stages, PERIOD / 2)


def test_missing_code_fails():
    codes = np.array([0, 1, 3])
    with pytest.raises(DelayError):
        delay.code_table(codes, np.array([1e-9, 1.1e-9, 1.2e-9]), 4, 1e-12)


def test_disagreeing_edges_fail():
    codes = np.array([0, 0, 1])
    with pytest.raises(DelayError):
        delay.code_table(codes, np.array([1e-9, 1.02e-9, 1.1e-9]), 2, 5e-12)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def pulse_wave():
    """A full pulse from 1 ns to 2 ns, then a runt to 0.6 V at 3 ns."""
    t = np.array([0, 1.0, 1.1, 2.0, 2.1, 3.0, 3.05, 3.1, 4.0]) * 1e-9
    v = np.array([0, 0, 1, 1, 0, 0, 0.6, 0, 0])
    return t, v


def test_edges_known_times():
    t, v = pulse_wave()
    found = delay.edges(t, v, 0.2, 0.8)
    assert found.rise == pytest.approx([1.05e-9])
    assert found.fall == pytest.approx([2.05e-9])
    assert found.runts == 1


@pytest.mark.parametrize("change", ["nan", "backwards", "short"])
def test_edges_garbled_fail(change):
    t, v = pulse_wave()
    if change == "nan":
        v = v.astype(float)
        v[4] = np.nan
    elif change == "backwards":
        t = t.copy()
        t[3], t[4] = t[4], t[3]
    else:
        t, v = t[:1], v[:1]
    with pytest.raises(DelayError):
        delay.edges(t, v, 0.2, 0.8)


def test_transition_time_both_ways():
    t, v = pulse_wave()
    assert delay.transition_time(t, v, 1.05e-9, 0.1, 0.9) == pytest.approx(80e-12)
    assert delay.transition_time(t, v, 2.05e-9, 0.1, 0.9) == pytest.approx(80e-12)


def test_phases_covered():
    assert delay.phases_covered(switch_times(), 0.0, PERIOD) == 8
    assert delay.phases_covered(FIRST_SWITCH + 2 * PERIOD * np.arange(8), 0.0, PERIOD) == 1


# ----------------------------------------------------------------------------
# Steps and worst cases
# ----------------------------------------------------------------------------

def test_steps_known_table():
    table = np.array([1000, 1020, 1060, 1085]) * 1e-12
    found = delay.steps(table)
    assert found.step_max == pytest.approx(40e-12)
    assert found.step_min == pytest.approx(20e-12)
    assert found.range == pytest.approx(85e-12)
    assert found.unit == pytest.approx(85e-12 / 3)


def test_steps_non_monotonic():
    found = delay.steps(np.array([1000, 1020, 1015, 1040]) * 1e-12)
    assert found.step_min == pytest.approx(-5e-12)


@pytest.mark.parametrize("table", [np.array([1e-9]), np.array([1e-9, np.nan, 1.1e-9])])
def test_steps_garbled_fail(table):
    with pytest.raises(DelayError):
        delay.steps(table)


def test_both_edges_either_order():
    wide = np.array([1000, 1030, 1050, 1090]) * 1e-12
    narrow = np.array([1000, 1010, 1050, 1070]) * 1e-12
    for rise, fall in ((wide, narrow), (narrow, wide)):
        found = delay.both_edges(rise, fall)
        assert found.step_max == pytest.approx(40e-12)
        assert found.step_min == pytest.approx(10e-12)
        assert found.range == pytest.approx(70e-12)


def test_worst_keeps_sign_either_order():
    assert delay.worst([-30e-12, 20e-12]) == pytest.approx(-30e-12)
    assert delay.worst([20e-12, -30e-12]) == pytest.approx(-30e-12)
    assert delay.worst([30e-12, -20e-12]) == pytest.approx(30e-12)


def test_largest_jump():
    assert delay.largest_jump([1e-9, 1.02e-9, 1.01e-9, 1.05e-9]) == pytest.approx(40e-12)
    with pytest.raises(DelayError):
        delay.largest_jump([1e-9])


def test_seen_codes_bad_stage_fails():
    with pytest.raises(DelayError):
        delay.seen_codes(np.zeros((2, 3)), np.array([1e-9, 2e-9]), np.array([0, 3]), 1e-12)


def test_settle_after_switch_is_separate():
    # one line on stage 0 switched at 1 ns; edges cross 0.5 ns and 0.1 ns after it
    crossings = np.array([[1.5e-9], [1.1e-9], [0.7e-9]])
    codes = delay.seen_codes(crossings, np.array([1e-9]), np.array([0]), 0.2e-9, 0.4e-9)
    assert list(codes) == [1, -1, 0]


# ----------------------------------------------------------------------------
# Supply step
# ----------------------------------------------------------------------------

STEP_DOWN = 20e-9
STEP_STOP = 60e-9


def supply_runs(sag=40e-12, peak=50e-12):
    """A reference run whose delay drifts down, and the same run with a step.

    Edges are launched every period with 1 ns of delay, falling 0.5 ps an
    edge. The step run adds a ramp to peak over 10 ns from STEP_DOWN, then
    holds at sag, and its launches after the step come 2 ps late.
    """
    launch = np.arange(1e-9, STEP_STOP - 1e-9, PERIOD)
    reference = 1e-9 - 0.5e-12 * np.arange(launch.size)
    exits = launch + reference
    step = np.zeros(launch.size)
    ramp = (exits >= STEP_DOWN) & (exits < STEP_DOWN + 10e-9)
    step[ramp] = np.linspace(0, peak, np.count_nonzero(ramp))
    step[exits >= STEP_DOWN + 10e-9] = sag
    late = np.where(exits >= STEP_DOWN, 2e-12, 0)
    return launch + late, reference + step, launch, reference


def test_supply_change_known():
    found = delay.supply_change(*supply_runs(), STEP_DOWN, STEP_STOP)
    assert found["transient"] == pytest.approx(50e-12)
    assert found["static"] == pytest.approx(40e-12)
    assert found["drift"] == pytest.approx(0, abs=1e-18)


def test_supply_change_keeps_sign():
    found = delay.supply_change(*supply_runs(sag=-40e-12, peak=-50e-12), STEP_DOWN, STEP_STOP)
    assert found["transient"] == pytest.approx(-50e-12)
    assert found["static"] == pytest.approx(-40e-12)


def test_supply_change_runs_swapped():
    launch, delays, reference_launch, reference = supply_runs()
    found = delay.supply_change(reference_launch, reference, launch, delays, STEP_DOWN, STEP_STOP)
    assert found["transient"] == pytest.approx(-50e-12)


def test_supply_change_pairs_around_a_missing_edge():
    launch, delays, reference_launch, reference = supply_runs()
    found = delay.supply_change(np.delete(launch, 20), np.delete(delays, 20),
                                reference_launch, reference, STEP_DOWN, STEP_STOP)
    assert found["static"] == pytest.approx(40e-12)


@pytest.mark.parametrize("change", ["nan", "order", "short", "late", "differ", "shifted",
                                    "unpaired"])
def test_supply_change_garbled_fails(change):
    launch, delays, reference_launch, reference = supply_runs()
    down, stop = STEP_DOWN, STEP_STOP
    if change == "nan":
        delays[5] = np.nan
    elif change == "order":
        launch[3], launch[4] = launch[4], launch[3]
    elif change == "short":
        launch, delays = launch[:-10], delays[:-10]
    elif change == "late":
        down = stop - 5e-9
    elif change == "differ":
        delays[3] += 2e-12
    elif change == "unpaired":
        reference_launch, reference = np.delete(reference_launch, 20), np.delete(reference, 20)
    else:
        # the reference taken half a period off, as from the other polarity
        reference_launch = reference_launch + PERIOD / 2
    with pytest.raises(DelayError):
        delay.supply_change(launch, delays, reference_launch, reference, down, stop)


def test_worst_code_either_order():
    changes = {0: 30e-12, 32: -45e-12, 63: 40e-12}
    reverse = dict(reversed(list(changes.items())))
    for table in (changes, reverse):
        assert delay.worst_code(table) == (32, pytest.approx(45e-12))


def test_worst_code_sign_does_not_hide():
    # the largest change is a fall, and the figure is its magnitude
    assert delay.worst_code({0: 20e-12, 63: -20.5e-12}) == (63, pytest.approx(20.5e-12))
    assert delay.worst_code({0: -20.5e-12, 63: 20e-12}) == (0, pytest.approx(20.5e-12))


@pytest.mark.parametrize("changes", [{}, {0: np.nan, 32: 1e-12}, {0: "fast"}, {0: [1e-12, 2e-12]}])
def test_worst_code_garbled_fails(changes):
    with pytest.raises(DelayError):
        delay.worst_code(changes)


# ----------------------------------------------------------------------------
# Regulator level and start-up
# ----------------------------------------------------------------------------

def test_window_mean_of_a_ramp():
    t = np.linspace(0, 10e-9, 101)
    assert delay.window_mean(t, t * 1e8, 2e-9, 6e-9) == pytest.approx(0.4, rel=1e-9)


@pytest.mark.parametrize("window", [(6e-9, 2e-9), (-1e-9, 2e-9), (2e-9, 11e-9), (2.01e-9, 2.02e-9)])
def test_window_mean_bad_window_fails(window):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(DelayError):
        delay.window_mean(t, t, *window)


def test_load_change_known_both_ways():
    assert delay.load_change(0.96, 0.95) == pytest.approx(100 * 0.01 / 0.95)
    assert delay.load_change(0.94, 0.95) == pytest.approx(100 * 0.01 / 0.95)
    assert delay.load_change(1.9, 0.95) == pytest.approx(100.0)


@pytest.mark.parametrize("levels", [(0.95, 0.0), (-0.9, 0.95), (np.nan, 0.95), (0.95, np.inf)])
def test_load_change_garbled_fails(levels):
    with pytest.raises(DelayError):
        delay.load_change(*levels)


def start_up(tau=0.4e-6, final=0.95, overshoot=0.0):
    t = np.linspace(0, 20e-6, 20001)
    v = final * (1 - np.exp(-t / tau)) + overshoot * np.exp(-t / tau) * np.sin(t / tau)
    return t, v


def test_settle_time_of_an_exponential():
    t, v = start_up()
    expected = 0.4e-6 * np.log(100)
    assert delay.settle_time(t, v, 19e-6, 20e-6, 0.01) == pytest.approx(expected, rel=2e-3)


def test_settle_time_scales_with_tau():
    t, v = start_up(tau=0.8e-6)
    assert delay.settle_time(t, v, 19e-6, 20e-6, 0.01) == pytest.approx(0.8e-6 * np.log(100), rel=2e-3)


def test_settle_time_counts_an_overshoot():
    t, v = start_up(overshoot=0.3)
    plain = delay.settle_time(*start_up(), 19e-6, 20e-6, 0.01)
    assert delay.settle_time(t, v, 19e-6, 20e-6, 0.01) > plain


def test_settle_time_from_above():
    t, v = start_up()
    v = 1.9 - v
    assert delay.settle_time(t, v, 19e-6, 20e-6, 0.01) == pytest.approx(
        0.4e-6 * np.log(100 * 0.95 / 0.95), rel=2e-3)


def test_settle_time_unsettled_tail_fails():
    t, v = start_up()
    v = v + np.where(t > 19e-6, 0.03 * (t - 19e-6) / 1e-6, 0.0)
    with pytest.raises(DelayError):
        delay.settle_time(t, v, 19e-6, 20e-6, 0.01)


def test_settle_time_already_settled_fails():
    t = np.linspace(0, 20e-6, 2001)
    with pytest.raises(DelayError):
        delay.settle_time(t, np.full_like(t, 0.95), 19e-6, 20e-6, 0.01)


@pytest.mark.parametrize("band", [0.0, 1.0, -0.01])
def test_settle_time_bad_band_fails(band):
    t, v = start_up()
    with pytest.raises(DelayError):
        delay.settle_time(t, v, 19e-6, 20e-6, band)


# ----------------------------------------------------------------------------
# Burst start
# ----------------------------------------------------------------------------

BURST_UI = PERIOD / 2
SETTLED_RISE = 3.0e-9
SETTLED_FALL = 3.02e-9


def burst(droop=100e-12, tau=4 * PERIOD, count=120):
    """A burst whose delays start droop late and decay with tau."""
    rise = 1e-9 + PERIOD * np.arange(count)
    fall = rise + PERIOD / 2
    rise_delays = SETTLED_RISE + droop * np.exp(-(rise - rise[0]) / tau)
    fall_delays = SETTLED_FALL + droop * np.exp(-(fall - rise[0]) / tau)
    return rise, rise_delays, fall, fall_delays


def test_burst_deviation_known():
    result = delay.burst_deviation(*burst(), tail=20e-9)
    assert result.settled_rise == pytest.approx(SETTLED_RISE, abs=1e-15)
    assert result.settled_fall == pytest.approx(SETTLED_FALL, abs=1e-15)
    assert result.deviation[0] == pytest.approx(100e-12, rel=1e-6)
    assert result.deviation[1] == pytest.approx(100e-12 * np.exp(-0.125), rel=1e-6)
    assert np.all(np.diff(result.launch) == pytest.approx(PERIOD / 2))
    assert result.drift < 1e-15


def test_burst_deviation_keeps_sign():
    result = delay.burst_deviation(*burst(droop=-50e-12), tail=20e-9)
    assert result.deviation[0] == pytest.approx(-50e-12, rel=1e-6)


def test_burst_deviation_polarities_swapped():
    rise, rise_delays, fall, fall_delays = burst()
    result = delay.burst_deviation(fall, fall_delays, rise, rise_delays, tail=20e-9)
    assert result.settled_rise == pytest.approx(SETTLED_FALL, abs=1e-15)
    assert result.deviation[0] == pytest.approx(100e-12, rel=1e-6)


def test_burst_deviation_drift_seen():
    rise, rise_delays, fall, fall_delays = burst(tau=40 * PERIOD, count=40)
    result = delay.burst_deviation(rise, rise_delays, fall, fall_delays, tail=20e-9)
    assert result.drift > 5e-12


@pytest.mark.parametrize("change", ["short_tail", "unequal", "together", "nan"])
def test_burst_deviation_garbled_fails(change):
    rise, rise_delays, fall, fall_delays = burst()
    tail = 20e-9
    if change == "short_tail":
        tail = PERIOD
    elif change == "unequal":
        rise_delays = rise_delays[:-1]
    elif change == "together":
        fall = rise.copy()
    elif change == "nan":
        fall_delays = fall_delays.copy()
        fall_delays[3] = np.nan
    with pytest.raises(DelayError):
        delay.burst_deviation(rise, rise_delays, fall, fall_delays, tail=tail)


def test_preamble_known():
    result = delay.burst_deviation(*burst(), tail=20e-9)
    # 100 ps decays below 0.05 UI (39 ps) after 4 periods times ln(100/39)
    decay = 4 * PERIOD * np.log(100e-12 / (0.05 * BURST_UI))
    expected = np.ceil(decay / BURST_UI)
    assert delay.preamble(result.launch, result.deviation, BURST_UI, 0.05 * BURST_UI) == expected


def test_preamble_scales_with_tau():
    short = delay.burst_deviation(*burst(tau=2 * PERIOD), tail=20e-9)
    long = delay.burst_deviation(*burst(tau=4 * PERIOD), tail=20e-9)
    tolerance = 0.05 * BURST_UI
    assert (delay.preamble(long.launch, long.deviation, BURST_UI, tolerance)
            > 1.8 * delay.preamble(short.launch, short.deviation, BURST_UI, tolerance))


def test_preamble_late_excursion_counts():
    result = delay.burst_deviation(*burst(droop=10e-12), tail=20e-9)
    deviation = result.deviation.copy()
    deviation[30] = -50e-12
    assert delay.preamble(result.launch, deviation, BURST_UI, 0.05 * BURST_UI) == 31


def test_preamble_zero_when_flat():
    result = delay.burst_deviation(*burst(droop=1e-12), tail=20e-9)
    assert delay.preamble(result.launch, result.deviation, BURST_UI, 0.05 * BURST_UI) == 0


def test_preamble_never_settling_fails():
    result = delay.burst_deviation(*burst(), tail=20e-9)
    deviation = result.deviation.copy()
    deviation[-1] = 50e-12
    with pytest.raises(DelayError):
        delay.preamble(result.launch, deviation, BURST_UI, 0.05 * BURST_UI)


# ----------------------------------------------------------------------------
# Slicers on the spine
# ----------------------------------------------------------------------------

CLOCK = 1.6e-9


def clock_edges(high=1.0e-9, count=6, runts=0):
    rise = np.arange(count) * CLOCK
    return delay.Edges(rise, rise + high, runts)


def test_phase_times_known():
    high, low = delay.phase_times(clock_edges(1.0e-9))
    assert high == pytest.approx([1.0e-9] * 6)
    assert low == pytest.approx([0.6e-9] * 5)


def test_phase_times_garbled_fail():
    with pytest.raises(DelayError):
        delay.phase_times(clock_edges(runts=1))
    with pytest.raises(DelayError):
        delay.phase_times(delay.Edges(np.array([1e-9]), np.array([1.5e-9]), 0))
    edges = clock_edges()
    edges.rise[2] = np.nan
    with pytest.raises(DelayError):
        delay.phase_times(edges)


def test_rise_spacing_known_and_order():
    first = np.arange(6) * CLOCK
    second = first + 0.9e-9
    assert delay.rise_spacing(first, second, CLOCK) == pytest.approx([0.9e-9] * 6)
    assert delay.rise_spacing(second, first, CLOCK) == pytest.approx([0.7e-9] * 5)


def test_rise_spacing_lost_edge_fails():
    first = np.arange(6) * CLOCK
    second = np.delete(first + 0.9e-9, 3)
    with pytest.raises(DelayError):
        delay.rise_spacing(first, second, CLOCK)
    with pytest.raises(DelayError):
        delay.rise_spacing(first[:1], second, CLOCK)


def decisions_wave(bits, wrong=(), delay_after=0.3e-9):
    """Data held about each rising edge and q taking each decision delay_after later."""
    t = np.linspace(0, (len(bits) + 1) * CLOCK, 20001)
    rises = np.arange(len(bits) + 1) * CLOCK + 0.2e-9
    data = 0.6 + 0.1 * (2 * np.array(bits)[np.clip(np.searchsorted(rises, t + 0.5 * CLOCK) - 1,
                                                   0, len(bits) - 1)] - 1)
    decided = [b ^ (k in wrong) for k, b in enumerate(bits)]
    q = np.zeros_like(t)
    for k, b in enumerate(decided):
        q[t >= rises[k] + delay_after] = 1.2 * b
    return t, data, np.full_like(t, 0.6), q, rises


def test_slicer_errors_known():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    t, data, ref, q, rises = decisions_wave(bits, wrong=(3, 6))
    wrong, count = delay.slicer_errors(t, data, ref, q, rises, 0.6, 0.05)
    assert (wrong, count) == (2, len(bits))


def test_slicer_errors_swapped_sign():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    t, data, ref, q, rises = decisions_wave(bits)
    assert delay.slicer_errors(t, data, ref, q, rises, 0.6, 0.05) == (0, len(bits))
    wrong, _ = delay.slicer_errors(t, ref, data, q, rises, 0.6, 0.05)
    assert wrong == len(bits)


def test_slicer_errors_read_at_next_edge():
    # a slicer that decides 1.5 clock periods late shows the previous,
    # opposite decision at every edge
    bits = [1, 0, 1, 0, 1, 0, 1, 0]
    t, data, ref, q, rises = decisions_wave(bits, delay_after=1.5 * CLOCK)
    wrong, count = delay.slicer_errors(t, data, ref, q, rises, 0.6, 0.05)
    assert wrong == count == len(bits)


def test_slicer_errors_edge_in_transition_fails():
    bits = [1, 0, 0, 1, 1, 1]
    t, data, ref, q, rises = decisions_wave(bits)
    with pytest.raises(DelayError):
        delay.slicer_errors(t, data, ref, q, rises + 0.5 * CLOCK, 0.6, 0.05)
    with pytest.raises(DelayError):
        delay.slicer_errors(t, data, ref, q, rises + 10 * CLOCK, 0.6, 0.05)


def recharge_wave(reach):
    """A node discharged in 50 ps from each rising edge and recharged
    linearly from each falling edge, to 1.2 V in reach, or as far as the
    next rising edge lets it."""
    t = np.linspace(0, 4 * CLOCK, 8001)
    rises = np.arange(4) * CLOCK
    falls = rises + 0.8e-9
    v = np.full_like(t, 1.2)
    top = 1.2
    for rise, fall in zip(rises, falls):
        high = (t >= rise) & (t < fall)
        v[high] = np.maximum(0.0, top * (1 - (t[high] - rise) / 50e-12))
        after = (t >= fall) & (t < rise + CLOCK)
        v[after] = np.minimum(1.2, 1.2 * (t[after] - fall) / reach)
        top = min(1.2, 1.2 * (rise + CLOCK - fall) / reach)
    return t, v, falls, rises


def test_precharge_levels_worst_in_both_orders():
    t, fast, falls, rises = recharge_wave(0.3e-9)
    _, slow, _, _ = recharge_wave(1.6e-9)
    expected = 1.2 * 0.8e-9 / 1.6e-9
    for nodes in ([fast, slow], [slow, fast]):
        assert delay.precharge_levels(t, nodes, rises[1:]) == pytest.approx([expected] * 3, rel=1e-3)


def test_recharge_margins_known():
    # 90% of 1.2 V is reached 0.27 ns after the fall, 0.53 ns before the rise
    t, fast, falls, rises = recharge_wave(0.3e-9)
    margins = delay.recharge_margins(t, [fast], falls, rises, 1.08)
    assert margins == pytest.approx([0.53e-9] * 3, abs=2e-12)


def test_recharge_margins_short_and_worst():
    # reach 1.6 ns: 1.08 V at 1.44 ns after the fall, 0.64 ns past the 0.8 ns low phase
    t, fast, falls, rises = recharge_wave(0.3e-9)
    _, slow, _, _ = recharge_wave(1.6e-9)
    for nodes in ([fast, slow], [slow, fast]):
        margins = delay.recharge_margins(t, nodes, falls, rises, 1.08)
        assert margins == pytest.approx([-0.64e-9] * 3, abs=5e-12)


def test_recharge_margins_garbled_fail():
    t, v, falls, rises = recharge_wave(0.3e-9)
    with pytest.raises(DelayError):
        delay.recharge_margins(t, [], falls, rises, 1.08)
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(DelayError):
        delay.recharge_margins(t, [v], falls, rises, 1.08)
