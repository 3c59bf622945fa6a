# ------------------------------------------------------------------------------------------------
# test_pump.py   Charge balance and spur measurements
# ------------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import closedloop as cl
import pump
from todlc_sim import BenchError
from todlc_sim import crossings as ts_crossings

STEP = 1e-12
ICP = 200e-6


def square(t, delay, vdd=1.8, edge=40e-12):
    phase = np.mod(t - delay, cl.TREF)
    return vdd * (np.clip(phase / edge, 0, 1) - np.clip((phase - cl.TREF / 2) / edge, 0, 1))


def pulses(t, delay, width):
    return (np.mod(t - delay, cl.TREF) < width).astype(float)


def ramp(t, start, rise=10e-12):
    return np.clip((t - start) / rise, 0, 1)


START = 2e-9


def staircase_run(cycles, kick=0.0, bias=0.0, kick_cycles=1, drift=0.0, drift_cycles=3.5):
    """REF, DIV and the output currents of a pump that adds ICP over each cycle's DIV delay.

    DIV is periodic and REF leads it by each cycle's offset. The first kick_cycles cycles of every
    new offset add kick seconds of ICP more, every cycle bias, and cycle k drift decaying over
    drift_cycles.
    """
    t = np.arange(0, pump.run_stop(START, cycles), STEP)
    div = square(t, START)
    ref = np.zeros_like(t)
    io = np.zeros_like(t)
    since = 0
    for k, offset in enumerate(cycles):
        edge = START + k * cl.TREF
        cycle = (t >= edge - cl.TREF / 4) & (t < edge + 3 * cl.TREF / 4)
        ref[cycle] = square(t[cycle], edge - offset)
        since = 0 if k == 0 or offset != cycles[k - 1] else since + 1
        extra = kick if k > 0 and since < kick_cycles else 0.0
        width = 250e-12 + offset + bias + extra + drift * np.exp(-k / drift_cycles)
        io += ICP * (ramp(t, edge + 250e-12) - ramp(t, edge + width))
    return t, ref, div, io, -io


# ------------------------------------------------------------------------------------------------
# Staircase of offsets
# ------------------------------------------------------------------------------------------------
def test_schedule_settles_on_the_first_offset_then_holds_each():
    assert pump.schedule([1.0, 2.0], 2, settle=3) == [1.0, 1.0, 1.0, 1.0, 1.0, 2.0, 2.0]
    assert pump.schedule([2.0, 1.0], 2, settle=1) == [2.0, 2.0, 2.0, 1.0, 1.0]


def test_schedule_refuses_an_odd_hold_or_no_offset():
    with pytest.raises(BenchError):
        pump.schedule([0.0], 3, settle=2)
    with pytest.raises(BenchError):
        pump.schedule([], 2, settle=2)


def test_ref_points_lead_each_rise_by_its_offset():
    points = pump.ref_points([0.0, 10e-12, -10e-12], 1.8, 1e-9, edge=50e-12)
    rises = [t for (t, v), (_, before) in zip(points[1:], points[:-1]) if v == 1.8 and before == 0.0]
    assert rises == pytest.approx([1.05e-9, 1.04e-9 + cl.TREF, 1.06e-9 + 2 * cl.TREF], abs=1e-15)
    assert points[2][0] - points[1][0] == pytest.approx(50e-12)
    assert points[3][0] - points[1][0] == pytest.approx(cl.TREF / 2)


def test_ref_points_refuse_overlapping_edges_or_a_start_before_zero():
    with pytest.raises(BenchError):
        pump.ref_points([0.0, cl.TREF], 1.8, 1e-9)
    with pytest.raises(BenchError):
        pump.ref_points([0.0], 1.8, -1e-9)


def test_run_stops_before_the_next_cycle_but_after_the_last_window():
    cycles = [0.0] * 6
    stop = pump.run_stop(START, cycles)
    assert stop == pytest.approx(START + 5.75 * cl.TREF)
    assert START + 5.5 * cl.TREF < stop < START + 6 * cl.TREF


# ------------------------------------------------------------------------------------------------
# Charge of each held offset
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("offsets", [(-5e-12, 7e-12), (7e-12, -5e-12)])
def test_held_charges_give_each_offset_its_own_charge(offsets):
    cycles = pump.schedule(list(offsets), 4, settle=2)
    held = pump.held_charges(*staircase_run(cycles), 0.9, cycles, 4, settle=2)
    assert len(held) == 2
    for (pins, charge), offset in zip(held, offsets):
        assert pins == pytest.approx(offset, abs=0.1e-12)
        assert charge == pytest.approx(2 * ICP * offset, abs=2 * ICP * 0.1e-12)


def test_held_charges_skip_the_first_chop_period_of_a_hold():
    cycles = pump.schedule([0.0, 10e-12], 4, settle=2)
    held = pump.held_charges(*staircase_run(cycles, kick=30e-12), 0.9, cycles, 4, settle=2)
    assert held[1][1] == pytest.approx(2 * ICP * 10e-12, abs=2 * ICP * 0.1e-12)


def test_held_charges_count_only_the_differential_current():
    cycles = pump.schedule([3e-12], 2, settle=2)
    t, ref, div, io, _ = staircase_run(cycles, bias=20e-12)
    held = pump.held_charges(t, ref, div, io, io, 0.9, cycles, 2, settle=2)
    assert held[0][1] == pytest.approx(0.0, abs=1e-18)


