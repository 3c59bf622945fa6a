# Common-mode offset at the cold and low-resistance crossings

With four copies of the sense side, less a fixed 30 uA sink on VBN, in the VSP diode, the pump's
common mode settled 42 mV above VCM at sscold and 21 mV at ssrlow (bench cp), outside the bench's
20 mV, and 18.6 mV at ss. The loop is of the first type, so its static error is the change of VSP
current that the stretch needs, divided by the sense gain, and the fixed sink added no gain. The
sink is now a five-fold copy of the reference side of the sense pair, and the mirror on the sense
side is six-fold, so both sides act on VSP and 10 uA are left at balance. The gain rises by 2.75.
Bench cp then gives 12.5 mV at sscold, 8.0 mV at ssrlow, 7.3 mV at ss, 5.9 mV at ffhot and 3.3 mV
at tt, each settling within the 20 mV in 0.14 us or less, for 0.06 mW more supply power at tt.
