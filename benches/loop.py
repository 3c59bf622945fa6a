#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# loop.py   Whole PLL on transistors released by the logic
# ------------------------------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import closedloop as cl
import fullloop as fl
import lock
import todlc_sim as ts

# ------------------------------------------------------------------------------------------------
# Run timing
# ------------------------------------------------------------------------------------------------
STOP         = 8.0e-6
SMOKE_STOP   = 0.4e-6
PROGRESS     = 50e-9
RESET_END    = 2e-9
REF_DELAY    = 1e-9
RAMP         = 50e-12
POWER_WINDOW = 0.2e-6
FINAL_CYCLES = 32
WORKDIRS     = {"loop": "loop", "smoke": "loop_smoke"}

# ------------------------------------------------------------------------------------------------
# Solver
# ------------------------------------------------------------------------------------------------
# A breakpoint less than 1 ps ahead of the last time point is dropped. Otherwise the step that
# reaches it can be a few femtoseconds long, and at such a step a Newton iterate can take the kit
# varactor's cosh out of range, which no retry of ngspice clears (loop-varactor-retry.md).
# Device bypass stays off. With the running tank on CPO and CPOB it left about -8.6 fC of false
# charge a reference cycle at the pump outputs, some 40 ps of false static phase error
# (loop-bypass-false-charge.md).
OPTIONS  = "method=trap klu bypass=0 minbreak=1e-12"

# The operating point is solved first and then held on every node of the PLL, because a bypassed
# search at ff landed on a false solution that draws about 1 A.
OP_OPTIONS = "method=trap klu bypass=0 minbreak=1e-12"
MAX_STEP = fl.MAX_STEP

# Saved vectors under their short names
VECTORS = {
    "ref":     "v(ref)",
    "div":     "v(xpll.div)",
    "cpo":     "v(xpll.cpo)",
    "cpob":    "v(xpll.cpob)",
    "preset":  "v(preset)",
    "hold":    "v(hold)",
    "cpen":    "v(cpen)",
    "chen":    "v(chen)",
    "locked":  "v(locked)",
    "supply":  "i(vdd)",
}

# Logic outputs, most significant first as d_cosim takes its vectors
DRIVES = ["loss", "calfail", "caldone", "locked", "hold", "half", "chen", "cpen",
          "icp2", "icp1", "icp0", "b3", "b2", "b1", "b0", "preset", "en"]
STATUS = {"loss", "calfail", "caldone", "locked"}

# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------
DECK = """{title}
.include benches/bench_cells.spice

* ------------------------------------------------------------------------------------------------
* Supplies and power-on reset
* ------------------------------------------------------------------------------------------------
vdd    vdd    0 {{vdd}}
vlogic vlogic 0 {{vdd}}
vrst   rstn   0 pwl(0 0 {reset_end} 0 {reset_rise} {{vdd}})

* ------------------------------------------------------------------------------------------------
* Reference through its input buffer
* ------------------------------------------------------------------------------------------------
vref   refsrc 0 pulse(0 {{vdd}} {ref_delay} {ramp} {ramp} {half_period} {period})
rref   refsrc refin 50
xrefbuf refin ref vdd 0 bench_buffer

* ------------------------------------------------------------------------------------------------
* Logic in co-simulation
* ------------------------------------------------------------------------------------------------
* The logic starts in the last cycle of its preset state, with the band override set to the band
* that the search picks on the oscillator bench, because the search itself would take about 20 us.
* Threshold bridges take REF, CKL and DIV at mid-supply. DIV is tapped inside the top, which has
* no DIV port yet.
asense [rstn xpll.div ref ckl] [d_rstn d_div d_ref d_ckl] sense
.model sense adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
alogic [d_rstn d_div d_ref d_ckl] [{digital}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p
adrive [{digital}] [{levels}] drive
.model drive dac_bridge out_low=0 out_high={{vdd}} t_rise=30p t_fall=30p

* Each control line leaves the logic through two kit inverters, as from a standard cell.
{buffers}

* logic input loads
cdivlogic xpll.div 0 5f
creflogic ref      0 5f
ccklogic  ckl      0 20f

* ------------------------------------------------------------------------------------------------
* PLL and its loads
* ------------------------------------------------------------------------------------------------
xpll vdd 0 ref en cpen chen preset hold half b0 b1 b2 b3 icp0 icp1 icp2 cko ckob ckl todlc_top
ccko   cko  0 50f
cckob  ckob 0 50f

* The operating point sees every d_cosim output low, so each control line and its inverter are
* set to the logic's preset state here. The detector starts in its reset state and the tank is
* kicked so that the oscillator starts at once.
.ic {control_ic}
+ v(xpll.xvco.tankp)={tankp} v(xpll.xvco.tankn)={tankn}
+ v(xpll.xpfd.a_y)={{vdd}} v(xpll.xpfd.b_y)={{vdd}}
{held}
.options {options} filetype=binary
.tran 2p {stop} 0 {max_step}
.save {saves}
.end
"""


