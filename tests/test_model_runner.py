# ------------------------------------------------------------------------------------------------
# test_model_runner.py   Model runner: phase step answer and bad inputs
# ------------------------------------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "build" / "model" / "obj" / "Vtodlc_model"
TT = ROOT / "tests" / "cases" / "model_params_tt.txt"


def pump_code_3(path):
    """Mean of the UP and DN currents at code 3 in a parameter file."""
    found = [float(line.split()[2]) for line in path.read_text().splitlines()
             if line.split()[:2] in (["icp_up", "3"], ["icp_dn", "3"])]
    assert len(found) == 2
    return sum(found) / 2


ICP3 = pump_code_3(TT)


@pytest.fixture(scope="module")
def runner():
    done = subprocess.run(["make", "--no-print-directory", "model-sim"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return RUNNER


def variant(tmp_path, name, edit):
    """The tt file with some lines changed, written under tmp_path."""
    lines = [edit(line) for line in TT.read_text().splitlines()]
    path = tmp_path / name
    path.write_text("\n".join(line for line in lines if line is not None) + "\n")
    return path


def flat_pump(residue):
    """Compliance flat between the rails and one residue in both chop phases."""
    def edit(line):
        key = line.split()[0] if line.split() else ""
        if key == "compliance":
            v = float(line.split()[1])
            return f"compliance {v} {0.0 if v in (0.0, 1.8) else 1.0}"
        if key == "residue":
            return f"residue {line.split()[1]} {residue:e}"
        return line
    return edit


def step(runner, params, tmp_path, step_ps=200):
    trace = tmp_path / "step.txt"
    done = subprocess.run([str(runner), f"+params={params}", "+run=step", "+band=9", "+vd0=-0.05",
                           f"+step_ps={step_ps}", "+stop_us=3", f"+trace={trace}"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return np.loadtxt(trace)


@pytest.mark.parametrize("error_ps", [5.0, -10.0])
def test_step_settles_to_the_residue_offset(runner, tmp_path, error_ps):
    # DIV leads by Q / I in equilibrium when the residue Q adds charge every cycle
    params = variant(tmp_path, "flat.txt", flat_pump(-error_ps * 1e-12 * ICP3))
    data = step(runner, params, tmp_path)
    assert data[0, 0] == pytest.approx(0.0, abs=1e-12)
    assert data[0, 1] == pytest.approx(200e-12, abs=0.01e-12)
    assert data[-20:, 1].mean() == pytest.approx(error_ps * 1e-12, abs=0.1e-12)
    assert np.all(np.diff(data[:, 0]) > 0)


def run_startup(runner, params):
    return subprocess.run([str(runner), f"+params={params}", "+run=startup"],
                          capture_output=True, text=True)


def test_pullin_counts_the_qualification(runner):
    # Lock takes at least three clean windows of 64 CKL cycles after the flag clear, and the loop
    # at tt holds within its first windows, so twice or half its count is wrong.
    done = run_startup(runner, TT)
    assert done.returncode == 0, done.stderr
    cycles = [int(line.split("=")[1]) for line in done.stdout.splitlines()
              if line.startswith("pullin_cycles =")]
    assert len(cycles) == 1
    assert 192 < cycles[0] < 2 * 192


def test_missing_key_stops(runner, tmp_path):
    params = variant(tmp_path, "nokey.txt", lambda line: None if line.startswith("rz_ohm") else line)
    done = run_startup(runner, params)
    assert done.returncode != 0 and "scalar key is missing" in done.stderr


def test_garbled_number_stops(runner, tmp_path):
    params = variant(tmp_path, "garbled.txt",
                     lambda line: "c2_f 5.2e-12x" if line.startswith("c2_f") else line)
    done = run_startup(runner, params)
    assert done.returncode != 0 and "expected c2_f VALUE" in done.stderr


def test_unknown_key_stops(runner, tmp_path):
    params = variant(tmp_path, "unknown.txt", lambda line: line)
    params.write_text(params.read_text() + "kvco_hz 150e6\n")
    done = run_startup(runner, params)
    assert done.returncode != 0 and "unknown key" in done.stderr


def test_missing_params_stops(runner):
    done = subprocess.run([str(runner), "+run=startup"], capture_output=True, text=True)
    assert done.returncode != 0 and "missing +params" in done.stderr


# ------------------------------------------------------------------------------------------------
# Step run file
# ------------------------------------------------------------------------------------------------
START_UP_KEYS = ("bias_start_s", "preset_s", "div_release_s")


def step_only(band=9, drop=()):
    """Keep the loop keys and one band's tuning, and leave out the keys in drop."""
    def edit(line):
        fields = line.split()
        if fields and (fields[0] in START_UP_KEYS + tuple(drop)
                       or fields[0] == "tune" and fields[1] != str(band)):
            return None
        return line
    return edit


def test_step_file_gives_the_whole_file_answer(runner, tmp_path):
    whole = step(runner, TT, tmp_path)
    alone = step(runner, variant(tmp_path, "alone.txt", step_only()), tmp_path)
    # the bias start left out moves the absolute time, so the two differ by rounding alone
    assert alone.shape == whole.shape
    assert np.allclose(alone, whole, rtol=0, atol=0.01e-12)


def test_step_file_is_refused_for_a_startup_run(runner, tmp_path):
    done = run_startup(runner, variant(tmp_path, "alone.txt", step_only()))
    assert done.returncode != 0 and "scalar key is missing: bias_start_s" in done.stderr


def test_step_file_without_the_band_stops(runner, tmp_path):
    done = subprocess.run([str(runner), f"+params={variant(tmp_path, 'alone.txt', step_only(band=8))}",
                           "+run=step", "+band=9", "+vd0=-0.05", f"+trace={tmp_path / 'x.txt'}"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "band 9 has fewer than 2 tuning points" in done.stderr


def test_step_file_without_a_loop_key_stops(runner, tmp_path):
    params = variant(tmp_path, "alone.txt", step_only(drop=("reset_s",)))
    done = subprocess.run([str(runner), f"+params={params}", "+run=step", "+band=9", "+vd0=-0.05",
                           f"+trace={tmp_path / 'x.txt'}"], capture_output=True, text=True)
    assert done.returncode != 0 and "scalar key is missing: reset_s" in done.stderr


def test_garbled_start_up_key_in_a_step_file_stops(runner, tmp_path):
    params = variant(tmp_path, "alone.txt", lambda line: "preset_s -1e-7"
                     if line.startswith("preset_s") else step_only()(line))
    done = subprocess.run([str(runner), f"+params={params}", "+run=step", "+band=9", "+vd0=-0.05",
                           f"+trace={tmp_path / 'x.txt'}"], capture_output=True, text=True)
    assert done.returncode != 0 and "preset_s must be positive" in done.stderr
