# Correction sign with the loop started in lock

The in-lock bench now starts the whole PLL in lock on its own deck. The filter's outputs and both
plates of C1 are held at the lock point through kit NMOS switches that open at the pump's enable.
The lock point of the fitted tuning curve is run with the filter held, a second run at its
correction by the fitted gain gives the deck's own gain, and Vd is set once from the second run by
that gain. The judged run starts from the second run's operating point, REF starts after 12 ns,
and REF is placed 100 ps before the second run's DIV edge, moved to the target frequency. The
frequency of the judged run is read with the filter still held, from 22 to 36 ns, and must lie
within 50 ppm.

The runs below are `signoff sim signoff/todlc.toml inlock --corner CORNER --samples 0 -j 1`, on
the schematic, with the final bench at every corner. The table gives the start and the judged cycles.

| Figure                                        | tt       | ss       | ff       |
|-----------------------------------------------|----------|----------|----------|
| Fitted lock point off, ppm                    | -2187    | +880     | -2469    |
| Fitted gain, MHz/V                            | 218.6    | 211.3    | 221.5    |
| Deck gain, MHz/V                              | 247.1    | 243.0    | 235.0    |
| Frequency before the enable, ppm              | -9.0     | +16.5    | +42.2    |
| Drift of DIV - REF before the enable, ps      | +0.12    | -0.27    | -0.16    |
| Vd a cycle after the hold opens, parked, uV   | -265     | -143     | -405     |
| Phase error, first and last cycle, ps         | 102, 52  | 500, 320 | 100, 57  |
| Least step of Vd sampled 1 ns before REF, uV  | -152     | -3699    | -346     |
| Least step of the 1 ns mean of Vd, uV         | -803     | -935     | -639     |
| Least step of the C1 voltage, uV              | +103     | +369     | +189     |
| CPU minutes                                   | 11.3     | 11.7     | 12.2     |

The start is in lock at tt and ff. The frequency before the enable is within 43 ppm, and DIV - REF
drifts by less than 0.3 ps a cycle, against 7 to 9 ps a cycle with the earlier start at ss. The
row is still missed there, and the cause is the loop's own response. The first pulse puts 5 to
7 mV on C2. The loop then brings the phase error from 102 ps down to 52 ps (tt) and 57 ps (ff)
over the ten cycles, so each cycle's charge falls while C2's charge drains into C1 in about 20 ns,
and Vd at the filter's outputs falls from the seventh cycle on. The voltage of C1 rises in every
judged cycle and both chop phases at all three corners.

At ss the judged run's dividers start two carrier cycles later than those of the second run, so
its first DIV edge falls at 2.98 ns instead of 2.57 ns, and REF leads DIV by 500 ps instead of
100 ps. The two runs start from the same operating point, and with REF held off until 12 ns they
differ only by 2.6 mV of Vd before then. A run at the final Vd ahead of the judged run would fix
the placement but does not fit in 12 CPU minutes at ss.

The fitted gain is 6 to 13 % below the deck's, so one correction by the fitted gain left 132 to
285 ppm. The oscillator's frequency still moves by +74 ppm (tt) and -33 ppm (ss) between the
halves of the measuring window, and 0.14 to 0.41 mV a cycle reaches the filter once the hold
opens with the pump parked. Both follow the varactor bias taps, which carry 5 pF each and settle
over many tens of nanoseconds after the oscillator starts.

Vd also carries the carrier's ripple, about 9.5 mV peak to peak at tt. A single sample 1 ns before
each REF edge differs from the 1 ns mean by up to 6 mV at ff, and that difference moves with the
phase error.

The sign-off run of commit 52d84f1, with the oscillator's smaller coupling and band-switched
varactor groups merged, met the row at all three corners. The least change of the sampled Vd was
+300 uV at tt, +307 uV at ss and +217 uV at ff, the frequency before the enable lay within 7 ppm,
and the first judged error was 102.4 to 102.9 ps, so the two-cycle divider start at ss did not
recur. The mean-of-Vd figure still fell in late cycles at tt and ff (least -252 and -439 uV), and
the C1 voltage rose in every cycle. The bench took 11.0 to 11.9 CPU minutes a run.

The three whole-deck runs of this start took the bench over its time-out on a slower machine, and
one secant step left the oscillator 69.3 ppm off there. The start is now made within the judged
run itself, as told in `inlock-run-time.md`.
