# ------------------------------------------------------------------------------------------------
# closedloop.py   Phase error, settling and spurs of the loop
# ------------------------------------------------------------------------------------------------
import os
import re
from pathlib import Path

import numpy as np

from todlc_sim import BenchError, crossings, first_error, read_table, run_deck, start_deck

FREF = 156.25e6
TREF = 1.0 / FREF
NDIV = 32
CHECK_CYCLES = 2
MAX_STEP = 193e-12


# ------------------------------------------------------------------------------------------------
# Loop with the fitted oscillator
# ------------------------------------------------------------------------------------------------
LOOP_DECK = """{title}
.include benches/bench_cells.spice

* ------------------------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------------------------
vdd    vdd    0 {{vdd}}
ven    en     0 {{vdd}}
vcpen  cpen   0 {{vdd}}
vchen  chen   0 {{vdd}}
vpre   preset 0 0
vicp0  icp0   0 {{vdd}}
vicp1  icp1   0 {{vdd}}
vicp2  icp2   0 0

* ------------------------------------------------------------------------------------------------
* Reference through its input buffer
* ------------------------------------------------------------------------------------------------
vref   refsrc 0 pulse(0 {{vdd}} {ref_delay} 50p 50p {half_period} {period})
rref   refsrc refin 50
xrefbuf refin ref vdd 0 bench_buffer

* ------------------------------------------------------------------------------------------------
* Blocks on transistors
* ------------------------------------------------------------------------------------------------
xbias vdd 0 en vcm ibcp ibvco ibdiv1 ibdiv2 ibout                        todlc_bias
xpfd  vdd 0 ref div chen up upb dn dnb ch chb                           todlc_pfd
xcp   vdd 0 cpen up upb dn dnb ch chb icp0 icp1 icp2 ibcp vcm cpo cpob  todlc_cp
xlf   0 cpo cpob vcm preset                                             todlc_lf

* unused bias outputs carry the diode loads of their blocks
xlvco  ibvco  ibvco  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xldiv1 ibdiv1 ibdiv1 0   0   sky130_fd_pr__nfet_01v8 w=5  l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xldiv2 ibdiv2 ibdiv2 0   0   sky130_fd_pr__nfet_01v8 w=5  l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xlout  ibout  ibout  0   0   sky130_fd_pr__nfet_01v8 w=5  l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6

* ------------------------------------------------------------------------------------------------
* Oscillator and dividers fitted to the tuning curve
* ------------------------------------------------------------------------------------------------
xosc cpo cpob div vdd 0 bench_oscdiv a0={a0} a1={a1} a2={a2} a3={a3} phase={lead} start={start}
* The detector starts in its reset state. From any other power-up state it pairs each DIV edge
* with the next REF edge and pumps the wrong way until a cycle slips.
.ic v(cpo)={cpo0} v(cpob)={cpob0} v(xlf.zp)={cpo0} v(xlf.zn)={cpob0}
+ v(xpfd.a_y)={{vdd}} v(xpfd.b_y)={{vdd}}

* Device bypass is off, as in the whole loop. With bypass on, the run at ff took a false charge at
* the first detector pulse (both outputs up by 100 and 35 mV in 0.75 ns) and settled far faster
* than the model. The step cap divides no period of the deck.
.options method=trap klu bypass=0 filetype=binary
.tran 10p {stop} 0 {max_step}
.save v(ref) v(div) v(cpo) v(cpob)
.end
"""


def run_loop(name, wd, coef, vd0, lead, stop, vcm, until=None):
    """Run the loop from Vd = vd0 with the divider leading by lead seconds; return the waveforms.

    coef holds the oscillator's cubic in Hz against Vd, lowest order first. The returned time
    starts at the first REF edge. With until, the run is judged in the middle of every
    CHECK_CYCLES-th reference cycle, and stopped and cut there once until(waveforms) is true.
    """
    # The deck's first REF edge comes one period in, after the oscillator's first events, and
    # crosses mid-supply 25 ps after it starts. The divider is placed against that crossing, so
    # that the detector's first pair of edges is the intended one. DIV is let through in the
    # middle of a low half period, so the gate makes no edge of its own.
    deck = LOOP_DECK.format(
        title=f"{name} loop with fitted oscillator",
        ref_delay=TREF, half_period=TREF / 2 - 50e-12, period=TREF,
        a0=coef[0], a1=coef[1], a2=coef[2], a3=coef[3], start=0.75 * TREF - lead,
        cpo0=vcm + vd0 / 2, cpob0=vcm - vd0 / 2, lead=lead,
        stop=stop + TREF, max_step=MAX_STEP)
    proc, raw = start_deck(name, deck, wd, f"{name}_stream.raw")
    checks = TREF + np.arange(CHECK_CYCLES - 0.5, stop / TREF, CHECK_CYCLES) * TREF

    def judge(data):
        return until is not None and until(dict(data, time=data["time"] - TREF))

    text, data, stopped = follow(proc, raw, judge, checks if until is not None else [])
    log = Path(wd) / f"{name}.log"
    log.write_text(text)
    if proc.returncode != 0 and stopped is None:
        raise BenchError(f"{name}: ngspice exited {proc.returncode}, see {log}")
    problem = first_error(text)
    if problem:
        raise BenchError(f"{name}: ngspice reported '{problem}', see {log}")
    if data is None:
        raise BenchError(f"{name}: the run wrote no point, see {log}")
    write_raw(Path(wd) / f"{name}.raw", data, f"{name} loop with fitted oscillator")
    data["time"] = data["time"] - TREF
    return data


