# ------------------------------------------------------------------------------------------------
# test_todlc_sim.py   Shared waveform measurements against known answers
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

import todlc_sim as ts
from todlc_sim import BenchError


def clock(freq, duty, cycles=10, step=1e-12, edge=20e-12):
    t = np.arange(0, cycles / freq, step)
    phase = np.mod(t * freq, 1.0) / freq
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - duty / freq) / edge, 0, 1)
    return t, 1.8 * (up - down)


# ------------------------------------------------------------------------------------------------
# Edges, frequency and duty
# ------------------------------------------------------------------------------------------------
def test_rising_and_falling_edges_are_told_apart():
    t, v = clock(1e9, 0.3)
    rise = ts.crossings(t, v, 0.9, "rise")
    fall = ts.crossings(t, v, 0.9, "fall")
    assert np.allclose(np.mod(rise, 1e-9), 10e-12, atol=1e-13)
    assert np.allclose(np.mod(fall, 1e-9), 310e-12, atol=1e-13)


def test_frequency_of_a_known_clock():
    t, v = clock(5e9, 0.5, cycles=40, step=0.2e-12, edge=10e-12)
    assert ts.frequency(t, v, 0.9) == pytest.approx(5e9, rel=1e-6)
    t, v = clock(2.5e9, 0.5, cycles=40, step=0.2e-12, edge=10e-12)
    assert ts.frequency(t, v, 0.9) == pytest.approx(2.5e9, rel=1e-6)


def test_duty_cycle_and_its_complement():
    t, v = clock(1e9, 0.3)
    assert ts.duty_cycle(t, v, 0.9) == pytest.approx(0.3, abs=1e-3)
    assert ts.duty_cycle(t, 1.8 - v, 0.9) == pytest.approx(0.7, abs=1e-3)


def test_flat_signal_has_no_frequency():
    t = np.linspace(0, 1e-8, 1000)
    with pytest.raises(BenchError):
        ts.frequency(t, np.zeros_like(t), 0.9)


def test_unequal_lengths_fail():
    with pytest.raises(BenchError):
        ts.crossings(np.arange(10.0), np.arange(9.0), 0.5)


