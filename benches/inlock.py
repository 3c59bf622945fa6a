#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# inlock.py   Ten reference cycles in lock on transistors
# ------------------------------------------------------------------------------------------------
import numpy as np

import closedloop as cl
import fullloop as fl
import lock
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


def run():
    c = ts.corner()
    wd = ts.workdir("inlock")
    band = lock.search_band(lock.centre_frequency(wd))
    coef = lock.fit_band(lock.tuning_curve([band], list(lock.FIT_POINTS), wd), band)
    fitted = lock.lock_point(coef)

    start = {"fitted_gain_mhz_per_v": fl.fitted_gain(coef, fitted) / 1e6}
    try:
        data, placed = fl.run_in_lock("inlock", wd, band, fitted, fl.fitted_gain(coef, fitted),
                                      DIV_LATE, (CYCLES + 0.5) * cl.TREF, start)
    finally:
        for name, value in start.items():
            ts.figure(f"inlock.{name}", value)
    measure(data, placed, c["vdd"])
    ts.figure("inlock.band", band)
    ts.figure("inlock.cpu_min", ts.cpu_minutes())
    check_start(data, placed)


def judged_frequency(data, placed):
    """Frequency error in ppm and the spread of its halves over the held stretch at the final level."""
    freq, spread = fl.settled_frequency(data["time"], data["v5p"], data["v5n"], placed["held_from"],
                                        placed["held_to"])
    return freq, fl.frequency_error_ppm(freq), spread


def check_start(data, placed):
    """The frequency is read on the judged run with the filter still held, over the whole stretch
    at the final level, so a start out of lock is caught on the very cycles that were judged."""
    _, freq_error, _ = judged_frequency(data, placed)
    if abs(freq_error) > fl.FREQ_TOLERANCE_PPM:
        raise ts.BenchError(f"the oscillator is {freq_error:.1f} ppm off before the enable, "
                            f"beyond {fl.FREQ_TOLERANCE_PPM:g} ppm")


def measure(data, placed, vdd):
    """Print the figures of the judged cycles."""
    enable, stop = placed["enable"], data["time"][-1]
    level = vdd / 2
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
    after = errors[(times > enable) & (times < stop)]
    freq, freq_error, spread = judged_frequency(data, placed)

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
    ts.figure("inlock.held_ns", (placed["held_to"] - placed["held_from"]) * 1e9)
    ts.figure("inlock.enable_ns", enable * 1e9)
    ts.figure("inlock.vd_mv", placed["vd"] * 1e3)
    ts.figure("inlock.power_mw", fl.supply_power(t, data["i(vdd)"], vdd, enable, stop) * 1e3)


if __name__ == "__main__":
    ts.main(run)
