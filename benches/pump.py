#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# pump.py   Static phase error and spurs from the pump's charge balance
# ------------------------------------------------------------------------------------------------
import os

import numpy as np

import closedloop as cl
import lock
import todlc_sim as ts
import vco

LOCK_POINTS   = {"low": -0.35, "mid": 0.0, "high": 0.35}
LOOP_POINT    = "loop"
COARSE        = (-40e-12, 0.0, 40e-12)
COARSE_POINTS = ("low", "high")
COARSE_SETTLE = 2
COARSE_HOLD   = 2
FINE_SPAN     = 3e-12
FINE_SETTLE   = 16
FINE_HOLD     = 4
PLACE_CYCLES  = 4
SPUR_CYCLES   = 4
SPUR_CORNER   = "ss"
SPUR_OPTION   = "TODLC_PUMP_SPURS"
ITERATIONS    = 4
EDGE          = 50e-12
RISE_LEVELS   = (0.1, 0.9)
HOLD_OHM      = 100e3
# Step cap of every deck. At 200 ps the stage's DIV edge wandered by up to 5 ps from cycle to cycle
# at a fixed offset, the solver's own error on the stage's slow output edge; at 50 ps a 40-cycle
# run held it within 0.22 ps p-p (0.05 ps at 25 ps, 0.01 ps at 10 ps) for 8 % more CPU time.
MAX_STEP      = 50e-12
RELTOL        = 1e-4
LONGEST_STEP  = 20e-12
ICP           = 200e-6
GAIN_STEP     = 0.05
GAIN_BAND     = 15

# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------
# The detector sees the drivers and loads of the whole loop. REF comes from a PWL staircase of
# offsets through the loop's reference buffer, and also drives the reference divider and the
# logic. DIV comes from the divide-by-8's last stage, its own devices driving the detector pin,
# clocked by a trapezoid with the swing, edges and duty of the divider's internal clock at the
# run's corner. DIV keeps the clock's period, so REF carries the offsets. The offset is measured
# at the detector pins, whose input chopper loads them unevenly, so the pins and not the sources
# give the figure.
# The outputs are held at the lock point through resistors far above the filter's impedance at
# the reference, so the ripple is the filter's own.
# The decks are solved at a relative tolerance of 1e-4. At the default of 1e-3 the charge near its
# zero jumped by several picoseconds of the nominal current between offsets 1 ps apart.
# Device bypass is off, as in the whole loop, because a bypassed device keeps its last charge
# while its terminals move by less than the tolerances, which is how the pump's output devices
# see a small ripple on CPO and CPOB. With bypass the loop's lock point at tt moved by 2.2 ps.
OPTIONS       = "method=trap klu bypass=0 reltol={reltol}"

# Clock of the divide-by-8 in its own short run, the second CML divider's output at tt and 5 GHz
CLOCK_SWING   = 0.4
CLOCK_EDGE    = 120e-12
CLOCK_OHM     = 770
CLOCK_DELAY   = 0.2e-9
HOLD_FALL     = 3.0e-9
HOLD_EDGE     = 30e-12
NEVER         = 1.0
# At sscold the clock's rising edges at 7.17 and 10.31 ns, its first after the clear falls, were
# 58 ps closer than a period, so the shape is read from 9 ns, over four later periods.
CLOCK_FROM    = 9.0e-9
CLOCK_STOP    = 23e-9

# Last stage of the divide-by-8, copied into the charge decks
DIVIDER       = "todlc_tspcdiv8"
STAGE         = "bench_divider_stage"
STAGE_CLOCK   = "ck3"
STAGE_CLEAR   = "holds"
STAGE_OUTPUT  = "div"
STAGE_NODES   = ("n31", "x3", "y3", "e3", "f3", "q3b", "divb", "div")
RAILS         = ("vdd", "vss")
STAGE_START   = 4.0e-9

# REF's first source edge before it is placed against DIV
START_GUESS   = 5.0e-9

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
* REF through its input buffer, with the reference divider and the logic as loads
* ------------------------------------------------------------------------------------------------
vref   refsrc 0 pwl(0 0 1 0)
rref   refsrc refin 50
xrefbuf refin ref vdd 0 bench_buffer
xrefdiv vdd 0 ref ckl todlc_refdiv4
creflogic ref 0 5f
ccklogic  ckl 0 20f

