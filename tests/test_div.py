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
    figures, _ = div.judge(runs, VDD)
    assert figures["ratio_min"] == 31
    assert figures["ratio_max"] == 33
    assert figures["fmax_ok"] == 0
    assert figures["swing_min_v"] == pytest.approx(0.22, abs=1e-9)


def test_clean_chain_figures():
    runs = {ghz: table(ghz) for ghz in div.FREQUENCIES_GHZ}
    figures, _ = div.judge(runs, VDD)
    assert figures["fmax_ok"] == 1
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.5)
    assert figures["power_mw"] == pytest.approx(5.4, rel=1e-3)
    assert figures["swing_min_v"] == pytest.approx(0.3, abs=1e-9)


def test_uneven_duty_is_read_the_right_way_round():
    runs = {ghz: table(ghz) for ghz in div.FREQUENCIES_GHZ}
    w = runs[5.0]
    w["div"] = square(w["time"], 6.4e-9, delay=0.1e-9, high=VDD, low=0.0, duty=0.3)
    figures, _ = div.judge(runs, VDD)
    assert figures["duty_pct"] == pytest.approx(30.0, abs=0.5)


def test_missing_fast_run_fails():
    with pytest.raises(sim.BenchError):
        div.judge({5.0: table(5.0), 4.0: table(4.0)}, VDD)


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
