# ------------------------------------------------------------------------------------------------
# test_pfd.py   Measurement checks for the PFD bench
# ------------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import pfd
import todlc_sim as sim
from todlc_sim import BenchError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
LEVEL = VDD / 2
T = pfd.PERIOD
STEP = 1e-12


# ------------------------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------------------------
def square(t, edges):
    """High between each (rise, fall) pair, with 10 ps linear edges."""
    v = np.zeros_like(t)
    for rise, fall in edges:
        v = np.maximum(v, np.clip((t - rise) / 10e-12 + 0.5, 0, 1) * np.clip((fall - t) / 10e-12 + 0.5, 0, 1))
    return VDD * v


def clock(t, first, period, cycles):
    return square(t, [(first + k * period, first + k * period + period / 2) for k in range(cycles)])


def time_axis(stop):
    return np.arange(0, stop, STEP)


def pfd_run(offset, reset, ch_edges, cycles=6, first=1e-9):
    """UP on path A and DN on path B for REF leading DIV by offset, chopped at ch_edges."""
    t = time_axis(first + cycles * T + 1e-9)
    ref = clock(t, first, T, cycles)
    div = clock(t, first + offset, T, cycles)
    ch = square(t, ch_edges)
    up_edges, dn_edges = [], []
    for k in range(cycles):
        r = first + k * T
        d = r + offset
        end = max(r, d) + reset
        ch_high = np.interp(min(r, d), t, ch) > LEVEL
        a, b = (d, r) if ch_high else (r, d)
        up_edges.append((a, end))
        dn_edges.append((b, end))
    return t, ref, div, square(t, up_edges), square(t, dn_edges), ch


# ------------------------------------------------------------------------------------------------
# Pulses and offsets
# ------------------------------------------------------------------------------------------------
def test_pulses_width():
    t = time_axis(20e-9)
    v = square(t, [(2e-9, 2.3e-9), (8e-9, 8.5e-9), (15e-9, 16e-9)])
    starts, widths = pfd.pulses(t, v, LEVEL, 0)
    assert np.allclose(widths, [0.3e-9, 0.5e-9, 1e-9], atol=2e-12)
    assert np.allclose(starts, [2e-9, 8e-9, 15e-9], atol=2e-12)


def test_pulses_too_few():
    t = time_axis(10e-9)
    with pytest.raises(BenchError):
        pfd.pulses(t, square(t, [(2e-9, 3e-9)]), LEVEL, 0)


def test_input_offset_sign():
    t, ref, div, *_ = pfd_run(200e-12, 300e-12, [])
    assert pfd.input_offset(t, ref, div, LEVEL, 0) == pytest.approx(200e-12, abs=2e-12)
    t, ref, div, *_ = pfd_run(-200e-12, 300e-12, [])
    assert pfd.input_offset(t, ref, div, LEVEL, 0) == pytest.approx(-200e-12, abs=2e-12)


# ------------------------------------------------------------------------------------------------
# Chopped difference, gain and sign
# ------------------------------------------------------------------------------------------------
def chopped(offset, gain=1.0):
    edges = [(1e-9 + T * k + 2e-9, 1e-9 + T * (k + 1) + 2e-9) for k in (1, 3)]
    t, ref, div, up, dn, ch = pfd_run(offset * gain, 300e-12, edges)
    return t, ref, div, up, dn, ch


def test_ref_minus_div_undoes_chop():
    t, ref, div, up, dn, ch = chopped(200e-12)
    diff, phase = pfd.ref_minus_div(t, up, dn, ch, LEVEL, 0, T)
    assert phase.any() and (~phase).any()
    assert np.allclose(diff, 200e-12, atol=3e-12)


def test_gain_error_known():
    t, ref, div, up, dn, ch = chopped(200e-12, gain=1.1)
    diff, phase = pfd.ref_minus_div(t, up, dn, ch, LEVEL, 0, T)
    assert pfd.gain_error_pct(diff, phase, 200e-12) == pytest.approx(10, abs=2)
    assert pfd.gain_error_pct(diff, phase, 100e-12) == pytest.approx(120, abs=4)


