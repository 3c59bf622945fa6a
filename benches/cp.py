#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# cp.py   Charge pump current, mismatch, common mode and stretch
# ------------------------------------------------------------------------------------------------
import resource
import sys

import numpy as np

import todlc_sim as sim
from todlc_sim import BenchError

BENCH = "cp"

# ------------------------------------------------------------------------------------------------
# Stimulus and timing
# ------------------------------------------------------------------------------------------------
PERIOD       = 6.4e-9
PULSE        = 250e-12
EDGE         = 40e-12
SOURCE_OHM   = 50
FIRST_PULSE  = 2e-9
CHOP_DELAY   = 3e-9
STEP         = 20e-12
LOCK_STEP    = 50e-12
CODE         = 3
IBCP         = 25e-6
SWEEP        = 0.2
SWEEP_STEP   = 0.1
HOLD_OHM     = 10
HELD_VD      = 0.35
LOCK_CYCLES  = 48
CM_OFFSET    = 0.05
CM_TOLERANCE = 0.02
UNIT         = 50e-6
ENABLE_CYCLE = 2
ENABLE_SPAN  = 10
ENABLE_LEAD  = 1e-9
ENABLE_QUIET = 1e-3

# Held-output run: cycle schedule of (UP pulses, DN pulses). The first six settle the stretch.
HELD = [(1, 1)] * 10 + [(1, 0)] * 2 + [(0, 1)] * 2
HELD_LOCK = range(6, 10)
HELD_UP = range(10, 12)
HELD_DN = range(12, 14)

STATIC_CASES = {"up_ch0": (1, 0, 0), "up_ch1": (1, 0, 1), "dn_ch0": (0, 1, 0), "dn_ch1": (0, 1, 1)}

# Static sweeps: CPOB follows CPO about VCM with this gain. The two diagonals of the square of
# held outputs hold its four corners and every level of each output.
STATIC_SWEEPS = {"diagonal": 1, "cross": -1}

# Saturation check: the outputs at each lock point, UP and DN held high in both chop phases, so
# every source and sink of the enabled units drives CPO in one phase and CPOB in the other.
LOCK_POINTS = {"low": -0.35, "mid": 0.0, "high": 0.35}
SAT_DEVICES = {"xps": "sky130_fd_pr__pfet_01v8_lvt", "xns": "sky130_fd_pr__nfet_01v8"}


# ------------------------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------------------------
def pwl(points):
    return "PWL(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in points) + ")"


