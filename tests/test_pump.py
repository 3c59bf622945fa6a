# ------------------------------------------------------------------------------------------------
# test_pump.py   Charge balance and spur measurements
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

import closedloop as cl
import pump
from todlc_sim import BenchError

STEP = 1e-12
ICP = 200e-6


def square(t, delay, vdd=1.8, edge=40e-12):
    phase = np.mod(t - delay, cl.TREF)
    return vdd * (np.clip(phase / edge, 0, 1) - np.clip((phase - cl.TREF / 2) / edge, 0, 1))


def pulses(t, delay, width):
    return (np.mod(t - delay, cl.TREF) < width).astype(float)


def ramp(t, start, rise=10e-12):
    return np.clip((t - start) / rise, 0, 1)


def staircase_run(cycles, kick=0.0, bias=0.0):
    """REF, DIV and the output currents of a pump that adds ICP over each cycle's DIV delay.

    The first cycle of every new offset adds kick seconds of ICP more, and every cycle bias.
    """
    delay = pump.ref_delay()
    t = np.arange(0, delay + len(cycles) * cl.TREF, STEP)
    ref = square(t, delay)
    div = np.zeros_like(t)
    io = np.zeros_like(t)
    for k, offset in enumerate(cycles):
        start = delay + k * cl.TREF
        cycle = (t >= start - cl.TREF / 2) & (t < start + cl.TREF / 2)
        div[cycle] = square(t[cycle], start + offset)
        extra = kick if k > 0 and offset != cycles[k - 1] else 0.0
        width = 250e-12 + offset + bias + extra
        io += ICP * (ramp(t, start + 250e-12) - ramp(t, start + width))
    return t, ref, div, io, -io


# ------------------------------------------------------------------------------------------------
# Staircase of offsets
# ------------------------------------------------------------------------------------------------
def test_schedule_settles_on_the_first_offset_then_holds_each():
    assert pump.schedule([1.0, 2.0], 2, settle=3) == [1.0, 1.0, 1.0, 1.0, 1.0, 2.0, 2.0]
    assert pump.schedule([2.0, 1.0], 2, settle=1) == [2.0, 2.0, 2.0, 1.0, 1.0]


def test_schedule_refuses_an_odd_hold_or_no_offset():
    with pytest.raises(BenchError):
        pump.schedule([0.0], 3, settle=2)
    with pytest.raises(BenchError):
        pump.schedule([], 2, settle=2)


def test_div_points_delay_each_rise_by_its_offset():
    points = pump.div_points([0.0, 10e-12, -10e-12], 1.8, 1e-9, edge=50e-12)
    rises = [t for (t, v), (_, before) in zip(points[1:], points[:-1]) if v == 1.8 and before == 0.0]
    assert rises == pytest.approx([1.05e-9, 1.06e-9 + cl.TREF, 1.04e-9 + 2 * cl.TREF], abs=1e-15)
    assert points[2][0] - points[1][0] == pytest.approx(50e-12)
    assert points[3][0] - points[1][0] == pytest.approx(cl.TREF / 2)


def test_div_points_refuse_overlapping_edges():
    with pytest.raises(BenchError):
        pump.div_points([0.0, -cl.TREF], 1.8, 1e-9)


# ------------------------------------------------------------------------------------------------
# Charge of each held offset
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("offsets", [(-5e-12, 7e-12), (7e-12, -5e-12)])
def test_held_charges_give_each_offset_its_own_charge(offsets):
    cycles = pump.schedule(list(offsets), 4, settle=2)
    held = pump.held_charges(*staircase_run(cycles), 0.9, cycles, 4, settle=2)
    assert len(held) == 2
    for (pins, charge), offset in zip(held, offsets):
        assert pins == pytest.approx(offset, abs=0.1e-12)
        assert charge == pytest.approx(2 * ICP * offset, abs=2 * ICP * 0.1e-12)


def test_held_charges_skip_the_first_chop_period_of_a_hold():
    cycles = pump.schedule([0.0, 10e-12], 4, settle=2)
    held = pump.held_charges(*staircase_run(cycles, kick=30e-12), 0.9, cycles, 4, settle=2)
    assert held[1][1] == pytest.approx(2 * ICP * 10e-12, abs=2 * ICP * 0.1e-12)


def test_held_charges_count_only_the_differential_current():
    cycles = pump.schedule([3e-12], 2, settle=2)
    t, ref, div, io, _ = staircase_run(cycles, bias=20e-12)
    held = pump.held_charges(t, ref, div, io, io, 0.9, cycles, 2, settle=2)
    assert held[0][1] == pytest.approx(0.0, abs=1e-18)


def test_held_charges_of_a_garbled_run_fail():
    cycles = pump.schedule([0.0, 5e-12], 2, settle=2)
    t, ref, div, io, iob = staircase_run(cycles)
    with pytest.raises(BenchError):
        pump.held_charges(t, ref, div, io, iob, 0.9, cycles + [5e-12], 2, settle=2)
    with pytest.raises(BenchError):
        pump.held_charges(t, ref, div, io, iob, 0.9, cycles[:-1], 2, settle=2)
    with pytest.raises(BenchError):
        pump.held_charges(t, ref, np.zeros_like(div), io, iob, 0.9, cycles, 2, settle=2)
    with pytest.raises(BenchError):
        pump.held_charges(t[::-1], ref, div, io, iob, 0.9, cycles, 2, settle=2)