* ------------------------------------------------------------------------------------------------
* DIV from the divider's last stage, with the logic as load
* ------------------------------------------------------------------------------------------------
* The stage's toggle flop, output driver and clear are copied from the divider's netlist, and its
* clock is a trapezoid with the swing, edges and duty of the divider's own internal clock.
{stage}
vck    ck     0 pulse({ck_low:.4f} {ck_high:.4f} {ck_delay:.4e} {ck_rise:.4e} {ck_fall:.4e} {ck_width:.4e} {ck_period:.4e})
vclear clear  0 pulse({{vdd}} 0 {hold_fall} {hold_edge} {hold_edge} {never} {never2})
xstage vdd 0 ck clear div                                                 {stage_name}
cdivlogic div 0 5f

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

.options {options}
.control
{runs}
.endc
.end
"""

RUN_LINES = """alter vho dc = {cpo0:.6f}
alter vhob dc = {cpob0:.6f}
alter @vref[pwl] = [ {pwl} ]
tran 10p {stop:.9e} 0 {max_step:.3e}
wrdata {name}.txt v(ref) v(div) i(vmo) i(vmob) v(cpo) v(cpob)
destroy all"""

NAMES = ["ref", "div", "io", "iob", "cpo", "cpob"]

CLOCK_DECK = """{title}
.include benches/bench_cells.spice

* ------------------------------------------------------------------------------------------------
* Divide-by-8 under the second CML divider's clock
* ------------------------------------------------------------------------------------------------
* The CML clock hangs below VDD behind the second divider's load resistors, with that divider's
* swing and edges at tt. A sine clock took 17 % fewer time points, but its slow crossings moved
* DIV by up to 1.3 ps from cycle to cycle.
vdd    vdd    0 {{vdd}}
vclkp  clkp   0 pulse({{vdd-{swing}}} {{vdd}} {clock_delay} {clock_edge} {clock_edge} {clock_high} {clock_period})
vclkn  clkn   0 pulse({{vdd}} {{vdd-{swing}}} {clock_delay} {clock_edge} {clock_edge} {clock_high} {clock_period})
rclkp  clkp   inp {clock_ohm}
rclkn  clkn   inn {clock_ohm}

* HOLD clears the count until it falls, through a logic output's two inverters
vhold  holdsrc 0 pulse({{vdd}} 0 {hold_fall} {hold_edge} {hold_edge} {never} {never2})
xholdbuf holdsrc hold vdd 0 bench_buffer
xdiv8  vdd 0 inp inn hold div                                             {divider}
cdivlogic div 0 5f

