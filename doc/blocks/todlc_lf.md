# todlc_lf  Loop filter

## 1 Design

The loop filter is a floating differential network between CPO and CPOB. The zero resistor Rz of
7.5 kOhm is split into two res_high_po halves of 3.75 kOhm, one on each side of C1 (64 pF). C2 is a
4.9 pF MIM capacitor from each output to VSS. Each adds half its value across CPO and CPOB, and with
the wiring and the ports of the pump and the oscillator (about 0.7 pF a side) the differential C2
is about 2.8 pF. These are the plan's values of 10 kOhm, 48 pF and about 2.1 pF scaled by 3/4, 4/3
and 4/3, which keeps the loop's zero, pole and crossover unchanged with the oscillator's lock-point
gain of 200 MHz/V in place of 150 MHz/V, at the pump's 200 uA (ICP code 3). The same capacitors set the common-mode impedance that the pump's common-mode loop
works against, so no capacitor is placed across the outputs, where it would add to C2 without
helping that loop. C1 is made of equal cap_mim_m3_1 units whose bottom plates alternate between
the two sides, so the bottom-plate parasitic, estimated at 2 % of the plate capacitance, loads both
sides equally. The C2 capacitors have their bottom plates on VSS.

When PRESET is high, four low-threshold NMOS switches connect CPO, CPOB and both plates of C1 (ZP
and ZN) to VCM. The block has no VDD, so the switches are NMOS only, driven by the full CMOS level
of PRESET. With PRESET low the gates sit at least 0.7 V below both terminals, so the off-state
current is only junction leakage.

## 2 Ports

The ports are listed below in subcircuit order.

| Port   | Direction | Level  | Function |
|--------|-----------|--------|----------|
| VSS    | supply    | 0 V    | ground, MIM bottom plates of the common-mode capacitors |
| CPO    | inout     | analog | positive pump output and control voltage |
| CPOB   | inout     | analog | negative pump output and control voltage |
| VCM    | input     | VDD/2  | preset level from todlc_bias |
| PRESET | input     | CMOS   | high connects CPO, CPOB, ZP and ZN to VCM |

## 3 Key sizes

The devices that set the performance are listed below.

| Device | Size | Reason |
|--------|------|--------|
| Rz halves        | res_high_po 1 x 10.38 um | 3.75 kOhm each with the head resistance |
| C1               | 4 x cap_mim_m3_1 89.30 um square | 64 pF in 16 pF units |
| C2               | 2 x cap_mim_m3_1 49.30 um square | 4.9 pF from each output to VSS, about 2.8 pF differential with the port loads |
| Preset switches  | nfet_01v8_lvt 48 / 0.5 um, 8 fingers | about 260 ohm at ss, 128 pF per side settled well inside 0.5 us |

The MIM area is about 0.037 mm2, within the block's budget of 0.04 mm2.

## 4 Results

The differential filter is fitted by the model bench (`make model CORNER=tt`, schematic) to an AC
run of todlc_lf with the transistor pump and oscillator on its ports. The admittance between CPO
and CPOB from 10 kHz to 100 MHz is fitted to sC2 + 1/(Rz + 1/sC1), and the bench stops if the fit
misses any point by more than 5 %. The preset time is
the worst time for every node to stay within 1 mV of VCM after PRESET rises, from starts 0.2 V away
(the bias bench's decks, run by the model bench). The figures are listed below.

| Corner | Rz (kOhm) | C1 (pF) | C2 (pF) |
|--------|-----------|---------|---------|
| tt     | 7.48      | 64.4    | 2.78    |
| ss     | 8.87      | 71.9    | 3.11    |
| ff     | 6.28      | 57.2    | 2.53    |

These fits come from `signoff sim signoff/todlc.toml model` at tt, ss and ff on the schematic. With
them the linear loop of the model bench has at least 65.1 degrees of phase margin at tt, 64.8 at ss
and 64.0 at ff over every band that holds 5.0 GHz and every lock point of a band step with the
drift added, and a bandwidth of 2.20 to 2.53 MHz at tt, 2.04 to 2.31 MHz at ss and 2.38 to
2.72 MHz at ff. Before the scaling, with Rz of 10 kOhm and the same oscillator, the bandwidth at
tt reached 3.44 MHz, over the limit of 3 MHz.

The preset times of the scaled filter are those of the sign-off run in `doc/runs.rst`. The preset
times at the crossings were measured by the bias bench before C2 was changed (0.058 to 0.125 us).

A separate operating point at ff and 125 C, with ideal sources holding CPO at VCM + 0.2 V and CPOB
at VCM - 0.2 V and PRESET low, gave 0.316 nA and 0.315 nA into the two sides. The difference of
about 1 pA adds well under 0.1 ps of static phase error at 200 uA. This check was a single run
outside the bench, made before the filter was changed, and is not repeated at other corners.
