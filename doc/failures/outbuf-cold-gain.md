# No full-rate gain at ss and -40 C

At sscold the regular PMOS carries 0.6 uA at mid-supply (the low-threshold NMOS 72 uA), because
the two thresholds add up to nearly the 1.71 V supply. An inverter held at its own trip point then
runs both devices near subthreshold, each stage has a gain near one at 5 GHz, and the DC-coupled
chain drifts off the next stage's trip point, so the full-rate output stopped.

These attempts failed there: low-threshold PMOS of 0.35 um in the first two stages, an equal p/n
ratio in the first three stages, a first stage of twice the width, low-threshold PMOS of 0.35 um
in all three stages (55 % duty and 77 ps edges at tt), three times the duty-loop current (the
chain stuck at one level), and AC coupling with self-bias at the inputs of the second and third
stages (each stage still had a gain near one).

The fix biases the PMOS gates of the first two stages apart from their NMOS gates, from a PMOS
replica fed with IBOUT, so that both devices run at a set current density whatever the corner. At
half that density, or with the coupling capacitors' bottom plates estimated at 5 %, the output still
dropped edges at sscold. The design that meets the duty cycle at every corner uses the full IBOUT a
micron, AC couples the second and third stages, gives the driver low-threshold NMOS, and takes
the third stage and the driver down by a quarter to stay within 7.5 mW at tt.
