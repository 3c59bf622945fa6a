# ------------------------------------------------------------------------------------------------
# test_fullloop.py   Counts, signs and power of the transistor loop runs
# ------------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import closedloop as cl
import fullloop as fl
import inlock
from todlc_sim import BenchError

STEP = 2e-12


def oscillator(cycles_per_div=32, div_cycles=4):
    t = np.arange(0, div_cycles * cl.TREF, STEP)
    fosc = cycles_per_div * cl.FREF
    p = 0.2 * np.sin(2 * np.pi * fosc * t + 0.3)
    div = np.where(np.mod(t * cl.FREF + 0.75, 1.0) < 0.5, 1.8, 0.0)
    return t, p, -p, div


# ------------------------------------------------------------------------------------------------
# Controls and placement
# ------------------------------------------------------------------------------------------------
def test_band_bits_are_binary_with_b0_lowest():
    assert fl.band_bits(9, 1.8) == {"b0": 1.8, "b1": 0.0, "b2": 0.0, "b3": 1.8}
    assert fl.band_bits(6, 1.8) == {"b0": 0.0, "b1": 1.8, "b2": 1.8, "b3": 0.0}


def test_band_outside_the_bank_fails():
    with pytest.raises(BenchError):
        fl.band_bits(16, 1.8)


def test_reference_leads_a_late_divider():
    ramp = fl.RAMP / 2
    assert fl.reference_delay(20e-9, 200e-12, 0.0) == pytest.approx(19.8e-9 - ramp)
    assert fl.reference_delay(20e-9, -200e-12, 0.0) == pytest.approx(20.2e-9 - ramp)


def test_reference_buffer_delay_is_taken_off():
    assert fl.reference_delay(20e-9, 100e-12, 130e-12) == pytest.approx(19.77e-9 - fl.RAMP / 2)


# ------------------------------------------------------------------------------------------------
# Cycle count
# ------------------------------------------------------------------------------------------------
def test_thirty_two_cycles_per_divider_cycle():
    t, p, n, div = oscillator(32)
    _, counts = fl.cycle_counts(t, p, n, div, 0.9)
    assert np.all(counts == 32)


def test_wrong_ratio_is_counted():
    t, p, n, div = oscillator(31)
    _, counts = fl.cycle_counts(t, p, n, div, 0.9)
    assert np.all(counts == 31)


def test_swallowed_divider_edge_doubles_a_count():
    t, p, n, div = oscillator(32, div_cycles=5)
    gap = (t > 1.5 * cl.TREF) & (t < 2.5 * cl.TREF)
    div[gap] = 1.8
    _, counts = fl.cycle_counts(t, p, n, div, 0.9)
    assert counts.max() == 64


def test_no_divider_edge_fails():
    t, p, n, _ = oscillator()
    with pytest.raises(BenchError):
        fl.cycle_counts(t, p, n, np.zeros_like(t), 0.9)


# ------------------------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------------------------
def test_power_from_the_source_current():
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, -10e-3)
    assert fl.supply_power(t, current, 1.8, 0, 10e-9) == pytest.approx(18e-3)
    assert fl.supply_power(t, 2 * current, 1.8, 0, 10e-9) == pytest.approx(36e-3)


def test_power_over_too_short_a_window_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(BenchError):
        fl.supply_power(t, np.zeros_like(t), 1.8, 0, 1e-9)


# ------------------------------------------------------------------------------------------------
# Correction sign
# ------------------------------------------------------------------------------------------------
def stepped_control(step_low, step_high, cycles=10):
    """Vd steps at each reference edge by the step of the chop phase then in force.

    CH toggles 1.5 ns after each edge, as the detector does.
    """
    t = np.arange(0, cycles * cl.TREF, 10e-12)
    edges = (np.arange(1, cycles - 1) + 0.5) * cl.TREF
    toggles = edges + 1.5e-9
    ch_high = np.searchsorted(toggles, t) % 2 == 1
    vd = np.zeros_like(t)
    for k, e in enumerate(edges):
        high_then = k % 2 == 1
        vd[t >= e] += step_high if high_then else step_low
    return t, vd, np.where(ch_high, 1.8, 0.0), edges


def test_rising_control_in_both_phases_is_right():
    t, vd, ch, edges = stepped_control(+4e-4, +3e-4)
    steps, phases = inlock.correction_signs(t, vd, ch, edges, 0.9)
    assert inlock.sign_ok(steps, phases, +1) == 1
    assert inlock.sign_ok(steps, phases, -1) == 0


def test_wrong_sign_in_one_chop_phase_is_caught():
    t, vd, ch, edges = stepped_control(+4e-4, -1e-4)
    steps, phases = inlock.correction_signs(t, vd, ch, edges, 0.9)
    assert inlock.sign_ok(steps, phases, +1) == 0
    t, vd, ch, edges = stepped_control(-1e-4, +4e-4)
    steps, phases = inlock.correction_signs(t, vd, ch, edges, 0.9)
    assert inlock.sign_ok(steps, phases, +1) == 0


def test_one_chop_phase_alone_is_not_enough():
    t, vd, _, edges = stepped_control(+4e-4, +3e-4)
    steps, phases = inlock.correction_signs(t, vd, np.zeros_like(t), edges, 0.9)
    assert inlock.sign_ok(steps, phases, +1) == 0


def test_no_cycle_fails():
    with pytest.raises(BenchError):
        inlock.sign_ok(np.array([]), np.array([], bool), +1)


# ------------------------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------------------------
CASES = Path(__file__).resolve().parent / "cases"


def operating_point():
    return fl.initial_solution((CASES / "top_op.log").read_text())


def test_initial_solution_is_read_in_full():
    nodes = operating_point()
    assert len(nodes) == 10
    assert nodes["xpll.cpob"] == pytest.approx(0.98922)
    assert nodes["xpll.div"] == pytest.approx(1.2345e-5)
    assert nodes["vdd#branch"] == pytest.approx(-0.0116763)


def test_log_without_a_solution_fails():
    with pytest.raises(BenchError):
        fl.initial_solution("Circuit: nothing\n\nNo. of Data Rows : 16\n")


def test_empty_solution_fails():
    with pytest.raises(BenchError):
        fl.initial_solution("Initial Transient Solution\n----\n\n Reference value :  0.0\n")


def test_sound_operating_point_passes():
    fl.check_operating_point(operating_point(), 1.89)


def test_supply_current_of_a_false_solution_fails():
    nodes = operating_point()
    nodes["vdd#branch"] = -1.057
    with pytest.raises(BenchError):
        fl.check_operating_point(nodes, 1.89)


@pytest.mark.parametrize("value", [150.0, -0.4, 1.89 + 0.2])
def test_node_outside_the_rails_fails(value):
    nodes = operating_point()
    nodes["xpll.xvco.welln"] = value
    with pytest.raises(BenchError):
        fl.check_operating_point(nodes, 1.89)


def test_missing_supply_current_fails():
    nodes = operating_point()
    del nodes["vdd#branch"]
    with pytest.raises(BenchError):
        fl.check_operating_point(nodes, 1.89)


def test_held_nodes_are_inside_the_pll_and_not_set_twice():
    lines = fl.held_nodes(operating_point(), {"xpll.cpo"}).splitlines()
    assert lines == [".ic v(xpll.cpob)=0.98922", ".ic v(xpll.div)=1.2345e-05",
                     ".ic v(xpll.xvco.tankp)=0.75", ".ic v(xpll.xvco.welln)=0.612345"]
