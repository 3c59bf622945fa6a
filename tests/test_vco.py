# ------------------------------------------------------------------------------------------------
# test_vco.py   Measurement checks of the oscillator bench
# ------------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import vco
from todlc_sim import BenchError

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------------------------
# Synthetic tables
# ------------------------------------------------------------------------------------------------
def linear_curve(bands=4, centre=4.8e9, step=40e6, kvco=150e6):
    """Straight tuning lines, band b centred at centre + b * step."""
    return {(b, vd): centre + b * step + kvco * vd for b in range(bands) for vd in vco.VDS}


def run_table(freq, amplitude=0.5, stop=vco.STOP, step=2e-12, level=0.8):
    t = np.arange(0.0, stop, step)
    phase = 2 * np.pi * freq * t
    table = {"time": t,
             "tankp": level + amplitude * np.sin(phase),
             "tankn": level - amplitude * np.sin(phase),
             "idd": np.full_like(t, 5e-3),
             "0": np.zeros_like(t)}
    for node in vco.NODES:
        table[node] = np.full_like(t, 0.9)
    table["vdd"] = np.full_like(t, 1.8)
    table["xvco.tankp"] = table["tankp"]
    table["xvco.tankn"] = table["tankn"]
    return table


# ------------------------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------------------------
def test_frequency_swing_and_power_of_a_known_sine():
    result = vco.measure_run(run_table(4.9e9), 1.8)
    assert result["freq"] == pytest.approx(4.9e9, rel=1e-4)
    assert result["swing"] == pytest.approx(1.0, rel=1e-3)
    assert result["power"] == pytest.approx(9e-3, rel=1e-6)
    assert result["stress"]["core pair"] == pytest.approx(1.3, abs=2e-3)


def test_a_dead_oscillator_fails():
    with pytest.raises(BenchError):
        vco.measure_run(run_table(4.9e9, amplitude=0.01), 1.8)


def test_a_run_shorter_than_the_window_fails():
    with pytest.raises(BenchError):
        vco.measure_run(run_table(4.9e9, stop=3e-9), 1.8)


@pytest.mark.parametrize("level", [-0.5, 2.5])
def test_a_starting_point_outside_the_rails_fails(level):
    table = run_table(4.9e9)
    table["xvco.gatemn"] = table["xvco.gatemn"].copy()
    table["xvco.gatemn"][0] = level
    with pytest.raises(BenchError):
        vco.measure_run(table, 1.8)


@pytest.mark.parametrize("node, group", [("xvco.gatelp", "varactor A"), ("xvco.gatemn", "varactor A"),
                                         ("xvco.biasl", "group switch"), ("xvco.midoff", "group switch")])
def test_band_switched_groups_are_in_the_stress_check(node, group):
    table = run_table(4.9e9)
    table[node] = np.where(table["time"] > 1e-9, 3.0, 0.9)
    stress = vco.measure_run(table, 1.8)["stress"]
    assert stress[group] == pytest.approx(3.0)
    assert stress["core pair"] == pytest.approx(1.3, abs=2e-3)


# ------------------------------------------------------------------------------------------------
# Band figures
# ------------------------------------------------------------------------------------------------
def test_band_figures_of_straight_lines():
    figures = vco.band_figures(linear_curve())
    assert figures["fmin"] == pytest.approx(4.8e9 - 60e6)
    assert figures["fmax"] == pytest.approx(4.8e9 + 120e6 + 60e6)
    assert figures["width_min"] == pytest.approx(120e6)
    assert figures["step_max"] == pytest.approx(40e6)
    assert figures["overlap_min"] == pytest.approx((120e6 - 40e6) / 120e6)
    assert figures["kvco_min"] == pytest.approx(150e6, rel=1e-6)
    assert figures["kvco_max"] == pytest.approx(150e6, rel=1e-6)


@pytest.mark.parametrize("wide", [0, 1])
def test_overlap_uses_the_narrower_band_in_either_order(wide):
    curve = linear_curve(bands=2)
    narrow = 1 - wide
    for vd in vco.VDS:
        curve[(wide, vd)] = 4.8e9 + wide * 40e6 + 200e6 * vd
    figures = vco.band_figures(curve)
    assert figures["width_min"] == pytest.approx(120e6)
    expected = (curve[(0, 0.4)] - curve[(1, -0.4)]) / 120e6
    assert figures["overlap_min"] == pytest.approx(expected)
    assert figures["kvco_max"] == pytest.approx(200e6, rel=1e-6)
    assert curve[(narrow, 0.4)] - curve[(narrow, -0.4)] == pytest.approx(120e6)


