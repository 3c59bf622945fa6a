# Lock-point gain missed at two crossings

With the staggered varactor groups the lock-point slope stays within 11 to 19 % of 200 MHz/V at
tt, ss and ff, but the crossings ffhot and ffrhigh give 234 to 274 MHz/V and 225 to 259 MHz/V
(runs of the vco testbench with TODLC_CORNER set). ffhot differs from ff in its temperature and
supply, which lower the swing (0.81 V against 1.04 V peak to peak), and the slope of a group rises
as less swing spreads its C-V knee. At ffrhigh the high MIM corner enlarges the coupling capacitors, so more of the
varactor's change reaches the tank. No fix is in this netlist, and both crossings must be rerun
after one.