def preset_levels(band, vdd):
    """Control line levels of the logic's preset state, in volts, by line name."""
    levels = {"en": vdd, "preset": vdd, "hold": 0.0, "cpen": 0.0, "chen": 0.0, "half": 0.0,
              "icp0": vdd, "icp1": vdd, "icp2": 0.0}
    levels.update(fl.band_bits(band, vdd))
    return levels


# PLL nodes that the deck's own .ic card sets
GIVEN = {"xpll.xvco.tankp", "xpll.xvco.tankn", "xpll.xpfd.a_y", "xpll.xpfd.b_y"}


def deck_text(title, band, vdd, vvp, stop, options=OPTIONS, held=""):
    """The whole deck, with the logic compiled to vvp and the band that the search picks."""
    lines = [name for name in DRIVES if name not in STATUS]
    levels = preset_levels(band, vdd)
    buffers = "\n".join(f"xdrive_{name:<6} {name}_l {name} vlogic 0 bench_buffer" for name in lines)
    control_ic = " ".join(f"v({name})={levels[name]:g} v(xdrive_{name}.mid)={vdd - levels[name]:g}"
                          for name in lines)
    return DECK.format(
        title=title, reset_end=RESET_END, reset_rise=RESET_END + 100e-12,
        ref_delay=REF_DELAY, ramp=RAMP, half_period=cl.TREF / 2 - RAMP, period=cl.TREF,
        digital=" ".join(f"d_{name}" for name in DRIVES),
        levels=" ".join(name if name in STATUS else f"{name}_l" for name in DRIVES),
        vvp=vvp, buffers=buffers, control_ic=control_ic,
        tankp=f"{0.7 + fl.KICK:.4g}", tankn=f"{0.7 - fl.KICK:.4g}", stop=stop, options=options,
        held=held, max_step=MAX_STEP, saves=" ".join(VECTORS.values()))


def held_operating_point(name, band, vdd, vvp, wd):
    """.ic cards for the PLL's nodes at the deck's operating point, solved without bypass."""
    deck = deck_text(f"{name} operating point", band, vdd, vvp, fl.OP_STOP, options=OP_OPTIONS)
    log = ts.run_deck(f"{name}_op", deck, wd, raw=f"{name}_op.raw", solution_checked=True)
    nodes = fl.initial_solution(log)
    ts.check_solution(nodes, vdd)
    print(f"operating point without bypass: {len(nodes)} nodes within the rails and the supply "
          f"current", flush=True)
    return fl.held_nodes(nodes, GIVEN)