.options {options}
.control
tran 10p {stop:.9e} 0 {max_step:.3e}
wrdata clock.txt v(xdiv8.{node})
.endc
.end
"""


def schedule(offsets, hold, settle):
    """DIV offset of every reference cycle: the first offset also settles, then each is held."""
    if not offsets or hold < 2 or hold % 2:
        raise ts.BenchError("schedule: no offset, or a hold that is not whole chop periods")
    return [offsets[0]] * settle + [x for x in offsets for _ in range(hold)]


def ref_points(cycles, vdd, start, edge=EDGE, period=None):
    """PWL corners of REF, each rising edge early by its cycle's offset, so that DIV is late by it.

    Each cycle starts its rise at start + k periods - offset and falls half a period later, with
    the edges of the loop's reference source.
    """
    period = cl.TREF if period is None else period
    points = [(0.0, 0.0)]
    for k, offset in enumerate(cycles):
        rise = start + k * period - offset
        points += [(rise, 0.0), (rise + edge, vdd), (rise + period / 2, vdd),
                   (rise + period / 2 + edge, 0.0)]
    times = [p[0] for p in points]
    if np.any(np.diff(times) <= 0):
        raise ts.BenchError("ref_points: an offset so large that two REF edges overlap, or a "
                            "start before the first edge")
    return points


def run_stop(start, cycles):
    """End of a run, a quarter period before the source edge of the cycle after the last."""
    return start + (len(cycles) - 0.25) * cl.TREF


def charge_deck(title, vdd, start, runs, stage, clock, options=None):
    """One deck that runs each (name, vd, cycles) in turn, DIV late on REF by each cycle's offset.

    stage is the divider's last stage as a subcircuit, and clock the shape of its clock from
    clock_shape.
    """
    options = OPTIONS if options is None else options
    lines = []
    for name, vd, cycles in runs:
        pwl = " ".join(f"{t:.9e} {v:.4f}" for t, v in ref_points(cycles, vdd, start))
        lines.append(RUN_LINES.format(
            cpo0=vdd / 2 + vd / 2, cpob0=vdd / 2 - vd / 2, pwl=pwl,
            stop=run_stop(start, cycles), max_step=MAX_STEP, name=name))
    rise = clock["rise"] / (RISE_LEVELS[1] - RISE_LEVELS[0])
    fall = clock["fall"] / (RISE_LEVELS[1] - RISE_LEVELS[0])
    width = clock["high_time"] - (rise + fall) / 2
    if width <= 0 or width + rise + fall >= cl.TREF / 2:
        raise ts.BenchError("charge_deck: the stage's clock edges leave no room for its high time")
    return CHARGE_DECK.format(
        title=title, stage=stage.strip(), stage_name=STAGE, ck_low=clock["low"],
        ck_high=clock["high"], ck_delay=STAGE_START, ck_rise=rise, ck_fall=fall, ck_width=width,
        ck_period=cl.TREF / 2, hold_fall=HOLD_FALL, hold_edge=HOLD_EDGE, never=NEVER,
        never2=2 * NEVER, cpo0=vdd / 2, cpob0=vdd / 2, hold=HOLD_OHM,
        options=options.format(reltol=RELTOL), runs="\n".join(lines))


def clock_deck(title, options=None):
    """A short run of the whole divide-by-8 that records its last stage's clock."""
    options = OPTIONS if options is None else options
    clock_period = cl.TREF / 8
    return CLOCK_DECK.format(
        title=title, swing=CLOCK_SWING, clock_delay=CLOCK_DELAY, clock_edge=CLOCK_EDGE,
        clock_high=clock_period / 2 - CLOCK_EDGE, clock_period=clock_period, clock_ohm=CLOCK_OHM,
        hold_fall=HOLD_FALL, hold_edge=HOLD_EDGE, never=NEVER, never2=2 * NEVER,
        divider=DIVIDER, node=STAGE_CLOCK, stop=CLOCK_STOP, max_step=MAX_STEP,
        options=options.format(reltol=RELTOL))


