# ------------------------------------------------------------------------------------------------
# todlc_sim.py   Corner set-up, ngspice runs and waveform measurement
# ------------------------------------------------------------------------------------------------
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------------------------
# The first three match the locked limits file. The rest are the crossings that the ranges allow,
# the kit's skew corners sf (fast NMOS, slow PMOS) and fs among them.
CORNERS = {
    "tt":     dict(process="tt", vdd=1.80, temp=27,  res="typical", cap="typical"),
    "ss":     dict(process="ss", vdd=1.71, temp=125, res="high",    cap="high"),
    "ff":     dict(process="ff", vdd=1.89, temp=-40, res="low",     cap="low"),
    "sscold": dict(process="ss", vdd=1.71, temp=-40, res="high",    cap="high"),
    "ffhot":  dict(process="ff", vdd=1.71, temp=125, res="low",     cap="low"),
    "ssrlow": dict(process="ss", vdd=1.71, temp=125, res="low",     cap="low"),
    "ffrhigh": dict(process="ff", vdd=1.89, temp=-40, res="high",   cap="high"),
    "sfhot":  dict(process="sf", vdd=1.71, temp=125, res="high",    cap="high"),
    "sfcold": dict(process="sf", vdd=1.89, temp=-40, res="low",     cap="low"),
    "fshot":  dict(process="fs", vdd=1.71, temp=125, res="high",    cap="high"),
    "fscold": dict(process="fs", vdd=1.89, temp=-40, res="low",     cap="low"),
}
CROSSINGS = ["sscold", "ffhot", "ssrlow", "ffrhigh", "sfhot", "sfcold", "fshot", "fscold"]


class BenchError(RuntimeError):
    """A simulation or measurement that could not give its figure."""


def corner():
    """The corner of this run: signoff's environment, else TODLC_CORNER, else tt."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("TODLC_CORNER", "tt")
    if os.environ.get("SIGNOFF_HEADER"):
        missing = [v for v in ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP") if v not in os.environ]
        if missing:
            raise BenchError(f"signoff's header is given without {', '.join(missing)}")
        return dict(name=name, process=os.environ["SIGNOFF_PROCESS"],
                    vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                    res=os.environ.get("SIGNOFF_RES", "typical"),
                    cap=os.environ.get("SIGNOFF_CAP", "typical"))
    if name not in CORNERS:
        raise BenchError(f"unknown corner {name}, the corners are {', '.join(CORNERS)}")
    return dict(name=name, **CORNERS[name])


def kit_path():
    """The kit's combined models under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    combined = Path(root or "") / "sky130A" / "libs.tech" / "combined"
    if not root or not combined.is_dir():
        raise BenchError(f"PDK_ROOT ({root or 'unset'}) does not hold the SKY130 PDK")
    return combined


def model_files(c):
    """The kit files that a corner's decks include, in order."""
    combined = kit_path()
    res = {"typical": "nom"}.get(c["res"], c["res"])
    cap = {"typical": "nom"}.get(c["cap"], c["cap"])
    p = c["process"]
    rc = f"res_{c['res']}__cap_{c['cap']}"
    files = [combined / "continuous" / f"{f}.spice"
             for f in (f"parameters_fet_{p}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                       "models_global", "models_fet", "models_bjt", "models_diodes",
                       "models_resistors", "models_capacitors")]
    files += [combined / "corners" / f"{p}.spice", combined / "corners" / p / "specialized_cells.spice",
              combined / "rescap" / f"{rc}.spice", combined / "rescap" / f"{rc}__lin.spice"]
    return files


def header_text(c):
    """Model includes for a corner, as signoff lays them out for kind models."""
    if os.environ.get("SIGNOFF_HEADER"):
        return f".include {os.environ['SIGNOFF_HEADER']}\n"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {f}" for f in model_files(c)]
    lines.append(f".temp {c['temp']}")
    return "\n".join(lines) + "\n"


def check_inputs():
    """Corner, kit, netlists and ngspice, all checked before a bench touches its folder."""
    c = corner()
    needed = []
    if os.environ.get("SIGNOFF_HEADER"):
        needed.append(Path(os.environ["SIGNOFF_HEADER"]))
    else:
        needed += model_files(c)
    if os.environ.get("SIGNOFF_NETLIST"):
        needed.append(Path(os.environ["SIGNOFF_NETLIST"]))
    netlists = sorted((ROOT / "spice").glob("todlc_*.spice"))
    if not netlists:
        raise BenchError(f"no block netlists in {ROOT / 'spice'}")
    missing = [str(f) for f in needed if not f.is_file()]
    if missing:
        raise BenchError(f"{len(missing)} input files are missing, the first {missing[0]}")
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the PATH")
    return c


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return set(m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))


