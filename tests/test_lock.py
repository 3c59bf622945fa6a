# ------------------------------------------------------------------------------------------------
# test_lock.py   Band choice and lock point of the settling run
# ------------------------------------------------------------------------------------------------
import pytest

import lock
from todlc_sim import BenchError


def bands(start, step):
    return lambda b: start + step * b


# ------------------------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------------------------
def test_lower_neighbour_kept_when_nearer():
    assert lock.search_band(bands(4.60e9, 56e6)) == 7


def test_upper_neighbour_kept_when_nearer():
    assert lock.search_band(bands(4.65e9, 56e6)) == 6


def test_band_one_count_below_target_is_kept():
    # the band just under the target by 1 MHz wins over the one 54 MHz above
    freq = bands(5.0e9 - 1e6 - 9 * 55e6, 55e6)
    assert lock.search_band(freq) == 9


def test_search_stays_inside_the_bank():
    assert lock.search_band(bands(3.0e9, 10e6)) == 15
    assert lock.search_band(bands(6.0e9, 10e6)) == 0


# ------------------------------------------------------------------------------------------------
# Fit and lock point
# ------------------------------------------------------------------------------------------------
def curve(band, f0, kvco):
    return {(band, v): f0 + kvco * v for v in (-0.4, -0.2, 0.0, 0.2, 0.4)}


def test_lock_point_of_a_linear_band():
    coef = lock.fit_band(curve(5, 4.97e9, 150e6), 5)
    assert coef[1] == pytest.approx(150e6, rel=1e-6)
    assert lock.lock_point(coef) == pytest.approx(0.2, abs=1e-3)


def test_lock_point_sign_follows_the_band():
    coef = lock.fit_band(curve(5, 5.03e9, 150e6), 5)
    assert lock.lock_point(coef) == pytest.approx(-0.2, abs=1e-3)


def test_band_that_cannot_reach_the_target_fails():
    coef = lock.fit_band(curve(5, 4.80e9, 150e6), 5)
    with pytest.raises(BenchError):
        lock.lock_point(coef)


def test_falling_curve_fails():
    coef = lock.fit_band(curve(5, 5.0e9, -150e6), 5)
    with pytest.raises(BenchError):
        lock.lock_point(coef)


def test_too_few_points_fail():
    few = {(5, v): 5e9 for v in (-0.4, 0.0, 0.4)}
    with pytest.raises(BenchError):
        lock.fit_band(few, 5)


# ------------------------------------------------------------------------------------------------
# Oscillator points kept for the model
# ------------------------------------------------------------------------------------------------
def test_search_enters_each_band_once(monkeypatch):
    runs = []

    def curve(bands, vds, wd):
        runs.append((tuple(bands), tuple(vds)))
        return {(b, v): 4.60e9 + 56e6 * b + 150e6 * v for b in bands for v in vds}

    monkeypatch.setattr(lock, "tuning_curve", curve)
    table = {}
    freq = lock.centre_frequency("unused", table)
    assert lock.search_band(freq) == 7
    assert freq(7) == pytest.approx(4.60e9 + 7 * 56e6)
    assert len(runs) == len(set(runs)) == len(table)
    assert all(vds == (0.0,) for _, vds in runs)
    assert set(table) == {(bands[0], 0.0) for bands, _ in runs}
