# Pump bench away from the loop's conditions

The pump bench judges the static phase error row, but its detector saw other drivers and loads
than in the whole loop. REF and DIV each came from an ideal source through a bench buffer with no
other load, and the lock points were the window's ends and middle only. Its fine search settled
8 cycles and held each offset for 2, and it ran with device bypass. On the blocks of commit
fd14bd0 the whole loop at tt ended at 35.6 ps (with bypass, Vd = +135 mV in band 8) where the
bench gave 6.4 ps.

## 1 Changes

The bench (commit 8e05639) now drives the detector as the whole loop does. REF comes from a PWL
staircase with 50 ps ramps through 50 ohm and the loop's reference buffer, and also drives
todlc_refdiv4 (CKL loaded with 20 fF) and 5 fF of logic input. DIV comes from todlc_tspcdiv8,
clocked by a 0.4 V CML trapezoid with 120 ps edges behind 770 ohm (the second CML divider's swing,
edges and loads at tt and 5 GHz) and released by HOLD through two kit inverters, with 5 fF of logic
input on DIV. DIV keeps the clock's period, so REF now carries the offsets. A run of four zero
offsets places REF on DIV at the pins before the search. The offset is still read at the detector
pins.

The fine search settles 16 cycles and holds each offset for 4, measured over the last chop period.
A fourth lock point takes the loop's own Vd, found as the in-lock bench finds it (the band kept by
the search, and the Vd where the cubic fitted to its tuning curve reaches 5.0 GHz), and its static
phase error is printed as pump.spe_loop_ps. The row's figure pump.spe_ps is the worst over all four
points. The bench also prints the loop's band and Vd and the 10-90 % rise times of REF and DIV at
the pins. Device bypass is off. The spur window now ends at the REF edge of the step, after 16
settling cycles instead of 8.

Commit 2750b2d keeps the loop's drivers and loads but simulates only the part of the divider that
drives DIV. A short run of the whole todlc_tspcdiv8 under the same CML clock records its internal
clock CK3 at the run's corner, and the bench reads its settled levels, 10-90 % edges and high time.
The charge decks then hold a copy of the divider's last toggle flop, output driver, clear device
and DIV wire capacitance, taken from the divider's netlist as the run is given it, clocked by a
trapezoid of that shape and cleared until 3 ns. The copy fails the run where a device outside the
stage loads one of its nodes or the stage is driven by any node but CK3 and the sampled hold.
Commit 56f97c6 runs the coarse staircase at the window's ends only. The middle and the loop's
point start their fine pairs on the line between the ends' coarse estimates, which lay within
1.5 ps of their zeros in the runs of 2750b2d at tt, ss and ff.

## 2 Figures

Every run below is on the schematic, one ngspice thread, with the machine shared by three
whole-loop runs and other benches (load 4 to 6 on 8 cores). The commands were
`TODLC_CORNER=X python3 benches/pump.py`, and the bypass runs used a copy of the bench with only
`bypass=1` changed. The static phase errors are listed below in ps.

| Run                                    | low   | mid   | high  | loop  | Worst | CPU min |
|----------------------------------------|-------|-------|-------|-------|-------|---------|
| tt, 46d21da, earlier bench             | 6.38  | 0.10  | 6.27  |       | 6.38  | 2.06    |
| tt, 46d21da, earlier bench, bypass off | 6.51  | 0.07  | 6.31  |       | 6.51  | 2.52    |
| tt, 8e05639, bypass on                 | 5.75  | 0.67  | 7.17  | 0.68  | 7.17  | 9.96    |
| tt, 8e05639                            | 5.82  | 0.59  | 7.26  | 2.86  | 7.26  | 14.04   |
| ss, 8e05639                            | 8.97  | 0.06  | 9.32  | 2.35  | 9.32  | 10.70   |
| ff, 8e05639                            | 5.37  | 0.41  | 4.64  | 1.74  | 5.37  | 14.66   |
| ss, 5106f2f, repeated                  | 8.97  | 0.06  | 9.32  | 2.35  | 9.32  | 13.53   |
| tt, 2750b2d                            | 5.42  | 0.55  | 6.79  | 2.56  | 6.79  | 5.38    |
| ss, 2750b2d                            | 9.65  | 0.11  | 9.85  | 2.32  | 9.85  | 6.68    |
| ff, 2750b2d                            | 5.41  | 0.39  | 4.32  | 1.74  | 5.41  | 7.36    |
| tt, 56f97c6                            | 5.42  | 0.51  | 6.79  | 2.63  | 6.79  | 6.42    |
| ss, 56f97c6                            | 9.65  | 0.12  | 9.85  | 2.24  | 9.85  | 7.47    |
| ff, 56f97c6                            | 5.41  | 0.52  | 4.32  | 1.75  | 5.41  | 6.75    |
| tt, 56f97c6, sign-off                  | 5.42  | 0.51  | 6.79  | 2.63  | 6.79  | 5.76    |

The loop's lock point was band 8 at +122.8 mV at tt, band 10 at -93.7 mV at ss and band 8 at
-91.5 mV at ff. At ss the spurs were -72.9 dBc at the reference and -100.3 dBc at half of it,
against -71.2 and -93.8 dBc before. At the pins REF rose in 227, 273 and 188 ps and DIV in 232, 282
and 199 ps (10-90 %) at tt, ss and ff. Every lock point closed with one fine run at every corner.

