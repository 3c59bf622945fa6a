# Coupling capacitors charged off centre at start

A PULSE source starts at one level, so the operating point charged each coupling capacitor half a
swing to one side and the latch held the outputs for 6 ns. The bench clocks are written as PWL lists
that start at the CML mid level.
