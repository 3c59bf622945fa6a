# ------------------------------------------------------------------------------------------------
# test_logic.py   Logic bench logs and the model bench's comparison
# ------------------------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

import logic
import model
from todlc_sim import BenchError

GOOD = """case start_tt pass
case cal_fail pass
case r4_override_short miss: locked with the band 400 ppm short of the target
cases = 3
failures = 2
"""


def test_good_log():
    assert logic.parse_bench(GOOD) == (3, 2)


def test_all_passed():
    text = "case a pass\ncase b pass\ncases = 2\nfailures = 0\n"
    assert logic.parse_bench(text) == (2, 0)


RESET = "check enabled + 3 us  unknown bits 0\nunknown_outputs = 7\nvalue_errors = 2\n"


def test_reset_counts():
    assert logic.parse_reset(RESET) == (7, 2)
    assert logic.parse_reset(RESET, exit_code=1) == (7, 2)


def test_reset_failed_with_nothing_counted():
    clean = RESET.replace("= 7", "= 0").replace("= 2", "= 0")
    assert logic.parse_reset(clean) == (0, 0)
    with pytest.raises(BenchError):
        logic.parse_reset(clean, exit_code=1)


def test_missing_value_errors_line():
    with pytest.raises(BenchError):
        logic.parse_reset(RESET.replace("value_errors = 2\n", ""))


def test_missing_failures_line():
    with pytest.raises(BenchError):
        logic.parse_bench(GOOD.replace("failures = 2\n", ""))


def test_missing_reset_line():
    with pytest.raises(BenchError):
        logic.parse_reset("check enabled + 3 us  unknown bits 0\nvalue_errors = 0\n")


def test_garbled_count():
    with pytest.raises(BenchError):
        logic.parse_bench(GOOD.replace("cases = 3", "cases = 3x"))


def test_garbled_case_line():
    with pytest.raises(BenchError):
        logic.parse_bench(GOOD.replace("case cal_fail pass", "case cal_fail passed"))


def test_case_count_disagrees():
    with pytest.raises(BenchError):
        logic.parse_bench(GOOD.replace("cases = 3", "cases = 4"))


def test_miss_without_failure():
    with pytest.raises(BenchError):
        logic.parse_bench(GOOD.replace("failures = 2", "failures = 0"))


def test_repeated_total():
    with pytest.raises(BenchError):
        logic.parse_bench(GOOD + "failures = 0\n")


# ------------------------------------------------------------------------------------------------
# Model bench against the logic bench's parameter file
# ------------------------------------------------------------------------------------------------
KVCO = 200e6
SHARE_KEYS = ("icp", "kvco", "rz_ohm", "c1_f", "c2_f")


def parameters(icp=200e-6, kvco_scale=1.0, residue=(3e-15, 1e-15), **scalars):
    """Sixteen straight bands 50 MHz apart, 200 MHz/V, so that bands 7 to 9 hold 5.0 GHz."""
    tune = {}
    for band in range(16):
        for vd in (-1.8, -0.4, 0.0, 0.4, 1.8):
            freq = 4.6e9 + 50e6 * band + KVCO * vd
            tune[(band, vd)] = model.TARGET + kvco_scale * (freq - model.TARGET)
    params = dict(fref_hz=156.25e6, ndiv=32, vdd=1.8, vcm=0.9, reset_s=270e-12, rz_ohm=7.5e3,
                  c1_f=64e-12, c2_f=2.8e-12, bias_start_s=0.39e-6, preset_s=0.1e-6,
                  div_release_s=1.7e-9, icp_up={c: icp / 4 * (c + 1) for c in range(8)},
                  icp_dn={c: icp / 4 * (c + 1) for c in range(8)},
                  compliance=[(0.0, 0.0), (0.9, 1.0), (1.8, 0.0)],
                  residue={0: residue[0], 1: residue[1]}, tune=tune)
    params.update(scalars)
    return params


@pytest.fixture
def cases(tmp_path):
    model.write_parameters(parameters(), tmp_path / "model_params_ss.txt", "test")
    return tmp_path


