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

# The filter's outputs are held at the lock point until the pump is enabled, and the oscillator's
# frequency is read once its amplitude has settled. The switch's gate falls over HOLD_RAMP so that
# its channel charge leaves mostly through the held source.
HOLD_RAMP = 1.0e-9
MEASURE_FROM = 22e-9
MEASURE_TO = 36e-9
MEASURE_CYCLES_MIN = 50
VD_STEP_MAX = 0.1
VD_PROBE_MIN = 0.01
VD_RANGE = (-0.4, 0.4)
# 50 ppm is 0.32 ps of drift in a reference cycle, 3 % of a 100 ps set error over ten cycles.
FREQ_TOLERANCE_PPM = 50.0
# REF starts only once the dividers have settled into their count, because its first edges can
# tip the CML dividers' start by whole carrier cycles at ss.
REF_START = 12e-9
PROBE = REF_START
NEVER = 1.0
# Vd carries the carrier's ripple, about 10 mV peak to peak, so a level is read as its mean over
# five carrier periods rather than at one instant.
MEAN_WIDTH = 1.0e-9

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
* Filter hold at the lock point
* ------------------------------------------------------------------------------------------------
vholdp holdp  0 {holdp}
vholdn holdn  0 {holdn}
vholdg holdg  0 pwl(0 {{vdd}} {release_start} {{vdd}} {release} 0)
* C1 is held on its own plates, since through Rz alone its start-up charge would leave in 0.5 us.
xholdp  xpll.cpo     holdg holdp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.3 kOhm on, fills C2 within 2 ns
xholdn  xpll.cpob    holdg holdn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xholdp
xholdzp xpll.xlf.zp  holdg holdp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 ns on C1, against 0.5 us through Rz
xholdzn xpll.xlf.zn  holdg holdn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xholdzp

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
.ic v(xpll.cpo)={cpo0} v(xpll.cpob)={cpob0} v(xpll.xlf.zp)={cpo0} v(xpll.xlf.zn)={cpob0}
+ v(xpll.xvco.tankp)={tankp0} v(xpll.xvco.tankn)={tankn0}
+ v(xpll.xpfd.a_y)={{vdd}} v(xpll.xpfd.b_y)={{vdd}}
{held}
.options method=trap klu {bypass}filetype=binary
.tran 2p {stop} 0 {max_step}
.save v(ref) v(xpll.div) v(xpll.cpo) v(xpll.cpob) v(xpll.v5p) v(xpll.v5n) v(xpll.ch) i(vdd)
+ v(xpll.xlf.zp) v(xpll.xlf.zn)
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


def run_top(name, wd, band, vd0, stop, ref_delay, enable, release=None, start=None, solution=None):
    """Run the whole PLL from Vd = vd0 with the pump enabled at `enable`; return the waveforms.

    The filter's outputs are held at vd0 until `release`, which is the enable unless given. With
    start, the node voltages of an earlier operating point are used in place of a new one, and
    solution, where given, receives the operating point that was used.
    """
    c = ts.corner()
    vcm = c["vdd"] / 2
    release = enable if release is None else release
    values = dict(
        title=f"{name} whole PLL on transistors", enable=enable, enable_end=enable + 100e-12,
        release_start=max(release - HOLD_RAMP, 1e-12), release=max(release, 2e-12),
        holdp=vcm + vd0 / 2, holdn=vcm - vd0 / 2,
        ref_delay=ref_delay, ramp=RAMP, half_period=cl.TREF / 2 - RAMP, period=cl.TREF,
        cpo0=vcm + vd0 / 2, cpob0=vcm - vd0 / 2, tankp0=0.7 + KICK, tankn0=0.7 - KICK,
        max_step=MAX_STEP, **band_bits(band, c["vdd"]))

    # operating point without bypass
    if start is None:
        log = ts.run_deck(f"{name}_op", TOP_DECK.format(held="", bypass="", stop=OP_STOP, **values),
                          wd, raw=f"{name}_op.raw", solution_checked=True)
        nodes = initial_solution(log)
    else:
        nodes = dict(start)
    check_operating_point(nodes, c["vdd"])
    if solution is not None:
        solution.update(nodes)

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
    for key in ("xpll.xlf.zp", "xpll.xlf.zn"):
        if key in data:
            data[key.rsplit(".", 1)[1]] = data[key]
    return data


