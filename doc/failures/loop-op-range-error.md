# Range error in the whole loop's operating point search

The first whole-loop trial with the logic stopped on its log check although its operating point
and its transient were sound. ngspice had printed `Error: -1.01351e+08 out of range for cosh` for a
behavioural source of the kit's varactor model in the oscillator (`b.xpll.xvco.xvbn.bcg`) during a
Newton step of the operating point search, before dynamic gmin stepping took over and converged.
The loop run now passes over range errors printed before the initial transient solution, and
judges that solution by its own check that every node lies within the rails. The same error after
the initial solution still stops the run.

The in-lock bench's operating-point run met the same error at tt once the oscillator had its
staggered varactor groups, and stopped. Its log holds ngspice's stdout before its stderr, so the
range error stood after the printed initial solution although it came from the search. The check
now lives in one place (`todlc_sim.first_error`, which every deck uses) and
passes over such an error, for the whole-PLL decks of the loop and in-lock benches, only when the end of a gmin or source stepping, or the initial solution,
follows it in the log and the caller checks the solution against the rails.
