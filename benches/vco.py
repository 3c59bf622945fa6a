#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# vco.py   LC oscillator tuning curves over every band
# ------------------------------------------------------------------------------------------------
import csv
import itertools
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import todlc_sim as sim
from todlc_sim import BenchError

BENCH = "vco"

# ------------------------------------------------------------------------------------------------
# Sweep and timing
# ------------------------------------------------------------------------------------------------
BANDS          = tuple(range(16))
VD_EDGE        = 0.40
VDS            = (-VD_EDGE, 0.0, VD_EDGE)
STEP           = 4e-12
STOP           = 8e-9
MEASURE_FROM   = 6e-9
KICK           = 1e-3
KICK_WIDTH     = 50e-12
CONTROL_OHM    = 10e3
FILTER_CM_PF   = 4.9
FILTER_DIFF_PF = 0
BIT_OHM        = 1e3
IBVCO_OHM      = 1e3
IBVCO_RANGE    = (40e-6, 200e-6)
LOAD_FF        = 80
MIN_SWING      = 0.2
RAIL_MARGIN    = 0.1

# ------------------------------------------------------------------------------------------------
# Lock points
# ------------------------------------------------------------------------------------------------
# The search keeps the band whose middle is nearest the target, so the target may lie half a
# step plus one final count from the middle on any part, and the band must then hold the drift
# over temperature and supply. Bands that reach the target get a finer grid for the slope.
TARGET         = 5.0e9
COUNT          = 9.8e6
DRIFT          = 25e6
LOCK_VDS       = (-0.35, -0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.35)

# The search fails a band whose count lies further from its target than the logic's tolerance.
LOGIC_PACKAGE  = Path(__file__).resolve().parent.parent / "rtl" / "todlc_logic_pkg.sv"

# The loop is centred at 200 MHz/V, with ICP code 3 and the filter scaled to it. At 150 MHz/V the
# lowest band at ss cannot tune 60 MHz either side of its middle.
KVCO_CENTRE    = 200e6

# Node voltages saved for the stress check, and the terminal pairs of every device class that
# sees them. Internal nodes are read through the instance name xvco.
NODES = ["vdd", "cpo", "cpob", "vcm", "ibvco", "outp", "outn", "xvco.tankp", "xvco.tankn",
         "xvco.tap", "xvco.gate1p", "xvco.gate1n", "xvco.gate2p", "xvco.gate2n", "xvco.well1p",
         "xvco.well1n", "xvco.well2p", "xvco.well2n", "xvco.biasa", "xvco.biasb", "xvco.biasc",
         "xvco.biasd", "xvco.buftail", "xvco.bank0p", "xvco.bank1p", "xvco.bank2p", "xvco.bank3p",
         "xvco.sw0", "xvco.sw1", "xvco.sw2", "xvco.sw3", "xvco.gatelp", "xvco.gateln",
         "xvco.gatemp", "xvco.gatemn", "xvco.biase", "xvco.biasl", "xvco.biasm", "xvco.lowoff",
         "xvco.midoff"]
PAIRS = {
    "core pair":     [("xvco.tankp", "xvco.tankn"), ("xvco.tankp", "0"), ("xvco.tankn", "0")],
    "tail":          [("vdd", "xvco.tap"), ("vdd", "ibvco"), ("ibvco", "xvco.tap")],
    "varactor A":    [(f"xvco.gate{k}{side}", other) for k in ("1", "2", "l", "m") for side in "pn"
                      for other in ("cpo", "0")] + [("cpo", "0")],
    "varactor B":    [(f"xvco.well{k}{side}", other) for k in (1, 2) for side in "pn"
                      for other in ("cpob", "0")] + [("cpob", "0")],
    "bank switch":   [(f"xvco.bank{k}p", "0") for k in range(4)]
                     + [(f"xvco.bank{k}p", f"xvco.sw{k}") for k in range(4)],
    "group switch":  [pair for nodes in (("xvco.biase", "xvco.biasl", "xvco.lowoff"),
                                         ("xvco.biasa", "xvco.biasm", "xvco.midoff"))
                      for pair in itertools.combinations(nodes + ("vdd", "0"), 2)],
    "buffer":        [("xvco.tankp", "xvco.buftail"), ("outp", "xvco.buftail"),
                      ("outn", "xvco.buftail"), ("outp", "xvco.tankn"), ("outn", "xvco.tankp")],
}


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------
def bits(band):
    return [(band >> k) & 1 for k in range(4)]


