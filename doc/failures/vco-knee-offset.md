# Varactor bias left the tuning curve off centre

The varactor groups were first biased at +0.275 V and +0.475 V gate to well, either side of the
small-signal knee. At tt the steepest point of the large-signal tuning curve then lay at Vd = +0.05 V,
and in band 0 Kvco was 101 MHz/V at Vd = -0.35 V against 141 MHz/V at +0.35 V, because the tank
swing spreads the C-V curve unevenly. The offsets were lowered to +0.2 V (group A) and +0.45 V
(group B), which centres the curve at tt.
