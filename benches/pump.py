#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# pump.py   Static phase error and spurs from the pump's charge balance
# ------------------------------------------------------------------------------------------------
import numpy as np

import closedloop as cl
import todlc_sim as ts
import vco

LOCK_POINTS   = {"low": -0.35, "mid": 0.0, "high": 0.35}
FIRST_OFFSETS = (-20e-12, 20e-12)
ITERATIONS    = 9
SETTLE_CYCLES = 4
CHOP_PERIODS  = 2
EDGE          = 50e-12
HOLD_OHM      = 100e3
MAX_STEP      = 200e-12
TOLERANCE     = 0.3e-12
NARROW        = 2e-12
LONGEST_STEP  = 20e-12
ICP           = 200e-6
GAIN_STEP     = 0.05
GAIN_BAND     = 15

# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------
# REF and DIV come from pulse sources through matched kit buffers, and their offset is measured
# at the detector pins, whose input chopper loads them unevenly. The outputs are held at the lock
# point through resistors far above the filter's impedance at the reference, so the ripple is the
# filter's own.
CHARGE_DECK = """{title}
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
* REF and DIV through their buffers
* ------------------------------------------------------------------------------------------------
vref   refsrc 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {half_period} {period})
rref   refsrc refin 50
xrefbuf refin ref vdd 0 bench_buffer
vdiv   divsrc 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {half_period} {period})
rdiv   divsrc divin 50
xdivbuf divin div vdd 0 bench_buffer

* ------------------------------------------------------------------------------------------------
* Blocks on transistors
* ------------------------------------------------------------------------------------------------
xbias vdd 0 en vcm ibcp ibvco ibdiv1 ibdiv2 ibout                          todlc_bias
xpfd  vdd 0 ref div chen up upb dn dnb ch chb                             todlc_pfd
xcp   vdd 0 cpen up upb dn dnb ch chb icp0 icp1 icp2 ibcp vcm pcpo pcpob  todlc_cp
vmo   pcpo  cpo  0
vmob  pcpob cpob 0
xlf   0 cpo cpob vcm preset                                               todlc_lf

* unused bias outputs carry the diode loads of their blocks
xlvco  ibvco  ibvco  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xldiv1 ibdiv1 ibdiv1 0   0   sky130_fd_pr__nfet_01v8 w=5  l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xldiv2 ibdiv2 ibdiv2 0   0   sky130_fd_pr__nfet_01v8 w=5  l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xlout  ibout  ibout  0   0   sky130_fd_pr__nfet_01v8 w=5  l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6

* ------------------------------------------------------------------------------------------------
* Lock point hold
* ------------------------------------------------------------------------------------------------
vho    ho  0 {cpo0}
rho    ho  cpo {hold}
vhob   hob 0 {cpob0}
rhob   hob cpob {hold}

* The detector starts in its reset state
.ic v(xpfd.a_y)={{vdd}} v(xpfd.b_y)={{vdd}}

.options method=trap klu bypass=1
.control
{runs}
.endc
.end
"""

RUN_LINES = """alter vho dc = {cpo0:.6f}
alter vhob dc = {cpob0:.6f}
alter @vdiv[pulse] = [ 0 {vdd} {div_delay:.6e} {edge} {edge} {half_period:.6e} {period:.6e} ]
tran 10p {stop:.6e} 0 {max_step:.3e}
wrdata {name}.txt v(ref) v(div) i(vmo) i(vmob) v(cpo) v(cpob)
destroy all"""

NAMES = ["ref", "div", "io", "iob", "cpo", "cpob"]


def ref_delay():
    """Source delay of the first REF edge, a quarter period in so the first pair is whole."""
    return cl.TREF / 4


def stop_time():
    return ref_delay() + (SETTLE_CYCLES + 2 * CHOP_PERIODS) * cl.TREF


def charge_deck(title, vdd, points):
    """One deck that runs each (name, vd, offset) in turn, DIV late by offset."""
    runs = []
    for name, vd, offset in points:
        runs.append(RUN_LINES.format(
            cpo0=vdd / 2 + vd / 2, cpob0=vdd / 2 - vd / 2, vdd=vdd, div_delay=ref_delay() + offset,
            edge=EDGE, half_period=cl.TREF / 2 - EDGE, period=cl.TREF, stop=stop_time(),
            max_step=MAX_STEP, name=name))
    return CHARGE_DECK.format(
        title=title, vdd=vdd, ref_delay=ref_delay(), edge=EDGE, half_period=cl.TREF / 2 - EDGE,
        period=cl.TREF, cpo0=vdd / 2, cpob0=vdd / 2, hold=HOLD_OHM, runs="\n".join(runs))


