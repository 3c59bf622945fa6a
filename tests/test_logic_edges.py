# ------------------------------------------------------------------------------------------------
# test_logic_edges.py   Lock edge case against planted timing bugs
# ------------------------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def patched_bench(tmp_path, patch):
    """Logic bench built from a copy of the sources with one planted bug applied."""
    copy = tmp_path / "copy"
    for folder in ("rtl", "model", "tb"):
        shutil.copytree(ROOT / folder, copy / folder)
    (copy / "tests" / "cases").mkdir(parents=True)
    for params in CASES.glob("model_params_*.txt"):
        shutil.copy(params, copy / "tests" / "cases")

    # planted bug
    done = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # build and run
    model = ["model/todlc_model_pkg.sv"] + sorted(
        str(p.relative_to(copy)) for p in (copy / "model").glob("*.sv")
        if p.name != "todlc_model_pkg.sv")
    build = subprocess.run(logic.VERILATOR + ["-Mdir", "obj", "--top-module", "todlc_tb", "-o",
                                              "Vtodlc_tb"] + model
                           + ["-f", "rtl/files.f", "tb/todlc_tb.sv"],
                           cwd=copy, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    run = subprocess.run([str(copy / "obj" / "Vtodlc_tb")], cwd=copy, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    return run.stdout


# Locked on the same edge as the state, and two edges ahead of it
@pytest.mark.parametrize("patch, lead", [("lock_edges_same_edge.patch", 0),
                                         ("lock_edges_late_state.patch", 2)])
def test_lock_edges_catches_a_shifted_locked(tmp_path, patch, lead):
    text = patched_bench(tmp_path, patch)
    cases, failures = logic.parse_bench(text)
    assert failures > 0
    line = [line for line in text.splitlines() if line.startswith("case lock_edges ")]
    assert len(line) == 1
    assert re.fullmatch(rf"case lock_edges miss: state 9 {lead} CKL edges after locked rose, "
                        r"1 expected", line[0])
