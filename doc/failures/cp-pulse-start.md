# Steering pulses lost at the slow corner

With the outputs held at Vd = +0.35 V and 250 ps pulses at ss, the PMOS output switches never
closed and the NMOS gate lines gave a 0.5 V runt, so only part of the pump ran. The single 1 um
pull-up that starts each pulse had to lift the starved stage's node alone and took about 250 ps to
reach the inverter's trip point, by which time the pulse had ended. The pull-ups of both paths are
now 4 um wide, and the PMOS gate line then follows every pulse at ss. This was why bench cp stopped
at ss with a DN pulse moving Vd the same way as UP.
