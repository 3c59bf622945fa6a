# Staggered varactor groups tilted at the slow corner

Four equal groups of 24 fingers at +0.05, +0.25, +0.45 and +0.65 V gate to well gave a tuning
curve that was flat within 15 % at tt, but at ss Kvco fell from 235 MHz/V at Vd = -0.3 V to
152 MHz/V at +0.4 V in band 11, and at ff it rose from 116 to 207 MHz/V in band 3 (scratch runs of
the vco deck, nine control points). Spreading the groups from -0.2 to +0.65 V flattened tt and ff
but left ss falling by 40 % across the range. At ss the tank swing also moves with Vd (0.87 to
1.08 V peak to peak in band 11), which adds to the tilt. The slope of each group was then fitted
from seven scratch designs, and the weights were moved to the outer groups (28, 32, 12 and 36
fingers at -0.15, +0.15, +0.45 and +0.7 V), which balances the falling groups at ss against the
rising one.
