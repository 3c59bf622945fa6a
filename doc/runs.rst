=============
todlc runs
=============

1 Recorded runs
===============

Every transistor figure below comes from a simulation of the schematic (hand-written SPICE with
junction areas and estimated wire loads). Nothing is drawn yet, so no figure comes from an
extracted layout. Model figures come from the real-number SystemVerilog model in ``model/``, fed
by block figures that the same bench measured on the schematic at that corner. Each run names its
command and corner. CPU times are those printed by the bench itself (ngspice, Verilator and the
script, one thread).

2 Sign-off run
==============

``make test`` runs the unit tests, then the fixed reference deck (``benches/reference.py``, a
15-stage ring oscillator of kit inverters at tt), then ``signoff run signoff/todlc.toml`` at tt, ss
and ff with eight mismatch samples of the pump bench and the two faults, and prints each bench's CPU
minutes beside the reference deck's CPU seconds and the pending list. It was run on a clean clone of
commit f66e0e3 with an empty HOME (``CI=true bash .ci/run``, 8 cores, nothing else running). It
exited 0 after 21 minutes: 571 unit tests passed, the reference deck took 11.53 CPU seconds, and
``signoff run`` ended ``SIGNOFF OPEN`` with 40 of 46 row items met (916 s), every other one on the
pending list, and both faults caught (286 s). Its row figures are the README's table of results. A
clean-clone run of commit 16040a4, which adds ``signoff/cp.toml`` and the cp bench's offset mode,
exited 0 after 25 minutes with the same row figures for todlc, both faults caught, and
``SIGNOFF OPEN`` for cp, whose row pump_offset gave 15.8, 18.5 and 15.3 ps on the schematic at tt, ss and ff
(1.6 to 2.4 CPU minutes a run). The last clean-clone run, of commit da8f61e, exited 0 after 20
minutes with the same row figures for todlc and cp, both faults caught, 577 unit tests, a reference
deck of 13.49 CPU seconds and 115.9 CPU minutes of todlc benches plus 4.7 for cp. Its longest run
was the lock bench at ff, 8.4 CPU minutes against a time-out of 80. No todlc run took more than 13 %
of its time-out, and cp's offset runs 16 %. The commits after it change documents.

A clean-clone run of commit 6ed2c1d (``CI=true bash .ci/run``, empty HOME, 8 cores, with the
whole loop's ff run of section 5 going on beside it) exited 0 after 29.0 minutes: 661 unit tests
passed, the reference deck took 8.90 CPU seconds, cp ended ``SIGNOFF OPEN`` (pump_offset met on the
schematic, open because the pump is not drawn), and todlc ended ``SIGNOFF OPEN`` with 40 of 46 row
items met, the six others those of the jitter budget and the flow, which are not built, and both
faults caught. Its worst figures were static phase error 3.83 ps (ss), mismatch 4.61 ps, spurs
-55.7 and -77.3 dBc, lock 0.903 us and model agreement 2.06 % (ss). Its 49 bench runs took 163.1
CPU minutes: pump 69.1 (eleven runs, 5.8 to 7.1 each), lock 26.4 (at most 8.97), inlock 14.3,
model 12.2, the faults 11.7, cp 10.2, oscillator 7.7, drift 5.0, divider 3.4 (at most 1.13), and
1.7, 0.7, 0.4 and 0.2 for the detector, logic, output buffer and bias. The slowest pump run, 7.09
CPU minutes, would take 15.6 on a machine 2.2 times slower, just over half of its 30-minute
time-out, so the pump bench is not yet well under half of it there (``signoff/pending``, cpu_table).

The CPU minutes of each bench run are listed below with the bench's time-out.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Runs and total
     - Time-out
   * - lock
     - 9.0
     - 9.2
     - 9.3
     - 3, 27.4
     - 80
   * - pump (8 mismatch samples at tt: 1.8 to 2.9)
     - 3.0
     - 3.1
     - 3.2
     - 11, 28.2
     - 30
   * - model (filter fault: 4.2 to 4.9)
     - 4.3
     - 4.1
     - 5.1
     - 6, 26.7
     - 35
   * - inlock
     - 6.5
     - 6.3
     - 6.7
     - 3, 19.5
     - 55
   * - vco
     - 2.9
     - 2.8
     - 3.4
     - 3, 9.2
     - 20
   * - drift
     - 1.8
     - 1.7
     - 1.7
     - 3, 5.2
     - 15
   * - cp
     - 1.9
     - 1.3
     - 1.7
     - 3, 4.8
     - 20
   * - div
     - 1.4
     - 1.5
     - 1.5
     - 3, 4.4
     - 15
   * - pfd
     - 0.6
     - 0.6
     - 0.7
     - 3, 1.8
     - 15
   * - logic (no corner; logic fault 0.8)
     - 1.0
     -
     -
     - 2, 1.8
     - 15
   * - outbuf, bias
     - 0.2, 0.1
     - 0.3, 0.1
     - 0.2, 0.1
     - 6, 0.9
     - 10

The bench runs add up to 130.1 CPU minutes. The divider, detector and pump benches, which did
not change, ran 1.2 to 1.3 times their minutes of the sign-off of commit 893b6bb (128.7 CPU
minutes in all), so the machine was that much slower in this run. Against that run the oscillator,
model and drift benches took about 30 % less, because their tuning runs now take the bias block's
operating point instead of the bias block itself (``doc/failures/vco-bench-bias-cpu.md``). Against
the sign-off of commit 1e5c513 (95.6 CPU minutes) the oscillator's new temperature group, wider
core and bias, and the in-lock bench's longer start at ff, added time to the oscillator, model,
lock, drift and in-lock benches.

The slower machine of the earlier review ran the divider bench in 3.1 CPU minutes a run, 2.1
times its minutes here. On that machine this sign-off would take about 275 CPU minutes, over the
plan's 240, with every bench under half of its time-out (the oscillator bench nearest, at about
36 %, then the model bench at 31 %). ``signoff/pending`` keeps the row cpu_table.

