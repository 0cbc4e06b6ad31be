# ============================================================================
# test_driver_saving.py    Equal-swing saving, far-pad swing and eye
# ============================================================================

import numpy as np
import pytest

from isocharge import driver, measure
from isocharge.measure import MeasureError

VDD = 1.2
UI = 781.25e-12


def split(load, predrive, switchdrive, recpulse=0.05):
    return {"load": load, "predrive": predrive, "switchdrive": switchdrive,
            "recpulse": recpulse}


def far_wave(bits, high, low, delay_ui=0.3, points=200):
    """Far pad that starts each transition delay_ui after the boundary and
    settles within half a UI, overshooting nothing."""
    t = np.arange((len(bits) + 2) * points) / points * UI
    v = np.full_like(t, low if bits[0] == 0 else high)
    for k in range(1, len(bits)):
        start = (k + delay_ui) * UI
        level = high if bits[k] else low
        previous = high if bits[k - 1] else low
        ramp = np.clip((t - start) / (0.5 * UI), 0, 1)
        after = t >= start
        v[after] = previous + (level - previous) * ramp[after]
    return t, v


# ----------------------------------------------------------------------------
# Equal-swing saving
# ----------------------------------------------------------------------------

def test_equal_swing_saving_known_answer():
    # the review's typical case: REC low costs 0.412 pJ/b per volt at both codes
    on = split(0.308, 0.075, 0.046)
    shortest = split(0.412 * 1.060, 0.077, 0.0)
    same = split(0.412 * 0.877, 0.076, 0.0)
    result = driver.equal_swing_saving(on, shortest, same, 0.925, 1.060, 0.877)
    reference = 0.077 + 0.412 * 0.925
    assert result["reference_pj"] == pytest.approx(reference)
    assert result["saving_pct"] == pytest.approx((reference - 0.429) / reference * 100)
    assert result["saving_pct"] == pytest.approx(6.4, abs=0.1)
    assert result["cost_per_volt"] == pytest.approx(0.412)
    assert result["cost_mismatch_pct"] == pytest.approx(0.0, abs=1e-9)


def test_equal_swing_saving_extrapolates_a_longer_swing():
    # REC high swings further than both REC-low codes, so nothing may clamp
    on = split(0.40, 0.05, 0.03)
    shortest = split(0.40, 0.05, 0.0)
    same = split(0.36, 0.05, 0.0)
    result = driver.equal_swing_saving(on, shortest, same, 1.1, 1.0, 0.9)
    assert result["reference_pj"] == pytest.approx(0.05 + 0.40 * 1.1)
    assert result["saving_pct"] == pytest.approx((0.49 - 0.48) / 0.49 * 100)


def test_equal_swing_saving_moves_with_swing():
    on = split(0.30, 0.05, 0.03)
    shortest = split(0.40, 0.05, 0.0)
    short_swing = driver.equal_swing_saving(on, shortest, shortest, 0.8, 1.0, 1.0)
    long_swing = driver.equal_swing_saving(on, shortest, shortest, 1.0, 1.0, 1.0)
    assert short_swing["reference_pj"] == pytest.approx(0.37)
    assert long_swing["reference_pj"] == pytest.approx(0.45)
    assert short_swing["saving_pct"] < long_swing["saving_pct"]


def test_cost_mismatch_either_order():
    on = split(0.30, 0.05, 0.03)
    cheap = split(0.40, 0.05, 0.0)
    dear = split(0.42, 0.05, 0.0)
    one = driver.equal_swing_saving(on, cheap, dear, 0.9, 1.0, 1.0)
    other = driver.equal_swing_saving(on, dear, cheap, 0.9, 1.0, 1.0)
    assert one["cost_mismatch_pct"] == pytest.approx(5.0)
    assert other["cost_mismatch_pct"] == pytest.approx(0.02 / 0.42 * 100)
    # the judged reference is the first REC-low case, never the second
    assert one["reference_pj"] == pytest.approx(0.05 + 0.36)
    assert other["reference_pj"] == pytest.approx(0.05 + 0.378)


def test_swapped_modes_fail():
    on = split(0.30, 0.05, 0.03)
    off = split(0.40, 0.05, 0.0)
    with pytest.raises(MeasureError):
        driver.equal_swing_saving(off, on, off, 1.0, 1.0, 1.0)
    with pytest.raises(MeasureError):
        driver.equal_swing_saving(on, off, on, 1.0, 1.0, 1.0)


def test_recycling_that_costs_more_shows_a_loss():
    on = split(0.40, 0.05, 0.03)
    off = split(0.40, 0.05, 0.0)
    assert driver.equal_swing_saving(on, off, off, 1.0, 1.0, 1.0)["saving_pct"] == \
        pytest.approx(-0.03 / 0.45 * 100)


@pytest.mark.parametrize("swings", [(0.0, 1.0, 1.0), (1.0, -0.5, 1.0), (1.0, 1.0, float("nan")),
                                    (float("inf"), 1.0, 1.0)])
