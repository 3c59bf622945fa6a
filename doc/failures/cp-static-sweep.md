# Static sweep slowed by gmin stepping

In the static sweep of the outputs every DC point fell back to gmin stepping, and the four cases took
five minutes at tt. The DC iteration limit of the sweep is raised to 300 in the testbench deck, after
which only the first point of each outer step needs stepping.