# ------------------------------------------------------------------------------------------------
# Search for zero charge
# ------------------------------------------------------------------------------------------------
def search(charge, steps=pump.ITERATIONS):
    coarse = [(x, charge(x)) for x in pump.COARSE]
    fine = []
    for _ in range(steps):
        centre = pump.next_centre(coarse, fine)
        fine += [(x, charge(x)) for x in (centre - pump.FINE_SPAN, centre + pump.FINE_SPAN)]
        if pump.fine_zero(fine) is not None:
            break
    return fine


def bent(x):
    return ICP * (2.7 * x - 65e-12 if x < 10e-12 else 0.8 * (x - 10e-12) - 38e-12)


def test_secant_finds_the_zero_of_a_line_in_both_orders():
    line = [(x, 1.5 * ICP * (x - 12e-12)) for x in (0.0, 10e-12)]
    assert pump.secant(line) == pytest.approx(12e-12)
    assert pump.secant(line[::-1]) == pytest.approx(12e-12)


def test_estimate_bounds_a_long_secant_step():
    points = [(0.0, ICP * -300e-12), (10e-12, ICP * -290e-12)]
    assert pump.estimate(points) == pytest.approx(10e-12 + pump.LONGEST_STEP)
    assert pump.estimate(points[::-1]) == pytest.approx(10e-12 + pump.LONGEST_STEP)


def test_secant_fits_a_line_through_noisy_points():
    points = [(-20e-12, ICP * -120e-12), (20e-12, ICP * -25e-12), (33e-12, ICP * -4e-12),
              (37e-12, ICP * -12e-12)]
    assert 30e-12 < pump.secant(points) < 50e-12


def test_estimate_interpolates_inside_the_closest_bracket_in_both_orders():
    points = [(-40e-12, -ICP * 80e-12), (0.0, -ICP * 10e-12), (40e-12, ICP * 30e-12)]
    assert pump.estimate(points) == pytest.approx(10e-12)
    assert pump.estimate(points[::-1]) == pytest.approx(10e-12)


@pytest.mark.parametrize("charge, zero", [
    (lambda x: ICP * 1.4 * (x - 23e-12), 23e-12),
    (lambda x: ICP * 1.4 * (x + 23e-12), -23e-12),
    (lambda x: ICP * 1.4 * (x - 57e-12), 57e-12),
    (bent, 57.5e-12),
])
def test_search_finds_the_zero(charge, zero):
    found = pump.fine_zero(search(charge))
    assert found == pytest.approx(zero, abs=0.3e-12)


def fast_bend(zero):
    """Charge bent as at the fast corner: -126 and +110 ps of charge at -40 and +40 ps."""
    return lambda x: ICP * (2.95 * (x - zero) - 0.0049e12 * (x - zero) ** 2)


@pytest.mark.parametrize("zero", [-30e-12, -3e-12, 3e-12, 30e-12])
def test_coarse_zero_point_keeps_a_bent_charge_to_one_fine_run(zero):
    found = pump.fine_zero(search(fast_bend(zero), steps=1))
    assert found == pytest.approx(zero, abs=0.05e-12)


def test_fine_zero_waits_for_a_narrow_bracket():
    wide = [(0.0, -10e-15), (7e-12, 10e-15)]
    assert pump.fine_zero(wide, span=3e-12) is None
    assert pump.fine_zero([(0.0, -10e-15), (2e-12, -5e-15)], span=3e-12) is None
    narrow = [(6e-12, 30e-15), (0.0, -10e-15)]
    assert pump.fine_zero(narrow, span=3e-12) == pytest.approx(1.5e-12)


def test_a_falling_or_flat_charge_is_refused():
    with pytest.raises(BenchError):
        pump.estimate([(0.0, 1e-15), (10e-12, -1e-15)])
    with pytest.raises(BenchError):
        pump.estimate([(0.0, -1e-15), (10e-12, -2e-15)])
    with pytest.raises(BenchError):
        pump.bracket([(0.0, 1e-15), (10e-12, -1e-15)])
    with pytest.raises(BenchError):
        pump.secant([(0.0, 1e-15), (10e-12, 1e-15)])
    with pytest.raises(BenchError):
        pump.secant([(0.0, 1e-15)])


# ------------------------------------------------------------------------------------------------
# Ripple and spurs
# ------------------------------------------------------------------------------------------------
def ripple(amplitude, phase, freq, ramp=0.0, periods=8):
    t = np.arange(0, periods / freq, STEP)
    return t, amplitude * np.cos(2 * np.pi * freq * t + phase) + ramp * t


def test_tone_phasor_gives_amplitude_and_phase():
    t, v = ripple(2e-3, 0.7, cl.FREF)
    phasor = pump.tone_phasor(t, v, cl.FREF, 4)
    assert abs(phasor) == pytest.approx(2e-3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-2)


