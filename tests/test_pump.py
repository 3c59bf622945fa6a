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


def balance_run(div_late, up_width, down_width, cycles=14):
    """REF, DIV and the output currents of a pump that adds ICP over up_width, less down_width."""
    t = np.arange(0, cycles * cl.TREF, STEP)
    ref = square(t, 1e-9)
    div = square(t, 1e-9 + div_late)
    io = ICP * (pulses(t, 1e-9, up_width) - pulses(t, 1e-9, down_width))
    return t, ref, div, io, -io


# ------------------------------------------------------------------------------------------------
# Net charge
# ------------------------------------------------------------------------------------------------
def test_net_charge_of_a_longer_up_pulse():
    offset, charge = pump.net_charge(*balance_run(30e-12, 300e-12, 250e-12), 0.9)
    assert offset == pytest.approx(30e-12, abs=1e-13)
    assert charge == pytest.approx(2 * ICP * 50e-12, rel=0.02)


def test_net_charge_of_a_longer_down_pulse():
    offset, charge = pump.net_charge(*balance_run(-20e-12, 250e-12, 300e-12), 0.9)
    assert offset == pytest.approx(-20e-12, abs=1e-13)
    assert charge == pytest.approx(-2 * ICP * 50e-12, rel=0.02)


def test_net_charge_counts_only_the_differential_current():
    t, ref, div, io, _ = balance_run(0.0, 300e-12, 250e-12)
    _, charge = pump.net_charge(t, ref, div, io, io, 0.9)
    assert charge == pytest.approx(0.0, abs=1e-18)


def test_net_charge_of_a_short_run_fails():
    with pytest.raises(BenchError):
        pump.net_charge(*balance_run(0.0, 300e-12, 250e-12, cycles=4), 0.9)


def test_net_charge_without_div_edges_fails():
    t, ref, div, io, iob = balance_run(0.0, 300e-12, 250e-12)
    with pytest.raises(BenchError):
        pump.net_charge(t, ref, np.zeros_like(div), io, iob, 0.9)


# ------------------------------------------------------------------------------------------------
# Search for zero charge
# ------------------------------------------------------------------------------------------------
def search(charge, steps=pump.ITERATIONS):
    points = [(x, charge(x)) for x in pump.FIRST_OFFSETS]
    for _ in range(steps):
        if pump.zero_offset(points, pump.TOLERANCE * ICP, pump.NARROW) is not None:
            break
        offset = pump.next_offset(points)
        points.append((offset, charge(offset)))
    return points


def bent(x):
    return ICP * (2.7 * x - 65e-12 if x < 10e-12 else 0.8 * (x - 10e-12) - 38e-12)


def test_secant_finds_the_zero_of_a_line_in_both_orders():
    line = [(x, 1.5 * ICP * (x - 12e-12)) for x in (0.0, 10e-12)]
    assert pump.secant(line) == pytest.approx(12e-12)
    assert pump.secant(line[::-1]) == pytest.approx(12e-12)


def test_next_offset_bounds_a_long_secant_step():
    points = [(0.0, ICP * -300e-12), (10e-12, ICP * -290e-12)]
    assert pump.next_offset(points) == pytest.approx(10e-12 + pump.LONGEST_STEP)
    assert pump.next_offset(points[::-1]) == pytest.approx(10e-12 + pump.LONGEST_STEP)


def test_secant_fits_a_line_through_noisy_points():
    points = [(-20e-12, ICP * -120e-12), (20e-12, ICP * -25e-12), (33e-12, ICP * -4e-12),
              (37e-12, ICP * -12e-12)]
    assert 30e-12 < pump.secant(points) < 50e-12


def test_next_offset_keeps_off_the_bracket_ends():
    points = [(0.0, -1e-15), (10e-12, 99e-15)]
    assert pump.next_offset(points) == pytest.approx(1e-12)
    assert pump.next_offset(points[::-1]) == pytest.approx(1e-12)


def test_next_offset_halves_a_bracket_that_shrank_too_little():
    points = [(0.0, -10e-15), (20e-12, 10e-15), (19e-12, 9e-15)]
    assert pump.next_offset(points) == pytest.approx(9.5e-12)


@pytest.mark.parametrize("charge, zero", [
    (lambda x: ICP * 1.4 * (x - 23e-12), 23e-12),
    (lambda x: ICP * 1.4 * (x + 23e-12), -23e-12),
    (bent, 57.5e-12),
])
def test_search_finds_the_zero(charge, zero):
    found = pump.zero_offset(search(charge), pump.TOLERANCE * ICP, pump.NARROW)
    assert found == pytest.approx(zero, abs=0.3e-12)


def test_zero_offset_waits_for_a_narrow_bracket():
    assert pump.zero_offset([(0.0, -10e-15), (5e-12, 10e-15)], 1e-18, 1e-12) is None
    narrow = [(0.0, -10e-15), (0.8e-12, 30e-15)]
    assert pump.zero_offset(narrow, 1e-18, 1e-12) == pytest.approx(0.2e-12)


def test_a_falling_or_flat_charge_is_refused():
    with pytest.raises(BenchError):
        pump.next_offset([(0.0, 1e-15), (10e-12, -1e-15)])
    with pytest.raises(BenchError):
        pump.next_offset([(0.0, -1e-15), (10e-12, -2e-15)])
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

