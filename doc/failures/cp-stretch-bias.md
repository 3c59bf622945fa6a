# NMOS extension doubled with the source width

The starved pull-ups that set the NMOS pulse extension take their gate from IBCP, the gate line of
the PMOS sources. Widening the sources lowered that gate voltage and the NMOS extension went from
130 ps to 263 ps, which pushed the PMOS stretch to 308 ps. The starved devices were widened to
match. Any change of the PMOS source size must be followed by a check of the extension.
