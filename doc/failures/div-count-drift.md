# Divider count of 31 at ss after the resistor change

With res_high_po in place of res_xhigh_po, the re-bias of the first divider's clock settles about
20 % slower at ss and 125 C. The bench's pulse sources start with one input at each level, which
leaves the two coupling capacitors 0.4 V apart, and the chain's delay was still drifting by 3 ps a
DIV cycle at 21 ns. At 4.0 GHz one DIV edge fell 2 ps from an input edge, so the first counted
cycle held 31 input edges. The bench now drives both inputs from a PWL clock that starts at its mid
level, as the oscillator does, and every count at ss is 32.
