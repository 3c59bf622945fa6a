#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# logic.py   Logic bench around the model and the reset test
# ------------------------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import todlc_sim as ts

ROOT = ts.ROOT
MODEL = ["model/todlc_model_pkg.sv"] + sorted(
    str(p.relative_to(ROOT)) for p in (ROOT / "model").glob("*.sv") if p.name != "todlc_model_pkg.sv")
# The C++ is built at -Og, because the build and not the run takes most of the bench's CPU time
VERILATOR = ["verilator", "--binary", "--timing", "--assert", "-O2", "-CFLAGS", "-Og", "-j", "2",
             "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY"]
CASE_LINE = re.compile(r"^case (\S+) (pass|miss: .+)$")


def count_line(text, name):
    """The one line 'name = N' of a log, N a whole number; none, two or a garbled one fail."""
    found = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
    if len(found) != 1:
        raise ts.BenchError(f"the log has {len(found)} lines for {name}, one is needed")
    m = re.fullmatch(rf"\s*{name} = (\d+)\s*", found[0])
    if not m:
        raise ts.BenchError(f"cannot read '{found[0].strip()}'")
    return int(m.group(1))


def parse_bench(text):
    """Cases and failures of the Verilator bench, checked against its case lines."""
    listed = [line.strip() for line in text.splitlines() if line.startswith("case ")]
    matches = [CASE_LINE.match(line) for line in listed]
    if any(m is None for m in matches):
        raise ts.BenchError("the bench printed a case line that cannot be read")
    cases = count_line(text, "cases")
    failures = count_line(text, "failures")
    if cases != len(matches):
        raise ts.BenchError(f"the bench counted {cases} cases but listed {len(matches)}")
    misses = sum(1 for m in matches if m.group(2) != "pass")
    if failures < misses:
        raise ts.BenchError(f"{misses} cases missed but only {failures} failures counted")
    return cases, failures


def parse_reset(text, exit_code=0):
    """Unknown output bits and wrong values of the Icarus reset test.

    The test stops with an error when it finds either, so a failed run must still print both
    counts, and at least one of them must be above zero.
    """
    unknown = count_line(text, "unknown_outputs")
    wrong = count_line(text, "value_errors")
    if exit_code != 0 and unknown + wrong == 0:
        raise ts.BenchError(f"the reset test exited with {exit_code} and counted nothing wrong")
    return unknown, wrong


def run_tool(command, log, allowed=(0,)):
    """Run one build or simulation step, keep its log, and stop the bench on an error."""
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode not in allowed:
        raise ts.BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done


def run():
    wd = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    wd.mkdir(parents=True, exist_ok=True)

    # Verilator bench
    run_tool(VERILATOR + ["-Mdir", str(wd / "obj"), "--top-module", "todlc_tb", "-o", "Vtodlc_tb"]
             + MODEL + ["-f", "rtl/files.f", "tb/todlc_tb.sv"], wd / "verilator.log")
    text = run_tool([str(wd / "obj" / "Vtodlc_tb")], wd / "bench.log").stdout
    cases, failures = parse_bench(text)
    for line in text.splitlines():
        if line.startswith("case "):
            print(line, flush=True)

    # Icarus reset test
    run_tool(["iverilog", "-g2012", "-o", str(wd / "reset.vvp"), "-f", "rtl/files.f",
              "tb/todlc_reset_tb.sv"], wd / "iverilog.log")
    done = run_tool(["vvp", "-n", str(wd / "reset.vvp")], wd / "reset.log", allowed=(0, 1))
    unknown, wrong = parse_reset(done.stdout, done.returncode)
    for line in done.stdout.splitlines():
        if line.startswith(("unknown ", "wrong ")):
            print(f"reset test: {line}", flush=True)

    ts.figure("logic.cases", cases)
    ts.figure("logic.failures", failures + wrong)
    ts.figure("logic.unknown_outputs", unknown)
    ts.figure("logic.cpu_min", ts.cpu_minutes())


if __name__ == "__main__":
    ts.main(run)