def test_held_charges_of_a_garbled_run_fail():
    cycles = pump.schedule([0.0, 5e-12], 2, settle=2)
    t, ref, div, io, iob = staircase_run(cycles)
    with pytest.raises(BenchError):
        pump.held_charges(t, ref, div, io, iob, 0.9, cycles + [5e-12], 2, settle=2)
    with pytest.raises(BenchError):
        pump.held_charges(t, ref, div, io, iob, 0.9, cycles[:-1], 2, settle=2)
    with pytest.raises(BenchError):
        pump.held_charges(t, ref, np.zeros_like(div), io, iob, 0.9, cycles, 2, settle=2)
    with pytest.raises(BenchError):
        pump.held_charges(t[::-1], ref, div, io, iob, 0.9, cycles, 2, settle=2)


def test_held_charges_of_the_fine_schedule_leave_out_a_step_that_lasts_two_cycles():
    schedule = pump.schedule([0.0, 10e-12], pump.FINE_HOLD, pump.FINE_SETTLE)
    run = staircase_run(schedule, kick=30e-12, kick_cycles=2)
    held = pump.held_charges(*run, 0.9, schedule, pump.FINE_HOLD, pump.FINE_SETTLE)
    assert held[1][1] == pytest.approx(2 * ICP * 10e-12, abs=2 * ICP * 0.1e-12)

    # a hold of one chop period reads the step's charge
    short = pump.schedule([0.0, 10e-12], 2, pump.FINE_SETTLE)
    held = pump.held_charges(*staircase_run(short, kick=30e-12, kick_cycles=2), 0.9, short, 2,
                             pump.FINE_SETTLE)
    assert held[1][1] == pytest.approx(2 * ICP * 40e-12, abs=2 * ICP * 0.1e-12)


def test_held_charges_of_the_fine_schedule_wait_for_the_start_up_to_decay():
    schedule = pump.schedule([0.0, 6e-12], pump.FINE_HOLD, pump.FINE_SETTLE)
    run = staircase_run(schedule, drift=15e-12)
    held = pump.held_charges(*run, 0.9, schedule, pump.FINE_HOLD, pump.FINE_SETTLE)
    assert held[0][1] == pytest.approx(0.0, abs=2 * ICP * 0.1e-12)
    assert held[1][1] == pytest.approx(2 * ICP * 6e-12, abs=2 * ICP * 0.1e-12)

    # eight settling cycles still read the start-up
    short = pump.schedule([0.0, 6e-12], 2, 8)
    held = pump.held_charges(*staircase_run(short, drift=15e-12), 0.9, short, 2, 8)
    assert held[0][1] > 2 * ICP * 1e-12


# ------------------------------------------------------------------------------------------------
# Edges at the pins and REF's placing
# ------------------------------------------------------------------------------------------------
def periodic_pair(cycles, late, start=START):
    """REF and DIV square waves, DIV late on REF by late in every cycle."""
    t = np.arange(0, pump.run_stop(start, [0.0] * cycles), STEP)
    return t, square(t, start), square(t, start + late)


@pytest.mark.parametrize("late", [37e-12, -53e-12])
def test_placed_start_moves_ref_onto_div(late):
    t, ref, div = periodic_pair(pump.PLACE_CYCLES, late)
    assert pump.placed_start(t, ref, div, 0.9, 4e-9) == pytest.approx(4e-9 + late, abs=0.01e-12)


def test_placed_start_reads_the_last_chop_period():
    t, ref, div = periodic_pair(pump.PLACE_CYCLES, 37e-12)
    early = t < START + (pump.PLACE_CYCLES - 2.5) * cl.TREF
    div = np.where(early, square(t, START + 400e-12), div)
    assert pump.placed_start(t, ref, div, 0.9, 4e-9) == pytest.approx(4e-9 + 37e-12, abs=0.01e-12)


def test_placed_start_of_a_short_or_broken_run_fails():
    t, ref, div = periodic_pair(3, 37e-12)
    with pytest.raises(BenchError):
        pump.placed_start(t, ref, div, 0.9, 4e-9, cycles=3)
    t, ref, div = periodic_pair(pump.PLACE_CYCLES, 37e-12)
    with pytest.raises(BenchError):
        pump.placed_start(t, ref, np.zeros_like(div), 0.9, 4e-9)
    with pytest.raises(BenchError):
        pump.placed_start(t, ref, div, 0.9, 4e-9, cycles=pump.PLACE_CYCLES + 2)


def test_pin_edges_leave_out_a_div_edge_before_the_run():
    t, ref, div = periodic_pair(4, 5e-12, start=4e-9)
    div = np.where(t < 1e-9, 1.8 * ((t > 0.3e-9) & (t < 0.6e-9)), div)
    assert ts_crossings(t, div, 0.9).size == 5
    ref_edges, div_edges = pump.pin_edges(t, ref, div, 0.9, 4)
    assert div_edges - ref_edges == pytest.approx([5e-12] * 4, abs=0.01e-12)


def test_pin_edges_refuse_a_div_edge_far_from_its_ref_edge():
    t, ref, div = periodic_pair(4, 2e-9)
    with pytest.raises(BenchError):
        pump.pin_edges(t, ref, div, 0.9, 4)


