# Full-rate chain drops edges at ss

At ss, sscold and ssrlow the chain from the first inverter to the drivers is too slow at 5 GHz. Open
loop it toggles with 33 % duty, and with the duty-cycle loop closed the corrected bias sits where
the chain misses edges, so the bench fails on missing edges. Half-rate mode works at ss. This is
open.
