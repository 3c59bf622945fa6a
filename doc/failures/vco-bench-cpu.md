# Oscillator runs over their CPU budget

Each band and control voltage was an 8 ns transient at a 4 ps step, about 2000 steps of three
Newton iterations each, and three quarters of the time went into loading the devices, mostly the
kit varactor's behavioural charge and resistance. The vco bench took 4.5 CPU minutes at tt and the
model bench 7.4 (both run side by side, `signoff sim signoff/todlc.toml BENCH --corner tt`), against
3 and 5. The frequency read between 6 and 8 ns still drifts by up to 1 MHz a nanosecond while the
varactor feeds and bias taps charge, so a change to the start or the window moves the readings,
and they were to stay within 0.2 MHz.

The attempts below were run on three to twelve points at tt against the all-fine bench.

1. A 7 mA kick, which starts the tank at its full swing, matched the 6 to 8 ns reading only with
   the window moved 1.2 ns earlier and left up to 0.2 MHz of error, for 15 % less time.
2. A window of 1 ns from 6.4 ns, checked on the stored waveforms of all 124 points, left up to
   0.18 MHz for 7.5 % less time.
3. KLU stopped the first run with a time step too small, and the factor and solve times are under a
   tenth of the run in any case. Device bypass saved 6 % and a `.save` of the used vectors 5 %.
4. Handing the step to the truncation-error control from the start left 0.34 to 0.43 MHz of error,
   because the growth of the swing sets when the feeds start to charge.

The bench now keeps the 4 ps step through the build-up to 1.5 ns and through the window, and lifts
the step limit between them by stopping and resuming the run. With ngspice's trtol of 7 the
largest error over the 124 points was 0.23 MHz, with trtol = 5 it was 0.17 MHz, at 2.6 CPU
minutes. The model bench also measures only the rails and Vd = 0 on the bands that cannot hold
the target.
