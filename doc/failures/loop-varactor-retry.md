# Varactor range error after a femtosecond step

The whole transistor loop stopped twice on `Error: ... out of range for cosh` from the charge
source of a kit varactor (`loop-ff-varactor-range.md`, `loop-ss-varactor-range.md`). In both runs
a breakpoint a few femtoseconds ahead of the last time point forced a step of that length. The
Newton iteration failed at that step, ngspice could not recover from the iterate it was left
with, and the run was lost. The loop deck now drops every breakpoint that lies less than 1 ps
ahead of the last time point (`.options minbreak=1e-12`), so that no breakpoint forces such a
step.

## 1 How ngspice handles the error

ngspice reads the kit's charge `cg c0 p2 q='...log(cosh((v(c0)-v(p2)-vt2)/0.125))...'` as three
elements, as `listing expand` on one instance shows: a controlled current source from c0 to p2, a
1 H inductor from an auxiliary node to ground, and a behavioural source (`b.X.bcg`) that drives
the charge into that node, whose voltage is then the varactor's current. The places below are in
the ngspice source (repository imr/ngspice).

| Step | Behaviour | Source |
|------|-----------|--------|
| Load | The behavioural source is evaluated at the previous Newton iterate, `CKTrhsOld`. | `src/spicelib/devices/asrc/asrcload.c` |
| Evaluation | `cosh` is the C library's, without a bound. A result of HUGE prints `Error: %g out of range for %s` and returns E_PARMVAL, and the load fails. | `src/spicelib/parser/ptfuncs.c`, `src/spicelib/parser/ifeval.c` |
| Newton loop | A failed load ends the iteration at once. The iteration limit is at least 100 whatever `itl4` says. Node damping (`nodedamping`) acts in operating points only. | `src/maths/ni/niiter.c` |
| Time step | A failed iteration backs the time up, divides the step by 8 and retries with the MOSFETs predicting their voltages from their own states. Nothing restores `CKTrhsOld`. Below delmin (1e-11 of the step cap, 3.91e-23 s here) the run stops with "Timestep too small". | `src/spicelib/analysis/dctran.c`, `traninit.c` |
| Breakpoints | With XSPICE the least distance between breakpoints defaults to 10 delmin (3.9e-22 s), and a breakpoint ahead of the last time point is reached by a step of whatever length is left. `minbreak` sets this distance, and breakpoints nearer than it are dropped, those of code models (the bridges and d_cosim) too. | `dctran.c`, `src/xspice/cm/cm.c` |

Once one iterate has taken a varactor past about 89 V (710 times 0.125 V), each retry first
evaluates the varactor at that same stale iterate. The argument in the message repeats in every
retry, and the step falls by 8 each time until the run stops, so no setting of the retry can
recover the run. In transient analysis no ngspice option bounds the change of a node voltage
between Newton iterations.

## 2 Long reproductions

Both stopped runs were repeated, each in a checkout of its commit with the band that the recorded
run had searched and the deck of `make loop CORNER=X` changed only to save every node from shortly
before the stop (`.tran` start time and `.save all`). Both stopped exactly as recorded, so the
decks are deterministic here. The table gives the two stops. The attempts that failed before the
first message follow from the number of messages and the forced step, since the step is divided
by 8 after each failed attempt.

| Figure                                  | ff, commit bc5c243, band 6            | ss, commit 2908e8b, band 11           |
|-----------------------------------------|---------------------------------------|---------------------------------------|
| Message                                 | `1714.91 out of range for cosh`, 7 times | `822.317 out of range for cosh`, 9 times |
| Source                                  | `b.xpll.xvco.xva1p.bcg`               | `b.xpll.xvco.xvb2n.bcg`               |
| Trouble node, last step                 | `xpll.xvco.tankp`, 4.8875e-24 s       | `xpll.xvco.xcoil.sub1`, 4.8875e-24 s  |
| Last accepted point                     | 1485.799998939 ns                     | 2523.365308470 ns                     |
| Breakpoint ahead of it                  | REF source's rising edge, 1485.8 ns   | logic output event, 2523.365314479 ns |
| Forced step                             | 1.06 fs                               | 6.0 fs                                |
| Attempts failed before the first message | 3                                    | 2                                     |
| Varactor voltage at the saved points    | -0.73 to +1.06 V                      | -1.20 to +0.97 V                      |
| Analysis time                           | 8139 s                                | 11041 s                               |

