# ------------------------------------------------------------------------------------------------
# test_closedloop.py   Loop measurements against known answers
# ------------------------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import closedloop as cl
import lock
from todlc_sim import BenchError

STEP = 1e-12


def square(t, period, delay, vdd=1.8, edge=40e-12):
    """Trapezoid clock with linear edges, rising at delay + k * period."""
    phase = np.mod(t - delay, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (up - down)


def clocks(div_delay, cycles=20):
    t = np.arange(0, cycles * cl.TREF, STEP)
    return t, square(t, cl.TREF, 1e-9), square(t, cl.TREF, 1e-9 + div_delay)


# ------------------------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------------------------
def test_late_divider_is_positive():
    t, ref, div = clocks(200e-12)
    _, err = cl.phase_errors(t, ref, div, 0.9)
    assert np.allclose(err, 200e-12, atol=1e-13)


def test_early_divider_is_negative():
    t, ref, div = clocks(-150e-12)
    _, err = cl.phase_errors(t, ref, div, 0.9)
    assert np.allclose(err, -150e-12, atol=1e-13)


def test_missing_divider_edges_fail():
    t, ref, div = clocks(0.0)
    div[t > 8 * cl.TREF] = 0.0
    with pytest.raises(BenchError):
        cl.phase_errors(t, ref, div, 0.9)


def test_flat_input_fails():
    t = np.arange(0, 1e-8, STEP)
    with pytest.raises(BenchError):
        cl.phase_errors(t, np.zeros_like(t), np.zeros_like(t), 0.9)


# ------------------------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------------------------
def decay(tau=0.2e-6, start=200e-12, cycles=600, offset=3e-12):
    times = np.arange(cycles) * cl.TREF
    return times, offset + start * np.exp(-times / tau)


def test_settle_time_of_an_exponential():
    times, err = decay()
    settle, held = cl.settle_time(times, err, 10e-12, 1e-6)
    expected = 0.2e-6 * np.log(20)
    assert expected <= settle <= expected + cl.TREF
    assert held == pytest.approx(times[-1] - settle)


def test_settle_time_scales_with_the_time_constant():
    times, err = decay(tau=0.1e-6)
    settle, _ = cl.settle_time(times, err, 10e-12, 1e-6)
    assert settle == pytest.approx(0.1e-6 * np.log(20), abs=cl.TREF)


def test_late_excursion_restarts_the_hold():
    times, err = decay()
    err[-100] += 50e-12
    settle, held = cl.settle_time(times, err, 10e-12, 1e-6)
    assert settle == 99.0
    assert held == pytest.approx(98 * cl.TREF)


def test_short_hold_reports_99():
    times, err = decay(cycles=200)
    settle, _ = cl.settle_time(times, err, 10e-12, 1e-6)
    assert settle == 99.0


def test_odd_final_window_fails():
    times, err = decay()
    with pytest.raises(BenchError):
        cl.settle_time(times, err, 10e-12, 1e-6, final_cycles=31)


# ------------------------------------------------------------------------------------------------
# Static phase error and spurs
# ------------------------------------------------------------------------------------------------
def test_static_error_averages_the_chop_phases():
    err = np.tile([5e-12, -3e-12], 50)
    assert cl.static_phase_error(err, 64) == pytest.approx(1e-12)
    assert cl.static_phase_error(-err, 64) == pytest.approx(1e-12)


def test_static_error_needs_whole_chop_periods():
    with pytest.raises(BenchError):
        cl.static_phase_error(np.zeros(100), 33)


def test_tone_amplitudes_in_both_orders():
    t = np.arange(0, 64 * cl.TREF, 5e-12)
    v = 2e-3 * np.sin(2 * np.pi * cl.FREF / 2 * t) + 1e-3 * np.cos(2 * np.pi * cl.FREF * t)
    assert cl.tone_amplitude(t, v, cl.FREF / 2, 16) == pytest.approx(2e-3, rel=0.01)
    assert cl.tone_amplitude(t, v, cl.FREF, 32) == pytest.approx(1e-3, rel=0.01)
    w = 1e-3 * np.sin(2 * np.pi * cl.FREF / 2 * t) + 2e-3 * np.cos(2 * np.pi * cl.FREF * t)
    assert cl.tone_amplitude(t, w, cl.FREF / 2, 16) == pytest.approx(1e-3, rel=0.01)
    assert cl.tone_amplitude(t, w, cl.FREF, 32) == pytest.approx(2e-3, rel=0.01)


def test_spur_of_a_known_ripple():
    assert cl.spur_dbc(1e-3, 150e6, cl.FREF) == pytest.approx(-66.37, abs=0.05)
    assert cl.spur_dbc(2e-3, 150e6, cl.FREF) == pytest.approx(-60.35, abs=0.05)


def test_short_waveform_fails():
    t = np.arange(0, 2 * cl.TREF, 5e-12)
    with pytest.raises(BenchError):
        cl.tone_amplitude(t, np.zeros_like(t), cl.FREF / 2, 16)


# ------------------------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------------------------
def raw_bytes(rows, names=("time", "v(a)")):
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    head.append("Binary:")
    return ("\n".join(head) + "\n").encode() + np.asarray(rows, "<f8").tobytes()


def test_binary_raw_reads_back(tmp_path):
    path = tmp_path / "ok.raw"
    path.write_bytes(raw_bytes([[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0]]))
    data = cl.read_raw(path)
    assert np.allclose(data["time"], [0, 1e-9, 2e-9])
    assert np.allclose(data["a"], [1, 2, 3])


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(raw_bytes([[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0]])[:-12])
    with pytest.raises(BenchError):
        cl.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(BenchError):
        cl.read_raw(tmp_path / "none.raw")


def test_streamed_raw_reads_whole_points(tmp_path):
    path = tmp_path / "stream.raw"
    blob = raw_bytes([[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0]]).replace(b"No. Points: 3", b"No. Points: 0")
    path.write_bytes(blob[:-4])
    data = cl.read_raw(path, partial=True)
    assert np.allclose(data["a"], [1, 2])
    with pytest.raises(BenchError):
        cl.read_raw(path)


# ------------------------------------------------------------------------------------------------
# Free-running divider
# ------------------------------------------------------------------------------------------------
def test_period_deviation_finds_one_long_period():
    t = np.arange(0, 12 * cl.TREF, STEP)
    div = square(t, cl.TREF, 1e-9)
    late = t > 1e-9 + 6.5 * cl.TREF
    div[late] = square(t[late], cl.TREF, 1e-9 + 2e-12)
    assert cl.period_deviation(t, div, 0.9, cl.TREF) == pytest.approx(2e-12, abs=0.05e-12)


def test_period_deviation_against_a_wrong_period():
    t, _, div = clocks(0.0)
    assert cl.period_deviation(t, div, 0.9, cl.TREF + 3e-12) == pytest.approx(3e-12, abs=0.05e-12)
    assert cl.period_deviation(t, div, 0.9, cl.TREF - 3e-12) == pytest.approx(3e-12, abs=0.05e-12)


def test_period_deviation_without_edges_or_period_fails():
    t, _, div = clocks(0.0)
    with pytest.raises(BenchError):
        cl.period_deviation(t, np.zeros_like(div), 0.9, cl.TREF)
    with pytest.raises(BenchError):
        cl.period_deviation(t, div, 0.9, 0.0)


# ------------------------------------------------------------------------------------------------
# Streamed settling run
# ------------------------------------------------------------------------------------------------
FAKE = Path(__file__).resolve().parent / "cases" / "lock_fake_ngspice.py"
COEF = (5.0e9, 200e6, 0.0, 0.0)


def fake_run(tmp_path, mode, stop, wait):
    raw = tmp_path / "lock_stream.raw"
    proc = subprocess.Popen([sys.executable, str(FAKE), str(raw), mode, str(stop),
                             "1" if wait else "0"],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    return proc, raw


def settled(waves):
    return lock.held(waves, 0.9)


def test_settling_run_stops_at_the_first_check_that_holds(tmp_path, monkeypatch):
    run = fake_run(tmp_path, "settle", 3e-6, wait=True)
    monkeypatch.setattr(cl, "start_deck", lambda name, deck, wd, raw_name: run)
    data = cl.run_loop("lock", tmp_path, COEF, 0.0, -200e-12, 3e-6, 0.9, until=settled)
    assert run[0].returncode != 0
    settle, hold, _ = lock.settling(data, 0.9)
    expected = 0.1e-6 * np.log(200 / 10) - cl.TREF
    assert expected <= settle <= expected + cl.TREF
    assert lock.HOLD <= hold < lock.HOLD + (cl.CHECK_CYCLES + 1) * cl.TREF
    checks = (np.arange(cl.CHECK_CYCLES - 0.5, 400, cl.CHECK_CYCLES) + 1) * cl.TREF - cl.TREF
    end = data["time"][-1]
    assert np.min(np.abs(checks - end)) < 20e-12
    assert not settled({k: v[:-cl.CHECK_CYCLES * 320] for k, v in data.items()})
    kept = cl.read_raw(tmp_path / "lock.raw")
    assert np.array_equal(kept["time"] - cl.TREF, data["time"])
    assert np.array_equal(kept["div"], data["div"])


def test_settling_run_that_never_holds_goes_to_its_end(tmp_path, monkeypatch):
    run = fake_run(tmp_path, "wander", 1.6e-6, wait=False)
    monkeypatch.setattr(cl, "start_deck", lambda name, deck, wd, raw_name: run)
    data = cl.run_loop("lock", tmp_path, COEF, 0.0, -200e-12, 1.6e-6, 0.9, until=settled)
    assert run[0].returncode == 0
    assert data["time"][-1] == pytest.approx(1.6e-6 - cl.TREF, abs=30e-12)
    assert lock.settling(data, 0.9)[0] == 99.0


def test_garbled_stream_fails_and_ends_the_run(tmp_path, monkeypatch):
    run = fake_run(tmp_path, "ascii", 0.5e-6, wait=True)
    monkeypatch.setattr(cl, "start_deck", lambda name, deck, wd, raw_name: run)
    with pytest.raises(BenchError):
        cl.run_loop("lock", tmp_path, COEF, 0.0, -200e-12, 0.5e-6, 0.9, until=settled)
    assert run[0].poll() is not None


def test_run_without_a_point_fails(tmp_path, monkeypatch):
    proc = subprocess.Popen([sys.executable, "-c", "print('no raw file')"],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    monkeypatch.setattr(cl, "start_deck", lambda name, deck, wd, raw_name: (proc, tmp_path / "none.raw"))
    with pytest.raises(BenchError, match="no point"):
        cl.run_loop("lock", tmp_path, COEF, 0.0, -200e-12, 0.5e-6, 0.9, until=settled)


def test_settling_deck_runs_without_device_bypass():
    cards = [line.split()[1:] for line in cl.LOOP_DECK.splitlines() if line.startswith(".options")]
    assert len(cards) == 1
    options = dict(word.split("=") for word in cards[0] if "=" in word)
    assert options["bypass"] == "0"
