# ------------------------------------------------------------------------------------------------
# test_loop.py   Progress reader and release checks of the whole-loop run
# ------------------------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import closedloop as cl
import todlc_sim as ts
import loop
from todlc_sim import BenchError

CASES = Path(__file__).resolve().parent / "cases"
STEP = 2e-12
VDD = 1.8


def raw_header(names):
    lines = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 0", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode("latin-1")


def points(rows):
    return np.asarray(rows, "<f8").tobytes()


def square(t, delay, period=cl.TREF, edge=40e-12):
    phase = np.mod(t - delay, period)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


def step(t, at, rising=True, edge=30e-12):
    level = np.clip((t - at) / edge, 0, 1) * VDD
    return level if rising else VDD - level


def release_run(hold_fall=1.02e-9 + 3 * cl.TREF, cp_rise=None, div_late=150e-12, cycles=12):
    """REF, a divider held low until its release, and the control lines around it."""
    t = np.arange(0, cycles * cl.TREF, STEP)
    ref = square(t, 1e-9)
    first_div = 1e-9 + 4 * cl.TREF + div_late
    div = np.where(t > first_div - 1e-9, square(t, 1e-9 + div_late), 0.0)
    cp_rise = first_div + 2e-9 if cp_rise is None else cp_rise
    return {"time": t, "ref": ref, "div": div, "preset": step(t, 2 * cl.TREF, rising=False),
            "hold": np.where(t < 0.5e-9, 0.0, step(t, hold_fall, rising=False)),
            "cpen": step(t, cp_rise), "chen": np.zeros_like(t), "locked": np.zeros_like(t),
            "cpo": np.full_like(t, 0.95), "cpob": np.full_like(t, 0.85),
            "supply": np.full_like(t, -12e-3)}, first_div


# ------------------------------------------------------------------------------------------------
# Streamed raw file
# ------------------------------------------------------------------------------------------------
def test_follower_returns_whole_points_as_they_come(tmp_path):
    path = tmp_path / "run.raw"
    follower = loop.RawFollower(path)
    assert follower.read() == {}

    path.write_bytes(raw_header(["time", "v(a)"])[:30])
    assert follower.read() == {}

    blob = raw_header(["time", "v(a)"]) + points([[0.0, 1.0], [1e-9, 2.0]])
    path.write_bytes(blob + points([[2e-9]]))
    first = follower.read()
    assert np.allclose(first["time"], [0.0, 1e-9])
    assert np.allclose(first["v(a)"], [1.0, 2.0])

    path.write_bytes(blob + points([[2e-9, 3.0], [3e-9, 4.0]]))
    second = follower.read()
    assert np.allclose(second["time"], [2e-9, 3e-9])
    assert np.allclose(second["v(a)"], [3.0, 4.0])
    assert follower.read() == {}


def test_follower_refuses_an_ascii_file(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_header(["time", "v(a)"]).replace(b"Binary:", b"Values:"))
    with pytest.raises(BenchError):
        loop.RawFollower(path).read()


def test_follower_refuses_a_garbled_variable_list(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_header(["time", "v(a)"]).replace(b"\t1\tv(a)\tvoltage", b"\t1"))
    with pytest.raises(BenchError):
        loop.RawFollower(path).read()


def test_trace_names_the_saved_vectors(tmp_path):
    names = ["time"] + [loop.raw_key(list(map(str.lower, [
        "ref", "xpll.div", "xpll.cpo", "xpll.cpob", "preset", "hold", "cpen", "chen", "locked",
        "vdd#branch"])), v) for v in loop.VECTORS.values()]
    path = tmp_path / "run.raw"
    row = [1e-9] + list(range(1, len(names)))
    path.write_bytes(raw_header(names) + points([row, row]))
    trace = loop.Trace()
    trace.add(loop.RawFollower(path).read())
    data = trace.data()
    assert data["ref"][0] == 1 and data["div"][0] == 2 and data["supply"][0] == 10


def test_current_and_voltage_keys():
    names = ["time", "ref", "vdd#branch"]
    assert loop.raw_key(names, "i(vdd)") == "vdd#branch"
    assert loop.raw_key(names, "v(ref)") == "ref"
    assert loop.raw_key(["time", "v(ref)", "i(vdd)"], "i(vdd)") == "i(vdd)"
    with pytest.raises(BenchError):
        loop.raw_key(names, "v(div)")


