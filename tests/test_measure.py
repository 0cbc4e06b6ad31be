# ============================================================================
# test_measure.py          Known answers for the bench measurements
# ============================================================================

import numpy as np
import pytest

from isocharge import delay, lane, measure
from isocharge.measure import MeasureError

UI = 781.25e-12


# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------

def test_prbs7_period_and_runs():
    bits = measure.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    text = "".join(map(str, bits[:127] + bits[:10]))
    assert "1111111" in text and "11111111" not in text
    assert "000000" in text and "0000000" not in text


def test_prbs7_rejects_zero_seed():
    with pytest.raises(MeasureError):
        measure.prbs7(10, seed=0)


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def test_supply_energy_known_answer():
    t = np.linspace(0, 4e-9, 401)
    volts = np.full_like(t, 1.2)
    amps = np.where((t > 1e-9) & (t < 2e-9), -1e-3, 0.0)
    energy = measure.supply_energy(t, volts, amps, 0.5e-9, 3e-9)
    assert energy == pytest.approx(1.2e-12, rel=0.02)


def test_supply_energy_sign_follows_ngspice():
    t = np.linspace(0, 1e-9, 11)
    volts = np.full_like(t, 1.0)
    assert measure.supply_energy(t, volts, np.full_like(t, 2e-3), 0, 1e-9) == pytest.approx(-2e-12)


def test_supply_energy_partial_window_interpolates():
    t = np.array([0.0, 1e-9, 2e-9])
    volts = np.ones(3)
    amps = -np.array([0.0, 2e-3, 0.0])
    assert measure.supply_energy(t, volts, amps, 0.5e-9, 1.5e-9) == pytest.approx(1.5e-12)


@pytest.mark.parametrize("window", [(-1e-9, 1e-9), (0, 5e-9), (2e-9, 1e-9)])
def test_supply_energy_window_outside_fails(window):
    t = np.linspace(0, 4e-9, 5)
    with pytest.raises(MeasureError):
        measure.supply_energy(t, np.ones(5), np.ones(5), *window)


def test_supply_energy_garbled_fails():
    t = np.linspace(0, 4e-9, 5)
    amps = np.array([0, 1, np.nan, 1, 0])
    with pytest.raises(MeasureError):
        measure.supply_energy(t, np.ones(5), amps, 0, 4e-9)
    with pytest.raises(MeasureError):
        measure.supply_energy(t, np.ones(4), np.ones(5), 0, 4e-9)


# ----------------------------------------------------------------------------
# Bit comparison
# ----------------------------------------------------------------------------

def test_compare_finds_lag_and_errors():
    sent = measure.prbs7(200)
    received = list(sent[5:155])
    received[10] ^= 1
    received[99] ^= 1
    assert measure.compare_bits(received, sent) == (2, 150, 5)


def test_compare_decimated_stream():
    sent = measure.prbs7(300)
    even = sent[3::2][:120]
    odd = sent[4::2][:120]
    assert measure.compare_bits(even, sent, step=2) == (0, 120, 3)
    assert measure.compare_bits(odd, sent, step=2) == (0, 120, 4)


@pytest.mark.parametrize("first,second,lag", [(1, 3, 0), (3, 1, 127)])
def test_compare_picks_fewer_errors_either_order(first, second, lag):
    clean = measure.prbs7(127)
    copies = []
    for flips in (first, second):
        copy = list(clean)
        for k in range(flips):
            copy[20 + 30 * k] ^= 1
        copies += copy
    errors, compared, found = measure.compare_bits(clean, copies, min_overlap=127)
    assert (errors, compared, found) == (min(first, second), 127, lag)


def test_compare_bad_input_fails():
    with pytest.raises(MeasureError):
        measure.compare_bits([], [0, 1])
    with pytest.raises(MeasureError):
        measure.compare_bits([0, 2, 1], [0, 1, 1], min_overlap=1)
    with pytest.raises(MeasureError):
        measure.compare_bits([0, 1], [0, 1, 1], min_overlap=64)


def test_compare_decimated_stream_at_a_lag_below_its_length():
    # With step 2 the even slicer's first bit can sit further back than the
    # received stream is long, so the search must reach -step * length.
    sent = measure.prbs7(127) * 8
    lag = -330
    index = np.arange(300)
    received = [sent[lag + 2 * k] if lag + 2 * k >= 0 else 1 - sent[k] for k in index]
    errors, compared, found = measure.compare_bits(received, sent, step=2)
    assert found % 127 == lag % 127
    assert errors == 0
    assert compared >= 135


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def ramp_wave(bits, rise_ui, early_ui=0.0, points=200):
    """Rising edges ramp over rise_ui from the boundary; falling edges step,
    early_ui before the boundary on every second transition."""
    t = np.arange(len(bits) * points) / points * UI
    v = np.zeros_like(t)
    previous = bits[0]
    falls = 0
    for k, bit in enumerate(bits):
        span = (t >= k * UI) & (t < (k + 1) * UI)
        phase = (t[span] - k * UI) / UI
        if bit and not previous:
            v[span] = np.clip(phase / rise_ui, 0, 1)
        else:
            v[span] = bit
        if previous and not bit:
            if falls % 2:
                back = (t >= (k - early_ui) * UI) & (t < k * UI)
                v[back] = 0
            falls += 1
        previous = bit
    return t, v


