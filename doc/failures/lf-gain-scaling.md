# Loop bandwidth over 3 MHz with the wider bands

The oscillator's staggered varactor groups raised Kvco at the lock points from about 150 to 200-238 MHz/V. With the filter still at Rz 10 kOhm, C1 48 pF and ICP code 3, the model bench at tt gave a bandwidth of 2.98 to 3.44 MHz, over the limit of 3 MHz. Dropping the pump to ICP code 2 would have kept Icp x Kvco, but it raises the static phase error of every residue charge by 4/3, and the pump already misses that row at ss. The filter was scaled instead: Rz by 3/4 (7.5 kOhm), C1 and C2 by 4/3 (64 pF, 4.9 pF a side), which leaves the zero and pole in place and brings the open-loop gain back to where 150 MHz/V had it. The model bench then gave 2.20 to 2.53 MHz and at least 65.1 degrees at tt.