def parked_run(name, wd, band, vd, stop, release=None, solution=None):
    """Whole PLL with the pump parked and the filter held at vd until release (all run by default).

    The reference runs at an arbitrary phase here.
    """
    release = NEVER if release is None else release
    return run_top(name, wd, band, vd, stop, ref_delay=PROBE, enable=NEVER, release=release,
                   solution=solution)


def divider_edges(data, settled_after):
    """DIV rising edges of a parked run after settled_after, and the delay of the reference buffer.

    The delay is taken from the middle of the source's ramp to the crossing at the detector's REF
    pin.
    """
    c = ts.corner()
    level = c["vdd"] / 2
    edges = ts.crossings(data["time"], data["div"], level, "rise")
    edges = edges[edges > settled_after]
    if edges.size < 1:
        raise ts.BenchError("DIV has no rising edge after the oscillator start-up")
    ref = ts.crossings(data["time"], data["ref"], level, "rise")
    if ref.size < 1:
        raise ts.BenchError("the reference buffer gives no rising edge")
    return edges, float(ref[0] - (PROBE + RAMP / 2))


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


# ------------------------------------------------------------------------------------------------
# Lock point on the whole deck
# ------------------------------------------------------------------------------------------------
def window_frequency(t, osc_p, osc_n, start, stop, cycles_min=MEASURE_CYCLES_MIN):
    """Oscillator frequency from its rising zero crossings between start and stop."""
    osc = ts.crossings(t, np.asarray(osc_p) - np.asarray(osc_n), 0.0, "rise")
    osc = osc[(osc >= start) & (osc <= stop)]
    if osc.size < cycles_min + 1:
        raise ts.BenchError(f"only {max(osc.size - 1, 0)} oscillator cycles between "
                            f"{start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float((osc.size - 1) / (osc[-1] - osc[0]))


def settled_frequency(t, osc_p, osc_n, start=MEASURE_FROM, stop=MEASURE_TO):
    """Frequency over the window, and the later half's frequency less the earlier half's in ppm."""
    whole = window_frequency(t, osc_p, osc_n, start, stop)
    middle = (start + stop) / 2
    early = window_frequency(t, osc_p, osc_n, start, middle, MEASURE_CYCLES_MIN // 2)
    late = window_frequency(t, osc_p, osc_n, middle, stop, MEASURE_CYCLES_MIN // 2)
    return whole, (late - early) / whole * 1e6


def frequency_error_ppm(freq, target=lock.TARGET):
    return (freq - target) / target * 1e6


def drift_per_cycle(freq):
    """Change of DIV minus REF over a reference cycle, in seconds, for an oscillator at freq."""
    if not freq > 0:
        raise ts.BenchError(f"no drift from an oscillator at {freq:.6g} Hz")
    return cl.NDIV / freq - cl.TREF


def fitted_gain(coef, vd):
    """Slope in Hz/V of the fitted tuning curve (coefficients from the constant term up) at vd."""
    return float(sum(k * a * vd ** (k - 1) for k, a in enumerate(coef) if k > 0))


def secant_gain(vd_a, freq_a, vd_b, freq_b, span_min=VD_PROBE_MIN / 2):
    """Gain in Hz/V between two runs of the deck."""
    if not abs(vd_b - vd_a) >= span_min:
        raise ts.BenchError(f"the two runs are {abs(vd_b - vd_a) * 1e3:.2f} mV apart, too close for a gain")
    gain = (freq_b - freq_a) / (vd_b - vd_a)
    if not gain > 0:
        raise ts.BenchError(f"the deck's gain between the runs is {gain:.3g} Hz/V, not rising")
    return float(gain)


def corrected_vd(vd, freq, gain, target=lock.TARGET, step_max=VD_STEP_MAX, limits=VD_RANGE):
    """Vd moved once by the frequency error over the gain, within step_max and the range."""
    if not np.isfinite(freq) or not gain > 0:
        raise ts.BenchError(f"no correction from {freq:.6g} Hz with a gain of {gain:.3g} Hz/V")
    step = (target - freq) / gain
    if abs(step) > step_max:
        raise ts.BenchError(f"the correction of Vd, {step * 1e3:.1f} mV, exceeds {step_max * 1e3:.0f} mV")
    moved = vd + step
    if not limits[0] <= moved <= limits[1]:
        raise ts.BenchError(f"the corrected Vd, {moved:.3f} V, lies outside the control range")
    return float(moved)


def probe_vd(vd, freq, gain, target=lock.TARGET, span_min=VD_PROBE_MIN):
    """Second point for the deck's gain: the correction by the given gain, at least span_min away."""
    moved = corrected_vd(vd, freq, gain, target)
    if abs(moved - vd) < span_min:
        moved = vd + (span_min if target >= freq else -span_min)
    return float(moved)


def first_edge_after(edges, start, stop):
    """The earliest edge inside [start, stop]."""
    edges = np.asarray(edges, float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size == 0:
        raise ts.BenchError(f"no DIV edge between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(inside.min())


def moved_edge(edge, freq, new_freq):
    """A DIV edge of a run at freq, moved to where it falls with the oscillator at new_freq."""
    if not freq > 0 or not new_freq > 0:
        raise ts.BenchError("an edge can only be moved between two positive frequencies")
    return edge * freq / new_freq


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop]."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size != v.size or not (t[0] <= start < stop <= t[-1]):
        raise ts.BenchError(f"no samples to average between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.trapezoid(values, times) / (stop - start))


def parked_step(t, vd, start, period=cl.TREF, width=MEAN_WIDTH):
    """Change of the mean Vd over one period from start, with the pump parked."""
    return window_mean(t, vd, start + period, start + period + width) - window_mean(t, vd, start, start + width)


def first_reference(delay, start=REF_START):
    """The delay moved by whole reference periods into the first period from start."""
    if not np.isfinite(delay):
        raise ts.BenchError("the reference delay is not a number")
    return float(delay - np.floor((delay - start) / cl.TREF) * cl.TREF)


def start_in_lock(wd, div_late, figures=None):
    """Band and Vd of lock on this deck, with the reference placed so that DIV follows its
    buffered edge by div_late. Returns band, Vd, the reference delay and the pump's enable time,
    1 ns before the placed DIV edge, and the operating point to start from; the filter is held at
    Vd until that enable.

    Two runs with the filter held give the deck's gain, at the fitted lock point and at its
    correction by the fitted gain, and Vd is set from the second by that measured gain. The run
    at that Vd must start from the second run's operating point, since a new one may leave the
    dividers in another state and move DIV by whole carrier cycles. figures, where given,
    receives the start's figures.
    """
    figures = {} if figures is None else figures
    band = lock.search_band(lock.centre_frequency(wd))
    coef = lock.fit_band(lock.tuning_curve([band], list(lock.FIT_POINTS), wd), band)
    fitted = lock.lock_point(coef)

    # fitted lock point, then one cycle parked
    parked_from = MEASURE_TO + 1e-9
    data = parked_run("fitted", wd, band, fitted, stop=parked_from + cl.TREF + MEAN_WIDTH + 0.2e-9,
                      release=MEASURE_TO)
    freq_fitted, _ = settled_frequency(data["time"], data["v5p"], data["v5n"])
    figures["parked_step_uv"] = parked_step(data["time"], data["cpo"] - data["cpob"], parked_from) * 1e6
    figures["fitted_error_ppm"] = frequency_error_ppm(freq_fitted)

    # second point at the fitted correction
    probe = probe_vd(fitted, freq_fitted, fitted_gain(coef, fitted))
    first_edge = MEASURE_TO + HOLD_RAMP + 1e-9
    solution = {}
    data = parked_run("probe", wd, band, probe, stop=first_edge + cl.TREF + 0.2e-9, solution=solution)
    freq_probe, _ = settled_frequency(data["time"], data["v5p"], data["v5n"])
    gain = secant_gain(fitted, freq_fitted, probe, freq_probe)
    vd = corrected_vd(probe, freq_probe, gain)
    figures["probe_error_ppm"] = frequency_error_ppm(freq_probe)
    figures["fitted_gain_mhz_per_v"] = fitted_gain(coef, fitted) / 1e6
    figures["deck_gain_mhz_per_v"] = gain / 1e6
    figures["vd_correction_mv"] = (vd - fitted) * 1e3

    # reference placement, the probe's DIV edge moved to the target frequency
    edges, buffer_delay = divider_edges(data, MEASURE_FROM)
    edge = moved_edge(first_edge_after(edges, first_edge, first_edge + cl.TREF), freq_probe, lock.TARGET)
    delay = first_reference(reference_delay(edge, div_late, buffer_delay))
    return band, vd, delay, edge - 1e-9, solution