def pulse_train(vdd, active, inverted=False):
    """PWL of a 250 ps pulse at the start of each cycle whose flag is set."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for k, on in enumerate(active):
        if not on:
            continue
        t0 = FIRST_PULSE + k * PERIOD
        points += [(t0, low), (t0 + EDGE, high), (t0 + PULSE, high), (t0 + PULSE + EDGE, low)]
    return pwl(points)


def chop_wave(vdd, cycles, inverted=False):
    """CH low in even cycles and high in odd ones, switching 3 ns after each pulse."""
    def level(k):
        return vdd * ((k % 2 == 1) != inverted)

    points = [(0.0, level(0))]
    for k in range(1, cycles + 1):
        t = FIRST_PULSE + (k - 1) * PERIOD + CHOP_DELAY
        points += [(t, level(k - 1)), (t + EDGE, level(k))]
    return pwl(points)


def drivers(vdd, up, dn, cycles):
    """Every pump input from a PWL source through its resistor and two kit inverters."""
    waves = {"up": pulse_train(vdd, up), "upb": pulse_train(vdd, up, True),
             "dn": pulse_train(vdd, dn), "dnb": pulse_train(vdd, dn, True),
             "ch": chop_wave(vdd, cycles), "chb": chop_wave(vdd, cycles, True)}
    lines = []
    for name, wave in waves.items():
        lines += [f"vs{name} s{name} 0 {wave}",
                  f"rs{name} s{name} r{name} {SOURCE_OHM}",
                  f"xb{name} r{name} {name} vdrv 0 bench_buffer"]
    return lines


def common(vdd, enable="{vdd}"):
    bits = [(CODE >> i) & 1 for i in range(3)]
    return [".include benches/bench_cells.spice",
            "vdd   vdd  0 {vdd}",
            "vdrv  vdrv 0 {vdd}",
            f"ven   en   0 {enable}",
            *[f"vicp{i} icp{i} 0 {b * vdd}" for i, b in enumerate(bits)],
            f"ibcp  ibcp 0 {IBCP}",
            "vvcm  vcms 0 {vdd/2}",
            "rvcm  vcms vcm 200",
            "cvcm  vcm  0 20p",
            "xcp   vdd 0 en up upb dn dnb ch chb icp0 icp1 icp2 ibcp vcm cpo cpob todlc_cp"]


# ------------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------------
def static_deck(vdd):
    vcm = vdd / 2
    lines = ["cp static current", *common(vdd),
             "vup  up  0 0", "vupb upb 0 {vdd}", "vdn  dn  0 0", "vdnb dnb 0 {vdd}",
             "vch  ch  0 0", "vchb chb 0 {vdd}",
             f"vo   ho   0   {vcm}", f"ro   ho   cpo {HOLD_OHM}",
             f"vmid mid  0   {vcm}",
             "eob  hob  mid ho mid 1", f"rob  hob  cpob {HOLD_OHM}",
             # Every point of a sweep falls back to gmin stepping on the idle switch nodes, so the
             # points are few and KLU solves them.
             ".options klu",
             ".control"]
    for name, (up, dn, ch) in STATIC_CASES.items():
        lines += [f"alter vup dc = {up * vdd}", f"alter vupb dc = {(1 - up) * vdd}",
                  f"alter vdn dc = {dn * vdd}", f"alter vdnb dc = {(1 - dn) * vdd}",
                  f"alter vch dc = {ch * vdd}", f"alter vchb dc = {(1 - ch) * vdd}"]
        for sweep, gain in STATIC_SWEEPS.items():
            lines += [f"alter eob gain = {gain}",
                      f"dc vo {vcm - SWEEP:.4f} {vcm + SWEEP + 1e-6:.4f} {SWEEP_STEP}",
                      f"wrdata static_{name}_{sweep}.txt v(cpo) v(cpob) i(vo) i(eob)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sat_devices(code=CODE):
    """Each source and sink of the enabled units as (name, operating-point path)."""
    return [(f"xunit{unit}.xhalf{half}.{device}",
             f"@m.xcp.xunit{unit}.xhalf{half}.{device}.m{model}")
            for unit in range(code + 1) for half in "ab" for device, model in SAT_DEVICES.items()]


def sat_deck(vdd):
    vcm = vdd / 2
    lines = ["cp source saturation", *common(vdd),
             "vup  up  0 {vdd}", "vupb upb 0 0", "vdn  dn  0 {vdd}", "vdnb dnb 0 0",
             "vch  ch  0 0", "vchb chb 0 {vdd}",
             f"vo   cpo  0 {vcm}", f"vob  cpob 0 {vcm}",
             ".options klu",
             ".control"]
    for point, vd in LOCK_POINTS.items():
        for ch in (0, 1):
            lines += [f"alter vo dc = {vcm + vd / 2:.4f}", f"alter vob dc = {vcm - vd / 2:.4f}",
                      f"alter vch dc = {ch * vdd}", f"alter vchb dc = {(1 - ch) * vdd}", "op"]
            lines += [f"echo sat {point} ch{ch} {name} $&{path}[vds] $&{path}[vdsat]"
                      for name, path in sat_devices()]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_deck(vdd, vd=HELD_VD, name="held"):
    vcm = vdd / 2
    cycles = len(HELD)
    stop = FIRST_PULSE + cycles * PERIOD
    lines = ["cp held outputs", *common(vdd),
             *drivers(vdd, [u for u, _ in HELD], [d for _, d in HELD], cycles),
             f"vo  ho  0 {vcm + vd / 2:.4f}", f"ro  ho  cpo {HOLD_OHM}",
             f"vob hob 0 {vcm - vd / 2:.4f}", f"rob hob cpob {HOLD_OHM}",
             ".options method=trap klu",
             f".tran 1p {stop:.4e} 0 {STEP}",
             ".control", "run",
             f"wrdata {name}.txt i(vo) i(vob)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lock_deck(vdd):
    vcm = vdd / 2
    stop = FIRST_PULSE + LOCK_CYCLES * PERIOD
    on = [1] * LOCK_CYCLES
    lines = ["cp in lock", *common(vdd), *drivers(vdd, on, on, LOCK_CYCLES),
             "vpre  preset 0 0",
             "xlf   0 cpo cpob vcm preset todlc_lf",
             f".ic v(cpo)={vcm + CM_OFFSET} v(cpob)={vcm + CM_OFFSET}",
             # KLU and the longer step cap cut this run by about four. Device bypass saves only
             # about 5 % here and moved the common mode by 0.13 mV, so it stays off.
             ".options method=trap klu",
             f".tran 1p {stop:.4e} 0 {LOCK_STEP}",
             ".control", "run",
             "wrdata lock.txt v(cpo) v(cpob) v(vcm) i(vdd) v(up) v(xcp.pa_cpo) v(xcp.pa_cpob) "
             "v(xcp.na_cpo) v(xcp.na_cpob)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def enable_time():
    return FIRST_PULSE + ENABLE_CYCLE * PERIOD - ENABLE_LEAD


def enable_deck(vdd):
    vcm = vdd / 2
    cycles = ENABLE_CYCLE + ENABLE_SPAN
    stop = FIRST_PULSE + cycles * PERIOD
    rise = enable_time()
    on = [1] * cycles
    lines = ["cp enable in lock", *common(vdd, pwl([(0.0, 0.0), (rise, 0.0), (rise + EDGE, vdd)])),
             *drivers(vdd, on, on, cycles),
             "vpre  preset 0 0",
             "xlf   0 cpo cpob vcm preset todlc_lf",
             f".ic v(cpo)={vcm} v(cpob)={vcm}",
             # No device bypass here. With it the start from the operating point ran away on some
             # netlists, 0.3 V of common mode with EN still low, and that was then read as the
             # enable's departure.
             ".options method=trap klu",
             f".tran 1p {stop:.4e} 0 {LOCK_STEP}",
             ".control", "run",
             "wrdata enable.txt v(cpo) v(cpob) v(vcm)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------------
def static_figures(cases, vcm, sweep=SWEEP):
    """Current at VCM and the largest deviation from it, each output within VCM +- sweep.

    cases maps a case name to arrays vo, vob, io, iob (current into each bench source, so a
    sourcing pump gives a positive value). Returns the up current of case up_ch0 and the
    deviation in percent, the worst over every case and both outputs.
    """
    if "up_ch0" not in cases:
        raise BenchError("static run: case up_ch0 is missing")
    icp, worst = None, 0.0
    for name, d in cases.items():
        vo, vob = np.asarray(d["vo"]), np.asarray(d["vob"])
        inside = (np.abs(vo - vcm) <= sweep + 5e-3) & (np.abs(vob - vcm) <= sweep + 5e-3)
        centre = np.argmin(np.abs(vo - vcm) + np.abs(vob - vcm))
        if not inside.any() or abs(vo[centre] - vcm) > 0.01 or abs(vob[centre] - vcm) > 0.01:
            raise BenchError(f"static run {name}: no point at VCM")
        if np.ptp(vo[inside]) < 2 * sweep - 0.02 or np.ptp(vob[inside]) < 2 * sweep - 0.02:
            raise BenchError(f"static run {name}: the outputs do not span VCM +- {sweep} V")
        for key in ("io", "iob"):
            i = np.asarray(d[key])
            ref = i[centre]
            if abs(ref) < 1e-6:
                raise BenchError(f"static run {name}: no current in {key}")
            worst = max(worst, float(np.max(np.abs(i[inside] / ref - 1))) * 100)
        if name == "up_ch0":
            icp = float(d["io"][centre])
    if icp <= 0:
        raise BenchError("static run: the up current does not flow into CPO")
    return icp, worst


def parse_saturation(text, points, devices):
    """VDS and VDsat of every device at every point and chop phase, from the echo lines of a log.

    Returns {(point, phase, device): (vds, vdsat)}. Every pair must be there, once, with two
    finite numbers.
    """
    values = {}
    for line in text.splitlines():
        if not line.startswith("sat "):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise BenchError(f"saturation: garbled line '{line.strip()}'")
        try:
            vds, vdsat = float(fields[4]), float(fields[5])
        except ValueError:
            raise BenchError(f"saturation: garbled line '{line.strip()}'")
        if not (np.isfinite(vds) and np.isfinite(vdsat)):
            raise BenchError(f"saturation: non-finite value in '{line.strip()}'")
        key = tuple(fields[1:4])
        if key in values:
            raise BenchError(f"saturation: {' '.join(key)} is printed twice")
        values[key] = (vds, vdsat)
    for point in points:
        for phase in ("ch0", "ch1"):
            for device in devices:
                if (point, phase, device) not in values:
                    raise BenchError(f"saturation: no value for {device} at {point} {phase}")
    return values


def sat_margins(values, points):
    """Least |VDS| - |VDsat| at each point over both chop phases, as {point: (margin, device)}.

    The kit's models give a PMOS its voltages with the type's sign folded in, and the magnitudes
    are compared so that either sign convention gives the same margin.
    """
    worst = {}
    for (point, phase, device), (vds, vdsat) in values.items():
        margin = abs(vds) - abs(vdsat)
        if point not in worst or margin < worst[point][0]:
            worst[point] = (margin, f"{device} {phase}")
    missing = [p for p in points if p not in worst]
    if missing:
        raise BenchError(f"saturation: no device at {', '.join(missing)}")
    return {point: worst[point] for point in points}


def cycle_charges(t, i, starts):
    """Charge of current i over each interval [starts[k], starts[k+1])."""
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    if t.size < 2 or t.size != i.size:
        raise BenchError("cycle_charges: empty or uneven waveform")
    if starts[0] < t[0] or starts[-1] > t[-1]:
        raise BenchError("cycle_charges: the cycles run past the waveform")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])
    return np.diff(np.interp(starts, t, charge))


def mismatch(qd, lock, up, down):
    """Up-to-down mismatch per chop phase, in percent of the mean single-path charge.

    qd holds the differential charge (into CPO minus into CPOB, halved) of each cycle; lock, up
    and down are the cycle numbers with both paths, UP alone and DN alone. Returns the worst
    phase's magnitude and the residue after averaging a chop period.
    """
    qd = np.asarray(qd, float)
    q_up = np.mean(np.abs(qd[list(up)]))
    q_dn = np.mean(np.abs(qd[list(down)]))
    if min(q_up, q_dn) <= 0:
        raise BenchError("mismatch: a path delivered no charge")
    if np.any(np.sign(qd[list(up)]) == np.sign(qd[list(down)])):
        raise BenchError("mismatch: UP and DN move the differential output the same way")
    q = (q_up + q_dn) / 2
    phase = qd[list(lock)] / q * 100
    if phase.size < 2 or phase.size % 2:
        raise BenchError("mismatch: the lock cycles must cover whole chop periods")
    return float(np.max(np.abs(phase))), float(abs(np.mean(phase)))


def pulse_widths(t, v, level, start, invert=False):
    """Widths of the high pulses of v (low pulses if invert) that begin after start."""
    v = np.asarray(v, float)
    if invert:
        v = 2 * level - v
    rise = sim.crossings(t, v, level, "rise")
    fall = sim.crossings(t, v, level, "fall")
    rise = rise[rise > start]
    widths = []
    for r in rise:
        later = fall[fall > r]
        if later.size:
            widths.append(later[0] - r)
    if not widths:
        raise BenchError("pulse_widths: no whole pulse after the start time")
    return np.array(widths)


def settle_time(t, v, tol, start=0.0):
    """Time from start after which |v| stays within tol to the end; 99 when it never does."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise BenchError("settle_time: empty, uneven or non-finite waveform")
    keep = t >= start
    t, v = t[keep], v[keep]
    if t.size < 2:
        raise BenchError("settle_time: no samples after the start")
    outside = np.nonzero(np.abs(v) > tol)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == t.size - 1:
        return 99.0
    return float(t[outside[-1] + 1] - start)


