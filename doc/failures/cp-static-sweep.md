# Static sweep slowed by gmin stepping

In the static sweep of the outputs every DC point fell back to gmin stepping, and the four cases took
five minutes at tt. The DC iteration limit of the sweep is raised to 300 in the testbench deck, after
which only the first point of each outer step needs stepping.

The limit of 300 was later dropped from the cp bench, because on the netlist with the disabled
units' cascode gates switched every point needed gmin stepping again. The bench now sweeps the two
diagonals of the held-output square with KLU (cp-bench-static-points.md), and the model bench's
pump sweep puts a 100 GOhm shunt on every node, which holds the floating idle nodes and cut that
sweep from 212 to about 60 CPU seconds at ff.
