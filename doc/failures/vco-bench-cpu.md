# Oscillator runs over their CPU budget

Each band and control voltage is an 8 ns transient at a 4 ps step, about 2000 steps of three
Newton iterations each, and three quarters of the time goes into loading the devices, mostly the
kit varactor's behavioural charge and resistance. The vco bench took 4.5 CPU minutes at tt and the
model bench 7.4, against 3 and 5 (`signoff sim signoff/todlc.toml BENCH --corner tt`, schematic,
both run side by side on a loaded machine). The frequency read between 6 and 8 ns still drifts by
up to 1 MHz a nanosecond while the varactor feeds and bias taps charge, so any change to the start,
the window or the step before it moves the readings, which were to stay within 0.2 MHz.

The attempts below were compared with the unchanged bench at tt.

1. A 7 mA kick, which starts the tank at its full swing, matched the 6 to 8 ns reading only with
   the window moved 1.2 ns earlier, and then left up to 0.2 MHz of error on three points, for
   15 % less time.
2. A window of 1 ns from 6.4 ns, checked on the stored waveforms of all 124 points, left up to
   0.18 MHz for 7.5 % less time.
3. KLU stopped the first run with a time step too small, and factoring and solving take under a
   tenth of the run in any case. Device bypass saved 6 % and moved the frequencies by up to
   0.04 MHz. A `.save` of the written vectors saved 5 % and moves nothing.
4. The run was stopped at 1.5 ns and 6 ns and resumed with ngspice's step limit lifted in between,
   so that its truncation-error control set a step of 12 to 20 ps there. With trtol = 5 this took
   2.6 CPU minutes at tt and 3.1 at ff, and no frequency moved by more than 0.17 and 0.19 MHz. At
   ss, run (band 14, Vd = +0.35 V) diverged at 3.84 ns in the coarse stretch, with the varactor's
   cosh out of range and the time step collapsing, so the bench failed. Handing the step over from
   the start instead left 0.34 to 0.43 MHz of error, because the growth of the swing sets when the
   feeds start to charge.

Only the `.save` is kept in the bench, since a coarse step that can diverge at one corner would
fail the sign-off and the lock and drift benches that share `tuning_curve`. Its gain is within the
spread of whole runs on the shared machine, where the unchanged vco bench took 4.5 and 4.6 CPU
minutes at tt and the bench with the `.save` 5.2. The model bench now measures only the rails and
Vd = 0 on the bands that cannot hold the target, which removes 45 of its 142 oscillator runs and
leaves every table point and figure as it was. It took 5.0 CPU minutes at tt against 6.8 for the
unchanged bench run next to it. Both benches remain over their budget.