def test_gain_error_needs_both_phases():
    t, ref, div, up, dn, ch = pfd_run(200e-12, 300e-12, [])
    diff, phase = pfd.ref_minus_div(t, up, dn, ch, LEVEL, 0, T)
    with pytest.raises(BenchError):
        pfd.gain_error_pct(diff, phase, 200e-12)


def test_sign_ok_and_swapped():
    t, ref, div, up, dn, ch = chopped(200e-12)
    diff, phase = pfd.ref_minus_div(t, up, dn, ch, LEVEL, 0, T)
    assert pfd.sign_ok(diff, phase, 200e-12)
    assert not pfd.sign_ok(diff, phase, -200e-12)
    swapped, _ = pfd.ref_minus_div(t, dn, up, ch, LEVEL, 0, T)
    assert not pfd.sign_ok(swapped, phase, 200e-12)


def test_sign_fails_in_one_phase():
    diff = np.array([200e-12, 200e-12, -50e-12, -50e-12])
    phase = np.array([False, False, True, True])
    assert not pfd.sign_ok(diff, phase, 200e-12)
    assert not pfd.sign_ok(diff[::-1], phase[::-1], 200e-12)


def test_path_high_time():
    t, ref, div, up, dn, ch = chopped(500e-12)
    assert pfd.path_high_time(t, up, dn, ch, LEVEL, 0) == pytest.approx(6 * 500e-12, rel=0.02)
    assert pfd.path_high_time(t, dn, up, ch, LEVEL, 0) == pytest.approx(-6 * 500e-12, rel=0.02)


def test_path_high_by_phase():
    t, ref, div, up, dn, ch = chopped(500e-12)
    (low, high), (low_time, high_time) = pfd.path_high_by_phase(t, up, dn, ch, LEVEL, 0)
    assert low == pytest.approx(4 * 500e-12, rel=0.03)
    assert high == pytest.approx(2 * 500e-12, rel=0.03)
    assert high_time == pytest.approx(2 * T, rel=0.01)
    assert low_time + high_time == pytest.approx(t[-1], rel=1e-3)
    (low, high), _ = pfd.path_high_by_phase(t, dn, up, ch, LEVEL, 0)
    assert low == pytest.approx(-4 * 500e-12, rel=0.03)
    assert high == pytest.approx(-2 * 500e-12, rel=0.03)


def test_worst_phase_sum_picks_the_smaller():
    assert pfd.worst_phase_sum([([3e-9, 1e-9], [50e-9, 50e-9])], 20e-9) == pytest.approx(1e-9)
    assert pfd.worst_phase_sum([([1e-9, 3e-9], [50e-9, 50e-9])], 20e-9) == pytest.approx(1e-9)
    runs = [([2e-9, 0.0], [60e-9, 0.0]), ([0.0, -1e-9], [0.0, 60e-9])]
    assert pfd.worst_phase_sum(runs, 20e-9) == pytest.approx(-1e-9)


def test_worst_phase_sum_needs_both_phases():
    t, ref, div, up, dn, ch = pfd_run(500e-12, 300e-12, [])
    with pytest.raises(BenchError):
        pfd.worst_phase_sum([pfd.path_high_by_phase(t, up, dn, ch, LEVEL, 0)], 2 * T)


# ------------------------------------------------------------------------------------------------
# Chop timing
# ------------------------------------------------------------------------------------------------
def test_chop_timing_known():
    t = time_axis(20e-9)
    ref = clock(t, 1e-9, T, 3)
    div = clock(t, 1.2e-9, T, 3)
    ch = square(t, [(1.2e-9 + 1.8e-9, 1.2e-9 + T + 1.5e-9)])
    delays, margins = pfd.chop_timing(t, ref, div, ch, LEVEL, 0)
    assert np.allclose(delays, [1.8e-9, 1.5e-9], atol=2e-12)
    assert np.allclose(margins, [T / 2 - 0.2e-9 - 1.8e-9, T / 2 - 0.2e-9 - 1.5e-9], atol=2e-12)


