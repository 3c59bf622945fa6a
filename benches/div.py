#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# div.py   Divider chain testbench, CML /2, CML /2, TSPC /8
# ------------------------------------------------------------------------------------------------
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import todlc_sim as sim  # noqa: E402
from todlc_sim import BenchError  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Run set-up
# ------------------------------------------------------------------------------------------------
RATIO            = 32
FREQUENCIES_GHZ  = (5.0, 6.2, 4.0)
NOMINAL_GHZ      = 5.0
FASTEST_GHZ      = 6.2
SETTLE_S         = 20e-9
DIV_CYCLES       = 6
STEPS_PER_CYCLE  = 50
EDGE_S           = 40e-12
SOURCE_SWING_V   = 0.4
VECTORS          = ["inp", "inn", "o1p", "o1n", "o2p", "o2n", "div", "idd"]

DECK = """\
div chain at {ghz} GHz
* chain supply, measured
vchain   vddc 0 {{vdd}}
vbench   vdd  0 {{vdd}}

* CML source, 500 ohm like a CML load, with the outbuf IN5 pair as 30 fF per side
vsrcp    srcp 0 pulse({{vdd-{swing}}} {{vdd}} 0 {edge} {edge} {width} {period})
vsrcn    srcn 0 pulse({{vdd}} {{vdd-{swing}}} 0 {edge} {edge} {width} {period})
rsrcp    srcp inp 500
rsrcn    srcn inn 500
cin5p    inp  0 30f
cin5n    inn  0 30f

* bias currents, drawn from the chain supply so that they count in its power
ibias1   vddc ib1 50u
ibias2   vddc ib2 25u
cib1     ib1  0 20f
cib2     ib2  0 20f

* chain as in the loop
xdiv1    vddc 0 inp inn ib1 o1p o1n todlc_cmldiv
xdiv2    vddc 0 o1p o1n ib2 o2p o2n todlc_cmldiv
xdiv8    vddc 0 o2p o2n div todlc_tspcdiv8

* outbuf IN2 pair and the PFD DIV input with its wire
cin2p    o1p  0 30f
cin2n    o1n  0 30f
cpfd     div  0 35f

.tran {step} {stop}
.control
run
let idd = -i(vchain)
wrdata {table} v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(div) idd
.endc
.end
"""


# ------------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------------
def cycles_per_div(t, clock, div, level, settle):
    """Input rising edges counted in each DIV period that starts after settle."""
    inputs = sim.crossings(t, clock, 0.0, "rise")
    marks = sim.crossings(t, div, level, "rise")
    marks = marks[marks >= settle]
    if marks.size < 3:
        raise BenchError(f"only {marks.size} DIV rising edges after {settle * 1e9:.1f} ns")
    if inputs.size == 0 or inputs[-1] < marks[-1]:
        raise BenchError("the input clock stops before the last DIV edge")
    return np.array([np.count_nonzero((inputs >= a) & (inputs < b))
                     for a, b in zip(marks[:-1], marks[1:])])


def least_swing(t, plus, minus, settle):
    """Least peak-to-peak of either side over the output periods after settle."""
    keep = t >= settle
    t, plus, minus = t[keep], plus[keep], minus[keep]
    edges = sim.crossings(t, plus - minus, 0.0, "rise")
    if edges.size < 3:
        raise BenchError("fewer than three output periods to judge the swing")
    worst = np.inf
    for a, b in zip(edges[:-1], edges[1:]):
        inside = (t >= a) & (t <= b)
        if np.count_nonzero(inside) < 4:
            raise BenchError("an output period with too few samples")
        for side in (plus, minus):
            worst = min(worst, np.ptp(side[inside]))
    return float(worst)


def mean_power(t, current, vdd, start, end):
    """Mean supply power over [start, end]."""
    keep = (t >= start) & (t <= end)
    if end <= start or np.count_nonzero(keep) < 2:
        raise BenchError("no samples in the power window")
    charge = np.trapezoid(current[keep], t[keep])
    return vdd * charge / (t[keep][-1] - t[keep][0])


def judge(runs, vdd):
    """Figures from the waveforms of every frequency; runs maps GHz to a table."""
    if NOMINAL_GHZ not in runs or FASTEST_GHZ not in runs:
        raise BenchError("the 5.0 and 6.2 GHz runs are both needed")
    counts, swings = {}, []
    for ghz, w in runs.items():
        counts[ghz] = cycles_per_div(w["time"], w["inp"] - w["inn"], w["div"], vdd / 2, SETTLE_S)

        # Swing is judged from the first counted DIV edge, because the second stage can still be
        # leaving its balanced start-up point a few nanoseconds after the settle time.
        marks = sim.crossings(w["time"], w["div"], vdd / 2, "rise")
        start = marks[marks >= SETTLE_S][0]
        swings.append(least_swing(w["time"], w["o1p"], w["o1n"], start))
        swings.append(least_swing(w["time"], w["o2p"], w["o2n"], start))
    every = np.concatenate(list(counts.values()))

    w = runs[NOMINAL_GHZ]
    t = w["time"]
    marks = sim.crossings(t, w["div"], vdd / 2, "rise")
    marks = marks[marks >= SETTLE_S]
    keep = t >= marks[0]
    duty = sim.duty_cycle(t[keep], w["div"][keep], vdd / 2)
    power = mean_power(t, w["idd"], vdd, marks[0], marks[-1])

    return {
        "ratio_min": float(every.min()),
        "ratio_max": float(every.max()),
        "fmax_ok": 1.0 if np.all(counts[FASTEST_GHZ] == RATIO) else 0.0,
        "duty_pct": 100.0 * duty,
        "power_mw": 1e3 * power,
        "swing_min_v": min(swings),
    }, counts


# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------
def deck_text(ghz, table):
    period = 1e-9 / ghz
    stop = SETTLE_S + (DIV_CYCLES + 1.5) * RATIO * period
    return DECK.format(ghz=ghz, swing=SOURCE_SWING_V, edge=f"{EDGE_S:.3g}",
                       width=f"{period / 2 - EDGE_S:.4g}", period=f"{period:.4g}",
                       step=f"{period / STEPS_PER_CYCLE:.3g}", stop=f"{stop:.4g}", table=table)


def run():
    corner = sim.corner()
    wd = sim.workdir("div")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = {}
    for ghz in FREQUENCIES_GHZ:
        name = f"div_{ghz:.1f}".replace(".", "p")
        table = wd / f"{name}.txt"
        table.unlink(missing_ok=True)
        sim.run_deck(name, deck_text(ghz, table.name), wd)
        runs[ghz] = sim.read_table(table, VECTORS)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    figures, counts = judge(runs, corner["vdd"])
    for ghz, c in counts.items():
        print(f"{corner['name']} {ghz:.1f} GHz input cycles per DIV cycle: {c.tolist()}",
              file=sys.stderr)
    for name, value in figures.items():
        sim.figure(f"div.{name}", value)
    sim.figure("div.cpu_min", cpu / 60.0)


if __name__ == "__main__":
    sim.main(run)
