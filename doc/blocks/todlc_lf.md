# todlc_lf  Loop filter

## 1 Design

The loop filter is a floating differential network between CPO and CPOB. The zero resistor Rz of
10 kOhm is split into two res_high_po halves of 5 kOhm, one on each side of C1 (48 pF). C2 is a
3.5 pF MIM capacitor from each output to VSS. Each adds half its value across CPO and CPOB, and with
the wiring and the ports of the pump and the oscillator (about 0.4 pF a side) the differential C2
is about 2.0 pF. The same capacitors set the common-mode impedance that the pump's common-mode loop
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
| Rz halves        | res_high_po 1 x 14.2 um | 5.0 kOhm each with the head resistance |
| C1               | 4 x cap_mim_m3_1 77.31 um square | 48 pF in 12 pF units |
| C2               | 2 x cap_mim_m3_1 41.68 um square | 3.5 pF from each output to VSS, about 2.0 pF differential with the port loads |
| Preset switches  | nfet_01v8_lvt 48 / 0.5 um, 8 fingers | about 260 ohm at ss, 96 pF per side settled well inside 0.5 us |

The MIM area is about 0.027 mm2.

## 4 Results

The differential filter is fitted by the model bench (`make model CORNER=tt`, schematic) to an AC
run of todlc_lf with the transistor pump and oscillator on its ports. The admittance between CPO
and CPOB from 10 kHz to 100 MHz is fitted to sC2 + 1/(Rz + 1/sC1), and the bench stops if the fit
misses any point by more than 5 %. The preset time is
the worst time for every node to stay within 1 mV of VCM after PRESET rises, from starts 0.2 V away
(the bias bench's decks, run by the model bench). The figures are listed below.

| Corner | Rz (kOhm) | C1 (pF) | C2 (pF) | Preset (us) |
|--------|-----------|---------|---------|-------------|
| tt     | 9.95      | 48.3    | 1.98    | 0.082       |
| ss     | 11.80     | 53.9    | 2.23    | 0.142       |
| ff     | 8.34      | 42.9    | 1.78    | 0.047       |

With these values the linear loop of the model bench has at least 65.6 degrees of phase margin at
tt, 65.1 at ss and 59.0 at ff over every band that holds 5.0 GHz and every lock point, and at least
61.3 degrees wherever the lock point lies inside Vd = -0.35 to +0.35 V. The lowest figures come from
lock points beyond that window, where the oscillator's gain falls to 87 MHz/V.

The preset times at the crossings were measured by the bias bench before C2 was changed (0.058 to
0.125 us) and have not been rerun.

A separate operating point at ff and 125 C, with ideal sources holding CPO at VCM + 0.2 V and CPOB
at VCM - 0.2 V and PRESET low, gave 0.316 nA and 0.315 nA into the two sides. The difference of
about 1 pA adds well under 0.1 ps of static phase error at 200 uA. This check was a single run
outside the bench, made before C2 was changed, and is not repeated at other corners.
