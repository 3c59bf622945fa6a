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
