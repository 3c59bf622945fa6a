# Settling run with a longer step cap

Between edges the settling run steps at its cap of 193 ps, about 20 of the 196 time points of a
reference cycle in lock at tt. The cap was raised to 497 ps, which also divides no delay or period
of the deck, to take fewer points there. The run to the same stop took 52860 time points instead
of 55056, and the bench took 9.9 CPU minutes against 9.6 on the same loaded machine, a difference
within the spread of the load. The settle time was unchanged at 0.819 us, the final error moved
from 2.80 to 2.86 ps and the model error from 2.89 to 2.93 %. The cap of 193 ps was kept.
