* ------------------------------------------------------------------------------------------------
* todlc_coil.spice   Centre-tapped tank coil, pi model
* ------------------------------------------------------------------------------------------------
* The kit has no inductor, so the coil is L and C with the kit's top-metal resistor for the
* winding. Each half is 0.8 nH (1.6 nH end to end, mutual coupling left out) with 1.8 ohm of
* winding loss at 27 C. Oxide capacitance to a lossy substrate sits at both ends and at the tap.
* The differential Q is 11.4 at 5.0 GHz (10.9 at 4.6, 11.7 at 5.4) at tt and 27 C, from
* make coil-q, an AC run of this model alone with the tap open. The loss follows the kit's
* resistor corner and its temperature coefficient, so Q at 5.0 GHz runs from 7.6 (ss, high
* corner, 125 C) to 17.3 (ff, low corner, -40 C).

.subckt todlc_coil END1 END2 TAP SUB

* windings
* 10 um by 660 um of met5 a half, 66 squares. The metal is about one skin depth thick at
* 5 GHz, so the trace's sheet resistance stands for its loss there.
l1      END1  mid1   0.8n
r1      mid1  TAP    sky130_fd_pr__res_generic_m5 w=10 l=660
l2      END2  mid2   0.8n
r2      mid2  TAP    sky130_fd_pr__res_generic_m5 w=10 l=660

* oxide and substrate
cox1    END1  sub1   40f
rsub1   sub1  SUB    400
cox2    END2  sub2   40f
rsub2   sub2  SUB    400
coxt    TAP   subt   40f
rsubt   subt  SUB    400

.ends todlc_coil
