# Figures printed under the wrong name

The first sign-off run found no figure at all, because each bench printed its figures with the
bench's name in front (outbuf.duty_full_pct), while the sign-off reads the name alone under the
bench that printed it. The shared print routine now drops the prefix. The same run refused the
oscillator because its coil model was in a file of its own, outside the oscillator's netlist; the
coil is now a listed cell, which keeps it outside the oscillator as before.
