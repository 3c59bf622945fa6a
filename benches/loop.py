#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# loop.py   Whole transistor loop settling from preset
# ------------------------------------------------------------------------------------------------
import json
import sys

import numpy as np

import closedloop as cl
import fullloop as fl
import lock
import todlc_sim as ts

RUN = 3.0e-6


def report(data, setup, level):
    """Figures of a whole-loop run, finished or cut short."""
    enable = setup["enable"]
    times, errors = cl.phase_errors(data["time"], data["ref"], data["div"], level)
    keep = times > enable
    settle, held = cl.settle_time(times[keep] - enable, errors[keep], lock.TOLERANCE, lock.HOLD)
    ts.figure("loop.simulated_us", (data["time"][-1] - enable) * 1e6)
    ts.figure("loop.settle_us", settle if settle == 99.0 else settle * 1e6)
    ts.figure("loop.hold_us", held * 1e6)
    ts.figure("loop.final_error_ps", cl.static_phase_error(errors[keep], 32) * 1e12)
    stop = data["time"][-1]
    ts.figure("loop.power_mw", fl.supply_power(data["time"], data["i(vdd)"], setup["vdd"],
                                               stop - 0.2e-6, stop) * 1e3)
    ts.figure("loop.band", setup["band"])
    ts.figure("loop.vd0_v", setup["vd0"])
    return times, errors


def run():
    c = ts.corner()
    wd = ts.workdir("loop")
    band, vd0, delay, enable = fl.start_in_lock(wd, lock.START_ERROR)
    setup = dict(band=band, vd0=vd0, enable=enable, vdd=c["vdd"])
    (wd / "setup.json").write_text(json.dumps(setup))
    data = fl.run_top("loop", wd, band, vd0, enable + RUN, delay, enable)

    times, errors = report(data, setup, c["vdd"] / 2)
    np.savetxt(wd / "phase_error.txt", np.column_stack([times, errors]), header="time_s error_s")
    ts.figure("loop.cpu_min", ts.cpu_minutes())


def partial():
    """Figures of a run that was cut short, from its streamed raw file."""
    c = ts.corner()
    wd = ts.workdir("loop")
    setup = json.loads((wd / "setup.json").read_text())
    data = fl.waveforms(wd / "loop.raw", partial=True)
    report(data, setup, c["vdd"] / 2)


if __name__ == "__main__":
    ts.main(partial if "--partial" in sys.argv[1:] else run)