def test_tone_phasor_removes_a_drift():
    t, v = ripple(1e-3, 0.0, cl.FREF, ramp=1e4)
    assert abs(pump.tone_phasor(t, v, cl.FREF, 4)) == pytest.approx(1e-3, rel=0.02)


def test_tone_phasor_separates_the_two_tones():
    t, v = ripple(1e-3, 0.0, cl.FREF)
    _, half = ripple(3e-3, 0.0, cl.FREF / 2, periods=4)
    v = v + half
    assert abs(pump.tone_phasor(t, v, cl.FREF, 4)) == pytest.approx(1e-3, rel=0.01)
    assert abs(pump.tone_phasor(t, v, cl.FREF / 2, 2)) == pytest.approx(3e-3, rel=0.01)


def test_tone_phasor_of_a_short_or_broken_run_fails():
    t, v = ripple(1e-3, 0.0, cl.FREF, periods=2)
    with pytest.raises(BenchError):
        pump.tone_phasor(t, v, cl.FREF, 4)
    v[10] = np.nan
    with pytest.raises(BenchError):
        pump.tone_phasor(t, v, cl.FREF, 1)


def test_port_spur_of_differential_ripple():
    spur = pump.port_spur_dbc(1e-3, -1e-3, 150e6, -150e6, cl.FREF)
    assert spur == pytest.approx(20 * np.log10(300e6 * 1e-3 / cl.FREF / 2))


def test_port_spur_of_common_mode_ripple_follows_the_gain_difference():
    matched = pump.port_spur_dbc(1e-3, 1e-3, 150e6, -150e6, cl.FREF)
    unequal = pump.port_spur_dbc(1e-3, 1e-3, 150e6, -120e6, cl.FREF)
    swapped = pump.port_spur_dbc(1e-3, 1e-3, 120e6, -150e6, cl.FREF)
    assert matched == -300.0
    assert unequal == pytest.approx(20 * np.log10(30e6 * 1e-3 / cl.FREF / 2))
    assert swapped == pytest.approx(unequal)


def test_next_centre_leaves_out_coarse_points_once_fine_points_exist():
    ps = 1e-12
    # the coarse hold at 0 ps still holds charge of the hold at -40 ps before it
    coarse = [(-40 * ps, -250 * ICP * ps), (0.0, -9.4 * ICP * ps), (40 * ps, 129 * ICP * ps)]
    fine = [(-3 * ps, 0.43 * ICP * ps), (3 * ps, 17.6 * ICP * ps)]
    with pytest.raises(BenchError):
        pump.estimate(coarse + fine)
    assert pump.next_centre(coarse, fine) == pytest.approx((-3 - 0.43 * 6 / 17.17) * ps, rel=1e-9)
    assert pump.next_centre(coarse, []) == pytest.approx(9.4 * 40 / 138.4 * ps, rel=1e-9)


# ------------------------------------------------------------------------------------------------
# Spur runs
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner, option, spurs", [
    ("ss", "", True),
    ("tt", "", False),
    ("ff", "", False),
    ("sscold", "", False),
    ("tt", "1", True),
    ("ss", "1", True),
])
def test_spur_run_at_the_slow_corner_or_on_request(corner, option, spurs):
    assert pump.spur_run(corner, option) is spurs


def test_spur_run_reads_the_option_from_the_environment(monkeypatch):
    monkeypatch.delenv(pump.SPUR_OPTION, raising=False)
    assert pump.spur_run("ff") is False
    monkeypatch.setenv(pump.SPUR_OPTION, "1")
    assert pump.spur_run("ff") is True


@pytest.mark.parametrize("option", ["0", "yes", " 1", "true"])
def test_spur_run_with_a_garbled_option_fails(option):
    with pytest.raises(BenchError):
        pump.spur_run("ss", option)


def fake_search(monkeypatch, corner, zero=5e-12):
    """Bench on a pump of linear charge, with no simulation; returns the plans that it runs."""
    plans_run = []

    def run_points(tag, wd, vdd, plans):
        plans_run.append(plans)
        return [(point, [(x, ICP * 1.4 * (x - zero)) for x in offsets], {x: x for x in offsets},
                 None) for point, offsets, _, _ in plans]

    monkeypatch.setattr(pump.ts, "corner", lambda: dict(name=corner, vdd=1.8))
    monkeypatch.setattr(pump.ts, "workdir", lambda bench: None)
    monkeypatch.setattr(pump, "run_points", run_points)
    monkeypatch.setattr(pump, "spur_figures", lambda *args: print("spur_ref = -70"))
    monkeypatch.delenv(pump.SPUR_OPTION, raising=False)
    return plans_run


@pytest.mark.parametrize("corner, spurs", [("tt", False), ("ff", False), ("ss", True)])
def test_bench_measures_spurs_at_the_slow_corner_only(monkeypatch, capsys, corner, spurs):
    plans_run = fake_search(monkeypatch, corner)
    pump.run()
    printed = capsys.readouterr().out
    assert {plan[3] for plan in plans_run[1]} == {pump.FINE_SETTLE}
    assert ("spur_ref = " in printed) is spurs
    assert "spe_ps = 5" in printed
    assert "cpu_min = " in printed
