# Common-mode departure after the enable on the saturated pump

The saturated pump of commit ba482e4 moved its common mode by 10 to 13 mV in the ten cycles after
the enable (bench cp), where the earlier pump moved it by 2 to 7 mV. Two causes were found on
scratch copies of the enable and lock runs of bench cp at ff (schematic, common mode and VSP
saved and averaged over each cycle).

The first is the charge of the idle NMOS cascode nodes. While EN is low the output branches do not
switch, and the node between each NMOS switch and its cascode is left at the level of the
operating point, which the cascode reaches in weak inversion only slowly. Between pulses in lock it
rests lower, so the first pulse into each output branch must pull its node further down, and that
charge comes from the node rather than from the output. In the held-offset run described below,
the first two cycles after the operating point, one for each chop phase, put 38 and 33 fC of
common-mode charge on the outputs, against -8 to -13 fC in every later cycle. In the enable run the
common mode rose by 6.5 mV over the first two pulses. Narrower NMOS cascodes cut the rise roughly
in proportion to their width, as listed below (enable run of bench cp at ff with device bypass, whose
start stayed within 0.1 mV of VCM in all three). Within each cycle the same nodes gave a
common-mode excursion of 5.4 mV on the 32 / 0.5 um cascodes, which decayed over 2 to 3 ns.

| NMOS cascode | Enable departure at ff (mV) | Common mode in the first cycle after the enable (mV) |
|--------------|-----------------------------|------------------------------------------------------|
| 32 / 0.5, 16 fingers | 11.9 | 3.2 |
| 16 / 0.5, 8 fingers  | 6.4  | 1.5 |
| 8 / 0.5, 4 fingers   | 2.7  | 0.4 |

The second is the loop gain. A scratch run that holds both outputs 4 mV above and then 4 mV below
VCM, with both paths pulsing, gave the common-mode charge per cycle against the offset. On 11.6 pF
of common-mode capacitance the saturated pump corrected 0.09 of an error per cycle at ff
(1.0 fC/mV), and the earlier pump 0.50 (5.8 fC/mV). The shorter starved delays change by fewer picoseconds
for the same control current.

With the narrow NMOS cascodes alone the NMOS sinks kept only 9 mV of saturation margin at ss,
because the narrower cascode needs more gate voltage, and the common mode settled 20 mV above VCM
there with the PMOS pulse at its shortest. A 2.5 / 2 um VBNC diode in place of 4.5 / 2 um restored
0.3 V across the sinks. The sense was then given a 60 uA tail with mirrors of ten and 8.93 times
its sides, and the VSP diode was halved to 0.5 / 0.5 um, so the same sense current moves the
starved current twice as far. The balance in the VSP diode was then set by trial. The halved
diode with the 40 uA sense of commit ba482e4 was tried first. At 20 uA it corrected 0.46 of an
error per cycle at ff but left the common mode 4.5 mV above VCM at ss (lock run of bench cp), and
at 34 uA it cut the PMOS pulse at ff from 176 to 124 ps past UP and took 19 fC of common-mode
charge a cycle from the outputs at VCM.
The results of the kept netlist are in doc/blocks/todlc_cp.md.

| Netlist | Correction per cycle, ss | Correction per cycle, ff | Enable departure ss / ff (mV) |
|---------|--------------------------|--------------------------|-------------------------------|
| saturated pump, commit ba482e4 | | 0.09 | 10.3 / 11.9 |
| narrow NMOS cascodes, 2.5 / 2 um VBNC diode | | 0.11 | 1.4 / 4.1 |
| and the 60 uA sense with a 1 / 0.5 um VSP diode | 0.25 | 0.36 | 5.8 / 3.0 |
| and the 0.5 / 0.5 um VSP diode at 26 uA | 0.41 | 0.70 | |
| and 32 uA, kept (commit 5b9c04d) | 0.31 | 0.49 | 3.5 / 2.2 |

The corrections come from the held-offset runs, and the departures from bench cp
(`TODLC_CORNER=CORNER python3 benches/cp.py`, schematic). The ss departure of the second row was
taken with the enable run under device bypass, and its ff departure from a scratch copy without
it (doc/failures/cp-bench-enable-bypass.md). The 26 uA balance settled closer to VCM at ff but
3.5 mV above it at ss in the held-offset run, so the balance was raised to 32 uA, which gives
2.1 mV at ss and 0.3 mV at ff in the lock run of bench cp.
