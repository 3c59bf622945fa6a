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
