# Mismatch samples of the static phase error with the new toggle window

With the detector's near window and gate-capacitor delays (see pfd-cold-toggle-margin), the sign-off run at tt gave 12.5 ps at the nominal point and 9.5 to 20.3 ps over the 8 mismatch samples of the pump bench, three of them over the limit of 15 ps. The worst points are the lock points at Vd = -0.35 and +0.35 V, where the pump's idle cascode nodes already give most of the error (see cp-output-switches). The same pump, filter and bench with the earlier detector netlist gave 11.5 ps and 9.1 to 13.7 ps over the same samples, but that detector's chop margin at ss falls to 0.15 ns in the frequency cases that the detector bench now counts, against 0.5 ns. The new detector is kept, because the chop margin is a hard failure of the chopping and the static phase error at the window's ends has one cause with the ss failure of static_phase_error. Both rows wait for the pump's fix of the output-dependent charge, and the mismatch row is listed until then.

A later look (pfd-chopper-gate-mismatch) does not bear this cause out. The mismatch of each sample is drawn device by device in netlist order, so the two detector netlists also drew different pumps, and both runs were made on the pump bench before its solver tolerance was mended (pump-bench-tolerance). With the pump's draws held fixed, the toggle window leaves the offset unchanged, and the offset comes from the detector's input chopper, whose gates were then widened.
