# Wide varactor fingers loaded the tank

The first varactors were single devices of 20 um by 0.5 um. The kit model puts the gate resistance
in proportion to the width over the length, so each device had a Q below 1 at 5 GHz, the tank Q fell
to about 4 and Kvco reached only 45 MHz/V. Each group now uses fingers of 2 um by 0.25 um, repeated
with the model's own multiplier (vm = 32), which gives a Q of about 5 at the knee.