def run_name(band, vd):
    return f"b{band:02d}_vd{round(vd * 1000):+04d}"


def saved_vectors():
    return " ".join(["v(xvco.tankp)", "v(xvco.tankn)", "i(vdd)"] + [f"v({n})" for n in NODES])


def bias_lines(supply="vdd"):
    """The bias block with the diode loads of the dividers and the output buffer."""
    return [f"xbias {supply} 0 en vcm ibcp ibvco ibdiv1 ibdiv2 ibout todlc_bias",
            "xldiv1 ibdiv1 ibdiv1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6",
            "xldiv2 ibdiv2 ibdiv2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6",
            "xlout  ibout  ibout  0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6"]


def inputs():
    """Supply, enable, band bits and the control through the filter's resistance and capacitors."""
    lines = ["vdd vdd 0 {vdd}",
             "ven en_source 0 {vdd}",
             f"ren en_source en {BIT_OHM:g}"]
    for k in range(4):
        lines += [f"vb{k} b{k}_source 0 0", f"rb{k} b{k}_source b{k} {BIT_OHM:g}"]
    return lines + [
        "vcpo cpo_source 0 {vdd/2}",
        f"rcpo cpo_source cpo {CONTROL_OHM:g}",
        "vcpob cpob_source 0 {vdd/2}",
        f"rcpob cpob_source cpob {CONTROL_OHM:g}",
        f"cfilterp cpo 0 {FILTER_CM_PF:g}p",
        f"cfiltern cpob 0 {FILTER_CM_PF:g}p",
        f"cfilter cpo cpob {FILTER_DIFF_PF:g}p"]


def bias_deck():
    """Operating point of the bias block feeding the oscillator, IBVCO read through a 0 V source."""
    return "\n".join([
        "vco bias point", *inputs(),
        "vddb vddb 0 {vdd}",
        *bias_lines("vddb"),
        "xlcp ibcp ibcp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "vmeas ibvco_vco ibvco 0",
        "xvco vdd 0 en b0 b1 b2 b3 cpo cpob vcm ibvco_vco outp outn todlc_vco",
        f"cloadp outp 0 {LOAD_FF:g}f",
        f"cloadn outn 0 {LOAD_FF:g}f",
        ".control", *sim.op_lines(), "quit", ".endc",
        ".end"]) + "\n"


def bias_point(log, vdd):
    """IBVCO in A and VCM in V from the bias run's log, checked against their plausible range."""
    ibvco, vcm = sim.log_value(log, "vmeas#branch"), sim.log_value(log, "vcm")
    if not IBVCO_RANGE[0] <= ibvco <= IBVCO_RANGE[1]:
        raise BenchError(f"bias point: IBVCO is {ibvco * 1e6:.1f} uA")
    if not 0.4 * vdd <= vcm <= 0.6 * vdd:
        raise BenchError(f"bias point: VCM is {vcm:.3f} V at VDD = {vdd:.2f} V")
    return dict(ibvco=ibvco, vcm=vcm)


