* ------------------------------------------------------------------------------------------------
* todlc_coil.spice   Centre-tapped tank coil, pi model
* ------------------------------------------------------------------------------------------------
* The kit has no inductor, so the coil is plain R, L and C. Each half is 0.8 nH (1.6 nH end to
* end, mutual coupling left out) with 1.9 ohm of winding loss. Oxide capacitance to a lossy
* substrate sits at both ends and at the tap. The differential Q is 11.0 at 5.0 GHz (10.6 at 4.6,
* 11.4 at 5.4), from an AC run of this model alone with the tap open.

.subckt todlc_coil END1 END2 TAP SUB

* windings
l1      END1  mid1   0.8n
r1      mid1  TAP    1.9
l2      END2  mid2   0.8n
r2      mid2  TAP    1.9

* oxide and substrate
cox1    END1  sub1   40f
rsub1   sub1  SUB    400
cox2    END2  sub2   40f
rsub2   sub2  SUB    400
coxt    TAP   subt   40f
rsubt   subt  SUB    400

.ends todlc_coil
