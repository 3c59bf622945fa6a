# Model DIV edges rounded to whole picoseconds

The first model runs had a timescale of 1 ps / 1 fs. Verilator rounded each computed delay to a
whole time unit, so every DIV edge moved by up to 0.5 ps and the oscillator restarted its phase
from the rounded instant. In lock the error then rose by 0.6 ps a cycle and fell back in 2 ps
jumps, a limit cycle of the bench and not of the loop. Every model file now runs with a time unit
of 1 fs, and the package converts seconds to that unit, which brings the same run to a smooth
settle within 0.002 ps from cycle to cycle.
