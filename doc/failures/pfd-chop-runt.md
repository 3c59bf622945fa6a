# Chop toggle on a runt clock with a frequency difference

When REF and DIV overlap for about the toggle delay, the gated toggle clock is a runt and the flop can still toggle, about 0.3 ns after one input has fallen. The swap then puts a false rising edge on one detector input. This is not fixed. It cannot occur in lock or with phase errors up to 1 ns, and it is listed by the figures pfd.freq_ch_margin_min_ns and pfd.freq_extra_edges.
