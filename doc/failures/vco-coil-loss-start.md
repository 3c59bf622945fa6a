# Oscillator start-up with the coil's temperature coefficient

The coil's winding was made the kit's top-metal resistor (sky130_fd_pr__res_generic_m5, 10 um by
660 um a half, 1.8 ohm at 27 C), and the oscillator testbench was given the bias block in place of
a fixed 100 uA. `TODLC_CORNER=ss python3 benches/vco.py` (schematic, commit 0b59bd6 with those two
changes) then stopped with "tank swing 0.026 V, the oscillator did not start". Bands 0 to 4 at
Vd = -0.4 V had less than 0.2 V of swing at 8 ns. In band 0 the differential swing fell from
0.13 V in the first nanosecond to 0.046 V at 8 ns.

An AC run of the coil alone (`make coil-q`, commit c31e436, model) gives a differential Q at
5.0 GHz of 11.4 at 27 C on the typical corner, 7.6 at 125 C on the high resistor corner and 17.3
at -40 C on the low one. The 30 um core pair carried 1.67 mA a side at ss and 125 C with about
0.5 V of overdrive, so its gm of about 7 mS no longer covered the loss of the lowest bands, where
every bank switch is on.

The pair was widened to 20 fingers of 3 um. At 48 um band 0 started (0.98 V differential at
8 ns) but the least single-ended swing at ss was 0.486 V, under the 0.5 V that the plan asks at
ss. At 60 um it is 0.55 V.

The wider pair and the temperature group T (doc/failures/vco-drift-compensation.md) lower every
band, so the fixed tank capacitor was cut from 0.24 pF. At 0.18 pF the highest frequency at fshot
was 5.096 GHz, under the 5.10 GHz of range_high. At 0.166 pF every band rose by about 100 MHz,
which took the lowest frequency at ssrlow toward 4.90 GHz and the lock-point gain at fshot to
24.4 % off its 200 MHz/V centre. At 0.175 pF band 0 at Vd = -0.4 V gives 4.832 GHz at ssrlow and
band 15 at +0.4 V gives 5.143 GHz at fshot.
