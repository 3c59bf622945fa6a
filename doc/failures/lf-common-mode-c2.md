# Common-mode capacitors doubled the filter's C2

The filter had a floating 2.5 pF C2 and a 5 pF capacitor from each output to ground for the pump's
common-mode loop. A capacitor to ground adds half its value across CPO and CPOB, so with the wiring
and the ports of the pump and oscillator the differential C2 fitted from the filter's AC run was
5.24 pF at tt. The linear loop then had 52.0 to 53.3 degrees of phase margin over bands 8 to 10 at
tt (model bench, half a reference period of detector delay included), under the limit of 55. The
floating capacitor was removed and the grounded ones were cut to 3.5 pF each, which gives 1.98 pF of
differential C2 and 65 degrees, while the common-mode loop keeps 4 pF a side and settles faster
than before (cp bench at tt, cm_settle_us 0.014 against 0.020).
