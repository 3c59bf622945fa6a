# In-lock bench over its CPU time

The in-lock bench chained three runs of the whole PLL on transistors: a run with the filter held at
the lock point of the fitted tuning curve, a second run at its correction by the fitted gain, and
the judged run at the correction by the secant gain of the first two. On a clean-clone sign-off of
a slower machine it ran past its 20-minute time-out at tt, and run alone there its start failed
its own check, with the oscillator 69.3 ppm off before the enable after one secant step.

The figures below are from `signoff sim signoff/todlc.toml inlock --corner tt` on the schematic,
run one at a time on this machine while other jobs kept its load at 4 to 8. The whole deck at its
step of 3.91 ps took 4.7 to 5.0 CPU seconds a simulated nanosecond.

| Part of the bench at commit 7119bb2, tt            | Simulated | CPU      |
|----------------------------------------------------|-----------|----------|
| Band search and the five fit points of the oscillator bench | 8 ns each | 20 s |
| Operating point of each whole-deck run, without bypass | 4 ps  | 8 s      |
| Run at the fitted lock point, held                 | 44.6 ns   | 224 s    |
| Run at the fitted correction, held                 | 44.6 ns   | 209 s    |
| Judged run, from the start to ten cycles after the enable | about 110 ns | about 520 s |

The fitted lock point was 860 ppm slow in the deck, and the second run 50 ppm fast (at Vd =
-63.0 mV), which puts the deck's gain at 207 MHz/V against the fitted 196 MHz/V. The oscillator's
frequency settles about 24 ns after the start, so the judged run cannot enable the pump much before
30 ns whatever the start, and its ten judged cycles alone take 67 ns.

The bench now makes one whole-deck run. ngspice runs in pipe mode and is stopped after each
frequency window; between windows the held level, REF's phase and finally the hold's release and
the pump's enable are moved with `alter`. The attempts on that run are listed below.

1. `delete all`, used to clear a stop before the next, also deletes the deck's saves, so the run
   kept all 3274 vectors and wrote 94 MB at each stop. Only the last stop is deleted now.
2. A shift of REF moved its next quiet moment a few tens of picoseconds earlier, and the next stop
   then fell two reference periods later instead of one. The next stop is now the first quiet
   moment from one period less the largest shift.
3. With the hold switches of the earlier bench (w = 4 um on CPO, CPOB and both plates of C1), C1
   followed a new held level with a time constant of about 80 ns and CPO of about 4.5 ns. After
   the first correction at 14 ns (-85.0 to -60.4 mV) the window from 15.5 to 24.3 ns read -303 ppm
   where the new level settles near +50 ppm, and the second correction went on to -49.2 mV.
   Switches of w = 200 um on C1 alone brought C1 within 2 ns, but CPO still lay 2.5 mV short
   9 ns after the step and the second correction went to -52.2 mV. With w = 20 um on CPO and
   CPOB as well, CPO settles within 2 ns.
4. The secant between the last two levels then failed: after the first step the frequency rose by
   about 15 ppm/ns for 10 ns as the varactor taps settled, while a correction of -0.73 mV moved it
   by -30 ppm, so the secant was -528 MHz/V. The deck's gain is now taken only between levels at
   least 10 mV apart, and the last gain is kept otherwise.
5. With CPO and C1 settling within 2 ns, the start at tt converged after four corrections
   (-85.0, -59.6, -60.4, -63.0 and -64.1 mV, windows at -997, +30, +107, +45 and +20 ppm). After
   the first step the frequency went on rising by about 90 ppm over 10 ns, and each small
   correction chased it. The pump was enabled at 45.4 ns, the run ended at 113.6 ns and the bench
   took 11.0 CPU minutes at a load of about 7. The judged cycles met every row (32 and 32 cycles,
   sign 1 with a least step of +466 uV, 24.4 mV of power), with the first error at 100.3 ps and
   the held stretch at +20.8 ppm. A drift figure taken from DIV edges inside the held stretch found
   only one edge there and stopped the bench, so it was dropped (the frequency's drift per cycle
   is still printed).
6. Each correction was aimed at the frequency one period on, extrapolated from the two halves of
   its window. The window right after the first step held CPO's own settling, its extrapolation
   (+221 ppm, bounded at 150) overcorrected, and the held level swung between -63.1 and -61.7 mV.
   It was dropped.
7. With the window after a large step put off by half a period and every correction aimed at the
   window's own mean, the start at tt converged only after five corrections, at 49.8 ns. At a
   constant level the frequency still rose by about 6 ppm/ns at 32 to 36 ns, because the varactor
   taps settle over some tens of nanoseconds, and corrections of about 1.3 mV were undone within a
   period. Later corrections now aim past the drift found between the last two windows, less the
   share of the step between them.
8. At ss the fitted lock point lay within 18 ppm, so the start stopped after its first window at
   11 ns. REF had then been placed with the reference buffer's assumed delay of 60 ps, and the
   judged run's first DIV edge came 7.5 ps before REF instead of 100 ps after it. The pump then
   corrected the other way (least step -871 uV) and the sign row was missed. The start now stops
   no earlier than the first window from 16 ns, by which REF has run and its buffer's delay has
   been measured, and by which the start-up no longer moves the frequency by tens of ppm.

The bench at commit 15aba9e (ss at 85eaa1b, whose code is the same) gave the figures below, each
from `signoff sim signoff/todlc.toml inlock --corner CORNER` on the schematic, one at a time. The
fixed reference deck (`benches/reference.py`) took 10.6, 12.0 and 13.0 CPU seconds in three runs
right after them, and 15.2 s in one run at a load of about 7 during the attempts.

| Figure                                        | tt      | ss      | ff      |
|-----------------------------------------------|---------|---------|---------|
| Fitted lock point off in the deck, ppm        | -988    | +18     | -1312   |
| Corrections of the held level                 | 3       | 2       | 1       |
| Held Vd, mV                                   | -64.6   | -60.3   | -27.8   |
| Pump enabled at, ns                           | 39.0    | 26.8    | 26.0    |
| Frequency over the held stretch, ppm          | +3.8    | +14.6   | +20.4   |
| Phase error, first and last cycle, ps         | 99.9, 70.1 | 99.9, 65.5 | 100.7, 69.0 |
| Cycles in each DIV cycle, least and most      | 32, 32  | 32, 32  | 32, 32  |
| Least step of Vd sampled 1 ns before REF, uV  | +400    | +352    | +209    |
| Least step of the C1 voltage, uV              | +98     | +56     | +179    |
| Power, mW                                     | 24.4    | 21.9    | 27.4    |
| CPU minutes                                   | 8.4     | 7.8     | 7.1     |

Every row of the bench is met at all three corners, and the start converges within its bounded
count, but the bench still takes 7.1 to 8.4 CPU minutes against the aim of 4 and the limit of 5.
Its ten judged cycles and the half cycle after them take 67 ns, which alone cost about 5.6 CPU
minutes at this machine's present rate, and the start adds 26 to 39 ns before the enable. The
mean-of-Vd figure (sign_mean_ok) is missed at all three corners, as it was before. It is not a
row. This stays open.
