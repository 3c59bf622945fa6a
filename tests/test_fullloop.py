# ------------------------------------------------------------------------------------------------
# test_fullloop.py   Counts, signs and power of the transistor loop runs
# ------------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import closedloop as cl
import fullloop as fl
import inlock
import todlc_sim as ts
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


def rippled(vd, t):
    return vd + 5e-3 * np.sin(2 * np.pi * 5e9 * t + 0.7)


def test_means_see_the_steps_through_the_ripple():
    t, vd, ch, edges = stepped_control(+4e-4, +3e-4)
    steps, phases = inlock.correction_means(t, rippled(vd, t), ch, edges, 0.9)
    assert np.allclose(steps, np.where(phases, 3e-4, 4e-4), atol=2e-5)
    assert inlock.sign_ok(steps, phases, +1) == 1


def test_means_catch_a_wrong_sign_in_either_phase():
    for low, high in ((+4e-4, -1e-4), (-1e-4, +4e-4)):
        t, vd, ch, edges = stepped_control(low, high)
        steps, phases = inlock.correction_means(t, rippled(vd, t), ch, edges, 0.9)
        assert inlock.sign_ok(steps, phases, +1) == 0


def test_means_past_the_run_fail():
    t, vd, ch, edges = stepped_control(+4e-4, +3e-4)
    with pytest.raises(BenchError):
        inlock.correction_means(t, vd, ch, np.append(edges, t[-1] + 1e-9), 0.9)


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
    ts.check_solution(operating_point(), 1.89)


def test_supply_current_of_a_false_solution_fails():
    nodes = operating_point()
    nodes["vdd#branch"] = -1.057
    with pytest.raises(BenchError):
        ts.check_solution(nodes, 1.89)


@pytest.mark.parametrize("value", [150.0, -0.4, 1.89 + 0.2])
def test_node_outside_the_rails_fails(value):
    nodes = operating_point()
    nodes["xpll.xvco.welln"] = value
    with pytest.raises(BenchError):
        ts.check_solution(nodes, 1.89)


def test_missing_supply_current_fails():
    nodes = operating_point()
    del nodes["vdd#branch"]
    with pytest.raises(BenchError):
        ts.check_solution(nodes, 1.89)


def test_held_nodes_are_inside_the_pll_and_not_set_twice():
    lines = fl.held_nodes(operating_point(), {"xpll.cpo"}).splitlines()
    assert lines == [".ic v(xpll.cpob)=0.98922", ".ic v(xpll.div)=1.2345e-05",
                     ".ic v(xpll.xvco.tankp)=0.75", ".ic v(xpll.xvco.welln)=0.612345"]


# ------------------------------------------------------------------------------------------------
# Lock point on the whole deck
# ------------------------------------------------------------------------------------------------
def tank(freq, stop=45e-9, chirp=0.0):
    """Differential tank of frequency freq, moving by chirp Hz/s."""
    t = np.arange(0, stop, 3.91e-12)
    p = 0.3 * np.sin(2 * np.pi * (freq * t + chirp * t ** 2 / 2) + 0.4)
    return t, p, -p


def test_window_frequency_is_read_over_the_window():
    t, p, n = tank(5.0065e9)
    assert fl.window_frequency(t, p, n, 25e-9, 40e-9) == pytest.approx(5.0065e9, rel=2e-6)
    t, p, n = tank(2.5e9)
    assert fl.window_frequency(t, p, n, 5e-9, 40e-9) == pytest.approx(2.5e9, rel=2e-6)


def test_too_few_cycles_in_the_window_fail():
    t, p, n = tank(5e9)
    with pytest.raises(BenchError):
        fl.window_frequency(t, p, n, 39e-9, 40e-9)
    with pytest.raises(BenchError):
        fl.window_frequency(t, np.zeros_like(t), np.zeros_like(t), 25e-9, 40e-9)


def test_settling_shows_as_a_spread_with_its_sign():
    start, stop = 25e-9, 31e-9
    t, p, n = tank(5e9)
    freq, spread = fl.settled_frequency(t, p, n, start, stop)
    assert freq == pytest.approx(5e9, rel=2e-6)
    assert abs(spread) < 2
    # the halves' middles lie half the window apart
    middle, apart = (start + stop) / 2, (stop - start) / 2
    for chirp in (1e15, -1e15):
        t, p, n = tank(5e9, chirp=chirp)
        expected = chirp * apart / (5e9 + chirp * middle) * 1e6
        assert fl.settled_frequency(t, p, n, start, stop)[1] == pytest.approx(expected, rel=0.05)