def test_logic_figures_known_answer():
    figures = model.logic_figures(parameters())
    assert figures["icp_a"] == pytest.approx(200e-6)
    assert figures["kvco_min_hz_v"] == pytest.approx(KVCO, rel=1e-6)
    assert figures["kvco_max_hz_v"] == pytest.approx(KVCO, rel=1e-6)
    assert figures["spe_s"] == pytest.approx(10e-12)
    assert figures["c1_f"] == 64e-12 and figures["c2_f"] == 2.8e-12


def test_same_figures_have_no_gap(cases):
    assert model.compare_logic_figures(parameters(), "ss", cases) == pytest.approx(0.0, abs=1e-9)


def test_gap_known_answer(cases):
    assert model.compare_logic_figures(varied("c2_f", 1.2), "ss", cases) == pytest.approx(20.0)
    assert model.compare_logic_figures(varied("rz_ohm", 0.5), "ss", cases) == pytest.approx(50.0)


def varied(key, factor):
    if key == "icp":
        return parameters(icp=200e-6 * factor)
    if key == "kvco":
        return parameters(kvco_scale=factor)
    return parameters(**{key: parameters()[key] * factor})


@pytest.mark.parametrize("c2_factor, rz_factor", [(1.2, 0.7), (1.3, 0.8)])
def test_gap_is_the_larger_of_two(cases, c2_factor, rz_factor):
    params = varied("c2_f", c2_factor)
    params["rz_ohm"] *= rz_factor
    assert model.compare_logic_figures(params, "ss", cases) == pytest.approx(30.0)


@pytest.mark.parametrize("key", SHARE_KEYS)
@pytest.mark.parametrize("factor", [0.91, 1.09])
def test_figure_inside_the_share_passes(cases, key, factor):
    assert model.compare_logic_figures(varied(key, factor), "ss", cases) <= 10.0


@pytest.mark.parametrize("key", SHARE_KEYS)
@pytest.mark.parametrize("factor", [0.89, 1.11])
def test_figure_outside_the_share_fails(cases, key, factor):
    assert model.compare_logic_figures(varied(key, factor), "ss", cases) > 10.0


# The static phase error of 10 ps may move by 10 % of the specification's 15 ps
@pytest.mark.parametrize("error_ps, inside", [(8.6, True), (11.4, True), (8.4, False),
                                              (11.6, False)])
def test_static_phase_error_share(cases, error_ps, inside):
    charge = error_ps * 1e-12 * 200e-6
    params = parameters(residue=(charge, charge))
    gap = model.compare_logic_figures(params, "ss", cases)
    assert (gap <= 10.0) is inside


def test_missing_logic_file_fails(tmp_path):
    with pytest.raises(BenchError, match="logic bench figures"):
        model.compare_logic_figures(parameters(), "ss", tmp_path)


def test_logic_file_without_a_figure_fails(cases):
    path = cases / "model_params_ss.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("c2_f")))
    with pytest.raises(BenchError, match="missing c2_f"):
        model.compare_logic_figures(parameters(), "ss", cases)


def test_crossing_is_not_compared_and_says_so(cases, capsys):
    assert model.compare_logic_figures(parameters(), "sscold", cases) is None
    assert "not compared" in capsys.readouterr().out


# ------------------------------------------------------------------------------------------------
# Parameter file generator
# ------------------------------------------------------------------------------------------------
def generator():
    spec = importlib.util.spec_from_file_location(
        "logic_params", Path(__file__).resolve().parent.parent / "tools" / "logic_params.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("exit_code, errors, accepted", [
    (0, "", True),
    (1, "bench failed: logic bench figures: missing parameter file\n", True),
    (1, "bench failed: pump: ngspice exited 1\n", False),
    (1, "", False),
    (1, "bench failed: logic bench figures differ\nbench failed: lock run: too few edges\n", False),
])
def test_generator_takes_a_pass_or_the_comparison_alone(exit_code, errors, accepted):
    assert generator().finished(exit_code, errors) is accepted


def test_generated_file_says_so_first(tmp_path):
    written = tmp_path / "model_params.txt"
    model.write_parameters(parameters(), written, "model parameters at corner ff")
    text = generator().generated("ff", written, "0123456789ab")
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by make logic-params")
    assert "model bench at ff, commit 0123456789ab" in lines[0]
    assert sum(line.startswith("#") for line in lines) == 4
    copy = tmp_path / "copy.txt"
    copy.write_text(text)
    assert model.read_parameters(copy)["c1_f"] == pytest.approx(64e-12)
