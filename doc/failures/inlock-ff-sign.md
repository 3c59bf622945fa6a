# Correction sign at ff in the second cycle after the pump's enable

With the operating point held from a run without bypass, the whole PLL at ff counts 32 in every
DIV cycle, but the sign check fails in the second reference cycle after the pump is enabled, the
first in chop phase 1: Vd falls by 408 uV against a divider edge 100 ps late. Every later cycle
moves Vd up by 3.2 to 6.9 mV. In the same cycles the common mode of CPO and CPOB steps up by 3 mV
and 11 mV at the first two chop toggles with the pump on, and it settles about 37 mV above VCM,
which moves Vd while it settles. Before the enable Vd drifts by about -0.3 mV a cycle. An earlier
run at ff, before the output buffer and the divider's clock restore were changed, gave the right
sign with a least step of +808 uV, so the margin there is a fraction of a millivolt.

A run with reltol=1e-4 to tell a numerical drift from the circuit's own aborted at 26.7 ns on an
overflow in the varactor model's charge equation. This is open. The common-mode step at the chop
toggles and the 37 mV offset belong to the pump's common-mode loop.

The sign-off run after the pump, filter, detector and oscillator changes met the row at tt and ff
(least steps +851 uV and +1225 uV) and missed it at ss, where one cycle after the enable moved Vd
by -74 uV while every later cycle was right. The case is the same turn-on transient of the pump's
common mode, now at ss, and it stays listed until the common-mode loop's response to the enable is
mended.