def largest_departure(t, v, start):
    """Largest magnitude of v from start to the end of the waveform."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise BenchError("largest_departure: empty, uneven or non-finite waveform")
    keep = t >= start
    if keep.sum() < 2:
        raise BenchError("largest_departure: no samples after the start")
    return float(np.max(np.abs(v[keep])))


def quiet_before(t, v, stop, limit):
    """Largest magnitude of v before stop; a BenchError when it exceeds limit."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise BenchError("quiet_before: empty, uneven or non-finite waveform")
    keep = t < stop
    if keep.sum() < 2:
        raise BenchError("quiet_before: no samples before the stop")
    worst = float(np.max(np.abs(v[keep])))
    if worst > limit:
        raise BenchError(f"the common mode leaves VCM by {worst * 1e3:.2f} mV before the enable, "
                         f"beyond {limit * 1e3:g} mV")
    return worst


def window_mean(t, v, start, stop):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 2:
        raise BenchError("window_mean: no samples in the window")
    return float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------
def load_static(folder, prefix="static_", names=tuple(STATIC_CASES)):
    cases = {}
    for name in names:
        sweeps = [sim.read_table(folder / f"{prefix}{name}_{sweep}.txt", ["vo", "vob", "io", "iob"])
                  for sweep in STATIC_SWEEPS]
        cases[name] = {key: np.concatenate([d[key] for d in sweeps])
                       for key in ("vo", "vob", "io", "iob")}
    return cases


