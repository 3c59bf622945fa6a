# Lock-point gain missed at two crossings

With four staggered varactor groups, each coupled through 12.5 fF a finger, the lock-point slope
stayed within 11 to 19 % of 200 MHz/V at tt, ss and ff, but the crossings ffhot and ffrhigh gave 234
to 274 MHz/V (36.9 %) and 225 to 259 MHz/V (29.6 %) in runs of the vco testbench with TODLC_CORNER
set.

The earlier version of this note gave the swing as the cause, but it is a small part. A 5 GHz AC
sweep of one cap_var_lvt finger gives a capacitance change of 3.97 fF at ff, 3.46 fF at tt and 2.94
fF at ss, and the kit's C-V curve does not move with temperature. Its series resistance rises by 0.3
%/K, and a lossier varactor shows more effective capacitance, which is expected to raise the slope
when hot. In band 6 at ff the slope over Vd = -0.27 to +0.27 V was 226 and 219 MHz/V, and 258 and
244 MHz/V at ffhot. Raising the bench's IBVCO to 120 uA at ffhot brought the swing back from 0.93 V
to 1.08 V peak to peak but the slope only to 244 and 242 MHz/V, so a tail current that tracks
temperature would not close the gap. The hot and low-supply corners are shared by ffhot and ss,
where the lowest band sets the half width, so the spread that must be removed is the varactor's own
process corner. At ffrhigh the fast varactor meets the high MIM corner, which enlarges every
coupling capacitor.

The fix has two parts. The coupling is now 6 fF a finger, under twice the varactor's mean
capacitance, so the MIM corner weighs about as much as the varactor's own. At ffhot the low MIM then
offsets the fast varactor, and at ss the high MIM offsets the slow one. Two band-switched groups
take the band dependence. Group L tunes only in bands 0 to 3, where the gain is least
(doc/failures/vco-low-band-group.md), and group M tunes in bands 0 to 11 and is parked in bands 12
to 15, which hold 5.0 GHz only at the high MIM corner. The results are in doc/blocks/todlc_vco.md,
sections 4 and 5.
