# Narrow varactor fingers lost swing

Varactor fingers of 1 um and 1.5 um by 0.25 um, with the finger count raised to keep the
capacitance, were tried to raise the varactor Q. In the kit model the contact and well terms of
the series resistance grow as the finger narrows, so the tank lost swing instead (0.75 V against
0.82 V peak to peak at ss in band 11, scratch runs of the vco deck). The 2 um finger was kept.
