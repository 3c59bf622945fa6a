=============
todlc runs
=============

1 Recorded runs
===============

Every figure below comes from a simulation of the schematic (hand-written SPICE with junction
areas and estimated wire loads). Nothing is drawn yet, so no figure comes from an extracted layout,
and the model is not built, so none comes from the model. Each run names its command and corner.
CPU times are those printed by the bench itself (ngspice and its script, one thread).

2 Sign-off run
==============

``make test`` runs the unit tests, then ``signoff run signoff/todlc.toml`` at tt, ss and ff with
eight mismatch samples of the pump bench, and prints each bench's CPU minutes and the pending list.
On a clean clone of main with an empty HOME it took 48 minutes on 8 cores and 297 CPU minutes, and
ended ``SIGNOFF OPEN``: 21 of 41 rows met and every other row on the pending list. Its figures are
the README's table of results. The CPU minutes of one run of each bench are listed below.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - pump (each of the 8 samples at tt took 15.1 to 15.6)
     - 15.4
     - 13.4
     - 16.7
   * - lock
     - 15.5
     - 13.7
     - 16.8
   * - inlock
     - 11.7
     - 12.0
     - stops at the operating point
   * - cp
     - 8.8
     - stops
     - 11.8
   * - pfd
     - 5.7
     - 4.4
     - 7.3
   * - vco
     - 2.0
     - 2.0
     - 2.1
   * - div
     - 1.7
     - 1.7
     - 1.8
   * - drift
     - 0.9
     - 0.9
     - 1.0
   * - outbuf
     - 0.6
     - 0.6
     - 0.6
   * - bias
     - 0.2
     - 0.1
     - 0.2

The run is longer than the 30 minutes aimed at. The pump bench's eleven runs take half of the CPU
time.

3 Settling run at tt
====================

The settling run (``make bench BLOCK=lock CORNER=tt``) has the detector, pump, filter and bias on
transistors and an oscillator and divider fitted to the tuning curve of the band that the band
search keeps. It starts at the lock point's Vd with the divider 200 ps late. Its result is listed
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - band kept by the search, Vd at lock
     - 9, -79 mV
   * - settled within 10 ps of the final error
     - 0.53 us (limit 5 us)
   * - held after settling
     - 2.46 us (at least 1 us needed)
   * - final phase error
     - 2.1 ps
   * - CPU time
     - 15.4 min

The phase error undershoots to about -150 ps for a few cycles near 0.23 us before it settles, which
is more than a linear loop with these values would give (about -40 ps). The model, when it is
built, must be compared against this response. The run is plotted in ``doc/img/lock_tt.png``
(``make plots``).

4 Whole loop on transistors
===========================

``make loop CORNER=tt`` runs the whole PLL of ``spice/todlc_top.spice`` on transistors, with the
output buffer loaded by 50 fF on each output. It chooses the band as the search does, finds the
DIV edges in a free run with the pump off, places the reference so that DIV is 200 ps late, and
enables the pump. The run recorded here was made from the blocks as they stood at commit 75fd5e2
(the pump before its common-mode fix, the detector before its reset fix), because it had to start
early. It runs at about 7.6 CPU seconds per simulated nanosecond, so the 3 us run needs about
6.3 CPU hours. It was still running when this record was written. The figures it had reached are
given in section 7.

The design review had put this run at 25 to 90 minutes a corner. The measured cost is four to
fifteen times that, so ``make corners`` (the whole loop at tt, ss and ff with every block bench)
was not run.

5 Block benches at the corners and crossings
============================================

Each block's bench was run at tt, ss and ff, and most were run once at the crossings sscold, ffhot,
ssrlow and ffrhigh (``make crossings``). The per-corner tables are in the block sections under
``doc/blocks``. The outcome at the crossings is summarized below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossings run
     - Outcome
   * - vco
     - all four
     - range and overlap met at every crossing (lowest 4.877 GHz at ssrlow, highest 5.126 GHz at
       ffrhigh)
   * - bias
     - all four
     - start-up 0.28 to 0.43 us, filter preset at most 0.14 us, reference divider counts 4
   * - div
     - all four
     - exactly 32 input cycles per DIV cycle at 4.0, 5.0 and 6.2 GHz
   * - outbuf
     - all four
     - met except sscold in full-rate mode, where the 5 GHz path does not toggle (listed miss,
       ``doc/failures/outbuf-cold-gain.md``)
   * - pfd
     - sscold, ffhot, ffrhigh
     - met, except one chop toggle 2 ps after an input falls at sscold during a frequency
       difference (listed miss); ssrlow not run
   * - cp
     - none
     - not run at the crossings

6 Sign-off figures
==================

The figures of the last sign-off run are listed with the README's table of results. The settling
run at ss and ff gave 0.44 us and 0.34 us, with final errors of 0.1 ps and 0.6 ps.

7 Whole loop progress
=====================

The partial figures of the whole-loop run are read from its streamed raw file by
``python3 benches/loop.py --partial``. When this record was written the run had reached 1.14 us
after the pump was enabled, in 2.0 CPU hours. The phase error fell from 200 ps to 11 ps by
0.39 us without overshoot, then rose to about 26 ps and has stayed within 10 ps of that for
0.68 us, short of the 1 us hold, so no settling time is given yet. Supply power is 24.2 mW. The
drift to 26 ps follows the common mode of that pump version, which fell from 0.90 V to 0.85 V;
the pump's common-mode fix came after the run had started, so this run does not show it. The run
is plotted in ``doc/img/loop_tt.png`` (``python3 tools/plots.py build/loopwt``, where the run's
checkout lay).
