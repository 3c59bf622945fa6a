#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# bias.py   Bias start-up, currents, filter preset and reference divider
# ------------------------------------------------------------------------------------------------
import re
import resource

import numpy as np

import todlc_sim as sim
from todlc_sim import BenchError

BENCH = "bias"

# ------------------------------------------------------------------------------------------------
# Targets and tolerances
# ------------------------------------------------------------------------------------------------
NOMINAL_UA       = {"ibcp": 25, "ibvco": 100, "ibdiv1": 50, "ibdiv2": 25, "ibout": 50}
CURRENT_TOL      = 0.02
VCM_TOL          = 5e-3
PRESET_TOL       = 1e-3
PRESET_OFFSET    = 0.2
STARTED_FRACTION = 0.5
VCM_STARTED      = 0.1
NEVER            = 99.0
FINAL_WINDOW     = 0.2e-6

# ------------------------------------------------------------------------------------------------
# Stimulus and timing
# ------------------------------------------------------------------------------------------------
RAMP             = 1e-6
START_STOP       = 4e-6
ENABLE_AT        = 0.5e-6
ENABLE_STOP      = 3.5e-6
PRESET_AT        = 50e-9
PRESET_STOP      = 1.0e-6
EDGE             = 50e-12
SOURCE_OHM       = 1000
REF_PERIOD       = 6.4e-9
REF_EDGE         = 40e-12
REF_OHM          = 50
REF_CYCLES       = 26
CKL_LOAD         = "20f"
RZ_TEST_V        = 0.1

SIGNALS = list(NOMINAL_UA) + ["vcm"]


