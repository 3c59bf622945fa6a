#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# outbuf.py   Output buffer duty cycle, frequency, edges and power
# ------------------------------------------------------------------------------------------------
import resource

import numpy as np

import todlc_sim as sim
from todlc_sim import BenchError

BENCH = "outbuf"

# ------------------------------------------------------------------------------------------------
# Stimulus and timing
# ------------------------------------------------------------------------------------------------
PERIOD_FULL  = 200e-12
PERIOD_HALF  = 400e-12
EDGE         = 40e-12
SWING        = 0.4
SOURCE_OHM   = 500
LOAD_FF      = 50
SKEW_DUTY    = 0.52
SETTLE       = 10e-9
STOP         = 16e-9
STEP         = 2e-12

# IBOUT at each corner, as printed by the bias bench. The constant-gm current follows the
# resistor corner and temperature, and the select stage's swing follows it.
IBOUT_UA = {"tt":      50.4,
            "ss":      51.6,
            "ff":      51.9,
            "sscold":  34.3,
            "ffhot":   77.6,
            "ssrlow":  85.4,
            "ffrhigh": 33.2,
            "sfhot":   49.6,
            "sfcold":  53.6,
            "fshot":   49.6,
            "fscold":  54.0}

# Three copies share one deck: HALF = 0, HALF = 1, and HALF = 0 with the duty error on IN5.
CASES = {"full": dict(half=0, duty5=0.5),
         "half": dict(half=1, duty5=0.5),
         "skew": dict(half=0, duty5=SKEW_DUTY)}

VECTORS = [f"{kind}_{case}" for case in CASES for kind in ("cko", "ckob", "idd")]


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------
def clock_pwl(vdd, inverted, period, duty):
    """A CML-level trapezoid clock as a PWL list, starting at its mid level.

    The start at mid level keeps the operating point balanced, so the coupling capacitors
    begin charged as they will be in steady state rather than to one side.
    """
    high, low = vdd, vdd - SWING
    if inverted:
        high, low = low, high
    mid = (high + low) / 2
    points = [(0.0, mid), (EDGE / 2, high)]
    start = 0.0
    while start < STOP:
        fall, rise = start + duty * period, start + period
        points += [(fall - EDGE / 2, high), (fall + EDGE / 2, low),
                   (rise - EDGE / 2, low), (rise + EDGE / 2, high)]
        start += period
    return "PWL(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in points) + ")"


def ibout_amps(name):
    if name not in IBOUT_UA:
        raise BenchError(f"no IBOUT value for corner {name}")
    return IBOUT_UA[name] * 1e-6


