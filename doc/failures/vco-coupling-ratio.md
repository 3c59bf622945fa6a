# Lower coupling ratio alone moved the excess to ffrhigh

As a second attempt the coupling was lowered from 12.5 to 6 fF a finger, with the fingers raised
by 1.6 times and the fixed capacitor reduced to 0.196 pF to hold the band positions. Scratch runs
of the vco testbench's functions on one lock band a corner, Vd = -0.27, 0 and +0.27 V, gave the
slopes below against the tt mean of each netlist.

| Corner  | 12.5 fF a finger | 6 fF a finger |
|---------|------------------|---------------|
| ss      | 0.97             | 1.04          |
| ffhot   | 1.15             | 1.11          |
| ffrhigh | 1.12             | 1.17          |

The ratio of ffhot to ss fell from 1.19 to 1.07, as expected when the MIM corner weighs more, but
ffrhigh, where the fast varactor meets the high MIM, rose by the same token and became the
largest. The lower coupling was kept and group M was added, which is parked in bands 12 to 15,
the bands that hold 5.0 GHz at ffrhigh (doc/failures/vco-crossing-gain.md).
