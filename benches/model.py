#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# model.py   Block figures at the corner and the loop model
# ------------------------------------------------------------------------------------------------
import fcntl
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias  # noqa: E402
import closedloop as cl  # noqa: E402
import cp  # noqa: E402
import pfd  # noqa: E402
import todlc_sim as sim  # noqa: E402
import vco  # noqa: E402
from todlc_sim import BenchError  # noqa: E402

BENCH = "model"

# ------------------------------------------------------------------------------------------------
# Loop and search
# ------------------------------------------------------------------------------------------------
FREF          = 156.25e6
NDIV          = 32
TARGET        = 5.0e9
ICP_CODE      = 3
VD_EDGE       = 0.4
VD_WINDOW     = 0.35
COUNT_HZ      = NDIV * FREF / 512
PLACEMENTS    = 21
TOLERANCE     = 10e-12
HOLD          = 1.0e-6

# Drift of a held band's middle over temperature and supply, above the drift bench's largest
# (drift.shift_max_mhz, under 22 MHz at every corner and crossing, schematic).
DRIFT_HZ      = 25e6

# ------------------------------------------------------------------------------------------------
# Tuning table
# ------------------------------------------------------------------------------------------------
BANDS         = tuple(range(16))
VD_COARSE     = (-0.9, -0.4, 0.0, 0.4, 0.9)
VD_FINE       = (-0.6, -0.5, -0.3, -0.2, -0.1, 0.1, 0.2, 0.3, 0.5, 0.6)
VD_GRID       = tuple(sorted(set(VD_COARSE) | set(VD_FINE)))
VD_INSIDE     = tuple(vd for vd in VD_GRID if abs(vd) <= VD_EDGE + 1e-9)

# ------------------------------------------------------------------------------------------------
# Pump, detector, divider and filter runs
# ------------------------------------------------------------------------------------------------
HOLD_OHM      = cp.HOLD_OHM
SWEEP_STEPS   = 18
LOCK_CYCLES   = 8
SKIP_CYCLES   = 2
DIV_GHZ       = 5.0
DIV_RELEASE   = 10e-9
DIV_STOP      = 18e-9
AC_START      = 10e3
AC_STOP       = 1e9
FIT_LOW       = 10e3
FIT_HIGH      = 100e6
AC_BAND       = 8
FIT_ERROR     = 0.05

# ------------------------------------------------------------------------------------------------
# Model runner
# ------------------------------------------------------------------------------------------------
RUNNER        = sim.ROOT / "build" / "model" / "obj" / "Vtodlc_model"
RELEASE_PS    = (0, 1600, 3200, 4800)
STEP_PS       = (400, 1200, 2000, 2800)
STEP_STOP_US  = 4
RUNNER_KEYS   = ("startup_us", "settle_us", "band", "vd_lock_v", "locked_us", "pullin_cycles")

SCALARS       = ("fref_hz", "ndiv", "vdd", "vcm", "reset_s", "rz_ohm", "c1_f", "c2_f",
                 "bias_start_s", "preset_s", "div_release_s")
STEP_SCALARS  = SCALARS[:8]


# ------------------------------------------------------------------------------------------------
# Common deck lines
# ------------------------------------------------------------------------------------------------
def vco_load():
    return ["xlvco ibvco ibvco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6"]


def pump_line():
    return "xcp vdd 0 en up upb dn dnb ch chb icp0 icp1 icp2 ibcp vcm cpo cpob todlc_cp"


def held_outputs(vcm):
    return [f"vo  ho  0 {vcm:.4f}", f"ro  ho  cpo {HOLD_OHM}",
            f"vob hob 0 {vcm:.4f}", f"rob hob cpob {HOLD_OHM}"]


def code_bits(code):
    return [(code >> k) & 1 for k in range(3)]


# ------------------------------------------------------------------------------------------------
# Pump current per code and compliance
# ------------------------------------------------------------------------------------------------
# One DC sweep steps through every code and case, point k being code k // 4 and case k % 4 in the
# order of CASES. The iteration limits are low on purpose: a point that does not converge directly
# goes to gmin stepping, which finds it sooner than the default 100 iterations. KLU cuts the sweep
# by about a quarter. The idle nodes of the disabled units float at DC, and without a shunt every
# point took gmin stepping and some landed on a different state of them (UP and DN of code 0 apart
# by 1.6 % at ff). A 100 GOhm shunt on every node fixes them, at 10 pA a volt, and takes a
# quarter of the time. Every point still takes gmin stepping, and a gmin of 10 pS in place of the
# default 1 pS ends it with a third fewer iterations (27987 to 19158 at tt) and moves no current
# by more than 2 nA.
CASES = ("up_ch0", "up_ch1", "dn_ch0", "dn_ch1")


