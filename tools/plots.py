#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plots.py   Datasheet figures from the last bench runs
# ------------------------------------------------------------------------------------------------
# The PNG files in doc/img are written by this script (make plots) from the runs under build/bench.
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import closedloop as cl  # noqa: E402
import loop  # noqa: E402

OUT = ROOT / "doc" / "img"


def tuning(corners=("ss", "tt", "ff")):
    fig, axes = plt.subplots(1, len(corners), figsize=(10, 3.4), sharey=True)
    for ax, corner in zip(axes, corners):
        path = ROOT / "build" / "bench" / "vco" / corner / "tuning.csv"
        rows = list(csv.DictReader(path.open()))
        for band in sorted({int(r["band"]) for r in rows}):
            pts = sorted((float(r["vd"]), float(r["f_ghz"])) for r in rows if int(r["band"]) == band)
            ax.plot(*zip(*pts), lw=1)
        ax.axhspan(4.90, 5.10, color="0.85", zorder=0)
        ax.set_title(f"{corner}, schematic")
        ax.set_xlabel("Vd (V)")
    axes[0].set_ylabel("frequency (GHz)")
    fig.suptitle("Tuning curves of the 16 bands, VCO bench")
    fig.tight_layout()
    fig.savefig(OUT / "tuning.png", dpi=90)


def settling(bench, corner, title, root=ROOT, partial=False):
    wd = root / "build" / "bench" / bench / corner
    data = cl.read_raw(wd / f"{bench}.raw", partial)
    for key in ("xpll.div", "xpll.cpo", "xpll.cpob"):
        if key in data:
            data[key.split(".", 1)[1]] = data[key]
    times, errors = cl.phase_errors(data["time"], data["ref"], data["div"], data["ref"].max() / 2)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    top.plot(times * 1e6, errors * 1e12, ".", ms=2)
    top.axhspan(errors[-32:].mean() * 1e12 - 10, errors[-32:].mean() * 1e12 + 10, color="0.85")
    top.set_ylabel("DIV - REF (ps)")
    top.set_title(title)
    bottom.plot(data["time"] * 1e6, (data["cpo"] - data["cpob"]) * 1e3, lw=0.6)
    bottom.set_ylabel("Vd (mV)")
    bottom.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(OUT / f"{bench}_{corner}.png", dpi=90)


def alternation(corner):
    """Settling run and model split by chop phase, with the pair means that the agreement uses."""
    wd = ROOT / "build" / "bench" / "lock" / corner
    data = cl.read_raw(wd / "lock.raw")
    times, errors = cl.phase_errors(data["time"], data["ref"], data["div"], data["ref"].max() / 2)
    model = np.loadtxt(wd / "model_step.txt", ndmin=2)
    pairs = min(errors.size, model.shape[0]) // 2
    loop_pairs = errors[:2 * pairs].reshape(pairs, 2)
    model_pairs = model[:2 * pairs, 1].reshape(pairs, 2)
    pair_times = times[:2 * pairs:2] * 1e6

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    top.plot(pair_times, loop_pairs[:, 0] * 1e12, ".", ms=2, label="transistors, even cycles")
    top.plot(pair_times, loop_pairs[:, 1] * 1e12, ".", ms=2, label="transistors, odd cycles")
    top.plot(pair_times, model_pairs.mean(axis=1) * 1e12, lw=0.8, color="k", label="model, pair mean")
    top.set_ylabel("DIV - REF (ps)")
    top.set_title(f"Chop phases of the settling run at {corner} and the model on the same step")
    top.legend(fontsize=7)
    bottom.plot(pair_times, (loop_pairs[:, 1] - loop_pairs[:, 0]) * 1e12, lw=0.6, label="transistors")
    bottom.plot(pair_times, (model_pairs[:, 1] - model_pairs[:, 0]) * 1e12, lw=0.6, label="model")
    bottom.set_ylabel("odd - even (ps)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / f"lock_phases_{corner}.png", dpi=90)


def whole_loop(corner, title, root=ROOT):
    wd = root / "build" / "bench" / "loop" / corner
    setup = json.loads((wd / "setup.json").read_text())
    trace = loop.Trace()
    trace.add(loop.RawFollower(wd / f"{setup['run']}.raw").read())
    data = trace.data()
    level = setup["vdd"] / 2
    times, errors = loop.phase_error(data, level)
    events = loop.release_events(data, level)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    top.plot(times * 1e6, errors * 1e12, ".", ms=2)
    if errors.size >= loop.FINAL_CYCLES:
        final = errors[-loop.FINAL_CYCLES:].mean() * 1e12
        top.axhspan(final - 10, final + 10, color="0.85")
    top.set_ylabel("DIV - REF (ps)")
    top.set_title(title)

    # every point of a long run is more than the figure can show
    keep = slice(None, None, max(1, data["time"].size // 20000))
    bottom.plot(data["time"][keep] * 1e6, (data["cpo"] - data["cpob"])[keep] * 1e3, lw=0.6)
    for name, style in (("preset", ":"), ("hold", "--"), ("cp_en", "-."), ("ch_en", "-")):
        if events[name] is not None:
            for ax in (top, bottom):
                ax.axvline(events[name] * 1e6, color="0.5", ls=style, lw=0.8)
    bottom.set_ylabel("Vd (mV)")
    bottom.set_xlabel("time (us); lines at preset, hold, pump and chop release")
    fig.tight_layout()
    fig.savefig(OUT / f"loop_{corner}.png", dpi=90)


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    tuning()
    settling("lock", "tt", "Settling run at tt: PFD, pump, filter, bias on transistors, fitted oscillator")
    alternation("tt")
    # the whole-loop run may still be streaming; an optional folder holds the checkout it ran in
    loop_root = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT
    if (loop_root / "build" / "bench" / "loop" / "tt" / "setup.json").exists():
        whole_loop("tt", "Whole PLL on transistors with the logic at tt (make loop)", loop_root)