# ------------------------------------------------------------------------------------------------
# Logic build
# ------------------------------------------------------------------------------------------------
def build_logic(wd, band):
    """Compile the logic and its container with Icarus; return the vvp file's path."""
    files = ts.ROOT / "rtl" / "files.f"
    if not files.exists():
        raise ts.BenchError("rtl/files.f is missing, so the logic cannot be compiled")
    vvp = Path(wd) / "logic.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "todlc_cosim",
               f"-Ptodlc_cosim.BAND={band}", str(ts.ROOT / "benches" / "todlc_cosim.sv"),
               "-f", str(files)]
    proc = subprocess.run(command, cwd=ts.ROOT, capture_output=True, text=True)
    (Path(wd) / "logic.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise ts.BenchError(f"iverilog exited {proc.returncode}: {proc.stderr.strip()[:400]}")
    return vvp


# ------------------------------------------------------------------------------------------------
# Streamed raw file
# ------------------------------------------------------------------------------------------------
class RawFollower:
    """Reads the whole points that ngspice has appended to a binary raw file since the last call."""

    def __init__(self, path):
        self.path = Path(path)
        self.names = None
        self.offset = None

    def _header(self, blob):
        """Variable names and the data offset, or None while the header is still being written."""
        marker = blob.find(b"Binary:\n")
        if marker < 0:
            if b"Values:\n" in blob:
                raise ts.BenchError(f"{self.path}: not a binary raw file")
            return None
        names, count = [], None
        lines = blob[:marker].decode("latin-1").splitlines()
        for i, line in enumerate(lines):
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "flags" and "complex" in value:
                raise ts.BenchError(f"{self.path}: complex data is not a transient")
            if key == "no. variables":
                count = int(value)
            if key == "variables":
                if count is None:
                    raise ts.BenchError(f"{self.path}: variables before their count")
                for entry in lines[i + 1:i + 1 + count]:
                    fields = entry.split()
                    if len(fields) < 2:
                        raise ts.BenchError(f"{self.path}: garbled variable line")
                    names.append(fields[1].lower())
        if not names or count != len(names):
            raise ts.BenchError(f"{self.path}: variable list does not match its count")
        return names, marker + len(b"Binary:\n")

    def read(self):
        """New whole points as a dict of arrays by variable name; empty when there is none yet."""
        if not self.path.exists():
            return {}
        with self.path.open("rb") as handle:
            if self.names is None:
                header = self._header(handle.read(1 << 20))
                if header is None:
                    return {}
                self.names, self.offset = header
            handle.seek(self.offset)
            blob = handle.read()
        width = 8 * len(self.names)
        points = len(blob) // width
        if points == 0:
            return {}
        self.offset += points * width
        data = np.frombuffer(blob, dtype="<f8", count=points * len(self.names)).reshape(points, -1)
        return {name: data[:, i].copy() for i, name in enumerate(self.names)}


def raw_key(names, vector):
    """The raw file's name of a saved vector: as saved, or v(x) as x and i(v) as v#branch."""
    vector = vector.lower()
    if vector.startswith("i(") and vector.endswith(")"):
        keys = [vector, vector[2:-1] + "#branch"]
    elif vector.startswith("v(") and vector.endswith(")"):
        keys = [vector, vector[2:-1]]
    else:
        keys = [vector]
    for key in keys:
        if key in names:
            return key
    raise ts.BenchError(f"the raw file holds no vector {vector}")


class Trace:
    """The saved vectors of a run, grown chunk by chunk."""

    def __init__(self):
        self.chunks = []
        self.cache = None

    def add(self, chunk):
        if chunk:
            if self.chunks and set(chunk) != set(self.chunks[0]):
                raise ts.BenchError("a raw chunk with other vectors than the first")
            self.chunks.append(chunk)
            self.cache = None

    def data(self):
        """Every vector by its short name, with time."""
        if not self.chunks:
            raise ts.BenchError("the run has written no point yet")
        if self.cache is None:
            names = list(self.chunks[0])
            whole = {n: np.concatenate([c[n] for c in self.chunks]) for n in names}
            self.chunks = [whole]
            self.cache = {"time": whole["time"]}
            for short, vector in VECTORS.items():
                self.cache[short] = whole[raw_key(names, vector)]
        return self.cache


# ------------------------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------------------------
def first_crossing(t, v, level, edge, after=0.0):
    """Time of the first crossing of the given edge after a time, or None."""
    times = ts.crossings(t, v, level, edge)
    times = times[times > after]
    return float(times[0]) if times.size else None


def release_events(data, level):
    """Times of the logic's release steps, None for a step not reached yet.

    preset is the preset's falling edge, hold the divider's release, first_div the first DIV
    rising edge after it, cp_en and ch_en the pump's and the chopper's enables.
    """
    t = data["time"]
    events = {"preset": first_crossing(t, data["preset"], level, "fall")}
    events["hold"] = first_crossing(t, data["hold"], level, "fall")
    after = events["hold"] if events["hold"] is not None else events["preset"]
    events["first_div"] = None if after is None else first_crossing(t, data["div"], level, "rise", after)
    events["cp_en"] = first_crossing(t, data["cpen"], level, "rise")
    events["ch_en"] = first_crossing(t, data["chen"], level, "rise")
    events["locked"] = first_crossing(t, data["locked"], level, "rise")
    return events


def paired_errors(ref_edges, div_edges, start):
    """DIV minus REF for every REF edge after start, paired with its nearest DIV edge.

    Positive when DIV is late. REF edges before start, or with no DIV edge on both sides in
    the record, are left out.
    """
    ref_edges = np.asarray(ref_edges, float)
    div_edges = np.asarray(div_edges, float)
    if div_edges.size < 2:
        return np.empty(0), np.empty(0)
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges > div_edges[0])
                          & (ref_edges < div_edges[-1])]
    k = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1)
    before, after = div_edges[k - 1], div_edges[k]
    nearer = np.where(ref_edges - before < after - ref_edges, before, after)
    return ref_edges, nearer - ref_edges


