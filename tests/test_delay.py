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