# ------------------------------------------------------------------------------------------------
# Divider's last stage
# ------------------------------------------------------------------------------------------------
# The divider's 16 clock edges a reference cycle took about 70 % of the time points, so the charge
# decks keep only the stage that drives DIV. Its devices are read from the divider's netlist as
# the run is given it, so the copy follows the schematic. A device is in the stage when its
# channel or either plate touches one of the stage's nodes, and the stage must be driven only by
# the divider's internal clock and clear.
def netlist_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ts.BenchError("netlist_lines: a continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_nodes(words):
    """A device line's nodes and, of those, the ones that carry its current."""
    kind = words[0][0].lower()
    names = [w.lower() for w in words[1:] if "=" not in w]
    if kind == "x":
        if len(names) < 2:
            raise ts.BenchError(f"device_nodes: {words[0]} has no nodes")
        nodes = names[:-1]
        if "fet" in names[-1]:
            if len(nodes) != 4:
                raise ts.BenchError(f"device_nodes: transistor {words[0]} without four nodes")
            return nodes, [nodes[0], nodes[2]]
        return nodes, nodes
    if kind in "crl":
        if len(names) < 3:
            raise ts.BenchError(f"device_nodes: {words[0]} without two nodes and a value")
        return names[:2], names[:2]
    raise ts.BenchError(f"device_nodes: {words[0]} is not a device that the stage copy knows")


def divider_stage(text, divider=DIVIDER):
    """The divider's last toggle flop, output driver and clear as a subcircuit of their own."""
    lines = netlist_lines(text)
    starts = [k for k, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", divider]]
    if len(starts) != 1:
        raise ts.BenchError(f"divider_stage: {len(starts)} definitions of {divider} in the netlist")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line.lower().startswith(".subckt"):
            raise ts.BenchError(f"divider_stage: a subcircuit inside {divider}")
        body.append(line)
    else:
        raise ts.BenchError(f"divider_stage: {divider} has no .ends")
    ports = [w.lower() for w in lines[starts[0]].split()[2:] if "=" not in w]
    missing = [n for n in RAILS + (STAGE_OUTPUT,) if n not in ports]
    if missing:
        raise ts.BenchError(f"divider_stage: {divider} has no port {missing[0]}")

    stage = set(STAGE_NODES)
    kept, inputs, loads = [], set(), []
    for line in body:
        if line.startswith("."):
            continue
        words = line.split()
        nodes, carrying = device_nodes(words)
        if stage & set(carrying):
            kept.append(line)
            inputs |= set(nodes) - stage - set(RAILS)
        elif stage & set(nodes):
            loads.append(words[0])
    if loads:
        raise ts.BenchError(f"divider_stage: {', '.join(loads)} outside the stage load it")
    if inputs != {STAGE_CLOCK, STAGE_CLEAR}:
        raise ts.BenchError(f"divider_stage: the stage is driven by {', '.join(sorted(inputs))}, "
                            f"not by {STAGE_CLOCK} and {STAGE_CLEAR} alone")
    driven = set()
    for line in kept:
        if line[0].lower() == "x":
            driven |= set(device_nodes(line.split())[1])
    if not stage <= driven:
        idle = ", ".join(sorted(stage - driven))
        raise ts.BenchError(f"divider_stage: no transistor drives {idle}")
    ports = " ".join(RAILS + (STAGE_CLOCK, STAGE_CLEAR, STAGE_OUTPUT))
    return "\n".join([f".subckt {STAGE} {ports}"] + kept + [f".ends {STAGE}"]) + "\n"


def clock_shape(t, v, after, period, levels=RISE_LEVELS):
    """Settled levels, mean 10-90 % rise and fall, and high time at mid-swing of a clock.

    Only the edges after time after are taken, and the clock's period must be period.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise ts.BenchError("clock_shape: empty, uneven, garbled or non-finite waveform")
    if t[-1] - after < 2 * period or after < t[0]:
        raise ts.BenchError("clock_shape: the run holds fewer than two periods after the start")
    grid = np.linspace(after, t[-1], 4000)
    w = np.interp(grid, t, v)
    if np.ptp(w) <= 0:
        raise ts.BenchError("clock_shape: no clock")
    middle = (w.max() + w.min()) / 2
    low, high = float(np.median(w[w < middle])), float(np.median(w[w >= middle]))
    if high - low < 0.5 * np.ptp(w):
        raise ts.BenchError("clock_shape: no clock")

    def edges(first, second, edge):
        start = ts.crossings(grid, w, first, edge)
        end = ts.crossings(grid, w, second, edge)
        k = np.searchsorted(end, start)
        start, k = start[k < end.size], k[k < end.size]
        return end[k] - start

    lower = low + levels[0] * (high - low)
    upper = low + levels[1] * (high - low)
    rises = edges(lower, upper, "rise")
    falls = edges(upper, lower, "fall")
    mid = (low + high) / 2
    up = ts.crossings(grid, w, mid, "rise")
    down = ts.crossings(grid, w, mid, "fall")
    down = down[down > up[0]] if up.size else down
    count = min(up.size, down.size)
    if rises.size < 2 or falls.size < 2 or count < 2:
        raise ts.BenchError("clock_shape: fewer than two whole edges of each kind")
    if np.any(rises > period / 4) or np.any(falls > period / 4):
        raise ts.BenchError("clock_shape: an edge that takes more than a quarter period")
    measured = float(np.mean(np.diff(up)))
    if abs(measured - period) > 0.005 * period:
        raise ts.BenchError(f"clock_shape: a period of {measured * 1e9:.4f} ns, not "
                            f"{period * 1e9:.4f} ns")
    return dict(low=low, high=high, rise=float(np.mean(rises)), fall=float(np.mean(falls)),
                high_time=float(np.mean(down[:count] - up[:count])))


# ------------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------------
def pin_edges(t, ref, div, level, cycles):
    """Rising edges of REF and DIV at the pins, one pair for each cycle of the schedule.

    DIV edges more than half a period before the first REF edge are left out, since the divider
    may toggle once while its clear takes hold after the operating point.
    """
    t = np.asarray(t, float)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ts.BenchError("pin_edges: time does not rise")
    ref_edges = ts.crossings(t, ref, level, "rise")
    if ref_edges.size != cycles:
        raise ts.BenchError(f"pin_edges: {ref_edges.size} REF edges for {cycles} cycles")
    div_edges = ts.crossings(t, div, level, "rise")
    div_edges = div_edges[div_edges > ref_edges[0] - cl.TREF / 2]
    if div_edges.size != cycles:
        raise ts.BenchError(f"pin_edges: {div_edges.size} DIV edges for {cycles} cycles")
    if np.any(np.abs(div_edges - ref_edges) > cl.TREF / 4):
        raise ts.BenchError("pin_edges: a DIV edge more than a quarter period from its REF edge")
    return ref_edges, div_edges


def held_charges(t, ref, div, io, iob, level, cycles, hold, settle):
    """Offset at the pins and differential charge per chop period of each held offset.

    cycles is the run's schedule. Each offset is measured over the last chop period of its hold,
    in windows that start half a period before a DIV edge so that every pulse lies inside one.
    The charge is half of the charge into CPO less that into CPOB, from the currents out of the
    pump's output pins. Returns a list of (offset at the pins, charge).
    """
    t = np.asarray(t, float)
    count = (len(cycles) - settle) // hold
    if count < 1 or settle + count * hold != len(cycles):
        raise ts.BenchError("held_charges: the schedule is not the settling cycles and whole holds")
    ref_edges, div_edges = pin_edges(t, ref, div, level, len(cycles))
    bounds = np.append(div_edges - cl.TREF / 2, div_edges[-1] + cl.TREF / 2)
    lasts = [settle + (k + 1) * hold for k in range(count)]
    if bounds[lasts[0] - 2] < t[0] or bounds[-1] > t[-1]:
        raise ts.BenchError("held_charges: a window lies outside the run")
    errors = div_edges - ref_edges
    current = (np.asarray(io, float) - np.asarray(iob, float)) / 2
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])
    out = []
    for last in lasts:
        total = np.interp(bounds[last], t, charge) - np.interp(bounds[last - 2], t, charge)
        out.append((float(np.mean(errors[last - 2:last])), float(total)))
    return out


def placed_start(t, ref, div, level, guess, cycles=PLACE_CYCLES):
    """REF's first source edge that puts REF on DIV at the pins, from a run of zero offsets.

    The run's REF starts at guess. The offset at the pins is read over its last chop period and
    REF is moved by it, later where DIV is late.
    """
    if cycles < 4 or cycles % 2:
        raise ts.BenchError("placed_start: the placing run needs whole chop periods, four cycles at least")
    ref_edges, div_edges = pin_edges(t, ref, div, level, cycles)
    return float(guess + np.mean(div_edges[-2:] - ref_edges[-2:]))


def rise_time(t, v, vdd, skip=1, levels=RISE_LEVELS):
    """Mean 10-90 % rise time of a clock's rising edges, leaving out the first skip."""
    low = ts.crossings(t, v, levels[0] * vdd, "rise")[skip:]
    high = ts.crossings(t, v, levels[1] * vdd, "rise")
    if low.size < 2:
        raise ts.BenchError("rise_time: fewer than two rising edges")
    k = np.searchsorted(high, low)
    if np.any(k >= high.size):
        raise ts.BenchError("rise_time: an edge that does not reach its upper level")
    rises = high[k] - low
    if np.any(rises <= 0) or np.any(rises > cl.TREF / 4):
        raise ts.BenchError("rise_time: an edge that does not rise within a quarter period")
    return float(np.mean(rises))


def loop_vd(wd):
    """Band and Vd of the loop's lock point, as the in-lock bench finds them.

    The band is the one that the search keeps, and Vd is where the cubic fitted to its tuning
    curve on the transistor oscillator reaches the target.
    """
    measured = {}
    band = lock.search_band(lock.centre_frequency(wd, measured))
    measured.update(lock.tuning_curve([band], [v for v in lock.FIT_POINTS if (band, v) not in measured],
                                      wd))
    return band, lock.lock_point(lock.fit_band(measured, band))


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


def estimate(points, longest=LONGEST_STEP):
    """Offset of zero charge from the points so far: inside the closest bracket, else a secant.

    The charge rises with the offset. Inside a bracket the line through its ends is taken.
    Without one the secant step is bounded by longest from the point of least charge.
    """
    pair = bracket(points)
    if pair is None:
        guess = secant(points)
        nearest = min(points, key=lambda p: abs(p[1]))[0]
        return float(np.clip(guess, nearest - longest, nearest + longest))
    (x0, q0), (x1, q1) = pair
    return float(x0 - q0 * (x1 - x0) / (q1 - q0))


def seeded_centre(vd, ends):
    """Centre of a point's first fine pair on the line through the ends' (Vd, estimate) pairs."""
    (vd0, x0), (vd1, x1) = sorted(ends)
    if vd1 - vd0 <= 0:
        raise ts.BenchError("seeded_centre: the two ends share one Vd")
    return float(x0 + (vd - vd0) * (x1 - x0) / (vd1 - vd0))


def next_centre(coarse, fine):
    """Centre of the next fine pair: from the fine points once there are any, else the coarse.

    Each coarse hold is read right after a 40 ps step and keeps some of the charge of the offset
    before it, so it is left out once fine points exist.
    """
    return estimate(fine or coarse)


def fine_zero(points, span=FINE_SPAN, sources=None):
    """Offset of zero charge once a bracket of fine points no wider than two spans holds it.

    points are kept at the pins, and sources maps each one's offset at the pins to its offset at
    the sources. The bracket counts as narrow where it is no wider than two spans at the pins or
    at the sources, since the pins move each held offset by a shift that is not quite the same
    for all, so that one fine pair of the sources can land a little wider than two spans there.
    """
    pair = bracket(points)
    if pair is None:
        return None
    (low, _), (high, _) = pair
    widths = [high - low]
    if sources is not None:
        if low not in sources or high not in sources:
            raise ts.BenchError("fine_zero: a point at the pins without its offset at the sources")
        widths.append(abs(sources[high] - sources[low]))
    if min(widths) > 2 * span * (1 + 1e-9):
        return None
    return estimate(points)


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
# A short run of the whole divider first gives the shape of its last stage's clock at the run's
# corner. A short run of zero offsets then places REF on DIV at the pins, so that the source offsets
# below are close to those at the pins, which the figures are read from.
# A coarse staircase at each lock point finds the offset roughly, then pairs of offsets a span
# either side of the estimate close on it. Every run starts with settling cycles, because the first
# pulses after the operating point carry the pump's start-up. The coarse staircase also holds zero,
# so that the bend of the charge between -40 and +40 ps does not carry the estimate a span away
# from the zero. A fine run settles 16 cycles, because the outputs' common mode still moves the
# charge over the first eight, and holds each offset for two chop periods, measured over the
# second, because the first chop period after a step still carries some charge of the step.
# The lock points are the ends and the middle of the window and the loop's own Vd. Only the ends
# run the coarse staircase. The other points start their fine pairs on the line between the ends'
# estimates, which lay within 1.5 ps of their zeros at tt, ss and ff, no further than their own
# staircases did. A point that its first pair misses goes on from its fine points as any other.
# The spur rows hold at the slow corner alone, so the ripple fit and the oscillator's port gains
# run only there, or at any corner with the option set.
def spur_run(corner_name, option=None):
    """Whether this run measures the spurs: at the spur corner, or anywhere with the option at 1."""
    option = os.environ.get(SPUR_OPTION, "") if option is None else option
    if option not in ("", "1"):
        raise ts.BenchError(f"{SPUR_OPTION} is {option!r}, where only 1 asks for the spurs")
    return option == "1" or corner_name == SPUR_CORNER


def stage_drive(wd):
    """The divider's last stage and the shape of its clock, from a short run of the divider."""
    stage = divider_stage(ts.cells_path(wd).read_text())
    ts.run_deck("clock", clock_deck("pump divider clock"), wd)
    table = ts.read_table(wd / "clock.txt", [STAGE_CLOCK])
    return stage, clock_shape(table["time"], table[STAGE_CLOCK], CLOCK_FROM, cl.TREF / 2)


def place_reference(wd, vdd, drive):
    """REF's first source edge, placed on DIV at the pins, and the placing run's table."""
    cycles = [0.0] * PLACE_CYCLES
    deck = charge_deck("pump reference placing", vdd, START_GUESS, [("place", 0.0, cycles)],
                       *drive)
    ts.run_deck("place", deck, wd)
    table = ts.read_table(wd / "place.txt", NAMES)
    return placed_start(table["time"], table["ref"], table["div"], vdd / 2, START_GUESS), table


def run_points(tag, wd, vdd, drive, start, lock_points, plans):
    """Run every (point, offsets, hold, settle) in one deck; return (point, points, pins, table).

    drive is the stage and its clock from stage_drive, and lock_points gives each point's Vd.
    points pairs each source offset with its charge, pins pairs it with the offset at the pins.
    """
    named = [(f"{tag}_{point}", lock_points[point], schedule(offsets, hold, settle))
             for point, offsets, hold, settle in plans]
    ts.run_deck(tag, charge_deck(f"pump charge balance {tag}", vdd, start, named, *drive), wd)
    out = []
    for (name, _, cycles), (point, offsets, hold, settle) in zip(named, plans):
        table = ts.read_table(wd / f"{name}.txt", NAMES)
        held = held_charges(table["time"], table["ref"], table["div"], table["io"], table["iob"],
                            vdd / 2, cycles, hold, settle)
        out.append((point, [(x, q) for x, (_, q) in zip(offsets, held)],
                    {x: p for x, (p, _) in zip(offsets, held)}, table))
    return out


def zero_offsets(lock_points, runner):
    """Offset at the pins of zero charge at each lock point, in seconds, by name.

    runner(tag, lock_points, plans) runs one deck as run_points does. Every point's charges are
    printed, and a point without a narrow bracket after the last step fails.
    """
    coarse = {point: [] for point in lock_points}
    fine = {point: [] for point in lock_points}
    shifts = {point: [] for point in lock_points}
    sources = {point: {} for point in lock_points}
    log = []
    tables = {}

    # Points are kept at the pins, whose edges decide the charge. They sit a shift away from the
    # sources, and under a 200 ps step cap the stage's solved DIV edge wandered by a few
    # picoseconds, enough to swap two fine offsets at the pins.
    plans = [(point, list(COARSE), COARSE_HOLD, COARSE_SETTLE) for point in COARSE_POINTS]
    for k in range(ITERATIONS + 1):
        for point, points, at_pins, table in runner(f"step{k}", lock_points, plans):
            placed = [(at_pins[x], q) for x, q in points]
            (coarse if k == 0 else fine)[point] += placed
            shifts[point] += [at_pins[x] - x for x, _ in points]
            if k:
                sources[point].update({at_pins[x]: x for x, _ in points})
            log += [(point, "coarse" if k == 0 else "fine", x, at_pins[x], q) for x, q in points]
            tables[point] = table
        if k == 0:
            ends = [(lock_points[p], estimate(coarse[p])) for p in COARSE_POINTS]
        open_points = [p for p in lock_points if fine_zero(fine[p], sources=sources[p]) is None]
        if not open_points or k == ITERATIONS:
            break

        # next fine pair, its centre moved back from the pins to the sources
        every = [x for values in shifts.values() for x in values]
        plans = []
        for point in open_points:
            if coarse[point] or fine[point]:
                centre = next_centre(coarse[point], fine[point])
            else:
                centre = seeded_centre(lock_points[point], ends)
            centre -= float(np.mean(shifts[point] or every))
            plans.append((point, [centre - FINE_SPAN, centre + FINE_SPAN], FINE_HOLD, FINE_SETTLE))

    for point, stage, offset, at_pins, charge in log:
        print(f"lock point {point}, {stage}: sources {offset * 1e12:+8.3f} ps, pins "
              f"{at_pins * 1e12:+8.3f} ps, charge {charge / ICP * 1e12:+8.3f} ps "
              f"of the nominal current a chop period")
    spe = {}
    for point in lock_points:
        offset = fine_zero(fine[point], sources=sources[point])
        if offset is None:
            raise ts.BenchError(f"lock point {point}: no zero of the charge in {ITERATIONS} steps")
        spe[point] = offset
    return spe, tables


def run():
    c = ts.corner()
    vdd = c["vdd"]
    spurs = spur_run(c["name"])
    wd = ts.workdir("pump")

    # the loop's lock point on the transistor oscillator
    band, vd = loop_vd(wd / "loop_point")
    lock_points = dict(LOCK_POINTS)
    lock_points[LOOP_POINT] = vd

    # the divider's last stage, REF placed on DIV, then the search at every lock point
    drive = stage_drive(wd)
    start, placing = place_reference(wd, vdd, drive)
    spe, tables = zero_offsets(
        lock_points,
        lambda tag, points, plans: run_points(tag, wd, vdd, drive, start, points, plans))

    for point in lock_points:
        ts.figure(f"pump.spe_{point}_ps", abs(spe[point]) * 1e12)
    ts.figure("pump.spe_ps", max(abs(x) for x in spe.values()) * 1e12)
    ts.figure("pump.loop_band", band)
    ts.figure("pump.loop_vd_mv", vd * 1e3)
    ts.figure("pump.ref_rise_ps", rise_time(placing["time"], placing["ref"], vdd) * 1e12)
    ts.figure("pump.div_rise_ps", rise_time(placing["time"], placing["div"], vdd) * 1e12)
    ts.figure("pump.stage_clock_rise_ps", drive[1]["rise"] * 1e12)
    ts.figure("pump.stage_clock_fall_ps", drive[1]["fall"] * 1e12)
    if spurs:
        spur_figures(tables, wd, vdd)
    else:
        print(f"spurs: measured at {SPUR_CORNER} only, or here with {SPUR_OPTION}=1")
    ts.figure("pump.cpu_min", ts.cpu_minutes())


def spur_figures(tables, wd, vdd):
    """Spurs at the reference and at half of it, through each port's gain, over the window's points."""
    # The ripple is fitted over the first fine offset of each lock point's last run, which has been
    # held since the start, so that no step of the offset lies in the window. The window ends at
    # the REF edge of the step.
    # The top band has the least fixed capacitance and so the largest gains of both ports.
    gains = vco.port_gains(GAIN_BAND, list(LOCK_POINTS.values()), wd / "ports", GAIN_STEP, vdd)
    periods = {cl.FREF: SPUR_CYCLES, cl.FREF / 2: SPUR_CYCLES // 2}
    spur_ref, spur_half = [], []
    for point, vd in LOCK_POINTS.items():
        table = tables[point]
        held = ts.crossings(table["time"], table["ref"], vdd / 2, "rise")[FINE_SETTLE + FINE_HOLD]
        first = table["time"] <= held
        ripple = {freq: [tone_phasor(table["time"][first], table[node][first], freq, periods[freq])
                         for node in ("cpo", "cpob")]
                  for freq in periods}
        gain_cpo, gain_cpob = gains[vd]
        spur_ref.append(port_spur_dbc(*ripple[cl.FREF], gain_cpo, gain_cpob, cl.FREF))
        spur_half.append(port_spur_dbc(*ripple[cl.FREF / 2], gain_cpo, gain_cpob, cl.FREF / 2))
    ts.figure("pump.spur_ref_dbc", max(spur_ref))
    ts.figure("pump.spur_half_dbc", max(spur_half))
    ts.figure("pump.port_gain_mhz_v", max(abs(g) for pair in gains.values() for g in pair) / 1e6)


if __name__ == "__main__":
    ts.main(run)