def test_frequency_error_and_drift_signs():
    assert fl.frequency_error_ppm(5.0065e9) == pytest.approx(1300)
    assert fl.frequency_error_ppm(4.9935e9) == pytest.approx(-1300)
    # a fast oscillator brings DIV earlier each cycle
    assert fl.drift_per_cycle(5.0065e9) == pytest.approx(-8.31e-12, rel=1e-3)
    assert fl.drift_per_cycle(4.9935e9) == pytest.approx(+8.33e-12, rel=1e-3)
    with pytest.raises(BenchError):
        fl.drift_per_cycle(float("nan"))


CURVE = np.array([5.0e9, 200e6, 50e6, 20e6])


def test_fitted_gain_is_the_slope_of_the_cubic():
    assert fl.fitted_gain(CURVE, 0.0) == pytest.approx(200e6)
    assert fl.fitted_gain(CURVE, 0.2) == pytest.approx(200e6 + 2 * 50e6 * 0.2 + 3 * 20e6 * 0.04)


def test_secant_gain_in_both_orders():
    assert fl.secant_gain(0.10, 5.0040e9, 0.08, 4.9992e9) == pytest.approx(240e6)
    assert fl.secant_gain(0.08, 4.9992e9, 0.10, 5.0040e9) == pytest.approx(240e6)


@pytest.mark.parametrize("vd_b, freq_b", [(0.095, 5.0045e9), (0.08, 5.0050e9), (0.08, float("nan"))])
def test_close_falling_or_missing_secant_fails(vd_b, freq_b):
    with pytest.raises(BenchError):
        fl.secant_gain(0.10, 5.0040e9, vd_b, freq_b)


def test_vd_moves_against_the_frequency_error():
    assert fl.corrected_vd(0.1, 5.0065e9, 250e6) == pytest.approx(0.1 - 0.026)
    assert fl.corrected_vd(0.1, 4.9935e9, 250e6) == pytest.approx(0.1 + 0.026)
    assert fl.corrected_vd(0.1, 4.9935e9, 125e6) == pytest.approx(0.1 + 0.052)


@pytest.mark.parametrize("freq", [5.1e9, 4.9e9, float("nan")])
def test_correction_beyond_its_bound_fails(freq):
    with pytest.raises(BenchError):
        fl.corrected_vd(0.0, freq, 200e6)


def test_correction_outside_the_control_range_fails():
    with pytest.raises(BenchError):
        fl.corrected_vd(0.38, 4.99e9, 250e6)


@pytest.mark.parametrize("gain", [-200e6, 0.0, float("nan")])
def test_falling_or_missing_gain_gives_no_correction(gain):
    with pytest.raises(BenchError):
        fl.corrected_vd(0.0, 5.001e9, gain)


def test_gain_is_the_secant_once_two_levels_lie_apart():
    assert fl.next_gain([(0.10, 5.0040e9)], 200e6) == pytest.approx(200e6)
    points = [(0.10, 5.0040e9), (0.08, 4.9992e9)]
    assert fl.next_gain(points, 200e6) == pytest.approx(240e6)
    assert fl.next_gain(points[::-1], 200e6) == pytest.approx(240e6)
    # a last step under the least span keeps the gain given, even where the frequency drifted
    points.append((0.0802, 4.99925e9))
    assert fl.next_gain(points, 240e6) == pytest.approx(240e6)
    points.append((0.0800 - fl.SECANT_SPAN_MIN / 2, 4.99935e9))
    assert fl.next_gain(points, 240e6) == pytest.approx(240e6)


def test_falling_secant_stops_the_start():
    with pytest.raises(BenchError):
        fl.next_gain([(0.10, 5.0040e9), (0.08, 5.0050e9)], 200e6)


def test_predicted_edges_follow_each_frequency():
    edges = fl.predicted_edges(20e-9, 4.999e9, 5.0e9, count=3)
    assert edges[0] == pytest.approx(20e-9 + 32 / 4.999e9)
    assert np.diff(edges) == pytest.approx([cl.TREF, cl.TREF])
    slow = fl.predicted_edges(20e-9, 5.0e9, 4.99e9, count=2)
    assert slow[1] - slow[0] > cl.TREF
    with pytest.raises(BenchError):
        fl.predicted_edges(20e-9, 0.0, 5e9)


