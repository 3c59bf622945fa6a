# Charge-balance bench over its CPU time at ff

At ff the pump bench took 3.5 CPU minutes against the plan's 3 (`signoff sim signoff/todlc.toml pump --corner ff`, schematic). Of its 74 simulated reference cycles, 14 were a second fine run at the high lock point. The line through the coarse points at -40 and +40 ps landed 3 ps above the zero at the outer lock points, because the charge bends between them (-126 and +110 ps of charge at the low point), so a fine pair 3 ps either side of it bracketed the zero only just, or missed it. Each cycle costs about 240 time points at a relative tolerance of 1e-4, most of them in the 1.5 ns after the rising edges, so the cost follows the number of cycles.

The spur figures fix the first 10 cycles of the last fine run. The ripple fit over cycles 6 to 9 still holds the pump's start-up: on one long run at the low lock point at ff it gave -57.7 dBc for the window ending at cycle 6, -71.2 dBc at cycle 10 and -81.6 dBc at cycle 16. The first fine offset therefore keeps 10 cycles from the operating point.

Four attempts were made besides the present bench.

1. No settling cycles before the coarse staircase. At ss the first chop period at -40 ps gave -98 ps of charge against -5.5 ps after two settling cycles, and the search ran out of fine runs at the low point. With one settling cycle it still gave -42 ps. Two settling cycles were kept.
2. The coarse staircase at a relative tolerance of 3e-4. At ss its charges lay up to 3 ps below those at 1e-4, but at ff they lay up to 28 ps off, and both outer points needed a second fine run.
3. Coarse points at -40 and +40 ps only, with fine pairs 4 ps either side. It cut 28 % of the time points at ff, but at ss the charge bends within the wider bracket and the static phase error moved by 0.44 ps at the low point.
4. The lock point at Vd = 0 started on a fine pair at -3 and +3 ps without a coarse run, since its zero lay within 0.3 ps of zero offset at tt, ss and ff. That cut 31 % of the time points at ff and 14 % at tt and ss, but in two mismatch samples at tt the detector's input offset put the pins 2.4 and 4.1 ps from the sources, the pair missed, and each sample took 64 cycles against 60. It was dropped.

The coarse staircase now holds -40, 0 and +40 ps, so the estimate comes from the closest bracket of three points and lay within 1 ps of the zero in every run. A fine run holds its first offset for 10 cycles, measured over cycles 8 and 9 as before, and its second offset for one chop period, measured right after the step. At ff one fine run a lock point suffices, and the bench simulates 60 cycles and 14 300 time points instead of 74 cycles and 18 100. At tt and ss the count is unchanged within 2 %. The figures moved by at most 0.23 ps of static phase error and 1.8 dB of spur at ff, and by at most 0.16 ps and 0.7 dB at tt and ss.

On the netlist with saturated sources (commit 6b0adf9) the bench took 3.9 CPU minutes at tt,
4.1 at ss and 6.1 at ff (`TODLC_CORNER=CORNER python3 benches/pump.py`, schematic), against the
2.5 minutes it should stay within. The machine ran at a load of 9 to 10 on its 8 cores, and the
lock run of bench cp took 0.92 CPU minutes on the earlier netlist and 1.16 on this one when run
back to back, so the netlist costs about a quarter more a time point. At tt and ss each lock point
needed the coarse run and one fine run (60 cycles), and at ff the outer points needed a second fine
run (84 cycles). The port gains took 19 s of it. No change to the bench's cycles was kept, because
the spur window needs ten settled cycles at each lock point and the fine pair needs two more, so
36 cycles and the port gains, about 2.6 CPU minutes, is the least this search can take. The bench
stays over its time.

## Spurs at ss only

The spur rows are judged at ss alone, and 10 of the 11 pump runs of a sign-off (tt, ff and the eight
mismatch samples at tt) serve only static_phase_error and static_phase_error_mismatch. Two ways of
leaving out the spur work in those runs were tried on the schematic, from main at 7f5d267. Each was
run as `TODLC_CORNER=CORNER build/venv/bin/python3 benches/pump.py` and, for two mismatch samples,
as `signoff sim signoff/todlc.toml pump --corner tt --samples 2 -j 1`. The CPU time moved by up to
30 % with the machine's load (a load of 3.5 to 7.6 on 8 cores), so the comparisons that count were
run side by side with the unchanged bench.

The first attempt (commit cf36a59) left out the port gains and the ripple fit away from ss, and
settled each fine run there for two cycles, as the coarse staircase does, instead of eight. The fine
runs then took 18 cycles against 36, and the bench 30 % fewer time points (9 360 against 13 370 at
tt). Run beside the unchanged bench at tt it took 1.44 CPU minutes against 2.34. The static phase
errors it gave are listed below, against those of the unchanged bench.