def test_chop_after_fall_is_negative():
    t = time_axis(12e-9)
    ref = clock(t, 1e-9, T, 2)
    div = clock(t, 1.5e-9, T, 2)
    ch = square(t, [(1e-9 + T / 2 + 0.3e-9, 11e-9)])
    delays, margins = pfd.chop_timing(t, ref, div, ch, LEVEL, 0)
    assert margins[0] == pytest.approx(-0.3e-9, abs=2e-12)
    assert delays[0] == pytest.approx(T / 2 - 0.2e-9, abs=2e-12)


def test_chop_extremes_known():
    lock = (np.array([1.5e-9, 1.6e-9]), np.array([1.1e-9, 1.0e-9]))
    freq = (np.array([1.3e-9]), np.array([0.6e-9]))
    idle = (np.array([]), np.array([]))
    assert pfd.chop_extremes([lock, freq, idle]) == pytest.approx((1.3e-9, 1.6e-9, 0.6e-9))
    assert pfd.chop_extremes([idle, freq, lock]) == pytest.approx((1.3e-9, 1.6e-9, 0.6e-9))


def test_chop_extremes_without_change():
    idle = (np.array([]), np.array([]))
    with pytest.raises(BenchError):
        pfd.chop_extremes([idle, idle])
    with pytest.raises(BenchError):
        pfd.chop_extremes([])


def test_toggles_per_two():
    t = time_axis(60e-9)
    edges = [(1e-9 + k * 2 * T, 1e-9 + (2 * k + 1) * T) for k in range(5)]
    assert pfd.toggles_per_two(t, square(t, edges), LEVEL, 0.5e-9, T, 8) == pytest.approx(2)
    slow = [(1e-9 + k * 4 * T, 1e-9 + (4 * k + 2) * T) for k in range(3)]
    assert pfd.toggles_per_two(t, square(t, slow), LEVEL, 0.5e-9, T, 8) == pytest.approx(1)
    with pytest.raises(BenchError):
        pfd.toggles_per_two(t, square(t, edges), LEVEL, 0.5e-9, T, 7)


def test_extra_edges():
    t = time_axis(14e-9)
    ref = clock(t, 1e-9, T, 2)
    div = clock(t, 1.2e-9, T, 2)
    ack = clock(t, 1.1e-9, T, 2)
    bck = clock(t, 1.3e-9, T, 2)
    assert pfd.extra_edges(t, ref, div, ack, bck, LEVEL, 0) == 0
    glitch = np.maximum(bck, square(t, [(5e-9, 5.5e-9)]))
    assert pfd.extra_edges(t, ref, div, ack, glitch, LEVEL, 0) == 1


def test_mean_power():
    t = time_axis(20e-9)
    idd = -np.full_like(t, 100e-6)
    assert pfd.mean_power(t, idd, VDD, 1e-9, T) == pytest.approx(180e-6, rel=1e-3)


# ------------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------------
def test_deck_holds_one_case():
    text = pfd.deck("late1")
    assert text.count("todlc_pfd") == 1
    assert "trtol=1" in text
    assert f".tran {pfd.STEP:g} {pfd.FIRST_EDGE + 6 * T + pfd.TAIL:g} " in text
    text = pfd.deck("freqsweep1")
    assert "trtol" not in text
    assert "v(xfreqsweep1.s)=" in text


def test_sweeps_half_a_slip_apart():
    slip = pfd.CASES["freqsweepmid1"]["offset"] - pfd.CASES["freqsweep1"]["offset"]
    assert slip == pytest.approx(133.3e-12, abs=0.1e-12)
    assert pfd.CASES["freqsweep1"]["offset"] < 0


# ------------------------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------------------------
def test_missing_waveform_file(tmp_path):
    with pytest.raises(BenchError):
        pfd.load(tmp_path, "lock1")


def test_garbled_waveform_file():
    with pytest.raises(BenchError):
        sim.read_table(CASES / "pfd_garbled.txt", ["ref"])


def test_flat_input_fails():
    t = time_axis(10e-9)
    flat = np.zeros_like(t)
    with pytest.raises(BenchError):
        pfd.chop_timing(t, flat, flat, flat, LEVEL, 0)
    with pytest.raises(BenchError):
        pfd.input_offset(t, flat, flat, LEVEL, 0)
