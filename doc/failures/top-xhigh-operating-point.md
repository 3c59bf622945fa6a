# False operating point of the whole PLL at ff

At ff (-40 C, 1.89 V) the whole PLL's operating point did not converge by dynamic gmin stepping,
and true gmin stepping ended on a false solution that draws about 1 A from VDD. With
res_xhigh_po in the dividers and the output buffer, the kit's voltage coefficient for that resistor
let some of its nodes sit at hundreds of volts.

All twelve res_xhigh_po devices (todlc_cmldiv, todlc_tspcdiv8, todlc_outbuf) were replaced by
res_high_po of the same value, which has no voltage-dependent body. The operating point at ff was
still false, now with every node near mid-supply and the reference buffer's output at 0.84 V with
its input at 0 V. The cause was the deck option bypass=1: the same deck solved with KLU alone finds
the right point (11.7 mA at ff), and with bypass=1 it finds the false one, also with Sparse.

The whole-PLL runs in benches/fullloop.py now solve the operating point first in a short run
without bypass, check that no node lies outside the rails and that the supply current is sane, and
hold every node inside the PLL at that solution with .ic in the run itself, which keeps bypass=1
for the transient. KLU refuses an initial condition on the internal node that ngspice adds to each
varactor's charge source, so those nodes are left free.
