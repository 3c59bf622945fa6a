# Loop bandwidth under 1.5 MHz at the far lock points

The model bench sweeps each band's lock point over half a band step and one count either side of
its middle and adds 18 MHz of drift. At ss the upper placements of bands 12 and 13 need Vd = +0.36
to +0.47 V, where the oscillator's local gain is 92 to 106 MHz/V against 175 MHz/V at the other
end, and the -3 dB bandwidth falls to 1.24 MHz. At ff the lowest placement of band 4 needs
Vd = -0.41 V at 87 MHz/V and gives 1.39 MHz. Inside Vd = -0.35 to +0.35 V the bandwidth is 1.50 to
2.66 MHz at every corner. The gain spread at the placements (1.9 times at ss) is nearly the whole
width of the bandwidth window (2 times), so no filter or pump current fixes it alone. The cause is
the oscillator's tuning curve, which must give 60 MHz either side of each band's middle inside the
control range with a flatter gain; the filter was left at C1 = 48 pF and Rz = 10 kOhm.
