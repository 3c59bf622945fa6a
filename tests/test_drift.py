# ------------------------------------------------------------------------------------------------
# test_drift.py   Control voltage needed as a band drifts
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

import drift
from todlc_sim import BenchError


def band(f0, kvco):
    return np.array([f0, kvco, 0.0, 0.0])


def test_inside_the_range():
    assert drift.required_vd(band(4.97e9, 150e6)) == pytest.approx(0.2, abs=1e-3)


def test_beyond_the_top_of_the_range():
    assert drift.required_vd(band(4.92e9, 150e6)) == pytest.approx(0.5333, abs=1e-3)


def test_beyond_the_bottom_of_the_range():
    assert drift.required_vd(band(5.09e9, 150e6)) == pytest.approx(-0.6, abs=1e-3)


def test_falling_band_fails():
    with pytest.raises(BenchError):
        drift.required_vd(band(5.2e9, -150e6))


# ------------------------------------------------------------------------------------------------
# Placement over one band step
# ------------------------------------------------------------------------------------------------
def test_placements_span_half_of_each_step_and_one_count():
    targets = drift.placements(5.00e9, below=4.94e9, above=5.08e9, count=10e6, points=5)
    assert targets[0] == pytest.approx(5.00e9 - 30e6 - 10e6)
    assert targets[-1] == pytest.approx(5.00e9 + 40e6 + 10e6)
    assert len(targets) == 5
    assert np.all(np.diff(targets) > 0)


@pytest.mark.parametrize("side", ["below", "above"])
def test_end_band_mirrors_its_one_step(side):
    neighbour = {"below": 4.94e9} if side == "below" else {"above": 5.06e9}
    targets = drift.placements(5.00e9, count=10e6, **neighbour)
    assert targets[0] == pytest.approx(5.00e9 - 40e6)
    assert targets[-1] == pytest.approx(5.00e9 + 40e6)


def test_placements_without_a_neighbour_fail():
    with pytest.raises(BenchError):
        drift.placements(5.00e9)


def test_placements_with_a_neighbour_on_the_wrong_side_fail():
    with pytest.raises(BenchError):
        drift.placements(5.00e9, below=5.02e9, above=5.06e9)


def test_worst_placement_is_taken_not_the_middle():
    # 150 MHz/V straight band, middle at 5.0 GHz, targets 40 MHz either side
    coef = band(5.00e9, 150e6)
    assert drift.worst_vd(coef, [5.00e9]) == pytest.approx(0.0, abs=1e-3)
    assert drift.worst_vd(coef, [4.96e9, 5.00e9, 5.03e9]) == pytest.approx(0.2667, abs=1e-3)
    assert drift.worst_vd(coef, [4.97e9, 5.00e9, 5.04e9]) == pytest.approx(0.2667, abs=1e-3)


def test_worst_placement_beyond_the_range():
    coef = band(5.00e9, 100e6)
    assert drift.worst_vd(coef, [4.95e9, 5.05e9]) == pytest.approx(0.5, abs=1e-3)


def test_no_target_fails():
    with pytest.raises(BenchError):
        drift.worst_vd(band(5.00e9, 150e6), [])


# ------------------------------------------------------------------------------------------------
# Shift of the band's middle
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("f0, sign", [(4.98e9, -1), (5.03e9, 1)])
def test_middle_shift_is_signed_in_hertz(f0, sign):
    assert drift.middle_shift(band(f0, 200e6), 5.0e9) == pytest.approx(sign * abs(f0 - 5.0e9))


@pytest.mark.parametrize("middle", [0.0, float("nan")])
def test_middle_shift_refuses_a_missing_middle(middle):
    with pytest.raises(BenchError):
        drift.middle_shift(band(5.0e9, 200e6), middle)
