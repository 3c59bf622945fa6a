# PFD reset held by its keeper at fast NMOS and slow PMOS

The reset C-element held RSTN with a weak inverter keeper (xrsthn and xrsthp, 0.42/1 um) driven
from RST, and the series PMOS pair xrstp1 and xrstp2 (1/0.15 um each) had to overpower the NMOS
keeper to end each reset. At sfcold (kit corner sf, 1.89 V, -40 C) the fast NMOS won, RSTN rested
at 0.63 V and RST stayed high, so neither path left reset and every case of the detector bench
stopped with fewer than two whole pulses. The model bench stopped the same way there. The X and Y
keepers of both paths had the same kind of fight, with more margin, against the clear device, the
evaluation stack and the Y pull-up.

The reset gate is now the static majority of A_R, B_R and RST, whose hold branches are in series
with RST-gated devices and never oppose the stacks. X's keeper feeds X through xpre*2, which RST
holds off during a clear. Y's low keeper is in series with an NMOS on X and its high keeper with a
PMOS on the input clock, so each is off while the device that would fight it is on. The detector
bench then met its rows at tt, ss, ff and the four skew crossings on commit 7fd4fc8
(doc/blocks/todlc_pfd.md).