def test_empty_trace_fails():
    with pytest.raises(BenchError):
        loop.Trace().data()


# ------------------------------------------------------------------------------------------------
# Phase error and settling
# ------------------------------------------------------------------------------------------------
def test_late_and_early_divider_signs():
    ref = 1e-9 + np.arange(10) * cl.TREF
    times, errors = loop.paired_errors(ref, ref + 200e-12, 0.0)
    assert np.allclose(errors, 200e-12)
    times, errors = loop.paired_errors(ref, ref - 150e-12, 0.0)
    assert np.allclose(errors, -150e-12)


def test_edges_before_the_start_are_left_out():
    ref = 1e-9 + np.arange(10) * cl.TREF
    times, _ = loop.paired_errors(ref, ref + 100e-12, ref[4])
    assert times[0] == pytest.approx(ref[5])


def test_held_divider_gives_no_error():
    ref = 1e-9 + np.arange(10) * cl.TREF
    times, errors = loop.paired_errors(ref, np.array([2e-9]), 0.0)
    assert times.size == 0 and errors.size == 0


def test_settling_counts_from_the_release():
    times = 0.3e-6 + np.arange(600) * cl.TREF
    errors = 3e-12 + 200e-12 * np.exp(-(times - 0.3e-6) / 0.2e-6)
    settle, held = loop.settled(times, errors, 0.1e-6)
    expected = 0.3e-6 + 0.2e-6 * np.log(200 / 10) - 0.1e-6
    assert settle == pytest.approx(expected, abs=cl.TREF)
    assert held > 1e-6


def test_short_hold_is_not_settled():
    times = np.arange(100) * cl.TREF
    settle, held = loop.settled(times, np.full(100, 5e-12), 0.0)
    assert settle == 99.0 and held < 1e-6


def test_run_goes_on_until_chopping_has_held():
    data, _ = release_run(cycles=200)
    t = data["time"]
    assert not loop.finished(data, VDD / 2)
    data["chen"] = step(t, 0.2e-6)
    assert loop.finished(data, VDD / 2)
    data["chen"] = step(t, 0.4e-6)
    assert not loop.finished(data, VDD / 2)


# ------------------------------------------------------------------------------------------------
# Release sequence
# ------------------------------------------------------------------------------------------------
def test_release_events_in_order():
    data, first_div = release_run()
    events = loop.release_events(data, VDD / 2)
    assert events["preset"] == pytest.approx(2 * cl.TREF + 15e-12, abs=2e-12)
    assert events["first_div"] == pytest.approx(first_div + 20e-12, abs=2e-12)
    assert events["ch_en"] is None
    assert loop.order_problems(events, data, VDD / 2) == []


def test_pump_before_the_first_divider_edge_is_caught():
    data, first_div = release_run(cp_rise=None)
    data["cpen"] = step(data["time"], first_div - 3e-9)
    problems = loop.order_problems(loop.release_events(data, VDD / 2), data, VDD / 2)
    assert any("pump" in p for p in problems)


def test_hold_away_from_a_reference_edge_is_caught():
    data, _ = release_run(hold_fall=1e-9 + 3.5 * cl.TREF)
    problems = loop.order_problems(loop.release_events(data, VDD / 2), data, VDD / 2)
    assert any("hold" in p for p in problems)


def test_phase_error_starts_at_the_pump_enable():
    data, first_div = release_run(div_late=120e-12)
    times, errors = loop.phase_error(data, VDD / 2)
    assert times[0] > first_div + 2e-9
    assert np.allclose(errors, 120e-12, atol=1e-12)


def test_progress_every_fifty_nanoseconds():
    data, _ = release_run(cycles=30)
    lines, mark = loop.progress_lines(data, VDD / 2, loop.PROGRESS)
    assert len(lines) == int(data["time"][-1] / loop.PROGRESS)
    assert re.search(r"progress\s+50 ns\s+error\s+150.0 ps\s+vd\s+100.0 mV", lines[0])
    assert mark > data["time"][-1]


