# ------------------------------------------------------------------------------------------------
# test_outbuf.py   Output buffer measurements against known answers
# ------------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import outbuf as ob
import todlc_sim as sim
from todlc_sim import BenchError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
STEP = 0.5e-12
PERIOD = 200e-12


def clock(t, period, duty, delay=10e-12, edge=30e-12):
    """Trapezoid clock with linear edges, its high time at mid level duty * period."""
    phase = np.mod(t - delay, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - duty * period) / edge, 0, 1)
    return VDD * (up - down)


def pair(duty, cycles=12, period=PERIOD):
    t = np.arange(0, cycles * period, STEP)
    cko = clock(t, period, duty)
    ckob = clock(t, period, 1 - duty, delay=10e-12 + duty * period)
    idd = np.full_like(t, -2e-3)
    return t, cko, ckob, idd


# ------------------------------------------------------------------------------------------------
# Duty, frequency, edges and power
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("duty", [0.40, 0.55])
def test_duty_of_known_clock(duty):
    result = ob.measure(*pair(duty), VDD, PERIOD, 0.0)
    assert result["duty"] == pytest.approx(duty, abs=2e-3)


def test_frequency_and_power():
    result = ob.measure(*pair(0.5), VDD, PERIOD, 0.0)
    assert result["freq"] == pytest.approx(5e9, rel=1e-3)
    assert result["power"] == pytest.approx(3.6e-3, rel=1e-3)


def test_rise_time_of_linear_edge():
    t, cko, ckob, idd = pair(0.5)
    assert ob.rise_time(t, cko, VDD) == pytest.approx(0.8 * 30e-12, rel=0.02)


def test_pulse_stimulus_duty_and_levels():
    text = ob.clock_pwl(VDD, False, PERIOD, 0.52)
    values = [float(x) for x in text[4:-1].split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    assert v[0] == pytest.approx(VDD - ob.SWING / 2)
    assert v.max() == pytest.approx(VDD) and v.min() == pytest.approx(VDD - ob.SWING)
    assert sim.duty_cycle(t, v, VDD - ob.SWING / 2) == pytest.approx(0.52, abs=1e-3)


def test_inverted_stimulus_is_complement():
    plain = ob.clock_pwl(VDD, False, PERIOD, 0.5)[4:-1].split()
    inverted = ob.clock_pwl(VDD, True, PERIOD, 0.5)[4:-1].split()
    high = np.array([float(x) for x in plain[1::2]])
    low = np.array([float(x) for x in inverted[1::2]])
    assert np.allclose(high + low, 2 * VDD - ob.SWING)


def test_corner_bias_reaches_the_deck():
    text = ob.deck(VDD, ob.ibout_amps("ssrlow"))
    sources = [line for line in text.splitlines() if line.startswith("ibout_")]
    assert len(sources) == len(ob.CASES)
    assert all(float(line.split()[-1]) == pytest.approx(85.4e-6) for line in sources)


@pytest.mark.parametrize("low, high", [("sscold", "ssrlow"), ("ffrhigh", "ffhot")])
def test_corner_bias_in_order(low, high):
    assert ob.ibout_amps(low) < ob.ibout_amps("tt") < ob.ibout_amps(high)


def test_every_corner_has_a_bias():
    assert set(ob.IBOUT_UA) == set(sim.CORNERS)


# ------------------------------------------------------------------------------------------------
# Faults that must fail
# ------------------------------------------------------------------------------------------------
def test_swapped_outputs_are_caught():
    t, cko, ckob, idd = pair(0.5)
    with pytest.raises(BenchError):
        ob.measure(t, cko, cko.copy(), idd, VDD, PERIOD, 0.0)


def test_missing_edges_fail():
    t, cko, ckob, idd = pair(0.5)
    gap = (t > 800e-12) & (t < 1200e-12)
    cko[gap] = 0.0
    ckob[gap] = VDD
    with pytest.raises(BenchError):
        ob.measure(t, cko, ckob, idd, VDD, PERIOD, 0.0)


def test_wrong_rate_fails():
    t, cko, ckob, idd = pair(0.5, period=2 * PERIOD, cycles=6)
    with pytest.raises(BenchError):
        ob.measure(t, cko, ckob, idd, VDD, PERIOD, 0.0)


def test_partial_swing_fails():
    t, cko, ckob, idd = pair(0.5)
    with pytest.raises(BenchError):
        ob.measure(t, 0.5 * cko + 0.4, ckob, idd, VDD, PERIOD, 0.0)


def test_garbled_table_fails():
    with pytest.raises(BenchError):
        sim.read_table(CASES / "outbuf_garbled.txt", ["cko", "ckob"])


def test_missing_table_fails():
    with pytest.raises(BenchError):
        sim.read_table(CASES / "outbuf_absent.txt", ob.VECTORS)


def test_unknown_corner_bias_fails():
    with pytest.raises(BenchError):
        ob.ibout_amps("fs")


def test_window_after_end_fails():
    with pytest.raises(BenchError):
        ob.measure(*pair(0.5), VDD, PERIOD, 1e-6)