def run_static(vdd, wd):
    sim.run_deck("static", static_deck(vdd), wd)
    return static_figures(load_static(wd), vdd / 2)


def run_saturation(vdd, wd):
    text = sim.run_deck("saturation", sat_deck(vdd), wd)
    values = parse_saturation(text, LOCK_POINTS, [name for name, _ in sat_devices()])
    return sat_margins(values, LOCK_POINTS)


def held_charges(vdd, wd, vd):
    """Differential charge of each cycle of the held run at vd."""
    name = f"held_{round(vd * 1000):+04d}"
    sim.run_deck(name, held_deck(vdd, vd, name), wd)
    d = sim.read_table(wd / f"{name}.txt", ["io", "iob"])
    starts = FIRST_PULSE - 1e-9 + PERIOD * np.arange(len(HELD) + 1)
    starts[-1] = min(starts[-1], d["time"][-1])
    q_cpo = cycle_charges(d["time"], d["io"], starts)
    q_cpob = cycle_charges(d["time"], d["iob"], starts)
    return (q_cpo - q_cpob) / 2


def chop_offset(qd, lock, icp):
    """Net charge of a chop period with equal pulses, over the pump current, in seconds.

    The lock cycles must hold whole chop periods; their mean is taken.
    """
    q = np.asarray(qd, float)[list(lock)]
    if q.size < 2 or q.size % 2:
        raise BenchError("chop_offset: the lock cycles must cover whole chop periods")
    if not icp > 0:
        raise BenchError(f"chop_offset: no pump current ({icp})")
    return float(np.mean(q.reshape(-1, 2).sum(axis=1)) / icp)


