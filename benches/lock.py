#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# lock.py   Settling run from preset with the fitted oscillator
# ------------------------------------------------------------------------------------------------
import numpy as np

import closedloop as cl
import todlc_sim as ts

TARGET = 5.0e9
FIT_POINTS = (-0.4, -0.2, 0.0, 0.2, 0.4)
START_ERROR = 200e-12
TOLERANCE = 10e-12
HOLD = 1.0e-6
FREE_CYCLES = 40
FINAL_PAIRS = 16

# The run is stopped once it has settled and held, so its stop only bounds a run that never does.
STOP = 3.0e-6


def fit_band(curve, band):
    """Cubic through the band's measured points, in Hz against Vd."""
    vds = np.array(sorted(v for b, v in curve if b == band))
    freqs = np.array([curve[(band, v)] for v in vds])
    if vds.size < 4:
        raise ts.BenchError(f"band {band} has {vds.size} tuning points, four are needed")
    return np.polyfit(vds, freqs, 3)[::-1]


def lock_point(coef, target=TARGET, lo=-0.4, hi=0.4):
    """Vd at which the fitted band reaches the target, inside the control range."""
    grid = np.linspace(lo, hi, 801)
    f = np.polyval(coef[::-1], grid)
    if np.any(np.diff(f) <= 0):
        raise ts.BenchError("the fitted tuning curve is not rising over the control range")
    if not f[0] <= target <= f[-1]:
        raise ts.BenchError(f"the band spans {f[0]/1e9:.4f} to {f[-1]/1e9:.4f} GHz, not the target")
    return float(np.interp(target, f, grid))


def search_band(freq, target=TARGET):
    """The band that the calibration keeps: binary search from the top bit, then the nearer neighbour.

    freq(band) is the band's frequency at Vd = 0, and rises with the band code.
    """
    band = 0
    for bit in (8, 4, 2, 1):
        if freq(band + bit) <= target:
            band += bit
    candidates = [b for b in (band, band + 1) if b <= 15]
    return min(candidates, key=lambda b: abs(freq(b) - target))


def centre_frequency(wd, table=None):
    """Frequency of a band at Vd = 0 on the transistor oscillator, each band simulated once.

    Each point simulated is also entered in table, where one is given.
    """
    table = {} if table is None else table

    def freq(band):
        if (band, 0.0) not in table:
            table.update(tuning_curve([band], [0.0], wd))
        return table[(band, 0.0)]
    return freq


def tuning_curve(bands, vds, wd):
    """The transistor oscillator's frequencies, from the VCO bench."""
    import vco

    return vco.tuning_curve(bands, vds, wd)


def pair_means(errors):
    """Means over chop pairs (two reference cycles), from the first cycle."""
    errors = np.asarray(errors, float)
    pairs = errors.size // 2
    if pairs < 2:
        raise ts.BenchError("pair_means: fewer than two chop pairs")
    return errors[:2 * pairs].reshape(pairs, 2).mean(axis=1)


def model_error(loop_errors, model_errors, step, final_pairs=FINAL_PAIRS):
    """Largest gap between the two responses to the same step, in percent of the step.

    Both are averaged over chop pairs and lose their own final offset, the mean of their last
    final_pairs pairs, and are compared pair by pair over the shorter of the two.
    """
    if step <= 0:
        raise ts.BenchError("model_error: the step must be positive")
    loop_pairs, model_pairs = pair_means(loop_errors), pair_means(model_errors)
    if min(loop_pairs.size, model_pairs.size) < 2 * final_pairs:
        raise ts.BenchError("model_error: a response is too short for its final offset")
    loop_pairs = loop_pairs - loop_pairs[-final_pairs:].mean()
    model_pairs = model_pairs - model_pairs[-final_pairs:].mean()
    count = min(loop_pairs.size, model_pairs.size)
    return float(np.max(np.abs(loop_pairs[:count] - model_pairs[:count])) / step * 100)


def settling(data, level):
    """Settle time and hold of a settling run's waveforms, as settle_time gives them."""
    times, errors = cl.phase_errors(data["time"], data["ref"], data["div"], level)
    return (*cl.settle_time(times, errors, TOLERANCE, HOLD), errors)


def held(data, level):
    """True once the run has settled and held for HOLD."""
    if data["time"][-1] < HOLD:
        return False
    return settling(data, level)[0] != 99.0


def run():
    import model

    c = ts.corner()
    level = c["vdd"] / 2
    wd = ts.workdir("lock")
    measured = {}
    band = search_band(centre_frequency(wd, measured))
    measured.update(tuning_curve([band], [v for v in FIT_POINTS if (band, v) not in measured], wd))
    coef = fit_band(measured, band)
    vd0 = lock_point(coef)
    vcm = c["vdd"] / 2

    t, div = cl.free_run("freerun", wd, coef, vd0, FREE_CYCLES, vcm)
    period = cl.NDIV / np.polyval(coef[::-1], vd0)
    deviation = cl.period_deviation(t, div, level, period)

    # settling run on transistors
    data = cl.run_loop("lock", wd, coef, vd0, -START_ERROR, STOP, vcm,
                       until=lambda waves: held(waves, level))
    settle, hold, errors = settling(data, level)
    span = data["time"][-1]

    # the model on the same step, from the loop's blocks and this band's tuning measured here
    params = wd / "model_params.txt"
    model.write_parameters(model.measure_step(wd / "model", band, measured), params,
                           f"step run parameters at corner {c['name']}, written by benches/lock.py",
                           scalars=model.STEP_SCALARS)
    trace = wd / "model_step.txt"
    _, model_errors = model.step_run(model.build_runner(), params, band, vd0, START_ERROR * 1e12,
                                     span * 1e6, trace)

    ts.figure("lock.settle_us", settle if settle == 99.0 else settle * 1e6)
    ts.figure("lock.hold_us", hold * 1e6)
    ts.figure("lock.final_error_ps", cl.static_phase_error(errors, 32) * 1e12)
    ts.figure("lock.model_error_pct", model_error(errors, model_errors, START_ERROR))
    ts.figure("lock.band", band)
    ts.figure("lock.vd0_v", vd0)
    ts.figure("lock.div_period_dev_ps", deviation * 1e12)
    ts.figure("lock.run_us", span * 1e6)
    ts.figure("lock.cpu_min", ts.cpu_minutes())


if __name__ == "__main__":
    ts.main(run)
