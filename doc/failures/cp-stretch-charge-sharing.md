# PMOS stretch lost to charge sharing in the loop

In the closed loop at tt the output common mode fell from 0.90 V to between 0.71 V and 0.81 V,
because the PMOS switch pulses came out no longer than the detector pulse while the NMOS pulses were
about 110 ps longer. The starved pull-down worked on the heavy PMOS gate line itself, whose charge
shared onto the large starved source node at the pulse end and carried the line past the switch
thresholds at once, so the stretch had almost no range. Each pulse end is now delayed in a starved
inverter on a light node and then buffered onto the gate lines, with the NMOS path built the same way.
