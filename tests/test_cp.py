# ------------------------------------------------------------------------------------------------
# test_cp.py   Charge pump measurements against known answers
# ------------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import cp
from todlc_sim import BenchError

CASES = Path(__file__).resolve().parent / "cases"
VCM = 0.9


def grid(slope_o, slope_ob, current=200e-6, vcm=VCM):
    """Static case on a 5 by 5 grid with a linear fractional change across +-0.2 V."""
    vo, vob = np.meshgrid(np.linspace(vcm - 0.2, vcm + 0.2, 5), np.linspace(vcm - 0.2, vcm + 0.2, 5))
    vo, vob = vo.ravel(), vob.ravel()
    io = current * (1 + slope_o * (vo - vcm) / 0.2)
    iob = -current * (1 + slope_ob * (vob - vcm) / 0.2)
    return dict(vo=vo, vob=vob, io=io, iob=iob)


# ------------------------------------------------------------------------------------------------
# Static current
# ------------------------------------------------------------------------------------------------
def test_static_known_current_and_deviation():
    icp, dev = cp.static_figures({"up_ch0": grid(0.01, -0.03)}, VCM)
    assert icp == pytest.approx(200e-6, rel=1e-9)
    assert dev == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("order", [("up_ch0", "dn_ch1"), ("dn_ch1", "up_ch0")])
def test_static_worst_in_both_orders(order):
    cases = {"up_ch0": grid(0.005, 0.0), "dn_ch1": grid(0.0, 0.04)}
    icp, dev = cp.static_figures({name: cases[name] for name in order}, VCM)
    assert dev == pytest.approx(4.0, rel=1e-6)
    assert icp == pytest.approx(200e-6, rel=1e-9)


def test_static_swapped_sign_fails():
    case = grid(0.0, 0.0)
    case["io"], case["iob"] = -case["io"], -case["iob"]
    with pytest.raises(BenchError):
        cp.static_figures({"up_ch0": case}, VCM)


def test_static_short_sweep_fails():
    case = grid(0.0, 0.0)
    keep = np.abs(case["vo"] - VCM) < 0.15
    with pytest.raises(BenchError):
        cp.static_figures({"up_ch0": {k: v[keep] for k, v in case.items()}}, VCM)


def test_static_missing_case_fails():
    with pytest.raises(BenchError):
        cp.static_figures({"dn_ch0": grid(0.0, 0.0)}, VCM)


def write_sweep(path, vo, vob, io, iob):
    """A static sweep as ngspice's wrdata writes it: each vector after the swept value."""
    rows = [[x, a, x, b, x, c, x, d] for x, a, b, c, d in zip(vo, vo, vob, io, iob)]
    np.savetxt(path, rows)


def test_static_diagonals_give_the_grid_corners(tmp_path):
    level = np.linspace(VCM - 0.2, VCM + 0.2, 5)

    def current(vo, vob):
        return 200e-6 * (1 + 0.01 * (vo - VCM) / 0.2 - 0.03 * (vob - VCM) / 0.2)

    for sweep, vob in (("diagonal", level), ("cross", 2 * VCM - level)):
        write_sweep(tmp_path / f"static_up_ch0_{sweep}.txt", level, vob, current(level, vob),
                    -200e-6 * np.ones(5))
    cases = cp.load_static(tmp_path, names=("up_ch0",))
    assert cases["up_ch0"]["vo"].size == 10
    icp, dev = cp.static_figures(cases, VCM)
    assert icp == pytest.approx(200e-6, rel=1e-9)
    assert dev == pytest.approx(4.0, rel=1e-6)


def test_static_missing_cross_sweep_fails(tmp_path):
    level = np.linspace(VCM - 0.2, VCM + 0.2, 5)
    write_sweep(tmp_path / "static_up_ch0_diagonal.txt", level, level, 200e-6 * np.ones(5),
                -200e-6 * np.ones(5))
    with pytest.raises(BenchError):
        cp.load_static(tmp_path, names=("up_ch0",))


