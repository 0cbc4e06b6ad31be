# ============================================================================
# test_lane_choice.py      Delay-code choice of the lane bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane                                                       # noqa: E402
from isocharge.spice import SimulationError                       # noqa: E402

UI = lane.UI


def test_code_lands_mid_eye():
    codes = np.array([0, 16, 32])
    delays = np.array([700e-12, 1000e-12, 1300e-12])
    code, _, target = lane.choose_delay_code(codes, delays, 20e-12)
    assert target == pytest.approx(20e-12 + 1.5 * UI)
    assert code == round((target - 700e-12) / (600e-12 / 32))


@pytest.mark.parametrize("skew,expected", [(0.0, 0), (0.3 * UI, 12)])
def test_nearest_phase_wins(skew, expected):
    codes = np.array([0, 32])
    delays = np.array([0.5 * UI, 0.5 * UI + 32 * 0.025 * UI])
    code, _, _ = lane.choose_delay_code(codes, delays, skew)
    assert code == expected


def test_non_monotonic_delay_fails():
    with pytest.raises(SimulationError):
        lane.choose_delay_code(np.array([0, 16, 32]), np.array([700e-12, 690e-12, 900e-12]), 0.0)