def deck(bands, vds, vdd, bias):
    vcm = bias["vcm"]
    lines = ["vco tuning curves", ".option method=trap", *inputs()]
    lines += [
        "",
        "* VCM and IBVCO at the bias block's operating point for this temperature and supply",
        f"vvcm vcm 0 {bias['vcm']:.6g}",
        f"ribvco ibvco ibvco_sink {IBVCO_OHM:g}",
        f"iibvco ibvco_sink 0 {bias['ibvco']:.6g}",
        "",
        "xvco vdd 0 en b0 b1 b2 b3 cpo cpob vcm ibvco outp outn todlc_vco",
        "",
        "* one divider input, one buffer input and wiring on each output",
        f"cloadp outp 0 {LOAD_FF:g}f",
        f"cloadn outn 0 {LOAD_FF:g}f",
        "",
        "* Start-up kick across the tank. An .ic at a fixed level would step every AC-coupled",
        "* varactor node once the tank found its own common mode, and that step relaxes through",
        "* the varactor feeds for tens of ns, well past the measurement window.",
        f"ikick xvco.tankn xvco.tankp pulse(0 {KICK:g} 0 10p 10p {KICK_WIDTH:g} 1)",
        "",
        f".save {saved_vectors()}",
        "",
        ".control",
    ]
    saved = saved_vectors()
    for band in bands:
        for k, bit in enumerate(bits(band)):
            lines.append(f"alter vb{k} dc = {bit * vdd:g}")
        for vd in vds:
            lines += [f"alter vcpo dc = {vcm + vd / 2:.6g}",
                      f"alter vcpob dc = {vcm - vd / 2:.6g}",
                      f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
                      f"wrdata {run_name(band, vd)}.txt {saved}",
                      "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------------
def window_mean(t, v):
    """Time-weighted mean of v over the span of t."""
    if t.size < 2 or t[-1] <= t[0]:
        raise BenchError("window_mean: empty window")
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def check_operating_point(table, vdd):
    """Refuse a run whose starting point has a saved node outside the rails."""
    bad = [f"{name} = {table[name][0]:.3f} V" for name in NODES
           if not -RAIL_MARGIN <= table[name][0] <= vdd + RAIL_MARGIN]
    if bad:
        raise BenchError("operating point outside the rails: " + ", ".join(bad[:5]))


def measure_run(table, vdd, start=MEASURE_FROM):
    """Frequency, swing, supply power and device stress of one transient run."""
    check_operating_point(table, vdd)
    t = table["time"]
    keep = t >= start
    if np.count_nonzero(keep) < 10:
        raise BenchError("measure_run: the run ends before the measurement window")
    tankp, tankn = table["tankp"][keep], table["tankn"][keep]
    swing = min(np.ptp(tankp), np.ptp(tankn))
    if swing < MIN_SWING:
        raise BenchError(f"measure_run: tank swing {swing:.3f} V, the oscillator did not start")
    freq = sim.frequency(t[keep], tankp - tankn, 0.0)
    power = vdd * window_mean(t[keep], table["idd"][keep])
    stress = {}
    for group, pairs in PAIRS.items():
        worst = 0.0
        for a, b in pairs:
            va = table[a] if a != "0" else 0.0
            vb = table[b] if b != "0" else 0.0
            worst = max(worst, float(np.max(np.abs(va - vb))))
        stress[group] = worst
    return dict(freq=float(freq), swing=float(swing), power=power, stress=stress)


def load_run(path):
    names = ["tankp", "tankn", "idd"] + NODES
    table = sim.read_table(path, names)
    table["idd"] = -table["idd"]
    table["0"] = np.zeros_like(table["time"])
    return table


def run_at(name, text, wd, vdd, temp=None):
    """Run a deck at the given supply and, where given, temperature.

    A parked group's feed node is held only through its switches, and in the first Newton steps
    of the operating point search a varactor's source can overflow before gmin stepping takes
    over. run_deck passes over such an error and checks every starting point instead.
    """
    title, _, rest = text.partition("\n")
    override = f".param vdd={vdd:g}\n" + (f".temp {temp:g}\n" if temp is not None else "")
    return sim.run_deck(name, f"{title}\n{override}{rest}", wd, rails=vdd)


def run_bias(wd, vdd, temp=None):
    """The bias block's IBVCO and VCM at this supply and temperature.

    The tuning runs take them from sources, because the bias block in every transient adds
    about half again to its CPU time.
    """
    return bias_point(run_at("bias", bias_deck(), wd, vdd, temp), vdd)


def simulate(bands, vds, wd, temp=None, vdd=None):
    """Run every band and control voltage; return {(band, vd): measure_run result}.

    temp and vdd, where given, replace the corner's temperature and supply.
    """
    bands, vds = list(bands), list(vds)
    if not bands or not vds:
        raise BenchError("simulate: no band or no control voltage given")
    vdd = vdd if vdd is not None else sim.corner()["vdd"]
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    for old in wd.glob("b[0-9][0-9]_vd*.txt"):
        old.unlink()
    bias = run_bias(wd, vdd, temp)
    run_at("vco", deck(bands, vds, vdd, bias), wd, vdd, temp)
    return {(band, vd): measure_run(load_run(wd / f"{run_name(band, vd)}.txt"), vdd)
            for band in bands for vd in vds}


def tuning_curve(bands, vds, wd, temp=None, vdd=None):
    """Frequency in Hz of each (band, vd) from the transistor oscillator."""
    return {key: value["freq"] for key, value in simulate(bands, vds, wd, temp, vdd).items()}


# ------------------------------------------------------------------------------------------------
# Band figures
# ------------------------------------------------------------------------------------------------
def band_figures(curve):
    """Range, overlap, spacing, width and half-range chord gain of a table {(band, vd): Hz}."""
    bands = sorted({band for band, _ in curve})
    need = [(band, vd) for band in bands for vd in VDS]
    missing = [key for key in need if key not in curve]
    if missing or len(bands) < 2:
        raise BenchError(f"band_figures: table lacks {missing[:3]} or has fewer than two bands")
    for key in need:
        if not np.isfinite(curve[key]) or curve[key] <= 0:
            raise BenchError(f"band_figures: frequency {curve[key]} at {key}")

    def f(band, vd):
        return curve[(band, vd)]

    widths = {b: f(b, VD_EDGE) - f(b, -VD_EDGE) for b in bands}
    neighbours = list(zip(bands[:-1], bands[1:]))
    overlaps = [(f(low, VD_EDGE) - f(high, -VD_EDGE)) / min(widths[low], widths[high])
                for low, high in neighbours]
    steps = [abs(f(high, 0.0) - f(low, 0.0)) for low, high in neighbours]
    slopes = []
    for b in bands:
        slopes += [(f(b, 0.0) - f(b, -VD_EDGE)) / VD_EDGE, (f(b, VD_EDGE) - f(b, 0.0)) / VD_EDGE]
    if min(slopes) <= 0 or min(widths.values()) <= 0:
        raise BenchError("band_figures: frequency falls as Vd rises, so the tuning sign is wrong")
    return dict(fmin=f(bands[0], -VD_EDGE), fmax=f(bands[-1], VD_EDGE),
                overlap_min=min(overlaps), step_max=max(steps),
                width_min=min(widths.values()), kvco_min=min(slopes), kvco_max=max(slopes))


def search_tolerance(package=LOGIC_PACKAGE, target=TARGET):
    """The band search's tolerance in Hz: COUNT_TOLERANCE counts of target / COUNT_TARGET."""
    package = Path(package)
    if not package.exists():
        raise BenchError(f"missing logic package {package}")
    text = package.read_text()
    values = {}
    for name in ("COUNT_TOLERANCE", "COUNT_TARGET"):
        found = re.findall(rf"localparam\s+int\s+unsigned\s+{name}\s*=\s*(\d+)\s*;", text)
        if len(found) != 1:
            raise BenchError(f"{package}: {name} is defined {len(found)} times")
        values[name] = int(found[0])
    if values["COUNT_TARGET"] == 0:
        raise BenchError(f"{package}: COUNT_TARGET is zero")
    return values["COUNT_TOLERANCE"] * target / values["COUNT_TARGET"]


def search_margin(step_max, tolerance):
    """Tolerance left over half the widest band step, in Hz."""
    if step_max <= 0:
        raise BenchError("search_margin: the band step is not positive")
    return tolerance - step_max / 2


def band_points(curve, band):
    """The (vd, Hz) points of one band, in rising Vd."""
    points = sorted((vd, freq) for (b, vd), freq in curve.items() if b == band)
    if len(points) < 3:
        raise BenchError(f"band_points: band {band} has {len(points)} points")
    return points


def half_width_min(curve):
    """Least of f(+0.4) - f(0) and f(0) - f(-0.4) over every band."""
    bands = sorted({band for band, _ in curve})
    need = [(band, vd) for band in bands for vd in (-VD_EDGE, 0.0, VD_EDGE)]
    missing = [key for key in need if key not in curve]
    if missing or not bands:
        raise BenchError(f"half_width_min: table lacks {missing[:3]} or holds no band")
    return min(min(curve[(b, VD_EDGE)] - curve[(b, 0.0)], curve[(b, 0.0)] - curve[(b, -VD_EDGE)])
               for b in bands)


def lock_bands(curve, target=TARGET):
    """Bands whose range over the control range holds the target."""
    bands = sorted({band for band, _ in curve})
    return [b for b in bands
            if (b, -VD_EDGE) in curve and (b, VD_EDGE) in curve
            and curve[(b, -VD_EDGE)] <= target <= curve[(b, VD_EDGE)]]


def lock_window(curve, band):
    """Lowest and highest frequency at which a band may have to lock, in Hz.

    Below the middle the margin is half the step to the band beneath, above it half the step to
    the band above. An end band takes its one neighbour's step on both sides.
    """
    middles = {b: curve[(b, 0.0)] for b, vd in curve if vd == 0.0}
    if band not in middles:
        raise BenchError(f"lock_window: band {band} has no point at Vd = 0")
    below = middles[band] - middles[band - 1] if band - 1 in middles else None
    above = middles[band + 1] - middles[band] if band + 1 in middles else None
    if below is None and above is None:
        raise BenchError(f"lock_window: band {band} has no neighbour")
    below = above if below is None else below
    above = below if above is None else above
    if below <= 0 or above <= 0:
        raise BenchError(f"lock_window: band middles around {band} do not rise with the code")
    return (middles[band] - below / 2 - COUNT - DRIFT, middles[band] + above / 2 + COUNT + DRIFT)


def kvco_over_window(points, low, high):
    """Least and largest slope, in Hz/V, of the chords whose frequency span meets [low, high]."""
    vds = np.array([vd for vd, _ in points])
    freqs = np.array([freq for _, freq in points])
    if np.any(np.diff(vds) <= 0) or high <= low:
        raise BenchError("kvco_over_window: points out of order or an empty window")
    slopes = np.diff(freqs) / np.diff(vds)
    if np.any(slopes <= 0):
        raise BenchError("kvco_over_window: frequency falls as Vd rises, so the tuning sign is wrong")
    meets = (np.maximum(freqs[:-1], freqs[1:]) >= low) & (np.minimum(freqs[:-1], freqs[1:]) <= high)
    if not np.any(meets):
        raise BenchError("kvco_over_window: no chord meets the window")
    return float(slopes[meets].min()), float(slopes[meets].max())


def lock_figures(curve, target=TARGET, centre=KVCO_CENTRE):
    """Kvco at the lock points of every band that holds the target, and its deviation in %."""
    bands = lock_bands(curve, target)
    if not bands:
        raise BenchError(f"lock_figures: no band holds {target / 1e9:.3f} GHz")
    lows, highs = [], []
    for band in bands:
        low, high = kvco_over_window(band_points(curve, band), *lock_window(curve, band))
        lows.append(low)
        highs.append(high)
    kvco_min, kvco_max = min(lows), max(highs)
    deviation = max(abs(kvco_max - centre), abs(kvco_min - centre)) / centre * 100
    return dict(bands=bands, kvco_min=kvco_min, kvco_max=kvco_max, deviation=deviation)


def write_table(curve, path):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["band", "vd", "f_ghz"])
        for (band, vd) in sorted(curve):
            out.writerow([band, f"{vd:+.2f}", f"{curve[(band, vd)] / 1e9:.6f}"])