def test_static_deck_sweeps_both_diagonals_of_every_case():
    deck = cp.static_deck(1.8)
    assert deck.count("alter eob gain = 1\n") == 4
    assert deck.count("alter eob gain = -1\n") == 4
    assert deck.count("dc vo 0.7000 1.1000 0.1") == 8
    for name in cp.STATIC_CASES:
        for sweep in cp.STATIC_SWEEPS:
            assert f"wrdata static_{name}_{sweep}.txt" in deck


def test_static_garbled_file_fails():
    with pytest.raises(BenchError):
        cp.load_static(CASES, prefix="cp_static_", names=("up_ch0",))


def test_static_missing_file_fails():
    with pytest.raises(BenchError):
        cp.load_static(CASES, prefix="cp_absent_", names=("up_ch0",))


# ------------------------------------------------------------------------------------------------
# Charge and mismatch
# ------------------------------------------------------------------------------------------------
def test_cycle_charges_of_known_pulses():
    t = np.arange(0, 20e-9, 1e-12)
    i = np.where(np.mod(t, 10e-9) < 250e-12, 200e-6, 0.0)
    q = cp.cycle_charges(t, i, np.array([0.0, 10e-9, 20e-9 - 1e-12]))
    assert q == pytest.approx([50e-15, 50e-15], rel=1e-2)


def test_cycle_charges_outside_waveform_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(BenchError):
        cp.cycle_charges(t, np.ones_like(t), np.array([0.0, 2e-9]))


def test_mismatch_known_phases():
    qd = np.array([1.0, -1.0, 1.0, -1.0, 50.0, -50.0, -50.0, 50.0])
    worst, residue = cp.mismatch(qd, range(0, 4), range(4, 6), range(6, 8))
    assert worst == pytest.approx(2.0)
    assert residue == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("lock", [[3.0, -1.0], [-1.0, 3.0]])
def test_mismatch_worst_in_both_orders(lock):
    qd = np.array(lock + [100.0, 100.0])
    qd[3] = -100.0
    worst, residue = cp.mismatch(qd, range(0, 2), range(2, 3), range(3, 4))
    assert worst == pytest.approx(3.0)
    assert residue == pytest.approx(1.0)


def test_mismatch_same_sign_paths_fail():
    qd = np.array([0.0, 0.0, 50.0, 50.0])
    with pytest.raises(BenchError):
        cp.mismatch(qd, range(0, 2), range(2, 3), range(3, 4))


def test_mismatch_half_chop_period_fails():
    qd = np.array([1.0, 50.0, -50.0])
    with pytest.raises(BenchError):
        cp.mismatch(qd, range(0, 1), range(1, 2), range(2, 3))


# ------------------------------------------------------------------------------------------------
# Pulses and common mode
# ------------------------------------------------------------------------------------------------
def test_pulse_widths_high_and_low():
    t = np.arange(0, 20e-9, 1e-12)
    v = np.where(np.mod(t, 5e-9) < 400e-12, 1.8, 0.0)
    assert cp.pulse_widths(t, v, 0.9, 1e-9) == pytest.approx(400e-12, abs=2e-12)
    assert cp.pulse_widths(t, 1.8 - v, 0.9, 1e-9, invert=True) == pytest.approx(400e-12, abs=2e-12)


def test_pulse_widths_without_pulse_fails():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(BenchError):
        cp.pulse_widths(t, np.zeros_like(t), 0.9, 0.0)


def test_window_mean_known_offset():
    t = np.linspace(0, 10e-9, 1001)
    v = 0.02 + 0.01 * np.sin(2 * np.pi * t / 5e-9)
    assert cp.window_mean(t, v, 0.0, 10e-9) == pytest.approx(0.02, abs=1e-5)
    with pytest.raises(BenchError):
        cp.window_mean(t, v, 20e-9, 30e-9)


# ------------------------------------------------------------------------------------------------
# Common-mode settling
# ------------------------------------------------------------------------------------------------
def test_settle_time_of_known_decay():
    t = np.linspace(0, 1e-6, 10001)
    v = 0.05 * np.exp(-t / 100e-9)
    assert cp.settle_time(t, v, 0.02) == pytest.approx(100e-9 * np.log(2.5), rel=1e-3)
    assert cp.settle_time(t, -v, 0.02) == pytest.approx(100e-9 * np.log(2.5), rel=1e-3)


