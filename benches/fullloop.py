# ------------------------------------------------------------------------------------------------
# fullloop.py   Whole PLL on transistors, reference placed against DIV
# ------------------------------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import numpy as np

import closedloop as cl
import lock
import todlc_sim as ts

KICK = 0.05
RAMP = 50e-12
# About 50 steps a carrier cycle. The odd value keeps steps from landing 1e-23 s short of a
# breakpoint, which ngspice reports as a time step too small.
MAX_STEP = 3.91e-12

# The filter's outputs are held at the lock point until the pump is enabled, and the switch's gate
# falls over HOLD_RAMP so that its channel charge leaves mostly through the held source.
HOLD_RAMP = 1.0e-9
VD_STEP_MAX = 0.1
VD_RANGE = (-0.4, 0.4)
# 50 ppm is 0.32 ps of drift in a reference cycle, 3 % of a 100 ps set error over ten cycles.
FREQ_TOLERANCE_PPM = 50.0
# REF starts only once the dividers have settled into their count, because its first edges can
# tip the CML dividers' start by whole carrier cycles at ss.
REF_START = 12e-9
NEVER = 1.0
# Vd carries the carrier's ripple, about 10 mV peak to peak, so a level is read as its mean over
# five carrier periods rather than at one instant.
MEAN_WIDTH = 1.0e-9

# The start is one run, stopped by the bench after each frequency window. The held level moves
# at a stop, CPO and CPOB follow it within SETTLE, and the next window runs to the next stop one
# reference period later, since REF is moved only where it is quiet. The first window ends once
# the oscillator's swing has grown. A window of 20 cycles reads the frequency to a few ppm.
FIRST_STOP = 11e-9
FIRST_WINDOW = 4e-9
# the start-up itself moves the frequency by about 100 ppm until then
SETTLED_FROM = 16e-9
SETTLE = 2e-9
WINDOW_CYCLES_MIN = 18
CONVERGED_PPM = 20.0
HELD_PPM = 30.0
# The oscillator's bias taps take some tens of nanoseconds to settle after the start, so at ff
# the held level can take seven corrections.
CORRECTIONS_MAX = 10
# After a large step of the held level the frequency goes on moving by up to 15 ppm/ns, slowing
# over some tens of nanoseconds, while the varactor taps settle. The window after such a step is
# put off by half a period, a gain is taken only between levels at least this far apart, and each
# later correction aims at the frequency one period on, from the drift between the last two
# windows. The start is in once a window and its drift over half a period lie within limits.
SECANT_SPAN_MIN = 10e-3
DRIFT_MAX = 100.0
# The pump is enabled ENABLE_LEAD before the first judged DIV edge, and the hold's gate starts to
# fall HOLD_RAMP before that, at least 0.5 ns after the last stop.
ENABLE_LEAD = 1e-9
ENABLE_RAMP = 100e-12
HOLD_LEAD = ENABLE_LEAD + HOLD_RAMP + 0.5e-9
REF_CYCLES_BEFORE = 2
# REF is moved only QUIET_PHASE after its source starts to rise, 0.4 ns into its low half, so a
# shift of up to SHIFT_MAX never cuts into a pulse. The next DIV edge then falls about 2.9 ns
# after the stop, late enough for the hold's ramp.
QUIET_PHASE = cl.TREF / 2 + RAMP + 0.4e-9
SHIFT_MAX = 0.35e-9
# REF's first placement, before its buffer has been seen
BUFFER_DELAY_GUESS = 60e-12
BUFFER_DELAY_MAX = 1e-9
TRAN_BOUND = 300e-9
PIPE_MARK = "@@todlc-pipe@@"

# The operating point is first solved on its own, and its node voltages are held as initial
# conditions in the run itself. With bypass=1 the whole deck at ff landed on a false
# solution that draws about 1 A with every node near mid-supply.
OP_STOP = 4e-12

SAVED = ["v(ref)", "v(xpll.div)", "v(xpll.cpo)", "v(xpll.cpob)", "v(xpll.v5p)", "v(xpll.v5n)",
         "v(xpll.ch)", "i(vdd)", "v(xpll.xlf.zp)", "v(xpll.xlf.zn)", "v(refsrc)"]

