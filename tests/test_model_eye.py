# ============================================================================
# test_model_eye.py        Model eye width against the lane
# ============================================================================

import pytest

from isocharge import lane
from isocharge.measure import MeasureError


# ----------------------------------------------------------------------------
# Eye width of the model against the lane
# ----------------------------------------------------------------------------

def test_eye_error_known_answer():
    assert lane.model_eye_error_pct(0.80, 0.85) == pytest.approx(100 * 0.05 / 0.85)


@pytest.mark.parametrize("model_eye", [0.80, 0.90])
def test_eye_error_is_the_same_above_and_below(model_eye):
    assert lane.model_eye_error_pct(model_eye, 0.85) == pytest.approx(5.882, abs=1e-3)


def test_eye_error_is_taken_over_the_lane_eye():
    # dividing by the model's eye, or swapping the two, doubles this one
    assert lane.model_eye_error_pct(0.5, 1.0) == pytest.approx(50.0)
    assert lane.model_eye_error_pct(1.0, 0.5) == pytest.approx(100.0)


def test_closed_model_eye_is_a_full_error():
    assert lane.model_eye_error_pct(0.0, 0.6) == pytest.approx(100.0)


@pytest.mark.parametrize("model_eye, lane_eye", [
    (None, 0.85), (0.8, None), (float("nan"), 0.85), (0.8, float("inf")), ("wide", 0.85),
    (-0.1, 0.85), (0.8, 0.0)])
def test_eye_error_refuses_a_missing_or_garbled_eye(model_eye, lane_eye):
    with pytest.raises(MeasureError):
        lane.model_eye_error_pct(model_eye, lane_eye)
