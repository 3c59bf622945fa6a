# PFD toggle delay held on a false operating point

The toggle-clock delay first used a res_xhigh_po segment to cancel the temperature drift of the gates. The kit's voltage coefficient for that resistor turns its resistance negative near 100 V, and the operating point of the full bench settled there with the delay node at -1.6 V, so the toggle clock never rose. The delay resistor is now res_high_po alone, which has no voltage-dependent body.
