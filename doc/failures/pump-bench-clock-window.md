# Pump bench: divider clock read across its first short period at sscold

`make crossings CROSSING_BENCHES="cp pump" JOBS=4` on commit bdd942d (schematic) stopped the pump
bench at sscold with "clock_shape: a period of 3.1822 ns, not 3.2000 ns". The bench reads the shape
of the divider's internal clock CK3 from a short run of the whole divide-by-8 and checks its period
against half the reference period within 0.5 %. Its window began at 6 ns, 3 ns after the clear
falls. At sscold the clock's rising edges in that run fell at 7.17, 10.31, 13.51, 16.70 and
19.91 ns: the first period after the clear was 3.142 ns, 58 ps short, and the mean over the window
came out 0.56 % low. At every other corner and crossing the divider had settled by 6 ns.

The window now starts at 9 ns and the run ends at 23 ns, so four later periods are read (commit
1f9fc7c). The period check is unchanged. Rerun alone at sscold
(`TODLC_CORNER=sscold python3 benches/pump.py`), the bench gave a worst static phase error of
4.58 ps in 4.39 CPU minutes, and at tt on the same commit 2.97 ps against 3.07 ps with the earlier
window (4.27 CPU minutes), within the bench's resolution.
