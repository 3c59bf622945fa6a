# Wide cascodes against the common-mode range

The first saturating sizes widened the PMOS sources to 72 / 1 um and the PMOS cascodes to
48 / 0.5 um and then 64 / 0.75 um, with 12 / 0.5 um NMOS cascodes. The operating points met
the goal at ss with 100 to 150 mV to spare, but the common-mode loop lost its range. An idle
cascode node rests a few tenths of a volt below its on level, and each pulse must lift the
cascode's channel charge and junctions back before the output sees the current. A wide PMOS
cascode on that node made the PMOS path deliver more charge for the same switch pulse than the
NMOS path, so the PMOS pulses had to end 80 to 100 ps before the NMOS ones.

The lock run of bench cp at ss (a copy of `run_lock` alone, schematic) gave the figures
below. The first row was run with 20 uA in the VSN diode and the others with 14 uA.

| PMOS cascode | NMOS cascode | PMOS stretch (ps) | NMOS extension (ps) | Common mode (mV) |
|--------------|--------------|-------------------|---------------------|------------------|
| 48 / 0.5     | 12 / 0.5     | 3.7               | 82.6                | +70, not settled |
| 32 / 0.5     | 12 / 0.5     | 70.5              | 141.7               | +29, not settled |
| 16 / 0.5     | 12 / 0.5     | 122.9             | 143.9               | +12.9            |
| 32 / 0.5     | 24 / 0.5     | 91.3              | 141.1               | +21.7            |
| 32 / 0.5     | 32 / 0.5     | 109.3             | 141.0               | +16.1            |

The PMOS cascodes are now 32 / 0.5 um, which still leaves about 120 mV across them at
VCM + 0.2 V at ss, and the NMOS cascodes 32 / 0.5 um, so that both idle nodes carry a similar
charge. The sense balance was then moved from 20 to 40 uA in the VSP diode, which brought the
common mode within 3 mV of VCM at tt, ss and ff.
