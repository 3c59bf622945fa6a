# Offset of the pump alone at the ends of the lock window

The row pump_offset of the drawn pump asks that the net charge of one chop period, with equal UP
and DN pulses and the outputs held at Vd = -0.35, 0 and +0.35 V, stay under 15 ps of the pump
current. The cp bench's offset mode (`signoff run signoff/cp.toml`, schematic, the pump of commit
0c25448) gave 15.8, 18.5 and 15.3 ps at tt, ss and ff, at both outer points with opposite signs,
and under 0.01 ps at Vd = 0. The pump is not drawn yet, so the extracted pump will add to this.

At tt and Vd = +0.35 V every cycle with both pulses leaves -1.59 fC of differential charge, in
both chop phases alike, against 78 fC for one path alone. The error does not alternate with CH,
so chopping does not remove it. It comes from the outputs, not from the paths: with both pulses
on, each phase has PMOS sources driving both outputs and NMOS sinks drawing from both, and the
source into the higher output delivers less while the sink from it draws more. The pump's DC
current moves by at most 0.53 % over VCM +- 0.2 V (pump_range), which over an on-time of about
450 ps would give about a quarter of the charge seen (an estimate, not a run). Most of it is
therefore charge moved at the steering edges, where each branch's cascode source node, idle
since the last pulse, is brought back to its working level from a start that depends on its
output. The fix is not chosen yet. The row stands in signoff/pending.

A copy of the held run with the bench's pulses at 150, 250 and 500 ps (tt, Vd = +0.35 V, the same
netlist) gave -1.25, -1.59 and -1.93 fC a cycle for one-path charges of 53, 78 and 130 fC. About
-0.8 fC a cycle is therefore fixed, charge moved at the edges, and the rest grows by about 0.9 %
of the path's charge, more than the DC current change over VCM +- 0.2 V (0.43 % at tt) suggests. Both
parts must come down, so a shorter on-time alone would not bring the row under 15 ps.
