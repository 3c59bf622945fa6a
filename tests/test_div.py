# ------------------------------------------------------------------------------------------------
# test_div.py   Measurement checks for the divider chain testbench
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import div  # noqa: E402
import todlc_sim as sim  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8


# ------------------------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------------------------
def square(t, period, delay=0.0, high=1.0, low=-1.0, duty=0.5):
    phase = np.mod(t - delay, period) / period
    return np.where(phase < duty, high, low)


def chain(ratio=32, cycles=5, input_period=0.2e-9, settle=div.SETTLE_S, steps=20):
    """An input clock and a DIV square wave that rises once every ratio input cycles."""
    stop = settle + (cycles + 1.5) * ratio * input_period
    t = np.arange(0.0, stop, input_period / steps)
    clock = square(t, input_period, delay=input_period / 4)
    divided = square(t, ratio * input_period, delay=input_period / 2, high=VDD, low=0.0)
    return t, clock, divided


def table(ghz, ratio=32, swing1=0.4, swing2=0.3):
    period = 1e-9 / ghz
    t, clock, divided = chain(ratio, input_period=period)
    half1 = square(t, 2 * period, high=swing1 / 2, low=-swing1 / 2)
    half2 = square(t, 4 * period, high=swing2 / 2, low=-swing2 / 2)
    return {"time": t, "inp": 1.6 + clock / 10, "inn": 1.6 - clock / 10,
            "o1p": 1.6 + half1, "o1n": 1.6 - half1, "o2p": 1.6 + half2, "o2n": 1.6 - half2,
            "div": divided, "idd": np.full(t.size, 3e-3)}


def held_chain(delays, ratio=32, input_period=0.2e-9, hold_s=10e-9, every=40e-9, first=22e-9,
               steps=20):
    """A chain held low from each rise of HOLD, whose DIV rises delays[k] after the k-th fall."""
    falls = [first + k * every + hold_s for k in range(len(delays))]
    stop = falls[-1] + 28e-9
    t = np.arange(0.0, stop, input_period / steps)
    clock = square(t, input_period, delay=input_period / 4)
    divided = square(t, ratio * input_period, delay=input_period / 2, high=VDD, low=0.0)
    hold = np.zeros_like(t)
    for k, (fall, delay) in enumerate(zip(falls, delays)):
        rise = fall - hold_s
        hold[(t >= rise) & (t < fall)] = VDD
        end = falls[k + 1] - hold_s if k + 1 < len(falls) else stop
        later = t >= rise
        held = later & (t < fall)
        free = (t >= fall) & (t < end)
        divided[held] = 0.0
        divided[free] = square(t[free], ratio * input_period, delay=fall + delay, high=VDD, low=0.0)
    return t, clock, divided, hold


def hold_table(delays, ratio=32):
    t, clock, divided, hold = held_chain(delays, ratio=ratio)
    flat = np.full(t.size, 1.6)
    return {"time": t, "inp": 1.6 + clock / 10, "inn": 1.6 - clock / 10, "o1p": flat, "o1n": flat,
            "o2p": flat, "o2n": flat, "div": divided, "idd": np.full(t.size, 3e-3), "hold": hold}


# ------------------------------------------------------------------------------------------------
# Cycle count
# ------------------------------------------------------------------------------------------------
def test_known_ratio_is_counted():
    t, clock, divided = chain(ratio=32)
    counts = div.cycles_per_div(t, clock, divided, VDD / 2, div.SETTLE_S)
    assert counts.size >= 5
    assert np.all(counts == 32)


def test_half_ratio_is_not_mistaken():
    t, clock, divided = chain(ratio=16, cycles=10)
    assert np.all(div.cycles_per_div(t, clock, divided, VDD / 2, div.SETTLE_S) == 16)


def test_one_missing_input_edge_shows():
    t, clock, divided = chain(ratio=32)
    marks = sim.crossings(t, divided, VDD / 2, "rise")
    marks = marks[marks >= div.SETTLE_S]
    edges = sim.crossings(t, clock, 0.0, "rise")
    lost = edges[(edges > marks[1]) & (edges < marks[2])][10]
    clock = np.where((t > lost - 0.01e-9) & (t < lost + 0.11e-9), -1.0, clock)
    counts = div.cycles_per_div(t, clock, divided, VDD / 2, div.SETTLE_S)
    assert counts.min() == 31
    assert counts.max() == 32


def test_too_few_div_edges_fail():
    t, clock, divided = chain(ratio=32)
    with pytest.raises(sim.BenchError):
        div.cycles_per_div(t, clock, np.zeros_like(divided), VDD / 2, div.SETTLE_S)


