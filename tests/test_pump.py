# ------------------------------------------------------------------------------------------------
# test_pump.py   Oscillator gain of the pump bench
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

import pump
from todlc_sim import BenchError


def curve(gains):
    out = {}
    for band, gain in gains.items():
        for v in (-0.35, 0.0, 0.35):
            out[(band, v)] = 5e9 + gain * v
    return out


def test_worst_gain_in_both_orders():
    assert pump.worst_gain(curve({0: 120e6, 15: 180e6})) == pytest.approx(180e6)
    assert pump.worst_gain(curve({0: 180e6, 15: 120e6})) == pytest.approx(180e6)


def test_worst_gain_sees_a_steep_segment():
    c = curve({0: 150e6})
    c[(0, 0.35)] += 0.35 * 100e6
    assert pump.worst_gain(c) == pytest.approx(250e6)


def test_falling_band_fails():
    with pytest.raises(BenchError):
        pump.worst_gain(curve({0: -150e6}))


def test_linear_oscillator_reaches_the_target_at_the_lock_point():
    coef = pump.linear_oscillator(150e6, 0.35)
    assert np.polyval(coef[::-1], 0.35) == pytest.approx(5e9)
    assert np.polyval(coef[::-1], 0.0) == pytest.approx(5e9 - 52.5e6)
