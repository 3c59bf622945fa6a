# Common-mode sense leaning towards the higher output

The first sense pair took CPO and CPOB on two gates in weak inversion, so its current followed the
higher output and the loop read a common mode that rose with the magnitude of Vd. It held the
common mode lowest at the lock points of -0.35 V and +0.35 V. The outputs now drive source followers
whose outputs are averaged by two 100 kOhm resistors, and a pair compares the average with a matched
follower on VCM.