``doc/img/lock_tt.png`` and ``doc/img/lock_phases_tt.png`` are drawn by ``tools/plots.py`` from
the tt settling run of the sign-off run of commit 0ad6bc8 (schematic, with the model's run beside
it in the last), whose lock bench and blocks other than the detector are those of the design.
``doc/img/tuning.png`` is drawn by the same tool from the tuning tables of the oscillator bench
runs of commit d8e5aa1 at tt, ss and ff (section 7), whose oscillator is the design's.

3 Logic and model
=================

The logic bench (``make logic``) runs the Verilator bench of ``tb/todlc_tb.sv`` with the RTL of
``rtl/`` around the model, using the tt, ss and ff parameter files that ``make logic-params``
copied from the model bench (``tests/cases``, made at commit 62c7511), and the Icarus reset test.
In the sign-off run of commit e8d1f89 it gave 22 cases, 0 failures and 0 unknown outputs, and the
model bench's largest gap to those files was 0.01 to 0.14 % (row logic_figures). With
``tests/faults/lock_no_window.patch`` applied to a copy, the cases ``r4_override_short``,
``recal_slip`` and ``stall_reported`` miss, and the fault was caught in that run. ``make synth``
maps the logic to sky130_fd_sc_hd with Yosys: 936 cells, 193 flops, no latch, 9318 um2 on the tt
Liberty (commit 02d4add).

The model bench (``make model CORNER=x``) measures the blocks at its corner, writes the model's
parameter file, computes the linear loop over every band that holds 5.0 GHz with the lock point
swept over one band step and the drift added, and runs the model's start-up through the real
logic. The figures of the sign-off run of commit 46dc6d9 (schematic blocks, then the model) are
listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - pump current at ICP code 3 (uA)
     - 201
     - 162
     - 250
   * - Rz, C1, C2 fitted (kOhm, pF, pF)
     - 7.46, 64.4, 2.84
     - 8.86, 71.9, 3.16
     - 6.26, 57.2, 2.59
   * - Kvco at the lock points (MHz/V)
     - 184 to 213
     - 188 to 210
     - 174 to 204
   * - largest Vd at a lock point (V)
     - 0.279
     - 0.290
     - 0.350
   * - bandwidth (MHz)
     - 1.98 to 2.29
     - 1.93 to 2.17
     - 1.99 to 2.32
   * - least phase margin (degrees)
     - 64.9
     - 65.0
     - 62.8
   * - settling after band search (us)
     - 2.20
     - 2.87
     - 1.59
   * - start-up from enable (us)
     - 28.9
     - 28.9
     - 28.7

4 Settling run and the model's agreement
========================================

The settling run (bench lock) has the detector, pump, filter and bias on transistors and an
oscillator and divider fitted to the tuning curve of the band that the search keeps. Each DIV edge
is an event of an XSPICE oscillator, so its period deviates by about 1 ps from the loop's own
motion (``lock.div_period_dev_ps``: 0.95, 2.08 and 1.19 ps at tt, ss and ff in the sign-off run of
commit 46dc6d9). It starts at the
lock point's Vd with the divider 200 ps late and ends once settled and held. In that run it
settled in 0.832, 0.832 and 0.762 us at tt, ss and ff. The model ran the same step with the
parameters that the lock bench measured at the same corner, and the largest gap of the pair-averaged
trajectories, each without its own final offset, was 2.9, 4.8 and 6.7 % of the step.

``doc/img/lock_phases_tt.png`` splits the settling run at tt by chop phase and sets the model's run
beside it. During pull-in the even and odd cycles differ by up to about 20 ps, and the model's
difference follows the same course. Each pair holds two successive samples of an error falling by
up to 10 ps a cycle, so most of that difference is the loop's own motion. After 0.5 us the
difference is well under a picosecond on average. Averaging over chop pairs removes both parts
before the agreement is taken.