TOP_DECK = """{title}
.include benches/bench_cells.spice

* ------------------------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------------------------
vdd    vdd    0 {{vdd}}
ven    en     0 {{vdd}}
vcpen  cpen   0 pulse(0 {{vdd}} {enable} {enable_ramp} {enable_ramp} {never} {never2})
vchen  chen   0 {{vdd}}
vpre   preset 0 0
vhold  hold   0 0
vhalf  half   0 0
vb0    b0     0 {b0}
vb1    b1     0 {b1}
vb2    b2     0 {b2}
vb3    b3     0 {b3}
vicp0  icp0   0 {{vdd}}
vicp1  icp1   0 {{vdd}}
vicp2  icp2   0 0

* ------------------------------------------------------------------------------------------------
* Filter hold at the lock point
* ------------------------------------------------------------------------------------------------
vholdp holdp  0 {holdp}
vholdn holdn  0 {holdn}
vholdg holdg  0 pulse({{vdd}} 0 {release_start} {hold_ramp} {hold_ramp} {never} {never2})
* C1 is held on its own plates, since through Rz alone its start-up charge would leave in 0.5 us.
xholdp  xpll.cpo     holdg holdp 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; CPO follows a new held level within SETTLE, 1 ns with the varactors
xholdn  xpll.cpob    holdg holdn 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; matched to xholdp
xholdzp xpll.xlf.zp  holdg holdp 0 sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6 ; about 25 ohm, 1.5 ns on C1, so C1 follows a new held level within a window
xholdzn xpll.xlf.zn  holdg holdn 0 sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6 ; matched to xholdzp

* ------------------------------------------------------------------------------------------------
* Reference through its input buffer
* ------------------------------------------------------------------------------------------------
vref   refsrc 0 pulse(0 {{vdd}} {ref_delay} {ramp} {ramp} {half_period} {period})
rref   refsrc refin 50
xrefbuf refin ref vdd 0 bench_buffer

* ------------------------------------------------------------------------------------------------
* PLL and its loads
* ------------------------------------------------------------------------------------------------
xpll vdd 0 ref en cpen chen preset hold half b0 b1 b2 b3 icp0 icp1 icp2 cko ckob ckl todlc_top
ccko   cko  0 50f
cckob  ckob 0 50f
cckl   ckl  0 20f
* The detector starts in its reset state, so that its first pair of edges is REF and DIV.
.ic v(xpll.cpo)={cpo0} v(xpll.cpob)={cpob0} v(xpll.xlf.zp)={cpo0} v(xpll.xlf.zn)={cpob0}
+ v(xpll.xvco.tankp)={tankp0} v(xpll.xvco.tankn)={tankn0}
+ v(xpll.xpfd.a_y)={{vdd}} v(xpll.xpfd.b_y)={{vdd}}
{held}
* A breakpoint less than 1 ps ahead would force a femtosecond step, at which the kit varactor's
* Newton iterate has been lost in the whole loop.
.options method=trap klu bypass=0 minbreak=1e-12 filetype=binary
.tran 2p {stop} 0 {max_step}
.save {saved}
.end
"""


def band_bits(band, vdd):
    """Voltages of the band pins B0..B3 for a band code."""
    if not 0 <= band <= 15:
        raise ts.BenchError(f"band {band} is outside the bank")
    return {f"b{i}": (vdd if band >> i & 1 else 0.0) for i in range(4)}


def initial_solution(log):
    """Node voltages of the 'Initial Transient Solution' table in an ngspice log."""
    head = log.find("Initial Transient Solution")
    if head < 0:
        raise ts.BenchError("the log holds no initial transient solution")
    nodes = {}
    started = False
    for line in log[head:].splitlines()[1:]:
        words = line.split()
        if line.startswith("----"):
            started = True
            continue
        if not started or not words or words[0] in ("Node", "Voltage"):
            continue
        if len(words) != 2:
            break
        try:
            nodes[words[0]] = float(words[1])
        except ValueError:
            break
    if not nodes:
        raise ts.BenchError("the initial transient solution is empty")
    return nodes


