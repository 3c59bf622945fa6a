# Gain cut with a low-band group left band 4 short at ss

The first attempt on the crossing gain scaled the four main groups to 0.84 of their fingers, with
the coupling kept at 12.5 fF a finger, and added group L (14 fingers at +0.45 V gate to well)
that tunes only in bands 0 to 3. Full runs of the vco testbench gave 197 to 229 MHz/V at the lock
points at ffhot (14.3 %), so the gain there was met. At ss the half width fell to 57.9 MHz in
band 4 against 60 MHz, since band 4 lies at 4.68 GHz without the extra group and the gain of a
fixed varactor falls with the cube of the frequency. Group L cannot reach band 4, because bands 4
to 7 hold 5.0 GHz at ffhot and would take its gain there too.

The main groups were therefore kept larger, and the spread between ss and ffhot was cut instead
by the lower coupling ratio and by group M, which leaves the top four bands
(doc/failures/vco-crossing-gain.md).
