# todlc_outbuf  Output buffer

## 1 Design

The output buffer selects the 5.0 GHz clock from the oscillator or the 2.5 GHz clock from the first
CML divider and converts it to a complementary CMOS clock on CKO and CKOB. Two NMOS differential
pairs share one pair of res_high_po loads of about 600 ohm. Each pair has its own 1.2 mA tail,
mirrored 24:1 from IBOUT, and HALF passes the mirror voltage to one tail gate while the other is
grounded. HALF = 0 selects IN5 and HALF = 1 selects IN2. CKO is in phase with the selected positive
input.

The select output is AC-coupled through 200 fF MIM capacitors into two inverter chains, one for
CKO and one for CKOB. The first inverter of each chain is biased at its own trip point by a 40 kohm
res_xhigh_po feedback resistor. A weak cross-coupled inverter pair after the second stage keeps the
chains complementary, and the third stage drives the output inverter. The first three stages use
low-threshold NMOS, which gives the first stage enough gain at 5 GHz and keeps the trip points of
the three stages together.

No stage before the drivers swings rail to rail at 5 GHz, so a small imbalance of rise and fall
would reach the outputs as a large duty error. Each output is therefore averaged by a 100 kohm and
240 fF filter and compared with a VDD/2 divider by a low-threshold NMOS pair with a PMOS mirror
load. The difference current, at most about 10 uA, shifts the bias of the AC-coupled input of the
same chain. The loop settles within about 6 ns of a clean start.

## 2 Ports

The ports are listed below in subcircuit order.

| Port  | Direction | Level | Function |
|-------|-----------|-------|----------|
| VDD   | supply    | 1.8 V | supply |
| VSS   | supply    | 0 V   | ground |
| IN5P, IN5N | input | CML | 5.0 GHz clock from the oscillator buffer |
| IN2P, IN2N | input | CML | 2.5 GHz clock from the first CML divider |
| HALF  | input     | CMOS  | 0 selects IN5, 1 selects IN2 |
| IBOUT | input     | 50 uA | bias current sourced into a diode-connected NMOS |
| CKO   | output    | CMOS  | clock, in phase with the selected positive input |
| CKOB  | output    | CMOS  | complement of CKO |

Each input pin presents about 20 fF, estimated from the gate and Miller capacitance of one 8 um
input device and the 10 fF wire estimate. This figure was not simulated. The outputs are designed
for 50 fF each, which the testbench supplies.

## 3 Key sizes

The devices that set the performance are listed below.

| Device | Size | Reason |
|--------|------|--------|
| Select pairs  | 8 / 0.15 um, 4 fingers | switch fully with 0.4 V single-ended input |
| Tails         | 48 / 0.5 um, 24 fingers | 1.2 mA from the 50 uA unit, about 0.5 V swing at 5 GHz |
| Loads         | res_high_po 2.85 x 4.0 um | about 600 ohm with the heads |
| Coupling      | cap_mim_m3_1 10 x 10 um | 200 fF, ten times the first inverter's gate |
| Self-bias     | res_xhigh_po 0.35 x 5.5 um | about 40 kohm, high-pass corner near 100 MHz |
| First inverter | 2 / 4.8 um (NMOS low threshold) | gain at 5 GHz |
| Drivers       | 9 / 28 um | about 40 ps edges into 60 fF |
| Duty loop pair | 4 / 0.5 um low threshold, 10 uA tail | gates at VDD/2, loop below 100 MHz |

Junction areas follow one rule, stated in the netlist. Estimated wire loads are placed on every port
and on the select and driver nodes.

## 4 Results

The figures below are from the schematic, printed by bench outbuf. The inputs are 0.4 V single-ended
CML trapezoids with 40 ps edges behind 500 ohm, and each output carries 50 fF. The skewed case
drives IN5 with 52 % duty. Power is the full-rate supply power of the block.

| Corner | duty_full_pct | duty_half_pct | duty_skewed_pct | freq_full_ghz | freq_half_ghz | power_mw | rise_ps |
|--------|---------------|---------------|-----------------|---------------|---------------|----------|---------|
| tt     | 50.34 | 50.93 | 49.95 | 5.002 | 2.500 | 8.02 | 39.1 |
| ff     | 50.31 | 50.84 | 50.08 | 5.002 | 2.500 | 9.08 | 32.2 |
| ffhot  | 50.52 | 50.62 | 50.29 | 5.002 | 2.500 | 7.83 | 41.1 |
| ffrhigh | 50.51 | 50.84 | 49.92 | 5.002 | 2.500 | 9.08 | 32.2 |
| ss     | fails | 50.79 | fails | fails | 2.500 | fails | fails |
| sscold | fails | 50.98 | fails | fails | 2.500 | fails | fails |
| ssrlow | fails | 50.59 | fails | fails | 2.500 | fails | fails |

At ss, sscold and ssrlow the bench exits with a failure because the full-rate outputs miss edges.
The half-rate figures at those corners were read from the same run's waveforms with the bench's
own measurement.

## 5 Limitations

At ss, sscold and ssrlow the full-rate chain misses edges at 5 GHz, so the bench fails there and the
duty limit is not met. Power at tt is 8.0 mW in full-rate mode, above the 7.5 mW budget. With
HALF = 0 the idle 2.5 GHz pair couples into the loads, and alternate 5 GHz periods differ in duty by
about 2.5 % although their mean is within limits.