def deck(vdd, ibout):
    # A relative tolerance of 1e-4 is set because at ff the default let the first gmin stepping
    # meet a singular matrix at the duty-loop filter, which the run reports as an error.
    lines = ["outbuf bench", ".option method=trap reltol=1e-4", "vbias bias 0 {vdd}"]
    for case, spec in CASES.items():
        lines += [
            "",
            f"* {case}",
            f"vdd_{case} vdd_{case} 0 {{vdd}}",
            f"vhalf_{case} half_{case} 0 {{{spec['half']}*vdd}}",
            f"ibout_{case} bias ibout_{case} {ibout:.4g}",
            f"v5p_{case} s5p_{case} 0 {clock_pwl(vdd, False, PERIOD_FULL, spec['duty5'])}",
            f"v5n_{case} s5n_{case} 0 {clock_pwl(vdd, True, PERIOD_FULL, spec['duty5'])}",
            f"v2p_{case} s2p_{case} 0 {clock_pwl(vdd, False, PERIOD_HALF, 0.5)}",
            f"v2n_{case} s2n_{case} 0 {clock_pwl(vdd, True, PERIOD_HALF, 0.5)}",
        ]
        for pin in ("5p", "5n", "2p", "2n"):
            lines.append(f"r{pin}_{case} s{pin}_{case} in{pin}_{case} {SOURCE_OHM}")
        lines += [
            f"x{case} vdd_{case} 0 in5p_{case} in5n_{case} in2p_{case} in2n_{case} half_{case} "
            f"ibout_{case} cko_{case} ckob_{case} todlc_outbuf",
            f"cload_{case} cko_{case} 0 {LOAD_FF}f",
            f"cloadb_{case} ckob_{case} 0 {LOAD_FF}f",
        ]
    probes = " ".join(f"v(cko_{c}) v(ckob_{c}) i(vdd_{c})" for c in CASES)
    lines += ["", f".tran {STEP:g} {STOP:g} 0 {STEP:g}", ".control", "run",
              f"wrdata outbuf.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------------
def window(t, *signals, start):
    keep = t >= start
    if np.count_nonzero(keep) < 10:
        raise BenchError("too few points after the settling time")
    return (t[keep],) + tuple(np.asarray(s)[keep] for s in signals)


def check_swing(v, vdd):
    if v.min() > 0.1 * vdd or v.max() < 0.9 * vdd:
        raise BenchError(f"output swings {v.min():.3f} to {v.max():.3f} V, not rail to rail")


def check_complementary(t, a, b, level):
    """CKOB must fall where CKO rises: each rise of a lies nearer a fall of b than a rise of b."""
    rise_a = sim.crossings(t, a, level, "rise")
    rise_b = sim.crossings(t, b, level, "rise")
    fall_b = sim.crossings(t, b, level, "fall")
    if rise_a.size < 2 or rise_b.size < 2 or fall_b.size < 2:
        raise BenchError("too few edges to compare CKO with CKOB")
    for edge in rise_a[1:-1]:
        if np.min(np.abs(fall_b - edge)) >= np.min(np.abs(rise_b - edge)):
            raise BenchError("CKOB is not the complement of CKO")


def rise_time(t, v, vdd):
    """Mean 10-90 % rise time over the rising edges."""
    low = sim.crossings(t, v, 0.1 * vdd, "rise")
    high = sim.crossings(t, v, 0.9 * vdd, "rise")
    times = []
    for start in low:
        after = high[high > start]
        if after.size:
            times.append(after[0] - start)
    if len(times) < 2:
        raise BenchError("rise_time: fewer than two whole rising edges")
    return float(np.mean(times))


def mean_power(t, idd, vdd, period):
    """Supply power averaged over a whole number of periods from the first sample."""
    cycles = int((t[-1] - t[0]) // period)
    if cycles < 1:
        raise BenchError("mean_power: window shorter than one period")
    stop = t[0] + cycles * period
    keep = t <= stop
    charge = np.trapezoid(-idd[keep], t[keep])
    return vdd * charge / (t[keep][-1] - t[0])


def check_periods(t, v, level, period):
    """Every period between rising edges must be within 10 % of the stimulus period."""
    rises = sim.crossings(t, v, level, "rise")
    if rises.size < 3:
        raise BenchError("fewer than three rising edges")
    spans = np.diff(rises)
    if np.any(np.abs(spans - period) > 0.1 * period):
        raise BenchError(f"periods from {spans.min() * 1e12:.1f} to {spans.max() * 1e12:.1f} ps, "
                         f"expected {period * 1e12:.1f} ps (missing or extra edges)")


def measure(t, cko, ckob, idd, vdd, period, start):
    """Duty, frequency, rise time and power of one copy after start."""
    t, cko, ckob, idd = window(np.asarray(t, float), cko, ckob, idd, start=start)
    check_swing(cko, vdd)
    check_swing(ckob, vdd)
    check_periods(t, cko, vdd / 2, period)
    check_periods(t, ckob, vdd / 2, period)
    check_complementary(t, cko, ckob, vdd / 2)
    return dict(duty=sim.duty_cycle(t, cko, vdd / 2),
                freq=sim.frequency(t, cko, vdd / 2),
                rise=rise_time(t, cko, vdd),
                power=mean_power(t, idd, vdd, period))


# ------------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------------
def run():
    c = sim.corner()
    wd = sim.workdir(BENCH)
    sim.run_deck("outbuf", deck(c["vdd"], ibout_amps(c["name"])), wd)
    data = sim.read_table(wd / "outbuf.txt", VECTORS)
    results = {}
    for case, spec in CASES.items():
        period = PERIOD_HALF if spec["half"] else PERIOD_FULL
        try:
            results[case] = measure(data["time"], data[f"cko_{case}"], data[f"ckob_{case}"],
                                    data[f"idd_{case}"], c["vdd"], period, SETTLE)
        except BenchError as exc:
            raise BenchError(f"{case} case: {exc}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    sim.figure("outbuf.duty_full_pct", 100 * results["full"]["duty"])
    sim.figure("outbuf.duty_half_pct", 100 * results["half"]["duty"])
    sim.figure("outbuf.duty_skewed_pct", 100 * results["skew"]["duty"])
    sim.figure("outbuf.freq_full_ghz", results["full"]["freq"] / 1e9)
    sim.figure("outbuf.freq_half_ghz", results["half"]["freq"] / 1e9)
    sim.figure("outbuf.power_mw", results["full"]["power"] * 1e3)
    sim.figure("outbuf.rise_ps", results["full"]["rise"] * 1e12)
    sim.figure("outbuf.cpu_min", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    sim.main(run)
