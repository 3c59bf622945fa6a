# Common-mode departure after the enable on the saturated pump

The saturated pump of commit ba482e4 moved its common mode by 10 to 13 mV in the ten cycles after
the enable (bench cp), where the earlier pump moved it by 2 to 7 mV. Two causes were found on
scratch copies of the enable and lock runs of bench cp at ff (schematic, common mode and VSP
saved and averaged over each cycle).

The first is the charge of the idle NMOS cascode nodes. While EN is low the output branches do not
switch, and each idle node between an NMOS switch and its cascode creeps up through the cascode in
weak inversion until the junction leakage stops it. After two cycles of chopped operation it rests
well below that level. The first pulse into each output branch must therefore pull its node
further down, and the charge comes from the node rather than from the output. The first two pulses
after the enable, one for each chop phase, put 38 and 33 fC of common-mode charge on the outputs,
against -8 to -13 fC in every later cycle, which lifted the common mode by 6.5 mV. The 32 / 0.5 um
NMOS cascodes of 16 fingers carried most of it. Within each cycle the same nodes gave a common-mode
excursion of 5.4 mV that decayed over 2 to 3 ns.

| NMOS cascode | Enable departure at ff (mV) | Common mode in the first cycle after the enable (mV) |
|--------------|-----------------------------|------------------------------------------------------|
| 32 / 0.5, 16 fingers | 11.5 | 3.5 |
| 16 / 0.5, 8 fingers  | 6.4  | 1.5 |
| 8 / 0.5, 4 fingers   | 2.7  | 0.4 |

The second is the loop gain. A scratch run that holds both outputs 4 mV above and then 4 mV below
VCM, with both paths pulsing, gave the common-mode charge per cycle against the offset. On 11.6 pF
of common-mode capacitance the saturated pump corrected 0.09 of an error per cycle at ff, and the
earlier pump 0.50. The shorter starved delays change by fewer picoseconds for the same control
current (4 ps/mV of common mode against about 14 ps/mV).

With the narrow NMOS cascodes alone the NMOS sinks kept only 9 mV of saturation margin at ss,
because the narrower cascode needs more gate voltage, and the common mode settled 20 mV above VCM
there with the PMOS pulse at its shortest. A 2.5 / 2 um VBNC diode in place of 4.5 / 2 um restored
0.3 V across the sinks. The sense was then given a 60 uA tail with mirrors of ten and 8.93 times
its sides, and the VSP diode was halved to 0.5 / 0.5 um, so the same sense current moves the
starved current twice as far. The balance in the VSP diode was set from three trials (20, 26 and
32 uA nominal), which put the static common mode 4.3 and 3.5 mV above VCM at ss before the last.
The results of the kept netlist are in doc/blocks/todlc_cp.md.

| Netlist | Correction per cycle, ss | Correction per cycle, ff | Enable departure ss / ff (mV) |
|---------|--------------------------|--------------------------|-------------------------------|
| saturated pump, commit ba482e4 | | 0.09 | 10.3 / 11.9 |
| narrow NMOS cascodes, 2.5 / 2 um VBNC diode | | 0.11 | 1.4 / 4.1 |
| and the 60 uA sense with a 1 / 0.5 um VSP diode | 0.25 | 0.36 | 5.8 / 3.0 |
| and the 0.5 / 0.5 um VSP diode at 26 uA | 0.41 | 0.70 | |