def held_nodes(nodes, given):
    """Initial conditions for every node inside the PLL that the deck does not set itself.

    Internal nodes that ngspice adds to charge-based capacitors (named *_int*) have no diagonal
    entry, and KLU refuses an initial condition on them.
    """
    lines = [f".ic v({n})={v:.9g}" for n, v in sorted(nodes.items())
             if n.startswith("xpll.") and "#" not in n and "_int" not in n and n not in given]
    return "\n".join(lines)


def deck_values(name, band, vd0):
    """Values of TOP_DECK for a run from Vd = vd0, with REF, the hold's release and the pump's
    enable all put off until the bench places them."""
    c = ts.corner()
    vcm = c["vdd"] / 2
    return dict(
        title=f"{name} whole PLL on transistors", enable=NEVER, enable_ramp=ENABLE_RAMP,
        release_start=NEVER, hold_ramp=HOLD_RAMP, never=NEVER, never2=2 * NEVER,
        holdp=vcm + vd0 / 2, holdn=vcm - vd0 / 2,
        ref_delay=NEVER, ramp=RAMP, half_period=cl.TREF / 2 - RAMP, period=cl.TREF,
        cpo0=vcm + vd0 / 2, cpob0=vcm - vd0 / 2, tankp0=0.7 + KICK, tankn0=0.7 - KICK,
        max_step=MAX_STEP, saved=" ".join(SAVED), **band_bits(band, c["vdd"]))


def operating_point(name, wd, values):
    """Node voltages of the deck's operating point, solved without device bypass and checked."""
    log = ts.run_deck(f"{name}_op", TOP_DECK.format(held="", stop=OP_STOP, **values),
                      wd, raw=f"{name}_op.raw", solution_checked=True)
    nodes = initial_solution(log)
    ts.check_solution(nodes, ts.corner()["vdd"])
    return nodes


def waveforms(path, partial=False):
    """The saved vectors of a run, under the names of the top's nets."""
    data = cl.read_raw(path, partial)
    if "vdd#branch" in data:
        data["i(vdd)"] = data["vdd#branch"]
    for key in ("xpll.div", "xpll.cpo", "xpll.cpob", "xpll.v5p", "xpll.v5n", "xpll.ch"):
        data[key.split(".", 1)[1]] = data[key]
    for key in ("xpll.xlf.zp", "xpll.xlf.zn"):
        if key in data:
            data[key.rsplit(".", 1)[1]] = data[key]
    return data


def reference_delay(div_edge, div_late, buffer_delay):
    """Delay of the reference source so that DIV follows its buffered edge by div_late."""
    return div_edge - div_late - buffer_delay - RAMP / 2


def cycle_counts(t, osc_p, osc_n, div, level):
    """Oscillator rising crossings in each whole DIV period."""
    osc = ts.crossings(t, np.asarray(osc_p) - np.asarray(osc_n), 0.0, "rise")
    edges = ts.crossings(t, div, level, "rise")
    if edges.size < 2:
        raise ts.BenchError("fewer than two DIV edges to count between")
    counts = np.array([np.count_nonzero((osc >= a) & (osc < b)) for a, b in zip(edges[:-1], edges[1:])])
    return edges, counts


def supply_power(t, current, vdd, start, stop):
    """Mean power drawn from the supply source between start and stop."""
    t = np.asarray(t, float)
    sel = (t >= start) & (t <= stop)
    if np.count_nonzero(sel) < 10:
        raise ts.BenchError("too few points to average the supply current")
    mean_current = np.trapezoid(np.asarray(current)[sel], t[sel]) / (t[sel][-1] - t[sel][0])
    # the source's branch current is positive into its + node, so power drawn is -V*I
    return float(-vdd * mean_current)