# ------------------------------------------------------------------------------------------------
# Streamed run
# ------------------------------------------------------------------------------------------------
def joined(chunks):
    """One dict of arrays from the raw chunks."""
    chunks = [c for c in chunks if c]
    if not chunks:
        raise BenchError("the run has written no point")
    return {n: np.concatenate([c[n] for c in chunks]) for n in chunks[0]}


def short_names(data, until_time=None):
    """The waveforms up to a time, with v(x) also under x."""
    end = data["time"].size if until_time is None else \
        int(np.searchsorted(data["time"], until_time, side="right"))
    out = {n: v[:end] for n, v in data.items()}
    for n in list(out):
        if n.startswith("v(") and n.endswith(")"):
            out[n[2:-1]] = out[n]
    return out


def follow(proc, raw, judge, checks):
    """Read a streamed run as it goes, and stop it at the first check time that judge accepts.

    checks are simulated times in rising order, and judge sees the waveforms up to one of them.
    Returns the log text, the waveforms, cut at the accepted check (None when the run wrote no
    point), and that check (None when the run went to its end).
    """
    import loop

    follower = loop.RawFollower(raw)
    checks = list(checks)
    chunks, text, pending, k, stopped = [], [], b"", 0, None
    try:
        for chunk in iter(lambda: os.read(proc.stdout.fileno(), 1 << 16), b""):
            pending += chunk
            *lines, pending = re.split(rb"[\r\n]", pending)
            text.extend(line.decode("latin-1") for line in lines if b"Reference value" not in line)
            if stopped is not None:
                continue
            chunks.append(follower.read())
            if k == len(checks) or not chunks[-1] or chunks[-1]["time"][-1] < checks[k]:
                continue
            chunks = [joined(chunks)]
            while k < len(checks) and checks[k] <= chunks[0]["time"][-1]:
                if judge(short_names(chunks[0], checks[k])):
                    stopped = checks[k]
                    proc.terminate()
                    break
                k += 1
        proc.wait()
        chunks.append(follower.read())
    except BaseException:
        proc.kill()
        proc.wait()
        raise
    data = short_names(joined(chunks), stopped) if any(chunks) else None
    return "\n".join(text) + pending.decode("latin-1"), data, stopped


# ------------------------------------------------------------------------------------------------
# Free run of the fitted oscillator
# ------------------------------------------------------------------------------------------------
FREE_RUN_DECK = """{title}
.include benches/bench_cells.spice
vdd   vdd  0 {{vdd}}
vcpo  cpo  0 {cpo}
vcpob cpob 0 {cpob}
xosc cpo cpob div vdd 0 bench_oscdiv a0={a0} a1={a1} a2={a2} a3={a3}
.options method=trap klu bypass=1
.tran 10p {stop} 0 {max_step}
.control
run
wrdata {name}.txt v(div)
.endc
.end
"""


def free_run(name, wd, coef, vd, cycles, vcm):
    """DIV of the fitted oscillator held at vd, under the loop run's step cap; returns t, div."""
    deck = FREE_RUN_DECK.format(
        title=f"{name} free run of the fitted oscillator", cpo=vcm + vd / 2, cpob=vcm - vd / 2,
        a0=coef[0], a1=coef[1], a2=coef[2], a3=coef[3], stop=cycles * TREF, max_step=MAX_STEP,
        name=name)
    run_deck(name, deck, wd)
    data = read_table(Path(wd) / f"{name}.txt", ["div"])
    return data["time"], data["div"]


def period_deviation(t, div, level, period):
    """Largest departure of a DIV period from the given period, in seconds."""
    edges = crossings(t, div, level, "rise")
    if edges.size < 3:
        raise BenchError("period_deviation: fewer than three DIV edges")
    if not np.isfinite(period) or period <= 0:
        raise BenchError("period_deviation: no expected period")
    return float(np.max(np.abs(np.diff(edges) - period)))