def test_equal_swing_saving_rejects_bad_swings(swings):
    on = split(0.30, 0.05, 0.03)
    off = split(0.40, 0.05, 0.0)
    with pytest.raises(MeasureError):
        driver.equal_swing_saving(on, off, off, *swings)


def test_equal_swing_saving_rejects_missing_or_garbled_energy():
    on = split(0.30, 0.05, 0.03)
    off = split(0.40, 0.05, 0.0)
    partial = dict(off)
    del partial["load"]
    with pytest.raises(MeasureError):
        driver.equal_swing_saving(on, partial, off, 1.0, 1.0, 1.0)
    with pytest.raises(MeasureError):
        driver.equal_swing_saving(on, off, split(float("nan"), 0.05, 0.0), 1.0, 1.0, 1.0)
    with pytest.raises(MeasureError):
        driver.equal_swing_saving(on, split(0.0, 0.05, 0.0), off, 1.0, 1.0, 1.0)


# ----------------------------------------------------------------------------
# recpulse against the saving
# ----------------------------------------------------------------------------

def test_recpulse_share_known_answer_and_sign():
    extra, share = driver.recpulse_share(split(0.3, 0.05, 0.03, 0.343),
                                         split(0.4, 0.05, 0.0, 0.204), 0.0293)
    assert extra == pytest.approx(0.139)
    assert share == pytest.approx(0.139 / 0.0293)
    extra, share = driver.recpulse_share(split(0.3, 0.05, 0.03, 0.20),
                                         split(0.4, 0.05, 0.0, 0.21), 0.05)
    assert extra == pytest.approx(-0.01)
    assert share == pytest.approx(-0.2)


def test_recpulse_share_needs_a_saving():
    with pytest.raises(MeasureError):
        driver.recpulse_share(split(0.3, 0.05, 0.03), split(0.4, 0.05, 0.0), -0.01)
    with pytest.raises(MeasureError):
        driver.recpulse_share(split(0.3, 0.05, 0.03, float("nan")), split(0.4, 0.05, 0.0), 0.05)


# ----------------------------------------------------------------------------
# Far-pad swing
# ----------------------------------------------------------------------------

def test_far_swing_known_answer():
    bits = measure.prbs7(40)
    t, v = far_wave(bits, high=1.05, low=0.15)
    assert driver.far_swing(t, v, 0.6, 0.0, bits, UI) == pytest.approx(0.90, abs=1e-6)


def test_far_swing_takes_each_level_apart():
    bits = measure.prbs7(40)
    t, v = far_wave(bits, high=1.0, low=0.1)
    # a pad that overshoots on falls only lowers the low level
    assert driver.far_swing(t, v, 0.6, 0.0, bits, UI) == pytest.approx(0.9, abs=1e-6)
    t, v = far_wave(bits, high=1.1, low=0.4)
    assert driver.far_swing(t, v, 0.6, 0.0, bits, UI) == pytest.approx(0.7, abs=1e-6)


def test_far_swing_against_the_data_fails():
    bits = measure.prbs7(40)
    t, v = far_wave([1 - bit for bit in bits], high=1.0, low=0.2)
    with pytest.raises(MeasureError):
        driver.far_swing(t, v, 0.6, 0.0, bits, UI)


def test_far_swing_bad_input_fails():
    bits = measure.prbs7(40)
    t, v = far_wave(bits, high=1.0, low=0.2)
    with pytest.raises(MeasureError):
        driver.far_swing(t, v, 0.6, 0.0, [1] * 40, UI)
    with pytest.raises(MeasureError):
        driver.far_swing(t, v, 0.6, 0.0, bits + [0, 1, 0, 1, 0], UI)
    v[50] = np.inf
    with pytest.raises(MeasureError):
        driver.far_swing(t, v, 0.6, 0.0, bits, UI)


# ----------------------------------------------------------------------------
# Eye opening and offsets
# ----------------------------------------------------------------------------

def test_eye_opening_known_answer():
    bits = measure.prbs7(60)
    t, v = far_wave(bits, high=1.0, low=0.2, delay_ui=0.3)
    eye = measure.eye_opening(t, v, 0.6, UI, 0.0, bits[5:50], span=(4.5, 7.5))
    # crossings half way through each 0.5 UI ramp
    assert eye["width_ui"] == pytest.approx(1.0, abs=0.01)
    assert eye["vertical_v"] == pytest.approx(0.8, abs=1e-3)
    assert driver.far_swing(t, v, 0.6, 0.0, bits, UI) == pytest.approx(0.8, abs=1e-6)


