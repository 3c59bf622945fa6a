# Chop toggle at a falling input at slow and cold

The toggle deadline was a second resistor and MIM delay from the earlier rising input, 1.66 times the toggle delay. It spread with the toggle delay, so at sscold it closed 2.7 ns after the earlier input, later than the 0.5 ns margin ahead of its fall allows. During a frequency difference, inputs 0.5 to 0.6 ns apart still toggled, and one toggle landed 2 ps after an input fell. A 72 um deadline resistor moved that toggle 0.68 ns ahead of the fall but stopped the 200 ps offsets from toggling at ssrlow, because the gap between the two delays shrank with the fast resistor corner.

The delay capacitors are now pfet gates held in inversion, so the delay follows the resistor's corner but not the MIM's. In scratch runs of the delay element alone at the seven corners this cut the spread from 2.03:1 to 1.53:1. The deadline became a short near window, 0.3 to 0.55 ns from the earlier input over the corners, whose state a latch catches as the later input rises. The toggle clock therefore runs in full or not at all, and no runt can move a toggle towards the falling edge. With both changes the bench at sscold gives a least margin of 0.81 ns over the lock and frequency cases.