def test_eye_of_clean_steps_is_one_ui():
    bits = measure.prbs7(60)
    t, v = ramp_wave(bits, rise_ui=1e-6)
    width = measure.eye_width(t[:], v, 0.5, UI, 0.0, bits[5:50], span=(3.5, 6.5))
    assert width == pytest.approx(1.0, abs=0.01)


def test_eye_depends_on_level_and_edge():
    bits = measure.prbs7(60)
    t, v = ramp_wave(bits, rise_ui=0.4)
    low = measure.eye_width(t, v, 0.25, UI, 0.0, bits[5:50], span=(3.5, 6.5))
    high = measure.eye_width(t, v, 0.75, UI, 0.0, bits[5:50], span=(3.5, 6.5))
    assert low == pytest.approx(0.9, abs=0.01)
    assert high == pytest.approx(0.7, abs=0.01)


def test_eye_closes_with_early_falls():
    bits = measure.prbs7(60)
    t, v = ramp_wave(bits, rise_ui=0.2, early_ui=0.15)
    width = measure.eye_width(t, v, 0.5, UI, 0.0, bits[5:50], span=(3.5, 6.5))
    assert width == pytest.approx(1.0 - 0.1 - 0.15, abs=0.01)


def test_eye_bad_input_fails():
    bits = measure.prbs7(60)
    t, v = ramp_wave(bits, rise_ui=0.2)
    with pytest.raises(MeasureError):
        measure.eye_width(t, v, 0.5, UI, 0.0, bits[5:80], span=(3.5, 6.5))
    v[100] = np.nan
    with pytest.raises(MeasureError):
        measure.eye_width(t, v, 0.5, UI, 0.0, bits[5:50], span=(3.5, 6.5))
    with pytest.raises(MeasureError):
        measure.eye_width(t[:10], v[:10], 0.5, UI, 0.0, [], span=(0, 1))


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25, 2.75])


# ----------------------------------------------------------------------------
# Latch set-up and supply step of the other benches
# ----------------------------------------------------------------------------

def square(t, edges_at, start=0.0):
    """0/1 wave that starts at start and toggles at each time in edges_at."""
    level = np.full(t.shape, start)
    for edge in edges_at:
        level = np.where(t >= edge, 1.0 - level, level)
    return level


def test_setup_margin_takes_the_last_data_crossing():
    t = np.linspace(0, 10e-9, 20001)
    enable = square(t, [2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9], start=1.0)
    # a glitch before the second closing: its last crossing is 150 ps early
    data = square(t, [1.2e-9, 3.0e-9, 3.85e-9, 5.0e-9])
    margin = lane.setup_margins(t, data, enable, 0.5, 1.5e-9)
    assert margin == pytest.approx(150e-12, abs=2e-12)


@pytest.mark.parametrize("order", [(0.3e-9, 0.9e-9), (0.9e-9, 0.3e-9)])
def test_setup_margin_is_the_least_of_unequal_closings(order):
    t = np.linspace(0, 10e-9, 20001)
    closes = [2e-9, 4e-9]
    enable = square(t, [1e-9, closes[0], 3e-9, closes[1]], start=0.0)
    data = square(t, [closes[0] - order[0], closes[1] - order[1]])
    assert lane.setup_margins(t, data, enable, 0.5, 1.5e-9) == pytest.approx(0.3e-9, abs=2e-12)


def test_setup_margin_without_data_fails():
    t = np.linspace(0, 10e-9, 2001)
    enable = square(t, [1e-9, 2e-9, 3e-9], start=1.0)
    with pytest.raises(MeasureError):
        lane.setup_margins(t, np.zeros_like(t), enable, 0.5, 1.5e-9)


def test_supply_change_static_from_the_last_tail_edges():
    # The change still creeps through the tail, from 30 ps to 39 ps, so the
    # static level is the mean of the last two edges, 38.5 ps.
    period = 1.5625e-9
    launch = np.arange(1e-9, 59e-9, period)
    reference = np.full(launch.size, 1e-9)
    exits = launch + reference
    change = np.zeros(launch.size)
    after = exits >= 20e-9
    change[after] = np.linspace(30e-12, 39e-12, np.count_nonzero(after))
    found = delay.supply_change(launch, reference + change, launch, reference, 20e-9, 60e-9)
    assert found["static"] == pytest.approx(np.mean(change[after][-2:]))
    assert found["static"] > 38e-12
