# PMOS mirror gate drive too large

The first PMOS mirror unit (4 x 2 um at 5 uA) needed 1.3 V of gate drive at tt, since the threshold
of pfet_01v8 is about 1.0 V at that length, which left little room at 1.71 V and -40 C. The unit
was widened to 8 x 2 um, and the PMOS rail now sits 1.2 V below VDD at tt and 1.3 V at sscold.
