# Charge balance lost in the solver's tolerance

The pump bench searched for zero charge over short runs of eight reference cycles, solved at the default relative tolerance of 1e-3. Near its zero the charge did not follow the offset. At the -0.35 V lock point at tt, offsets of -14.06, -12.47 and -11.06 ps gave -11.9, -12.0 and +7.3 ps of the nominal current, and the offset at the detector pins jumped by up to 1 ps against the offset of the sources.

A scratch deck held DIV on a PWL staircase in one long run, 48 settling cycles and then steps of 1 ps every three chop periods, so the pump's nodes never restarted. At the default tolerance the charge per cycle still jumped by 5 to 9 ps of the nominal current between neighbouring steps, while each step repeated its own value within 0.5 ps from cycle to cycle. The error was therefore fixed by the solver's steps around each edge and not by the circuit's settling. Device bypass off made no change. A relative tolerance of 3e-4 left steps of 3 ps against a slope of 1.3 ps per ps. At 1e-4 the charge rose smoothly, by 1.0 to 1.4 ps per ps of offset, the pins followed the sources within 0.15 ps, and maximum steps of 200, 50 and 20 ps put the zero at -12.50 to -12.53 ps at the pins.

The bench now solves at a relative tolerance of 1e-4 and holds each offset on a staircase inside one run. A coarse staircase at -40 and +40 ps is followed by pairs 3 ps either side of the estimate, each held for two chop periods and measured over the second, until a pair brackets zero. The first pulses after the operating point carry the pump's start-up, so every run begins with settling cycles.
