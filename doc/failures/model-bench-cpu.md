# Model bench CPU time

The model bench runs six times in a sign-off (tt, ss and ff, and again at each corner with the
fault filter_unit_count), and took 3.24 to 4.42 CPU minutes a run here on commit 7f5d267
(schematic), against about 2.3 minutes planned. The bench was run at each corner
(`TODLC_CORNER=<corner> python3 benches/model.py`) through a wrapper that records the child CPU
time of every ngspice and model run. The machine is shared with other work, so one deck's time
moves by up to 15 % between runs (the 48-point oscillator run took 71 to 82 s).

The table below gives the CPU seconds of each part on 7f5d267.

| Part                                          | tt    | ss    | ff    |
|-----------------------------------------------|-------|-------|-------|
| Oscillator, rails and Vd = 0 of 16 bands      | 76.3  | 72.4  | 71.2  |
| Oscillator, edge points and held bands        | 85.8  | 55.9  | 105.4 |
| Pump sweep (70 DC points)                     | 31.6  | 25.8  | 38.2  |
| Detector and pump in lock                     | 25.4  | 24.2  | 31.9  |
| Divider release                               | 8.1   | 7.1   | 8.4   |
| Filter AC                                     | 3.5   | 3.0   | 3.5   |
| Bias start and presets                        | 2.8   | 2.8   | 2.7   |
| Model runs (5 start-up, 8 step)               | 0.8   | 0.8   | 0.8   |
| Python                                        | 3.0   | 2.3   | 3.5   |
| Oscillator points                             | 97    | 82    | 111   |
| cpu_min                                       | 3.95  | 3.24  | 4.42  |

Each oscillator point is an 8 ns transient at a 4 ps step and costs 1.5 to 1.7 s. Of that, 1.04 s
is device load over 3.2 Newton iterations a step, and the matrix factor takes 0.1 s.

## Changes kept

Commit a8f1184 (schematic) holds four changes.

1. Tuning points only where a figure reads them. The edge points are taken band by band outward
   from the target and stop at the first band that misses it. The bands that hold the target get
   the points inside the control range and then only the outer points that the fit of a lock point
   reads (the four grid points nearest its guess). The bands that the model's start-up runs lock
   in get the whole grid, as before. Drawn from the full tables of the three 7f5d267 runs, the new
   table gave the same bandwidth, margin, Kvco, settling and start-up figures to the last printed
   digit, with 81 of 97 points at tt, 72 of 82 at ss and 90 of 111 at ff.
2. The lock run takes 8 reference cycles and skips 2, in place of 12 and 4. The charge of each
   cycle is steady from the first one at tt. At ff it is steady over cycles 2 to 8 and moves by
   5 % in cycles 9 and 10, and at ss chop phase 0 rises by 8 % over the run. The residue moves by
   0.3 to 1.7 % and the reset pulse by under 0.11 ps.
3. The release run stops at 18 ns in place of 25 ns, 8 ns after HOLD falls. The first DIV edge
   comes 1.37 to 1.75 ns after it, and the figure is the same.
4. The pump sweep runs with gmin=1e-11. Every point still needs gmin stepping (see
   model-pump-sweep-gmin.md), but at tt the sweep takes 19158 iterations in place of 27987. At ff
   it takes 28697 against 28243, so it saves nothing there. No current moved by more than 1.3 nA
   at tt.

The following table gives the runs on a8f1184 next to those on 7f5d267.

| Figure             | tt before | tt after | ss before | ss after | ff before | ff after |
|--------------------|-----------|----------|-----------|----------|-----------|----------|
| bw_min_mhz         | 1.98593   | 1.98592  | 1.93629   | 1.93629  | 2.00202   | 2.00202  |
| bw_max_mhz         | 2.30379   | 2.30379  | 2.17804   | 2.17803  | 2.32985   | 2.32985  |
| pm_min_deg         | 64.9124   | 64.9124  | 65.1387   | 65.1387  | 62.7852   | 62.7852  |
| settle_us          | 2.2013    | 2.2013   | 2.8797    | 2.8797   | 1.5933    | 1.5933   |
| startup_us         | 28.8384   | 28.8384  | 28.8384   | 28.8384  | 28.6592   | 28.6592  |
| logic_gap_pct      | 0.0840    | 0.0615   | 0.141     | 0.116    | 0.0109    | 0.0127   |
| reset_ps           | 265.002   | 265.027  | 346.625   | 346.73   | 212.983   | 212.988  |
| residue_fc         | 0.0500    | 0.0494   | 0.0496    | 0.0495   | 0.0350    | 0.0344   |
| Oscillator points  | 97        | 81       | 82        | 72       | 111       | 90       |
| cpu_min            | 3.95      | 3.04     | 3.24      | 3.11     | 4.42      | 3.67     |

The ss run after the change lost about 10 s of its saving to the load, since its 48-point
oscillator run took 82 s against 72 s before. Run back to back at tt on a busier machine (load
average 6.8), without the wrapper, 7f5d267 took 3.61 and f39aac1 took 3.12 CPU minutes with the
same figures as above.

With the fault applied (`git apply tests/faults/filter_unit_count.patch` in a copy) the bench at
tt gave pm_min_deg = 51.07, under the 55 degree limit, and c2_pf = 7.73 both on 7f5d267 and on
a8f1184. It took 3.73 CPU minutes before and 2.89 after.

## Attempts not kept

Shorter oscillator runs were judged on the tt tuning files of 7f5d267. The frequency still moves
by up to 1.5 MHz/ns at 8 ns, by different amounts at each Vd, so a window of 4 to 6 ns in place of
6 to 8 ns changes the chord gain from -0.3 to +0.3 V of band 9 from 196.4 to 191.2 MHz/V.

Solver settings were tried on band 9 at Vd = -0.3, 0 and +0.3 V at tt. Time steps of 6 and 8 ps
are the only ones that save time, and they shift the frequency by the trapezoidal rule's warping.

| Setting on the oscillator deck | CPU for 3 points | Frequency at Vd = 0 |
|--------------------------------|------------------|---------------------|
| none                           | 5.10 to 6.00 s   | 5016.670 MHz        |
| klu                            | 5.11 to 5.54 s   | 5016.670 MHz        |
| klu, bypass=1                  | 5.25 s           | 5016.653 MHz        |
| bypass=1                       | 6.19 s           | 5016.653 MHz        |
| reltol of 2e-3 or 3e-3         | 4.71 to 4.88 s   | 5016.670 MHz        |
| 6 ps step                      | 4.40 s           | 5008.347 MHz        |
| 8 ps step                      | 3.70 s           | 4996.746 MHz        |

A compliance table from every other point of the sweep, drawn from the tt run of 7f5d267, gave
the same figures, but it moves the table's value near VCM from 1.000 to 0.997, so the sweep keeps
its 19 points.

## What is left

The rails and Vd = 0 of the 16 bands now take about 40 % of the bench (48 points, 72 to 82 s).
The model's parameter loader needs every band from rail to rail, and the logic bench's files
are made from this table, so those points stay. The rails of bands that the model only reads at
Vd = 0 could be taken from a shorter run, which would save up to half the time of about 30
points, but the table would then mix two kinds of point.
