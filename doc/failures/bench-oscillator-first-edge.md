# Fitted divider dropping its first edge

The fitted oscillator of the loop benches now places each DIV edge on an event of the XSPICE
oscillator d_osc. In the first settling run its first rising edge, due 0.2 ns into the run, never
appeared, so the detector saw a REF edge with no DIV edge and the run stopped. Free runs showed the
same loss for any rising edge in the first few hundred picoseconds, and none later. The loop deck
now starts REF one period in and holds DIV low through an XSPICE AND gate until the middle of a low
half period, and the bench shifts the time of the returned waveforms back by that period.
