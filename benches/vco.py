#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# vco.py   LC oscillator tuning curves over every band
# ------------------------------------------------------------------------------------------------
import csv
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
VD_LOCK        = 0.35
VD_NEAR        = 0.05
VDS            = (-VD_EDGE, -VD_LOCK, -VD_NEAR, 0.0, VD_NEAR, VD_LOCK, VD_EDGE)
STEP           = 4e-12
STOP           = 6e-9
MEASURE_FROM   = 4e-9
KICK           = 0.05
CONTROL_OHM    = 10e3
FILTER_CM_PF   = 5
FILTER_DIFF_PF = 2.5
BIT_OHM        = 1e3
IBVCO          = 100e-6
IBVCO_OHM      = 1e3
LOAD_FF        = 80
MIN_SWING      = 0.2

# Node voltages saved for the stress check, and the terminal pairs of every device class that
# sees them. Internal nodes are read through the instance name xvco.
NODES = ["vdd", "cpo", "cpob", "vcm", "ibvco", "outp", "outn", "xvco.tankp", "xvco.tankn",
         "xvco.tap", "xvco.gatep", "xvco.gaten", "xvco.wellp", "xvco.welln", "xvco.biasa",
         "xvco.biasb", "xvco.buftail", "xvco.bank0p", "xvco.bank1p", "xvco.bank2p", "xvco.bank3p",
         "xvco.sw0", "xvco.sw1", "xvco.sw2", "xvco.sw3"]
