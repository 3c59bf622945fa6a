# Time step too small at a reference edge

The first in-lock run stopped at 34.2 ns with "timestep too small" at the reference source, and
again at the same edge with every solver option tried. After the pump's enable breakpoint each step
was exactly the 4 ps cap, and 4994 of them ended 1e-23 s short of the next reference breakpoint,
which ngspice cannot step across. The cap is now 3.91 ps in the whole-PLL decks and 193 ps in the
settling deck, values that divide no delay or period of the decks.