def test_settle_time_counts_from_start():
    t = np.linspace(0, 1e-6, 10001)
    v = np.where(t < 0.3e-6, 0.05, 0.0)
    assert cp.settle_time(t, v, 0.02, start=0.1e-6) == pytest.approx(0.2e-6, abs=2e-10)


def test_settle_time_late_excursion_counts():
    t = np.linspace(0, 1e-6, 10001)
    v = np.where((t > 0.6e-6) & (t < 0.7e-6), 0.03, 0.0)
    assert cp.settle_time(t, v, 0.02) == pytest.approx(0.7e-6, abs=2e-10)


def test_settle_time_unsettled_is_99():
    t = np.linspace(0, 1e-6, 101)
    assert cp.settle_time(t, 0.05 + 0 * t, 0.02) == 99.0


def test_settle_time_garbled_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(BenchError):
        cp.settle_time(t, np.full(100, 0.0), 0.02)
    with pytest.raises(BenchError):
        cp.settle_time(t, np.full(101, np.nan), 0.02)


# ------------------------------------------------------------------------------------------------
# Common mode after the enable
# ------------------------------------------------------------------------------------------------
def test_largest_departure_known_bump():
    t = np.linspace(0, 100e-9, 1001)
    v = 0.004 * np.exp(-((t - 60e-9) / 5e-9) ** 2)
    assert cp.largest_departure(t, v, 20e-9) == pytest.approx(0.004, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.003, -0.005), (-0.005, 0.003)])
def test_largest_departure_worst_in_both_orders(first, second):
    t = np.linspace(0, 100e-9, 1001)
    v = np.where((t > 30e-9) & (t < 40e-9), first, 0.0) + np.where((t > 60e-9) & (t < 70e-9), second, 0.0)
    assert cp.largest_departure(t, v, 20e-9) == pytest.approx(0.005)


def test_largest_departure_ignores_time_before_start():
    t = np.linspace(0, 100e-9, 1001)
    v = np.where(t < 10e-9, 0.05, 0.002)
    assert cp.largest_departure(t, v, 20e-9) == pytest.approx(0.002)


def test_largest_departure_garbled_fails():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(BenchError):
        cp.largest_departure(t, np.zeros(100), 0.0)
    with pytest.raises(BenchError):
        cp.largest_departure(t, np.full(101, np.nan), 0.0)
    with pytest.raises(BenchError):
        cp.largest_departure(t, np.zeros(101), 200e-9)


def test_quiet_before_known_level():
    t = np.linspace(0, 100e-9, 1001)
    v = np.where(t < 20e-9, -0.0004, 0.03)
    assert cp.quiet_before(t, v, 20e-9, 1e-3) == pytest.approx(0.0004)


@pytest.mark.parametrize("level", [0.002, -0.002])
def test_quiet_before_disturbed_start_fails(level):
    t = np.linspace(0, 100e-9, 1001)
    v = np.where((t > 5e-9) & (t < 8e-9), level, 0.0)
    with pytest.raises(BenchError):
        cp.quiet_before(t, v, 20e-9, 1e-3)


def test_quiet_before_garbled_fails():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(BenchError):
        cp.quiet_before(t, np.zeros(100), 50e-9, 1e-3)
    with pytest.raises(BenchError):
        cp.quiet_before(t, np.full(101, np.nan), 50e-9, 1e-3)
    with pytest.raises(BenchError):
        cp.quiet_before(t, np.zeros(101), 0.0, 1e-3)


def test_enable_deck_runs_without_device_bypass():
    assert "bypass" not in cp.enable_deck(1.8)


def test_lock_deck_runs_without_device_bypass():
    assert "bypass" not in cp.lock_deck(1.8)


def test_enable_deck_holds_enable_low_until_its_cycle():
    deck = cp.enable_deck(1.8)
    line = next(l for l in deck.splitlines() if l.startswith("ven"))
    rise = cp.FIRST_PULSE + cp.ENABLE_CYCLE * cp.PERIOD - cp.ENABLE_LEAD
    assert f"{rise:.5e} 0.0000" in line and f"{rise + cp.EDGE:.5e} 1.8000" in line