PAIRS = {
    "core pair":     [("xvco.tankp", "xvco.tankn"), ("xvco.tankp", "0"), ("xvco.tankn", "0")],
    "tail":          [("vdd", "xvco.tap"), ("vdd", "ibvco"), ("ibvco", "xvco.tap")],
    "varactor A":    [("xvco.gatep", "cpo"), ("xvco.gaten", "cpo"), ("xvco.gatep", "0"),
                      ("xvco.gaten", "0"), ("cpo", "0")],
    "varactor B":    [("cpob", "xvco.wellp"), ("cpob", "xvco.welln"), ("xvco.wellp", "0"),
                      ("xvco.welln", "0"), ("cpob", "0")],
    "bank switch":   [(f"xvco.bank{k}p", "0") for k in range(4)]
                     + [(f"xvco.bank{k}p", f"xvco.sw{k}") for k in range(4)],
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


def deck(bands, vds, vdd):
    vcm = vdd / 2
    lines = ["vco tuning curves", ".option method=trap",
             "vdd vdd 0 {vdd}",
             "vcm vcm 0 {vdd/2}",
             "ven en_source 0 {vdd}",
             f"ren en_source en {BIT_OHM:g}"]
    for k in range(4):
        lines += [f"vb{k} b{k}_source 0 0", f"rb{k} b{k}_source b{k} {BIT_OHM:g}"]
    lines += [
        "",
        "* control through the filter's resistance, with its C2 and common-mode capacitors",
        "vcpo cpo_source 0 {vdd/2}",
        f"rcpo cpo_source cpo {CONTROL_OHM:g}",
        "vcpob cpob_source 0 {vdd/2}",
        f"rcpob cpob_source cpob {CONTROL_OHM:g}",
        f"cfilterp cpo 0 {FILTER_CM_PF:g}p",
        f"cfiltern cpob 0 {FILTER_CM_PF:g}p",
        f"cfilter cpo cpob {FILTER_DIFF_PF:g}p",
        "",
        "* bench reference current through a resistor",
        f"ribvco ibvco ibvco_sink {IBVCO_OHM:g}",
        f"iibvco ibvco_sink 0 {IBVCO:g}",
        "",
        "xvco vdd 0 en b0 b1 b2 b3 cpo cpob vcm ibvco outp outn todlc_vco",
        "",
        "* one divider input, one buffer input and wiring on each output",
        f"cloadp outp 0 {LOAD_FF:g}f",
        f"cloadn outn 0 {LOAD_FF:g}f",
        "",
        "* start-up imbalance",
        f".ic v(xvco.tankp)={0.7 + KICK:g} v(xvco.tankn)={0.7 - KICK:g}",
        "",
        ".control",
    ]
    saved = " ".join(["v(xvco.tankp)", "v(xvco.tankn)", "i(vdd)"] + [f"v({n})" for n in NODES])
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


def measure_run(table, vdd, start=MEASURE_FROM):
    """Frequency, swing, supply power and device stress of one transient run."""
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
    text = deck(bands, vds, vdd)
    title, _, rest = text.partition("\n")
    override = f".param vdd={vdd:g}\n" + (f".temp {temp:g}\n" if temp is not None else "")
    sim.run_deck("vco", f"{title}\n{override}{rest}", wd)
    return {(band, vd): measure_run(load_run(wd / f"{run_name(band, vd)}.txt"), vdd)
            for band in bands for vd in vds}


def tuning_curve(bands, vds, wd, temp=None, vdd=None):
    """Frequency in Hz of each (band, vd) from the transistor oscillator."""
    return {key: value["freq"] for key, value in simulate(bands, vds, wd, temp, vdd).items()}


# ------------------------------------------------------------------------------------------------
# Band figures
# ------------------------------------------------------------------------------------------------
def band_figures(curve):
    """Range, overlap, spacing, width and gain of a table {(band, vd): Hz} in the VCO grid."""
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
        slopes += [(f(b, -VD_LOCK) - f(b, -VD_EDGE)) / (VD_EDGE - VD_LOCK),
                   (f(b, VD_NEAR) - f(b, -VD_NEAR)) / (2 * VD_NEAR),
                   (f(b, VD_EDGE) - f(b, VD_LOCK)) / (VD_EDGE - VD_LOCK)]
    if min(slopes) <= 0 or min(widths.values()) <= 0:
        raise BenchError("band_figures: frequency falls as Vd rises, so the tuning sign is wrong")
    return dict(fmin=f(bands[0], -VD_EDGE), fmax=f(bands[-1], VD_EDGE),
                overlap_min=min(overlaps), step_max=max(steps),
                width_min=min(widths.values()), kvco_min=min(slopes), kvco_max=max(slopes))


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
    write_table(curve, wd / "tuning.csv")
    bands = band_figures(curve)

    sim.figure("vco.fmin_ghz", bands["fmin"] / 1e9)
    sim.figure("vco.fmax_ghz", bands["fmax"] / 1e9)
    sim.figure("vco.overlap_min", bands["overlap_min"])
    sim.figure("vco.kvco_min_mhz_v", bands["kvco_min"] / 1e6)
    sim.figure("vco.kvco_max_mhz_v", bands["kvco_max"] / 1e6)
    sim.figure("vco.step_max_mhz", bands["step_max"] / 1e6)
    sim.figure("vco.width_min_mhz", bands["width_min"] / 1e6)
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
    vcm = vdd / 2
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    saved = " ".join(["v(xvco.tankp)", "v(xvco.tankn)", "i(vdd)"] + [f"v({n})" for n in NODES])
    cases = {}
    for vd in vds:
        for port, (dp, dn) in (("base", (0.0, 0.0)), ("cpo", (step, 0.0)), ("cpob", (0.0, step))):
            cases[(vd, port)] = (f"port_{run_name(band, vd)}_{port}", vcm + vd / 2 + dp, vcm - vd / 2 + dn)
    runs = []
    for name, cpo, cpob in cases.values():
        runs += [f"alter vcpo dc = {cpo:.6g}", f"alter vcpob dc = {cpob:.6g}",
                 f"tran {STEP:g} {STOP:g} 0 {STEP:g}", f"wrdata {name}.txt {saved}", "destroy all"]
    text = deck([band], [], vdd).replace("quit\n", "\n".join(runs) + "\nquit\n")
    title, _, rest = text.partition("\n")
    sim.run_deck("ports", f"{title}\n.param vdd={vdd:g}\n{rest}", wd)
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