@pytest.mark.parametrize("rise", [100e-12, 200e-12])
def test_rise_time_of_a_ramp(rise):
    t = np.arange(0, 5 * cl.TREF, STEP)
    v = square(t, 1e-9, edge=rise)
    assert pump.rise_time(t, v, 1.8) == pytest.approx(0.8 * rise, abs=0.5e-12)


def test_rise_time_of_a_flat_or_short_clock_fails():
    t = np.arange(0, 5 * cl.TREF, STEP)
    with pytest.raises(BenchError):
        pump.rise_time(t, np.zeros_like(t), 1.8)
    with pytest.raises(BenchError):
        pump.rise_time(t, 0.85 * square(t, 1e-9), 1.8)


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------
def deck_cards(deck, name):
    """Words of every line of the deck that starts with name."""
    return [line.split() for line in deck.splitlines() if line.split()[:1] == [name]]


CASES = Path(__file__).resolve().parent / "cases"
STAGE_TEXT = pump.divider_stage((CASES / "pump_divider.spice").read_text())
CLOCK = dict(low=0.0, high=1.8, rise=120e-12, fall=160e-12, high_time=1.5e-9)


def small_deck(runs=None, clock=CLOCK):
    runs = [("run", 0.1, [0.0] * 4)] if runs is None else runs
    return pump.charge_deck("title", 1.8, 4e-9, runs, STAGE_TEXT, clock)


def test_deck_runs_without_device_bypass():
    for deck in (small_deck(), pump.clock_deck("title")):
        cards = deck_cards(deck, ".options")
        assert len(cards) == 1
        options = dict(word.split("=") for word in cards[0] if "=" in word)
        assert options["bypass"] == "0" and options["method"] == "trap"
        assert float(options["reltol"]) == pump.RELTOL


def test_deck_drives_the_detector_as_the_loop_does():
    deck = small_deck()
    assert deck_cards(deck, "xrefbuf") == [["xrefbuf", "refin", "ref", "vdd", "0", "bench_buffer"]]
    assert deck_cards(deck, "xrefdiv") == [["xrefdiv", "vdd", "0", "ref", "ckl", "todlc_refdiv4"]]
    assert deck_cards(deck, "xstage") == [["xstage", "vdd", "0", "ck", "clear", "div",
                                           pump.STAGE]]
    assert deck_cards(deck, "xdiv8") == []
    assert deck_cards(deck, "xpfd")[0][3:5] == ["ref", "div"]
    assert deck_cards(deck, "creflogic")[0][1:] == ["ref", "0", "5f"]
    assert deck_cards(deck, "cdivlogic")[0][1:] == ["div", "0", "5f"]
    assert "alter @vref[pwl]" in deck and "@vdiv" not in deck
    assert STAGE_TEXT.strip() in deck


def pulse_words(deck, name):
    return [float(w) for w in " ".join(deck_cards(deck, name)[0][3:]).replace("pulse(", "")
            .rstrip(")").split()]


@pytest.mark.parametrize("rise, fall", [(120e-12, 160e-12), (160e-12, 120e-12)])
def test_deck_clocks_the_stage_with_the_measured_edges(rise, fall):
    clock = dict(CLOCK, low=-0.03, high=1.86, rise=rise, fall=fall)
    low, high, delay, rise_full, fall_full, width, period = pulse_words(small_deck(clock=clock),
                                                                       "vck")
    assert (low, high) == pytest.approx((-0.03, 1.86))
    assert rise_full == pytest.approx(rise / 0.8, rel=1e-3)
    assert fall_full == pytest.approx(fall / 0.8, rel=1e-3)
    assert width + (rise_full + fall_full) / 2 == pytest.approx(CLOCK["high_time"], rel=1e-3)
    assert period == pytest.approx(cl.TREF / 2, rel=1e-4)
    assert delay == pytest.approx(pump.STAGE_START, rel=1e-3)
    clear = [float(w) for w in deck_cards(small_deck(), "vclear")[0][5:7]]
    assert clear[0] + clear[1] < delay


def test_deck_refuses_a_clock_without_room_for_its_high_time():
    with pytest.raises(BenchError):
        small_deck(clock=dict(CLOCK, rise=1.3e-9, fall=1.3e-9))


def test_clock_deck_clocks_the_divider_at_eight_times_the_reference():
    deck = pump.clock_deck("title")
    assert deck_cards(deck, "xdiv8") == [["xdiv8", "vdd", "0", "inp", "inn", "hold", "div",
                                          "todlc_tspcdiv8"]]
    assert deck_cards(deck, "wrdata") == [["wrdata", "clock.txt", "v(xdiv8.ck3)"]]
    for name in ("vclkp", "vclkn"):
        words = " ".join(deck_cards(deck, name)[0]).replace("pulse(", "").rstrip(")").split()
        assert float(words[-1]) == pytest.approx(cl.TREF / 8)
        assert float(words[-2]) + float(words[-3]) == pytest.approx(cl.TREF / 16)


def test_deck_holds_each_run_at_its_lock_point_and_stop():
    deck = small_deck([("a", 0.3, [0.0] * 4), ("b", -0.2, [5e-12] * 6)])
    assert "alter vho dc = 1.050000" in deck and "alter vhob dc = 0.750000" in deck
    assert "alter vho dc = 0.800000" in deck and "alter vhob dc = 1.000000" in deck
    stops = [float(words[2]) for words in deck_cards(deck, "tran")]
    assert stops == pytest.approx([4e-9 + 3.75 * cl.TREF, 4e-9 + 5.75 * cl.TREF])


