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

The loop's lock point was band 8 at +122.8 mV at tt, band 10 at -93.7 mV at ss and band 8 at
-91.5 mV at ff. At ss the spurs were -72.9 dBc at the reference and -100.3 dBc at half of it,
against -71.2 and -93.8 dBc before. At the pins REF rose in 227, 273 and 188 ps and DIV in 232, 282
and 199 ps (10-90 %) at tt, ss and ff. Every lock point closed with one fine run at every corner.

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

## 4 Open

The bench takes 10.7 to 14.7 CPU minutes, under half of its 30-minute time-out but not well under
it, and about five times its earlier time. A cycle now costs about 6.3 CPU s against 2 before. The
divider's 16 clock edges a cycle take about 70 % of the time points (about 500 a cycle against 240),
each point costs about twice as much with the divider, the reference divider and bypass off, and
the fine runs and the fourth lock point raise the cycles from 60 to 132.

The whole loop without bypass has not yet run to its end, so the bench's 2.86 ps at the loop's
point has not been set beside the whole loop's own final error at tt. The mismatch samples were not
run. The pump bench's cell list in the sign-off configuration does not name todlc_tspcdiv8 or
todlc_refdiv4, so under sign-off both come from their schematics in `spice/`.
