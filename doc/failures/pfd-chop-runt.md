# Chop toggle on a runt clock with a frequency difference

When REF and DIV overlapped for about the toggle delay, the gated toggle clock was a runt and the flop still toggled about 0.3 ns after one input had fallen. The swap then put a false rising edge on one detector input, and with chopping on the frequency difference read with the wrong sign at tt and ff. The toggle clock now also needs a second delay, timed from the earlier rising input, to be still open, so it ends while both inputs are high and a late flop decision settles before either input can fall. With the deadline resistor at 83 um one toggle still landed at the falling edge at sscold, and the deadline was later replaced by a latched near window (pfd-cold-toggle-margin).
