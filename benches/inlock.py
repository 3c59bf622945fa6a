#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# inlock.py   Ten reference cycles in lock on transistors
# ------------------------------------------------------------------------------------------------
import numpy as np

import closedloop as cl
import fullloop as fl
import todlc_sim as ts

CYCLES = 10
DIV_LATE = 100e-12


def correction_signs(t, vd, ch, ref_edges, level):
    """Change of Vd over each reference cycle, sampled 1 ns before each edge, with its chop phase.

    The phase is read 0.2 ns after the edge, during the pump pulse, before CH toggles.
    """
    samples = np.interp(ref_edges - 1e-9, t, vd)
    phases = np.interp(ref_edges + 0.2e-9, t, ch) > level
    return np.diff(samples), phases[:-1]


def sign_ok(steps, phases, expected):
    """1 when every step has the expected sign and both chop phases were seen."""
    if steps.size == 0:
        raise ts.BenchError("no reference cycle to judge the correction on")
    both = phases.any() and (~phases).any()
    return int(both and np.all(np.sign(steps) == np.sign(expected)))


def run():
    c = ts.corner()
    wd = ts.workdir("inlock")
    band, vd0, delay, enable = fl.start_in_lock(wd, DIV_LATE)
    stop = enable + 1e-9 + (CYCLES + 0.5) * cl.TREF
    data = fl.run_top("inlock", wd, band, vd0, stop, delay, enable)

    level = c["vdd"] / 2
    t = data["time"]
    _, counts = fl.cycle_counts(t, data["v5p"], data["v5n"], data["div"], level)
    div_edges = ts.crossings(t, data["div"], level, "rise")
    counts = counts[div_edges[:-1] >= enable]
    if counts.size < CYCLES - 1:
        raise ts.BenchError(f"only {counts.size} whole DIV cycles after the pump was enabled")

    ref_edges = ts.crossings(t, data["ref"], level, "rise")
    # the first window would hold the pump's own turn-on, so sampling starts after the enable
    ref_edges = ref_edges[(ref_edges - 1e-9 > enable + 0.2e-9) & (ref_edges < stop - 1e-9)]
    steps, phases = correction_signs(t, data["cpo"] - data["cpob"], data["ch"], ref_edges, level)
    times, errors = cl.phase_errors(t, data["ref"], data["div"], level)

    ts.figure("inlock.count_min", counts.min())
    ts.figure("inlock.count_max", counts.max())
    ts.figure("inlock.sign_ok", sign_ok(steps, phases, +1))
    ts.figure("inlock.step_min_uv", steps.min() * 1e6)
    ts.figure("inlock.error_ps", np.mean(errors[times > enable]) * 1e12)
    ts.figure("inlock.power_mw", fl.supply_power(t, data["i(vdd)"], c["vdd"], enable, stop) * 1e3)
    ts.figure("inlock.band", band)
    ts.figure("inlock.cpu_min", ts.cpu_minutes())


if __name__ == "__main__":
    ts.main(run)
