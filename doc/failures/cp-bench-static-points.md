# Static sweep of the cp bench over its CPU time

At ff the cp bench took 3.9 CPU minutes against the plan's 4, and 2.7 of them went to the static sweep (`signoff sim signoff/todlc.toml cp --corner ff`, schematic). Every one of its 100 DC points failed to converge from its neighbour and fell back to gmin stepping, about 780 Newton iterations a point, even with the sweep's iteration limit at 300. The raised limit of the earlier fix (cp-static-sweep) only added 300 failed iterations to each point on the present netlist. The points do not converge because the idle switch and cascode nodes and the nodes of the disabled units float between off devices.

A quasi-static transient was tried in place of the sweep. With trap the output currents rang by about 8 % from one time point to the next, and with gear they still lay 0.18 % from the DC values after 2 ns at each point, because the idle nodes discharge into the outputs with a tail that decays as 1/t. The pump range came out 0.58 % against 0.45 %, so the transient was dropped.

The sweep now runs the two diagonals of the square of held outputs, CPOB moving with CPO and then against it. That is 9 of the 25 points, with the four corners and every level of each output. On the full grid each output's current changed by less than 1e-8 of its value with the other output's level, at tt, ss and ff. The limit of 300 was removed and the deck is solved with KLU. The diagonal points gave the full grid's currents to the last digit at ff, and every cp figure was unchanged at tt, ss and ff. The static sweep at ff takes about 29 s instead of 161 s.