# ------------------------------------------------------------------------------------------------
# Frequency and lock point
# ------------------------------------------------------------------------------------------------
def window_frequency(t, osc_p, osc_n, start, stop, cycles_min=WINDOW_CYCLES_MIN):
    """Oscillator frequency from its rising zero crossings between start and stop."""
    osc = ts.crossings(t, np.asarray(osc_p) - np.asarray(osc_n), 0.0, "rise")
    osc = osc[(osc >= start) & (osc <= stop)]
    if osc.size < cycles_min + 1:
        raise ts.BenchError(f"only {max(osc.size - 1, 0)} oscillator cycles between "
                            f"{start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float((osc.size - 1) / (osc[-1] - osc[0]))


def settled_frequency(t, osc_p, osc_n, start, stop):
    """Frequency over the window, and the later half's frequency less the earlier half's in ppm."""
    whole = window_frequency(t, osc_p, osc_n, start, stop)
    middle = (start + stop) / 2
    early = window_frequency(t, osc_p, osc_n, start, middle, WINDOW_CYCLES_MIN // 2)
    late = window_frequency(t, osc_p, osc_n, middle, stop, WINDOW_CYCLES_MIN // 2)
    return whole, (late - early) / whole * 1e6


def frequency_error_ppm(freq, target=lock.TARGET):
    return (freq - target) / target * 1e6


def drift_per_cycle(freq):
    """Change of DIV minus REF over a reference cycle, in seconds, for an oscillator at freq."""
    if not freq > 0:
        raise ts.BenchError(f"no drift from an oscillator at {freq:.6g} Hz")
    return cl.NDIV / freq - cl.TREF


def fitted_gain(coef, vd):
    """Slope in Hz/V of the fitted tuning curve (coefficients from the constant term up) at vd."""
    return float(sum(k * a * vd ** (k - 1) for k, a in enumerate(coef) if k > 0))


def secant_gain(vd_a, freq_a, vd_b, freq_b, span_min=SECANT_SPAN_MIN):
    """Gain in Hz/V between two held levels of the deck."""
    if not abs(vd_b - vd_a) >= span_min:
        raise ts.BenchError(f"the two levels are {abs(vd_b - vd_a) * 1e3:.2f} mV apart, too close for a gain")
    gain = (freq_b - freq_a) / (vd_b - vd_a)
    if not gain > 0:
        raise ts.BenchError(f"the deck's gain between the levels is {gain:.3g} Hz/V, not rising")
    return float(gain)


def corrected_vd(vd, freq, gain, target=lock.TARGET, step_max=VD_STEP_MAX, limits=VD_RANGE):
    """Vd moved once by the frequency error over the gain, within step_max and the range."""
    if not np.isfinite(freq) or not gain > 0:
        raise ts.BenchError(f"no correction from {freq:.6g} Hz with a gain of {gain:.3g} Hz/V")
    step = (target - freq) / gain
    if abs(step) > step_max:
        raise ts.BenchError(f"the correction of Vd, {step * 1e3:.1f} mV, exceeds {step_max * 1e3:.0f} mV")
    moved = vd + step
    if not limits[0] <= moved <= limits[1]:
        raise ts.BenchError(f"the corrected Vd, {moved:.3f} V, lies outside the control range")
    return float(moved)


def drift_per_period(points, middles, gain, drift_max=DRIFT_MAX):
    """Change of the frequency error in ppm over a reference period that the last held level did
    not make: the change between the last two windows less the gain's share of the step between
    them, scaled from the windows' distance to one period and bounded."""
    (vd_a, freq_a), (vd_b, freq_b) = points[-2], points[-1]
    apart = middles[-1] - middles[-2]
    if not apart > 0 or not gain > 0:
        raise ts.BenchError("no drift from windows that do not follow each other")
    made = gain * (vd_b - vd_a)
    drift = (freq_b - freq_a - made) / lock.TARGET * 1e6 * cl.TREF / apart
    return float(np.clip(drift, -drift_max, drift_max))


def next_gain(points, gain):
    """Secant gain through the last two (Vd, frequency) points, or gain where they lie too close."""
    if len(points) < 2 or abs(points[-1][0] - points[-2][0]) < SECANT_SPAN_MIN:
        return gain
    return secant_gain(*points[-2], *points[-1])


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop]."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size != v.size or not (t[0] <= start < stop <= t[-1]):
        raise ts.BenchError(f"no samples to average between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.trapezoid(values, times) / (stop - start))


# ------------------------------------------------------------------------------------------------
# Reference placement
# ------------------------------------------------------------------------------------------------
def first_reference(delay, start=REF_START):
    """The delay moved by whole reference periods into the first period from start."""
    if not np.isfinite(delay):
        raise ts.BenchError("the reference delay is not a number")
    return float(delay - np.floor((delay - start) / cl.TREF) * cl.TREF)


def shifted_reference(delay, old, shift_max=SHIFT_MAX):
    """The delay moved by whole reference periods next to old, for a running REF.

    A larger shift would move an edge that the source is already in, so it fails.
    """
    if not np.isfinite(delay):
        raise ts.BenchError("the reference delay is not a number")
    moved = float(delay - np.round((delay - old) / cl.TREF) * cl.TREF)
    if abs(moved - old) > shift_max:
        raise ts.BenchError(f"REF would move by {(moved - old) * 1e12:.0f} ps while it runs")
    return moved


def quiet_time(after, delay):
    """The first moment from `after` at which REF's source lies QUIET_PHASE into its period.

    A source that starts only after `after` is quiet then already.
    """
    if delay > after:
        return float(after)
    # a moment that is quiet to within rounding is taken as it is
    cycles = np.ceil((after - delay - QUIET_PHASE) / cl.TREF - 1e-6)
    return float(delay + cycles * cl.TREF + QUIET_PHASE)


def predicted_edges(last_edge, freq, next_freq, count=4):
    """DIV edges after last_edge: the next at freq, the later ones at next_freq."""
    if not freq > 0 or not next_freq > 0:
        raise ts.BenchError("DIV edges can only be predicted from positive frequencies")
    first = last_edge + cl.NDIV / freq
    return first + np.arange(count) * cl.NDIV / next_freq


def buffer_delay(t, ref, source, level, after):
    """Mean delay from the reference source's mid-ramp to REF at the detector, edges after `after`."""
    pins = ts.crossings(t, ref, level, "rise")
    sources = ts.crossings(t, source, level, "rise")
    pins, sources = pins[pins > after], sources[sources > after]
    delays = []
    for pin in pins:
        before = sources[sources < pin]
        if before.size:
            delays.append(pin - before[-1])
    if not delays:
        raise ts.BenchError(f"no REF edge after {after * 1e9:.1f} ns to read the buffer's delay from")
    delay = float(np.mean(delays))
    if not 0 < delay < BUFFER_DELAY_MAX:
        raise ts.BenchError(f"the reference buffer's delay of {delay * 1e12:.0f} ps is not plausible")
    return delay


# ------------------------------------------------------------------------------------------------
# ngspice driven through its stops
# ------------------------------------------------------------------------------------------------
class PipeRun:
    """One transient of a deck in ngspice's pipe mode, stopped and resumed by the bench.

    The run is bounded by its own simulated time, so no wall-clock limit is set.
    """

    def __init__(self, name, deck, wd, tran):
        self.name, self.wd, self.tran = name, Path(wd), tran
        self.log = []
        self.log_path().write_text("")
        self.started = False
        self.stop_number = None
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=self.wd, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.send("set noaskquit", f"source {Path(deck).name}")

    def send(self, *commands):
        """Give ngspice the commands and return what it printed; an error line fails the run."""
        try:
            self.proc.stdin.write("\n".join(commands) + f"\necho {PIPE_MARK}\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            self.close()
            raise ts.BenchError(f"{self.name}: ngspice has ended, see {self.log_path()}")
        lines = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.record("".join(lines))
                self.close()
                raise ts.BenchError(f"{self.name}: ngspice ended before its commands were done, "
                                    f"see {self.log_path()}")
            if line.strip() == PIPE_MARK:
                break
            lines.append(line)
        text = "".join(lines)
        self.record(text)
        problem = ts.first_error(text)
        if problem:
            self.close()
            raise ts.BenchError(f"{self.name}: ngspice reported '{problem}', see {self.log_path()}")
        return text

    def run_to(self, stop):
        """Run on to the first time point past stop and return every saved vector so far."""
        # The saves share ngspice's list of breakpoints, so only the last stop is deleted.
        if self.stop_number is not None:
            self.send(f"delete {self.stop_number}")
        status = self.send(f"stop when time > {stop:.9e}", "status")
        numbers = re.findall(r"^\s*(\d+)\s+stop\b", status, re.MULTILINE)
        if len(numbers) != 1:
            raise ts.BenchError(f"{self.name}: ngspice lists {len(numbers)} stops, one is expected")
        self.stop_number = numbers[0]
        self.send("resume" if self.started else self.tran)
        self.started = True
        raw = self.wd / f"{self.name}.raw"
        raw.unlink(missing_ok=True)
        self.send(f"write {raw.name}")
        data = waveforms(raw)
        if data["time"][-1] < stop:
            raise ts.BenchError(f"{self.name}: the run ended at {data['time'][-1] * 1e9:.2f} ns, "
                                f"short of {stop * 1e9:.2f} ns")
        return data

    def log_path(self):
        return self.wd / f"{self.name}.log"

    def record(self, text):
        """Keep ngspice's output, and write it out as it comes so that a long run can be followed."""
        self.log.append(text)
        with open(self.log_path(), "a") as log:
            log.write(text)

    def close(self):
        if self.proc.poll() is None:
            try:
                rest, _ = self.proc.communicate("quit\n")
                self.record(rest or "")
            except (BrokenPipeError, ValueError):
                self.proc.kill()
                self.proc.wait()


# ------------------------------------------------------------------------------------------------
# Start in lock
# ------------------------------------------------------------------------------------------------
def place_reference(edge, div_late, buffer, running, now):
    """Source delay that puts REF's buffered edge div_late ahead of the DIV edge.

    A REF that is not running yet starts in the first period after REF_START and after now,
    and a running one moves by less than SHIFT_MAX.
    """
    delay = reference_delay(edge, div_late, buffer)
    if running is None:
        return first_reference(delay, max(REF_START, now + 0.2e-9))
    return shifted_reference(delay, running)


def source_commands(vd, vdd):
    vcm = vdd / 2
    return [f"alter vholdp dc = {vcm + vd / 2:.9g}", f"alter vholdn dc = {vcm - vd / 2:.9g}"]


def reference_command(delay, vdd):
    return (f"alter @vref[pulse] = [ 0 {vdd:g} {delay:.12g} {RAMP:g} {RAMP:g} "
            f"{cl.TREF / 2 - RAMP:.12g} {cl.TREF:.12g} ]")


def release_commands(enable, vdd):
    return [f"alter @vholdg[pulse] = [ {vdd:g} 0 {enable - HOLD_RAMP:.12g} {HOLD_RAMP:g} {HOLD_RAMP:g} "
            f"{NEVER:g} {2 * NEVER:g} ]",
            f"alter @vcpen[pulse] = [ 0 {vdd:g} {enable:.12g} {ENABLE_RAMP:g} {ENABLE_RAMP:g} "
            f"{NEVER:g} {2 * NEVER:g} ]"]


def run_in_lock(name, wd, band, vd, gain, div_late, after, figures):
    """Whole PLL started in lock, and its waveforms to `after` past the first placed DIV edge.

    The filter is held at vd from the start. At each stop the oscillator's frequency over the
    last window, moved on by the drift between the last two windows, gives a new held level by
    the fitted gain, or by the deck's own gain once two levels lie SECANT_SPAN_MIN apart. This
    ends at the first window from SETTLED_FROM that lies within CONVERGED_PPM of the target.
    REF is placed at every stop so that DIV follows its buffered edge by div_late, and at the
    last one the hold is released and the pump enabled ENABLE_LEAD before a DIV edge at least
    HOLD_LEAD later. Returns the waveforms and the start: Vd, the enable, the placed DIV edge and
    the stretch of the final level before the release. figures receives the start's figures.
    """
    vdd = ts.corner()["vdd"]
    level = vdd / 2
    values = deck_values(name, band, vd)
    nodes = operating_point(name, wd, values)
    given = set(re.findall(r"v\((xpll\.[^)]+)\)=", TOP_DECK))
    deck = ts.write_deck(name, TOP_DECK.format(held=held_nodes(nodes, given),
                                               stop=TRAN_BOUND, **values), wd)
    pipe = PipeRun(name, deck, wd, f"tran 2p {TRAN_BOUND:g} 0 {MAX_STEP:g}")
    fitted_vd = vd
    points, middles = [], []
    ref_delay = None
    buffer = BUFFER_DELAY_GUESS
    window_start, stop = FIRST_STOP - FIRST_WINDOW, FIRST_STOP
    try:
        for corrections in range(CORRECTIONS_MAX + 1):
            data = pipe.run_to(stop)
            if corrections == 0:
                log = "".join(pipe.log)
                if "cannot create a new element" in log:
                    raise ts.BenchError(f"{name}: KLU refused an initial condition, see its log")
                ts.check_solution(initial_solution(log), vdd)
            t = data["time"]
            freq = window_frequency(t, data["v5p"], data["v5n"], window_start, stop)
            error = frequency_error_ppm(freq)
            points.append((vd, freq))
            middles.append((window_start + stop) / 2)
            figures.setdefault("fitted_error_ppm", error)
            drift = drift_per_period(points, middles, gain) if corrections >= 2 else 0.0
            if ref_delay is not None:
                buffer = buffer_delay(t, data["ref"], data["refsrc"], level, ref_changed)
            div = ts.crossings(t, data["div"], level, "rise")
            if div.size < 1:
                raise ts.BenchError(f"{name}: DIV has no rising edge by {stop * 1e9:.1f} ns")

            commands = []
            converged = (window_start >= SETTLED_FROM and abs(error) <= CONVERGED_PPM
                         and abs(error + drift / 2) <= HELD_PPM)
            if converged:
                next_freq = freq
            elif corrections == CORRECTIONS_MAX:
                raise ts.BenchError(f"the oscillator is still {error:.1f} ppm off after "
                                    f"{CORRECTIONS_MAX} corrections of the held Vd")
            else:
                gain = next_gain(points, gain)
                step = corrected_vd(vd, freq * (1 + drift * 1e-6), gain) - vd
                vd += step
                commands += source_commands(vd, vdd)
                next_freq = lock.TARGET

            # REF placed on the DIV edges to come
            edges = predicted_edges(div[-1], freq, next_freq, count=int(HOLD_LEAD / cl.TREF) + 8)
            edges = edges[edges >= stop + (HOLD_LEAD if converged else 0.2e-9)]
            delay = place_reference(edges[0], div_late, buffer, ref_delay, stop)
            if converged:
                # the edge judged first has REF_CYCLES_BEFORE reference edges ahead of it
                first_pin = delay + RAMP / 2 + buffer
                edges = edges[edges >= first_pin + div_late + (REF_CYCLES_BEFORE - 0.5) * cl.TREF]
                delay = place_reference(edges[0], div_late, buffer, ref_delay, stop)
            commands.append(reference_command(delay, vdd))
            ref_delay, ref_changed = delay, stop

            if converged:
                edge = float(edges[0])
                enable = edge - ENABLE_LEAD
                commands += release_commands(enable, vdd)
                pipe.send(*commands)
                data = pipe.run_to(edge + after)
                pipe.send("rusage all")
                figures["corrections"] = corrections
                figures["deck_gain_mhz_per_v"] = gain / 1e6
                figures["vd_correction_mv"] = (vd - fitted_vd) * 1e3
                figures["buffer_delay_ps"] = buffer * 1e12
                return data, dict(vd=vd, enable=enable, edge=edge, held_from=window_start,
                                  held_to=enable - HOLD_RAMP)

            # a large step is left half a period more for its tail before the window
            pipe.send(*commands)
            periods = 1.5 if abs(step) >= SECANT_SPAN_MIN else 1
            next_stop = quiet_time(stop + periods * cl.TREF - SHIFT_MAX, ref_delay)
            window_start = max(stop + SETTLE, next_stop - (cl.TREF - SHIFT_MAX - SETTLE))
            stop = next_stop
    finally:
        pipe.close()
