# Whole loop at ff stopped by a varactor range error

The whole transistor loop at ff (`make loop CORNER=ff`, commit bc5c243, band 6) released the
preset at 0.168 us, the divider at 0.283 us and the pump at 0.347 us, and its phase error had come
to about 12 ps (Vd 129 mV) by 1.35 us, with chopping not yet on. At 1.486 us ngspice printed
`Error: 1714.91 out of range for cosh` for the behavioural source of one of the kit's varactors
(`b.xpll.xvco.xva1p.bcg`), cut its step to 5e-24 s at node `xpll.xvco.tankp` and stopped with
"Timestep too small". The run had taken 97 CPU minutes. Most likely a Newton iteration put a voltage far
outside the rails on the varactor, and the model's cosh overflowed instead of letting the step be
retried. The same deck is deterministic and would stop at the same point, so it was not rerun.
No fix is in the benches yet. A bound on the Newton step of the tank nodes, or a smaller maximum
step near such an event, has to be tried on a copy that starts close to 1.486 us before the run is
repeated.

A repeat of the same deck in a checkout of bc5c243, saving every node from 1.44 us on, stopped at
the same point with the same message, seven times. Its last accepted point lay 1.06 fs before a
rising edge of the reference source, which is a breakpoint, so the next step was forced to about a
femtosecond, and the Newton iteration failed there. The cause, the short copy and the fix
(`.options minbreak=1e-12`) are in `loop-varactor-retry.md`.
