# PFD bench time step placed edges late

With ngspice's default trtol of 7 and a 50 ps largest step, the later input's edges came out 5 to 10 ps late and the pulse widths about 12 ps off, which the bench read as part of the gain error. A 1 ps largest step removed it at seven times the CPU time. The bench now sets trtol=1, which agrees with the 1 ps run to about 1 ps at a small part of that cost.
