# ------------------------------------------------------------------------------------------------
# test_bias.py   Measurement checks for the bias bench
# ------------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import bias
import todlc_sim as sim
from todlc_sim import BenchError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def exponential(t0, tau, final, t):
    return np.where(t < t0, 0.0, final * (1 - np.exp(-(t - t0) / tau)))


def outputs(t, t0, tau):
    waves = {sig: exponential(t0, tau, ua * 1e-6, t) for sig, ua in bias.NOMINAL_UA.items()}
    waves["vcm"] = exponential(t0, tau, VDD / 2, t)
    return waves


# ------------------------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------------------------
def test_exponential_settles_at_tau_ln50():
    t = np.linspace(0, 3e-6, 30001)
    v = exponential(0.5e-6, 100e-9, 1.0, t)
    assert bias.settle_time(t, v, 0.5e-6, 0.02, final=1.0) == pytest.approx(100e-9 * np.log(50), rel=0.01)


def test_settling_counts_from_the_start_time():
    t = np.linspace(0, 3e-6, 30001)
    v = exponential(1.0e-6, 100e-9, 1.0, t)
    assert bias.settle_time(t, v, 1.0e-6, 0.02) == pytest.approx(391e-9, rel=0.01)
    assert bias.settle_time(t, v, 0.5e-6, 0.02) == pytest.approx(891e-9, rel=0.01)


def test_a_falling_step_settles_like_a_rising_one():
    t = np.linspace(0, 3e-6, 30001)
    v = 2.0 - exponential(0.5e-6, 100e-9, 1.0, t)
    assert bias.settle_time(t, v, 0.5e-6, 0.02) == pytest.approx(391e-9, rel=0.01)


def test_a_signal_still_moving_never_settles():
    t = np.linspace(0, 3e-6, 3001)
    assert bias.settle_time(t, t / 3e-6, 0.1e-6, 0.02) == bias.NEVER


def test_a_start_that_stays_at_zero_gives_never():
    t = np.linspace(0, 3e-6, 3001)
    waves = outputs(t, 0.2e-6, 50e-9)
    waves["ibvco"] = np.zeros_like(t)
    assert bias.start_time(t, waves, 0.2e-6, VDD) == (bias.NEVER, "ibvco")


def test_a_vcm_left_at_ground_gives_never():
    t = np.linspace(0, 3e-6, 3001)
    waves = outputs(t, 0.2e-6, 50e-9)
    waves["vcm"] = np.full_like(t, 0.05)
    assert bias.start_time(t, waves, 0.2e-6, VDD) == (bias.NEVER, "vcm")


@pytest.mark.parametrize("slow", ["ibcp", "ibout"])
def test_the_slowest_output_sets_the_start_time(slow):
    t = np.linspace(0, 3e-6, 30001)
    waves = outputs(t, 0.2e-6, 50e-9)
    waves[slow] = exponential(0.2e-6, 200e-9, bias.NOMINAL_UA[slow] * 1e-6, t)
    value, name = bias.start_time(t, waves, 0.2e-6, VDD)
    assert name == slow
    assert value == pytest.approx(200e-9 * np.log(50), rel=0.02)


@pytest.mark.parametrize("order", [0, 1])
def test_the_slowest_filter_node_sets_the_preset_time(order):
    t = np.linspace(0, 1e-6, 10001)
    vcm = np.full_like(t, 0.9)
    fast = 0.9 + 0.2 * np.exp(-t / 20e-9)
    slow = 0.9 - 0.2 * np.exp(-t / 60e-9)
    nodes = [fast, slow] if order == 0 else [slow, fast]
    assert bias.preset_time(t, nodes, vcm, 0.0) == pytest.approx(60e-9 * np.log(200), rel=0.02)


# ------------------------------------------------------------------------------------------------
# Division ratio
# ------------------------------------------------------------------------------------------------
def square(t, period):
    return np.where((t % period) < period / 2, VDD, 0.0)


@pytest.mark.parametrize("ratio", [2, 4])
def test_division_ratio_counts_reference_edges(ratio):
    t = np.linspace(0.1, 64.1, 64001)
    assert bias.division_ratio(t, square(t, 1.0), square(t + 0.3, ratio), VDD / 2) == ratio


def test_a_flat_output_has_no_ratio():
    t = np.linspace(0, 64, 6401)
    with pytest.raises(BenchError):
        bias.division_ratio(t, square(t, 1.0), np.zeros_like(t), VDD / 2)


# ------------------------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------------------------
def test_garbled_waveform_file_fails():
    with pytest.raises(BenchError):
        sim.read_table(CASES / "bias_garbled.txt", ["vcm"])


def test_missing_waveform_file_fails():
    with pytest.raises(BenchError):
        sim.read_table(CASES / "bias_absent.txt", ["vcm"])


def test_not_finite_waveform_fails():
    t = np.linspace(0, 1e-6, 101)
    v = np.ones_like(t)
    v[50] = np.nan
    with pytest.raises(BenchError):
        bias.settle_time(t, v, 0.1e-6, 0.02)


def test_start_outside_the_waveform_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(BenchError):
        bias.settle_time(t, np.ones_like(t), 2e-6, 0.02)


def test_missing_output_fails():
    t = np.linspace(0, 3e-6, 3001)
    waves = outputs(t, 0.2e-6, 50e-9)
    del waves["ibdiv2"]
    with pytest.raises(BenchError):
        bias.start_time(t, waves, 0.2e-6, VDD)


def test_filter_resistor_is_read_from_the_netlist():
    text = (".subckt todlc_lf VSS CPO CPOB VCM PRESET\n"
            "xrzp CPO ZP VSS sky130_fd_pr__res_high_po w=1 l=14.2 ; half\n"
            "xrzn CPOB ZN VSS sky130_fd_pr__res_high_po w=1 l=14.2 ; half\n"
            ".ends todlc_lf\n")
    assert bias.filter_resistor(text) == (1.0, 14.2)


@pytest.mark.parametrize("text", ["* no filter here\n",
                                  ".subckt todlc_lf VSS CPO CPOB VCM PRESET\n"
                                  "xrzp CPO ZP VSS sky130_fd_pr__res_high_po w=1 l=14.2\n"
                                  "xrzn CPOB ZN VSS sky130_fd_pr__res_high_po w=1 l=12\n"
                                  ".ends todlc_lf\n"])
def test_missing_or_unequal_filter_resistor_fails(text):
    with pytest.raises(BenchError):
        bias.filter_resistor(text)
