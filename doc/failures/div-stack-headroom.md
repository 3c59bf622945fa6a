# CML divider tails pushed into triode

The first cut used regular-threshold NMOS for the clock, track and hold pairs and re-biased the
AC-coupled clock at 0.95 V. The kit's 0.15 um NMOS needs about 0.9 V of gate drive for 0.3 mA at
8 um, so the tail node sat at 65 mV and each tail gave about half of its 1 mA. The three pairs were
changed to nfet_01v8_lvt and the clock bias raised to about 0.62 VDD, which puts the tail node near
0.28 V at tt.