def phase_error(data, level):
    """Phase error at the detector from the pump's enable on: (REF edge times, DIV minus REF)."""
    events = release_events(data, level)
    if events["cp_en"] is None:
        return np.empty(0), np.empty(0)
    t = data["time"]
    return paired_errors(ts.crossings(t, data["ref"], level, "rise"),
                         ts.crossings(t, data["div"], level, "rise"), events["cp_en"])


def settled(times, errors, release):
    """Settling time from the release and the hold after it; settle is 99 while not held."""
    if times.size < FINAL_CYCLES + 2:
        return 99.0, 0.0
    settle, held = cl.settle_time(times - release, errors, lock.TOLERANCE, lock.HOLD, FINAL_CYCLES)
    return settle, held


def finished(data, level):
    """True once the error has settled and held, and the last hold has run with chopping on.

    Chopping starts one phase window after the pump, often after the error has first settled, and
    moves the final value, so the run goes on for a whole hold after the chopper's enable.
    """
    events = release_events(data, level)
    if events["preset"] is None or events["ch_en"] is None:
        return False
    if data["time"][-1] - events["ch_en"] < lock.HOLD:
        return False
    times, errors = phase_error(data, level)
    return settled(times, errors, events["preset"])[0] != 99.0


def vd_at(data, times):
    """Differential control voltage at the given times."""
    return np.interp(times, data["time"], data["cpo"] - data["cpob"])


def progress_lines(data, level, since):
    """One line a PROGRESS step of simulated time from since on; returns the lines and the next."""
    t = data["time"]
    times, errors = phase_error(data, level)
    lines = []
    mark = since
    for _ in range(int((t[-1] - since) / PROGRESS) + 1):
        if mark > t[-1]:
            break
        shown = errors[times <= mark]
        error = f"{shown[-1] * 1e12:8.1f} ps" if shown.size else "    none"
        lines.append(f"progress {mark * 1e9:7.0f} ns   error {error}   vd "
                     f"{vd_at(data, mark) * 1e3:7.1f} mV")
        mark += PROGRESS
    return lines, mark


def report(data, setup, level):
    """Figures of a run, finished or cut short."""
    events = release_events(data, level)
    if events["preset"] is None:
        raise ts.BenchError("the logic never released the preset")
    release = events["preset"]
    times, errors = phase_error(data, level)
    settle, held = settled(times, errors, release)
    stop = data["time"][-1]
    ts.figure("loop.simulated_us", stop * 1e6)
    ts.figure("loop.release_us", release * 1e6)
    for name in ("cp_en", "ch_en"):
        if events[name] is not None:
            ts.figure(f"loop.{name}_us", events[name] * 1e6)
    ts.figure("loop.settle_us", settle if settle == 99.0 else settle * 1e6)
    ts.figure("loop.hold_us", held * 1e6)
    if times.size >= FINAL_CYCLES:
        ts.figure("loop.final_error_ps", cl.static_phase_error(errors, FINAL_CYCLES) * 1e12)
    ts.figure("loop.power_mw", fl.supply_power(data["time"], data["supply"], setup["vdd"],
                                               stop - POWER_WINDOW, stop) * 1e3)
    ts.figure("loop.band", setup["band"])
    return times, errors


