# Toggle delay spread against the chop window

A res_high_po resistor charging a MIM capacitor spread 2:1 between ss and ff, because both passives move with the process corner there (1.77:1 for the product) and the resistor rises by 0.05%/K. Variants with other trip points and with a discharging ramp spread 1.95 to 2.2:1 in scratch runs, so no resistor and MIM delay fits the 1.2 to 2.7 ns window with room. The ramp is now sensed below mid-supply, which cancels most of the resistor's temperature drift, and the delay is centred so that ff and ss sit at the two ends of the window. The MIM capacitors were later replaced by pfet gates held in inversion, which leaves only the resistor's corner in the delay, and the toggle then spreads 1.58:1 from ff to ss (pfd-cold-toggle-margin).
