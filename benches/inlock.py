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


def correction_means(t, vd, ch, ref_edges, level, width=fl.MEAN_WIDTH):
    """As correction_signs, with Vd read as its mean over width centred 1 ns before each edge."""
    samples = np.array([fl.window_mean(t, vd, e - 1e-9 - width / 2, e - 1e-9 + width / 2)
                        for e in ref_edges])
    phases = np.interp(ref_edges + 0.2e-9, t, ch) > level
    return np.diff(samples), phases[:-1]


def sign_ok(steps, phases, expected):
    """1 when every step has the expected sign and both chop phases were seen."""
    if steps.size == 0:
        raise ts.BenchError("no reference cycle to judge the correction on")
    both = phases.any() and (~phases).any()
    return int(both and np.all(np.sign(steps) == np.sign(expected)))


def drift_before(times, errors, start, stop):
    """Mean change of DIV minus REF over a reference cycle, from the edges inside [start, stop]."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if times.size != errors.size:
        raise ts.BenchError("edge times and phase errors differ in length")
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise ts.BenchError("fewer than two reference edges to read the drift from")
    cycles = np.round((times[inside] - times[inside][0]) / cl.TREF)
    return float(np.polyfit(cycles, errors[inside], 1)[0])


def run():
    c = ts.corner()
    wd = ts.workdir("inlock")
    start = {}
    try:
        band, vd0, delay, enable, solution = fl.start_in_lock(wd, DIV_LATE, start)
    finally:
        for name, value in start.items():
            ts.figure(f"inlock.{name}", value)
    stop = enable + 1e-9 + (CYCLES + 0.5) * cl.TREF
    data = fl.run_top("inlock", wd, band, vd0, stop, delay, enable, start=solution)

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
    mean_steps, mean_phases = correction_means(t, data["cpo"] - data["cpob"], data["ch"], ref_edges, level)
    c1_steps, c1_phases = correction_means(t, data["zp"] - data["zn"], data["ch"], ref_edges, level)
    times, errors = cl.phase_errors(t, data["ref"], data["div"], level)
    drift = drift_before(times, errors, fl.MEASURE_FROM, enable)
    after = errors[(times > enable) & (times < stop)]
    freq, spread = fl.settled_frequency(t, data["v5p"], data["v5n"])
    freq_error = fl.frequency_error_ppm(freq)

    ts.figure("inlock.count_min", counts.min())
    ts.figure("inlock.count_max", counts.max())
    ts.figure("inlock.sign_ok", sign_ok(steps, phases, +1))
    ts.figure("inlock.step_min_uv", steps.min() * 1e6)
    ts.figure("inlock.sign_mean_ok", sign_ok(mean_steps, mean_phases, +1))
    ts.figure("inlock.step_mean_min_uv", mean_steps.min() * 1e6)
    ts.figure("inlock.c1_sign_ok", sign_ok(c1_steps, c1_phases, +1))
    ts.figure("inlock.c1_step_min_uv", c1_steps.min() * 1e6)
    ts.figure("inlock.error_ps", np.mean(after) * 1e12)
    ts.figure("inlock.error_first_ps", after[0] * 1e12)
    ts.figure("inlock.error_last_ps", after[-1] * 1e12)
    ts.figure("inlock.freq_error_ppm", freq_error)
    ts.figure("inlock.settle_ppm", spread)
    ts.figure("inlock.freq_drift_ps", fl.drift_per_cycle(freq) * 1e12)
    ts.figure("inlock.drift_ps_per_cycle", drift * 1e12)
    ts.figure("inlock.vd_mv", vd0 * 1e3)
    ts.figure("inlock.power_mw", fl.supply_power(t, data["i(vdd)"], c["vdd"], enable, stop) * 1e3)
    ts.figure("inlock.band", band)
    ts.figure("inlock.cpu_min", ts.cpu_minutes())

    # The frequency is read on this run with the filter still held, so a start out of lock is
    # caught on the very cycles that were judged.
    if abs(freq_error) > fl.FREQ_TOLERANCE_PPM:
        raise ts.BenchError(f"the oscillator is {freq_error:.1f} ppm off before the enable, "
                            f"beyond {fl.FREQ_TOLERANCE_PPM:g} ppm")


if __name__ == "__main__":
    ts.main(run)
