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
