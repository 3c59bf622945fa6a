#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# coil_q.py   Tank coil's differential Q at each corner
# ------------------------------------------------------------------------------------------------
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import todlc_sim as ts  # noqa: E402

CORNERS      = ("tt", "ss", "ff")
FREQUENCY_HZ = 5.0e9
COIL         = ROOT / "spice" / "todlc_coil.spice"
SUBCIRCUIT   = "todlc_coil"
VALUE_LINE   = re.compile(r"^coil_(hz|re|im) = (\S+)$")


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------
# The ends see a floating 1 A source, as the core pair drives them, and the tap stays open as at
# the tail's drain. The 1 Gohm tie only gives the tap a DC path, and no differential current
# reaches it.
def deck(header, netlist, subcircuit=SUBCIRCUIT, frequency_hz=FREQUENCY_HZ):
    return "\n".join([
        "* coil Q",
        header.rstrip("\n"),
        f".include {netlist}",
        f"xcoil  end1 end2 tap 0 {subcircuit}",
        "idrive end2 end1 dc 0 ac 1",
        "rtie   tap  0    1e9",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {frequency_hz:.6e} {frequency_hz:.6e}",
        "let zdiff = v(end1) - v(end2)",
        "let zre = real(zdiff)",
        "let zim = imag(zdiff)",
        "let fhz = real(frequency)",
        "echo coil_hz = $&fhz",
        "echo coil_re = $&zre",
        "echo coil_im = $&zim",
        ".endc",
        ".end",
        ""])


# ------------------------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------------------------
def parse(text, frequency_hz=FREQUENCY_HZ):
    """Differential impedance (real, imaginary) at frequency_hz from a coil deck's log."""
    problem = ts.first_error(text)
    if problem:
        raise ts.BenchError(f"ngspice reported '{problem}'")
    values = {}
    for line in text.splitlines():
        m = VALUE_LINE.match(line.strip())
        if not m:
            if line.strip().startswith("coil_"):
                raise ts.BenchError(f"cannot read '{line.strip()}'")
            continue
        if m.group(1) in values:
            raise ts.BenchError(f"the log has two lines for coil_{m.group(1)}")
        try:
            values[m.group(1)] = float(m.group(2))
        except ValueError:
            raise ts.BenchError(f"cannot read '{line.strip()}'")
    missing = [k for k in ("hz", "re", "im") if k not in values]
    if missing:
        raise ts.BenchError(f"the log has no line for coil_{missing[0]}")
    if not all(math.isfinite(v) for v in values.values()):
        raise ts.BenchError("the log holds a value that is not finite")
    if abs(values["hz"] - frequency_hz) > 1e-6 * frequency_hz:
        raise ts.BenchError(f"the run was at {values['hz']:.6g} Hz, not {frequency_hz:.6g} Hz")
    return values["re"], values["im"]


def quality(real_ohm, imag_ohm):
    """Q of an inductive impedance; a lossless, negative or capacitive one fails."""
    if real_ohm <= 0.0:
        raise ts.BenchError(f"loss of {real_ohm:.4g} ohm, a coil must have positive loss")
    if imag_ohm <= 0.0:
        raise ts.BenchError(f"reactance of {imag_ohm:.4g} ohm, the coil is not inductive")
    return imag_ohm / real_ohm


# ------------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------------
def run_deck(text, folder):
    """Run one coil deck in folder and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "coil_q.sp"
    path.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "coil_q.log").write_text(log)
    if done.returncode != 0:
        raise ts.BenchError(f"ngspice exited {done.returncode}, see {folder / 'coil_q.log'}")
    return log


def coil_q(header, netlist, folder, subcircuit=SUBCIRCUIT, frequency_hz=FREQUENCY_HZ):
    """Q of a coil subcircuit (pins END1 END2 TAP SUB) at frequency_hz."""
    if not Path(netlist).is_file():
        raise ts.BenchError(f"missing netlist {netlist}")
    log = run_deck(deck(header, netlist, subcircuit, frequency_hz), folder)
    return quality(*parse(log, frequency_hz))


def main(arguments):
    frequency_hz = FREQUENCY_HZ
    if arguments:
        try:
            frequency_hz = float(arguments[0]) * 1e9
        except ValueError:
            raise ts.BenchError(f"cannot read the frequency '{arguments[0]}', give it in GHz")
    for name in CORNERS:
        c = dict(name=name, **ts.CORNERS[name])
        missing = [str(f) for f in ts.model_files(c) if not f.is_file()]
        if missing:
            raise ts.BenchError(f"{len(missing)} kit files are missing, the first {missing[0]}")
        header = ts.header_text(c)
        q = coil_q(header, COIL, ROOT / "build" / "coil_q" / name, frequency_hz=frequency_hz)
        print(f"{name:<3} {c['temp']:>4} C  res {c['res']:<8} Q at {frequency_hz / 1e9:.2f} GHz "
              f"= {q:.3g}", flush=True)
        print(f"coil_q_{name} = {q:.4g}", flush=True)
    print(f"cpu_min = {ts.cpu_minutes():.3g}", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ts.BenchError as exc:
        print(f"coil-q failed: {exc}", file=sys.stderr, flush=True)
        sys.exit(1)
