# ------------------------------------------------------------------------------------------------
# lock_fake_ngspice.py   Stand-in for a streaming settling run
# ------------------------------------------------------------------------------------------------
import sys
import time
from pathlib import Path

import numpy as np

VDD = 1.8
TREF = 6.4e-9
STEP = 20e-12
CHUNK = 4000
NAMES = ["time", "v(ref)", "v(div)", "v(cpo)", "v(cpob)"]


def square(t, delay, edge=40e-12):
    phase = np.mod(t - delay, TREF)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - TREF / 2) / edge, 0, 1))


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
    header = ["Title: fake", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(NAMES)}", "No. Points: 0", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(NAMES)]
    with raw.open("wb") as handle:
        handle.write(("\n".join(header) + ("\nValues:\n" if mode == "ascii" else "\nBinary:\n"))
                     .encode("latin-1"))
        for start in range(0, len(rows), CHUNK):
            handle.write(rows[start:start + CHUNK].astype("<f8").tobytes())
            handle.flush()
            sys.stdout.write(f" Reference value :  {rows[min(start + CHUNK, len(rows)) - 1, 0]:.5e}\r")
            sys.stdout.flush()
    if sys.argv[4] == "1":
        for _ in range(600):
            time.sleep(0.1)


if __name__ == "__main__":
    main()
