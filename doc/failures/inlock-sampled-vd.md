# Correction sign read from the sampled Vd

With the pump's enable moved into the steering, the whole PLL on transistors
(`signoff sim signoff/todlc.toml inlock --corner CORNER`, DIV placed 100 ps late) gives its full
correction from the first cycle. The least change of Vd over a judged cycle is +762 uV at tt,
-1959 uV at ss and -811 uV at ff, so the row is met at tt and missed at ss and ff.

The charge has the right sign in every judged cycle at all three corners. The differential voltage
of C1, V(ZP) - V(ZN), rises by +67 to +392 uV a cycle at tt, +46 to +99 uV at ss and +128 to
+605 uV at ff (the same decks rerun with V(ZP) and V(ZN) added to their .save line). The first pulse puts about 5 mV (ss) and
11 mV (ff) on C2, which drains into C1 through Rz with a time constant of about 20 ns, three
reference cycles. Vd is sampled 1 ns before each REF edge and so carries that charge, and it falls
whenever the charge of a cycle drops faster than the drained charge is replaced.

At ss the phase error does drop. The oscillator at the lock point found from the fitted tuning
curve runs about 0.13 % fast in this deck, and the error falls from 103 ps to 25 ps over the ten
cycles, by 7 to 9 ps a cycle, as it already did before the enable. At ff the error grows from
102 ps to 184 ps, but Vd moves by -1.9 to +3.5 mV a cycle before the enable, with the pump parked
on its dump and its output switches held open, and the dip of Vd in the fifth and sixth judged
cycles is of that size. That disturbance comes from the rest of the loop, most likely from the
oscillator settling from its start. With the earlier pump, whose current was cut at the enable by the
step on its bias lines, the C2 charge built up slowly and the samples stayed rising at tt and ff.
No change of the pump was made for this miss.

The new common-mode sense was also run with EN switching the unit sources as before (the same
bench at ss and ff). The bias lines then still step at the enable, the common mode still rises to
38 mV above VCM, and the least change of Vd is -103 uV at ss, so the row is missed there, while ff
is met with +1315 uV. The gain of the sense does not act on the miss at ss. The enable in the
steering is kept, since it removes the cut in current and the common-mode step that the earlier
enable gives at every corner.
