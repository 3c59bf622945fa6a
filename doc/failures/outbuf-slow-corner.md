# Full-rate chain drops edges at ss

At ss and ssrlow the duty-cycle loop hunted with a period of about 6 ns, because its 10 uA tail
moved the AC-coupled input by up to 0.4 V through the 40 kohm self-bias resistor, and the
cross-coupled pair after the second stage held the chains for up to 2.8 ns on each swing. The loop
tail was lengthened to 2.5 um for about 2 uA and the cross-coupled pair was removed, after which
both corners run at 50 % and CKOB stays the complement of CKO without it.