On the pump with regular-Vt cascodes the sign-off of commit 6380a9e missed the agreement at ff
(45.1 % of the step), because device bypass gave the settling run a false charge at its first
detector pulse (``doc/failures/loop-bypass-false-charge.md``). Without bypass (commit 5dbcfff,
``TODLC_CORNER=X python3 benches/lock.py``, schematic, fitted oscillator, machine shared with three
whole-loop runs; ff on commit 9554e53 with the settling deck's option changed alone) the runs gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Settling (us)
     - 0.903
     - 0.883
     - 0.819
   * - Model agreement, largest gap (% of the step)
     - 1.64
     - 2.06
     - 0.89
   * - Final error (ps)
     - 0.05
     - 3.42
     - 0.57
   * - Band, Vd at the lock point (V)
     - 8, +0.123
     - 10, -0.094
     - 8, -0.091
   * - CPU minutes
     - 7.91
     - 7.21
     - 10.61

5 Whole loop on transistors
===========================

``make loop CORNER=tt`` runs the whole PLL of ``spice/todlc_top.spice`` on transistors, with the
logic of ``rtl/`` in ngspice's d_cosim through Icarus. The logic starts in the last cycle of its
preset state with the band override set to the searched band (9 at tt), from an operating point
with the bias on and the filter preset, because the search itself would take about 20 us. It then
releases the preset, releases the divide-by-8 on a REF edge, enables the pump after the first DIV
edge and enables chopping after one phase window. The run prints its progress every 50 ns and stops
once the error has settled and held 1 us with chopping on, or at 8 us. It cost 3.7 to 4.0 CPU
seconds per simulated nanosecond on the shared machine in the runs below.

``make corners`` runs the same bench at tt, ss and ff side by side. The runs below were made with
``make loop CORNER=X``, one checkout of commit 2908e8b a corner, the three started together and
sharing the machine with the design runs. Their oscillator, detector, filter, dividers, bias and
logic are those of this landing. Their pump is the one before the cascode pass gates and the
doubled VBPC diode (``doc/failures/cp-disabled-unit-charge.md``), which came in while they ran, so
none of them is on the pump of this landing.

The release went the same way at every corner. The preset was released at 0.169 us, the
divide-by-8 at 0.283 us, the first DIV edge followed about 1 ns later and the pump was enabled at
0.347 us. The phase window restarts its count at each miss, so chopping came about one window
after the error last left +-0.35 ns. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (band 9)
     - ss (band 11)
     - ff (band 6)
   * - Chopping enabled
     - 2.190 us
     - not reached by 2.52 us
     - 2.190 us
   * - Settled from the preset's release, within 10 ps
     - 2.04 us
     - not judged
     - 1.55 us
   * - Hold with chopping on
     - 1.00 us
     - none
     - 1.00 us (1.47 us settled)
   * - Final error, last 32 cycles
     - 15.2 ps
     - -6.3 ps at 2.52 us, before chopping
     - 13.3 ps
   * - Supply power
     - 24.4 mW
     - not printed
     - 27.4 mW
   * - Simulated time, end
     - 3.21 us, settled and held
     - 2.52 us, stopped by ngspice
     - 3.19 us, settled and held
   * - CPU minutes
     - 201
     - 142 (analysis time)
     - 212

At tt the error overshot to about -315 ps near 0.6 us and came within 10 ps of its final value
by 2.2 us. After chopping started it rose slowly from about 7 ps to
15 ps, as in the run on the blocks of commit bc5c243 (11.0 ps then). The pump bench gave 13.3 ps
of static phase error at tt for this pump. The run at ss stopped at 2.523 us on the kit varactor's
range error (``doc/failures/loop-ss-varactor-range.md``), the error that stopped the ff run of
commit bc5c243 at 1.486 us (``doc/failures/loop-ff-varactor-range.md``). Its error had come to
about -4 ps by then. At ff the error overshot to about -306 ps near
0.67 us, settled from 1.72 us and held between 10 and 13 ps with chopping on.
It passed the point at which the earlier ff run stopped without the
varactor's range error. The logic did not declare lock in any run,
because lock takes three further windows (4.9 us), which the logic bench judges around the model.
All three runs are on the schematic, with the logic from ``rtl/`` through Icarus.

``make corners`` was run to its end on commit 7f5d267, whose detector, filter, oscillator,
dividers, bias and logic are those of the design and whose pump is the one before the saturated
pump, with the whole-loop deck's least breakpoint distance of 1 ps
(``doc/failures/loop-varactor-retry.md``). The three corners ran side by side in one checkout,
beside the design runs, and were held stopped during a sign-off run. Every corner settled and
held, and no range error of the varactor was printed. Their figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (band 9)
     - ss (band 11)
     - ff (band 6)
   * - Preset released, divide-by-8 released, pump enabled (us)
     - 0.169, 0.283, 0.347
     - 0.169, 0.283, 0.347
     - 0.168, 0.283, 0.347
   * - Chopping enabled (us)
     - 2.165
     - 2.523
     - 2.344
   * - Settled from the preset's release, within 10 ps (us)
     - 1.82
     - 2.37
     - 1.47
   * - Hold when stopped (us)
     - 1.17
     - 1.00
     - 1.70
   * - Final error, magnitude over the last 32 cycles (ps)
     - 13.3
     - 8.0
     - 21.2
   * - Supply power (mW)
     - 24.4
     - 22.0
     - 27.4
   * - Simulated time, end (us)
     - 3.16, settled and held
     - 3.54, settled and held
     - 3.34, settled and held
   * - CPU minutes
     - 154
     - 177
     - 169

The error overshot to about -290 ps near 0.6 us at tt and came within 10 ps of its final value
by 2.0 us. The final errors at tt and ff are larger than the pump bench's static phase error for
that pump at the loop's own Vd (-61 mV at tt, -22 mV at ff, where the pump bench gave under 1 ps
at its lock point of 0 V and 7.1 and 5.1 ps at +-0.35 V). At ff the final 21.2 ps is over the
15 ps of the static phase error row, which the pump bench judges. The cause is not yet found, and
``signoff/pending`` lists it (main_job_error).

``make corners`` was then run on the saturated pump of the design, tt and ss on commit 20e9289
and ff on commit 25dacf7. The ff run of 20e9289 was refused at its start on a false operating
point that drew 1.19 A with every node inside the rails, and was restarted once the loop solved
its operating point without device bypass (``doc/failures/loop-ff-false-operating-point.md``).
The three ran side by side and were held stopped during the sign-off run of section 2. Their
figures are listed below, and ``doc/img/loop_tt.png``, ``loop_ss.png`` and ``loop_ff.png`` are drawn
from these runs by ``tools/plots.py`` (schematic, with the logic from ``rtl/`` through Icarus).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (band 9)
     - ss (band 11)
     - ff (band 6)
   * - Chopping enabled (us)
     - 2.165
     - 2.523
     - 2.344
   * - Settled from the preset's release, within 10 ps (us)
     - 1.94
     - 2.32
     - 1.26
   * - Hold when stopped (us)
     - 1.06
     - 1.03
     - 1.91
   * - Final error, magnitude over the last 32 cycles (ps)
     - 20.6
     - 11.6
     - 26.0
   * - Supply power (mW)
     - 25.1
     - 22.5
     - 28.2
   * - Simulated time, end (us)
     - 3.16, settled and held
     - 3.52, settled and held
     - 3.34, settled and held
   * - CPU minutes
     - 166
     - 162
     - 186