# ------------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------------
def net_charge(t, ref, div, io, iob, level, chop_periods=CHOP_PERIODS):
    """Offset of DIV behind REF and the differential charge per chop period, last periods.

    The charge is half of the charge into CPO less that into CPOB, from the currents out of the
    pump's output pins. Windows start half a period before a REF edge so that every pulse lies
    inside one. Returns (offset, charge).
    """
    t = np.asarray(t, float)
    edges = ts.crossings(t, ref, level, "rise")
    cycles = 2 * chop_periods
    if edges.size < cycles + 2:
        raise ts.BenchError("net_charge: fewer REF edges than the window needs")
    starts = edges[-cycles - 1:] - cl.TREF / 2
    if starts[-1] > t[-1]:
        starts = edges[-cycles - 2:-1] - cl.TREF / 2
    if starts[0] < t[0]:
        raise ts.BenchError("net_charge: the window starts before the run")
    _, errors = cl.phase_errors(t, ref, div, level)
    offset = float(np.mean(errors[-cycles:]))
    current = (np.asarray(io, float) - np.asarray(iob, float)) / 2
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])
    total = np.interp(starts[-1], t, charge) - np.interp(starts[0], t, charge)
    return offset, float(total / chop_periods)


def secant(points):
    """Offset of zero charge on the line through the two points of least charge.

    Where noise gives those two a falling line, the line fitted to every point is taken.
    """
    if len(points) < 2:
        raise ts.BenchError("secant: two points are needed")
    (x0, q0), (x1, q1) = sorted(points, key=lambda p: abs(p[1]))[:2]
    if x1 != x0 and (q1 - q0) / (x1 - x0) > 0:
        return float(x1 - q1 * (x1 - x0) / (q1 - q0))
    offsets = np.array([p[0] for p in points])
    charges = np.array([p[1] for p in points])
    if np.ptp(offsets) == 0 or np.ptp(charges) == 0:
        raise ts.BenchError("secant: the charge does not change with the offset")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise ts.BenchError("secant: a later DIV does not raise the charge, so the sign is wrong")
    return float(-intercept / slope)


def bracket(points):
    """The closest pair of points on either side of zero charge, or None."""
    below = [p for p in points if p[1] < 0]
    above = [p for p in points if p[1] > 0]
    if not (below and above):
        return None
    low = max(below)
    high = min(above)
    if low[0] >= high[0]:
        raise ts.BenchError("bracket: the charge does not rise with the offset")
    return low, high


def next_offset(points, longest=LONGEST_STEP):
    """Next DIV offset to run: inside the closest bracket of zero charge, else a secant step.

    The charge rises with the offset. Inside a bracket the false-position point is taken, kept a
    tenth of the bracket from its ends, or the middle where the last step did not halve the
    bracket. Without a bracket the secant step is bounded by longest from the point of least
    charge.
    """
    pair = bracket(points)
    if pair is None:
        guess = secant(points)
        nearest = min(points, key=lambda p: abs(p[1]))[0]
        return float(np.clip(guess, nearest - longest, nearest + longest))

    low, high = pair
    width = high[0] - low[0]
    before = bracket(points[:-1]) if len(points) > 2 else None
    if before is not None and width > (before[1][0] - before[0][0]) / 2:
        return float((low[0] + high[0]) / 2)
    guess = low[0] - low[1] * width / (high[1] - low[1])
    return float(np.clip(guess, low[0] + width / 10, high[0] - width / 10))


def zero_offset(points, tolerance, narrow):
    """Offset of zero charge once found: a point within tolerance, or a bracket under narrow."""
    best = min(points, key=lambda p: abs(p[1]))
    if abs(best[1]) <= tolerance:
        return best[0]
    pair = bracket(points)
    if pair is not None and pair[1][0] - pair[0][0] <= narrow:
        (x0, q0), (x1, q1) = pair
        return x0 - q0 * (x1 - x0) / (q1 - q0)
    return None