@pytest.mark.parametrize("steep_band", [0, 3])
def test_kvco_extremes_found_in_either_order(steep_band):
    curve = linear_curve()
    for vd in vco.VDS:
        curve[(steep_band, vd)] += 30e6 * vd
    figures = vco.band_figures(curve)
    assert figures["kvco_max"] == pytest.approx(180e6, rel=1e-6)
    assert figures["kvco_min"] == pytest.approx(150e6, rel=1e-6)


@pytest.mark.parametrize("wide_gap", [0, 2])
def test_largest_step_found_in_either_order(wide_gap):
    curve = linear_curve()
    for b in range(wide_gap + 1, 4):
        for vd in vco.VDS:
            curve[(b, vd)] += 15e6
    assert vco.band_figures(curve)["step_max"] == pytest.approx(55e6)


def test_gain_from_each_half_of_the_control_range():
    curve = linear_curve(bands=2)
    for b in range(2):
        for vd in vco.VDS:
            curve[(b, vd)] += 200e6 * vd ** 2
    figures = vco.band_figures(curve)
    assert figures["kvco_min"] == pytest.approx(150e6 - 200e6 * 0.4, rel=1e-6)
    assert figures["kvco_max"] == pytest.approx(150e6 + 200e6 * 0.4, rel=1e-6)


def test_falling_tuning_fails():
    curve = {key: 2 * 4.8e9 - value for key, value in linear_curve().items()}
    with pytest.raises(BenchError):
        vco.band_figures(curve)


def test_missing_point_fails():
    curve = linear_curve()
    del curve[(2, 0.4)]
    with pytest.raises(BenchError):
        vco.band_figures(curve)


# ------------------------------------------------------------------------------------------------
# Tuning table files
# ------------------------------------------------------------------------------------------------
def test_table_round_trip(tmp_path):
    curve = linear_curve()
    vco.write_table(curve, tmp_path / "tuning.csv")
    back = vco.read_tuning_table(tmp_path / "tuning.csv")
    assert back.keys() == curve.keys()
    for key in curve:
        assert back[key] == pytest.approx(curve[key], abs=1e3)


def test_case_table_figures():
    figures = vco.band_figures(vco.read_tuning_table(CASES / "vco_tuning.csv"))
    assert figures["fmin"] == pytest.approx(4.74e9)
    assert figures["fmax"] == pytest.approx(4.92e9)
    assert figures["overlap_min"] == pytest.approx(0.5)