def test_window_mean_removes_the_carrier_ripple():
    t = np.arange(0, 20e-9, 3.91e-12)
    vd = 0.1 + 5e-3 * np.sin(2 * np.pi * 5e9 * t + 0.7)
    assert fl.window_mean(t, vd, 10.03e-9, 11.03e-9) == pytest.approx(0.1, abs=5e-6)
    assert fl.window_mean(t, 2 * vd, 10.03e-9, 11.03e-9) == pytest.approx(0.2, abs=1e-5)


def test_window_mean_of_a_ramp_in_both_directions():
    t = np.linspace(0, 10e-9, 1001)
    assert fl.window_mean(t, t * 1e6, 2e-9, 4e-9) == pytest.approx(3e-3)
    assert fl.window_mean(t, -t * 1e6, 2e-9, 4e-9) == pytest.approx(-3e-3)


@pytest.mark.parametrize("start, stop", [(9.5e-9, 10.5e-9), (4e-9, 3e-9), (-1e-9, 1e-9)])
def test_window_outside_the_run_fails(start, stop):
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(BenchError):
        fl.window_mean(t, t, start, stop)


def test_window_mean_of_unequal_lengths_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(BenchError):
        fl.window_mean(t, t[:-1], 2e-9, 4e-9)


def test_reference_moves_into_its_first_period():
    assert fl.first_reference(40e-9, 12e-9) == pytest.approx(40e-9 - 4 * cl.TREF)
    assert fl.first_reference(3e-9, 12e-9) == pytest.approx(3e-9 + 2 * cl.TREF)
    assert fl.first_reference(12.1e-9, 12e-9) == pytest.approx(12.1e-9)
    with pytest.raises(BenchError):
        fl.first_reference(float("nan"))


def test_running_reference_moves_by_little_only():
    old = 14.3e-9
    assert fl.shifted_reference(old + 30e-12 + 3 * cl.TREF, old) == pytest.approx(old + 30e-12)
    assert fl.shifted_reference(old - 30e-12 - 2 * cl.TREF, old) == pytest.approx(old - 30e-12)
    with pytest.raises(BenchError):
        fl.shifted_reference(old + cl.TREF / 2, old)
    with pytest.raises(BenchError):
        fl.shifted_reference(float("nan"), old)


def test_reference_starts_after_now_and_after_its_start():
    edge = 40e-9
    first = fl.place_reference(edge, 100e-12, 60e-12, None, 20e-9)
    assert 20.2e-9 <= first < 20.2e-9 + cl.TREF
    lead = edge - 100e-12 - 60e-12 - fl.RAMP / 2 - first
    assert lead / cl.TREF == pytest.approx(round(lead / cl.TREF), abs=1e-6)
    assert fl.REF_START <= fl.place_reference(edge, 100e-12, 60e-12, None, 2e-9) < fl.REF_START + cl.TREF


def test_quiet_time_lies_in_the_low_half_clear_of_any_shift():
    delay = 14e-9
    quiet = fl.quiet_time(30e-9, delay)
    assert quiet >= 30e-9 and quiet - 30e-9 < cl.TREF
    phase = np.mod(quiet - delay, cl.TREF)
    assert phase == pytest.approx(fl.QUIET_PHASE)
    # low in the source's schedule moved either way by the largest shift
    for shift in (fl.SHIFT_MAX, -fl.SHIFT_MAX):
        assert cl.TREF / 2 + fl.RAMP < phase - shift < cl.TREF
    # a source that has not started is quiet at once
    assert fl.quiet_time(10e-9, delay) == pytest.approx(10e-9)


def test_buffer_delay_from_source_to_pin():
    t = np.arange(0, 40e-9, 2e-12)
    source = np.where(np.mod(t - 14e-9, cl.TREF) < cl.TREF / 2, 1.8, 0.0) * (t > 14e-9)
    pin = np.interp(t - 70e-12, t, source)
    assert fl.buffer_delay(t, pin, source, 0.9, 13e-9) == pytest.approx(70e-12, abs=3e-12)
    with pytest.raises(BenchError):
        fl.buffer_delay(t, pin, source, 0.9, 39.8e-9)
    with pytest.raises(BenchError):
        fl.buffer_delay(t, source, pin, 0.9, 13e-9)


