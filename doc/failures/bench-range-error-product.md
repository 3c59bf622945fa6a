# Range error of a product in an operating-point search

`TODLC_CORNER=fscold python3 benches/drift.py` (schematic, commit b9be3ee) stopped in the run at
125 C and 1.89 V with "ngspice reported 'Error: -5.8705e+307, -8 out of range for *'", from the
charge source of a varactor in group A1. The error came in the operating-point search, before
dynamic gmin stepping completed, as the cosh errors that the testbenches already pass over. The
rule that recognises those errors expected one operand and a function name, so this form of the
message was taken as a failure. The rule now also takes a product's two operands and operator,
and the solution found is still checked against the rails and the supply current.
