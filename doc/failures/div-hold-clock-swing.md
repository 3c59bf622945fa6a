# Hold flop clocked by a weak squared clock at ss and -40 C

The first cut of the HOLD input clocked its sampling flop and the NOR clock gate straight from the
squaring inverter, which was doubled in width to carry the extra load. At sscold the self-biased
gain stage then swung only 0.52 to 1.05 V and the squared clock only reached 1.1 V, so the sampling
flop's output toggled with HOLD low and cleared the count every few cycles. DIV stopped after
20 ns at every input frequency. The squaring inverter is back to its first size, and two inverters
of 2 / 1 um restore a full-swing clock for the flop and the clock gate.