def test_alter_commands_name_the_deck_sources():
    hold = fl.source_commands(0.02, 1.8)
    assert hold == ["alter vholdp dc = 0.91", "alter vholdn dc = 0.89"]
    ref = fl.reference_command(14.5e-9, 1.8).split()
    assert ref[:2] == ["alter", "@vref[pulse]"] and float(ref[6]) == pytest.approx(14.5e-9)
    assert float(ref[-2]) == pytest.approx(cl.TREF)
    holdg, cpen = fl.release_commands(30e-9, 1.8)
    assert float(holdg.split()[6]) == pytest.approx(30e-9 - fl.HOLD_RAMP)
    assert float(cpen.split()[6]) == pytest.approx(30e-9)
    for source in ("vholdp", "vholdn", "vref", "vholdg", "vcpen"):
        assert f"\n{source} " in fl.TOP_DECK


def test_quiet_moments_follow_one_period_apart():
    delay = 14.2e-9
    quiet = fl.quiet_time(20e-9, delay)
    assert fl.quiet_time(quiet + cl.TREF, delay) == pytest.approx(quiet + cl.TREF)
    assert fl.quiet_time(quiet + cl.TREF * (1 + 1e-9), delay) == pytest.approx(quiet + cl.TREF)


@pytest.mark.parametrize("ppm, fails", [(10.0, False), (-10.0, False), (60.0, True), (-60.0, True)])
def test_start_is_judged_over_the_held_stretch(ppm, fails):
    t, p, n = tank(5e9 * (1 + ppm * 1e-6))
    placed = dict(held_from=30e-9, held_to=37e-9)
    assert inlock.judged_frequency(dict(time=t, v5p=p, v5n=n), placed)[1] == pytest.approx(ppm, abs=1)
    if fails:
        with pytest.raises(BenchError):
            inlock.check_start(dict(time=t, v5p=p, v5n=n), placed)
    else:
        inlock.check_start(dict(time=t, v5p=p, v5n=n), placed)


def test_start_outside_the_run_fails():
    t, p, n = tank(5e9)
    with pytest.raises(BenchError):
        inlock.check_start(dict(time=t, v5p=p, v5n=n), dict(held_from=43e-9, held_to=48e-9))


def test_drift_is_what_the_step_did_not_make():
    gain = 200e6
    # a step of -1 mV makes -40 ppm; the windows one period apart read +60 and +50 ppm
    points = [(-0.060, 5.0e9 * (1 + 60e-6)), (-0.061, 5.0e9 * (1 + 50e-6))]
    assert fl.drift_per_period(points, [20e-9, 20e-9 + cl.TREF], gain) == pytest.approx(30.0)
    # half a period apart, twice the drift
    assert fl.drift_per_period(points, [20e-9, 20e-9 + cl.TREF / 2], gain) == pytest.approx(60.0)
    falling = [(-0.060, 5.0e9 * (1 + 60e-6)), (-0.059, 5.0e9 * (1 + 70e-6))]
    assert fl.drift_per_period(falling, [20e-9, 20e-9 + cl.TREF], gain) == pytest.approx(-30.0)
    assert fl.drift_per_period(points, [20e-9, 20e-9 + cl.TREF / 100], gain) == pytest.approx(fl.DRIFT_MAX)
    with pytest.raises(BenchError):
        fl.drift_per_period(points, [20e-9, 20e-9], gain)


def test_deck_runs_without_device_bypass():
    cards = [line.split()[1:] for line in fl.TOP_DECK.splitlines() if line.startswith(".options")]
    assert len(cards) == 1
    options = dict(word.split("=") for word in cards[0] if "=" in word)
    assert options["bypass"] == "0"


def test_deck_drops_breakpoints_that_would_force_femtosecond_steps():
    cards = [line.split()[1:] for line in fl.TOP_DECK.splitlines() if line.startswith(".options")]
    assert len(cards) == 1
    options = dict(word.split("=") for word in cards[0] if "=" in word)
    minbreak = float(options["minbreak"])
    assert 30e-15 <= 0.1 * minbreak and minbreak <= fl.HOLD_RAMP / 100
