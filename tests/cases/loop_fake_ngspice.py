# ------------------------------------------------------------------------------------------------
# loop_fake_ngspice.py   Stand-in for a streaming ngspice run
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from fake_raw import STEP, VDD, square, stream, wait_to_be_stopped

CHUNK = 2000
NAMES = ["time", "v(ref)", "v(xpll.div)", "v(xpll.cpo)", "v(xpll.cpob)", "v(preset)", "v(hold)",
         "v(cpen)", "v(chen)", "v(locked)", "i(vdd)"]


def falling(t, at):
    return VDD * (1 - np.clip((t - at) / 30e-12, 0, 1))


def waveforms(stop):
    """A loop released at 50 ns, pumped from 77 ns and chopped from 0.2 us, settling to 4 ps."""
    t = np.arange(0, stop, STEP)
    ref = square(t, 1e-9)
    late = 4e-12 + 150e-12 * np.exp(-np.clip(t - 77e-9, 0, None) / 0.1e-6)
    div = np.where(t > 70e-9, square(t, 1e-9 + late), 0.0)
    return np.column_stack([t, ref, div, np.full_like(t, 0.91), np.full_like(t, 0.89),
                            falling(t, 50e-9), falling(t, 65.3e-9), VDD - falling(t, 77e-9),
                            VDD - falling(t, 0.2e-6), np.zeros_like(t), np.full_like(t, -12e-3)])


def main():
    """Operating point table, then the raw file in chunks with a reference value after each.

    With a last argument of 1 the stand-in then waits to be stopped, for at most 60 s.
    """
    raw, op_case, stop = Path(sys.argv[1]), Path(sys.argv[2]), float(sys.argv[3])
    sys.stdout.write(op_case.read_text())
    sys.stdout.flush()
    stream(raw, NAMES, waveforms(stop), CHUNK)
    if sys.argv[4] == "1":
        wait_to_be_stopped()


if __name__ == "__main__":
    main()
