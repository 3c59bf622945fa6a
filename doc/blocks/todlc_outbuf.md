# todlc_outbuf  Output buffer

## 1 Design

The output buffer selects the 5.0 GHz clock from the oscillator or the 2.5 GHz clock from the first
CML divider and converts it to a complementary CMOS clock on CKO and CKOB. Two NMOS differential
pairs share one pair of res_high_po loads of 880 ohm. Each pair has its own 0.9 mA tail,
mirrored 18:1 from IBOUT, and HALF passes the mirror voltage to one tail gate while the other is
grounded. HALF = 0 selects IN5 and HALF = 1 selects IN2. CKO is in phase with the selected positive
input.

The select output drives two inverter chains, one for CKO and one for CKOB, of three stages and an
output inverter. At ss and -40 C the thresholds of the regular PMOS and the low-threshold NMOS add
up to nearly the 1.71 V supply, so an inverter held at its own trip point runs both devices near
subthreshold and has no gain at 5 GHz. The first two stages therefore take their NMOS and PMOS gates
through separate MIM capacitors. Each PMOS gate is biased from a diode-connected PMOS replica fed
with IBOUT, so that the PMOS carries IBOUT for each micron of width at every corner. Each NMOS gate
is held by a 40 kohm res_high_po feedback resistor from the stage output, at the level that sinks
the PMOS current. The third stage is AC-coupled and biased at its own trip point by the same
feedback resistor, so that no stage inherits the offset of the one before. The stages and the
output NMOS are low-threshold devices. The two chains are not cross-coupled, because a latch
between them held the outputs for several periods at ss.

Each output is averaged by a 100 kohm and 240 fF filter and compared with a VDD/2 divider by a
low-threshold NMOS pair with a PMOS mirror load. The difference current, at most about 2 uA, shifts
the bias of the first stage's NMOS gate by up to about 80 mV through its feedback resistor. A larger
current made the loop hunt at ss. The testbench allows 10 ns for the loop to settle. Every resistor
of the block is res_high_po.

No stage holds a state against another. The select pairs steer their tails, the tail gates are
passed or grounded by complementary switches, and each inverter stage is biased at its own level
through its coupling capacitors, so a skew of NMOS against PMOS moves the stages' bias and the duty
error, which the loop corrects, but decides no state.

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
| Tails         | 36 / 0.5 um, 18 fingers | 0.9 mA from the 50 uA unit, about 0.5 V swing at 5 GHz |
| Loads         | res_high_po 2.85 x 6.5 um | 880 ohm with the heads at tt |
| PMOS gate reference | 1 / 0.15 um PMOS diode, 2 / 0.5 um NMOS mirror | IBOUT into one micron of PMOS |
| First stage   | 2 um low-threshold NMOS, 4.8 um PMOS | 240 uA at tt |
| Second stage  | 3 um low-threshold NMOS, 7 um PMOS | 350 uA at tt, fanout 1.5 |
| Third stage   | 3.5 um low-threshold NMOS, 11 um PMOS | self-biased, fanout 2 |
| Coupling      | cap_mim_m3_1, 50 to 200 fF | 7 to 25 times the gate they drive |
| Feedback and gate bias | res_high_po 0.35 x 39.5 um | about 40 kohm, high-pass corners below 100 MHz |
| Drivers       | 7 um low-threshold NMOS, 21 um PMOS | about 50 ps edges into 60 fF at tt |
| Duty loop pair | 4 / 0.5 um low threshold, tail 0.42 / 2.5 um | gates at VDD/2, about 2 uA so that the loop does not hunt |

Junction areas follow one rule, stated in the netlist. Estimated wire loads are placed on every port
and on the select and driver nodes, and the bottom plate of each coupling capacitor is estimated at
5 % of its value.

## 4 Results

The figures below are from the schematic, printed by bench outbuf
(`TODLC_CORNER=CORNER python3 benches/outbuf.py` in the worktree of this change). The inputs are
0.4 V single-ended CML trapezoids with 40 ps edges behind 500 ohm, and each output carries 50 fF.
IBOUT is fed at the value that the bias bench prints for the same corner, from 33.2 uA at ffrhigh to
85.4 uA at ssrlow. The skewed case drives IN5 with 52 % duty. The four skew crossings (kit corners sf and fs at both
temperature ends) were run on commit 7fd4fc8, on the netlist of the other rows, with IBOUT from the
bias bench at the same commit (49.6 uA hot, 53.6 uA at sfcold and 54.0 uA at fscold). Power is the full-rate supply power
of the block, and the figures are taken over the last 6 ns of a 16 ns run.

| Corner  | duty_full_pct | duty_half_pct | duty_skewed_pct | freq_full_ghz | freq_half_ghz | power_mw | rise_ps | cpu_min |
|---------|---------------|---------------|-----------------|---------------|---------------|----------|---------|---------|
| tt      | 49.62 | 49.89 | 49.61 | 5.003 | 2.500 | 7.41 | 49.3 | 0.19 |
| ss      | 49.53 | 50.07 | 49.80 | 4.997 | 2.500 | 6.32 | 71.6 | 0.21 |
| ff      | 49.20 | 49.76 | 49.12 | 5.002 | 2.500 | 8.37 | 41.8 | 0.24 |
| sscold  | 46.16 | 49.34 | 46.35 | 4.994 | 2.500 | 5.31 | 159.7 | 0.24 |
| ffhot   | 50.63 | 50.33 | 50.56 | 5.002 | 2.500 | 8.27 | 52.5 | 0.24 |
| ssrlow  | 50.16 | 50.97 | 50.12 | 5.004 | 2.500 | 7.50 | 74.1 | 0.24 |
| ffrhigh | 49.12 | 49.27 | 49.14 | 5.004 | 2.500 | 7.26 | 42.5 | 0.24 |
| sfhot   | 49.24 | 50.02 | 49.42 | 5.004 | 2.500 | 6.68 | 59.1 | 0.22 |
| sfcold  | 48.75 | 49.86 | 48.66 | 5.002 | 2.500 | 8.19 | 48.8 | 0.23 |
| fshot   | 51.13 | 50.25 | 51.35 | 5.004 | 2.500 | 6.63 | 57.7 | 0.20 |
| fscold  | 50.13 | 49.83 | 50.05 | 5.002 | 2.500 | 8.32 | 42.1 | 0.24 |

## 5 Limitations

At sscold the full-rate duty cycle is 46.2 %, 1.2 points inside the limit, and the 10-90 % rise
time is 160 ps of the 200 ps period, so the output only just reaches the rails there. Power at tt
is 7.41 mW in full-rate mode, within the 7.5 mW budget, but it is 8.37 mW at ff. The PMOS gate
reference sets a fixed current density, so the first two stages are biased for about 1.2 mA at tt,
which they need only at sscold. The duty loop still acts on the first stage's NMOS gate, whose
output now reaches the second stage through a capacitor. How much it corrects there was not
measured.
The IBOUT diode sits at 0.93 to 0.99 V, above the 0.6 to 0.8 V that the bias block expects. The
duty alternation from the idle 2.5 GHz pair was not measured again after these changes.
