#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# reference.py   Fixed ring oscillator that rates the machine's speed
# ------------------------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import todlc_sim as ts

# The deck, its models and its stop are never changed, so that its CPU time compares machines
# and sign-off runs. It reads the kit's tt files directly rather than the benches' header.
MODEL_FILES = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
               "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
               "continuous/models_fet.spice", "corners/tt.spice",
               "corners/tt/specialized_cells.spice"]
STAGES = 15
PERIOD_RANGE = (0.2e-9, 2.0e-9)

DECK = """reference ring oscillator of kit inverters
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{includes}
.temp 27
vdd vdd 0 1.8
.subckt refinv in out vdd
xn out in 0   0   sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw out 0 5f
.ends refinv
{stages}
.ic v(n0)=0 v(n1)=1.8
.options method=trap
.tran 2p 200n 0 4p
.meas tran period trig v(n0) val=0.9 rise=20 targ v(n0) val=0.9 rise=120
.end
"""


def deck_text(root):
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    includes = "\n".join(f".include {combined / f}" for f in MODEL_FILES)
    stages = "\n".join(f"x{k} n{k} n{(k + 1) % STAGES} vdd refinv" for k in range(STAGES))
    return DECK.format(includes=includes, stages=stages)


def period_from_log(text):
    """The ring's period in seconds from the log's measure line, with its plausibility checked."""
    found = re.findall(r"^\s*period\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise ts.BenchError(f"the log holds {len(found)} period measures, one is expected")
    try:
        period = float(found[0]) / 100
    except ValueError:
        raise ts.BenchError(f"the period measure '{found[0]}' is not a number")
    if not PERIOD_RANGE[0] <= period <= PERIOD_RANGE[1]:
        raise ts.BenchError(f"the ring's period of {period * 1e9:.4g} ns lies outside "
                            f"{PERIOD_RANGE[0] * 1e9:g} to {PERIOD_RANGE[1] * 1e9:g} ns")
    return period


def child_cpu_seconds(command, cwd):
    """Run command and return its exit code, its output and the CPU seconds that it used."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return proc.returncode, proc.stdout + proc.stderr, used


def run(folder=None):
    root = os.environ.get("PDK_ROOT")
    ts.kit_path()
    folder = Path(folder or ts.ROOT / "build" / "reference")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "reference.sp"
    deck.write_text(deck_text(root))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    log = folder / "reference.log"
    for old in (log, folder / "reference.txt"):
        old.unlink(missing_ok=True)

    code, text, used = child_cpu_seconds(["ngspice", "-b", deck.name], folder)
    log.write_text(text)
    if code != 0:
        raise ts.BenchError(f"ngspice exited {code}, see {log}")
    problem = ts.first_error(text)
    if problem:
        raise ts.BenchError(f"ngspice reported '{problem}', see {log}")
    period = period_from_log(text)
    if not used > 0:
        raise ts.BenchError("the reference run used no CPU time")
    lines = f"reference_period_ps = {period * 1e12:.2f}\nreference_cpu_s = {used:.2f}\n"
    (folder / "reference.txt").write_text(lines)
    print(lines, end="", flush=True)


if __name__ == "__main__":
    try:
        run()
    except (ts.BenchError, OSError) as exc:
        print(f"reference deck failed: {exc}", file=sys.stderr, flush=True)
        sys.exit(1)