# ------------------------------------------------------------------------------------------------
# Worst over runs
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(5.0, 6.2, 4.0), (4.0, 6.2, 5.0)])
def test_worst_ratio_and_swing_in_both_orders(order):
    given = {5.0: table(5.0, swing1=0.45, swing2=0.31), 6.2: table(6.2, ratio=33, swing2=0.22),
             4.0: table(4.0, ratio=31, swing1=0.5)}
    runs = {ghz: given[ghz] for ghz in order}
    figures, _ = div.judge(runs, VDD, hold_table([1.0e-9]))
    assert figures["ratio_min"] == 31
    assert figures["ratio_max"] == 33
    assert figures["fmax_ok"] == 0
    assert figures["swing_min_v"] == pytest.approx(0.22, abs=1e-9)


def test_clean_chain_figures():
    runs = {ghz: table(ghz) for ghz in div.FREQUENCIES_GHZ}
    figures, _ = div.judge(runs, VDD, hold_table([1.0e-9]))
    assert figures["fmax_ok"] == 1
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.5)
    assert figures["power_mw"] == pytest.approx(5.4, rel=1e-3)
    assert figures["swing_min_v"] == pytest.approx(0.3, abs=1e-9)


def test_uneven_duty_is_read_the_right_way_round():
    runs = {ghz: table(ghz) for ghz in div.FREQUENCIES_GHZ}
    w = runs[5.0]
    w["div"] = square(w["time"], 6.4e-9, delay=0.1e-9, high=VDD, low=0.0, duty=0.3)
    figures, _ = div.judge(runs, VDD, hold_table([1.0e-9]))
    assert figures["duty_pct"] == pytest.approx(30.0, abs=0.5)


def test_missing_fast_run_fails():
    with pytest.raises(sim.BenchError):
        div.judge({5.0: table(5.0), 4.0: table(4.0)}, VDD, hold_table([1.0e-9]))


def test_missing_hold_run_fails():
    with pytest.raises(sim.BenchError):
        div.judge({ghz: table(ghz) for ghz in div.FREQUENCIES_GHZ}, VDD)


# ------------------------------------------------------------------------------------------------
# Hold and release
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("delays", [[1.2e-9, 1.5e-9, 2.4e-9, 1.3e-9], [2.4e-9, 1.3e-9, 1.5e-9, 1.2e-9]])
def test_release_delays_in_both_orders(delays):
    t, clock, divided, hold = held_chain(delays)
    found, counts = div.hold_release(t, clock, divided, hold, VDD)
    assert found.max() == pytest.approx(2.4e-9, abs=20e-12)
    assert found.min() == pytest.approx(1.2e-9, abs=20e-12)
    assert counts.size >= 12
    assert np.all(counts == 32)


def test_release_delay_is_not_read_from_the_rise():
    t, clock, divided, hold = held_chain([0.5e-9, 0.5e-9])
    found, _ = div.hold_release(t, clock, divided, hold, VDD)
    assert np.all(found < 1e-9)


def test_wrong_count_after_release_reaches_the_ratio():
    runs = {ghz: table(ghz) for ghz in div.FREQUENCIES_GHZ}
    figures, counts = div.judge(runs, VDD, hold_table([1.0e-9, 1.4e-9], ratio=31))
    assert figures["ratio_min"] == 31
    assert figures["ratio_max"] == 32
    assert figures["release_ns"] == pytest.approx(1.4, abs=0.02)
    assert np.all(counts["hold"] == 31)


def test_div_pulse_while_held_fails():
    t, clock, divided, hold = held_chain([1.0e-9, 1.0e-9])
    glitch = (t > 30e-9) & (t < 30.3e-9)
    divided = np.where(glitch, VDD, divided)
    with pytest.raises(sim.BenchError):
        div.hold_release(t, clock, divided, hold, VDD)


def test_hold_that_never_falls_fails():
    t, clock, divided, hold = held_chain([1.0e-9])
    with pytest.raises(sim.BenchError):
        div.hold_release(t, clock, divided, np.where(t > 22e-9, VDD, 0.0), VDD)


def test_no_div_after_release_fails():
    t, clock, divided, hold = held_chain([1.0e-9])
    with pytest.raises(sim.BenchError):
        div.hold_release(t, clock, np.where(t > 30e-9, 0.0, divided), hold, VDD)


# ------------------------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------------------------
def test_garbled_table_fails():
    with pytest.raises(sim.BenchError):
        sim.read_table(CASES / "div_garbled.txt", div.VECTORS)


def test_short_table_fails():
    with pytest.raises(sim.BenchError):
        sim.read_table(CASES / "div_short.txt", div.VECTORS)


def test_missing_table_fails():
    with pytest.raises(sim.BenchError):
        sim.read_table(CASES / "div_absent.txt", div.VECTORS)