def cells_path(workdir):
    """The netlists: signoff's copy of the blocks under sign-off, else every spice/todlc_*.spice.

    Under sign-off the files that define no listed block (the loop top) are added from spice/,
    so that a deck sees the same set of subcircuits either way.
    """
    # never signoff's own cells.spice, which lies in the same folder and is read on every call
    out = Path(workdir) / "netlist.spice"
    files = sorted((ROOT / "spice").glob("todlc_*.spice"))
    if os.environ.get("SIGNOFF_NETLIST"):
        given = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        known = subcircuits(given)
        extra = [f for f in files if not (subcircuits(f.read_text()) & known)]
        out.write_text(given + "\n" + "\n".join(f".include {f}" for f in extra) + "\n")
    else:
        out.write_text("* block netlists\n" + "\n".join(f.read_text() for f in files))
    return out


def workdir(bench):
    """One folder a run: signoff's, else build/bench/BENCH/CORNER.

    The inputs are checked first, because the benches clear their earlier results in this folder.
    """
    c = check_inputs()
    if os.environ.get("SIGNOFF_DIR"):
        d = Path(os.environ["SIGNOFF_DIR"])
    else:
        d = ROOT / "build" / "bench" / bench / c["name"]
    d.mkdir(parents=True, exist_ok=True)
    return d


# ------------------------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------------------------
# A singular-matrix warning during gmin stepping is not listed: the run either converges after it
# or ends in one of these.
ERROR_PATTERNS = [r"^Error", r"\berror:", r"could not find a valid modelname", r"Timestep too small",
                  r"simulation\(s\) aborted", r"no such vector", r"unknown subckt",
                  r"doAnalyses: TRAN:", r"measure .* failed"]


# A Newton iterate of the operating point search can put some 100 V across a kit varactor, whose
# behavioural charge source then prints a range error and goes on. Such an error is passed over
# only where the solution found is checked, within the rails by OP_RAIL_MARGIN and with no more
# than OP_CURRENT_MAX drawn from VDD. The message names the function (cosh) or, for a product, the
# operator and both operands.
RANGE_ERROR = r"Error: -?[\d.e+-]+(, -?[\d.e+-]+)? out of range for (\w+|[*/+-])$"
SEARCH_END = r"Initial Transient Solution|stepping completed"
OP_HEADING = "Operating point for the check"
OP_RAIL_MARGIN = 0.05
OP_CURRENT_MAX = 0.2


def first_error(text, solution_checked=False):
    """The first error line of an ngspice log, or None.

    With solution_checked, a range error is passed over when it belongs to an operating point
    search, that is when the initial solution or the end of a gmin or source stepping follows
    it in the log. The log holds stdout before stderr, and ngspice writes its notes and errors
    to stderr, so their order there is kept. The same error after the last search still counts,
    and so does every error without the check.
    """
    lines = text.splitlines()
    ends = [k for k, line in enumerate(lines) if re.search(SEARCH_END, line)]
    last_end = ends[-1] if ends else -1
    kept = []
    for k, line in enumerate(lines):
        in_search = k < last_end
        if solution_checked and in_search and (re.match(RANGE_ERROR, line.strip())
                                               or re.match(r"in line b\.", line.strip())):
            continue
        kept.append(line)
    kept = "\n".join(kept)
    for pattern in ERROR_PATTERNS:
        found = re.search(pattern, kept, re.MULTILINE | re.IGNORECASE)
        if found:
            return kept[found.start():].splitlines()[0].strip()
    return None


def solutions(text):
    """Every operating point that a log prints, as a list of {node: value}.

    Two layouts are read: the 'Initial Transient Solution' table of a transient, and the
    'name = value' lines that op_lines() prints under its heading before an AC run.
    """
    lines = text.splitlines()
    found = []
    for k, line in enumerate(lines):
        table = "Initial Transient Solution" in line
        if not table and line.strip() != OP_HEADING:
            continue
        nodes = {}
        for row in lines[k + 1:]:
            words = row.replace("=", " ").split()
            if table and (not words or row.startswith("----") or words[0] == "Node"):
                if nodes and not words:
                    break
                continue
            if not table and not words:
                continue
            if len(words) != 2:
                break
            try:
                nodes[words[0].lower()] = float(words[1])
            except ValueError:
                break
        if not nodes:
            raise BenchError("an operating point in the log is empty")
        found.append(nodes)
    return found


def check_solution(nodes, vdd):
    """Every node within the rails and the supply current within reason."""
    supply = nodes.get("vdd#branch")
    if supply is None:
        raise BenchError("the operating point has no supply current")
    if abs(supply) > OP_CURRENT_MAX:
        raise BenchError(f"the operating point draws {abs(supply):.3g} A from VDD")
    outside = {n: v for n, v in nodes.items()
               if "#" not in n and not -OP_RAIL_MARGIN <= v <= vdd + OP_RAIL_MARGIN}
    if outside:
        worst = max(outside, key=lambda n: abs(outside[n] - vdd / 2))
        raise BenchError(f"{len(outside)} nodes of the operating point lie outside the rails, "
                         f"{worst} at {outside[worst]:.3g} V")


def op_lines():
    """Control lines that print the operating point for the check, ahead of an AC run."""
    return ["op", f"echo {OP_HEADING}", "print all"]