def run_held(vdd, wd, icp):
    """Mismatch at the high lock point, and the chop-period offset at every lock point."""
    offsets, result = {}, None
    for point, vd in LOCK_POINTS.items():
        qd = held_charges(vdd, wd, vd)
        offsets[point] = chop_offset(qd, HELD_LOCK, icp)
        if vd == HELD_VD:
            result = mismatch(qd, HELD_LOCK, HELD_UP, HELD_DN)
    if result is None:
        raise BenchError("held run: no lock point at the mismatch run's Vd")
    return (*result, offsets)


def run_lock(vdd, wd):
    sim.run_deck("lock", lock_deck(vdd), wd)
    d = sim.read_table(wd / "lock.txt", ["cpo", "cpob", "vcm", "idd", "up", "p_cpo", "p_cpob",
                                          "n_cpo", "n_cpob"])
    end = FIRST_PULSE + LOCK_CYCLES * PERIOD - 1e-9
    last = end - 2 * PERIOD
    cm = (d["cpo"] + d["cpob"]) / 2 - d["vcm"]
    cm_error = abs(window_mean(d["time"], cm, last, end))
    cm_drift = abs(window_mean(d["time"], cm, last, end)
                   - window_mean(d["time"], cm, last - 2 * PERIOD, last))
    power = -window_mean(d["time"], d["idd"], last, end) * vdd
    start = last - PERIOD / 2
    up = pulse_widths(d["time"], d["up"], vdd / 2, start)
    # The active output switch of half A alternates with CH, so both gates are merged.
    p_gate = np.minimum(d["p_cpo"], d["p_cpob"])
    n_gate = np.maximum(d["n_cpo"], d["n_cpob"])
    p_width = pulse_widths(d["time"], p_gate, vdd / 2, start, invert=True)
    n_width = pulse_widths(d["time"], n_gate, vdd / 2, start)
    if not up.size == p_width.size == n_width.size:
        raise BenchError("lock run: the pulse counts of UP and the switch gates differ")
    settle = settle_time(d["time"], cm, CM_TOLERANCE, FIRST_PULSE)
    return dict(cm_error=cm_error, cm_drift=cm_drift, power=power, settle=settle,
                stretch=float(np.mean(p_width - up)), nstretch=float(np.mean(n_width - up)))