# ------------------------------------------------------------------------------------------------
# Divider's last stage
# ------------------------------------------------------------------------------------------------
def stage_devices(text):
    return [line.split()[0].lower() for line in text.splitlines()
            if line and not line.startswith(".")]


def test_divider_stage_takes_the_last_toggle_driver_clear_and_output_wire():
    assert STAGE_TEXT.splitlines()[0].split() == [".subckt", pump.STAGE, "vdd", "vss", "ck3",
                                                  "holds", "div"]
    assert STAGE_TEXT.splitlines()[-1].split() == [".ends", pump.STAGE]
    assert sorted(stage_devices(STAGE_TEXT)) == sorted(
        ["xclr3", "xp31", "xp32", "xn33", "xp34", "xn35", "xn36", "xp37", "xn38", "xn39", "xpo1",
         "xno1", "xpo2", "xno2", "cwdiv"])
    assert "xn39     F3    Y3   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in STAGE_TEXT


def test_divider_stage_of_the_schematic():
    text = (Path(pump.ts.ROOT) / "spice" / "todlc_tspcdiv8.spice").read_text()
    assert sorted(stage_devices(pump.divider_stage(text))) == sorted(stage_devices(STAGE_TEXT))


@pytest.mark.parametrize("edit", [
    ("xn38     Q3B   CK3  F3", "xn38     Q3B   CK2  F3"),
    ("xclr3    Q3B   HOLDS", "xclr3    Q3B   HOLD"),
    ("cwck3    CK3   VSS 2f",
     "cwck3    CK3   VSS 2f\nxload    ND    DIVB VSS VSS sky130_fd_pr__nfet_01v8"),
    ("cwdiv    DIV   VSS 3f", "cwdiv    DIV   VSS 3f\nvprobe   DIV   VSS 0"),
    ("xno2     DIV   DIVB VSS VSS", "xno2     DIV   DIVB VSS"),
    (".ends todlc_tspcdiv8", ""),
    (".subckt todlc_tspcdiv8 VDD VSS INP INN HOLD DIV",
     ".subckt todlc_tspcdiv8 VDD VSS INP INN HOLD OUT"),
    (".subckt todlc_tspcdiv8", ".subckt todlc_tspcdiv4"),
    ("xpo2     DIV   DIVB VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=2\n"
     "xno2     DIV   DIVB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15", ""),
])
def test_divider_stage_of_a_changed_or_garbled_divider_fails(edit):
    text = (CASES / "pump_divider.spice").read_text()
    assert edit[0] in text
    with pytest.raises(BenchError):
        pump.divider_stage(text.replace(edit[0], edit[1]))


def test_divider_stage_of_two_definitions_fails():
    text = (CASES / "pump_divider.spice").read_text()
    with pytest.raises(BenchError):
        pump.divider_stage(text + text)


def trapezoid(t, low, high, delay, rise, fall, high_time, period):
    """Clock of 10-90 % rise and fall and a high time at mid-swing."""
    full_rise, full_fall = rise / 0.8, fall / 0.8
    flat = high_time - (full_rise + full_fall) / 2
    phase = np.mod(t - delay, period)
    up = np.clip(phase / full_rise, 0, 1)
    down = np.clip((phase - full_rise - flat) / full_fall, 0, 1)
    return low + (high - low) * (up - down)


@pytest.mark.parametrize("rise, fall", [(100e-12, 150e-12), (150e-12, 100e-12)])
def test_clock_shape_of_a_trapezoid(rise, fall):
    period = cl.TREF / 2
    t = np.arange(0, 20e-9, STEP)
    v = trapezoid(t, -0.03, 1.86, 1.3e-9, rise, fall, 1.4e-9, period)
    shape = pump.clock_shape(t, v, 6e-9, period)
    assert shape["low"] == pytest.approx(-0.03, abs=1e-3)
    assert shape["high"] == pytest.approx(1.86, abs=1e-3)
    assert shape["rise"] == pytest.approx(rise, abs=0.5e-12)
    assert shape["fall"] == pytest.approx(fall, abs=0.5e-12)
    assert shape["high_time"] == pytest.approx(1.4e-9, abs=1e-12)


def test_clock_shape_leaves_out_edges_before_the_start():
    period = cl.TREF / 2
    t = np.arange(0, 20e-9, STEP)
    v = trapezoid(t, 0.0, 1.8, 1.3e-9, 100e-12, 150e-12, 1.4e-9, period)
    v = np.where(t < 5e-9, trapezoid(t, 0.0, 1.8, 1.3e-9, 400e-12, 400e-12, 1.4e-9, period), v)
    assert pump.clock_shape(t, v, 6e-9, period)["rise"] == pytest.approx(100e-12, abs=0.5e-12)


