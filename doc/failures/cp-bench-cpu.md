# Block testbench over its CPU time

On the netlist with saturated sources (commit 6b0adf9) bench cp took 2.67 CPU minutes at ss
(`TODLC_CORNER=ss python3 benches/cp.py`, schematic), against the 2.0 minutes it should stay
within. The static sweeps took 33 s, the saturation run 5 s, the held run 41 s, the lock run 39 s
and the enable run 43 s.

The enable run is now solved as the lock run is, with device bypass and a 50 ps step cap, since it
judges the common mode alone. It takes 14 s, and its figure at ss moved from 10.33 to 10.77 mV.
A 100 GOhm shunt on every node of the static deck (`rshunt=1e11`, as in the model bench's pump
sweep) moved the current change from 0.528465 to 0.528516 % and saved no time that could be told
from the machine's load, so it was not kept. The held run sets the mismatch and residue figures to
a few hundredths of a percent and keeps its 20 ps step. The parts then add up to about 2.2 CPU
minutes, so the bench stays over its time.
