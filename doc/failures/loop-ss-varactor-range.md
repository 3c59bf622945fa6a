# Whole loop at ss stopped by a varactor range error

The whole transistor loop at ss (`make loop CORNER=ss`, commit 2908e8b, band 11) had brought its
phase error from about -430 ps to -3.9 ps by 2.50 us, with Vd near -59 mV. At 2.523 us ngspice
printed `Error: 822.317 out of range for cosh` for the behavioural source of the kit varactor
`b.xpll.xvco.xvb2n.bcg` ten times, cut its step to 4.9e-24 s at node `xpll.xvco.xcoil.sub1` and
stopped with "Timestep too small". The run had taken 8490 s of analysis. An argument of 822 on the
model's 0.125 V slope means about 100 V across the varactor, so a Newton iterate left the rails far
behind, and the model's cosh overflowed instead of the step being retried. The varactor is one of
group B, between CPOB and a feed node.

This is the error that stopped the ff run of commit bc5c243 at 1.486 us
(loop-ff-varactor-range.md). The ff run of commit 2908e8b passed that time without it, so the event
depends on the exact sequence of steps and not on the corner. The same messages appear in the
operating-point search of every whole-loop deck, where gmin stepping recovers from them. No fix is
in the benches yet. A clamp cannot be put into the kit's model, so a fix has to come from the
solver's settings, such as device bypass off or a smaller step limit, and each costs run time over
the whole 3 us.

A repeat of the same deck in a checkout of 2908e8b, saving every node from 2.47 us on, stopped at
the same point with the same message, nine times. Just before, the logic had changed an output at
a CKL edge, and the output event fell 6.0 fs after the last accepted point, so the next step was
forced to that length and the Newton iteration failed there. The cause, the short copies and the
fix (`.options minbreak=1e-12`) are in `loop-varactor-retry.md`.