def read_tuning_table(path):
    """Read a table written by write_table back into {(band, vd): Hz}."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing tuning table {path}")
    curve = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["band", "vd", "f_ghz"]:
        raise BenchError(f"{path}: no band, vd, f_ghz header")
    for row in rows[1:]:
        try:
            band, vd, freq = int(row[0]), float(row[1]), float(row[2]) * 1e9
        except (ValueError, IndexError):
            raise BenchError(f"{path}: garbled row {row}")
        curve[(band, vd)] = freq
    return curve


# ------------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------------
def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run():
    start = cpu_seconds()
    wd = sim.workdir(BENCH)
    results = simulate(BANDS, VDS, wd)
    curve = {key: value["freq"] for key, value in results.items()}
    bands = band_figures(curve)

    # finer grid on the bands that hold the target
    held = lock_bands(curve)
    if held:
        results.update(simulate(held, LOCK_VDS, wd / "lock"))
        curve = {key: value["freq"] for key, value in results.items()}
    write_table(curve, wd / "tuning.csv")
    lock = lock_figures(curve)

    sim.figure("vco.fmin_ghz", bands["fmin"] / 1e9)
    sim.figure("vco.fmax_ghz", bands["fmax"] / 1e9)
    sim.figure("vco.overlap_min", bands["overlap_min"])
    sim.figure("vco.kvco_min_mhz_v", bands["kvco_min"] / 1e6)
    sim.figure("vco.kvco_max_mhz_v", bands["kvco_max"] / 1e6)
    sim.figure("vco.step_max_mhz", bands["step_max"] / 1e6)
    sim.figure("vco.search_margin_mhz", search_margin(bands["step_max"], search_tolerance()) / 1e6)
    sim.figure("vco.width_min_mhz", bands["width_min"] / 1e6)
    sim.figure("vco.half_width_min_mhz", half_width_min(curve) / 1e6)
    sim.figure("vco.kvco_lock_min_mhz_v", lock["kvco_min"] / 1e6)
    sim.figure("vco.kvco_lock_max_mhz_v", lock["kvco_max"] / 1e6)
    sim.figure("vco.kvco_lock_dev_pct", lock["deviation"])
    sim.figure("vco.lock_band_low", min(lock["bands"]))
    sim.figure("vco.lock_band_high", max(lock["bands"]))
    sim.figure("vco.swing_min_v", min(r["swing"] for r in results.values()))
    sim.figure("vco.vmax_v", max(max(r["stress"].values()) for r in results.values()))
    sim.figure("vco.power_mw", max(r["power"] for r in results.values()) * 1e3)
    sim.figure("vco.cpu_min", (cpu_seconds() - start) / 60)


if __name__ == "__main__":
    sim.main(run)


# ------------------------------------------------------------------------------------------------
# Port gains
# ------------------------------------------------------------------------------------------------
def port_gains(band, vds, wd, step=0.05, vdd=None):
    """Tuning gain of each control port, in Hz per volt, at each Vd of the band.

    Group A tunes on V(CPO) and group B on V(CPOB). Each port is moved alone by step from the
    point VCM +- Vd / 2, so common-mode ripple reaches the tank through the two gains' sum.
    Returns {vd: (gain on CPO, gain on CPOB)}.
    """
    vds = list(vds)
    if not vds or step <= 0:
        raise BenchError("port_gains: no control voltage or no step")
    vdd = vdd if vdd is not None else sim.corner()["vdd"]
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    bias = run_bias(wd, vdd)
    vcm = bias["vcm"]
    saved = saved_vectors()
    cases = {}
    for vd in vds:
        for port, (dp, dn) in (("base", (0.0, 0.0)), ("cpo", (step, 0.0)), ("cpob", (0.0, step))):
            cases[(vd, port)] = (f"port_{run_name(band, vd)}_{port}", vcm + vd / 2 + dp, vcm - vd / 2 + dn)
    runs = []
    for name, cpo, cpob in cases.values():
        runs += [f"alter vcpo dc = {cpo:.6g}", f"alter vcpob dc = {cpob:.6g}",
                 f"tran {STEP:g} {STOP:g} 0 {STEP:g}", f"wrdata {name}.txt {saved}", "destroy all"]
    text = deck([band], [], vdd, bias).replace("quit\n", "\n".join(runs) + "\nquit\n")
    run_at("ports", text, wd, vdd)
    freq = {key: measure_run(load_run(wd / f"{name}.txt"), vdd)["freq"]
            for key, (name, _, _) in cases.items()}
    return gain_table(freq, vds, step)


def gain_table(freq, vds, step):
    """Port gains from {(vd, "base" | "cpo" | "cpob"): Hz}, each port moved alone by step."""
    gains = {}
    for vd in vds:
        try:
            base, up, down = (freq[(vd, port)] for port in ("base", "cpo", "cpob"))
        except KeyError:
            raise BenchError(f"gain_table: a run at Vd = {vd} is missing")
        if not all(np.isfinite(f) and f > 0 for f in (base, up, down)):
            raise BenchError(f"gain_table: no frequency at Vd = {vd}")
        gains[vd] = ((up - base) / step, (down - base) / step)
    return gains
