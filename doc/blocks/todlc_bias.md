# todlc_bias  Bias

## 1 Design

The bias block is a constant-gm (beta-multiplier) core with a start-up circuit, a VCM buffer, a
pump reference current proportional to VCM over a res_high_po resistor, and output mirrors. The
core runs at 10 uA at tt. Its NMOS diode of two units faces a source-degenerated NMOS of eight
units with a 26 um res_high_po resistor, and a PMOS mirror closes the loop. All mirrors are built
from one PMOS unit (8 x 2 um) and one NMOS unit (2 x 2 um), each carrying 5 uA at tt and repeated
with m, so the output ratios do not depend on finger count.

A resistor string of four equal res_high_po segments of 9 kOhm divides VDD into a mid tap (VDD/2)
and a quarter tap (VDD/4). The mid tap sets VCM through a class-AB follower pair. An NMOS and a PMOS
low-threshold follower, each four times its replica, drive VCM, and the replica string of 10 uA
is tied to the mid tap, so each output device matches its replica in current density and source
voltage. The output has no feedback loop to compensate, and about 40 uA flows through the pair
when idle. A 4 pF MIM capacitor on VCM supplies the first charge of a preset.

The pump reference IBCP is made by a PMOS-input amplifier and a low-threshold NMOS follower that
force the quarter tap across two divider segments in series. This equals VCM across 36 kOhm,
so IBCP times the filter's Rz is a res_high_po ratio times VCM. The follower's drain is the IBCP
port and sinks from the pump's diode. Working at VDD/4 keeps the follower about 0.5 V clear of
that diode at every corner.

IBVCO is sunk by 20 NMOS units. IBDIV1, IBDIV2 and IBOUT are sourced by 10, 5 and 10 PMOS units.

## 2 Start-up and enable

While the core carries no current, a weak long PMOS holds node SX high and an NMOS kick device
pulls the PMOS rail down. Once the core conducts, one NMOS unit mirrored from the core pulls SX
low and the kick device turns off. The kick overshoots the final current by up to 80 %, and the
currents then settle within 2 % in 0.28 to 0.43 us.

When EN is low, the NMOS rail is clamped to VSS, the PMOS rail and the amplifier's output are
clamped off, the kick is disabled, the resistor string is opened at both ends and the VCM
followers are turned off. Every output current is then zero and VCM floats.

## 3 Ports

The ports are listed below in subcircuit order.

| Port   | Direction | Level | Function |
|--------|-----------|-------|----------|
| VDD    | supply    | 1.8 V | supply |
| VSS    | supply    | 0 V   | ground |
| EN     | input     | CMOS  | high enables every current |
| VCM    | output    | VDD/2 | common-mode level for pump, filter preset and oscillator |
| IBCP   | output    | 25 uA | VCM / 36 kOhm, sunk from the pump's PMOS diode |
| IBVCO  | output    | 100 uA | sunk from the oscillator's PMOS diode |
| IBDIV1 | output    | 50 uA | sourced into the first divider's NMOS diode |
| IBDIV2 | output    | 25 uA | sourced into the second divider's NMOS diode |
| IBOUT  | output    | 50 uA | sourced into the output buffer's NMOS diode |

## 4 Key sizes

The devices that set the performance are listed below.

| Device | Size | Reason |
|--------|------|--------|
| Mirror units      | PMOS 8 / 2 um, NMOS 2 / 2 um | 5 uA each, long for output resistance and matching |
| Core              | K = 4, res_high_po 1 x 26 um | 10 uA at tt |
| Resistor string   | 4 x res_high_po 1 x 26.5 um | 9 kOhm segments, 50 uA, mid-tap source resistance 9 kOhm |
| VCM followers     | low-threshold 5 / 0.5 um units, 2 in the replica, 8 at the output | headroom at 1.71 V and -40 C |
| IBCP follower     | nfet_01v8_lvt 10 / 1 um | gate stays inside the amplifier's range |
| IBCP amplifier    | PMOS pair 8 / 1 um, 10 uA tail, 0.5 pF | input at VDD/4 |
| Start-up pull-up  | pfet_01v8 0.42 / 10 um | under 1 uA |

Junction areas follow one rule, stated in the netlist. Estimated wire loads are placed on every port
and on both mirror rails.

## 5 Results

The figures below are from the schematic, printed by bench bias. Each current output is loaded by
the diode that it meets in its block (a low-threshold PMOS of 4 / 1 um for IBCP, a PMOS of 20 / 0.5
um for IBVCO, NMOS of 4 / 0.5 um for IBDIV1 and IBDIV2, and NMOS of 2 / 0.5 um for IBOUT), and VCM
drives todlc_lf with PRESET high. Start-up is the worse of two cases, VDD ramped from 0 in 1 us with
EN tied high and every node starting at 0 V, and EN raised with VDD steady. It is the time after
the ramp or the EN edge until every current stays within 2 % of its final value and VCM within
5 mV, against 2 us for the start-up sequence. A start that never leaves the zero state prints 99.
Power excludes the delivered currents. The ratio is IBCP times the filter's Rz at the same corner,
divided by VCM.

| Corner  | start_us | ibcp_ua | ibvco_ua | ibdiv1_ua | ibdiv2_ua | ibout_ua | vcm_v | ibcp_r_ratio | power_mw |
|---------|----------|---------|----------|-----------|-----------|----------|-------|--------------|----------|
| tt      | 0.391 | 24.95 | 99.9  | 50.5 | 25.3 | 50.4 | 0.894 | 0.2786 | 0.244 |
| ss      | 0.393 | 19.84 | 102.5 | 51.7 | 25.9 | 51.6 | 0.846 | 0.2787 | 0.216 |
| ff      | 0.344 | 31.22 | 102.7 | 52.0 | 26.0 | 51.9 | 0.940 | 0.2786 | 0.288 |
| sscold  | 0.432 | 21.68 | 66.8  | 34.4 | 17.2 | 34.3 | 0.854 | 0.2776 | 0.166 |
| ffhot   | 0.282 | 25.86 | 153.9 | 77.8 | 39.0 | 77.6 | 0.841 | 0.2802 | 0.317 |
| ssrlow  | 0.301 | 26.30 | 168.4 | 85.8 | 43.0 | 85.4 | 0.838 | 0.2800 | 0.323 |
| ffrhigh | 0.407 | 23.39 | 66.1  | 33.3 | 16.6 | 33.2 | 0.940 | 0.2782 | 0.201 |

## 6 Limitations

The constant-gm currents follow the resistor corner and temperature. Over the corners and
crossings IBVCO runs from 66 to 168 uA, and the other core-derived outputs move in the same ratio.
The blocks that take these currents must work over that range. VCM sits 5 to 17 mV below VDD/2,
mostly from the residual current of the replica string into the 9 kOhm mid tap and the output
devices' drain voltage. Mismatch has not been simulated.