# ------------------------------------------------------------------------------------------------
# Source and sink saturation
# ------------------------------------------------------------------------------------------------
SAT_POINTS = ("low", "high")
SAT_DEVICES = ("xunit0.xhalfa.xps", "xunit0.xhalfa.xns")


def test_saturation_known_margins():
    text = (CASES / "cp_saturation.log").read_text()
    margins = cp.sat_margins(cp.parse_saturation(text, SAT_POINTS, SAT_DEVICES), SAT_POINTS)
    assert margins["low"][0] == pytest.approx(0.114, abs=1e-9)
    assert margins["low"][1] == "xunit0.xhalfa.xps ch1"
    # a sink in triode at the high point, below a PMOS printed with negative voltages
    assert margins["high"][0] == pytest.approx(-0.021, abs=1e-9)
    assert margins["high"][1] == "xunit0.xhalfa.xns ch0"


@pytest.mark.parametrize("reverse", [False, True])
def test_saturation_worst_in_both_orders(reverse):
    values = {("low", "ch0", "a"): (0.30, 0.20), ("low", "ch1", "b"): (0.25, 0.20)}
    if reverse:
        values = dict(reversed(list(values.items())))
    margin, device = cp.sat_margins(values, ("low",))["low"]
    assert margin == pytest.approx(0.05, abs=1e-12)
    assert device == "b ch1"


def test_saturation_missing_device_fails():
    text = (CASES / "cp_saturation.log").read_text()
    with pytest.raises(BenchError):
        cp.parse_saturation(text, SAT_POINTS, SAT_DEVICES + ("xunit1.xhalfa.xps",))


def test_saturation_missing_point_fails():
    text = (CASES / "cp_saturation.log").read_text()
    with pytest.raises(BenchError):
        cp.parse_saturation(text, SAT_POINTS + ("mid",), SAT_DEVICES)


@pytest.mark.parametrize("bad", ["sat low ch0 xunit0.xhalfa.xps 0.320",
                                 "sat low ch0 xunit0.xhalfa.xps 0.320 nan",
                                 "sat low ch0 xunit0.xhalfa.xps Error:"])
def test_saturation_garbled_line_fails(bad):
    text = (CASES / "cp_saturation.log").read_text()
    text = text.replace("sat low ch0 xunit0.xhalfa.xps 0.320 0.190", bad)
    with pytest.raises(BenchError):
        cp.parse_saturation(text, SAT_POINTS, SAT_DEVICES)


def test_saturation_repeated_line_fails():
    text = (CASES / "cp_saturation.log").read_text()
    text += "sat low ch0 xunit0.xhalfa.xps 0.320 0.190\n"
    with pytest.raises(BenchError):
        cp.parse_saturation(text, SAT_POINTS, SAT_DEVICES)


def test_saturation_deck_names_every_enabled_source_and_sink():
    names = [name for name, _ in cp.sat_devices(3)]
    assert len(names) == 16
    assert "xunit3.xhalfb.xns" in names and not any(n.startswith("xunit4") for n in names)
    deck = cp.sat_deck(1.8)
    assert deck.count("\nop\n") == 6
    assert "@m.xcp.xunit0.xhalfa.xps.msky130_fd_pr__pfet_01v8_lvt[vdsat]" in deck


# ------------------------------------------------------------------------------------------------
# Chop-period offset
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("sign", [1, -1])
def test_chop_offset_is_the_mean_period_charge_over_the_current(sign):
    qd = [9e-15, sign * 2e-15, sign * 1e-15, sign * 2e-15, sign * 1e-15, -9e-15]
    assert cp.chop_offset(qd, range(1, 5), 200e-6) == pytest.approx(sign * 15e-12)


def test_chop_offset_takes_each_chop_phase_once():
    # a mismatch that chopping cancels leaves no offset
    assert cp.chop_offset([4e-15, -4e-15, 4e-15, -4e-15], range(4), 200e-6) == pytest.approx(0.0)


@pytest.mark.parametrize("lock, icp", [(range(3), 200e-6), (range(1), 200e-6), (range(4), 0.0)])
def test_chop_offset_refuses_part_periods_and_no_current(lock, icp):
    with pytest.raises(BenchError):
        cp.chop_offset([1e-15] * 4, lock, icp)