def print_events(data, level):
    """Times of the logic's release steps, and the checks on their order."""
    events = release_events(data, level)
    for name, value in events.items():
        shown = "not reached" if value is None else f"{value * 1e9:.3f} ns"
        print(f"event {name:<10} {shown}", flush=True)
    problems = order_problems(events, data, level)
    for problem in problems:
        print(f"order: {problem}", flush=True)
    return events, problems


def order_problems(events, data, level):
    """Release steps out of their order: the hold must fall on a REF edge after the preset's
    fall, and the pump must wait for the first DIV edge that follows it."""
    problems = []
    if events["preset"] is None or events["hold"] is None:
        return ["the preset or the hold has not been released"]
    ref = ts.crossings(data["time"], data["ref"], level, "rise")
    gap = ref[ref <= events["hold"]]
    if gap.size == 0 or events["hold"] - gap[-1] > cl.TREF / 4:
        problems.append("the hold did not fall within a quarter period after a REF edge")
    if events["cp_en"] is not None:
        if events["first_div"] is None or events["cp_en"] < events["first_div"]:
            problems.append("the pump was enabled before the first DIV edge after the hold")
    if events["ch_en"] is not None and events["cp_en"] is not None and events["ch_en"] < events["cp_en"]:
        problems.append("chopping was enabled before the pump")
    return problems


# ------------------------------------------------------------------------------------------------
# ngspice run with progress
# ------------------------------------------------------------------------------------------------
def operating_point(text):
    """Node voltages of the initial transient solution printed in the log, by node name.

    None while the table has not been printed to its end, which is the blank line after it.
    """
    start = text.find("Initial Transient Solution")
    if start < 0:
        return None
    lines = text[start:].split("\n")
    rule = next((i for i, line in enumerate(lines) if re.match(r"-{4}\s+-{7}\s*$", line)), None)
    if rule is None:
        return None
    nodes = {}
    for line in lines[rule + 1:]:
        fields = line.split()
        if not fields:
            return nodes
        if len(fields) != 2:
            raise ts.BenchError(f"garbled operating point line '{line.strip()}'")
        try:
            nodes[fields[0]] = float(fields[1])
        except ValueError:
            raise ts.BenchError(f"garbled operating point line '{line.strip()}'")
    return None


def log_error(text):
    """The first error line of a run's log, or None; the operating point is checked on its own."""
    return ts.first_error(text, solution_checked=True)


def follow(proc, raw, vdd, smoke):
    """Print progress as the run goes, check its operating point, and stop it once settled.

    Progress follows ngspice's own reference-value lines, so it comes only as fast as the run.
    Returns the log text, the trace, whether the run was stopped once settled, and the reason
    for which the operating point was refused (None when it passed).
    """
    level = vdd / 2
    follower, trace = RawFollower(raw), Trace()
    text, pending, mark = [], b"", PROGRESS
    checked, stopped, refused = False, False, "the log holds no initial transient solution"
    for chunk in iter(lambda: os.read(proc.stdout.fileno(), 1 << 16), b""):
        pending += chunk
        *lines, pending = re.split(rb"[\r\n]", pending)
        text.extend(line.decode("latin-1") for line in lines if b"Reference value" not in line)
        if not checked:
            nodes = operating_point("\n".join(text))
            if nodes is None:
                continue
            checked = True
            try:
                ts.check_solution(nodes, vdd)
            except ts.BenchError as error:
                refused = f"operating point refused: {error}"
                print(refused, flush=True)
                proc.terminate()
                continue
            print(f"operating point: {len(nodes)} nodes within the rails and the supply current",
                  flush=True)
            refused = None
        if refused or stopped:
            continue

        trace.add(follower.read())
        if not trace.chunks:
            continue
        data = trace.data()
        shown, mark = progress_lines(data, level, mark)
        for line in shown:
            print(line, flush=True)
        if smoke:
            continue

        if finished(data, level):
            print("settled and held with chopping on: the run is stopped here", flush=True)
            proc.terminate()
            stopped = True
    proc.wait()
    trace.add(follower.read())
    return "\n".join(text) + pending.decode("latin-1"), trace, stopped, refused


