# Band drift over temperature and supply

With the coil's temperature coefficient and the bias block's current, `TODLC_CORNER=ss python3
benches/drift.py` (schematic, commit 0b59bd6 with the coil and testbench changes) gave
drift.vd_max_v = 0.486 V. The band kept at -40 C (band 11) needed that Vd at 125 C and 1.89 V,
past the 0.35 V lock window and the 0.4 V control range.

## Where the drift comes from

Band 11 at ss and Vd = 0, with the 48 um core, moved by -32 MHz from -40 to 125 C and by -12 MHz
from 1.71 to 1.89 V. A copy with the varactor bias taps forced to fixed offsets from VCM
(behavioural sources, used for this diagnosis only) moved by 0.4 MHz over the same supply step, so
the supply term comes from the taps, which scale with VDD. Moving one tap by +20 mV at ss and
-40 C gave the sensitivities below.

| Tap   | Groups     | Sensitivity |
|-------|------------|-------------|
| biase | L          | 0 (parked in band 11) |
| biasa | A2, M      | -156 MHz/V  |
| biasb | A1         | -18 MHz/V   |
| biasc | B1         | +94 MHz/V   |
| biasd | B2         | +84 MHz/V   |

## Attempts

1. biasa and biase from a divider between VDD and a PNP's emitter, which falls by 0.19 V from
   -40 to 125 C. At Vd = 0 the band then moved by -12 to -17 MHz over temperature and by -3 to
   -8 MHz over supply, and drift.vd_max_v was 0.422 V at ss. Only A2 moved, so the top of each
   band flattened when hot, where the worst placement locks.
2. The A gates on the PNP divider as above, and the B wells from a divider under an LVT PMOS
   diode, whose node rises by 0.19 V. At Vd = 0 band 12 stayed within 4.98 to 4.99 GHz at all
   four ends of temperature and supply. Every group moved along its C-V curve, however, so the
   chord gain over Vd = -0.3 to +0.3 V ran from 209 MHz/V (cold, 1.71 V) to 126 MHz/V (hot,
   1.89 V), and drift.vd_max_v was 0.387 V.
3. Kept: the bias string is unchanged, and a separate group T of varactors, on no control
   voltage, has its gate on a PNP's emitter and its well on biasc. It sheds capacitance as the
   emitter falls, so the tank is lifted when hot while the tuning groups keep their place on the
   C-V curve. With 38 fingers band 12 at ss rose by 14 MHz from -40 to 125 C, and with 27 fingers
   by 2 to 6 MHz, with the supply term at -5 to -10 MHz. drift.vd_max_v is then 0.28 V at tt and
   ff and 0.31 V at ss.
