# Pump bench: fine offsets swapped at the pins by the divider stage

The pump bench of commit 56f97c6 on the pump with regular-Vt cascodes (commit de00bd3) failed
mismatch sample 3 at tt with "bracket: the charge does not rise with the offset"
(`signoff sim signoff/todlc.toml pump`, schematic, every other run of the eight samples and the
three corners gave a figure). The bench reads the offset of every held step at the detector pins,
but it searched and bracketed the zero on the offsets of its sources. The copy of the divider's
last stage moves the DIV edge at the pins by a few picoseconds from one held offset to the next,
more than the 6 ps between a fine pair's sources. In the failing run the high point's fine holds
read +0.75, +2.59, +3.65 and +10.96 ps at the pins, rising with their charges (-4.17, -0.88,
+0.95 and +15.47 ps of the nominal current), while the order of their sources did not.

The charge follows the pins, so the search now keeps every point at the pins and moves each new
pair's centre back to the sources by the mean shift that the point has shown so far (commit
2d6e619). A charge that falls with the offset at the pins still fails the run. Unit tests cover a
pair that lands at the pins in the opposite order to its sources (which failed before the
change), a steady shift, and a falling charge.

Rerun on commit 2d6e619 (`signoff sim signoff/todlc.toml pump --corner tt --samples 3 -j 4`,
schematic, 11 minutes on a machine shared with three whole-loop runs), the row figure at tt was
3.07 ps and mismatch samples 1 to 3 gave 3.07 to 3.28 ps, sample 3 among them. The DIV wander of
the stage itself was not removed by this change; its cause and fix are in the last section.

## A fine pair wider than two spans at the pins

The clean-clone sign-off of commit 9554e53 then failed mismatch sample 5 at tt with "lock point
high: no zero of the charge in 4 steps". Each of the high point's four fine pairs was 6 ps apart
at the sources and landed 6.3 to 8.3 ps apart at the pins (for example sources -1.80 and +4.21 ps,
pins -1.70 and +5.48 ps, charges -7.16 and +8.21 ps of the nominal current), so every pair
bracketed the zero but none was as narrow as the two spans (6 ps) that the search asked for at the
pins. The four pairs gave zeros at the pins of +1.64 to +1.74 ps, so the search had closed in all
but its test. Over its tt run and samples 2 and 5, read line by line, the stage moved single held offsets by
-2.6 to +1.4 ps from their sources to the pins, and a fine pair landed 4.4 to 8.5 ps wide at the pins.

A bracket now counts as narrow where it is no wider than two spans at the pins or at its sources
(commit f34ffde), and the zero is still interpolated at the pins. Unit tests cover a pair
stretched to 7.2 ps at the pins on every step (which failed before the change), both orders of a
pair, a pair of pairs that spans 9 ps at the sources and stays open, and a point whose source is
missing, which fails. Rerun by `signoff sim signoff/todlc.toml pump --corner tt --samples 8 -j 4`
(schematic, machine shared with three whole-loop runs), the row figure at tt was 3.07 ps and the
eight mismatch samples gave 2.98 to 4.50 ps, sample 5 at 3.14 ps, in 4.6 to 6.0 CPU minutes a run
against 5.8 to 8.5 in the failed sign-off, since most points now close on their first fine pair.

## The wander's cause: the solver's step

The DIV wander itself came from the solver. A 40-cycle run of the charge deck at a fixed offset
at tt (the bench's own deck, one run, schematic) put DIV's rising edge at the pins 803.9 to
809.5 ps before REF's, with periods 4.1 ps short to 2.8 ps long, while REF's periods stayed within
0.15 ps. The same run with the step cap cut from 200 ps to 50, 25 and 10 ps held DIV within 0.22,
0.05 and 0.01 ps peak to peak, for 8, 20 and 70 % more CPU time. The stage's output edge is slow
(232 ps, 10-90 %) and the only fast node of its deck apart from REF, so at a 200 ps cap the solver
stepped across it with an error of a few picoseconds that changed from cycle to cycle. The pump's
charge followed the solved edge, which is why the figures read at the pins stayed sound.

The bench's step cap is now 50 ps (commit d01e510). `signoff sim signoff/todlc.toml pump --corner
tt --samples 8 -j 4` on that commit moved each run's held offsets from their sources to the pins by
a steady shift, within 0.6 ps over a run (-1.32 to -1.18 ps at tt), and every fine pair landed 5.5
to 6.2 ps wide at the pins for 6 ps at the sources. Every lock point of every run closed on its first
fine pair, in two decks. The row figure at tt was 3.03 ps, the eight samples gave 3.09 to 4.61 ps,
and the runs took 5.0 to 5.6 CPU minutes with the machine shared with three whole-loop runs.