The release went as on commit 7f5d267, and no range error of the varactor was printed. The error
kept rising slowly, before and after chopping was enabled, at tt from 4.0 ps at 1.9 us to 20.6 ps
and at ss from -3.4 ps at 2.3 us to 11.6 ps, while the pump bench gives 6.4 and 9.9 ps at the ends
of the lock window and 0.1 and 0.3 ps at Vd = 0, near the loop's own Vd of -58 mV. At ff the error
held between 25 and 30 ps from 2.3 us, where the pump bench gives 4.9 ps at the window's ends and
0.01 ps at Vd = 0 (the loop's Vd is -15 mV). The final errors at tt and ff are therefore over the
15 ps of the static phase error row, which the pump bench judges, and the gap between the two runs is
listed in ``signoff/pending`` (main_job_error).

The run of ``make loop CORNER=tt`` on commit fd14bd0 (the current blocks, 155.6 CPU minutes)
settled 0.96 us after the release, enabled chopping at 2.344 us, held 2.26 us and stopped with a
final error of 35.6 ps at Vd = +135 mV in band 8. Short copies of its deck traced most of the gap
to device bypass, which left false charge at the pump outputs under the running tank
(``doc/failures/loop-bypass-false-charge.md``). From commit c55b7ac the whole-loop and in-lock
decks run without bypass.

``make corners JOBS=3`` was then run on commit 46d21da, whose blocks are those of fd14bd0 and whose
decks run without bypass (schematic, the logic through Icarus, one thread each, the machine shared
with other benches at a load of 4 to 9 on 8 cores). Its figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (band 8)
     - ss (band 10)
     - ff (band 8)
   * - Chopping enabled (us)
     - 2.344
     - 2.703
     - 2.523
   * - Settled from the preset's release, within 10 ps (us)
     - 1.09
     - 2.44
     - 1.41
   * - Hold when stopped (us)
     - 2.09
     - 1.08
     - 1.34, still running
   * - Final error, magnitude over the last 32 cycles (ps)
     - 3.04
     - 4.19
     - 2.04, still running
   * - Vd at the end (mV)
     - +138.6
     - -88.1
     - -68.7
   * - Supply power (mW)
     - 24.7
     - 21.7
     - 28.3
   * - Simulated time, end (us)
     - 3.34, settled and held
     - 3.70, settled and held
     - 2.94, still running, 0.42 us after chopping began
   * - CPU minutes
     - 215
     - 223
     - 214 when read

Without bypass the error no longer rises after the loop first settles. At tt it stayed at 3.0 ps
from 2.0 us to the end, through the chopper's enable, where the run on fd14bd0 with bypass rose to
35.6 ps at the same Vd and band. At ss it fell slowly toward zero, from -24.1 ps at 2.3 us to
-4.0 ps at 3.65 us, before and after chopping began. The slow rise of the earlier runs, with the
8 ps of it that the short copies did not explain, therefore went with bypass. The pump bench of commit 56f97c6 on
the same pump gave 2.63 ps at the loop's own lock point at tt (band 8, +122.8 mV), 0.41 ps from
the whole loop's 3.04 ps, and 6.79 ps as the row's worst over the window (section 8). The pump
with regular-Vt cascodes (commit de00bd3) came after these runs began, and the whole loop has not
yet run on it, so main_job_error stays in ``signoff/pending``. The ff run had not stopped when
this section was written, and its column gives the figures that ``make loop-partial CORNER=ff``
read from it at 2.94 us of simulated time. Its log ends at 3.35 us with -1.3 ps, the run cut off
before it stopped. It was not run again on those blocks; the run on the current blocks below took
its place.

The in-lock bench was run on both commits (``TODLC_CORNER=X python3 benches/inlock.py``,
schematic, the machine shared with other runs). Its figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, fd14bd0, bypass
     - tt, c55b7ac
     - ss, c55b7ac
     - ff, c55b7ac
   * - Count, least and most
     - 32, 32
     - 32, 32
     - 32, 32
     - 32, 32
   * - Correction sign, least step of Vd
     - 1, +293 uV
     - 1, +51.5 uV
     - 1, +308 uV
     - 1, +296 uV
   * - Least step of C1's voltage
     - +104 uV
     - +136 uV
     - +54.5 uV
     - +236 uV
   * - Error in the last cycle
     - 83.6 ps
     - 64.6 ps
     - 70.0 ps
     - 66.9 ps
   * - Supply power
     - 24.8 mW
     - 24.7 mW
     - 21.7 mW
     - 28.3 mW
   * - CPU minutes
     - 4.47
     - 4.19
     - 6.39
     - 7.29

Without bypass the least step of Vd at tt falls from +293 to +51.5 uV, so the row correction_sign
holds at tt with a smaller margin than before.

``make corners JOBS=3`` was then run on commit 9554e53, the current blocks with the pump whose
cascodes are regular Vt (schematic, the logic through Icarus, one thread each, the machine shared
with the pump, settling and crossing benches at a load of 3 to 8 on 8 cores). Its figures are
listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (band 8)
     - ss (band 10)
     - ff (band 8)
   * - Chopping enabled (us)
     - 2.344
     - 2.703
     - 2.498
   * - Settled from the preset's release, within 10 ps (us)
     - 1.09
     - 2.47
     - 1.47
   * - Hold when stopped (us)
     - 2.09
     - 1.06
     - 1.85
   * - Final error, magnitude over the last 32 cycles (ps)
     - 1.40
     - 3.08
     - 0.92
   * - Vd at the end (mV)
     - +138.4
     - -88.1
     - -68.7
   * - Supply power (mW)
     - 24.7
     - 21.7
     - 28.3
   * - Simulated time, end (us)
     - 3.34, settled and held
     - 3.70, settled and held
     - 3.50, settled and held
   * - CPU minutes
     - 170
     - 176
     - 220

At tt the whole loop ended at 1.40 ps, where the pump bench of commit d01e510 gives 1.41 ps at the
loop's own lock point (band 8, +122.8 mV from the tuning curve, where the loop ended at +138.4 mV)
and 3.03 ps as the row's worst over the window (section 8): at tt the two agree within 0.01 ps. At
ss the loop ended at 3.08 ps against the bench's 1.02 ps at the loop's point and 3.83 ps over the
window. Both are well under the row's 15 ps, on the pump with regular-Vt cascodes. At tt the
progress lines read 2.2 ps at 2.2 us, 0.8 ps after the chopper's enable at 2.344 us, and 1.4 ps at
the end. At ff the loop ended at 0.92 ps, against the bench's 1.07 ps at the loop's point and
2.35 ps over the window; ``make loop-partial CORNER=ff`` had read 3.03 ps at 2.95 us, before its
last hold. The whole loop's final error is therefore under the row's 15 ps at tt, ss and ff on the
current blocks, and main_job_error has left ``signoff/pending``. The ff run went on beside the
clean-clone sign-off of commit 6ed2c1d (section 2) and stopped after it.

6 Block benches at the crossings
================================

``make crossings`` runs every block bench and the model bench once at the eight crossings of
``benches/todlc_sim.py``: sscold, ffhot, ssrlow and ffrhigh, and the kit's skew corners sfhot,
sfcold, fshot and fscold. The benches were run as the target runs them
(``TODLC_CORNER=X python3 benches/B.py``, one thread each), the oscillator, drift, divider,
output buffer, bias and detector benches on commit bbec3ce, whose blocks are those of the design.
The cp bench was run on commit 5b9c04d and the model bench on commit c9dc65c, both with the
saturated pump of the design, and the pump bench, which the target does not run, on commit c9dc65c
with ``make crossings CROSSING_BENCHES=pump``. Every run is on the schematic and every one of the 72 runs exited 0. The figures are listed below, in the order sscold, ffhot, ssrlow, ffrhigh, sfhot,
sfcold, fshot and fscold.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Values at the eight crossings
   * - vco: lowest, highest frequency (GHz)
     - 4.399, 4.667, 4.847, 4.237, 4.398, 4.850, 4.227, 4.673; 5.361, 5.557, 5.772, 5.148,
       5.393, 5.798, 5.127, 5.515
   * - vco: least band overlap (band), least half width (MHz)
     - 0.56, 0.57, 0.60, 0.50, 0.56, 0.53, 0.57, 0.52; 63.6, 77.7, 73.4, 63.6, 64.0, 67.0, 70.1,
       70.4
   * - vco: Kvco at the lock points from 200 MHz/V (%), widest band step (MHz)
     - 5.6, 14.1, 9.9, 10.8, 5.1, 13.8, 16.9, 12.2; 66.0, 76.9, 68.7, 73.0, 69.3, 72.5, 71.1, 75.7
   * - vco: largest device voltage (V)
     - 1.743, 1.740, 1.750, 1.913, 1.750, 1.913, 1.745, 1.914
   * - drift: largest Vd (V)
     - 0.340, 0.210, 0.279, 0.217, 0.325, 0.261, 0.257, 0.203
   * - div: input cycles per DIV cycle, release (ns)
     - 32 at every crossing; 1.87, 1.57, 1.91, 1.52, 1.70, 1.62, 1.77, 1.63
   * - outbuf: duty full rate, half rate (%)
     - 46.2, 50.6, 50.2, 49.1, 49.2, 48.8, 51.1, 50.1; 49.3, 50.3, 51.0, 49.3, 50.0, 49.9, 50.2,
       49.8
   * - bias: start (us), reference divider ratio
     - 0.43, 0.28, 0.30, 0.41, 0.41, 0.35, 0.41, 0.35; 4 at every crossing
   * - pfd: reset pulse (ps)
     - 324, 262, 343, 207, 291, 234, 302, 228
   * - pfd: chop delay, chop margin with the frequency cases (ns)
     - 1.92, 1.51, 1.74, 1.57, 1.78, 1.33, 2.02, 1.46; 0.76, 1.32, 1.07, 1.23, 1.05, 1.45, 0.65,
       1.37
   * - cp: current over VCM +-0.2 V (%), least saturation margin (mV)
     - 0.62, 0.53, 0.53, 0.40, 0.52, 0.51, 0.60, 0.38; 60.8, 100.6, 78.4, 100.2, 82.7, 80.5,
       95.5, 99.8
   * - cp: common mode from VCM (mV), departure after the enable (mV)
     - 1.97, 2.06, 2.50, 0.13, 0.20, 1.62, 7.36, 0.78; 7.35, 3.10, 4.06, 1.96, 1.04, 2.16, 7.15,
       4.44
   * - cp: PMOS pulse end past UP (ps), common-mode settling (us)
     - 122, 121, 113, 161, 134, 163, 87, 160; 0.020, 0.077, 0.059, 0.052, 0.077, 0.045, 0.141,
       0.052
   * - pump: static phase error at Vd = -0.35, 0 and +0.35 V (ps)
     - 6.72, 0.10, 6.33; 9.23, 0.00, 9.11; 8.23, 0.15, 7.90; 0.21, 0.21, 6.46; 8.41, 0.25, 8.34;
       5.23, 0.72, 0.13; 11.35, 0.08, 10.72; 5.03, 0.00, 5.04
   * - model: bandwidth (MHz)
     - 1.91 to 2.13, 2.03 to 2.42, 1.92 to 2.25, 1.99 to 2.40, 1.93 to 2.15, 1.98 to 2.29, 2.18
       to 2.63, 2.03 to 2.31
   * - model: least phase margin (degrees), settling (us), start-up (us)
     - 65.3, 63.3, 63.0, 64.5, 65.0, 62.8, 63.5, 62.6; 2.71, 1.77, 1.63, 2.71, 2.60, 1.50,
       2.57, 1.56; 28.8, 28.7, 28.7, 28.8, 28.5, 28.7, 28.4, 28.7

Every row that these benches judge holds at every crossing, and the pump's static phase error stays
within the 15 ps of the corners. The oscillator and drift rows above are from the oscillator before
its temperature group. They were run again on the current oscillator (section 7). The lock and in-
lock benches were not run at the crossings. The detector reaches every skew corner since its keepers
were cut off (``doc/failures/pfd-skew-reset-keeper.md``); before, at sfcold it stayed in reset and
the model bench stopped with it. At fshot the model bench's filter run prints the varactor's range
error in its operating-point search, and the rule of finding S5 of the design review lets the
checked solution through. The smallest margins are the highest frequency at fshot (5.127 GHz against
5.10) and ffrhigh (5.148 GHz), the chop margin at fshot (0.65 ns against 0.5), and the pump at
fshot, whose PMOS pulse end (87 ps past UP) lies nearest the end of the common-mode loop's range, so
its common mode settles 7.4 mV from VCM and its static phase error is the largest (11.3 ps). The 64
runs of the earlier set took 123 CPU minutes by their own count, and the eight model, eight cp and
eight pump runs on the saturated pump 25.4, 11.1 and 13.4 CPU minutes.

The pump before the saturated one, with the detector of the design, was run at the skew
crossings by the model bench (commit 7fd4fc8, ``TODLC_CORNER=X python3 benches/model.py``): least phase margin
65.1, 62.9 and 62.9 degrees and start-up 28.3, 28.7 and 28.7 us at sfhot, sfcold and fscold. At
fshot that run stopped on the varactor's range error in the filter's operating point, before the
rule of finding S5; with the rule (commit d360546, earlier detector) it gave 63.7 degrees and
2.58 us of settling. The same pump at the crossings sscold, ssrlow, ffhot and ffrhigh (commit
24e38ef, cp bench) held its current within 1.29, 1.61, 1.83 and 0.99 % over VCM +-0.2 V and
settled its common mode 11.3, 5.8, 2.4 and 0.83 mV from VCM.

The pump with regular-Vt cascodes was run at the eight crossings by ``make crossings
CROSSING_BENCHES="cp pump" JOBS=4`` on commit bdd942d (schematic, machine shared with three
whole-loop runs). The pump bench stopped at sscold on the divider clock's shape, whose first
period after the clear was 58 ps short inside the window read; with the window moved past it
(commit 1f9fc7c) the sscold run was made again alone. Every other run exited 0. In the order
sscold, ffhot, ssrlow, ffrhigh, sfhot, sfcold, fshot and fscold:

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Values at the eight crossings
   * - cp: current over VCM +-0.2 V (%), least saturation margin (mV)
     - 0.20, 0.15, 0.16, 0.14, 0.15, 0.14, 0.17, 0.16; 46.1, 66.2, 68.6, 59.6, 74.4, 68.8,
       56.7, 52.7
   * - cp: pump offset over a chop period (ps), row pump_offset
     - 9.26, 6.89, 7.40, 5.34, 6.95, 8.41, 7.60, 5.54
   * - cp: common mode from VCM (mV), departure after the enable (mV)
     - 5.27, 0.20, 4.16, 0.23, 2.60, 0.77, 0.30, 0.96; 5.80, 7.90, 5.71, 7.39, 6.37, 8.92,
       5.87, 7.63
   * - cp: PMOS pulse end past UP (ps), common-mode settling (us)
     - 101, 140, 99, 167, 116, 147, 143, 161; 0.020, 0.071, 0.058, 0.064, 0.103, 0.058,
       0.084, 0.058
   * - pump: static phase error at Vd = -0.35, 0 and +0.35 V and at the loop's point (ps)
     - 1.00, 1.58, 4.58, 1.07; 3.05, 0.36, 2.72, 0.02; 3.57, 0.13, 3.44, 0.77; 2.97, 0.58,
       1.94, 1.16; 2.70, 0.87, 4.41, 1.48; 1.40, 0.61, 2.59, 0.63; 4.06, 0.62, 3.12, 0.23;
       2.30, 0.13, 1.70, 0.36

The pump's rows hold at every crossing on the schematic: its current stays within 0.20 % against
the 2 % of pump_range, and pump_offset within 9.26 ps against 15. The largest static phase error is
4.58 ps at sscold, where the earlier pump gave 11.35 ps at fshot. The cp runs took 1.79 to 2.15 and
the pump runs 3.85 to 5.72 CPU minutes.

7 Oscillator over temperature
=============================

The coil's winding was made the kit's met5 resistor, the oscillator and drift benches were given
the bias block's current and VCM, and the oscillator gained its temperature group T, a 60 um core
pair and a 0.175 pF fixed capacitor (``doc/blocks/todlc_vco.md``). Every run below is on the
schematic, one ngspice thread each, with eight runs sharing the machine's eight cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Result
   * - ``TODLC_CORNER=X python3 benches/vco.py`` at tt, ss, ff and the eight crossings
     - d8e5aa1
     - Every row met at every corner and crossing, except the lock-point gain at fshot
       (27.9 % against 25 %, ``signoff/pending`` vco_gain_fshot). Search margin at least
       12.0 MHz. 2.1 to 2.9 CPU minutes a run.
   * - ``TODLC_CORNER=X python3 benches/drift.py`` at tt, ss, ff and seven crossings
     - d8e5aa1
     - Largest Vd 0.274, 0.319 and 0.265 V at tt, ss and ff, at most 0.336 V (sfhot) at the
       crossings; the band's middle moves by at most 21.0 MHz (sfcold). sscold gives the
       figures of ss and was not run again. 1.7 to 2.1 CPU minutes a run.
   * - The same two benches with the bias block in every tuning run
     - 58aecf3 (oscillator), c2ee40a (drift)
     - The same rows met and missed. The oscillator bench took 3.0 to 3.9 CPU minutes a run,
       which led to the bias block's operating point in its place
       (``doc/failures/vco-bench-bias-cpu.md``).
   * - ``TODLC_CORNER=X python3 benches/pump.py`` at tt, ss and ff
     - b9be3ee (tt, ff), c2ee40a (ss)
     - Static phase error 6.38, 9.89 and 4.90 ps, as before, since the pump bench holds its
       outputs; at ss the spurs are -71.2 and -93.8 dBc with the new oscillator's port gains.
       2.1 to 3.0 CPU minutes a run.
   * - ``make logic-params`` (model bench at tt, ss and ff)
     - d8e5aa1
     - Bandwidth 1.95 to 2.26, 1.88 to 2.22 and 2.04 to 2.22 MHz, least margin 64.8, 64.9 and
       62.8 degrees, settling 2.23, 2.92 and 1.54 us, start-up 28.8, 29.0 and 28.7 us; the
       loop at every pump code is in ``doc/blocks/todlc_logic.md`` section 3.1. 4.5 to 4.9
       CPU minutes a run. The logic bench then passed its 22 cases.
   * - ``TODLC_CORNER=tt python3 benches/lock.py`` and ``benches/inlock.py``
     - 58aecf3
     - Settling 0.85 us, model agreement 4.9 %; in lock the count is 32, the correction's
       sign right and the power 24.8 mW. 9.2 and 5.6 CPU minutes.

The pump bench at tt and ff ran on b9be3ee, whose oscillator differs from the current one only in
its fixed capacitor, which the pump bench does not simulate at those corners.


8 Pump bench under the loop's conditions
========================================

From commit 8e05639 the pump bench drives the detector as the whole loop does. REF comes through
the loop's reference buffer with the reference divider and the logic as loads, and DIV comes from
todlc_tspcdiv8 clocked as by the second CML divider. It adds the loop's own lock point to the
window's ends and middle, settles its fine runs 16 cycles and holds each offset for 4, and runs
without device bypass (``doc/failures/pump-bench-loop-conditions.md``). The runs below are on the
schematic (``TODLC_CORNER=X python3 benches/pump.py``, one thread, the machine shared with three
whole-loop runs). Their static phase errors are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Static phase error at -0.35, 0 and +0.35 V (ps)
     - 5.82, 0.59, 7.26
     - 8.97, 0.06, 9.32
     - 5.37, 0.41, 4.64
   * - Loop's lock point, band and Vd
     - 8, +122.8 mV
     - 10, -93.7 mV
     - 8, -91.5 mV
   * - Static phase error at the loop's lock point (ps)
     - 2.86
     - 2.35
     - 1.74
   * - Row figure, worst of the four (ps)
     - 7.26
     - 9.32
     - 5.37
   * - REF and DIV rise at the pins, 10-90 % (ps)
     - 227, 232
     - 273, 282
     - 188, 199
   * - CPU minutes
     - 14.04
     - 10.70
     - 14.66

At ss the spurs were -72.9 dBc at the reference and -100.3 dBc at half of it. The same bench with
device bypass on gave 5.75, 0.67, 7.17 and 0.68 ps at tt in 9.96 CPU minutes, the loop's point
2.2 ps away, so bypass stays off. The earlier bench on commit 46d21da gave 6.38, 0.10 and 6.27 ps
at tt with bypass (2.06 CPU minutes) and 6.51, 0.07 and 6.31 ps without (2.52). The whole loop
without bypass has not yet run to its end, so the bench's figure at the loop's point is not yet
set beside the whole loop's final error. No mismatch sample was run.

From commit 2750b2d the charge decks hold only the divider's last stage, its toggle flop, output
driver, clear and DIV wire copied from the divider's netlist, clocked by a trapezoid with the
levels, edges and high time of the divider's internal clock CK3. A short run of the whole divider
measures that clock at each corner. From commit 56f97c6 only the window's ends run the coarse
staircase (``doc/failures/pump-bench-cpu.md``). The runs of 56f97c6 below are on the
schematic (``TODLC_CORNER=X python3 benches/pump.py``, one thread, a load of about 5 on 8 cores).
Their static phase errors are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Static phase error at -0.35, 0 and +0.35 V (ps)
     - 5.42, 0.51, 6.79
     - 9.65, 0.12, 9.85
     - 5.41, 0.52, 4.32
   * - Static phase error at the loop's lock point (ps)
     - 2.63
     - 2.24
     - 1.75
   * - Row figure, worst of the four (ps)
     - 6.79
     - 9.85
     - 5.41
   * - Stage clock rise and fall, 10-90 % (ps)
     - 130, 150
     - 163, 237
     - 109, 105
   * - DIV rise at the pins, 10-90 % (ps)
     - 232.3
     - 283.6
     - 199.3
   * - CPU minutes
     - 6.42
     - 7.47
     - 6.75

At tt the four points moved by -0.40, -0.08, -0.47 and -0.23 ps from the whole-divider bench of
8e05639, within the bench's resolution of about 0.5 ps. At ss the window's ends moved by +0.68 and
+0.53 ps, and the spur at half the reference rose from -100.3 to -84.7 dBc (-72.6 against -72.9 dBc
at the reference). The stage's DIV edge moves by up to 5.7 ps from cycle to cycle at a fixed offset,
where the whole divider's stayed within 0.8 ps at ss, and the charge follows it, so the figures are
read at the pins as before. ``signoff sim signoff/todlc.toml pump --corner tt -j 1 --samples 0``
gave the same figures in 5.76 CPU minutes. Forced to tt, its spur rows, which hold at ss, printed no
value, and the stretch row (5 ps) was missed at 6.79 ps. The direct runs take 6.4 to 7.5 CPU
minutes, over the 6 minutes aimed at. No mismatch sample was run.

The pump with regular-Vt cascodes (``doc/failures/cp-pump-offset.md``) was then run through this
bench by ``signoff sim signoff/todlc.toml pump -j 5`` on commit de00bd3 (schematic, every row's
corners and the eight mismatch samples, 19.5 minutes beside three whole-loop runs). Its static
phase errors are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Static phase error at -0.35, 0 and +0.35 V (ps)
     - 2.00, 0.46, 2.94
     - 3.71, 0.10, 3.66
     - 2.48, 0.47, 1.46
   * - Static phase error at the loop's lock point (ps)
     - 1.41
     - 1.06
     - 1.03
   * - Row figure, worst of the four (ps)
     - 2.94
     - 3.71
     - 2.48
   * - CPU minutes
     - 6.58
     - 6.28
     - 10.03

The spurs at ss were -55.6 dBc at the reference and -77.2 dBc at half of it. Seven of the eight
mismatch samples gave 2.97 to 4.33 ps in 5.7 to 10.1 CPU minutes, and sample 3 stopped on a
bracket that its sources did not order (``doc/failures/pump-bench-stage-swap.md``). With the
search kept at the pins (commit 2d6e619), ``signoff sim signoff/todlc.toml pump --corner tt
--samples 3 -j 4`` gave 1.90, 0.47, 3.07 and 1.43 ps at tt (row figure 3.07 ps) and 3.07 to
3.28 ps over samples 1 to 3, in 9.5 to 11.0 CPU minutes a run with every core of the machine busy.

The clean-clone sign-off of commit 9554e53 then stopped mismatch sample 5 at tt, whose fine pairs
bracketed the zero but landed wider than two spans at the pins (``doc/failures/pump-bench-stage-swap.md``).
With a bracket taken as narrow at the sources too (commit f34ffde), the bench gave, by ``signoff sim
signoff/todlc.toml pump --corner X`` (schematic, eight samples at tt, machine shared with three
whole-loop runs and two settling runs):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Static phase error at -0.35, 0 and +0.35 V (ps)
     - 1.84, 0.47, 3.07
     - 3.72, 0.10, 3.81
     - 2.34, 0.55, 1.37
   * - Static phase error at the loop's lock point (ps)
     - 1.39
     - 1.08
     - 0.99
   * - Row figure, worst of the four (ps)
     - 3.07
     - 3.81
     - 2.34
   * - CPU minutes
     - 5.70
     - 4.26
     - 4.40

The eight mismatch samples gave 2.98 to 4.50 ps (sample 5 3.14 ps) in 4.6 to 6.0 CPU minutes, and
the spurs at ss were -55.6 dBc at the reference and -77.5 dBc at half of it.

The stage's DIV wander was the solver's error at a 200 ps step cap
(``doc/failures/pump-bench-stage-swap.md``). With a 50 ps cap (commit d01e510) every lock point
closed on its first fine pair, and ``signoff sim signoff/todlc.toml pump --corner X`` (schematic,
eight samples at tt with four runs at a time, machine shared with three whole-loop runs) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Static phase error at -0.35, 0 and +0.35 V (ps)
     - 1.96, 0.49, 3.03
     - 3.73, 0.11, 3.83
     - 2.35, 0.54, 1.38
   * - Static phase error at the loop's lock point (ps)
     - 1.41
     - 1.02
     - 1.07
   * - Row figure, worst of the four (ps)
     - 3.03
     - 3.83
     - 2.35
   * - CPU minutes
     - 4.46
     - 4.44
     - 5.02

The eight mismatch samples gave 3.09 to 4.61 ps in 5.0 to 5.6 CPU minutes (the tt run among them
5.11), and the spurs at ss were -55.7 dBc at the reference and -77.3 dBc at half of it.