def run_logged(name, body, wd, vdd, smoke):
    """Start ngspice on the deck in the background, follow it, and return the trace."""
    wd = Path(wd)
    proc, raw = ts.start_deck(name, body, wd, f"{name}.raw")
    setup_path = wd / "setup.json"
    setup = json.loads(setup_path.read_text())
    setup["pid"] = proc.pid
    setup_path.write_text(json.dumps(setup))

    text, trace, stopped, refused = follow(proc, raw, vdd, smoke)
    (wd / f"{name}.log").write_text(text)
    if refused:
        raise ts.BenchError(f"{name}: {refused}, see {wd / name}.log")
    if proc.returncode != 0 and not stopped:
        raise ts.BenchError(f"{name}: ngspice exited {proc.returncode}, see {wd / name}.log")
    problem = log_error(text)
    if problem:
        raise ts.BenchError(f"{name}: ngspice reported '{problem}', see {wd / name}.log")
    return trace


# ------------------------------------------------------------------------------------------------
# CPU time of a run in progress
# ------------------------------------------------------------------------------------------------
def process_cpu_minutes(pid):
    """CPU minutes of a running process and its waited children, or None once it has gone."""
    stat = Path(f"/proc/{pid}/stat")
    try:
        fields = stat.read_text().rsplit(")", 1)[1].split()
    except (FileNotFoundError, IndexError):
        return None
    ticks = sum(int(fields[i]) for i in (11, 12, 13, 14))
    return ticks / os.sysconf("SC_CLK_TCK") / 60.0


# ------------------------------------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------------------------------------
def run(smoke=False):
    c = ts.corner()
    name = "smoke" if smoke else "loop"
    wd = ts.workdir(WORKDIRS[name])
    band = lock.search_band(lock.centre_frequency(wd))
    vvp = build_logic(wd, band)
    setup = dict(band=band, vdd=c["vdd"], run=name)
    (wd / "setup.json").write_text(json.dumps(setup))
    stop = SMOKE_STOP if smoke else STOP
    held = held_operating_point(name, band, c["vdd"], vvp, wd)
    deck = deck_text(f"{name} whole PLL on transistors with the logic", band, c["vdd"], vvp, stop,
                     held=held)
    trace = run_logged(name, deck, wd, c["vdd"], smoke)

    data = trace.data()
    _, problems = print_events(data, c["vdd"] / 2)
    if smoke:
        ts.figure("loop.order_problems", len(problems))
    else:
        times, errors = report(data, setup, c["vdd"] / 2)
        np.savetxt(wd / "phase_error.txt", np.column_stack([times, errors]), header="time_s error_s")
    ts.figure("loop.cpu_min", ts.cpu_minutes())


def partial(smoke=False):
    """Figures of a run still going or cut short, from its streamed raw file."""
    c = ts.corner()
    wd = ts.workdir(WORKDIRS["smoke" if smoke else "loop"])
    setup = json.loads((wd / "setup.json").read_text())
    trace = Trace()
    trace.add(RawFollower(wd / f"{setup['run']}.raw").read())
    data = trace.data()
    print_events(data, c["vdd"] / 2)
    report(data, setup, c["vdd"] / 2)
    minutes = process_cpu_minutes(setup["pid"])
    if minutes is not None:
        ts.figure("loop.cpu_min", minutes)
    else:
        print("the run has ended; its CPU time is in the run's own log", flush=True)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    smoke = "--smoke" in arguments
    if "--partial" in arguments:
        ts.main(lambda: partial(smoke))
    else:
        ts.main(lambda: run(smoke))