def test_clock_shape_of_a_wrong_flat_short_or_garbled_clock_fails():
    period = cl.TREF / 2
    t = np.arange(0, 20e-9, STEP)
    v = trapezoid(t, 0.0, 1.8, 1.3e-9, 100e-12, 150e-12, 1.4e-9, period)
    with pytest.raises(BenchError):
        pump.clock_shape(t, trapezoid(t, 0.0, 1.8, 1.3e-9, 100e-12, 150e-12, 1.4e-9, 2 * period),
                         6e-9, period)
    with pytest.raises(BenchError):
        pump.clock_shape(t, np.zeros_like(t), 6e-9, period)
    with pytest.raises(BenchError):
        pump.clock_shape(t, v, 16e-9, period)
    with pytest.raises(BenchError):
        pump.clock_shape(t[::-1], v, 6e-9, period)
    with pytest.raises(BenchError):
        pump.clock_shape(t, np.where(t > 10e-9, np.nan, v), 6e-9, period)


# ------------------------------------------------------------------------------------------------
# The loop's lock point
# ------------------------------------------------------------------------------------------------
def fake_oscillator(monkeypatch, base, gain):
    """Bands 50 MHz apart, band 0 at base at Vd = 0, rising by gain per volt."""
    def tuning_curve(bands, vds, wd):
        return {(band, vd): base + 50e6 * band + gain * vd for band in bands for vd in vds}
    monkeypatch.setattr(pump.lock, "tuning_curve", tuning_curve)


@pytest.mark.parametrize("base, band, vd", [
    (4.61e9, 8, -0.01e9 / 150e6),
    (4.585e9, 8, 0.015e9 / 150e6),
])
def test_loop_vd_is_the_searched_band_at_the_target(monkeypatch, base, band, vd):
    fake_oscillator(monkeypatch, base, 150e6)
    found_band, found_vd = pump.loop_vd(None)
    assert found_band == band
    assert found_vd == pytest.approx(vd, abs=1e-3)


def test_loop_vd_out_of_the_control_range_fails(monkeypatch):
    fake_oscillator(monkeypatch, 4.61e9, 10e6)
    with pytest.raises(BenchError):
        pump.loop_vd(None)


# ------------------------------------------------------------------------------------------------
# Search for zero charge
# ------------------------------------------------------------------------------------------------
def search(charge, steps=pump.ITERATIONS):
    coarse = [(x, charge(x)) for x in pump.COARSE]
    fine = []
    for _ in range(steps):
        centre = pump.next_centre(coarse, fine)
        fine += [(x, charge(x)) for x in (centre - pump.FINE_SPAN, centre + pump.FINE_SPAN)]
        if pump.fine_zero(fine) is not None:
            break
    return fine


def bent(x):
    return ICP * (2.7 * x - 65e-12 if x < 10e-12 else 0.8 * (x - 10e-12) - 38e-12)


def test_secant_finds_the_zero_of_a_line_in_both_orders():
    line = [(x, 1.5 * ICP * (x - 12e-12)) for x in (0.0, 10e-12)]
    assert pump.secant(line) == pytest.approx(12e-12)
    assert pump.secant(line[::-1]) == pytest.approx(12e-12)


def test_estimate_bounds_a_long_secant_step():
    points = [(0.0, ICP * -300e-12), (10e-12, ICP * -290e-12)]
    assert pump.estimate(points) == pytest.approx(10e-12 + pump.LONGEST_STEP)
    assert pump.estimate(points[::-1]) == pytest.approx(10e-12 + pump.LONGEST_STEP)


def test_secant_fits_a_line_through_noisy_points():
    points = [(-20e-12, ICP * -120e-12), (20e-12, ICP * -25e-12), (33e-12, ICP * -4e-12),
              (37e-12, ICP * -12e-12)]
    assert 30e-12 < pump.secant(points) < 50e-12


def test_estimate_interpolates_inside_the_closest_bracket_in_both_orders():
    points = [(-40e-12, -ICP * 80e-12), (0.0, -ICP * 10e-12), (40e-12, ICP * 30e-12)]
    assert pump.estimate(points) == pytest.approx(10e-12)
    assert pump.estimate(points[::-1]) == pytest.approx(10e-12)


@pytest.mark.parametrize("charge, zero", [
    (lambda x: ICP * 1.4 * (x - 23e-12), 23e-12),
    (lambda x: ICP * 1.4 * (x + 23e-12), -23e-12),
    (lambda x: ICP * 1.4 * (x - 57e-12), 57e-12),
    (bent, 57.5e-12),
])
def test_search_finds_the_zero(charge, zero):
    found = pump.fine_zero(search(charge))
    assert found == pytest.approx(zero, abs=0.3e-12)


def fast_bend(zero):
    """Charge bent as at the fast corner: -126 and +110 ps of charge at -40 and +40 ps."""
    return lambda x: ICP * (2.95 * (x - zero) - 0.0049e12 * (x - zero) ** 2)


@pytest.mark.parametrize("zero", [-30e-12, -3e-12, 3e-12, 30e-12])
def test_coarse_zero_point_keeps_a_bent_charge_to_one_fine_run(zero):
    found = pump.fine_zero(search(fast_bend(zero), steps=1))
    assert found == pytest.approx(zero, abs=0.05e-12)


def test_fine_zero_waits_for_a_narrow_bracket():
    wide = [(0.0, -10e-15), (7e-12, 10e-15)]
    assert pump.fine_zero(wide, span=3e-12) is None
    assert pump.fine_zero([(0.0, -10e-15), (2e-12, -5e-15)], span=3e-12) is None
    narrow = [(6e-12, 30e-15), (0.0, -10e-15)]
    assert pump.fine_zero(narrow, span=3e-12) == pytest.approx(1.5e-12)


