#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# pfd.py   Chopped PFD reset pulse, gain, chop timing and power
# ------------------------------------------------------------------------------------------------
import numpy as np

import todlc_sim as sim
from todlc_sim import BenchError

BENCH = "pfd"

# ------------------------------------------------------------------------------------------------
# Stimulus and timing
# ------------------------------------------------------------------------------------------------
PERIOD       = 6.4e-9
PERIOD_SLOW  = 1 / 150e6
SLIP         = PERIOD_SLOW - PERIOD
FIRST_EDGE   = 2e-9
EDGE         = 50e-12
SOURCE_OHM   = 200
LOAD_FF      = 40
OFFSET       = 200e-12
OFFSET_WIDE  = 2.5e-9
OFFSET_FREQ  = 1e-9
OFFSET_SWEEP = -1.5e-9
OFFSET_MID   = OFFSET_SWEEP + SLIP / 2
SETTLE       = FIRST_EDGE + 2 * PERIOD - 1e-9
TAIL         = 2e-9
STEP         = 2e-12
MAX_STEP     = 50e-12
EDGE_WINDOW  = 0.6e-9

# The default trtol of 7 let the time step grow across the later input's edge and placed the pulse
# ends 5 to 10 ps apart, which read as a gain error. The in-lock cases, which measure pulse widths,
# use trtol=1 to hold edges to about 1 ps. The frequency cases keep the default to save CPU time.
PRECISE = " trtol=1"

# DIV delay is against REF, so a positive offset has REF leading. Each case is a deck of its own,
# run for its number of reference cycles. The two sweeps start half a slip apart, so that together
# they pass through alignment in steps of about 130 ps.
CASES = {
    "lock1":         dict(chen=1, offset=0.0,          div_period=PERIOD,      cycles=10),
    "late1":         dict(chen=1, offset=OFFSET,       div_period=PERIOD,      cycles=6),
    "early1":        dict(chen=1, offset=-OFFSET,      div_period=PERIOD,      cycles=6),
    "wide1":         dict(chen=1, offset=OFFSET_WIDE,  div_period=PERIOD,      cycles=6),
    "lock0":         dict(chen=0, offset=0.0,          div_period=PERIOD,      cycles=6),
    "late0":         dict(chen=0, offset=OFFSET,       div_period=PERIOD,      cycles=6),
    "early0":        dict(chen=0, offset=-OFFSET,      div_period=PERIOD,      cycles=6),
    "wide0":         dict(chen=0, offset=OFFSET_WIDE,  div_period=PERIOD,      cycles=6),
    "freqlow1":      dict(chen=1, offset=OFFSET_FREQ,  div_period=PERIOD_SLOW, cycles=10, chop=0),
    "freqhigh1":     dict(chen=1, offset=OFFSET_FREQ,  div_period=PERIOD_SLOW, cycles=10, chop=1),
    "freqsweep1":    dict(chen=1, offset=OFFSET_SWEEP, div_period=PERIOD_SLOW, cycles=10, chop=0),
    "freqsweepmid1": dict(chen=1, offset=OFFSET_MID,   div_period=PERIOD_SLOW, cycles=10, chop=0),
    "freq0":         dict(chen=0, offset=OFFSET_FREQ,  div_period=PERIOD_SLOW, cycles=10),
}

SIGNALS = ["ref", "div", "up", "dn", "ch", "ack", "bck", "idd"]


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------
def pulse(delay, period):
    width = period / 2 - EDGE
    return f"PULSE(0 {{vdd}} {delay:g} {EDGE:g} {EDGE:g} {width:g} {period:g})"


