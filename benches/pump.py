#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# pump.py   Locked pump at lock points across the window
# ------------------------------------------------------------------------------------------------
import numpy as np

import closedloop as cl
import todlc_sim as ts

TARGET = 5.0e9
LOCK_POINTS = {"low": -0.35, "mid": 0.0, "high": 0.35}
GAIN_BANDS = (0, 15)
RUN = 1.0e-6
WINDOW = 64


def worst_gain(curve):
    """Largest local tuning slope over the lock window, in Hz per volt of Vd."""
    slopes = []
    for band in sorted({b for b, _ in curve}):
        vds = np.array(sorted(v for b, v in curve if b == band))
        freqs = np.array([curve[(band, v)] for v in vds])
        if vds.size < 2:
            raise ts.BenchError(f"band {band} has fewer than two tuning points")
        slopes.extend(np.diff(freqs) / np.diff(vds))
    slopes = np.array(slopes)
    if np.any(slopes <= 0):
        raise ts.BenchError("a tuning slope is not positive")
    return float(slopes.max())


def linear_oscillator(kvco, vd_lock, target=TARGET):
    """Cubic coefficients of an oscillator of gain kvco that reaches the target at vd_lock."""
    return np.array([target - kvco * vd_lock, kvco, 0.0, 0.0])


def run():
    import vco

    c = ts.corner()
    wd = ts.workdir("pump")
    curve = vco.tuning_curve(list(GAIN_BANDS), list(LOCK_POINTS.values()), wd)
    kvco = worst_gain(curve)

    spe, spur_ref, spur_half = [], [], []
    for point, vd_lock in LOCK_POINTS.items():
        name = f"pump_{point}"
        data = cl.run_loop(name, wd, linear_oscillator(kvco, vd_lock), vd_lock, 0.0, RUN, c["vdd"] / 2)
        _, errors = cl.phase_errors(data["time"], data["ref"], data["div"], c["vdd"] / 2)
        spe.append(cl.static_phase_error(errors, WINDOW))
        vd = data["cpo"] - data["cpob"]
        spur_ref.append(cl.spur_dbc(cl.tone_amplitude(data["time"], vd, cl.FREF, WINDOW // 2),
                                    kvco, cl.FREF))
        spur_half.append(cl.spur_dbc(cl.tone_amplitude(data["time"], vd, cl.FREF / 2, WINDOW // 2),
                                     kvco, cl.FREF / 2))
        ts.figure(f"pump.spe_{point}_ps", spe[-1] * 1e12)

    ts.figure("pump.spe_ps", max(spe) * 1e12)
    ts.figure("pump.spur_ref_dbc", max(spur_ref))
    ts.figure("pump.spur_half_dbc", max(spur_half))
    ts.figure("pump.kvco_mhz_v", kvco / 1e6)
    ts.figure("pump.cpu_min", ts.cpu_minutes())


if __name__ == "__main__":
    ts.main(run)
