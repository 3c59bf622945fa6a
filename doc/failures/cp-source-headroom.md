# PMOS sources in triode at the top of the output range

With 8 / 1 um and then 16 / 1 um low-threshold PMOS sources, the up current fell by 2.6 % and then
1.9 % at CPO = VCM + 0.2 V at tt. The sources had about 0.3 V overdrive against 0.3 V across them,
and the 2 um standard PMOS switches dropped 150 mV because of their body effect. The sources are now
24 / 1 um, the switches 6 / 0.15 um and the cascodes 16 / 0.5 um, with VBPC set again so that about
0.35 V is left across each source.
