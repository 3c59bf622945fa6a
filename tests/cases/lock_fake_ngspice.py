# ------------------------------------------------------------------------------------------------
# lock_fake_ngspice.py   Stand-in for a streaming settling run
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from fake_raw import STEP, square, stream, wait_to_be_stopped

CHUNK = 4000
NAMES = ["time", "v(ref)", "v(div)", "v(cpo)", "v(cpob)"]


def late(t, mode):
    """DIV minus REF: settling from 200 ps to 3 ps with tau = 0.1 us, or wandering by 50 ps."""
    if mode == "settle":
        return 3e-12 + 200e-12 * np.exp(-t / 0.1e-6)
    return 50e-12 * np.sin(2 * np.pi * t / 0.7e-6)


def main():
    """The raw file in chunks with a reference value after each, REF rising at k TREF + 1 ns.

    Arguments: raw file, mode (settle, wander or ascii), stop time, and 1 to wait at the end to
    be stopped, for at most 60 s.
    """
    raw, mode, stop = Path(sys.argv[1]), sys.argv[2], float(sys.argv[3])
    t = np.arange(0, stop, STEP)
    rows = np.column_stack([t, square(t, 1e-9), square(t, 1e-9 + late(t, mode)),
                            np.full_like(t, 0.95), np.full_like(t, 0.85)])
    stream(raw, NAMES, rows, CHUNK, ascii=mode == "ascii")
    if sys.argv[4] == "1":
        wait_to_be_stopped()


if __name__ == "__main__":
    main()
