# Control nodes drifted during start-up

With CPO and CPOB driven only through 10 kOhm, the varactors' nonlinear charge moved the control
nodes by up to 70 mV while the oscillation built up, and they took tens of nanoseconds to return, so
the tuning curves were skewed by about 0.1 V of Vd. The testbench now places the filter's C2 (2.5 pF
differential) and its 5 pF common-mode capacitors on the control nodes, as the loop filter does, and
the varactor bias string was lowered to 24 kOhm a side with a small decoupling capacitor.
