# ------------------------------------------------------------------------------------------------
# fullloop.py   Whole PLL on transistors, reference placed against DIV
# ------------------------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

import closedloop as cl
import lock
import todlc_sim as ts

KICK = 0.05
RAMP = 50e-12
# About 50 steps a carrier cycle. The odd value keeps steps from landing 1e-23 s short of a
# breakpoint, which ngspice reports as a time step too small.
MAX_STEP = 3.91e-12
FREE_RUN = 30e-9
SETTLED_AFTER = 15e-9

# The operating point is first solved without device bypass, and its node voltages are held as
# initial conditions in the run itself. With bypass=1 the whole deck at ff lands on a false
# solution that draws about 1 A with every node near mid-supply.
OP_STOP = 4e-12
OP_RAIL_MARGIN = 0.05
# ten times the supply current of the whole PLL in lock
OP_CURRENT_MAX = 0.2

TOP_DECK = """{title}
.include benches/bench_cells.spice

* ------------------------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------------------------
vdd    vdd    0 {{vdd}}
ven    en     0 {{vdd}}
vcpen  cpen   0 pwl(0 0 {enable} 0 {enable_end} {{vdd}})
vchen  chen   0 {{vdd}}
vpre   preset 0 0
vhold  hold   0 0
vhalf  half   0 0
vb0    b0     0 {b0}
vb1    b1     0 {b1}
vb2    b2     0 {b2}
vb3    b3     0 {b3}
vicp0  icp0   0 {{vdd}}
vicp1  icp1   0 {{vdd}}
vicp2  icp2   0 0

* ------------------------------------------------------------------------------------------------
* Reference through its input buffer
* ------------------------------------------------------------------------------------------------
vref   refsrc 0 pulse(0 {{vdd}} {ref_delay} {ramp} {ramp} {half_period} {period})
rref   refsrc refin 50
xrefbuf refin ref vdd 0 bench_buffer

* ------------------------------------------------------------------------------------------------
* PLL and its loads
* ------------------------------------------------------------------------------------------------
xpll vdd 0 ref en cpen chen preset hold half b0 b1 b2 b3 icp0 icp1 icp2 cko ckob ckl todlc_top
ccko   cko  0 50f
cckob  ckob 0 50f
cckl   ckl  0 20f
* The detector starts in its reset state, so that its first pair of edges is REF and DIV.
.ic v(xpll.cpo)={cpo0} v(xpll.cpob)={cpob0} v(xpll.xvco.tankp)={tankp0} v(xpll.xvco.tankn)={tankn0}
+ v(xpll.xpfd.a_y)={{vdd}} v(xpll.xpfd.b_y)={{vdd}}
{held}
.options method=trap klu {bypass}filetype=binary
.tran 2p {stop} 0 {max_step}
.save v(ref) v(xpll.div) v(xpll.cpo) v(xpll.cpob) v(xpll.v5p) v(xpll.v5n) v(xpll.ch) i(vdd)
.end
"""


def band_bits(band, vdd):
    """Voltages of the band pins B0..B3 for a band code."""
    if not 0 <= band <= 15:
        raise ts.BenchError(f"band {band} is outside the bank")
    return {f"b{i}": (vdd if band >> i & 1 else 0.0) for i in range(4)}


def initial_solution(log):
    """Node voltages of the 'Initial Transient Solution' table in an ngspice log."""
    head = log.find("Initial Transient Solution")
    if head < 0:
        raise ts.BenchError("the log holds no initial transient solution")
    nodes = {}
    started = False
    for line in log[head:].splitlines()[1:]:
        words = line.split()
        if line.startswith("----"):
            started = True
            continue
        if not started or not words or words[0] in ("Node", "Voltage"):
            continue
        if len(words) != 2:
            break
        try:
            nodes[words[0]] = float(words[1])
        except ValueError:
            break
    if not nodes:
        raise ts.BenchError("the initial transient solution is empty")
    return nodes


def check_operating_point(nodes, vdd):
    """Every node within the rails and the supply current within reason."""
    supply = nodes.get("vdd#branch")
    if supply is None:
        raise ts.BenchError("the operating point has no supply current")
    if abs(supply) > OP_CURRENT_MAX:
        raise ts.BenchError(f"the operating point draws {abs(supply):.3g} A from VDD")
    outside = {n: v for n, v in nodes.items() if "#" not in n
               and not -OP_RAIL_MARGIN <= v <= vdd + OP_RAIL_MARGIN}
    if outside:
        worst = max(outside, key=lambda n: abs(outside[n] - vdd / 2))
        raise ts.BenchError(f"{len(outside)} nodes of the operating point lie outside the rails, "
                            f"{worst} at {outside[worst]:.3g} V")


def held_nodes(nodes, given):
    """Initial conditions for every node inside the PLL that the deck does not set itself.

    Internal nodes that ngspice adds to charge-based capacitors (named *_int*) have no diagonal
    entry, and KLU refuses an initial condition on them.
    """
    lines = [f".ic v({n})={v:.9g}" for n, v in sorted(nodes.items())
             if n.startswith("xpll.") and "#" not in n and "_int" not in n and n not in given]
    return "\n".join(lines)