def test_progress_before_the_pump_shows_no_error():
    data, _ = release_run(cp_rise=120e-9, cycles=30)
    lines, _ = loop.progress_lines(data, VDD / 2, loop.PROGRESS)
    assert "error     none" in lines[1]
    assert "error    150.0 ps" in lines[2]


def test_report_needs_a_release():
    data, _ = release_run()
    data["preset"] = np.full_like(data["time"], VDD)
    with pytest.raises(BenchError):
        loop.report(data, {"vdd": VDD, "band": 9}, VDD / 2)


# ------------------------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------------------------
def test_operating_point_outside_the_rails_is_found():
    nodes = loop.operating_point((CASES / "loop_op.txt").read_text())
    assert nodes["xpll.cpo"] == pytest.approx(0.9)
    with pytest.raises(BenchError, match="xpll.xdiv1.xrl.n1 at 41.3 V"):
        ts.check_solution(nodes, VDD)
    nodes["xpll.xdiv1.xrl.n1"] = 0.9
    ts.check_solution(nodes, VDD)
    nodes["vdd#branch"] = -1.05
    with pytest.raises(BenchError, match="draws"):
        ts.check_solution(nodes, VDD)


def test_unfinished_operating_point_is_not_judged():
    text = (CASES / "loop_op.txt").read_text()
    assert loop.operating_point(text[:text.find("xpll.cpob") - 1]) is None
    assert loop.operating_point("no table here") is None


def test_garbled_operating_point_fails():
    text = (CASES / "loop_op.txt").read_text().replace("0.9000", "0.9x00", 1)
    with pytest.raises(BenchError):
        loop.operating_point(text)


def test_range_error_of_the_operating_point_search_is_passed_over():
    text = (CASES / "loop_op.txt").read_text()
    head = "Error: -1.01351e+08 out of range for cosh\n    in line b.xpll.xvco.xvbn.bcg\n"
    assert loop.log_error(head + text) is None


def test_errors_after_the_initial_solution_are_caught():
    text = (CASES / "loop_op.txt").read_text()
    late = "Error: -1.01351e+08 out of range for cosh\n"
    assert loop.log_error(text + late).startswith("Error: -1.01351e+08")
    assert "Timestep too small" in loop.log_error(text + "doAnalyses: TRAN:  Timestep too small\n")
    assert loop.log_error("Error: unknown subckt: x1 a b nothere\n" + text) is not None


