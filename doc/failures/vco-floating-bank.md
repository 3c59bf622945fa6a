# Open bank switches forward-biased their drains

With a band bit high, the open switch left its node floating on the MIM capacitor, and the tank
swing pulled that node from +0.6 V to -0.5 V every cycle. The drain junction then conducted on each
negative peak and the switch partly turned on, which loads the tank and makes the off capacitance
depend on the swing. Each bank node now has a 50 kOhm res_high_po feed from the coil's centre tap,
which holds an open node near 0.8 V so it swings between about 0.25 and 1.35 V.