At ss the logic changed an output at the CKL edge just before the stop. d_cosim reported "XSPICE
time is behind vtime" at the accepted point 2523.363979 ns, with Icarus at 2523.364314 ns, and its
output event is due 1 ps after Icarus's time (the `delay` of d_cosim). That places the event 6.0 fs
after the last accepted point, which matches the nine messages. Before both stops the steps were
at the 3.91 ps cap or near it, the least step in the saved window was 2 fs at ff and 0.39 ps at
ss, and no varactor voltage left -1.2 V to +1.1 V. The iterate left the range only at the forced
step.

## 3 Short copies

A short copy restarts a long run's deck at one of its accepted points from the saved node
voltages (589 at ff, 600 at ss). The nodes are held by `.ic` in an operating point without `uic`,
so that every device starts with its charge. Each coil half gets its saved current from a source
across its winding resistor that is released over 0.2 ps, the logic's outputs are held at their
levels as constant sources through the same kit buffers, and REF continues in phase. The ff copy
starts at 1.4706 us and stays within 1.8 ps of the long run's tank phase and within 0.8 mV on CPO
and CPOB up to the stop. The ss copy starts at 2.5138 us and keeps a constant offset of 2.6 ps in
tank phase and stays within 0.5 mV on CPO and CPOB.

With today's settings neither copy stops at the failing time. The ff copy's steps do not land
1 fs short of that REF edge, and the ss copy holds the logic, so the output event does not occur.
To exercise the failure, a stress copy adds an isolated source (1 kohm to ground) with pairs of
breakpoints, one pair every 0.9 ns from 0.7 ns, the gaps falling from 1 ps to 1e-18 s. Each pair
forces steps of about a tenth of its gap. The table gives the gap at which each setting lost the
run and the cost of the plain copy over 25 ns. All runs are on the schematic with one ngspice
thread, and the CPU time includes the start-up.

| Corner | Settings (against trap, klu, bypass=1, cap 3.91 ps) | Stress copy | Points, 25 ns | Iterations | CPU s | CPU s/ns |
|--------|-----------------------------------------------------|-------------|---------------|------------|-------|----------|
| ff     | today                                               | lost at 3 fs (a first copy with pairs from 0.1 ps lost at 10 fs) | 6463 | 23225 | 90.7 and 106.2 | 3.6 and 4.2 |
| ff     | bypass=0                                            | lost at 10 fs | not run | | | |
| ff     | step cap 1 ps                                       | lost at 10 fs | not run | | | |
| ff     | reltol=1e-4                                         | lost at 10 fs | not run | | | |
| ff     | minbreak=1e-13                                      | kept, with forced steps of 30 fs and 0.1 ps | 6458 | 23245 | 121.8 | 4.9 |
| ff     | minbreak=1e-12                                      | kept          | 6427 | 23164 | 112.7 | 4.5 |
| ss     | today                                               | lost at 10 fs | 6463 | 21194 | 121.0 | 4.8 |
| ss     | minbreak=1e-12                                      | kept          | 6427 | 20996 | 86.5 | 3.5 |

Every lost run ended as the long runs did, with one argument repeated six to eight times. Bypass
off, a shorter step cap and a tighter tolerance all lose the run at the same forced step, so
their cost over 25 ns was not measured. Over the 4.3 to 5.2 ns that the stress copies ran, the
step cap of 1 ps cost 13.3 CPU s/ns against 5.8 for today's settings and for bypass=0. The CPU seconds of the kept
runs differ by the load of the shared machine, which rose while they ran. Run side by side at
the same load, the ff copy took 92.8 CPU s (3.7 s/ns) with today's settings and 79.3 CPU s
(3.2 s/ns) with minbreak=1e-12. The points and iterations, which do not depend on the load, are
within 1 % of today's. With minbreak=1e-12 the REF edges of the ff copy moved by 4 fs and CPO
by at most 0.76 mV.

## 4 Fix

`benches/loop.py` sets `minbreak=1e-12`. A breakpoint nearer than 1 ps to the last time point is
then dropped, and a pair of breakpoints at least 1 ps apart forces a first step of 0.1 ps or more,
well above the 30 fs that the stress copy kept. The corners of the reference source and the
bridges' ramps can then be stepped across by up to 1 ps, against ramps of 50 ps and 30 ps, and a
logic output can reach the analog side up to 1 ps late. The step cap of 3.91 ps is kept for the
carrier's 50 steps a cycle. Steps shortened by a failed iteration are not covered, and none was
seen before either stop.

The loop's smoke run with the settings of commit 6d5343a (`make loop-smoke CORNER=tt`, 0.4 us)
released the preset at 168.5 ns, the divider at 282.8 ns and the pump at 347.3 ns, as the earlier
runs did, with no order problem, in 29.1 CPU minutes. The whole loop over 3 us has not been run
with the fix.
