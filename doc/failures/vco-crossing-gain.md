# Lock-point gain missed at two crossings

With the staggered varactor groups the lock-point slope stays within 11 to 19 % of 200 MHz/V at
tt, ss and ff, but the crossings ffhot and ffrhigh give 234 to 274 MHz/V and 225 to 259 MHz/V
(runs of the vco testbench with TODLC_CORNER set). At ffhot the fast knee of the varactor model
meets the smaller swing of a hot part at 1.71 V, and the slope of each group rises as less swing
spreads its knee. At ffrhigh the high MIM corner enlarges the coupling capacitors, so more of the
varactor's change reaches the tank. No fix is in this netlist. A bias string whose taps follow
the tank amplitude, or coupling capacitors whose spread is taken up by a fixed series part, are
the ways open, and the crossing must then be rerun.
