# Bench start step skewed the tuning curves

The testbench started each run with an .ic of 0.75 V and 0.65 V on the tank nodes. The tank's own
common mode is 0.75 to 0.87 V over the corners, so at release every AC-coupled varactor node
stepped by up to about 0.1 V, and that step relaxed through the 10 kOhm feeds and the bias string
over more than 20 ns. The frequency read between 4 and 6 ns was therefore taken with the varactor
bias still moving. With four staggered groups the curves then looked tilted at ss (Kvco 306 falling
to 161 MHz/V across the range in band 11) and at ff the other way, and no choice of group sizes
flattened them. A 30 ns run of band 11 at ss showed the frequency at Vd = -0.3 V moving by 11 MHz
and at +0.3 V by 11 MHz the other way after 4 ns, and the settled curve was flat.

The bench now starts the tank with a 1 mA, 50 ps differential current kick, so the operating point
is the circuit's own. The varactor feeds were lowered to 5 kOhm and each bias tap got 5 pF, which
brings most of the settling of the rectified charge within the run, and the frequency is read
between 6 and 8 ns. Runs of 30 ns of one lock band at each corner
still show the slope 3 to 6 % higher after 28 ns than between 6 and 8 ns, because the 5 kOhm
feeds settle with a time constant of about 4 ns, so the bench reads Kvco that much low.