def driver(name, source, out):
    """Two kit inverters behind the source resistor, as the clock tree ahead of the PFD."""
    return [
        f"r{name} {source} {name}_r {SOURCE_OHM}",
        f"x{name}1n {name}_m {name}_r 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 "
        "ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"x{name}1p {name}_m {name}_r vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 "
        "ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"x{name}2n {out} {name}_m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 "
        "ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"x{name}2p {out} {name}_m vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 "
        "ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ]


def vectors(case):
    return [f"v(ref_{case})", f"v(div_{case})", f"v(up_{case})", f"v(dn_{case})",
            f"v(ch_{case})", f"v(x{case}.a_ck)", f"v(x{case}.b_ck)", f"i(vdd_{case})"]


def stop_time(case):
    return FIRST_EDGE + CASES[case]["cycles"] * PERIOD + TAIL


def deck(case):
    spec = CASES[case]
    options = PRECISE if spec["div_period"] == PERIOD else ""
    lines = ["pfd bench", f".option method=trap{options}", "vdrv vdrv 0 {vdd}",
             "",
             f"* {case}",
             f"vdd_{case} vdd_{case} 0 {{vdd}}",
             f"vchen_{case} chen_{case} 0 {{{spec['chen']}*vdd}}",
             f"vref_{case} sref_{case} 0 {pulse(FIRST_EDGE, PERIOD)}",
             f"vdiv_{case} sdiv_{case} 0 {pulse(FIRST_EDGE + spec['offset'], spec['div_period'])}"]
    lines += driver(f"dref_{case}", f"sref_{case}", f"ref_{case}")
    lines += driver(f"ddiv_{case}", f"sdiv_{case}", f"div_{case}")
    ports = " ".join(f"{p}_{case}" for p in ("ref", "div", "chen", "up", "upb", "dn", "dnb",
                                             "ch", "chb"))
    lines.append(f"x{case} vdd_{case} 0 {ports} todlc_pfd")
    for port in ("up", "upb", "dn", "dnb", "ch", "chb"):
        lines.append(f"cload_{port}_{case} {port}_{case} 0 {LOAD_FF}f")

    # Both outputs start low, as after a reset, so that the wide offset settles on the UP side.
    lines.append(f".ic v(x{case}.a_y)={{vdd}} v(x{case}.b_y)={{vdd}}")

    # The frequency cases start the toggle flop in a stated chop phase, since DIV then stays too far
    # from REF to toggle for most of the run.
    if "chop" in spec:
        high = spec["chop"]
        lines.append(f".ic v(x{case}.s)={{{high}*vdd}} v(x{case}.sn)={{{1 - high}*vdd}} "
                     f"v(x{case}.m)={{{high}*vdd}} v(x{case}.mn)={{{1 - high}*vdd}}")

    lines += ["", f".tran {STEP:g} {stop_time(case):g} 0 {MAX_STEP:g}", ".control", "run",
              f"wrdata {case}.txt {' '.join(vectors(case))}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------------
def pulses(t, v, level, start):
    """Rising times and widths of the whole high pulses that begin after start."""
    rise = sim.crossings(t, v, level, "rise")
    fall = sim.crossings(t, v, level, "fall")
    starts, widths = [], []
    for r in rise[rise >= start]:
        after = fall[fall > r]
        if after.size == 0:
            break
        starts.append(r)
        widths.append(after[0] - r)
    if len(starts) < 2:
        raise BenchError("fewer than two whole pulses after the settling time")
    return np.array(starts), np.array(widths)


def high_at(t, v, level, times):
    return np.interp(times, t, v) > level


def input_offset(t, ref, div, level, start):
    """Mean time from each REF rising edge to the nearest DIV rising edge."""
    ref_rise = sim.crossings(t, ref, level, "rise")
    div_rise = sim.crossings(t, div, level, "rise")
    ref_rise = ref_rise[(ref_rise >= start) & (ref_rise < div_rise[-1] if div_rise.size else False)]
    if ref_rise.size < 2 or div_rise.size < 2:
        raise BenchError("too few input edges to measure the offset")
    nearest = [div_rise[np.argmin(np.abs(div_rise - r))] - r for r in ref_rise]
    return float(np.mean(nearest))


def ref_minus_div(t, up, dn, ch, level, start, period):
    """Per reference cycle, REF path pulse minus DIV path pulse, and the chop phase.

    Each UP pulse is paired with the DN pulse that starts nearest to it. Path A carries DIV
    while CH is high, so the sign of UP - DN is turned over there.
    """
    up_start, up_width = pulses(t, up, level, start)
    dn_start, dn_width = pulses(t, dn, level, start)
    diff, phase = [], []
    for s, w in zip(up_start, up_width):
        k = int(np.argmin(np.abs(dn_start - s)))
        if abs(dn_start[k] - s) > period / 2:
            continue
        first = min(s, dn_start[k])
        ch_high = bool(high_at(t, ch, level, [first])[0])
        diff.append(dn_width[k] - w if ch_high else w - dn_width[k])
        phase.append(ch_high)
    if len(diff) < 2:
        raise BenchError("fewer than two UP pulses with a DN pulse beside them")
    return np.array(diff), np.array(phase, bool)


def phase_means(diff, phase, phases=(False, True)):
    """Mean of diff in each required chop phase; a missing phase fails."""
    means = []
    for p in phases:
        chosen = diff[phase == p]
        if chosen.size == 0:
            raise BenchError(f"no pulse in chop phase CH = {int(p)}")
        means.append(float(np.mean(chosen)))
    return means


def gain_error_pct(diff, phase, offset):
    if abs(offset) < 1e-12:
        raise BenchError("gain error needs a non-zero input offset")
    mean = float(np.mean(phase_means(diff, phase)))
    return 100 * (mean - offset) / offset


def sign_ok(diff, phase, offset, phases=(False, True)):
    """True when the leading input's path has the longer pulse in every required phase."""
    return all(np.sign(m) == np.sign(offset) and m != 0 for m in phase_means(diff, phase, phases))


def path_high_time(t, up, dn, ch, level, start):
    """Total high time of the REF path minus the DIV path, over the run after start."""
    keep = t >= start
    t, up, dn, ch = t[keep], up[keep], dn[keep], ch[keep]
    if t.size < 10:
        raise BenchError("too few points after the settling time")
    a = (up > level).astype(float)
    b = (dn > level).astype(float)
    ch_high = ch > level
    ref_path = np.where(ch_high, b, a)
    div_path = np.where(ch_high, a, b)
    return float(np.trapezoid(ref_path - div_path, t))


def path_high_by_phase(t, up, dn, ch, level, start):
    """REF path minus DIV path high time, and the time spent, while CH is low and while it is high."""
    keep = t >= start
    t, up, dn, ch = t[keep], up[keep], dn[keep], ch[keep]
    if t.size < 10:
        raise BenchError("too few points after the settling time")
    ch_high = ch > level
    a = (up > level).astype(float)
    b = (dn > level).astype(float)
    sums, times = [], []
    for phase in (False, True):
        inside = (ch_high == phase).astype(float)
        ref_path = b if phase else a
        div_path = a if phase else b
        sums.append(float(np.trapezoid((ref_path - div_path) * inside, t)))
        times.append(float(np.trapezoid(inside, t)))
    return sums, times


def worst_phase_sum(runs, least_time):
    """Smaller of the two chop phases' REF-minus-DIV sums over several runs.

    Each run is a (sums, times) pair from path_high_by_phase. A phase with less than least_time
    in all runs together has not been tested, and fails.
    """
    sums, times = np.zeros(2), np.zeros(2)
    for run_sums, run_times in runs:
        sums += run_sums
        times += run_times
    for phase in (0, 1):
        if times[phase] < least_time:
            raise BenchError(f"chop phase CH = {phase} held for only {times[phase] * 1e9:.1f} ns")
    return float(np.min(sums))


def chop_timing(t, ref, div, ch, level, start):
    """Delay from the later rising input edge to each CH change, and margin to the next fall.

    A change is measured against each input's last rising edge before it. If an input has
    already fallen since that edge, the margin comes out negative.
    """
    ref_rise, ref_fall = sim.crossings(t, ref, level, "rise"), sim.crossings(t, ref, level, "fall")
    div_rise, div_fall = sim.crossings(t, div, level, "rise"), sim.crossings(t, div, level, "fall")
    if ref_fall.size == 0 or div_fall.size == 0:
        raise BenchError("an input never falls")
    last_fall = min(ref_fall[-1], div_fall[-1])
    changes = sim.crossings(t, ch, level, "both")
    changes = changes[(changes >= start) & (changes < last_fall)]
    delays, margins = [], []
    for c in changes:
        last, next_fall = [], []
        for rise, fall in ((ref_rise, ref_fall), (div_rise, div_fall)):
            before = rise[rise < c]
            if before.size == 0:
                raise BenchError("CH changed before the first input edge")
            last.append(before[-1])
            next_fall.append(fall[fall > before[-1]][0])
        delays.append(c - max(last))
        margins.append(min(next_fall) - c)
    return np.array(delays), np.array(margins)


def chop_extremes(runs):
    """Least delay, largest delay and least margin over the CH changes of several runs.

    Each run is a (delays, margins) pair from chop_timing. A run without a change adds nothing,
    but runs with no change at all have not tested the toggle, and fail.
    """
    delays = np.concatenate([np.asarray(d, float) for d, _ in runs]) if runs else np.array([])
    margins = np.concatenate([np.asarray(m, float) for _, m in runs]) if runs else np.array([])
    if delays.size == 0 or delays.size != margins.size:
        raise BenchError("CH never changed in the runs with CHEN = 1")
    return float(np.min(delays)), float(np.max(delays)), float(np.min(margins))


def toggles_per_two(t, ch, level, start, period, cycles):
    """CH changes per two reference cycles over an even number of cycles from start."""
    if cycles < 2 or cycles % 2:
        raise BenchError("toggle count needs an even number of cycles")
    stop = start + cycles * period
    if t[-1] < stop:
        raise BenchError("the run ends before the toggle window")
    changes = sim.crossings(t, ch, level, "both")
    count = np.count_nonzero((changes >= start) & (changes < stop))
    return count / (cycles / 2)


def extra_edges(t, ref, div, ack, bck, level, start):
    """Rising edges at the detector's own inputs with no input rising edge just before."""
    inputs = np.concatenate([sim.crossings(t, ref, level, "rise"),
                             sim.crossings(t, div, level, "rise")])
    extra = 0
    for v in (ack, bck):
        for edge in sim.crossings(t, v, level, "rise"):
            if edge < start:
                continue
            lead = edge - inputs
            if not np.any((lead > 0) & (lead < EDGE_WINDOW)):
                extra += 1
    return extra


def mean_power(t, idd, vdd, start, period):
    """Supply power over a whole number of periods from start."""
    keep = t >= start
    t, idd = t[keep], idd[keep]
    cycles = int((t[-1] - t[0]) // period) if t.size else 0
    if cycles < 1:
        raise BenchError("mean_power: window shorter than one period")
    stop = t[0] + cycles * period
    keep = t <= stop
    return vdd * float(np.trapezoid(-idd[keep], t[keep])) / (t[keep][-1] - t[0])


# ------------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------------
def load(wd, case):
    data = sim.read_table(wd / f"{case}.txt", SIGNALS)
    return {s: data[s] for s in ["time"] + SIGNALS}


def run():
    c = sim.corner()
    vdd = c["vdd"]
    level = vdd / 2
    wd = sim.workdir(BENCH)
    waves = {}
    for case in CASES:
        sim.run_deck(case, deck(case), wd)
        waves[case] = load(wd, case)

    # Reset pulse in lock
    widths = []
    for case in ("lock1", "lock0"):
        w = waves[case]
        for port in ("up", "dn"):
            widths.append(pulses(w["time"], w[port], level, SETTLE)[1])
    reset_min = min(float(np.min(x)) for x in widths)
    reset_max = max(float(np.max(x)) for x in widths)

    # Offset, gain and sign
    gains, signs, residues = [], [], {}
    for case in ("lock1", "late1", "early1", "wide1", "lock0", "late0", "early0", "wide0"):
        w = waves[case]
        t = w["time"]
        offset = input_offset(t, w["ref"], w["div"], level, SETTLE)
        diff, phase = ref_minus_div(t, w["up"], w["dn"], w["ch"], level, SETTLE, PERIOD)
        chopped = CASES[case]["chen"] == 1 and not case.startswith("wide")
        phases = (False, True) if chopped else tuple(sorted(set(phase.tolist())))
        if case.startswith("lock"):
            residues[case] = float(np.mean(phase_means(diff, phase, phases)))
            continue
        signs.append(sign_ok(diff, phase, offset, phases))
        if chopped:
            gains.append(gain_error_pct(diff, phase, offset))
    w = waves["freq0"]
    signs.append(path_high_time(w["time"], w["up"], w["dn"], w["ch"], level, SETTLE) > 0)
    phase_runs = []
    for case in ("freqlow1", "freqhigh1"):
        w = waves[case]
        phase_runs.append(path_high_by_phase(w["time"], w["up"], w["dn"], w["ch"], level, SETTLE))
    freq_worst = worst_phase_sum(phase_runs, 4 * PERIOD)
    worst_gain = max(gains, key=abs)

    # Chop timing, over the offsets met in lock and then with the frequency step
    timing, extra = {}, {}
    for group, cases in (("lock", ("lock1", "late1", "early1", "wide1")),
                         ("freq", ("freqlow1", "freqhigh1", "freqsweep1", "freqsweepmid1"))):
        timing[group], extra[group] = [], 0
        for case in cases:
            w = waves[case]
            t = w["time"]
            timing[group].append(chop_timing(t, w["ref"], w["div"], w["ch"], level, SETTLE))
            extra[group] += extra_edges(t, w["ref"], w["div"], w["ack"], w["bck"], level, SETTLE)
    delay_min, delay_max, margin_min = chop_extremes(timing["lock"] + timing["freq"])
    freq_delay_min, _, freq_margin_min = chop_extremes(timing["freq"])
    w = waves["lock1"]
    toggles = toggles_per_two(w["time"], w["ch"], level, SETTLE, PERIOD, 8)
    held = all(np.max(waves[case]["ch"][waves[case]["time"] >= SETTLE]) < level
               for case in ("lock0", "late0", "early0", "wide0", "freq0"))

    power = mean_power(w["time"], w["idd"], vdd, SETTLE, PERIOD)

    sim.figure("pfd.reset_ps", reset_min * 1e12)
    sim.figure("pfd.reset_max_ps", reset_max * 1e12)
    sim.figure("pfd.gain_error_pct", worst_gain)
    sim.figure("pfd.sign_ok", int(all(signs)))
    sim.figure("pfd.offset_chopped_ps", abs(residues["lock1"]) * 1e12)
    sim.figure("pfd.offset_fixed_ps", abs(residues["lock0"]) * 1e12)
    sim.figure("pfd.ch_delay_min_ns", delay_min * 1e9)
    sim.figure("pfd.ch_delay_max_ns", delay_max * 1e9)
    sim.figure("pfd.ch_margin_min_ns", margin_min * 1e9)
    sim.figure("pfd.ch_toggles", toggles)
    sim.figure("pfd.ch_held", int(held))
    sim.figure("pfd.extra_edges", extra["lock"])
    sim.figure("pfd.freq_ch_delay_min_ns", freq_delay_min * 1e9)
    sim.figure("pfd.freq_ch_margin_min_ns", freq_margin_min * 1e9)
    sim.figure("pfd.freq_extra_edges", extra["freq"])
    sim.figure("pfd.freq_sign_chopped", int(freq_worst > 0))
    sim.figure("pfd.power_mw", power * 1e3)
    sim.figure("pfd.cpu_min", sim.cpu_minutes())


if __name__ == "__main__":
    sim.main(run)