def test_fine_zero_takes_a_bracket_narrow_at_the_sources_in_both_orders():
    # one fine pair 6 ps apart at the sources landed 7.2 ps apart at the pins
    points = [(-1.7e-12, -7.2e-15), (5.5e-12, 8.2e-15)]
    sources = {-1.7e-12: -1.8e-12, 5.5e-12: 4.2e-12}
    zero = -1.7e-12 + 7.2e-12 * 7.2 / 15.4
    assert pump.fine_zero(points, span=3e-12) is None
    assert pump.fine_zero(points, span=3e-12, sources=sources) == pytest.approx(zero)
    assert pump.fine_zero(points[::-1], span=3e-12, sources=sources) == pytest.approx(zero)
    # a pair of pairs whose closest bracket spans 9 ps at the sources stays open
    wide = {-1.7e-12: -4.8e-12, 5.5e-12: 4.2e-12}
    assert pump.fine_zero(points, span=3e-12, sources=wide) is None
    assert pump.fine_zero(points[::-1], span=3e-12, sources=wide) is None


def test_fine_zero_of_a_point_without_its_source_fails():
    points = [(-1.7e-12, -7.2e-15), (5.5e-12, 8.2e-15)]
    with pytest.raises(BenchError):
        pump.fine_zero(points, span=3e-12, sources={-1.7e-12: -1.8e-12})


def test_a_falling_or_flat_charge_is_refused():
    with pytest.raises(BenchError):
        pump.estimate([(0.0, 1e-15), (10e-12, -1e-15)])
    with pytest.raises(BenchError):
        pump.estimate([(0.0, -1e-15), (10e-12, -2e-15)])
    with pytest.raises(BenchError):
        pump.bracket([(0.0, 1e-15), (10e-12, -1e-15)])
    with pytest.raises(BenchError):
        pump.secant([(0.0, 1e-15), (10e-12, 1e-15)])
    with pytest.raises(BenchError):
        pump.secant([(0.0, 1e-15)])


# ------------------------------------------------------------------------------------------------
# Ripple and spurs
# ------------------------------------------------------------------------------------------------
def ripple(amplitude, phase, freq, ramp=0.0, periods=8):
    t = np.arange(0, periods / freq, STEP)
    return t, amplitude * np.cos(2 * np.pi * freq * t + phase) + ramp * t


def test_tone_phasor_gives_amplitude_and_phase():
    t, v = ripple(2e-3, 0.7, cl.FREF)
    phasor = pump.tone_phasor(t, v, cl.FREF, 4)
    assert abs(phasor) == pytest.approx(2e-3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-2)


def test_tone_phasor_removes_a_drift():
    t, v = ripple(1e-3, 0.0, cl.FREF, ramp=1e4)
    assert abs(pump.tone_phasor(t, v, cl.FREF, 4)) == pytest.approx(1e-3, rel=0.02)


def test_tone_phasor_separates_the_two_tones():
    t, v = ripple(1e-3, 0.0, cl.FREF)
    _, half = ripple(3e-3, 0.0, cl.FREF / 2, periods=4)
    v = v + half
    assert abs(pump.tone_phasor(t, v, cl.FREF, 4)) == pytest.approx(1e-3, rel=0.01)
    assert abs(pump.tone_phasor(t, v, cl.FREF / 2, 2)) == pytest.approx(3e-3, rel=0.01)


def test_tone_phasor_of_a_short_or_broken_run_fails():
    t, v = ripple(1e-3, 0.0, cl.FREF, periods=2)
    with pytest.raises(BenchError):
        pump.tone_phasor(t, v, cl.FREF, 4)
    v[10] = np.nan
    with pytest.raises(BenchError):
        pump.tone_phasor(t, v, cl.FREF, 1)


def test_port_spur_of_differential_ripple():
    spur = pump.port_spur_dbc(1e-3, -1e-3, 150e6, -150e6, cl.FREF)
    assert spur == pytest.approx(20 * np.log10(300e6 * 1e-3 / cl.FREF / 2))


def test_port_spur_of_common_mode_ripple_follows_the_gain_difference():
    matched = pump.port_spur_dbc(1e-3, 1e-3, 150e6, -150e6, cl.FREF)
    unequal = pump.port_spur_dbc(1e-3, 1e-3, 150e6, -120e6, cl.FREF)
    swapped = pump.port_spur_dbc(1e-3, 1e-3, 120e6, -150e6, cl.FREF)
    assert matched == -300.0
    assert unequal == pytest.approx(20 * np.log10(30e6 * 1e-3 / cl.FREF / 2))
    assert swapped == pytest.approx(unequal)


@pytest.mark.parametrize("ends", [
    [(-0.35, -6e-12), (0.35, 8e-12)],
    [(0.35, 8e-12), (-0.35, -6e-12)],
])
def test_seeded_centre_lies_on_the_line_between_the_ends_in_both_orders(ends):
    assert pump.seeded_centre(0.0, ends) == pytest.approx(1e-12)
    assert pump.seeded_centre(0.175, ends) == pytest.approx(4.5e-12)
    assert pump.seeded_centre(-0.35, ends) == pytest.approx(-6e-12)


def test_seeded_centre_of_ends_at_one_vd_fails():
    with pytest.raises(BenchError):
        pump.seeded_centre(0.0, [(0.1, -6e-12), (0.1, 8e-12)])


