# Settling run with a looser time-step tolerance

The lock bench took 13.5 CPU minutes at tt against the plan's 10, and its settling run was most of
it. ngspice lowers trtol from its default of 7 to 1 for the whole deck when the deck holds an XSPICE
device, and the settling deck holds one in the fitted oscillator alone. The run was repeated at tt
with `set xtrtol=2`, which gives the transistor blocks a trtol of 2 instead.

The run to the same stop took 43776 time points instead of 55056, but the bench took 10.6 CPU
minutes against 9.6 with the forced value on the same loaded machine, because each point cost more.
The settle time moved from 0.819 to 0.813 us and the final error from 2.80 to 3.17 ps. The forced
value of 1 was kept, and the time was saved elsewhere.
