# Reference placed against the wrong edge

The first in-lock run was meant to start with DIV 100 ps late, but DIV arrived 8 ps early. The
reference passes through a 50 ohm source and a two-inverter buffer (about 133 ps), while the
divider output reaches the detector directly, and only the source's ramp had been allowed for. The
free run now also drives the reference and measures the buffer's delay, which is taken off when the
reference is placed.
