# Second CML divider stalls at ssrlow

With 620 ohm loads the second divider, which runs at half the tail current, had too little latch
gain at ss transistors with low resistors. Its outputs moved by 40 mV at the clock rate and DIV
stayed low at every input frequency. The loads were raised to about 770 ohm, which restores the
division there at the cost of a first-stage swing above 0.5 V at typical.