# ------------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------------
def settle_time(t, v, t0, tol, final=None):
    """Time after t0 from which v stays within tol of its final value, or NEVER.

    The final value is the mean of the last FINAL_WINDOW unless given. A signal that still moves
    by more than tol inside that window has not settled.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size != v.size or t.size < 3 or not np.all(np.isfinite(v)):
        raise BenchError("settle_time: waveform is short, uneven or not finite")
    if not t[0] <= t0 < t[-1]:
        raise BenchError(f"settle_time: start {t0:g} outside the waveform")
    tail = t >= t[-1] - FINAL_WINDOW
    if final is None:
        final = float(np.mean(v[tail]))
    if np.max(np.abs(v[tail] - final)) > tol:
        return NEVER
    outside = np.nonzero((np.abs(v - final) > tol) & (t >= t0))[0]
    if outside.size == 0:
        return 0.0
    return float(t[min(outside[-1] + 1, t.size - 1)] - t0)


def start_time(t, waves, t0, vdd):
    """Worst settling time of every output after t0, as (seconds, signal name).

    An output that ends below STARTED_FRACTION of its nominal current, or a VCM further than
    VCM_STARTED from VDD/2, has never started and gives NEVER.
    """
    worst, name = -1.0, None
    for sig in SIGNALS:
        if sig not in waves:
            raise BenchError(f"start_time: no waveform for {sig}")
        v = np.asarray(waves[sig], float)
        tail = np.asarray(t) >= t[-1] - FINAL_WINDOW
        final = float(np.mean(v[tail]))
        if sig == "vcm":
            started = abs(final - vdd / 2) < VCM_STARTED
            tol = VCM_TOL
        else:
            started = final > STARTED_FRACTION * NOMINAL_UA[sig] * 1e-6
            tol = CURRENT_TOL * abs(final)
        value = settle_time(t, v, t0, tol) if started else NEVER
        if value > worst:
            worst, name = value, sig
    return worst, name


def preset_time(t, nodes, vcm, t0):
    """Worst time after t0 for every filter node to stay within PRESET_TOL of VCM."""
    if not nodes:
        raise BenchError("preset_time: no filter nodes")
    return max(settle_time(t, np.asarray(v) - np.asarray(vcm), t0, PRESET_TOL, final=0.0)
               for v in nodes)


def division_ratio(t, ref, out, level):
    """Reference rising edges per output period, averaged over the whole output periods."""
    ref_edges = sim.crossings(t, ref, level, "rise")
    out_edges = sim.crossings(t, out, level, "rise")
    if out_edges.size < 3:
        raise BenchError("division_ratio: fewer than three output edges")
    counts = [np.count_nonzero((ref_edges >= a) & (ref_edges < b))
              for a, b in zip(out_edges[:-1], out_edges[1:])]
    return float(np.mean(counts))


def filter_resistor(netlist_text):
    """Width and length of the filter's zero-resistor halves, read from the netlist."""
    block = re.search(r"^\.subckt\s+todlc_lf\b(.*?)^\.ends", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise BenchError("filter_resistor: no todlc_lf in the netlist")
    found = re.findall(r"^xrz\w*\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po\s+w=([\d.]+)\s+l=([\d.]+)",
                       block.group(1), re.MULTILINE | re.IGNORECASE)
    if len(found) != 2 or found[0] != found[1]:
        raise BenchError("filter_resistor: expected two equal res_high_po halves in todlc_lf")
    return float(found[0][0]), float(found[0][1])


# ------------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------------
# Each output is loaded by the diode that it meets in its block, through a 0 V meter.
def loads(supply):
    return f"""vmcp    acp    ibcp   0
xlcp    acp    acp    {supply} {supply} sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmvco   avco   ibvco  0
xlvco   avco   avco   {supply} {supply} sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
vmdiv1  ibdiv1 adiv1  0
xldiv1  adiv1  adiv1  0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vmdiv2  ibdiv2 adiv2  0
xldiv2  adiv2  adiv2  0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vmout   ibout  aout   0
xlout   aout   aout   0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


METERS = "i(vmcp) i(vmvco) i(vmdiv1) i(vmdiv2) i(vmout) v(vcm)"


def start_deck(case, vdd):
    if case == "ramp":
        stimulus = (f"vsup vdd 0 pwl(0 0 {RAMP:g} {vdd})\n"
                    f"ren vdd en {SOURCE_OHM}\n")
        stop = START_STOP
    else:
        stimulus = (f"vsup vdd 0 {vdd}\n"
                    f"ven ens 0 pulse(0 {vdd} {ENABLE_AT:g} {EDGE:g} {EDGE:g} 1 2)\n"
                    f"ren ens en {SOURCE_OHM}\n")
        stop = ENABLE_STOP
    uic = " uic" if case == "ramp" else ""
    return f"""bias start-up, {case}
.options method=gear
{stimulus}xbias vdd 0 en vcm ibcp ibvco ibdiv1 ibdiv2 ibout todlc_bias
{loads("vdd")}rpre vdd pre {SOURCE_OHM}
xlf 0 cpo cpob vcm pre todlc_lf
.tran 1n {stop:g} 0 2n{uic}
.control
run
wrdata start_{case}.txt {METERS}
.endc
.end
"""


def op_deck(vdd, rz_w, rz_l):
    return f"""bias operating point
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
xbias vdd 0 vdd vcm ibcp ibvco ibdiv1 ibdiv2 ibout todlc_bias
{loads("vddl")}xlf 0 cpo cpob vcm 0 todlc_lf
vrz rza 0 {RZ_TEST_V}
xrz1 rza rzm 0 sky130_fd_pr__res_high_po w={rz_w} l={rz_l}
xrz2 rzm 0 0 sky130_fd_pr__res_high_po w={rz_w} l={rz_l}
.control
op
print i(vmcp) i(vmvco) i(vmdiv1) i(vmdiv2) i(vmout) v(vcm) i(vsup) i(vrz)
.endc
.end
"""


def preset_deck(case, vdd):
    mid = vdd / 2
    high, low = mid + PRESET_OFFSET, mid - PRESET_OFFSET
    start = {"diff": (high, high, low, low), "high": (high,) * 4, "low": (low,) * 4}[case]
    ic = " ".join(f"v({n})={v:.4f}" for n, v in zip(("cpo", "xlf.zp", "cpob", "xlf.zn"), start))
    return f"""bias filter preset, {case}
.options method=trap
vsup vdd 0 {vdd}
xbias vdd 0 vdd vcm ibcp ibvco ibdiv1 ibdiv2 ibout todlc_bias
{loads("vdd")}vpre pres 0 pulse(0 {vdd} {PRESET_AT:g} {EDGE:g} {EDGE:g} 1 2)
rpre pres pre {SOURCE_OHM}
xlf 0 cpo cpob vcm pre todlc_lf
.ic {ic}
.tran 0.5n {PRESET_STOP:g} 0 1n
.control
run
wrdata preset_{case}.txt v(pre) v(vcm) v(cpo) v(cpob) v(xlf.zp) v(xlf.zn)
.endc
.end
"""


def refdiv_deck(vdd):
    stop = REF_CYCLES * REF_PERIOD
    high = REF_PERIOD / 2 - REF_EDGE
    return f"""bias reference divider
.options method=trap
vref vddr 0 {vdd}
vclk refs 0 pulse(0 {vdd} 1n {REF_EDGE:g} {REF_EDGE:g} {high:g} {REF_PERIOD:g})
rclk refs ref {REF_OHM}
xdiv vddr 0 ref ckl todlc_refdiv4
cload ckl 0 {CKL_LOAD}
.tran 20p {stop:g} 0 20p
.control
run
wrdata refdiv.txt v(ref) v(ckl)
meas tran refdiv_idd avg i(vref) from={4 * REF_PERIOD:g} to={stop - 2 * REF_PERIOD:g}
.endc
.end
"""


# ------------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------------
def run():
    corner = sim.corner()
    vdd = corner["vdd"]
    wd = sim.workdir(BENCH)
    rz_w, rz_l = filter_resistor(sim.cells_path(wd).read_text())

    # operating point
    log = sim.run_deck("op", op_deck(vdd, rz_w, rz_l), wd)
    names = ["i(vmcp)", "i(vmvco)", "i(vmdiv1)", "i(vmdiv2)", "i(vmout)"]
    amps = {sig: sim.log_value(log, n) for sig, n in zip(NOMINAL_UA, names)}
    vcm = sim.log_value(log, "v(vcm)")
    supply = -sim.log_value(log, "i(vsup)")
    sourced = amps["ibdiv1"] + amps["ibdiv2"] + amps["ibout"]
    rz = -RZ_TEST_V / sim.log_value(log, "i(vrz)")
    if min(amps.values()) <= 0 or vcm <= 0 or rz <= 0:
        raise BenchError("operating point has a dead output")

    # start-up
    starts = []
    for case in ("ramp", "enable"):
        sim.run_deck(f"start_{case}", start_deck(case, vdd), wd)
        waves = sim.read_table(wd / f"start_{case}.txt", SIGNALS)
        t0 = RAMP if case == "ramp" else ENABLE_AT + EDGE / 2
        starts.append(start_time(waves["time"], waves, t0, vdd)[0])

    # filter preset
    presets = []
    for case in ("diff", "high", "low"):
        sim.run_deck(f"preset_{case}", preset_deck(case, vdd), wd)
        columns = ["pre", "vcm", "cpo", "cpob", "zp", "zn"]
        waves = sim.read_table(wd / f"preset_{case}.txt", columns)
        rise = sim.crossings(waves["time"], waves["pre"], vdd / 2, "rise")
        if rise.size != 1:
            raise BenchError(f"preset_{case}: PRESET did not rise once")
        nodes = [waves[n] for n in ("cpo", "cpob", "zp", "zn")]
        presets.append(preset_time(waves["time"], nodes, waves["vcm"], rise[0]))

    # reference divider
    log = sim.run_deck("refdiv", refdiv_deck(vdd), wd)
    waves = sim.read_table(wd / "refdiv.txt", ["ref", "ckl"])
    keep = waves["time"] > 2 * REF_PERIOD
    ratio = division_ratio(waves["time"][keep], waves["ref"][keep], waves["ckl"][keep], vdd / 2)
    refdiv_mw = -sim.log_value(log, "refdiv_idd") * vdd * 1e3

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    sim.figure("bias.start_us", max(starts) * 1e6 if max(starts) < NEVER else NEVER)
    for sig in NOMINAL_UA:
        sim.figure(f"bias.{sig}_ua", amps[sig] * 1e6)
    sim.figure("bias.vcm_v", vcm)
    sim.figure("bias.ibcp_r_ratio", amps["ibcp"] * rz / vcm)
    sim.figure("bias.lf_preset_us", max(presets) * 1e6 if max(presets) < NEVER else NEVER)
    sim.figure("bias.refdiv_ratio", ratio)
    sim.figure("bias.refdiv_mw", refdiv_mw)
    sim.figure("bias.power_mw", (supply - sourced) * vdd * 1e3)
    sim.figure("bias.cpu_min", (cpu.ru_utime + cpu.ru_stime) / 60)


if __name__ == "__main__":
    sim.main(run)