def test_garbled_table_fails():
    with pytest.raises(BenchError):
        vco.read_tuning_table(CASES / "vco_garbled.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        vco.read_tuning_table(tmp_path / "none.csv")


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------
BIAS = dict(ibvco=100e-6, vcm=0.9)


def test_band_code_drives_the_right_bits():
    text = vco.deck([5], [0.2], 1.8, BIAS)
    assert "alter vb0 dc = 1.8" in text
    assert "alter vb1 dc = 0" in text
    assert "alter vb2 dc = 1.8" in text
    assert "alter vb3 dc = 0" in text


def test_only_the_written_vectors_are_saved():
    text = vco.deck([5], [0.2], 1.8, BIAS)
    saved = [line for line in text.splitlines() if line.startswith(".save")]
    written = [line for line in text.splitlines() if line.startswith("wrdata")]
    assert len(saved) == 1 and len(written) == 1
    assert saved[0].split()[1:] == written[0].split()[2:]
    assert "v(xvco.gatelp)" in saved[0] and "i(vdd)" in saved[0]


def test_control_polarity():
    text = vco.deck([0], [0.2], 1.8, BIAS)
    assert "alter vcpo dc = 1" in text
    assert "alter vcpob dc = 0.8" in text


# ------------------------------------------------------------------------------------------------
# Half width
# ------------------------------------------------------------------------------------------------
def test_half_width_of_straight_lines():
    assert vco.half_width_min(linear_curve(kvco=160e6)) == pytest.approx(64e6)


@pytest.mark.parametrize("narrow_band", [0, 3])
def test_half_width_takes_the_narrower_side_of_any_band(narrow_band):
    curve = linear_curve(kvco=160e6)
    curve[(narrow_band, vco.VD_EDGE)] = curve[(narrow_band, 0.0)] + 50e6
    assert vco.half_width_min(curve) == pytest.approx(50e6)


def test_half_width_below_the_middle():
    curve = linear_curve(kvco=160e6)
    curve[(2, -vco.VD_EDGE)] = curve[(2, 0.0)] - 45e6
    assert vco.half_width_min(curve) == pytest.approx(45e6)


def test_half_width_missing_edge_fails():
    curve = linear_curve()
    del curve[(1, -vco.VD_EDGE)]
    with pytest.raises(BenchError):
        vco.half_width_min(curve)


# ------------------------------------------------------------------------------------------------
# Lock points
# ------------------------------------------------------------------------------------------------
def lock_curve(kvco=200e6, middles=(4.88e9, 4.94e9, 5.01e9, 5.07e9), vds=vco.VDS + vco.LOCK_VDS):
    """Straight bands with the given middles."""
    return {(b, vd): middle + kvco * vd for b, middle in enumerate(middles) for vd in vds}


def test_bands_that_hold_the_target():
    # reaches 4.96, 5.02, 5.09 and 5.15 GHz at +0.4 V, starts at 4.80, 4.86, 4.93, 4.99
    assert vco.lock_bands(lock_curve()) == [1, 2, 3]


def test_lock_window_uses_each_neighbour_step():
    low, high = vco.lock_window(lock_curve(), 1)
    assert low == pytest.approx(4.94e9 - 30e6 - vco.COUNT - vco.DRIFT)
    assert high == pytest.approx(4.94e9 + 35e6 + vco.COUNT + vco.DRIFT)


@pytest.mark.parametrize("band, step", [(0, 60e6), (3, 60e6)])
def test_end_band_takes_its_one_neighbour_step(band, step):
    middle = (4.88e9, 4.94e9, 5.01e9, 5.07e9)[band]
    low, high = vco.lock_window(lock_curve(), band)
    assert middle - low == pytest.approx(step / 2 + vco.COUNT + vco.DRIFT)
    assert high - middle == pytest.approx(step / 2 + vco.COUNT + vco.DRIFT)


def test_lock_window_of_falling_middles_fails():
    with pytest.raises(BenchError):
        vco.lock_window(lock_curve(middles=(5.0e9, 4.95e9)), 0)


def test_chords_inside_the_window():
    points = [(-0.4, 4.90e9), (-0.2, 4.92e9), (0.0, 4.96e9), (0.2, 4.99e9), (0.4, 5.00e9)]
    # chords 100, 200, 150 and 50 MHz/V; the window meets the middle two only
    assert vco.kvco_over_window(points, 4.93e9, 4.97e9) == pytest.approx((150e6, 200e6))
    assert vco.kvco_over_window(points, 4.85e9, 5.05e9) == pytest.approx((50e6, 200e6))


def test_chords_that_fall_fail():
    points = [(-0.4, 4.90e9), (0.0, 4.95e9), (0.4, 4.94e9)]
    with pytest.raises(BenchError):
        vco.kvco_over_window(points, 4.90e9, 4.95e9)


def test_window_beside_the_band_fails():
    points = [(-0.4, 4.90e9), (0.0, 4.95e9), (0.4, 5.00e9)]
    with pytest.raises(BenchError):
        vco.kvco_over_window(points, 5.10e9, 5.20e9)


def test_lock_figures_of_straight_bands():
    figures = vco.lock_figures(lock_curve(kvco=220e6), centre=200e6)
    assert figures["kvco_min"] == pytest.approx(220e6, rel=1e-6)
    assert figures["kvco_max"] == pytest.approx(220e6, rel=1e-6)
    assert figures["deviation"] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("steep_band", [1, 3])
def test_lock_figures_find_the_steeper_band_in_either_order(steep_band):
    curve = lock_curve(kvco=200e6)
    for (b, vd) in list(curve):
        if b == steep_band:
            curve[(b, vd)] += 40e6 * vd
    figures = vco.lock_figures(curve, centre=200e6)
    assert figures["kvco_max"] == pytest.approx(240e6, rel=1e-6)
    assert figures["kvco_min"] == pytest.approx(200e6, rel=1e-6)
    assert figures["deviation"] == pytest.approx(20.0, rel=1e-6)


def test_lock_deviation_below_the_centre():
    figures = vco.lock_figures(lock_curve(kvco=170e6), centre=200e6)
    assert figures["deviation"] == pytest.approx(15.0, rel=1e-6)


def test_lock_slope_leaves_out_a_band_that_misses_the_target():
    curve = lock_curve(kvco=200e6)
    for vd in vco.VDS + vco.LOCK_VDS:
        curve[(0, vd)] = 4.88e9 + 100e6 * vd
    assert vco.lock_figures(curve, centre=200e6)["kvco_min"] == pytest.approx(200e6, rel=1e-6)


def test_no_band_at_the_target_fails():
    with pytest.raises(BenchError):
        vco.lock_figures(lock_curve(middles=(4.60e9, 4.66e9)))


# ------------------------------------------------------------------------------------------------
# Search margin
# ------------------------------------------------------------------------------------------------
def package(tmp_path, tolerance="5", target="512"):
    path = tmp_path / "pkg.sv"
    path.write_text(f"  localparam int unsigned COUNT_TOLERANCE = {tolerance};\n"
                    f"  localparam int unsigned COUNT_TARGET    = {target};\n")
    return path


def test_search_tolerance_in_counts_of_the_target(tmp_path):
    assert vco.search_tolerance(package(tmp_path, "4")) == pytest.approx(39.0625e6)
    assert vco.search_tolerance(package(tmp_path, "5", "1024")) == pytest.approx(24.4140625e6)


def test_search_tolerance_of_the_logic_package():
    assert vco.search_tolerance() > 0


@pytest.mark.parametrize("text", ["", "localparam int unsigned COUNT_TOLERANCE = 4;",
                                  "localparam int unsigned COUNT_TOLERANCE = x;\n"
                                  "localparam int unsigned COUNT_TARGET = 512;"])
def test_search_tolerance_refuses_a_garbled_package(tmp_path, text):
    (tmp_path / "pkg.sv").write_text(text)
    with pytest.raises(BenchError):
        vco.search_tolerance(tmp_path / "pkg.sv")
    with pytest.raises(BenchError, match="missing"):
        vco.search_tolerance(tmp_path / "none.sv")


def test_search_margin_is_tolerance_less_half_the_step():
    assert vco.search_margin(77.4e6, 39.0625e6) == pytest.approx(0.3625e6)
    assert vco.search_margin(90e6, 39.0625e6) == pytest.approx(-5.9375e6)
    with pytest.raises(BenchError):
        vco.search_margin(0.0, 39e6)


# ------------------------------------------------------------------------------------------------
# Bias point
# ------------------------------------------------------------------------------------------------
def test_bias_point_reads_the_current_and_vcm():
    log = "xvco.vcm = 1.0\nvcm = 8.52e-01\nvmeas#branch = 6.7e-05\n"
    assert vco.bias_point(log, 1.71) == dict(ibvco=67e-6, vcm=0.852)


def test_bias_point_sets_the_deck_sources():
    text = vco.deck([0], [0.2], 1.8, dict(ibvco=103e-6, vcm=0.893))
    assert "iibvco ibvco_sink 0 0.000103" in text
    assert "vvcm vcm 0 0.893" in text
    assert "alter vcpo dc = 0.993" in text


@pytest.mark.parametrize("log", ["vcm = 0.9\nvmeas#branch = -1e-4\n", "vcm = 0.9\nvmeas#branch = 1e-7\n",
                                 "vcm = 1.7\nvmeas#branch = 1e-4\n", "vcm = 0.9\n",
                                 "vmeas#branch = 1e-4\n", "vcm = x\nvmeas#branch = 1e-4\n"])
def test_bias_point_refuses_a_wrong_or_missing_value(log):
    with pytest.raises(BenchError):
        vco.bias_point(log, 1.8)
