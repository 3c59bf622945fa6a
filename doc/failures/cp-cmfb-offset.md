# Common-mode loop settling 36 mV off VCM

With the new sense and a one-to-one copy of the sense current into the VSP diode, the loop gain was
too low and the common mode settled 36 mV above VCM at the +0.35 V lock point at tt. The copy is now
four times the sense current, less a fixed 30 uA sink on VBN, and the sense pair runs in weak
inversion. The same run then came within 20 mV of VCM about 0.1 us after a 50 mV offset and settled
about 10 mV above it.