def test_eye_opening_agrees_with_eye_width():
    bits = measure.prbs7(60)
    t, v = far_wave(bits, high=1.0, low=0.2, delay_ui=0.3)
    v = v + 0.15 * np.sin(2 * np.pi * t / (3.3 * UI))
    for level in (0.45, 0.6, 0.75):
        eye = measure.eye_opening(t, v, level, UI, 0.0, bits[5:50], span=(4.5, 7.5))
        assert eye["width_ui"] == measure.eye_width(t, v, level, UI, 0.0, bits[5:50],
                                                    span=(4.5, 7.5))
    assert 0.4 < eye["vertical_v"] < 0.8


def test_eye_opening_of_a_closed_eye_is_negative():
    bits = measure.prbs7(60)
    t, v = far_wave(bits, high=0.5, low=0.3)
    eye = measure.eye_opening(t, v, 0.6, UI, 0.0, bits[5:50], span=(4.5, 7.5))
    assert eye["width_ui"] == 0
    assert eye["vertical_v"] == pytest.approx(0.2, abs=1e-3)
    inverted = measure.eye_opening(t, 0.8 - v, 0.4, UI, 0.0, bits[5:50], span=(4.5, 7.5))
    assert inverted["width_ui"] == 0
    assert inverted["vertical_v"] < 0


def test_eye_opening_bad_input_fails():
    bits = measure.prbs7(60)
    t, v = far_wave(bits[:50], high=1.0, low=0.2)
    with pytest.raises(MeasureError):
        measure.eye_opening(t, v, 0.6, UI, 0.0, [1] * 40, span=(4.5, 7.5))
    with pytest.raises(MeasureError):
        measure.eye_opening(t, v, 0.6, UI, 0.0, bits[5:60], span=(4.5, 7.5))
    v[10] = np.nan
    with pytest.raises(MeasureError):
        measure.eye_opening(t, v, 0.6, UI, 0.0, bits[5:50], span=(4.5, 7.5))


def test_worst_offset_either_order():
    assert driver.worst_offset([0.62, 0.55], 0.6) == pytest.approx(0.05)
    assert driver.worst_offset([0.55, 0.62], 0.6) == pytest.approx(0.05)
    assert driver.worst_offset([0.70, 0.55], 0.6) == pytest.approx(0.10)
    with pytest.raises(MeasureError):
        driver.worst_offset([], 0.6)
    with pytest.raises(MeasureError):
        driver.worst_offset([0.6, float("nan")], 0.6)


def test_worst_duty_error_either_order():
    assert driver.worst_duty_error([(790e-12, 772e-12), (780e-12, 783e-12)]) == \
        pytest.approx(18e-12)
    assert driver.worst_duty_error([(780e-12, 783e-12), (772e-12, 790e-12)]) == \
        pytest.approx(18e-12)
    with pytest.raises(MeasureError):
        driver.worst_duty_error([])
    with pytest.raises(MeasureError):
        driver.worst_duty_error([(780e-12, float("nan"))])


# ----------------------------------------------------------------------------
# Latency from the launching boundary to the far pad
# ----------------------------------------------------------------------------

def test_bit_latency_known_answer():
    bits = measure.prbs7(40)
    t, v = far_wave(bits, 1.0, 0.1, delay_ui=0.3)
    # the ramp of half a UI crosses the middle a quarter UI after it starts
    assert driver.bit_latency(t, v, 0.55, 0.0, bits, UI) == pytest.approx(0.55 * UI, abs=2e-12)


def test_bit_latency_follows_a_later_pad():
    bits = measure.prbs7(40)
    t, v = far_wave(bits, 1.0, 0.1, delay_ui=1.3)
    assert driver.bit_latency(t, v, 0.55, 0.0, bits, UI, reach=3.0) == pytest.approx(1.55 * UI, abs=2e-12)


def test_far_swing_about_a_late_crossing():
    # a pad 1.3 UI later than the known-answer case gives the same swing
    bits = measure.prbs7(40)
    t, v = far_wave(bits, 1.0, 0.1, delay_ui=1.6)
    assert driver.far_swing(t, v, 0.55, 0.0, bits, UI, reach=3.0) == pytest.approx(0.9, abs=1e-6)
    with pytest.raises(MeasureError):
        driver.far_swing(t, v, 0.55, 0.0, bits, UI, reach=1.5)


def test_bit_latency_against_the_data_fails():
    bits = measure.prbs7(40)
    t, v = far_wave([1 - bit for bit in bits], 1.0, 0.1)
    with pytest.raises(MeasureError):
        driver.bit_latency(t, v, 0.55, 0.0, bits, UI, reach=0.9)


def test_bit_latency_bad_input_fails():
    bits = measure.prbs7(40)
    t, v = far_wave(bits, 1.0, 0.1)
    with pytest.raises(MeasureError):
        driver.bit_latency(t, v, 0.55, 0.0, [1] * 40, UI)
    with pytest.raises(MeasureError):
        driver.bit_latency(t, v, 0.55, 0.0, bits + [0, 1, 0, 1, 0, 1], UI)
    with pytest.raises(MeasureError):
        driver.bit_latency(t, np.full_like(v, 0.1), 0.55, 0.0, bits, UI)
