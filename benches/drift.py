#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# drift.py   One band held over temperature, supply and placement
# ------------------------------------------------------------------------------------------------
import numpy as np

import lock
import todlc_sim as ts

START_TEMPS   = (-40.0, 125.0)
ENDS          = ((-40.0, 1.71), (-40.0, 1.89), (125.0, 1.71), (125.0, 1.89))
CONTROL_RANGE = 0.4
COUNT         = 9.8e6
PLACEMENTS    = 9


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


def placements(middle, below=None, above=None, count=COUNT, points=PLACEMENTS):
    """Targets spread over one band step around the kept band's middle, in Hz.

    The search keeps the band whose middle is nearest the target, so the target may lie up to
    half the step to either neighbour, plus one final count, from that middle. below and above
    are the neighbours' middles; an end band takes its one neighbour's step on both sides.
    """
    if below is None and above is None:
        raise ts.BenchError("placements: the band has no neighbour")
    down = middle - below if below is not None else above - middle
    up = above - middle if above is not None else middle - below
    if down <= 0 or up <= 0 or points < 2:
        raise ts.BenchError("placements: neighbour middles do not bracket the band")
    return list(np.linspace(middle - down / 2 - count, middle + up / 2 + count, points))


def worst_vd(coef, targets):
    """Largest |Vd| that the fitted band needs over the targets."""
    if not len(targets):
        raise ts.BenchError("worst_vd: no target given")
    return max(abs(required_vd(coef, target)) for target in targets)


def middle_shift(coef, middle):
    """Move of the fitted band's frequency at Vd = 0 from the middle found by the search, in Hz."""
    if not np.isfinite(middle) or middle <= 0:
        raise ts.BenchError(f"middle_shift: no middle frequency ({middle})")
    return float(np.polyval(coef[::-1], 0.0) - middle)


def run():
    import vco

    wd = ts.workdir("drift")
    worst = 0.0
    shift = 0.0
    for start in START_TEMPS:
        seen = {}

        def freq(band):
            if band not in seen:
                seen[band] = vco.tuning_curve([band], [0.0], wd, temp=start)[(band, 0.0)]
            return seen[band]

        band = lock.search_band(freq)
        below = freq(band - 1) if band > 0 else None
        above = freq(band + 1) if band < 15 else None
        targets = placements(freq(band), below, above)
        label = "cold" if start < 0 else "hot"

        for temp, vdd in ENDS:
            curve = vco.tuning_curve([band], list(lock.FIT_POINTS), wd, temp=temp, vdd=vdd)
            coef = lock.fit_band(curve, band)
            vd = worst_vd(coef, targets)
            worst = max(worst, vd)
            shift = max(shift, abs(middle_shift(coef, freq(band))))
            name = f"from{label}_{'cold' if temp < 0 else 'hot'}_{round(vdd * 100)}"
            ts.figure(f"drift.vd_{name}_mv", vd * 1e3)
        ts.figure(f"drift.band_{label}", band)
        ts.figure(f"drift.placement_{label}_mhz", (targets[-1] - targets[0]) / 1e6)

    ts.figure("drift.vd_max_v", worst)
    ts.figure("drift.shift_max_mhz", shift / 1e6)
    ts.figure("drift.cpu_min", ts.cpu_minutes())


if __name__ == "__main__":
    ts.main(run)
