# Switches at the outputs with following dumps

This was the third attempt on the static phase error at ss. The switches were moved to the outputs,
below cascodes that never turn off, and each source and sink idled between pulses in one of two
dumps, each held at its output's level by a copy of the dump buffer. The switches were transmission
gates of 6 / 0.15 um PMOS in their own wells and 3 / 0.15 um NMOS. With the outputs held at
Vd = +0.35 V at ss, the dumps settled about 0.1 V from their outputs, because the diode-loaded
follower moves its output by that much for the tens of microamperes that the idle currents leave
in it. The gates also dropped about 85 mV at 50 uA. The charge left over a cycle grew from 10 fC to
92 fC, so the change was not kept. The dumps need a follower with gain, and the gates about four
times the width, before this arrangement can be judged.

A shorter PMOS cascode (11.2 / 0.35 um against 16 / 0.5 um) was tried on the first netlist too. It
raised the charge left over a chop period at Vd = +0.35 V from 66 to 105 ps of the nominal current,
and was not kept.
