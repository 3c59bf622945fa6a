#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# drift.py   One band held over temperature and supply
# ------------------------------------------------------------------------------------------------
import numpy as np

import lock
import todlc_sim as ts

START_TEMPS = (-40.0, 125.0)
ENDS = ((-40.0, 1.71), (-40.0, 1.89), (125.0, 1.71), (125.0, 1.89))
CONTROL_RANGE = 0.4


def required_vd(coef, target=lock.TARGET, limit=CONTROL_RANGE):
    """Vd at which the fitted band reaches the target.

    Beyond the control range the curve is extended along its slope at the nearer end, since
    the cubic fit is not trusted outside its points.
    """
    f_lo, f_hi = (np.polyval(coef[::-1], v) for v in (-limit, limit))
    if f_lo <= target <= f_hi:
        return lock.lock_point(coef, target, -limit, limit)
    slope = np.polyval(np.polyder(coef[::-1]), limit if target > f_hi else -limit)
    if slope <= 0:
        raise ts.BenchError("the fitted tuning curve is not rising at the end of the range")
    end, f_end = (limit, f_hi) if target > f_hi else (-limit, f_lo)
    return float(end + (target - f_end) / slope)


def run():
    import vco

    wd = ts.workdir("drift")
    worst = 0.0
    for start in START_TEMPS:
        seen = {}

        def freq(band):
            if band not in seen:
                seen[band] = vco.tuning_curve([band], [0.0], wd, temp=start)[(band, 0.0)]
            return seen[band]

        band = lock.search_band(freq)
        for temp, vdd in ENDS:
            curve = vco.tuning_curve([band], list(lock.FIT_POINTS), wd, temp=temp, vdd=vdd)
            vd = required_vd(lock.fit_band(curve, band))
            worst = max(worst, abs(vd))
            name = f"from{'cold' if start < 0 else 'hot'}_{'cold' if temp < 0 else 'hot'}_{round(vdd * 100)}"
            ts.figure(f"drift.vd_{name}_mv", abs(vd) * 1e3)
        ts.figure(f"drift.band_{'cold' if start < 0 else 'hot'}", band)

    ts.figure("drift.vd_max_v", worst)
    ts.figure("drift.cpu_min", ts.cpu_minutes())


if __name__ == "__main__":
    ts.main(run)
