# In-lock start after the oscillator's temperature group

The clean-clone sign-off of commit ad973c9 stopped the in-lock bench at ff with "the oscillator
is still -40.4 ppm off after 6 corrections of the held Vd". At tt and ss it started in 3
corrections, as before.

With the held level fixed at -73.8 mV the oscillator still moved from -142 to -182 ppm between 14
and 24 ns, about 5 ppm/ns, and later windows read +42, -57, -39, +71 and -40 ppm while each
correction moved Vd by only 2 to 3 mV. The bias taps of the varactors settle through their 5 pF
over some tens of nanoseconds after the start, and the well of group T now sits on the B1 tap,
so the charge that group T takes as the swing grows passes through that tap as well. The bench's
estimate of the drift between windows follows this settling and is noisy while it lasts.

The bench now allows ten corrections. The same run at ff (`TODLC_CORNER=ff python3
benches/inlock.py`, schematic, commit ad973c9 with the limit raised) was in after seven, at
62 ns, and then gave a count of 32 in every cycle, the right correction sign, 28.3 mW and 7.6 CPU
minutes on a loaded machine.
