# Coarse points carrying the charge of the offset before them

On the netlist with saturated sources, bench pump stopped at ff with "bracket: the charge does not
rise with the offset" (`TODLC_CORNER=ff python3 benches/pump.py`, schematic). At the -0.35 V lock
point the coarse hold at 0 ps gave -9.4 ps of the nominal current, read right after the hold at
-40 ps, while the first fine hold at -3 ps, settled for ten cycles, gave +0.4 ps. The idle
cascode nodes now decay over more than one cycle, so a coarse hold read right after a 40 ps step
keeps part of the charge of the step. The estimate for the next fine pair took the coarse and
fine points together and found them out of order.

Once a lock point has fine points, the next estimate now comes from its fine points alone, and
the coarse points only place the first fine pair. The same run then closed every lock point, the
-0.35 V and +0.35 V points with a second fine run.