# The pump takes IBCP and VCM from the bias block, so that Icp x Rz follows the corner as in the
# loop. Bias outputs that feed no block here carry the diode loads of their blocks.
def pump_deck(vdd):
    vcm = vdd / 2
    step = vdd / SWEEP_STEPS
    case = "(floor(v(sel)) - 4*floor(v(sel)/4))"
    code = "floor(v(sel)/4)"
    levels = {"up": f"(1 - floor({case}/2))", "dn": f"floor({case}/2)",
              "ch": f"({case} - 2*floor({case}/2))"}
    for k in range(3):
        levels[f"icp{k}"] = f"(floor({code}/{2 ** k}) - 2*floor({code}/{2 ** (k + 1)}))"
    lines = ["model pump currents", "vdd vdd 0 {vdd}", "ven en 0 {vdd}", *vco.bias_lines(), *vco_load(),
             "vsel sel 0 0"]
    for name, level in levels.items():
        lines.append(f"b{name} {name} 0 v = {vdd:g} * {level}")
        if not name.startswith("icp"):
            lines.append(f"b{name}b {name}b 0 v = {vdd:g} * (1 - {level})")
    lines += [*held_outputs(vcm), pump_line(),
              ".options itl1=30 itl2=30 klu rshunt=1e11 gmin=1e-11",
              ".control",
              "dc vsel 0.5 31.5 1", "wrdata pump_codes.txt i(vo) i(vob)",
              f"alter vsel dc = {4 * ICP_CODE + 0.5}",
              f"dc vo 0 {vdd + step / 100:.6f} {step:.6f}", "wrdata compliance_cpo.txt i(vo)",
              f"dc vob 0 {vdd + step / 100:.6f} {step:.6f}", "wrdata compliance_cpob.txt i(vob)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_currents(io, iob):
    """UP and DN current per code into Vd, from the 32 points of every code and case.

    A half raises Vd in one chop phase and lowers it in the other, so each direction is the mean
    of its two cases: UP is half A with CH low and half B with CH high.
    """
    io, iob = np.asarray(io, float), np.asarray(iob, float)
    if io.size != 32 or iob.size != 32:
        raise BenchError("pump run: expected 32 points, four cases of eight codes")
    into_vd = ((io - iob) / 2).reshape(8, 4)
    column = {name: k for k, name in enumerate(CASES)}
    up = (into_vd[:, column["up_ch0"]] + into_vd[:, column["dn_ch1"]]) / 2
    dn = -(into_vd[:, column["dn_ch0"]] + into_vd[:, column["up_ch1"]]) / 2
    if np.any(up <= 0) or np.any(dn <= 0):
        raise BenchError("pump run: a code moves Vd the wrong way")
    if np.any(np.diff(up) <= 0) or np.any(np.diff(dn) <= 0):
        raise BenchError("pump run: a code gives no more current than the one below")
    return {c: float(up[c]) for c in range(8)}, {c: float(dn[c]) for c in range(8)}


def compliance(vout, source, sink, vcm):
    """Pump current as a fraction of its value at VCM, the weaker of source and sink at each VOUT.

    source is the current that the pump drives into a node swept over vout, sink the current that
    it draws from it (both signed as into the bench source).
    """
    vout, source, sink = (np.asarray(x, float) for x in (vout, source, sink))
    if vout.size < 3 or vout.size != source.size or vout.size != sink.size:
        raise BenchError("compliance: fewer than three points or uneven sweeps")
    if np.any(np.diff(vout) <= 0):
        raise BenchError("compliance: the sweep is not ascending")
    at_vcm = [np.interp(vcm, vout, x) for x in (source, sink)]
    if at_vcm[0] <= 0 or at_vcm[1] >= 0:
        raise BenchError("compliance: the pump neither sources nor sinks at VCM")
    fraction = np.minimum(source / at_vcm[0], sink / at_vcm[1])
    return np.clip(fraction, 0.0, None)


# ------------------------------------------------------------------------------------------------
# Detector and pump in lock
# ------------------------------------------------------------------------------------------------
def lock_deck(vdd):
    vcm = vdd / 2
    stop = pfd.FIRST_EDGE + LOCK_CYCLES * pfd.PERIOD
    lines = ["model detector and pump in lock", ".options method=trap trtol=1 klu",
             "vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}", "ven en 0 {vdd}", "vchen chen 0 {vdd}",
             *vco.bias_lines(), *vco_load(),
             *[f"vicp{k} icp{k} 0 {bit * vdd:g}" for k, bit in enumerate(code_bits(ICP_CODE))],
             f"vref sref 0 {pfd.pulse(pfd.FIRST_EDGE, pfd.PERIOD)}",
             f"vdiv sdiv 0 {pfd.pulse(pfd.FIRST_EDGE, pfd.PERIOD)}",
             *pfd.driver("dref", "sref", "ref"), *pfd.driver("ddiv", "sdiv", "div"),
             "xpfd vdd 0 ref div chen up upb dn dnb ch chb todlc_pfd",
             *held_outputs(vcm), pump_line(),
             ".ic v(xpfd.a_y)={vdd} v(xpfd.b_y)={vdd}",
             f".tran {pfd.STEP:g} {stop:g} 0 {pfd.MAX_STEP:g}",
             ".control", "run", "wrdata lock.txt v(ref) v(up) v(dn) v(ch) i(vo) i(vob)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lock_figures(t, ref, up, dn, ch, io, iob, level, skip=SKIP_CYCLES):
    """Reset pulse, and the net charge into Vd per reference cycle in each chop phase.

    Each cycle runs from 1 ns before its REF edge, and its chop phase is the CH level at the edge.
    """
    edges = sim.crossings(t, ref, level, "rise")
    if edges.size < skip + 5:
        raise BenchError("lock run: too few reference edges")
    starts = edges[skip:] - 1e-9
    charge = (cp.cycle_charges(t, io, starts) - cp.cycle_charges(t, iob, starts)) / 2
    phase = np.interp(edges[skip:-1] - 50e-12, t, ch) > level
    residue = {}
    for chop in (0, 1):
        chosen = charge[phase == bool(chop)]
        if chosen.size < 2:
            raise BenchError(f"lock run: fewer than two cycles in chop phase {chop}")
        residue[chop] = float(np.mean(chosen))
    widths = [pfd.pulses(t, v, level, edges[skip] - 1e-9)[1] for v in (up, dn)]
    return float(np.mean(np.concatenate(widths))), residue


# ------------------------------------------------------------------------------------------------
# Filter impedance with its port loads
# ------------------------------------------------------------------------------------------------
def filter_deck(vdd):
    vcm = vdd / 2
    band = [(AC_BAND >> k) & 1 for k in range(4)]
    lines = ["model filter impedance",
             "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vpre preset 0 0", *vco.bias_lines(),
             *[f"vicp{k} icp{k} 0 {bit * vdd:g}" for k, bit in enumerate(code_bits(ICP_CODE))],
             "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
             "vch ch 0 0", "vchb chb 0 {vdd}",
             *[f"vb{k} b{k} 0 {bit * vdd:g}" for k, bit in enumerate(band)],
             f"vpo cpo 0 dc {vcm:.4f} ac 0.5", f"vpob cpob 0 dc {vcm:.4f} ac 0.5 180",
             pump_line(),
             "xlf 0 cpo cpob vcm preset todlc_lf",
             "xvco vdd 0 en b0 b1 b2 b3 cpo cpob vcm ibvco outp outn todlc_vco",
             f"cloadp outp 0 {vco.LOAD_FF:g}f", f"cloadn outn 0 {vco.LOAD_FF:g}f",
             ".options itl1=300",
             ".control", *sim.op_lines(), f"ac dec 20 {AC_START:g} {AC_STOP:g}",
             "let yd = (i(vpob) - i(vpo)) / 2", "wrdata filter_ac.txt yd",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_admittance(rz, c1, c2, freq):
    s = 2j * np.pi * np.asarray(freq, float)
    return s * c2 + 1 / (rz + 1 / (s * c1))


def fit_filter(freq, admittance, low=FIT_LOW, high=FIT_HIGH):
    """Rz, C1 and C2 of the differential admittance Y = sC2 + 1/(Rz + 1/sC1).

    The start is read from the asymptotes (C1 + C2 at the lowest frequency, C2 and 1/Rz at the
    highest), then damped Gauss-Newton steps on the logarithms minimise the relative error.
    Returns (rz, c1, c2, worst relative error).
    """
    freq = np.asarray(freq, float)
    y = np.asarray(admittance, complex)
    if freq.size != y.size:
        raise BenchError("fit_filter: frequency and admittance differ in length")
    keep = (freq >= low) & (freq <= high)
    if np.count_nonzero(keep) < 8:
        raise BenchError("fit_filter: fewer than eight points in the fitting range")
    freq, y = freq[keep], y[keep]
    w = 2 * np.pi * freq
    if np.any(y.imag <= 0) or y[-1].real <= 0:
        raise BenchError("fit_filter: the admittance is not that of an RC filter")
    total, c2 = y.imag[0] / w[0], y.imag[-1] / w[-1]
    if total <= c2:
        raise BenchError("fit_filter: no series RC branch in the admittance")

    def residual(x):
        r = filter_admittance(*np.exp(x), freq) / y - 1
        return np.concatenate([r.real, r.imag])

    x = np.log([1 / y[-1].real, total - c2, c2])
    damping = 1e-3
    for _ in range(100):
        r = residual(x)
        jacobian = np.column_stack([(residual(x + d) - r) / 1e-6 for d in np.eye(3) * 1e-6])
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ r)
        if np.sum(residual(x + step) ** 2) < np.sum(r ** 2):
            x, damping = x + step, damping / 3
        else:
            damping *= 10
    rz, c1, c2 = np.exp(x)
    error = float(np.max(np.abs(filter_admittance(rz, c1, c2, freq) / y - 1)))
    return float(rz), float(c1), float(c2), error


# ------------------------------------------------------------------------------------------------
# Divider release
# ------------------------------------------------------------------------------------------------
def netlist_text(wd):
    """The block netlists of a run, with the files that it includes read in."""
    text = sim.cells_path(wd).read_text()
    included = re.findall(r"^\s*\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    return "\n".join([text] + [Path(f).read_text() for f in included if Path(f).is_file()])


def subcircuit_ports(text, name):
    m = re.search(rf"^\s*\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not m:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return [p.upper() for p in m.group(1).split() if "=" not in p]


def release_deck(vdd):
    period = 1e-9 / DIV_GHZ
    edge = 40e-12
    swing = 0.4
    return f"""model divider release
.include benches/bench_cells.spice
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdd 0 en vcm ibcp ibvco ibdiv1 ibdiv2 ibout todlc_bias
xlvco ibvco ibvco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xlcp  ibcp  ibcp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlout ibout ibout 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
vsrcp srcp 0 pulse({{vdd-{swing}}} {{vdd}} 0 {edge:g} {edge:g} {period / 2 - edge:.4g} {period:.4g})
vsrcn srcn 0 pulse({{vdd}} {{vdd-{swing}}} 0 {edge:g} {edge:g} {period / 2 - edge:.4g} {period:.4g})
rsrcp srcp inp 500
rsrcn srcn inn 500
cin5p inp 0 30f
cin5n inn 0 30f
vhold sh 0 pwl(0 {{vdd}} {DIV_RELEASE:g} {{vdd}} {DIV_RELEASE + 50e-12:g} 0)
rhold sh holdin 50
xhold holdin hold vdd 0 bench_buffer
xdiv1 vdd 0 inp inn ibdiv1 o1p o1n todlc_cmldiv
xdiv2 vdd 0 o1p o1n ibdiv2 o2p o2n todlc_cmldiv
xdiv8 vdd 0 o2p o2n hold div todlc_tspcdiv8
cin2p o1p 0 30f
cin2n o1n 0 30f
cpfd  div 0 35f
.tran {period / 50:.3g} {DIV_STOP:g}
.control
run
wrdata release.txt v(hold) v(div)
.endc
.end
"""


def release_delay(t, hold, div, level):
    """HOLD falling edge to the first DIV rising edge after it; DIV must stay low while held."""
    falls = sim.crossings(t, hold, level, "fall")
    if falls.size != 1:
        raise BenchError("release run: HOLD does not fall exactly once")
    held = (t > 0.5 * falls[0]) & (t < falls[0])
    if np.any(np.asarray(div)[held] > level):
        raise BenchError("release run: DIV is high while the divider is held")
    rises = sim.crossings(t, div, level, "rise")
    rises = rises[rises > falls[0]]
    if rises.size == 0:
        raise BenchError("release run: no DIV edge after HOLD falls")
    return float(rises[0] - falls[0])


# ------------------------------------------------------------------------------------------------
# Tuning table
# ------------------------------------------------------------------------------------------------
def tuning_table(wd, vdd):
    """Every band from rail to rail, filled in where a loop figure reads it.

    Every band gets its rails and Vd = 0, which is all that the band search reads. The bands that
    hold the target get the points inside the control range, and then the outer points that the
    fit of a lock point reads. The bands that the model's search picks get the whole grid later,
    in measure().
    """
    folder = Path(wd) / "tuning"
    table = vco.tuning_curve(BANDS, [-vdd, 0.0, vdd], folder)
    add_edge_points(table, vdd, folder)
    held = held_bands(table)
    fill(table, {band: VD_INSIDE for band in held}, folder)
    for _ in VD_GRID:
        wanted = fit_points(table, held, vdd)
        if all((band, vd) in table for band, vds in wanted.items() for vd in vds):
            return table
        fill(table, wanted, folder)
    raise BenchError("the tuning table still lacks points that a lock point's fit reads")


def add_edge_points(table, vdd, folder, target=TARGET):
    """Simulate the edge of the control range on the target's side of the bands that may hold it.

    Each side of the target is taken band by band outward from it, and ends at the first band
    whose rails or edge miss the target. The bands differ only in bank capacitance, so at any Vd
    a band further out lies further from the target, and the edges found must keep that order.
    """
    middles = {}
    for band in sorted({b for b, _ in table}):
        try:
            low, middle, high = (table[(band, vd)] for vd in (-vdd, 0.0, vdd))
        except KeyError:
            raise BenchError(f"band {band} lacks a rail or Vd = 0")
        if not low < middle < high:
            raise BenchError(f"band {band}: frequency does not rise with Vd")
        middles[band] = middle

    below = sorted((b for b in middles if middles[b] < target), key=middles.get, reverse=True)
    above = sorted((b for b in middles if middles[b] >= target), key=middles.get)
    for side, edge in ((below, VD_EDGE), (above, -VD_EDGE)):
        previous = None
        for band in side:
            if not table[(band, -vdd)] <= target <= table[(band, vdd)]:
                break
            fill(table, {band: [edge]}, folder)
            freq = table[(band, edge)]
            if previous is not None and (previous - freq) * edge < 0:
                raise BenchError(f"band {band}: its edge at {edge:+.2f} V is out of band order")
            previous = freq
            if (freq - target) * edge < 0:
                break
    return table


def fit_points(table, bands, vdd, target=TARGET):
    """Grid points {band: [vd]} that lock_gain reads at every placement and at the target.

    A fit reads the four grid points nearest its first guess, which interpolates between the two
    points that bracket the frequency. Where the table's bracket still spans grid points, the one
    nearest Vd = 0 is asked for instead, so that a guess on a long chord to the rail does not ask
    for points that the fit will not read. The caller asks again until the table holds them all.
    """
    grid = np.array(sorted(set(VD_GRID) | {-vdd, vdd}))
    wanted = {}
    for band in bands:
        vds, freqs = band_points(table, band)
        if np.any(np.diff(freqs) <= 0):
            raise BenchError(f"band {band}: frequency does not rise with Vd")
        chosen = set()
        for freq in [*placements(table, band), target]:
            above = int(np.clip(np.searchsorted(freqs, freq), 1, freqs.size - 1))
            between = grid[(grid > vds[above - 1] + 1e-9) & (grid < vds[above] - 1e-9)]
            if between.size:
                chosen.add(float(between[np.argmin(np.abs(between))]))
            else:
                guess = float(np.interp(freq, freqs, vds))
                chosen.update(grid[np.argsort(np.abs(grid - guess), kind="stable")[:4]].tolist())
        wanted[band] = sorted(chosen)
    return wanted


def fill(table, points, folder):
    """Add the points {band: [vd]} that the table lacks, one run for each set of gaps."""
    gaps = {}
    for band, vds in points.items():
        missing = tuple(sorted(vd for vd in vds if (band, vd) not in table))
        if missing:
            gaps.setdefault(missing, []).append(band)
    for missing, bands in gaps.items():
        table.update(vco.tuning_curve(bands, missing, folder))
    return table


def band_points(table, band):
    vds = np.array(sorted(v for b, v in table if b == band))
    if vds.size < 4:
        raise BenchError(f"band {band} has {vds.size} tuning points")
    return vds, np.array([table[(band, v)] for v in vds])


def held_bands(table, target=TARGET):
    """Bands that reach the target inside the control range."""
    bands = []
    for band in sorted({b for b, _ in table}):
        inside = {vd: freq for (b, vd), freq in table.items() if b == band and abs(vd) <= VD_EDGE + 1e-9}
        if inside and min(inside.values()) <= target <= max(inside.values()):
            bands.append(band)
    if not bands:
        raise BenchError(f"no band reaches {target / 1e9:.3f} GHz inside the control range")
    return bands


def lock_gain(table, band, freq):
    """Vd at which a band reaches freq, and the local slope of its table there.

    A cubic through the four table points nearest the lock point gives both, so the slope
    follows the table wherever the point lies, inside the control range or beyond it.
    """
    vds, freqs = band_points(table, band)
    if np.any(np.diff(freqs) <= 0):
        raise BenchError(f"band {band}: frequency does not rise with Vd")
    if not freqs[0] <= freq <= freqs[-1]:
        raise BenchError(f"band {band} does not reach {freq / 1e9:.4f} GHz between the rails")
    guess = float(np.interp(freq, freqs, vds))
    nearest = np.sort(np.argsort(np.abs(vds - guess), kind="stable")[:4])
    local = np.polyfit(vds[nearest], freqs[nearest] - freq, 3)
    low, high = vds[nearest[0]], vds[nearest[-1]]
    roots = [r.real for r in np.roots(local) if abs(r.imag) < 1e-9 and low <= r.real <= high]
    if not roots:
        raise BenchError(f"band {band}: no lock point near {guess:+.3f} V")
    vd = min(roots, key=lambda r: abs(r - guess))
    slope = float(np.polyval(np.polyder(local), vd))
    if slope <= 0:
        raise BenchError(f"band {band}: the local gain at {vd:+.3f} V is not positive")
    return float(vd), slope


def placements(table, band, count=PLACEMENTS):
    """Frequencies at which the band may have to lock: over its search range, plus the drift.

    The search keeps a band while the target lies within half the step to each neighbour and one
    count more, and the drift moves the lock point further either way.
    """
    if (band, 0.0) not in table:
        raise BenchError(f"band {band} has no point at Vd = 0")
    middle = table[(band, 0.0)]
    below = middle - table[(band - 1, 0.0)] if (band - 1, 0.0) in table else None
    above = table[(band + 1, 0.0)] - middle if (band + 1, 0.0) in table else None
    below = above if below is None else below
    above = below if above is None else above
    if below is None or below <= 0 or above <= 0:
        raise BenchError(f"band {band}: no rising step to a neighbour")
    low = middle - below / 2 - COUNT_HZ - DRIFT_HZ
    high = middle + above / 2 + COUNT_HZ + DRIFT_HZ
    return np.linspace(low, high, count)


# ------------------------------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------------------------------
def open_loop(freq, icp, kvco, rz, c1, c2, ndiv=NDIV, delay=0.0):
    """Loop gain: Icp/2pi A/rad, the filter's impedance, 2pi Kvco/s and 1/N, with a delay."""
    s = 2j * np.pi * np.asarray(freq, float)
    impedance = (1 + s * rz * c1) / (s * (c1 + c2) * (1 + s * rz * c1 * c2 / (c1 + c2)))
    return icp * kvco * impedance / (ndiv * s) * np.exp(-s * delay)


def loop_figures(icp, kvco, rz, c1, c2, ndiv=NDIV, delay=0.0):
    """Closed-loop -3 dB bandwidth of the jitter transfer in Hz and the phase margin in degrees.

    The margin is taken from the phase of the loop's factors at the crossover, which starts at
    -180 degrees for the two integrators.
    """
    if min(icp, kvco, rz, c1) <= 0 or c2 < 0:
        raise BenchError("loop_figures: a loop parameter is not positive")
    grid = np.logspace(2, 10, 1601)
    gain = open_loop(grid, icp, kvco, rz, c1, c2, ndiv, delay)

    def first_below(values, level):
        k = np.nonzero(values < level)[0]
        if k.size == 0 or k[0] == 0:
            raise BenchError("loop_figures: no crossing inside 100 Hz to 10 GHz")
        return k[0]

    def refine(function, level, k):
        low, high = np.log10(grid[k - 1]), np.log10(grid[k])
        for _ in range(60):
            mid = (low + high) / 2
            if function(10 ** mid) < level:
                high = mid
            else:
                low = mid
        return 10 ** ((low + high) / 2)

    def magnitude(f):
        return float(np.abs(open_loop(f, icp, kvco, rz, c1, c2, ndiv, delay)))

    def closed(f):
        g = open_loop(f, icp, kvco, rz, c1, c2, ndiv, delay)
        return float(np.abs(g / (1 + g)))

    crossover = refine(magnitude, 1.0, first_below(np.abs(gain), 1.0))
    w = 2 * np.pi * crossover
    pole = rz * c1 * c2 / (c1 + c2)
    margin = np.degrees(np.arctan(w * rz * c1) - np.arctan(w * pole) - w * delay)
    bandwidth = refine(closed, 1 / np.sqrt(2), first_below(np.abs(gain / (1 + gain)), 1 / np.sqrt(2)))
    return float(bandwidth), float(margin)


def sweep_loop(params, table, bands, icp):
    """Bandwidth and margin at every placement of every band; returns a list of dicts."""
    points = []
    for band in bands:
        for freq in placements(table, band):
            vd, kvco = lock_gain(table, band, freq)
            bandwidth, margin = loop_figures(icp, kvco, params["rz_ohm"], params["c1_f"],
                                             params["c2_f"], params["ndiv"],
                                             delay=0.5 / params["fref_hz"])
            points.append(dict(band=band, freq=freq, vd=vd, kvco=kvco, bandwidth=bandwidth,
                               margin=margin))
    return points


def code_figures(params, bands, codes=range(8)):
    """Least and greatest bandwidth and least margin at each pump code, with the fixed filter."""
    figures = {}
    for code in codes:
        if code not in params["icp_up"] or code not in params["icp_dn"]:
            raise BenchError(f"code_figures: no pump current at code {code}")
        icp = (params["icp_up"][code] + params["icp_dn"][code]) / 2
        figures[code] = worst(sweep_loop(params, params["tune"], bands, icp))
    return figures


def worst(points):
    """Least and greatest bandwidth and least margin over the placements."""
    if not points:
        raise BenchError("worst: no placement")
    return (min(p["bandwidth"] for p in points), max(p["bandwidth"] for p in points),
            min(p["margin"] for p in points))


# ------------------------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------------------------
def write_parameters(params, path, title, scalars=SCALARS):
    lines = [f"# {title}"]
    for key in scalars:
        lines.append(f"{key:<14}{params[key]:.9g}")
    for key in ("icp_up", "icp_dn"):
        for code in range(8):
            lines.append(f"{key:<14}{code:<4d}{params[key][code]:.6e}")
    for vout, fraction in params["compliance"]:
        lines.append(f"{'compliance':<14}{vout:<8.4f}{fraction:.6f}")
    for chop in (0, 1):
        lines.append(f"{'residue':<14}{chop:<4d}{params['residue'][chop]:.6e}")
    for (band, vd), freq in sorted(params["tune"].items()):
        lines.append(f"{'tune':<14}{band:<4d}{vd:<+9.4f}{freq:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Read a parameter file, with the checks that the model makes when it loads one."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing parameter file {path}")
    params = {"icp_up": {}, "icp_dn": {}, "compliance": [], "residue": {}, "tune": {}}
    widths = {"icp_up": 2, "icp_dn": 2, "compliance": 2, "residue": 2, "tune": 3}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        key, fields = line[0], line[1:]
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsable number in '{raw}'")
        if not all(np.isfinite(values)):
            raise BenchError(f"{path}:{number}: value not finite")
        if key in SCALARS:
            if len(values) != 1 or key in params:
                raise BenchError(f"{path}:{number}: {key} needs one value, given once")
            params[key] = values[0]
        elif key in widths:
            if len(values) != widths[key]:
                raise BenchError(f"{path}:{number}: {key} needs {widths[key]} values")
            if key == "compliance":
                params[key].append(tuple(values))
            elif key == "tune":
                params[key][(int(values[0]), values[1])] = values[2]
            else:
                params[key][int(values[0])] = values[1]
        else:
            raise BenchError(f"{path}:{number}: unknown key {key}")
    missing = [k for k in SCALARS if k not in params]
    if missing:
        raise BenchError(f"{path}: missing {missing[0]}")
    for key in ("icp_up", "icp_dn"):
        if sorted(params[key]) != list(range(8)):
            raise BenchError(f"{path}: {key} needs codes 0 to 7 once each")
    if sorted(params["residue"]) != [0, 1]:
        raise BenchError(f"{path}: residue needs chop phases 0 and 1")
    vout = [v for v, _ in params["compliance"]]
    vdd = params["vdd"]
    if len(vout) < 3 or np.any(np.diff(vout) <= 0) or vout[0] > 1e-3 or vout[-1] < vdd - 1e-3:
        raise BenchError(f"{path}: compliance needs three or more ascending points from rail to rail")
    bands = sorted({b for b, _ in params["tune"]})
    if bands != list(range(16)):
        raise BenchError(f"{path}: tune needs every band 0 to 15")
    for band in bands:
        vds = sorted(v for b, v in params["tune"] if b == band)
        if vds[0] > -vdd + 1e-3 or vds[-1] < vdd - 1e-3:
            raise BenchError(f"{path}: band {band} does not span the rails")
    return params


# ------------------------------------------------------------------------------------------------
# Model runner
# ------------------------------------------------------------------------------------------------
def build_runner():
    # Benches at several corners run at once and share the runner. The lock lets the first one
    # build it, and the others then find it current instead of writing the same objects.
    lock_path = RUNNER.parent.parent / "runner.lock"
    lock_path.parent.mkdir(parents=True, exist_ok=True)
    with open(lock_path, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        proc = subprocess.run(["make", "-s", "-C", str(sim.ROOT), "model-sim"],
                              capture_output=True, text=True)
    if proc.returncode != 0 or not RUNNER.exists():
        raise BenchError(f"make model-sim failed: {(proc.stdout + proc.stderr)[-400:]}")
    return RUNNER


def run_model(runner, params_path, *options):
    """Run the model once; return its printed text. A non-zero exit is an error."""
    command = [str(runner), f"+params={params_path}", *options]
    proc = subprocess.run(command, capture_output=True, text=True)
    if proc.returncode != 0:
        text = (proc.stdout + proc.stderr).strip()
        raise BenchError(f"model run {' '.join(options)} exited {proc.returncode}: {text[-300:]}")
    return proc.stdout


def runner_figures(text):
    """The startup run's printed figures as a dict; every one must be there."""
    out = {}
    for key in RUNNER_KEYS:
        m = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)(?=[\s,]|$)", text)
        if not m:
            raise BenchError(f"the model printed no {key}")
        try:
            out[key] = float(m.group(1))
        except ValueError:
            raise BenchError(f"the model printed a garbled {key}")
    return out


def read_trace(path):
    """A step run's trace: one 'time_s error_s' line a REF edge."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing model trace {path}")
    try:
        data = np.loadtxt(path, ndmin=2, comments="#")
    except ValueError as exc:
        raise BenchError(f"garbled model trace {path}: {exc}")
    if data.shape[1] != 2 or data.shape[0] < 4 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected two finite columns and four or more lines")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not rise")
    return data[:, 0], data[:, 1]


def startup_runs():
    """Options of each start-up run: the measured release, then release phases over a period."""
    return [[]] + [[f"+release_phase_ps={phase}"] for phase in RELEASE_PS]


def startup_run(runner, params_path, options):
    return runner_figures(run_model(runner, params_path, "+run=startup", f"+target_hz={TARGET:g}",
                                    *options))


def longest_pullin(runs):
    """The start-up run with the most CKL cycles of pull-in, as (cycles, run, band)."""
    if not runs:
        raise BenchError("no start-up run gave a pull-in")
    return max(runs, key=lambda run: run[0])


def searched_bands(params, wd):
    """Bands that the model's start-up runs lock in, on the tuning table measured so far.

    The search reads each band at Vd = 0 alone, which the table already holds, so the final runs
    pick the same bands once the table is complete.
    """
    path = Path(wd) / "search_params.txt"
    write_parameters(params, path,
                     "model parameters for the band search, written by benches/model.py")
    runner = build_runner()
    return sorted({int(startup_run(runner, path, options)["band"]) for options in startup_runs()})


def step_run(runner, params_path, band, vd0, step_ps, stop_us, trace):
    run_model(runner, params_path, "+run=step", f"+band={band}", f"+vd0={vd0:.4f}",
              f"+step_ps={step_ps:g}", f"+stop_us={stop_us:g}", f"+trace={trace}")
    return read_trace(trace)


def step_settle(times, errors):
    """Settling time of a step run in microseconds, 99 when it does not hold for HOLD."""
    settle, _ = cl.settle_time(times, errors, TOLERANCE, HOLD)
    return settle if settle == 99.0 else (settle - times[0]) * 1e6


# ------------------------------------------------------------------------------------------------
# Measurement at the corner
# ------------------------------------------------------------------------------------------------
def measure_pump(wd, vdd):
    """UP and DN current per code, and the compliance table."""
    wd = Path(wd)
    sim.run_deck("pump", pump_deck(vdd), wd)
    codes = sim.read_table(wd / "pump_codes.txt", ["io", "iob"])
    if not np.allclose(codes["time"], np.arange(32) + 0.5):
        raise BenchError("pump run: the code sweep is not the 32 expected points")
    up, dn = pump_currents(codes["io"], codes["iob"])
    source = sim.read_table(wd / "compliance_cpo.txt", ["i"])
    sink = sim.read_table(wd / "compliance_cpob.txt", ["i"])
    if not np.array_equal(source["time"], sink["time"]):
        raise BenchError("the compliance sweeps differ")
    if source["time"].size != SWEEP_STEPS + 1 or abs(source["time"][-1] - vdd) > 1e-6:
        raise BenchError("the compliance sweep does not end at VDD")
    fraction = compliance(source["time"], source["i"], sink["i"], vdd / 2)
    return dict(icp_up=up, icp_dn=dn, compliance=list(zip(source["time"].tolist(), fraction.tolist())))


def measure_lock(wd, vdd):
    """Reset pulse and residue per chop phase, detector and pump with aligned inputs."""
    sim.run_deck("lock", lock_deck(vdd), wd)
    w = sim.read_table(Path(wd) / "lock.txt", ["ref", "up", "dn", "ch", "io", "iob"])
    reset, residue = lock_figures(w["time"], w["ref"], w["up"], w["dn"], w["ch"], w["io"], w["iob"],
                                  vdd / 2)
    return dict(reset_s=reset, residue=residue)


def measure_filter(wd, vdd):
    """Rz, C1 and C2 fitted to the filter's AC run with the pump and oscillator on its ports."""
    sim.run_deck("filter", filter_deck(vdd), wd, rails=vdd)
    path = Path(wd) / "filter_ac.txt"
    try:
        ac = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise BenchError(f"{path}: {exc}")
    if ac.shape[1] != 3:
        raise BenchError(f"{path}: expected frequency, real and imaginary columns")
    rz, c1, c2, error = fit_filter(ac[:, 0], ac[:, 1] + 1j * ac[:, 2])
    if error > FIT_ERROR:
        raise BenchError(f"the filter fit misses its AC run by {error * 100:.1f} %")
    return dict(rz_ohm=rz, c1_f=c1, c2_f=c2)


def measure_bias(wd, vdd):
    """Bias settled after EN, its VCM, and the worst filter preset time, with the bias bench's decks."""
    wd = Path(wd)
    sim.run_deck("start_enable", bias.start_deck("enable", vdd), wd)
    waves = sim.read_table(wd / "start_enable.txt", bias.SIGNALS)
    start = bias.start_time(waves["time"], waves, bias.ENABLE_AT + bias.EDGE / 2, vdd)[0]
    vcm = float(np.mean(waves["vcm"][waves["time"] >= waves["time"][-1] - bias.FINAL_WINDOW]))
    presets = []
    for case in ("diff", "high", "low"):
        sim.run_deck(f"preset_{case}", bias.preset_deck(case, vdd), wd)
        waves = sim.read_table(wd / f"preset_{case}.txt", ["pre", "vcm", "cpo", "cpob", "zp", "zn"])
        rise = sim.crossings(waves["time"], waves["pre"], vdd / 2, "rise")
        if rise.size != 1:
            raise BenchError(f"preset_{case}: PRESET did not rise once")
        nodes = [waves[n] for n in ("cpo", "cpob", "zp", "zn")]
        presets.append(bias.preset_time(waves["time"], nodes, waves["vcm"], rise[0]))
    if max(start, *presets) >= bias.NEVER:
        raise BenchError("the bias or the filter preset never settles")
    return dict(bias_start_s=start, preset_s=max(presets), vcm=vcm)


def measure_release(wd, vdd):
    """HOLD falling to the first DIV rising edge, with the CML chain running at 5 GHz."""
    if "HOLD" not in subcircuit_ports(netlist_text(wd), "todlc_tspcdiv8"):
        raise BenchError("todlc_tspcdiv8 has no HOLD input, so its release cannot be measured")
    sim.run_deck("release", release_deck(vdd), wd)
    waves = sim.read_table(Path(wd) / "release.txt", ["hold", "div"])
    return dict(div_release_s=release_delay(waves["time"], waves["hold"], waves["div"], vdd / 2))


def measure(wd):
    """Every block figure that the model takes, simulated at the corner; returns the parameters."""
    vdd = sim.corner()["vdd"]
    Path(wd).mkdir(parents=True, exist_ok=True)
    params = dict(fref_hz=FREF, ndiv=NDIV, vdd=vdd, vcm=vdd / 2)
    for part in (measure_release, measure_pump, measure_lock, measure_filter, measure_bias):
        params.update(part(wd, vdd))
    params["tune"] = tuning_table(wd, vdd)

    # whole grid for the bands that the start-up runs lock in
    searched = {band: VD_GRID for band in searched_bands(params, wd)}
    fill(params["tune"], searched, Path(wd) / "tuning")
    return params


def measure_step(wd, band, known=None):
    """The parameters of a step run on one band: the loop's blocks and that band's tuning.

    The band gets the points that tuning_table gives a detailed band inside the control range,
    where a step from a lock point stays, and one at each rail. Points in known, taken on this
    corner's oscillator by the caller, are not simulated again.
    """
    vdd = sim.corner()["vdd"]
    Path(wd).mkdir(parents=True, exist_ok=True)
    params = dict(fref_hz=FREF, ndiv=NDIV, vdd=vdd, vcm=vdd / 2)
    for part in (measure_pump, measure_lock, measure_filter):
        params.update(part(wd, vdd))

    # band tuning
    inside = {vd for vd in set(VD_COARSE) | set(VD_FINE) if abs(vd) <= VD_EDGE + 1e-9}
    wanted = sorted(inside | {-vdd, vdd})
    table = {(b, vd): freq for (b, vd), freq in (known or {}).items() if b == band and vd in wanted}
    params["tune"] = fill(table, {band: wanted}, Path(wd) / "tuning")
    return params


# ------------------------------------------------------------------------------------------------
# Logic bench's figures
# ------------------------------------------------------------------------------------------------
# The logic bench runs its cases on tests/cases/model_params_CORNER.txt, which make logic-params
# copies from this bench. The sign-off row logic_figures holds the largest gap between a loop
# figure there and this run's at 10 % of the file's figure, below the corner-to-corner spread of
# Kvco, the MIM and the pump current, so that each file still describes its own corner. The
# static phase error is near zero at ff, so its gap is taken as a share of the specification's
# 15 ps instead.
LOGIC_CASES   = sim.ROOT / "tests" / "cases"
LOGIC_CORNERS = ("tt", "ss", "ff")
SPE_LIMIT     = 15e-12


def logic_figures(params):
    """Icp at the reset code, Kvco at the held bands' lock points, the filter and the static error."""
    icp = (params["icp_up"][ICP_CODE] + params["icp_dn"][ICP_CODE]) / 2
    gains = [lock_gain(params["tune"], band, TARGET)[1] for band in held_bands(params["tune"])]
    return dict(icp_a=icp, kvco_min_hz_v=min(gains), kvco_max_hz_v=max(gains),
                rz_ohm=params["rz_ohm"], c1_f=params["c1_f"], c2_f=params["c2_f"],
                spe_s=abs(params["residue"][0] + params["residue"][1]) / 2 / icp)


def compare_logic_figures(params, corner, cases=LOGIC_CASES):
    """Largest gap, in percent, between this run's loop figures and the logic bench's file at this
    corner; each gap is a share of the file's own figure, the static phase error's of SPE_LIMIT."""
    if corner not in LOGIC_CORNERS:
        print(f"logic bench figures not compared: the logic bench has no file for {corner}")
        return None
    path = Path(cases) / f"model_params_{corner}.txt"
    try:
        theirs = logic_figures(read_parameters(path))
        ours = logic_figures(params)
    except (BenchError, KeyError) as exc:
        raise BenchError(f"logic bench figures: {exc}")
    gaps = {}
    for key, value in ours.items():
        base = SPE_LIMIT if key == "spe_s" else abs(theirs[key])
        if not base > 0:
            raise BenchError(f"logic bench figures: {key} is zero in {path.name}")
        gaps[key] = 100.0 * abs(value - theirs[key]) / base
    worst = max(gaps, key=gaps.get)
    print(f"logic bench figures in {path.name}: largest gap {gaps[worst]:.3g} % in {worst} "
          f"(make logic-params makes the files again)")
    return gaps[worst]


def run():
    wd = sim.workdir(BENCH)
    params_path = wd / "model_params.txt"
    c = sim.corner()
    write_parameters(measure(wd), params_path,
                     f"model parameters at corner {c['name']}, written by benches/model.py")
    params = read_parameters(params_path)
    icp = (params["icp_up"][ICP_CODE] + params["icp_dn"][ICP_CODE]) / 2

    # linear loop
    bands = held_bands(params["tune"])
    points = sweep_loop(params, params["tune"], bands, icp)
    bw_min, bw_max, pm_min = worst(points)

    # model runs
    runner = build_runner()
    settles, startups, pullins = [], [], []
    for options in startup_runs():
        figures = startup_run(runner, params_path, options)
        band = int(figures["band"])
        if any((band, vd) not in params["tune"] for vd in VD_GRID):
            raise BenchError(f"the model locked in band {band}, which its search runs did not pick")
        settles.append(figures["settle_us"])
        startups.append(figures["startup_us"])
        pullins.append((figures["pullin_cycles"], " ".join(options) or "measured release", band))
    for vd0 in (-VD_WINDOW, VD_WINDOW):
        for step in STEP_PS:
            trace = wd / f"step_{round(vd0 * 100):+d}_{step:+d}.txt"
            times, errors = step_run(runner, params_path, band, vd0, step, STEP_STOP_US, trace)
            settles.append(step_settle(times, errors))

    sim.figure("model.icp_ua", icp * 1e6)
    sim.figure("model.rz_kohm", params["rz_ohm"] / 1e3)
    sim.figure("model.c1_pf", params["c1_f"] * 1e12)
    sim.figure("model.c2_pf", params["c2_f"] * 1e12)
    sim.figure("model.reset_ps", params["reset_s"] * 1e12)
    sim.figure("model.residue_fc", max(abs(q) for q in params["residue"].values()) * 1e15)
    sim.figure("model.release_ns", params["div_release_s"] * 1e9)
    sim.figure("model.kvco_min_mhz_v", min(p["kvco"] for p in points) / 1e6)
    sim.figure("model.kvco_max_mhz_v", max(p["kvco"] for p in points) / 1e6)
    sim.figure("model.vd_lock_max_v", max(abs(p["vd"]) for p in points))
    sim.figure("model.bands", len(bands))
    sim.figure("model.bw_min_mhz", bw_min / 1e6)
    sim.figure("model.bw_max_mhz", bw_max / 1e6)
    sim.figure("model.pm_min_deg", pm_min)
    for code, (low, high, margin) in code_figures(params, bands).items():
        sim.figure(f"model.bw_min_code{code}_mhz", low / 1e6)
        sim.figure(f"model.bw_max_code{code}_mhz", high / 1e6)
        sim.figure(f"model.pm_min_code{code}_deg", margin)
    sim.figure("model.settle_us", max(settles))
    sim.figure("model.startup_us", max(startups))
    cycles, longest, longest_band = longest_pullin(pullins)
    print(f"longest pull-in {cycles:.0f} CKL cycles of 1024 in the start-up run with {longest}, "
          f"band {longest_band}")
    sim.figure("model.pullin_cycles", cycles)
    sim.figure("model.cpu_min", sim.cpu_minutes())
    gap = compare_logic_figures(params, c["name"])
    if gap is not None:
        sim.figure("model.logic_gap_pct", gap)


if __name__ == "__main__":
    sim.main(run)
