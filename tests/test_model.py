# ------------------------------------------------------------------------------------------------
# test_model.py   Loop figures, filter fit and model files against known answers
# ------------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import lock
import model
from todlc_sim import BenchError

CASES = Path(__file__).resolve().parent / "cases"

ICP   = 200e-6
KVCO  = 150e6
RZ    = 10e3
C1    = 48e-12
NDIV  = 32


# ------------------------------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------------------------------
def second_order(icp=ICP, kvco=KVCO, rz=RZ, c1=C1, ndiv=NDIV):
    """Crossover, margin and -3 dB bandwidth of G = K (1 + s tau) / s^2 in closed form."""
    k = icp * kvco / (ndiv * c1)
    tau = rz * c1
    crossover = np.sqrt((k ** 2 * tau ** 2 + np.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2)
    margin = np.degrees(np.arctan(crossover * tau))
    natural = np.sqrt(k)
    zeta = k * tau / (2 * natural)
    a = 1 + 2 * zeta ** 2
    bandwidth = natural * np.sqrt(a + np.sqrt(a ** 2 + 1))
    return crossover / (2 * np.pi), margin, bandwidth / (2 * np.pi)


def test_second_order_loop_matches_closed_form():
    _, margin, bandwidth = second_order()
    got_bandwidth, got_margin = model.loop_figures(ICP, KVCO, RZ, C1, 0.0)
    assert got_margin == pytest.approx(margin, abs=0.01)
    assert got_bandwidth == pytest.approx(bandwidth, rel=1e-4)


def test_second_order_bandwidth_follows_gain():
    low, _ = model.loop_figures(ICP, KVCO / 2, RZ, C1, 0.0)
    high, _ = model.loop_figures(ICP, KVCO, RZ, C1, 0.0)
    assert low == pytest.approx(second_order(kvco=KVCO / 2)[2], rel=1e-4)
    assert high / low > 1.7


def test_c2_and_delay_take_margin():
    crossover, margin, _ = second_order()
    _, with_c2 = model.loop_figures(ICP, KVCO, RZ, C1, 2.5e-12)
    pole = RZ * C1 * 2.5e-12 / (C1 + 2.5e-12)
    assert with_c2 < margin - 5
    assert with_c2 == pytest.approx(64.9, abs=0.3)
    assert with_c2 > margin - np.degrees(np.arctan(2 * np.pi * crossover * pole)) - 1
    _, delayed = model.loop_figures(ICP, KVCO, RZ, C1, 2.5e-12, delay=3.2e-9)
    assert 1.0 < with_c2 - delayed < 2.5


def test_five_picofarad_c2_margin_is_under_the_limit():
    _, margin = model.loop_figures(ICP, KVCO, RZ, C1, 5.2e-12)
    assert 53 < margin < 55


def test_bad_loop_parameters_fail():
    with pytest.raises(BenchError):
        model.loop_figures(ICP, -KVCO, RZ, C1, 0.0)
    with pytest.raises(BenchError):
        model.loop_figures(0.0, KVCO, RZ, C1, 0.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_in_every_order(order):
    points = [dict(bandwidth=2.0e6, margin=61.0), dict(bandwidth=1.6e6, margin=64.0),
              dict(bandwidth=2.8e6, margin=58.0)]
    assert model.worst([points[k] for k in order]) == (1.6e6, 2.8e6, 58.0)


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        model.worst([])


# ------------------------------------------------------------------------------------------------
# Tuning table, bands and placements
# ------------------------------------------------------------------------------------------------
VDS = (-1.8, -1.5, -1.2, -0.9, -0.6, -0.5, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6,
       0.9, 1.2, 1.5, 1.8)


def linear_table(start=4.6e9, step=60e6, kvco=150e6, steps=None):
    """Sixteen bands of constant gain inside the control range and a quarter of it outside."""
    table = {}
    for band in range(16):
        middle = start + (steps[band] if steps else step * band)
        for vd in VDS:
            inside = np.clip(vd, -0.4, 0.4)
            table[(band, vd)] = middle + kvco * inside + kvco / 4 * (vd - inside)
    return table


def test_held_bands_are_those_that_reach_the_target():
    assert model.held_bands(linear_table()) == [6, 7]
    assert model.held_bands(linear_table(start=4.61e9)) == [6, 7]
    assert model.held_bands(linear_table(start=4.65e9)) == [5, 6]


def test_no_band_at_the_target_fails():
    with pytest.raises(BenchError):
        model.held_bands(linear_table(start=3.0e9))


def test_held_bands_read_a_table_with_one_edge():
    table = {key: freq for key, freq in linear_table().items() if key[1] in (-1.8, 0.0, 1.8)}
    table[(6, 0.4)] = linear_table()[(6, 0.4)]
    table[(7, -0.4)] = linear_table()[(7, -0.4)]
    assert model.held_bands(table) == [6, 7]


def rails_table(middles, kvco=150e6, vdd=1.8):
    return {(band, vd): middle + kvco * vd for band, middle in enumerate(middles)
            for vd in (-vdd, 0.0, vdd)}


class FakeCurve:
    """Stands in for the oscillator runs: straight or shaped bands, and a log of the asks."""

    def __init__(self, middles, kvco=150e6, shape=None):
        self.middles, self.kvco, self.calls = middles, kvco, []
        self.shape = shape or (lambda band, vd: self.middles[band] + self.kvco * vd)

    def __call__(self, bands, vds, folder):
        self.calls.append((list(bands), list(vds)))
        return {(b, vd): self.shape(b, vd) for b in bands for vd in vds}


def test_edge_points_walk_out_from_the_target(monkeypatch):
    # bands 1 and 2 lie below 5.0 GHz and band 3 above it; band 1 misses at +0.4 V, so band 0
    # is never run although its rails reach the target
    middles = [4.75e9, 4.85e9, 4.95e9, 5.2e9, 5.4e9]
    curve = FakeCurve(middles)
    monkeypatch.setattr(model.vco, "tuning_curve", curve)
    table = model.add_edge_points(rails_table(middles), 1.8, "unused")
    assert curve.calls == [([2], [0.4]), ([1], [0.4]), ([3], [-0.4])]
    assert table[(2, 0.4)] == pytest.approx(5.01e9)
    assert model.held_bands(table) == [2]


def test_edge_points_out_of_band_order_fail(monkeypatch):
    middles = [4.85e9, 4.95e9, 5.2e9]
    # band 0 lies below band 1 at Vd = 0 but above it at the edge
    edges = {(1, 0.4): 5.01e9, (0, 0.4): 5.02e9, (2, -0.4): 5.1e9}
    curve = FakeCurve(middles, shape=lambda band, vd: edges[(band, vd)])
    monkeypatch.setattr(model.vco, "tuning_curve", curve)
    with pytest.raises(BenchError, match="band order"):
        model.add_edge_points(rails_table(middles), 1.8, "unused")


def test_edge_points_of_falling_band_fail(monkeypatch):
    monkeypatch.setattr(model.vco, "tuning_curve", FakeCurve([4.8e9, 4.9e9]))
    table = rails_table([4.8e9, 4.9e9])
    table[(1, 1.8)] = 4.7e9
    with pytest.raises(BenchError):
        model.add_edge_points(table, 1.8, "unused")


def test_edge_points_without_a_rail_fail(monkeypatch):
    monkeypatch.setattr(model.vco, "tuning_curve", FakeCurve([4.8e9, 4.9e9]))
    table = rails_table([4.8e9, 4.9e9])
    del table[(0, -1.8)]
    with pytest.raises(BenchError):
        model.add_edge_points(table, 1.8, "unused")


def test_fill_runs_only_the_gaps_grouped_by_gap(monkeypatch):
    curve = FakeCurve([4.8e9, 4.9e9, 5.0e9])
    monkeypatch.setattr(model.vco, "tuning_curve", curve)
    table = {(0, 0.0): 4.8e9, (1, 0.0): 4.9e9}
    model.fill(table, {0: [0.0, 0.1, 0.2], 1: [0.0, 0.1, 0.2], 2: [0.0, 0.1, 0.2]}, "unused")
    assert sorted(curve.calls) == [([0, 1], [0.1, 0.2]), ([2], [0.0, 0.1, 0.2])]
    assert table[(2, 0.2)] == pytest.approx(5.03e9)


def saturating(middles, kvco):
    """Bands whose gain falls away from Vd = 0, as the oscillator's does."""
    return lambda band, vd: middles[band] + kvco * 0.6 * np.tanh(vd / 0.6)


@pytest.mark.parametrize("kvco", [250e6, 110e6])
def test_tuning_table_gives_the_fits_of_the_full_grid(monkeypatch, kvco):
    # at 110 MHz/V the outer placements lock near 0.8 V and read the outer points
    middles = [4.6e9 + 60e6 * band for band in range(16)]
    shape = saturating(middles, kvco)
    curve = FakeCurve(middles, shape=shape)
    monkeypatch.setattr(model.vco, "tuning_curve", curve)
    table = model.tuning_table("unused", 1.8)
    grid = sorted(set(model.VD_GRID) | {-1.8, 1.8})
    full = {(band, vd): shape(band, vd) for band in range(16) for vd in grid}

    held = model.held_bands(table)
    assert held == model.held_bands(full)
    read = set()
    for band in held:
        assert set(model.VD_INSIDE) <= {vd for b, vd in table if b == band}
        for freq in [*model.placements(table, band), model.TARGET]:
            assert model.lock_gain(table, band, freq) == model.lock_gain(full, band, freq)
            guess = np.interp(freq, [full[(band, vd)] for vd in grid], grid)
            read |= {(band, grid[k]) for k in np.argsort(np.abs(np.array(grid) - guess))[:4]}
    outer = {(b, vd) for b, vd in table if b in held and 0.45 < abs(vd) < 1.8}
    assert outer <= read
    if kvco < 200e6:
        assert {vd for _, vd in outer} == {-0.9, -0.6, -0.5, 0.5, 0.6, 0.9}
    else:
        assert len(outer) < 2 * len(held)
    walked = {b for b, vd in table if vd in (-0.4, 0.4)} - set(held)
    assert walked <= {held[0] - 1, held[-1] + 1}
    for band in set(range(16)) - set(held) - walked:
        assert sorted(vd for b, vd in table if b == band) == [-1.8, 0.0, 1.8]


def test_fit_points_walk_out_past_the_edge():
    # only the rails beyond 0.4 V, and the target 3 MHz past band 7's edge: the chord to the rail
    # puts the guess near 0.6 V, but only the next point out, 0.5 V, is asked for
    table = {(band, vd): 4.6e9 + 60e6 * band + 150e6 * np.clip(vd, -0.4, 0.4) + 20e6 * vd
             for band in range(16) for vd in (-1.8, *model.VD_INSIDE, 1.8)}
    wanted = model.fit_points(table, [7], 1.8, target=table[(7, 0.4)] + 3e6)
    assert 0.5 in wanted[7]
    assert not {0.6, 0.9} & set(wanted[7])
    table.update({(7, vd): table[(7, 0.4)] + 25e6 * (vd - 0.4) for vd in (0.5, 0.6, 0.9)})
    assert {0.5, 0.6} <= set(model.fit_points(table, [7], 1.8, target=table[(7, 0.4)] + 3e6)[7])


def test_lock_gain_inside_the_range():
    vd, gain = model.lock_gain(linear_table(), 7, 4.6e9 + 7 * 60e6 + 30e6)
    assert vd == pytest.approx(0.2, abs=1e-4)
    assert gain == pytest.approx(150e6, rel=1e-4)


def test_lock_gain_beyond_the_range_follows_the_table():
    vd, gain = model.lock_gain(linear_table(), 7, 4.6e9 + 7 * 60e6 - 60e6 - 22.5e6)
    assert vd == pytest.approx(-1.0, abs=1e-6)
    assert gain == pytest.approx(37.5e6, rel=1e-6)


def test_lock_gain_follows_a_curved_band():
    table = {(7, vd): 5.0e9 + 150e6 * vd - 20e6 * vd ** 2 for vd in VDS}
    for band in range(16):
        table.setdefault((band, 0.0), 5.0e9)
    vd, gain = model.lock_gain(table, 7, 5.0e9 + 150e6 * 0.25 - 20e6 * 0.25 ** 2)
    assert vd == pytest.approx(0.25, abs=1e-6)
    assert gain == pytest.approx(140e6, rel=1e-6)


def test_lock_gain_past_the_rails_fails():
    with pytest.raises(BenchError):
        model.lock_gain(linear_table(), 7, 4.6e9 + 7 * 60e6 + 200e6)


def test_placements_span_half_steps_count_and_drift():
    freqs = model.placements(linear_table(), 7)
    middle = 4.6e9 + 7 * 60e6
    reach = 30e6 + model.COUNT_HZ + model.DRIFT_HZ
    assert freqs.size == model.PLACEMENTS
    assert freqs[0] == pytest.approx(middle - reach)
    assert freqs[-1] == pytest.approx(middle + reach)


@pytest.mark.parametrize("wide_below", [True, False])
def test_placements_take_each_neighbour_step(wide_below):
    steps = [0.0] * 16
    for band in range(16):
        steps[band] = band * 60e6
    # band 7 has a 80 MHz step on one side and 40 MHz on the other
    steps[7] = 6 * 60e6 + (80e6 if wide_below else 40e6)
    freqs = model.placements(linear_table(steps=steps), 7)
    middle = 4.6e9 + steps[7]
    below, above = (80e6, 40e6) if wide_below else (40e6, 80e6)
    extra = model.COUNT_HZ + model.DRIFT_HZ
    assert freqs[0] == pytest.approx(middle - below / 2 - extra)
    assert freqs[-1] == pytest.approx(middle + above / 2 + extra)


def test_sweep_reaches_every_placement(monkeypatch):
    # the reach beyond the range is set to fall between grid points, where the fit is exact
    monkeypatch.setattr(model, "DRIFT_HZ", 18e6)
    params = dict(rz_ohm=RZ, c1_f=C1, c2_f=2.0e-12, ndiv=NDIV, fref_hz=156.25e6)
    table = linear_table(kvco=100e6)
    points = model.sweep_loop(params, table, [7], ICP)
    assert len(points) == model.PLACEMENTS
    inside = [p for p in points if abs(p["vd"]) <= 0.25]
    assert all(p["kvco"] == pytest.approx(100e6, rel=1e-3) for p in inside)
    assert min(p["kvco"] for p in points) == pytest.approx(25e6, rel=1e-3)
    reach = 30e6 + model.COUNT_HZ + model.DRIFT_HZ
    assert max(abs(p["vd"]) for p in points) == pytest.approx(0.4 + (reach - 40e6) / 25e6)
    assert len(inside) > 5


def test_code_figures_follow_each_code_current():
    params = dict(rz_ohm=RZ, c1_f=C1, c2_f=2.0e-12, ndiv=NDIV, fref_hz=156.25e6,
                  tune=linear_table(kvco=200e6),
                  icp_up={code: 50e-6 * (code + 1) for code in range(8)},
                  icp_dn={code: 50e-6 * (code + 1) * 1.02 for code in range(8)})
    figures = model.code_figures(params, [7])
    assert sorted(figures) == list(range(8))
    for code in (0, 3, 7):
        icp = 50e-6 * (code + 1) * 1.01
        alone = model.worst(model.sweep_loop(params, params["tune"], [7], icp))
        assert figures[code] == pytest.approx(alone)
    assert figures[7][0] > 4 * figures[0][0]
    assert figures[0][2] < figures[3][2]


def test_code_figures_refuse_a_missing_code():
    params = dict(rz_ohm=RZ, c1_f=C1, c2_f=2.0e-12, ndiv=NDIV, fref_hz=156.25e6,
                  tune=linear_table(kvco=200e6), icp_up={0: 50e-6}, icp_dn={0: 50e-6})
    with pytest.raises(BenchError, match="code 1"):
        model.code_figures(params, [7])


# ------------------------------------------------------------------------------------------------
# Filter fit
# ------------------------------------------------------------------------------------------------
def test_filter_fit_recovers_known_values():
    freq = np.logspace(3, 9, 121)
    y = model.filter_admittance(9.5e3, 47e-12, 2.1e-12, freq)
    rz, c1, c2, error = model.fit_filter(freq, y)
    assert rz == pytest.approx(9.5e3, rel=1e-4)
    assert c1 == pytest.approx(47e-12, rel=1e-4)
    assert c2 == pytest.approx(2.1e-12, rel=1e-4)
    assert error < 1e-4


def test_filter_fit_tells_c1_from_c2():
    freq = np.logspace(3, 9, 121)
    rz, c1, c2, _ = model.fit_filter(freq, model.filter_admittance(10e3, 20e-12, 5e-12, freq))
    assert (c1, c2) == (pytest.approx(20e-12, rel=1e-4), pytest.approx(5e-12, rel=1e-4))


def test_filter_fit_of_a_resistor_fails():
    freq = np.logspace(3, 9, 121)
    with pytest.raises(BenchError):
        model.fit_filter(freq, np.full(freq.size, 1e-4 + 0j))


def test_filter_fit_with_too_few_points_fails():
    freq = np.logspace(3, 4, 5)
    with pytest.raises(BenchError):
        model.fit_filter(freq, model.filter_admittance(RZ, C1, 2e-12, freq))


# ------------------------------------------------------------------------------------------------
# Pump, detector and divider figures
# ------------------------------------------------------------------------------------------------
def pump_points(up=50e-6, dn=48e-6, swap=False):
    """Currents into each bench source for the 32 points of the pump sweep."""
    io, iob = [], []
    for code in range(8):
        for case in model.CASES:
            raising = case in ("up_ch0", "dn_ch1")
            amps = (up if raising else -dn) * (code + 1) * (-1 if swap else 1)
            io.append(amps)
            iob.append(-amps)
    return np.array(io), np.array(iob)


def test_pump_currents_per_code():
    up, dn = model.pump_currents(*pump_points())
    assert up[3] == pytest.approx(200e-6)
    assert dn[7] == pytest.approx(384e-6)
    assert up[0] == pytest.approx(50e-6)


def test_pump_with_swapped_sign_fails():
    with pytest.raises(BenchError):
        model.pump_currents(*pump_points(swap=True))


def test_pump_with_missing_points_fails():
    io, iob = pump_points()
    with pytest.raises(BenchError):
        model.pump_currents(io[:-4], iob[:-4])


def test_compliance_takes_the_weaker_side():
    vout = np.linspace(0, 1.8, 7)
    source = 200e-6 * np.array([1.0, 1.0, 1.0, 1.0, 0.9, 0.5, 0.0])
    sink = -200e-6 * np.array([0.0, 0.6, 1.0, 1.0, 1.0, 1.0, 1.0])
    fraction = model.compliance(vout, source, sink, 0.9)
    assert fraction.tolist() == pytest.approx([0.0, 0.6, 1.0, 1.0, 0.9, 0.5, 0.0])


def test_compliance_out_of_order_fails():
    vout = np.linspace(1.8, 0, 7)
    with pytest.raises(BenchError):
        model.compliance(vout, np.full(7, 1e-4), np.full(7, -1e-4), 0.9)


def lock_waves(charge=(30e-18, -10e-18), reset=270e-12, period=6.4e-9, cycles=12):
    """REF, UP, DN, CH and output currents with a known net charge in each chop phase."""
    t = np.arange(0, cycles * period + 2e-9, 1e-12)
    phase = (t // period) % 2
    ref = np.where((t % period) < period / 2, 1.8, 0.0)
    pulse = (t % period) < reset
    up = np.where(pulse, 1.8, 0.0)
    dn = np.where(pulse, 1.8, 0.0)
    ch = np.where(((t + 3e-9) // period) % 2 == 1, 1.8, 0.0)
    window = (t % period >= 0.5e-9) & (t % period < 1.5e-9)
    amps = np.where(window, np.where(phase == 1, charge[1], charge[0]) / 1e-9, 0.0)
    return t, ref, up, dn, ch, amps, -amps


def test_lock_figures_reset_and_residue():
    t, ref, up, dn, ch, io, iob = lock_waves()
    reset, residue = model.lock_figures(t, ref, up, dn, ch, io, iob, 0.9, skip=2)
    assert reset == pytest.approx(270e-12, abs=2e-12)
    assert residue[0] == pytest.approx(30e-18, rel=1e-2)
    assert residue[1] == pytest.approx(-10e-18, rel=1e-2)


def test_lock_figures_in_one_chop_phase_fail():
    t, ref, up, dn, ch, io, iob = lock_waves()
    with pytest.raises(BenchError):
        model.lock_figures(t, ref, up, dn, np.zeros_like(ch), io, iob, 0.9, skip=2)


def test_release_delay():
    t = np.linspace(0, 25e-9, 25001)
    hold = np.where(t < 10e-9, 1.8, 0.0)
    div = np.where((t > 11.7e-9) & (t < 14e-9), 1.8, 0.0)
    assert model.release_delay(t, hold, div, 0.9) == pytest.approx(1.7e-9, abs=2e-12)


def test_release_with_div_high_while_held_fails():
    t = np.linspace(0, 25e-9, 25001)
    hold = np.where(t < 10e-9, 1.8, 0.0)
    div = np.where((t > 7e-9) & (t < 8e-9) | (t > 11.7e-9), 1.8, 0.0)
    with pytest.raises(BenchError):
        model.release_delay(t, hold, div, 0.9)


def test_ports_of_a_subcircuit():
    text = "* x\n.subckt todlc_tspcdiv8 VDD VSS INP INN HOLD DIV\n.ends\n"
    assert model.subcircuit_ports(text, "todlc_tspcdiv8") == ["VDD", "VSS", "INP", "INN", "HOLD", "DIV"]
    with pytest.raises(BenchError):
        model.subcircuit_ports(text, "todlc_cp")


def test_ports_found_in_an_included_file(tmp_path, monkeypatch):
    block = tmp_path / "todlc_tspcdiv8.spice"
    block.write_text(".subckt todlc_tspcdiv8 VDD VSS INP INN HOLD DIV\n.ends\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(f"* blocks\n.include {block}\n")
    monkeypatch.setattr(model.sim, "cells_path", lambda wd: netlist)
    assert "HOLD" in model.subcircuit_ports(model.netlist_text(tmp_path), "todlc_tspcdiv8")


# ------------------------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------------------------
def parameters():
    table = linear_table()
    return dict(fref_hz=156.25e6, ndiv=32, vdd=1.8, vcm=0.9, reset_s=270e-12, rz_ohm=RZ, c1_f=C1,
                c2_f=2e-12, bias_start_s=0.39e-6, preset_s=0.08e-6, div_release_s=1.7e-9,
                icp_up={c: 50e-6 * (c + 1) for c in range(8)},
                icp_dn={c: 49e-6 * (c + 1) for c in range(8)},
                compliance=[(0.0, 0.0), (0.9, 1.0), (1.8, 0.0)],
                residue={0: 3e-17, 1: -1e-17}, tune=table)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model.write_parameters(parameters(), path, "test")
    back = model.read_parameters(path)
    assert back["icp_dn"][7] == pytest.approx(392e-6)
    assert back["residue"][1] == pytest.approx(-1e-17)
    assert back["tune"][(15, 1.8)] == pytest.approx(parameters()["tune"][(15, 1.8)], rel=1e-6)
    assert back["c2_f"] == pytest.approx(2e-12)


def edited(tmp_path, change):
    path = tmp_path / "params.txt"
    model.write_parameters(parameters(), path, "test")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: [x for x in lines if not x.startswith("rz_ohm")],
    lambda lines: [x for x in lines if not x.startswith("tune          15")],
    lambda lines: [x for x in lines if not x.startswith("icp_up        7")],
    lambda lines: [x.replace("c1_f          ", "c1_f          4.8e-1x1 ") for x in lines],
    lambda lines: lines + ["gain          3"],
    lambda lines: lines + ["vdd           1.8"],
    lambda lines: [x for x in lines if not x.startswith("compliance    1.8")],
    lambda lines: [x for x in lines if "-1.8000" not in x],
])
def test_garbled_parameter_file_fails(tmp_path, change):
    with pytest.raises(BenchError):
        model.read_parameters(edited(tmp_path, change))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(BenchError):
        model.read_parameters(tmp_path / "none.txt")


def test_step_file_leaves_out_the_start_up_keys(tmp_path):
    path = tmp_path / "step.txt"
    model.write_parameters(parameters(), path, "test", scalars=model.STEP_SCALARS)
    keys = {line.split()[0] for line in path.read_text().splitlines() if not line.startswith("#")}
    assert keys == set(model.STEP_SCALARS) | {"icp_up", "icp_dn", "compliance", "residue", "tune"}
    with pytest.raises(BenchError, match="missing bias_start_s"):
        model.read_parameters(path)


# ------------------------------------------------------------------------------------------------
# Step run parameters
# ------------------------------------------------------------------------------------------------
def test_step_parameters_simulate_only_the_missing_points(tmp_path, monkeypatch):
    runs = []

    def curve(bands, vds, wd):
        runs.append((tuple(bands), tuple(vds)))
        return {(b, v): 5.0e9 + 200e6 * v for b in bands for v in vds}

    for part in ("measure_pump", "measure_lock", "measure_filter"):
        monkeypatch.setattr(model, part, lambda wd, vdd, part=part: {part: 1.0})
    monkeypatch.setattr(model.vco, "tuning_curve", curve)
    known = {(6, v): 4.9e9 + 150e6 * v for v in (-0.4, -0.2, 0.0, 0.2, 0.4)}
    known[(5, 0.1)] = 1.0
    params = model.measure_step(tmp_path, 6, known)

    detailed = sorted({v for v in set(model.VD_COARSE) | set(model.VD_FINE) if abs(v) <= 0.4}
                      | {-1.8, 1.8})
    assert detailed == [-1.8, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4, 1.8]
    assert sorted(v for _, v in params["tune"]) == detailed
    assert {b for b, _ in params["tune"]} == {6}
    assert params["tune"][(6, 0.2)] == known[(6, 0.2)]
    assert params["tune"][(6, 0.1)] == pytest.approx(5.02e9)
    assert runs == [((6,), tuple(v for v in detailed if (6, v) not in known))]
    assert {"measure_pump", "measure_lock", "measure_filter"} <= set(params)


# ------------------------------------------------------------------------------------------------
# Model runner output
# ------------------------------------------------------------------------------------------------
RUNNER_TEXT = ("startup_us = 28.4, settle_us = 1.31, band = 9, vd_lock_v = -0.079, locked_us = 33.0, "
               "pullin_cycles = 233\n")


def test_runner_figures():
    assert model.runner_figures(RUNNER_TEXT) == dict(startup_us=28.4, settle_us=1.31, band=9,
                                                     vd_lock_v=-0.079, locked_us=33.0,
                                                     pullin_cycles=233)


@pytest.mark.parametrize("text", [
    "startup_us = 28.4, settle_us = 1.31, band = 9, vd_lock_v = -0.079\n",
    "startup_us = 28.4, settle_us = 1.3x, band = 9, vd_lock_v = -0.079, locked_us = 33.0\n",
    RUNNER_TEXT.replace(", pullin_cycles = 233", ""),
    RUNNER_TEXT.replace("= 233", "= 23x"),
    "",
])
def test_runner_output_with_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(BenchError):
        model.runner_figures(text)


# Unequal pull-ins in both orders
@pytest.mark.parametrize("order", [1, -1])
def test_longest_pullin_is_picked(order):
    runs = [(233.0, "measured release", 9), (240.0, "+release_phase_ps=1600", 10)][::order]
    assert model.longest_pullin(runs) == (240.0, "+release_phase_ps=1600", 10)


def test_no_pullin_fails():
    with pytest.raises(BenchError):
        model.longest_pullin([])


def test_trace_and_its_settling(tmp_path):
    times = np.arange(400) / 156.25e6
    errors = 200e-12 * np.exp(-times / 0.3e-6) + 2e-12
    path = tmp_path / "trace.txt"
    np.savetxt(path, np.column_stack([times, errors]))
    got_times, got_errors = model.read_trace(path)
    expected = 0.3 * np.log(200 / 10)
    assert model.step_settle(got_times, got_errors) == pytest.approx(expected, abs=0.01)


def test_trace_that_never_holds_gives_99(tmp_path):
    times = np.arange(200) / 156.25e6
    errors = 200e-12 * np.exp(-times / 0.3e-6)
    assert model.step_settle(times, errors) == 99.0


@pytest.mark.parametrize("text", ["0 1e-12\n1e-9 x\n2e-9 0\n3e-9 0\n", "0 1e-12\n", "0 1 2\n1 2 3\n",
                                  "0 1e-12\n2e-9 0\n1e-9 0\n3e-9 0\n"])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        model.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(BenchError):
        model.read_trace(tmp_path / "none.txt")


def test_runner_exit_fails(tmp_path):
    runner = tmp_path / "runner"
    runner.write_text("#!/bin/sh\necho 'assertion failed' >&2\nexit 3\n")
    runner.chmod(0o755)
    with pytest.raises(BenchError):
        model.run_model(runner, tmp_path / "params.txt", "+run=startup")


def test_searched_bands_are_those_of_every_start_up_run(tmp_path, monkeypatch):
    bands = iter([9, 9, 10, 9, 10])
    asked = []

    def runner(path, params_path, *options):
        asked.append(options)
        assert model.read_parameters(params_path)["tune"][(15, 1.8)] > 0
        return (f"startup_us = 28.4, settle_us = 1.31, band = {next(bands)}, vd_lock_v = -0.079, "
                "locked_us = 33.0, pullin_cycles = 233\n")

    monkeypatch.setattr(model, "build_runner", lambda: "runner")
    monkeypatch.setattr(model, "run_model", runner)
    assert model.searched_bands(parameters(), tmp_path) == [9, 10]
    assert len(asked) == len(model.RELEASE_PS) + 1
    assert all("+run=startup" in options for options in asked)


def test_searched_bands_with_a_garbled_run_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "build_runner", lambda: "runner")
    monkeypatch.setattr(model, "run_model", lambda *args: "startup_us = 28.4, band = 9\n")
    with pytest.raises(BenchError):
        model.searched_bands(parameters(), tmp_path)


# ------------------------------------------------------------------------------------------------
# Model agreement
# ------------------------------------------------------------------------------------------------
def response(cycles=300, tau=40, offset=0.0, alternation=0.0, scale=1.0):
    k = np.arange(cycles)
    return scale * 200e-12 * np.exp(-k / tau) + offset + alternation * (-1) ** k


def test_same_response_agrees_whatever_its_offset_and_alternation():
    loop = response(offset=6e-12, alternation=8e-12)
    assert lock.model_error(loop, response(), 200e-12) == pytest.approx(0.0, abs=1e-6)


def test_scaled_response_gives_its_gap():
    error = lock.model_error(response(), response(scale=0.8), 200e-12)
    assert error == pytest.approx(20 * (1 + np.exp(-1 / 40)) / 2, rel=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_model_error_is_the_same_either_way(swap):
    pair = (response(scale=0.9), response(tau=50))
    forward = lock.model_error(pair[0], pair[1], 200e-12)
    backward = lock.model_error(pair[1], pair[0], 200e-12)
    assert forward == pytest.approx(backward)
    assert forward > 5


def test_short_response_fails():
    with pytest.raises(BenchError):
        lock.model_error(response(cycles=20), response(), 200e-12)



def test_filter_run_prints_its_operating_point_before_the_ac_run():
    lines = model.filter_deck(1.8).splitlines()
    assert lines.index("op") < lines.index(f"echo {model.sim.OP_HEADING}") < lines.index("print all")
    assert lines.index("print all") < next(k for k, line in enumerate(lines) if line.startswith("ac "))
