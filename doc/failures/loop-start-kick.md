# Settling run kicked at its start

The first settling and pump runs threw Vd by about 0.23 V in the first cycle and spent 0.3 us
recovering. Two causes stacked up. The detector's power-up state had one path already set, so it
paired each DIV edge with the next REF edge, and the fitted divider's first edge came 6 ns before
the first reference edge, which gave a 6 ns DN pulse. The decks now start the detector in its reset
state by an initial condition, place the first REF edge at t = 0 and the divider against it, and
set both plates of C1. The settling time at tt fell from 0.84 us to 0.53 us.