| Run                      | -0.35 V (ps)   | 0 V (ps)       | +0.35 V (ps)   |
|--------------------------|----------------|----------------|----------------|
| tt                       | 7.052 to 7.022 | 0.099 to 0.125 | 6.944 to 6.939 |
| ff                       | 5.083 to 5.052 | 0.278 to 0.269 | 5.141 to 5.098 |
| ss (spur run, unchanged) | 11.561         | 0.280          | 11.134         |
| tt, sample 1             | 5.642 to 5.607 | 1.133 to 1.057 | 8.625 to 8.037 |
| tt, sample 2             | 8.391 to 8.412 | 1.446 to 1.471 | 5.494 to 5.358 |

Sample 1 moved by 0.59 ps at the +0.35 V point, twice the 0.3 ps that the bench may move, and the
attempt was dropped. A scratch deck built with the bench's own charge_deck on the header and netlist
of that sample held the first fine offset of the outer lock points for 24 cycles. The common-mode
charge out of the pump fell from -73 ps of the nominal current a cycle in cycle 2 to -11 ps in cycle
8 and about -5 ps from cycle 12, so the outputs' common mode settles with a time constant of about
3.5 cycles. In this sample the differential charge of a chop period followed it, from -4.18 ps over
cycles 2 and 3 to -5.70 ps over cycles 8 and 9 and -6.08 ps over cycles 12 to 15, while at nominal
tt the first and the fourth chop period differed by at most 0.08 ps and at ff by 0.16 ps (0.62 ps at
ss, whose spur run keeps its eight cycles). From cycle 16 the solver's steps around the edges took
another pattern, the offset at the pins moved by 0.05 ps and the charge by 1.1 ps. A single chop
period of this sample therefore carries about 0.3 ps of static phase error from the solver's steps
alone.

The kept change (commit 3d5e75e) leaves the cycles as they were and runs the port gains and the
ripple fit only at ss, or at any corner with TODLC_PUMP_SPURS=1. Every static phase error, including
both samples, is the same as that of the unchanged bench to the last printed digit, and at ss every
figure is the same. With each row's own corners (`signoff sim signoff/todlc.toml pump --samples 0 -j
1`, 1.69, 1.99 and 2.02 CPU minutes at tt, ss and ff) the spur rows were judged at ss and no figure
was missing at tt or ff. With `--corner tt` the spur rows are moved to tt and are reported as not
measured there. The CPU minutes are listed below. The signoff sim rows hold the nominal run and the
two samples, run at different times and loads.

| Run                                    | Unchanged bench  | Commit 3d5e75e   |
|----------------------------------------|------------------|------------------|
| tt, side by side                       | 1.81             | 1.45             |
| ff, side by side                       | 1.91             | 1.61             |
| ss, side by side                       | 1.77             | 1.79             |
| tt, nominal and samples 1, 2 (sim)     | 2.22, 2.18, 2.13 | 1.63, 1.88, 1.63 |

The port gains cost about 0.3 CPU minutes a run, so a sign-off saves about 3 CPU minutes on this
machine and 7 on the slowest. A shorter first fine offset would save about 0.6 CPU minutes more a
run, but only once the common mode starts near its settled value, for instance from an initial
condition taken from the coarse run, and once the solver's steps no longer move the charge of a chop
period by 1 ps.

## Loop's drivers at the detector

With the loop's drivers and loads at the detector (commit 8e05639) the pump bench took 10.7 to
14.7 CPU minutes a run at tt, ss and ff, and sign-off runs it eleven times. A bench should stay
well under half of its 30-minute time-out on a machine 2.1 times slower, which is about 6 CPU
minutes here. The divide-by-8's 16 clock edges a reference cycle gave about 70 % of the time
points, and each cycle cost about 6.3 CPU s.

### Fix

The charge decks now hold only the divider's last stage, copied from its netlist and clocked like
its internal clock CK3, whose shape a short run of the whole divider measures at each corner
(commit 2750b2d). The coarse staircase runs at the window's ends only, and the middle and the
loop's point start on the line between the ends' estimates (commit 56f97c6). A cycle now costs
about 2.5 CPU s at tt and 3.1 at ff, and a run holds 116 cycles instead of 132.

### Result

The runs are listed below in CPU minutes, on the schematic with one ngspice thread and a load of
about 5 on 8 cores. The figures of each run are in `pump-bench-loop-conditions.md`.

| Commit  | tt    | ss    | ff    |
|---------|-------|-------|-------|
| 8e05639 | 14.04 | 10.70 | 14.66 |
| 2750b2d | 5.38  | 6.68  | 7.36  |
| 56f97c6 | 6.42  | 7.47  | 6.75  |

The same ss run of the whole-divider bench took 10.70 and 13.53 CPU minutes at two different loads,
so rows a few tenths apart cannot be told apart, and the ss run of 56f97c6 shared the machine for
about two minutes with a load of 13. The runs stay over the 6 minutes aimed at by up to 1.5 minutes.

The middle and the loop's point now start without a staircase, as in the fourth attempt above,
but on the line between the ends' estimates, so that a sample's input offset, which moves the
ends' zeros at the sources as well, moves their seeds with them. No mismatch sample was run to
confirm it. A run that continues each lock point's transient through stops, instead of
settling every fine run from its operating point, would save about 16 more cycles and is not
built.