@pytest.mark.parametrize("zeros", [
    dict(low=-6e-12, mid=1e-12, high=8e-12, loop=3e-12),
    dict(low=-6e-12, mid=9e-12, high=8e-12, loop=-12e-12),
])
def test_points_without_a_staircase_start_on_the_ends_line_and_still_close(zeros):
    plans_run = []

    def runner(tag, lock_points, plans):
        plans_run.append(plans)
        return [(point, [(x, ICP * 1.4 * (x - zeros[point])) for x in offsets],
                 {x: x for x in offsets}, None) for point, offsets, _, _ in plans]
    lock_points = dict(pump.LOCK_POINTS, loop=0.12)
    spe, _ = pump.zero_offsets(lock_points, runner)
    assert spe == pytest.approx(zeros, abs=0.01e-12)
    first = {point: np.mean(offsets) for point, offsets, _, _ in plans_run[1]}
    assert first["mid"] == pytest.approx(1e-12, abs=0.01e-12)
    assert first["loop"] == pytest.approx(1e-12 + 0.12 / 0.7 * 14e-12, abs=0.01e-12)


def pins_runner(zeros, wander, sign=1.0, plans_run=None):
    """Runner whose DIV lands at the pins moved by wander(offset, its run's offsets).

    The charge follows the offset at the pins.
    """
    def runner(tag, lock_points, plans):
        if plans_run is not None:
            plans_run.append(plans)
        out = []
        for point, offsets, _, _ in plans:
            at_pins = {x: x + wander(x, offsets) for x in offsets}
            out.append((point, [(x, sign * ICP * 1.4 * (at_pins[x] - zeros[point])) for x in offsets],
                        at_pins, None))
        return out
    return runner


ZEROS = dict(low=-6e-12, mid=1e-12, high=8e-12, loop=3e-12)


def test_zero_is_found_at_the_pins_when_the_stage_swaps_two_fine_offsets():
    # each fine pair lands at the pins in the opposite order to its sources
    def wander(x, offsets):
        if len(offsets) != 2:
            return 0.0
        return 4.5e-12 if x == min(offsets) else -4.5e-12
    lock_points = dict(pump.LOCK_POINTS, loop=0.12)
    spe, _ = pump.zero_offsets(lock_points, pins_runner(ZEROS, wander))
    assert spe == pytest.approx(ZEROS, abs=0.01e-12)


def test_zero_is_found_when_the_pins_stretch_every_fine_pair_past_two_spans():
    # as in a mismatch sample at tt: a fine pair 6 ps apart at the sources lands 7.2 ps apart at
    # the pins, on every step
    def wander(x, offsets):
        if len(offsets) != 2:
            return 0.0
        return 0.2 * (x - float(np.mean(offsets))) + 1.0e-12
    plans_run = []
    lock_points = dict(pump.LOCK_POINTS, loop=0.12)
    spe, _ = pump.zero_offsets(lock_points, pins_runner(ZEROS, wander, plans_run=plans_run))
    assert spe == pytest.approx(ZEROS, abs=0.01e-12)
    assert len(plans_run) <= 3


def test_a_steady_shift_at_the_pins_moves_the_next_pair_back_to_the_sources():
    plans_run = []
    lock_points = dict(pump.LOCK_POINTS, loop=0.12)
    spe, _ = pump.zero_offsets(lock_points, pins_runner(ZEROS, lambda x, offsets: 2e-12, plans_run=plans_run))
    assert spe == pytest.approx(ZEROS, abs=0.01e-12)
    first = {point: np.mean(offsets) for point, offsets, _, _ in plans_run[1]}
    assert first["low"] == pytest.approx(ZEROS["low"] - 2e-12, abs=0.01e-12)
    assert first["high"] == pytest.approx(ZEROS["high"] - 2e-12, abs=0.01e-12)


def test_a_charge_that_falls_with_the_offset_at_the_pins_fails():
    lock_points = dict(pump.LOCK_POINTS, loop=0.12)
    with pytest.raises(BenchError):
        pump.zero_offsets(lock_points, pins_runner(ZEROS, lambda x, offsets: 0.0, sign=-1.0))


def test_next_centre_leaves_out_coarse_points_once_fine_points_exist():
    ps = 1e-12
    # the coarse hold at 0 ps still holds charge of the hold at -40 ps before it
    coarse = [(-40 * ps, -250 * ICP * ps), (0.0, -9.4 * ICP * ps), (40 * ps, 129 * ICP * ps)]
    fine = [(-3 * ps, 0.43 * ICP * ps), (3 * ps, 17.6 * ICP * ps)]
    with pytest.raises(BenchError):
        pump.estimate(coarse + fine)
    assert pump.next_centre(coarse, fine) == pytest.approx((-3 - 0.43 * 6 / 17.17) * ps, rel=1e-9)
    assert pump.next_centre(coarse, []) == pytest.approx(9.4 * 40 / 138.4 * ps, rel=1e-9)


# ------------------------------------------------------------------------------------------------
# Spur runs
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner, option, spurs", [
    ("ss", "", True),
    ("tt", "", False),
    ("ff", "", False),
    ("sscold", "", False),
    ("tt", "1", True),
    ("ss", "1", True),
])
def test_spur_run_at_the_slow_corner_or_on_request(corner, option, spurs):
    assert pump.spur_run(corner, option) is spurs