def tone_phasor(t, v, freq, periods):
    """Complex amplitude of the tone at freq over the last whole periods, fitted with a drift."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise ts.BenchError("tone_phasor: empty, uneven or non-finite waveform")
    span = periods / freq
    if t[-1] - t[0] < span:
        raise ts.BenchError("tone_phasor: the run is shorter than the window")
    grid = np.linspace(t[-1] - span, t[-1], periods * 200, endpoint=False)
    w = np.interp(grid, t, v)
    angle = 2 * np.pi * freq * grid
    basis = np.column_stack([np.ones_like(grid), grid - grid[0], np.cos(angle), np.sin(angle)])
    fit = np.linalg.lstsq(basis, w, rcond=None)[0]
    return complex(fit[2], -fit[3])


def port_spur_dbc(phasor_cpo, phasor_cpob, gain_cpo, gain_cpob, freq):
    """Sideband of narrow-band FM from the ripple of each output through its own gain."""
    deviation = abs(gain_cpo * phasor_cpo + gain_cpob * phasor_cpob)
    if deviation <= 0:
        return -300.0
    return float(20 * np.log10(deviation / freq / 2))


# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------
def run_points(tag, wd, vdd, points):
    """Run every (point, offset) in one deck; return (point, offset, pins, charge, table) of each.

    The offset is that of the sources, pins the one measured at the detector.
    """
    named = [(f"{tag}_{k}_{point}", LOCK_POINTS[point], offset)
             for k, (point, offset) in enumerate(points)]
    ts.run_deck(tag, charge_deck(f"pump charge balance {tag}", vdd, named), wd)
    out = []
    for (name, _, _), (point, offset) in zip(named, points):
        table = ts.read_table(wd / f"{name}.txt", NAMES)
        pins, charge = net_charge(table["time"], table["ref"], table["div"], table["io"],
                                  table["iob"], vdd / 2)
        out.append((point, offset, pins, charge, table))
    return out


def run():
    c = ts.corner()
    vdd = c["vdd"]
    wd = ts.workdir("pump")
    history = {point: [] for point in LOCK_POINTS}
    tables = {}

    # two fixed offsets, then steps towards zero charge
    # The search steps the sources' offset, which the detector's input chopper shifts by up to
    # about 2 ps at the pins, so a step asked for inside a bracket can land outside it.
    pins = {point: {} for point in LOCK_POINTS}
    results = run_points("start", wd, vdd,
                         [(point, offset) for offset in FIRST_OFFSETS for point in LOCK_POINTS])
    for k in range(ITERATIONS + 1):
        for point, offset, at_pins, charge, table in results:
            history[point].append((offset, charge))
            pins[point][offset] = at_pins
            tables[point] = table
        open_points = [p for p in LOCK_POINTS
                       if zero_offset(history[p], TOLERANCE * ICP, NARROW) is None]
        if not open_points or k == ITERATIONS:
            break
        results = run_points(f"step{k}", wd, vdd, [(p, next_offset(history[p])) for p in open_points])

    spe = {}
    for point in LOCK_POINTS:
        for offset, charge in history[point]:
            print(f"lock point {point}: sources {offset * 1e12:+8.3f} ps, pins "
                  f"{pins[point][offset] * 1e12:+8.3f} ps, charge {charge / ICP * 1e12:+8.3f} ps "
                  f"of the nominal current")
        offset = zero_offset(history[point], TOLERANCE * ICP, NARROW)
        if offset is None:
            raise ts.BenchError(f"lock point {point}: no zero of the charge in {ITERATIONS} steps")
        known = sorted(pins[point].items())
        spe[point] = abs(float(np.interp(offset, [x for x, _ in known], [y for _, y in known])))
        ts.figure(f"pump.spe_{point}_ps", spe[point] * 1e12)
    ts.figure("pump.spe_ps", max(spe.values()) * 1e12)

    # spurs through each port's gain
    # The top band has the least fixed capacitance and so the largest gains of both ports.
    gains = vco.port_gains(GAIN_BAND, list(LOCK_POINTS.values()), wd / "ports", GAIN_STEP, vdd)
    spur_ref, spur_half = [], []
    for point, vd in LOCK_POINTS.items():
        table = tables[point]
        ripple = {freq: [tone_phasor(table["time"], table[node], freq, periods)
                         for node in ("cpo", "cpob")]
                  for freq, periods in ((cl.FREF, 2 * CHOP_PERIODS), (cl.FREF / 2, CHOP_PERIODS))}
        gain_cpo, gain_cpob = gains[vd]
        spur_ref.append(port_spur_dbc(*ripple[cl.FREF], gain_cpo, gain_cpob, cl.FREF))
        spur_half.append(port_spur_dbc(*ripple[cl.FREF / 2], gain_cpo, gain_cpob, cl.FREF / 2))
    ts.figure("pump.spur_ref_dbc", max(spur_ref))
    ts.figure("pump.spur_half_dbc", max(spur_half))
    ts.figure("pump.port_gain_mhz_v", max(abs(g) for pair in gains.values() for g in pair) / 1e6)
    ts.figure("pump.cpu_min", ts.cpu_minutes())


if __name__ == "__main__":
    ts.main(run)