# ------------------------------------------------------------------------------------------------
# ngspice binary raw files
# ------------------------------------------------------------------------------------------------
def read_raw(path, partial=False):
    """Read a real transient binary ngspice raw file into a dict of arrays.

    With partial, a binary file that ngspice streamed and never finished is read up to its last
    whole point; its header then gives no point count.
    """
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing raw file {path}")
    blob = path.read_bytes()
    names, npoints, nvars, pos, binary = [], None, None, 0, None
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise BenchError(f"{path}: raw header ends early")
        line = blob[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line:
            raise BenchError(f"{path}: complex data is not a transient")
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "variables":
            if nvars is None:
                raise BenchError(f"{path}: variables before their count")
            for _ in range(nvars):
                end = blob.find(b"\n", pos)
                fields = blob[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(fields) < 2:
                    raise BenchError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if not names or npoints is None:
        raise BenchError(f"{path}: no variables or no point count")
    if not binary:
        raise BenchError(f"{path}: not a binary raw file")
    if partial:
        npoints = (len(blob) - pos) // (8 * nvars)
    if npoints < 2:
        raise BenchError(f"{path}: fewer than two whole points")
    if len(blob) - pos < 8 * npoints * nvars:
        raise BenchError(f"{path}: binary values cut short")
    data = np.frombuffer(blob, dtype="<f8", count=npoints * nvars, offset=pos).reshape(npoints, nvars)
    out = {n: data[:, i].copy() for i, n in enumerate(names)}
    for n in list(out):
        if n.startswith("v(") and n.endswith(")"):
            out[n[2:-1]] = out[n]
    return out


def write_raw(path, data, title):
    """Write the waveforms as a whole binary raw file, leaving out the short names."""
    names = [n for n in data if f"v({n})" not in data]
    if names[0] != "time":
        raise BenchError("write_raw: time must come first")
    lines = [f"Title: {title}", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data['time'].size}", "Variables:"]
    lines += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    values = np.column_stack([data[n] for n in names]).astype("<f8")
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode("latin-1") + values.tobytes())


# ------------------------------------------------------------------------------------------------
# Phase error at the detector inputs
# ------------------------------------------------------------------------------------------------
def phase_errors(t, ref, div, level):
    """Each reference rising edge paired with the nearest divider rising edge.

    Returns (times of the reference edges, DIV minus REF in seconds): positive when DIV is late.
    A reference edge farther than half a period from every divider edge is a missed pair.
    """
    tr = crossings(t, ref, level, "rise")
    td = crossings(t, div, level, "rise")
    if tr.size < 4 or td.size < 4:
        raise BenchError("phase_errors: fewer than four edges on REF or DIV")
    k = np.clip(np.searchsorted(td, tr), 1, td.size - 1)
    nearer = np.where(np.abs(td[k - 1] - tr) < np.abs(td[k] - tr), td[k - 1], td[k])
    err = nearer - tr
    if np.any(np.abs(err) > TREF / 2):
        raise BenchError("phase_errors: a reference edge with no divider edge within half a period")
    return tr, err


def settle_time(times, errors, tol, hold, final_cycles=32):
    """Time after which the error stays within tol of its final value, and the hold after it.

    The final value is the mean of the last final_cycles errors (a whole number of chop periods).
    Returns (settle time, hold time). The settle time is that of the first edge of the run of
    edges, to the end, that all lie within tol; a run shorter than hold is reported as 99.
    """
    times = np.asarray(times, float)
    errors = np.asarray(errors, float)
    if times.size != errors.size or times.size < final_cycles + 2:
        raise BenchError("settle_time: too few cycles to judge settling")
    if final_cycles % 2:
        raise BenchError("settle_time: the final window must be whole chop periods")
    final = errors[-final_cycles:].mean()
    outside = np.nonzero(np.abs(errors - final) > tol)[0]
    first_in = 0 if outside.size == 0 else outside[-1] + 1
    if first_in >= times.size:
        return 99.0, 0.0
    held = times[-1] - times[first_in]
    if held < hold:
        return 99.0, held
    return float(times[first_in]), float(held)


def static_phase_error(errors, cycles):
    """Mean error over the last whole chop periods, as a magnitude."""
    errors = np.asarray(errors, float)
    if cycles % 2 or cycles < 2 or errors.size < cycles:
        raise BenchError("static_phase_error: need an even number of cycles that the run holds")
    return float(abs(errors[-cycles:].mean()))


# ------------------------------------------------------------------------------------------------
# Spurs from the control voltage
# ------------------------------------------------------------------------------------------------
def tone_amplitude(t, v, freq, periods):
    """Peak amplitude of the tone at freq over the last whole periods of the waveform."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    span = periods / freq
    if t[-1] - t[0] < span:
        raise BenchError("tone_amplitude: the run is shorter than the window")
    grid = np.linspace(t[-1] - span, t[-1], periods * 200, endpoint=False)
    w = np.interp(grid, t, v)
    w = w - w.mean()
    phase = np.exp(-2j * np.pi * freq * grid)
    return float(2 * abs(np.mean(w * phase)))


def spur_dbc(vd_amplitude, kvco_hz_per_v, freq):
    """Sideband of narrow-band FM: control ripple of vd_amplitude at freq through Kvco."""
    beta = kvco_hz_per_v * vd_amplitude / freq
    if beta <= 0:
        return -300.0
    return float(20 * np.log10(beta / 2))
