# ------------------------------------------------------------------------------------------------
# fake_raw.py   Streaming raw file for the ngspice stand-ins
# ------------------------------------------------------------------------------------------------
import sys
import time

import numpy as np

VDD = 1.8
TREF = 6.4e-9
STEP = 20e-12


def square(t, delay, edge=40e-12):
    phase = np.mod(t - delay, TREF)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - TREF / 2) / edge, 0, 1))


def stream(raw, names, rows, chunk, ascii=False):
    """The raw file in chunks of rows, with a reference value on stdout after each."""
    header = ["Title: fake", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", "No. Points: 0", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    with raw.open("wb") as handle:
        handle.write(("\n".join(header) + ("\nValues:\n" if ascii else "\nBinary:\n"))
                     .encode("latin-1"))
        for start in range(0, len(rows), chunk):
            handle.write(rows[start:start + chunk].astype("<f8").tobytes())
            handle.flush()
            sys.stdout.write(f" Reference value :  {rows[min(start + chunk, len(rows)) - 1, 0]:.5e}\r")
            sys.stdout.flush()


def wait_to_be_stopped():
    for _ in range(600):
        time.sleep(0.1)