def run_top(name, wd, band, vd0, stop, ref_delay, enable):
    """Run the whole PLL from Vd = vd0 with the pump enabled at `enable`; return the waveforms."""
    c = ts.corner()
    vcm = c["vdd"] / 2
    values = dict(
        title=f"{name} whole PLL on transistors", enable=enable, enable_end=enable + 100e-12,
        ref_delay=ref_delay, ramp=RAMP, half_period=cl.TREF / 2 - RAMP, period=cl.TREF,
        cpo0=vcm + vd0 / 2, cpob0=vcm - vd0 / 2, tankp0=0.7 + KICK, tankn0=0.7 - KICK,
        max_step=MAX_STEP, **band_bits(band, c["vdd"]))

    # operating point without bypass
    log = ts.run_deck(f"{name}_op", TOP_DECK.format(held="", bypass="", stop=OP_STOP, **values),
                      wd, raw=f"{name}_op.raw", solution_checked=True)
    nodes = initial_solution(log)
    check_operating_point(nodes, c["vdd"])

    given = set(re.findall(r"v\((xpll\.[^)]+)\)=", TOP_DECK))
    deck = TOP_DECK.format(held=held_nodes(nodes, given), bypass="bypass=1 ", stop=stop, **values)
    log = ts.run_deck(name, deck, wd, raw=f"{name}.raw")
    if "cannot create a new element" in log:
        raise ts.BenchError(f"{name}: KLU refused an initial condition, see its log")
    check_operating_point(initial_solution(log), c["vdd"])
    return waveforms(Path(wd) / f"{name}.raw")


def waveforms(path, partial=False):
    """The saved vectors of a run, under the names of the top's nets."""
    data = cl.read_raw(path, partial)
    if "vdd#branch" in data:
        data["i(vdd)"] = data["vdd#branch"]
    for key in ("xpll.div", "xpll.cpo", "xpll.cpob", "xpll.v5p", "xpll.v5n", "xpll.ch"):
        data[key.split(".", 1)[1]] = data[key]
    return data


def divider_edges(wd, band, vd0):
    """Free run with the pump off: the DIV rising edges and the delay of the reference buffer.

    The reference runs at an arbitrary phase here. The delay is taken from the middle of the
    source's ramp to the crossing at the detector's REF pin.
    """
    c = ts.corner()
    level = c["vdd"] / 2
    probe = 1.0e-9
    data = run_top("freerun", wd, band, vd0, FREE_RUN, ref_delay=probe, enable=1.0)
    edges = ts.crossings(data["time"], data["div"], level, "rise")
    edges = edges[edges > SETTLED_AFTER]
    if edges.size < 1:
        raise ts.BenchError("DIV has no rising edge after the oscillator start-up")
    ref = ts.crossings(data["time"], data["ref"], level, "rise")
    if ref.size < 1:
        raise ts.BenchError("the reference buffer gives no rising edge")
    return edges, float(ref[0] - (probe + RAMP / 2))


def reference_delay(div_edge, div_late, buffer_delay):
    """Delay of the reference source so that DIV follows its buffered edge by div_late."""
    return div_edge - div_late - buffer_delay - RAMP / 2


def cycle_counts(t, osc_p, osc_n, div, level):
    """Oscillator rising crossings in each whole DIV period."""
    osc = ts.crossings(t, np.asarray(osc_p) - np.asarray(osc_n), 0.0, "rise")
    edges = ts.crossings(t, div, level, "rise")
    if edges.size < 2:
        raise ts.BenchError("fewer than two DIV edges to count between")
    counts = np.array([np.count_nonzero((osc >= a) & (osc < b)) for a, b in zip(edges[:-1], edges[1:])])
    return edges, counts


def supply_power(t, current, vdd, start, stop):
    """Mean power drawn from the supply source between start and stop."""
    t = np.asarray(t, float)
    sel = (t >= start) & (t <= stop)
    if np.count_nonzero(sel) < 10:
        raise ts.BenchError("too few points to average the supply current")
    mean_current = np.trapezoid(np.asarray(current)[sel], t[sel]) / (t[sel][-1] - t[sel][0])
    # the source's branch current is positive into its + node, so power drawn is -V*I
    return float(-vdd * mean_current)


def start_in_lock(wd, div_late):
    """Band and Vd as the search and the tuning curve give them, with the reference placed so
    that DIV follows its buffered edge by div_late. Returns band, Vd, the reference delay and the
    pump's enable time, 1 ns before the first placed edge.
    """
    band = lock.search_band(lock.centre_frequency(wd))
    vd0 = lock.lock_point(lock.fit_band(lock.tuning_curve([band], list(lock.FIT_POINTS), wd), band))
    edges, buffer_delay = divider_edges(wd, band, vd0)
    delay = reference_delay(edges[0], div_late, buffer_delay)
    delay -= np.floor(delay / cl.TREF) * cl.TREF
    return band, vd0, delay, edges[0] - 1e-9
