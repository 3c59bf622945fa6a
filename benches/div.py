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

# Each hold lasts HOLD_S and the next one starts HOLD_EVERY_S after it. The step of 0.2 ns over
# five reference periods moves each release by a quarter of the 1.25 GHz clock, so the four
# releases cover every phase of HOLD against the clock that samples it.
HOLD_FIRST_S     = 22e-9
HOLD_S           = 10e-9
HOLD_EVERY_S     = 40.2e-9
HOLD_COUNT       = 4
HOLD_EDGE_S      = 100e-12
HOLD_ENTRY_S     = 2e-9
HOLD_TAIL_S      = 28e-9
HELD_LOW         = 0.1
HOLD_VECTORS     = VECTORS + ["hold"]

DECK = """\
div chain at {ghz} GHz
.include benches/bench_cells.spice

* chain supply, measured
vchain   vddc 0 {{vdd}}
vbench   vdd  0 {{vdd}}

* HOLD from a logic-sized driver, with its route
{hold}
chold    hold 0 10f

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
xdiv8    vddc 0 o2p o2n hold div todlc_tspcdiv8

* outbuf IN2 pair and the PFD DIV input with its wire
cin2p    o1p  0 30f
cin2n    o1n  0 30f
cpfd     div  0 35f

.tran {step} {stop}
.control
run
let idd = -i(vchain)
wrdata {table} v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(div) idd{probes}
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


def hold_release(t, clock, div, hold, vdd):
    """Release delays and input cycles per DIV cycle after every fall of HOLD.

    DIV must stay low from HOLD_ENTRY_S after each rise of HOLD until its fall. The delay runs from
    the fall of HOLD to the next rising edge of DIV, and the cycles are counted over the whole DIV
    periods that follow, up to the next rise of HOLD.
    """
    level = vdd / 2
    rises = sim.crossings(t, hold, level, "rise")
    falls = sim.crossings(t, hold, level, "fall")
    if falls.size == 0:
        raise BenchError("HOLD never falls")
    inputs = sim.crossings(t, clock, 0.0, "rise")
    marks = sim.crossings(t, div, level, "rise")
    delays, counts = [], []
    for fall in falls:
        start = rises[rises < fall]
        if start.size == 0:
            raise BenchError(f"HOLD falls at {fall * 1e9:.2f} ns without a rise before it")
        held = (t >= start[-1] + HOLD_ENTRY_S) & (t <= fall)
        if np.count_nonzero(held) < 2:
            raise BenchError(f"the hold ending at {fall * 1e9:.2f} ns is too short to judge")
        if div[held].max() > HELD_LOW * vdd:
            raise BenchError(f"DIV reaches {div[held].max():.2f} V while held, "
                             f"before {fall * 1e9:.2f} ns")

        after = rises[rises > fall]
        stop = after[0] if after.size else t[-1]
        edges = marks[(marks > fall) & (marks < stop)]
        if edges.size < 3:
            raise BenchError(f"only {edges.size} DIV rising edges after the release at "
                             f"{fall * 1e9:.2f} ns")
        if inputs.size == 0 or inputs[-1] < edges[-1]:
            raise BenchError("the input clock stops before the last DIV edge")
        delays.append(edges[0] - fall)
        counts += [np.count_nonzero((inputs >= a) & (inputs < b))
                   for a, b in zip(edges[:-1], edges[1:])]
    return np.array(delays), np.array(counts)


def judge(runs, vdd, hold=None):
    """Figures from the waveforms of every frequency; runs maps GHz to a table.

    hold is the table of the hold-and-release run, whose counts join the ratios.
    """
    if NOMINAL_GHZ not in runs or FASTEST_GHZ not in runs:
        raise BenchError("the 5.0 and 6.2 GHz runs are both needed")
    if hold is None:
        raise BenchError("the hold-and-release run is needed")
    counts, swings = {}, []
    for ghz, w in runs.items():
        counts[ghz] = cycles_per_div(w["time"], w["inp"] - w["inn"], w["div"], vdd / 2, SETTLE_S)

        # Swing is judged from the first counted DIV edge, because the second stage can still be
        # leaving its balanced start-up point a few nanoseconds after the settle time.
        marks = sim.crossings(w["time"], w["div"], vdd / 2, "rise")
        start = marks[marks >= SETTLE_S][0]
        swings.append(least_swing(w["time"], w["o1p"], w["o1n"], start))
        swings.append(least_swing(w["time"], w["o2p"], w["o2n"], start))

    delays, held_counts = hold_release(hold["time"], hold["inp"] - hold["inn"], hold["div"],
                                       hold["hold"], vdd)
    counts["hold"] = held_counts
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
        "release_ns": 1e9 * float(delays.max()),
        "release_min_ns": 1e9 * float(delays.min()),
    }, counts


# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------
def hold_pwl():
    """HOLD source: HOLD_COUNT pulses of HOLD_S, one every HOLD_EVERY_S from HOLD_FIRST_S."""
    points = ["0 0"]
    for k in range(HOLD_COUNT):
        rise = HOLD_FIRST_S + k * HOLD_EVERY_S
        fall = rise + HOLD_S
        points += [f"{rise:.4e} 0", f"{rise + HOLD_EDGE_S:.4e} {{vdd}}",
                   f"{fall:.4e} {{vdd}}", f"{fall + HOLD_EDGE_S:.4e} 0"]
    return "pwl(" + " ".join(points) + ")"


def deck_text(ghz, table, hold=False):
    period = 1e-9 / ghz
    if hold:
        stop = HOLD_FIRST_S + (HOLD_COUNT - 1) * HOLD_EVERY_S + HOLD_S + HOLD_TAIL_S
        source = (f"vholdsrc holdsrc 0 {hold_pwl()}\n"
                  "xholdbuf holdsrc hold vdd 0 bench_buffer")
    else:
        stop = SETTLE_S + (DIV_CYCLES + 1.5) * RATIO * period
        source = "vhold    hold 0 0"
    return DECK.format(ghz=ghz, swing=SOURCE_SWING_V, edge=f"{EDGE_S:.3g}",
                       width=f"{period / 2 - EDGE_S:.4g}", period=f"{period:.4g}",
                       step=f"{period / STEPS_PER_CYCLE:.3g}", stop=f"{stop:.4g}", table=table,
                       hold=source, probes=" v(hold)" if hold else "")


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

    table = wd / "div_hold.txt"
    table.unlink(missing_ok=True)
    sim.run_deck("div_hold", deck_text(NOMINAL_GHZ, table.name, hold=True), wd)
    hold = sim.read_table(table, HOLD_VECTORS)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    figures, counts = judge(runs, corner["vdd"], hold)
    for key, c in counts.items():
        run_name = "after each release" if key == "hold" else f"{key:.1f} GHz"
        print(f"{corner['name']} {run_name} input cycles per DIV cycle: {c.tolist()}",
              file=sys.stderr)
    for name, value in figures.items():
        sim.figure(f"div.{name}", value)
    sim.figure("div.cpu_min", cpu / 60.0)


if __name__ == "__main__":
    sim.main(run)