def run_enable(vdd, wd):
    sim.run_deck("enable", enable_deck(vdd), wd)
    d = sim.read_table(wd / "enable.txt", ["cpo", "cpob", "vcm"])
    cm = (d["cpo"] + d["cpob"]) / 2 - d["vcm"]
    quiet_before(d["time"], cm, enable_time(), ENABLE_QUIET)
    return largest_departure(d["time"], cm, enable_time())


def offset_figures(offsets):
    for point, offset in offsets.items():
        sim.figure(f"cp.offset_{point}_ps", offset * 1e12)
    sim.figure("cp.offset_ps", max(abs(o) for o in offsets.values()) * 1e12)


def run_offset():
    """The pump alone at its three lock points: the current and the chop-period offset."""
    wd = sim.workdir("cp_offset")
    vdd = sim.corner()["vdd"]
    icp, _ = run_static(vdd, wd)
    _, _, offsets = run_held(vdd, wd, icp)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    sim.figure("cp.icp_ua", icp * 1e6)
    offset_figures(offsets)
    sim.figure("cp.cpu_min", (usage.ru_utime + usage.ru_stime) / 60)


def run():
    c = sim.corner()
    wd = sim.workdir(BENCH)
    vdd = c["vdd"]
    icp, dev = run_static(vdd, wd)
    margins = run_saturation(vdd, wd)
    worst, residue, offsets = run_held(vdd, wd, icp)
    lock = run_lock(vdd, wd)
    enable_cm = run_enable(vdd, wd)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    sim.figure("cp.icp_ua", icp * 1e6)
    sim.figure("cp.icp_dev_pct", dev)
    sim.figure("cp.mismatch_pct", worst)
    sim.figure("cp.residue_pct", residue)
    offset_figures(offsets)
    sim.figure("cp.cm_error_mv", lock["cm_error"] * 1e3)
    sim.figure("cp.cm_drift_mv", lock["cm_drift"] * 1e3)
    # 99 marks a common mode that never settles, and is printed as it is
    sim.figure("cp.cm_settle_us", 99.0 if lock["settle"] == 99.0 else lock["settle"] * 1e6)
    sim.figure("cp.stretch_ps", lock["stretch"] * 1e12)
    sim.figure("cp.power_mw", lock["power"] * 1e3)
    sim.figure("cp.enable_cm_mv", enable_cm * 1e3)
    for point, (margin, device) in margins.items():
        sim.figure(f"cp.sat_margin_{point}_mv", margin * 1e3)
        print(f"least saturation margin at lock point {point}: {device}")
    sim.figure("cp.sat_margin_mv", min(m for m, _ in margins.values()) * 1e3)
    sim.figure("cp.cpu_min", (usage.ru_utime + usage.ru_stime) / 60)
    print(f"NMOS extension {lock['nstretch'] * 1e12:.1f} ps")


MODES = {(): run, ("offset",): run_offset}

if __name__ == "__main__":
    if tuple(sys.argv[1:]) not in MODES:
        sys.exit(f"usage: {sys.argv[0]} [offset]")
    sim.main(MODES[tuple(sys.argv[1:])])
