# Short pulse ends beyond the common-mode range

The starved stages were first made three times faster. The VSP and VSN diodes went from 2 / 0.5
to 1 / 0.5 um, so that the starved devices carry eight times the diode current, and VSN took
20 uA. The NMOS pulse end came 82 ps after UP at ss, against 289 ps before. With VSP at its top
the PMOS pulse still ended 58 to 80 ps after UP, because the gates after the starved node keep
their own delays, and that was not short enough. In the lock run of bench cp the common mode sat
36 mV above VCM at tt after 48 cycles, still falling by about 0.3 mV a cycle, and 70 mV above it
at ss. VSN then took 12.5 uA, which put the NMOS end 140 to 150 ps after UP at tt and ss.

That netlist failed at the skew and cold crossings (lock run of bench cp, schematic). At fshot
the PMOS pulse stayed at its shortest, 66 ps, and the common mode settled 18.4 mV above VCM. At
sscold the NMOS end was 73 ps and the common mode stayed 33 mV above VCM without settling. The
NOR gates that drive the NMOS switch lines had 4 um PMOS pairs in series against eight 3 um
switch gates, so the NMOS switches closed late wherever the PMOS is slow. Those pairs are now
8 um, and VSN takes 21 uA. The common mode then settled within 14 mV of VCM at tt, ss, ff,
sscold, sfcold and fshot in the same lock run. The faster NMOS switch lines lengthen the NMOS
pulse by about 50 ps at tt, so this is the shortest pulse end that the common-mode loop allows
with the present gates.
