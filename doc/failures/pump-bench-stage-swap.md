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
the stage itself is not removed and stands in `signoff/pending` under pump_bench_resolution.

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