The rows of 2750b2d and 56f97c6 use the divider's last stage. The tt row of 2750b2d ran on the same
deck and search before two input checks of the stage copy were added. The sign-off row is `signoff
sim signoff/todlc.toml pump --corner tt -j 1 --samples 0`, and the repeated ss row of 5106f2f shows
how much the machine's load moves the CPU time, 13.53 against 10.70 minutes for the same run. The
stage's clock rose in 130, 163 and 109 ps and fell in 150, 237 and 105 ps (10-90 %) at tt, ss and
ff. At the pins DIV rose in 232.3, 283.6 and 199.3 ps, against 232, 282 and 199 ps with the whole
divider, and REF as before. At ss the spurs were -72.6 dBc at the reference and -84.7 dBc at half of
it with the last stage, against -72.9 and -100.3 dBc with the whole divider. The ss run of 56f97c6
shared the machine for about two minutes with a load of 13.

The static phase errors of the final bench (56f97c6) and of the whole-divider bench (8e05639) at
tt are set side by side below in ps.

| Lock point | Whole divider, 8e05639 | Last stage, 56f97c6 | Difference |
|------------|------------------------|---------------------|------------|
| low        | 5.82                   | 5.42                | -0.40      |
| mid        | 0.59                   | 0.51                | -0.08      |
| high       | 7.26                   | 6.79                | -0.47      |
| loop       | 2.86                   | 2.63                | -0.23      |

## 3 Findings

Every row figure stays within 15 ps. The worst error moved from 6.38 to 7.26 ps at tt, from 9.89 to
9.32 ps at ss and from 4.90 to 5.37 ps at ff, and the middle of the window from 0.10 to 0.59 ps at
tt.

With bypass on, the figures at the window's points moved by less than 0.1 ps, but the loop's point
moved from 2.86 to 0.68 ps, and its coarse hold at -40 ps gave -152.5 ps of charge against -97.2 ps
without bypass. Without bypass the loop's point lies within 0.1 ps of the line between the middle
(+0.59 ps) and the high end (+7.26 ps) at its Vd, and with bypass it does not. The bench therefore
runs without bypass.

DIV from the divider is not as steady as the bench buffer's was. Its edge at the pins moved by up
to 1.5 ps from cycle to cycle at a fixed offset, where REF stayed within 0.5 ps, and the first DIV
edge after the release came about 28 ps late. The charge of each cycle followed DIV's edge (a
correlation of 0.82 to 1.0 and 0.8 to 1.3 ps of charge per ps of offset in each chop phase), so the
figure is read at the pins as before. The offset at the pins differed from the source offset by
-1.35 to +0.71 ps. A sine clock took 17 % fewer time points but moved DIV by up to 1.3 ps with the
chop phase, and was dropped.

The loop's Vd from the fitted tuning curve was +122.8 mV at tt, where the whole loop on fd14bd0
ended at +135 mV. Between the middle and the high end the error moves by about 19 ps/V, so the
12 mV is about 0.2 ps.

The last stage agrees with the whole divider within the bench's resolution of about 0.5 ps at tt
and ff. At ss the window's ends moved by +0.68 and +0.53 ps. The stage's DIV is less steady at
the pins than the whole divider's. Over cycles 8 to 19 of a fine run at a fixed offset its edge
spread over 1.3 to 4.7 ps at tt and 0.3 to 5.7 ps at ff (at ff low it switched between two values
5 ps apart), where the whole divider's spread over at most 0.01 ps at three of the four points
at ss and 0.76 ps at the fourth. The stage's clock is an ideal source whose corners are time
breakpoints of the solver and fall while the stage switches, which is the likely cause. The
charge follows the edge, so the figures read at the pins hold, but the cycle-to-cycle movement
adds ripple at half the reference. A clock with smooth tanh edges from a behavioural source (no
breakpoints) was tried at ff on the low point and spread DIV's edge over 39 ps, so it was dropped.

## 4 Open

The bench now takes 6.4 to 6.8 CPU minutes at tt and ff under a load of about 5 on 8 cores (7.5 at
ss with the spurs, partly under a load of 13), against 10.7 to 14.7 before, but not yet the 6
minutes aimed at. A cycle costs about 2.5 CPU s at tt and 3.1 at ff, and a run now holds 116
reference cycles. A further cut was not made. A run can be paused at a stop, its REF staircase
altered and the run resumed (tried in ngspice's pipe mode on a small deck), so the fine pairs of
every lock point could continue one transient instead of settling 16 cycles anew. The altered
staircase's first corner was missed by 3 ps in that trial. The DIV edge movement above is open, and
the mismatch samples were not run.

The whole loop without bypass has not yet run to its end, so the bench's 2.86 ps at the loop's
point has not been set beside the whole loop's own final error at tt. The pump bench's cell list
in the sign-off configuration now names todlc_tspcdiv8 and todlc_refdiv4. The stage copy reads the
divider's netlist by its node names, so an extracted divider with other names fails the run until
the copy learns them.