# ------------------------------------------------------------------------------------------------
# Files and logs
# ------------------------------------------------------------------------------------------------
def test_wrdata_table_reads_back(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n2e-9 3 2e-9 7\n")
    data = ts.read_table(path, ["a", "b"])
    assert np.allclose(data["a"], [1, 2, 3])
    assert np.allclose(data["b"], [5, 6, 7])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n")
    with pytest.raises(BenchError):
        ts.read_table(path, ["a"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1\n1e-9 x\n")
    with pytest.raises(BenchError):
        ts.read_table(path, ["a"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        ts.read_table(tmp_path / "none.txt", ["a"])


def test_log_value_and_missing_value():
    text = "tdelay = 1.25e-10\nother = 3\n"
    assert ts.log_value(text, "tdelay") == pytest.approx(1.25e-10)
    with pytest.raises(BenchError):
        ts.log_value(text, "absent")


def test_figure_refuses_a_missing_value(capsys):
    ts.figure("bench.x_y", 2.5)
    assert capsys.readouterr().out.strip() == "x_y = 2.5"
    with pytest.raises(BenchError):
        ts.figure("x.y", float("nan"))


# ------------------------------------------------------------------------------------------------
# Log errors
# ------------------------------------------------------------------------------------------------
SOLVED = "Initial Transient Solution\n--------------\nNode  Voltage\n----  -------\nvdd  1.8\n"
RANGE = "Error: -1.01351e+08 out of range for cosh\n    in line b.xpll.xvco.xvbn.bcg\n"


def test_range_error_before_the_solution_passes_only_when_the_solution_is_checked():
    assert ts.first_error(RANGE + SOLVED, solution_checked=True) is None
    assert ts.first_error(RANGE + SOLVED).startswith("Error: -1.01351e+08")


PRODUCT = "Error: -5.8705e+307, -8 out of range for *\n    in line b.xvco.xva1n.bcg\n"


def test_range_error_of_a_product_passes_only_before_a_checked_solution():
    text = PRODUCT + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert ts.first_error(SOLVED + text, solution_checked=True) is None
    assert ts.first_error(SOLVED + text).startswith("Error: -5.8705e+307, -8")
    assert ts.first_error(SOLVED + "Note: Dynamic gmin stepping completed\n" + PRODUCT,
                          solution_checked=True).startswith("Error: -5.8705e+307")


@pytest.mark.parametrize("line", ["Error: x out of range for cosh", "Error: 1e3 out of range for cosh (vd)"])
def test_garbled_range_errors_count(line):
    assert ts.first_error(line + "\n" + SOLVED, solution_checked=True).startswith(line[:12])


def test_errors_after_the_solution_always_count():
    assert ts.first_error(SOLVED + RANGE, solution_checked=True).startswith("Error: -1.01351e+08")
    late = SOLVED + "doAnalyses: TRAN:  Timestep too small\n"
    assert "Timestep too small" in ts.first_error(late, solution_checked=True)


def test_other_errors_before_the_solution_count():
    text = "Error: unknown subckt: x1 a b nothere\n" + SOLVED
    assert ts.first_error(text, solution_checked=True).startswith("Error: unknown subckt")
    assert ts.first_error(SOLVED) is None


def test_range_error_in_stderr_before_gmin_stepping_ends_passes():
    # stdout (with the solution) comes first in the log, stderr after it
    text = SOLVED + RANGE + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert ts.first_error(text, solution_checked=True) is None
    assert ts.first_error(text) is not None


# ------------------------------------------------------------------------------------------------
# Inputs checked before the folder is touched
# ------------------------------------------------------------------------------------------------
@pytest.fixture
def direct_run(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    kept = folder / "lock.raw"
    kept.write_text("earlier run")
    return folder, kept


def test_unknown_corner_lists_every_corner(direct_run, monkeypatch):
    monkeypatch.setenv("TODLC_CORNER", "typical")
    with pytest.raises(BenchError) as caught:
        ts.workdir("lock")
    message = str(caught.value)
    assert "typical" in message
    for name in ["tt", "ss", "ff"] + ts.CROSSINGS:
        assert name in message
    assert direct_run[1].read_text() == "earlier run"


def test_missing_kit_fails_before_the_folder_is_touched(direct_run, monkeypatch, tmp_path):
    monkeypatch.setenv("TODLC_CORNER", "ss")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="PDK_ROOT"):
        ts.workdir("lock")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(BenchError, match="PDK_ROOT"):
        ts.workdir("lock")
    assert direct_run[1].read_text() == "earlier run"


def test_kit_without_the_corner_files_fails(direct_run, monkeypatch, tmp_path):
    combined = tmp_path / "nokit" / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    monkeypatch.setenv("TODLC_CORNER", "ff")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="parameters_fet_ff"):
        ts.workdir("lock")
    assert direct_run[1].read_text() == "earlier run"


def test_missing_signoff_netlist_fails(direct_run, monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(BenchError, match="SIGNOFF_PROCESS"):
        ts.workdir("lock")
    for name, value in (("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(BenchError, match="absent.spice"):
        ts.workdir("lock")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    assert ts.workdir("lock") == direct_run[0]
    assert direct_run[1].read_text() == "earlier run"


def test_every_corner_names_its_own_kit_files(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    ss = [f.name for f in ts.model_files(dict(ts.CORNERS["ss"]))]
    ff = [f.name for f in ts.model_files(dict(ts.CORNERS["ff"]))]
    assert "parameters_fet_ss.spice" in ss and "parameters_res_high.spice" in ss
    assert "parameters_fet_ff.spice" in ff and "res_low__cap_low.spice" in ff
    assert "parameters_res_nom.spice" in [f.name for f in ts.model_files(dict(ts.CORNERS["tt"]))]


# ------------------------------------------------------------------------------------------------
# Operating points behind a range error
# ------------------------------------------------------------------------------------------------
SEARCH = ("Note: Starting dynamic gmin stepping\n" + RANGE
          + "Note: Dynamic gmin stepping completed\n")
TABLE = ("Initial Transient Solution\n--------------------------\n\n"
         "Node                                   Voltage\n----                                   -------\n"
         "vdd                                        1.8\nxvco.tankp                  {tank}\n"
         "vdd#branch                         {supply}\n\n")
PRINTED = ("Operating point for the check\nvdd = 1.800000e+00\nxvco.tankp = {tank}\n"
           "vdd#branch = {supply}\n\nNo. of Data Rows : 1\n")


def test_range_error_in_a_search_passes_only_with_the_check():
    assert ts.first_error(SEARCH, solution_checked=True) is None
    assert ts.first_error(SEARCH).startswith("Error: -1.01351e+08")


def test_range_error_after_the_search_is_refused():
    text = SEARCH + RANGE
    assert ts.first_error(text, solution_checked=True).startswith("Error: -1.01351e+08")
    assert ts.first_error(RANGE, solution_checked=True).startswith("Error: -1.01351e+08")


def test_both_layouts_of_an_operating_point_are_read():
    text = TABLE.format(tank=0.93, supply=-4.9e-3) + PRINTED.format(tank=1.25, supply=-2e-3)
    found = ts.solutions(text)
    assert [nodes["xvco.tankp"] for nodes in found] == [0.93, 1.25]
    assert [nodes["vdd#branch"] for nodes in found] == [-4.9e-3, -2e-3]
    assert ts.solutions("no solution here\n") == []


def test_empty_operating_point_fails():
    with pytest.raises(BenchError):
        ts.solutions("Initial Transient Solution\n----\n\nNode Voltage\n----  ----\n\n")


@pytest.mark.parametrize("tank, supply", [(2.3, -5e-3), (-0.6, -5e-3), (0.9, -0.5), (0.9, 0.5)])
def test_solution_outside_the_rails_or_drawing_too_much_fails(tank, supply):
    nodes = {"vdd": 1.8, "xvco.tankp": tank, "vdd#branch": supply}
    with pytest.raises(BenchError):
        ts.check_solution(nodes, 1.8)


def test_solution_inside_the_rails_passes_and_one_without_supply_fails():
    ts.check_solution({"vdd": 1.8, "xvco.tankp": 1.84, "vdd#branch": -5e-3}, 1.8)
    with pytest.raises(BenchError, match="supply"):
        ts.check_solution({"vdd": 1.8, "xvco.tankp": 0.9}, 1.8)


def fake_ngspice(monkeypatch, tmp_path, stdout, stderr):
    monkeypatch.setattr(ts, "write_deck", lambda name, body, wd: tmp_path / f"{name}.sp")
    monkeypatch.setattr(ts.subprocess, "run", lambda *args, **kwargs: ts.subprocess.CompletedProcess(
        args, 0, stdout=stdout, stderr=stderr))


def test_run_with_rails_passes_a_search_error_and_checks_the_solution(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path, TABLE.format(tank=0.93, supply=-4.9e-3), SEARCH)
    ts.run_deck("vco", "title", tmp_path, rails=1.8)
    with pytest.raises(BenchError, match="out of range"):
        ts.run_deck("vco", "title", tmp_path)


def test_run_with_rails_refuses_a_false_solution(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path, TABLE.format(tank=97.0, supply=-4.9e-3), SEARCH)
    with pytest.raises(BenchError, match="outside the rails"):
        ts.run_deck("vco", "title", tmp_path, rails=1.8)


def test_run_with_rails_and_no_solution_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path, "No. of Data Rows : 1\n", SEARCH)
    with pytest.raises(BenchError, match="no operating point"):
        ts.run_deck("filter", "title", tmp_path, rails=1.8)
