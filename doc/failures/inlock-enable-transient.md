# Pump turn-on judged as a correction

The first in-lock run reported a wrong correction sign although every cycle moved Vd the right way.
The first window of the sign check opened 1 ns before the first reference edge, which was before
the pump's enable, so it held the pump's own turn-on step (-447 uV). Sampling now starts after the
enable, and the check still needs both chop phases.