def write_deck(name, body, wd):
    """Write NAME.sp with the corner's models and the block netlists, and the .spiceinit beside it."""
    wd = Path(wd)
    c = corner()
    title, _, rest = body.partition("\n")
    deck = wd / f"{name}.sp"
    deck.write_text(f"{title}\n{header_text(c)}.param vdd={c['vdd']}\n"
                    f".include {cells_path(wd)}\n{rest}")
    (wd / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                                   f"setcs sourcepath = ( $sourcepath {ROOT} )\n")
    return deck


def start_deck(name, body, wd, raw_name):
    """Start ngspice on a deck in the background, its saved vectors streamed to raw_name.

    Returns the process, with its log on stdout, and the raw file's path.
    """
    deck = write_deck(name, body, wd)
    raw = Path(wd) / raw_name
    raw.unlink(missing_ok=True)
    proc = subprocess.Popen(["ngspice", "-b", "-r", raw.name, deck.name], cwd=wd,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    return proc, raw


def run_deck(name, body, wd, raw=None, solution_checked=False, rails=None):
    """Run one deck in folder wd with the corner's models and the block netlists.

    body is a deck without models or blocks; its first line is the title. Returns the log text.
    Raises BenchError on any ngspice error (see first_error) or a non-zero exit. A run is bounded
    by its own simulated time, so no wall-clock limit is set here. With raw, ngspice streams every saved
    vector to that file as it goes, so a run that is cut short still leaves its data.

    A deck that holds a kit varactor gives rails (its VDD): every operating point that the log
    prints is then checked against them, and a range error in a search is passed over. The log
    must print one at least. A caller that checks its solutions itself gives solution_checked.
    """
    wd = Path(wd)
    deck = write_deck(name, body, wd)
    log = wd / f"{name}.log"
    command = ["ngspice", "-b"] + (["-r", str(raw)] if raw else []) + [deck.name]
    proc = subprocess.run(command, cwd=wd, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    log.write_text(text)
    if proc.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {proc.returncode}, see {log}")
    problem = first_error(text, solution_checked or rails is not None)
    if problem:
        raise BenchError(f"{name}: ngspice reported '{problem}', see {log}")
    if rails is not None:
        found = solutions(text)
        if not found:
            raise BenchError(f"{name}: the log prints no operating point to check, see {log}")
        for nodes in found:
            try:
                check_solution(nodes, rails)
            except BenchError as exc:
                raise BenchError(f"{name}: {exc}, see {log}")
    return text


def read_table(path, names):
    """Read an ngspice wrdata file (time and value pairs per vector) into a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise BenchError(f"garbled waveform file {path}: {exc}")
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise BenchError(f"{path}: expected {2 * len(names)} columns, found {data.shape[1]}")
    out = {"time": data[:, 0]}
    for i, n in enumerate(names):
        out[n] = data[:, 2 * i + 1]
    return out


def log_value(text, name):
    """A value that the deck printed as 'name = number'."""
    m = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not m:
        raise BenchError(f"the log has no value for {name}")
    return float(m.group(1))


# ------------------------------------------------------------------------------------------------
# Waveform measurement
# ------------------------------------------------------------------------------------------------
def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated; edge is rise, fall or both."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if t.size != v.size or t.size < 2:
        raise BenchError("crossings: time and value differ in length or are too short")
    a, b = v[:-1], v[1:]
    if edge == "rise":
        idx = np.nonzero((a < 0) & (b >= 0))[0]
    elif edge == "fall":
        idx = np.nonzero((a > 0) & (b <= 0))[0]
    elif edge == "both":
        idx = np.nonzero(((a < 0) & (b >= 0)) | ((a > 0) & (b <= 0)))[0]
    else:
        raise BenchError(f"crossings: unknown edge {edge}")
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def frequency(t, v, level, skip=0):
    """Mean frequency from the rising crossings, leaving out the first skip edges."""
    r = crossings(t, v, level, "rise")[skip:]
    if r.size < 3:
        raise BenchError("frequency: fewer than three rising edges")
    return (r.size - 1) / (r[-1] - r[0])


def duty_cycle(t, v, level, skip=0):
    """Mean high time over period, from whole periods after skip rising edges."""
    r = crossings(t, v, level, "rise")[skip:]
    f = crossings(t, v, level, "fall")
    if r.size < 2:
        raise BenchError("duty_cycle: fewer than two rising edges")
    highs = []
    for t0, t1 in zip(r[:-1], r[1:]):
        fall = f[(f > t0) & (f < t1)]
        if fall.size != 1:
            raise BenchError("duty_cycle: a period without exactly one falling edge")
        highs.append((fall[0] - t0) / (t1 - t0))
    return float(np.mean(highs))


def cpu_minutes():
    """CPU minutes used so far by this script and the simulations it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60.0


def figure(name, value, digits=6):
    """Print a figure as signoff reads it: BENCH.NAME is printed as NAME, under its bench."""
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} has no finite value")
    print(f"{name.split('.', 1)[-1]} = {value:.{digits}g}", flush=True)


def main(run):
    """Call run() and turn a BenchError into a message and a non-zero exit."""
    try:
        run()
    except BenchError as exc:
        print(f"bench failed: {exc}", file=sys.stderr, flush=True)
        sys.exit(1)