def test_spur_run_reads_the_option_from_the_environment(monkeypatch):
    monkeypatch.delenv(pump.SPUR_OPTION, raising=False)
    assert pump.spur_run("ff") is False
    monkeypatch.setenv(pump.SPUR_OPTION, "1")
    assert pump.spur_run("ff") is True


@pytest.mark.parametrize("option", ["0", "yes", " 1", "true"])
def test_spur_run_with_a_garbled_option_fails(option):
    with pytest.raises(BenchError):
        pump.spur_run("ss", option)


def fake_search(monkeypatch, corner, zeros=None, loop_vd=0.12):
    """Bench on a pump of linear charge, with no simulation; returns the plans that it runs.

    zeros gives the offset of zero charge at each lock point, 5 ps where it is not given.
    """
    zeros = zeros or {}
    plans_run = []

    def run_points(tag, wd, vdd, drive, start, lock_points, plans):
        assert drive == ("stage", CLOCK)
        assert start == pytest.approx(4.5e-9)
        plans_run.append(plans)
        out = []
        for point, offsets, _, _ in plans:
            zero = zeros.get(point, 5e-12)
            out.append((point, [(x, ICP * 1.4 * (x - zero)) for x in offsets],
                        {x: x for x in offsets}, None))
        return out

    t = np.arange(0, 6 * cl.TREF, STEP)
    placing = dict(time=t, ref=square(t, 1e-9, edge=200e-12), div=square(t, 1e-9, edge=250e-12))
    monkeypatch.setattr(pump.ts, "corner", lambda: dict(name=corner, vdd=1.8))
    monkeypatch.setattr(pump.ts, "workdir", lambda bench: Path("/nonexistent"))
    monkeypatch.setattr(pump, "loop_vd", lambda wd: (8, loop_vd))
    monkeypatch.setattr(pump, "stage_drive", lambda wd: ("stage", CLOCK))
    monkeypatch.setattr(pump, "place_reference", lambda wd, vdd, drive: (4.5e-9, placing))
    monkeypatch.setattr(pump, "run_points", run_points)
    monkeypatch.setattr(pump, "spur_figures", lambda *args: print("spur_ref = -70"))
    monkeypatch.delenv(pump.SPUR_OPTION, raising=False)
    return plans_run


def printed_figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()
            if " = " in line}


@pytest.mark.parametrize("corner, spurs", [("tt", False), ("ff", False), ("ss", True)])
def test_bench_measures_spurs_at_the_slow_corner_only(monkeypatch, capsys, corner, spurs):
    plans_run = fake_search(monkeypatch, corner)
    pump.run()
    printed = capsys.readouterr().out
    assert {plan[3] for plan in plans_run[1]} == {pump.FINE_SETTLE}
    assert {plan[2] for plan in plans_run[1]} == {pump.FINE_HOLD}
    assert ("spur_ref = " in printed) is spurs
    assert "spe_ps = 5" in printed
    assert "cpu_min = " in printed


def test_bench_searches_the_loop_point_beside_the_window(monkeypatch, capsys):
    plans_run = fake_search(monkeypatch, "tt", loop_vd=0.135)
    pump.run()
    figures = printed_figures(capsys.readouterr().out)
    assert [plan[0] for plan in plans_run[0]] == ["low", "high"]
    assert [plan[0] for plan in plans_run[1]] == ["low", "mid", "high", "loop"]
    assert figures["loop_vd_mv"] == pytest.approx(135)
    assert figures["loop_band"] == 8
    assert figures["spe_loop_ps"] == pytest.approx(5, abs=0.01)
    assert figures["ref_rise_ps"] == pytest.approx(160, abs=1)
    assert figures["div_rise_ps"] == pytest.approx(200, abs=1)
    assert figures["stage_clock_rise_ps"] == pytest.approx(120)
    assert figures["stage_clock_fall_ps"] == pytest.approx(160)


@pytest.mark.parametrize("zeros, worst, loop", [
    (dict(low=5e-12, mid=0.1e-12, high=-7e-12, loop=9e-12), 9, 9),
    (dict(low=5e-12, mid=0.1e-12, high=-7e-12, loop=2e-12), 7, 2),
    (dict(low=-8e-12, mid=0.1e-12, high=7e-12, loop=-2e-12), 8, 2),
])
def test_bench_takes_the_worst_magnitude_over_every_lock_point(monkeypatch, capsys, zeros, worst,
                                                                loop):
    fake_search(monkeypatch, "tt", zeros)
    pump.run()
    figures = printed_figures(capsys.readouterr().out)
    assert figures["spe_ps"] == pytest.approx(worst, abs=0.01)
    assert figures["spe_loop_ps"] == pytest.approx(loop, abs=0.01)
    assert figures["spe_high_ps"] == pytest.approx(abs(zeros["high"]) * 1e12, abs=0.01)


def test_bench_without_a_zero_at_a_lock_point_fails(monkeypatch):
    plans_run = fake_search(monkeypatch, "tt")

    def flat(tag, wd, vdd, drive, start, lock_points, plans):
        plans_run.append(plans)
        return [(point, [(x, -ICP * 1e-12) for x in offsets], {x: x for x in offsets}, None)
                for point, offsets, _, _ in plans]
    monkeypatch.setattr(pump, "run_points", flat)
    with pytest.raises(BenchError):
        pump.run()