# ------------------------------------------------------------------------------------------------
# Following a run
# ------------------------------------------------------------------------------------------------
def fake_run(tmp_path, stop, wait, good=True):
    op = (CASES / "loop_op.txt").read_text()
    if good:
        op = "\n".join(line for line in op.splitlines() if "41.3" not in line) + "\n"
    case = tmp_path / "op.txt"
    case.write_text(op)
    raw = tmp_path / "run.raw"
    proc = subprocess.Popen([sys.executable, str(CASES / "loop_fake_ngspice.py"), str(raw),
                             str(case), str(stop), "1" if wait else "0"],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    return proc, raw


def test_follow_prints_progress_of_a_short_run(tmp_path, capsys):
    proc, raw = fake_run(tmp_path, 0.3e-6, wait=False)
    text, trace, stopped, refused = loop.follow(proc, raw, VDD, smoke=True)
    out = capsys.readouterr().out
    assert refused is None and not stopped
    assert out.splitlines()[0].startswith("operating point: 6 nodes within the rails")
    assert len(re.findall(r"^progress", out, re.MULTILINE)) == 5
    assert trace.data()["time"][-1] == pytest.approx(0.3e-6, abs=1e-10)
    assert "Reference value" not in text


def test_follow_stops_a_settled_run(tmp_path, capsys):
    proc, raw = fake_run(tmp_path, 1.8e-6, wait=True)
    _, trace, stopped, refused = loop.follow(proc, raw, VDD, smoke=False)
    assert stopped and refused is None
    assert proc.returncode != 0
    data = trace.data()
    times, errors = loop.phase_error(data, VDD / 2)
    settle, held = loop.settled(times, errors, loop.release_events(data, VDD / 2)["preset"])
    assert 0.3e-6 < settle < 0.5e-6 and held >= 1e-6


def test_follow_refuses_an_operating_point_outside_the_rails(tmp_path, capsys):
    proc, raw = fake_run(tmp_path, 0.3e-6, wait=True, good=False)
    _, _, _, refused = loop.follow(proc, raw, VDD, smoke=True)
    assert "xpll.xdiv1.xrl.n1 at 41.3 V" in refused


# ------------------------------------------------------------------------------------------------
# Deck and container
# ------------------------------------------------------------------------------------------------
def test_container_width_matches_the_deck():
    text = (Path(loop.__file__).parent / "todlc_cosim.sv").read_text()
    sense = re.search(r"input\s+logic\s+\[(\d+):0\]\s+sense", text)
    drive = re.search(r"output\s+logic\s+\[(\d+):0\]\s+drive", text)
    assert int(sense.group(1)) + 1 == 4
    assert int(drive.group(1)) + 1 == len(loop.DRIVES)


def test_deck_sets_the_band_and_the_preset_state():
    deck = loop.deck_text("title", 9, VDD, "logic.vvp", 1e-6)
    assert "v(b0)=1.8 " in deck and "v(b1)=0 " in deck and "v(b3)=1.8 " in deck
    assert "v(en)=1.8 v(xdrive_en.mid)=0\n" in deck
    assert "v(cpen)=0 v(xdrive_cpen.mid)=1.8" in deck
    assert "[d_loss d_calfail d_caldone d_locked d_hold" in deck
    assert "[loss calfail caldone locked hold_l" in deck


def deck_settings(deck, card):
    """The key=value settings and the bare words of one dot card of a deck."""
    lines = [line.split()[1:] for line in deck.splitlines() if line.split()[:1] == [card]]
    assert len(lines) == 1
    return dict(word.split("=") for word in lines[0] if "=" in word), lines[0]


def test_deck_drops_breakpoints_that_would_force_femtosecond_steps():
    deck = loop.deck_text("title", 9, VDD, "logic.vvp", 1e-6)
    options, _ = deck_settings(deck, ".options")
    assert options["method"] == "trap" and options["bypass"] == "0"
    minbreak = float(options["minbreak"])

    # a breakpoint just past minbreak gives a first step of a tenth of the gap, and the short
    # copies lost the run at forced steps of 3 to 10 fs but kept it at 30 fs and more
    assert 0.1 * minbreak >= 30e-15
    assert minbreak <= loop.RAMP / 10
    assert minbreak < loop.MAX_STEP


def test_deck_keeps_the_step_cap():
    deck = loop.deck_text("title", 9, VDD, "logic.vvp", 1e-6)
    _, words = deck_settings(deck, ".tran")
    assert float(words[3]) == pytest.approx(3.91e-12)
    assert float(words[1]) == pytest.approx(1e-6)


def test_operating_point_deck_solves_without_bypass():
    deck = loop.deck_text("title", 9, VDD, "logic.vvp", 4e-12, options=loop.OP_OPTIONS)
    options, _ = deck_settings(deck, ".options")
    assert options["bypass"] == "0" and options["minbreak"] == "1e-12"


def test_run_deck_holds_the_solved_nodes():
    nodes = loop.operating_point((CASES / "loop_op.txt").read_text())
    nodes["xpll.xdiv1.xrl.n1"] = 0.9
    held = loop.fl.held_nodes(nodes, loop.GIVEN)
    deck = loop.deck_text("title", 9, VDD, "logic.vvp", 1e-6, held=held)
    assert ".ic v(xpll.cpo)=0.9" in deck and ".ic v(xpll.xdiv1.xrl.n1)=0.9" in deck
    assert ".ic v(xpll.xvco.tankp)" not in deck
    assert deck.index(".ic v(xpll.cpo)") < deck.index(".options")


def test_deck_settings_need_their_card():
    with pytest.raises(AssertionError):
        deck_settings("title\n.tran 2p 1u\n.end\n", ".options")


def test_cpu_time_of_a_process():
    assert loop.process_cpu_minutes(os.getpid()) >= 0
    assert loop.process_cpu_minutes(2 ** 30) is None
