# todlc_outbuf  Output buffer

## 1 Design

The output buffer selects the 5.0 GHz clock from the oscillator or the 2.5 GHz clock from the first
CML divider and converts it to a complementary CMOS clock on CKO and CKOB. Two NMOS differential
pairs share one pair of res_high_po loads of 880 ohm. Each pair has its own 0.9 mA tail,
mirrored 18:1 from IBOUT, and HALF passes the mirror voltage to one tail gate while the other is
grounded. HALF = 0 selects IN5 and HALF = 1 selects IN2. CKO is in phase with the selected positive
input.

The select output is AC-coupled through 200 fF MIM capacitors into two inverter chains, one for
CKO and one for CKOB. The first inverter of each chain is biased at its own trip point by a 40 kohm
res_xhigh_po feedback resistor, and the third stage drives the output inverter. The two chains are
not cross-coupled, because a latch between them held the outputs for several periods at ss. The first three stages use
low-threshold NMOS, which gives the first stage enough gain at 5 GHz and keeps the trip points of
the three stages together.

No stage before the drivers swings rail to rail at 5 GHz, so a small imbalance of rise and fall
would reach the outputs as a large duty error. Each output is therefore averaged by a 100 kohm and
240 fF filter and compared with a VDD/2 divider by a low-threshold NMOS pair with a PMOS mirror
load. The difference current, at most about 2 uA, shifts the bias of the AC-coupled input of the
same chain by up to about 80 mV through the self-bias resistor. A larger current made the loop hunt
at ss. The testbench allows 10 ns for the loop to settle.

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
| Coupling      | cap_mim_m3_1 10 x 10 um | 200 fF, ten times the first inverter's gate |
| Self-bias     | res_xhigh_po 0.35 x 5.5 um | about 40 kohm, high-pass corner near 100 MHz |
| First inverter | 2 / 4.8 um (NMOS low threshold) | gain at 5 GHz |
| Drivers       | 9 / 28 um | about 40 ps edges into 60 fF |
| Duty loop pair | 4 / 0.5 um low threshold, tail 0.42 / 2.5 um | gates at VDD/2, about 2 uA so that the loop does not hunt |

Junction areas follow one rule, stated in the netlist. Estimated wire loads are placed on every port
and on the select and driver nodes.

## 4 Results

The figures below are from the schematic, printed by bench outbuf
(`cd /work/main && TODLC_CORNER=CORNER python3 benches/outbuf.py`). The inputs are 0.4 V
single-ended CML trapezoids with 40 ps edges behind 500 ohm, and each output carries 50 fF. IBOUT is
fed at the value that the bias bench prints for the same corner, from 33.2 uA at ffrhigh to 85.4 uA
at ssrlow. The skewed case drives IN5 with 52 % duty. Power is the full-rate supply power of the
block, and the figures are taken over the last 6 ns of a 16 ns run.

| Corner  | duty_full_pct | duty_half_pct | duty_skewed_pct | freq_full_ghz | freq_half_ghz | power_mw | rise_ps |
|---------|---------------|---------------|-----------------|---------------|---------------|----------|---------|
| tt      | 50.31 | 51.91 | 49.70 | 5.002 | 2.500 | 7.34 | 38.9 |
| ss      | 49.91 | 51.49 | 51.62 | 4.995 | 2.500 | 6.22 | 51.2 |
| ff      | 50.74 | 51.87 | 50.53 | 5.002 | 2.500 | 8.34 | 32.2 |
| sscold  | fails | fails | fails | fails | fails | fails | fails |
| ffhot   | 50.90 | 51.16 | 50.61 | 5.001 | 2.500 | 7.90 | 40.6 |
| ssrlow  | 48.95 | 51.18 | 48.89 | 4.997 | 2.500 | 6.98 | 51.2 |
| ffrhigh | 50.15 | 51.75 | 49.72 | 5.003 | 2.500 | 7.70 | 32.3 |

At sscold the bench exits with a failure because the full-rate output does not toggle, so it prints
no figures there. A single-copy run of the same netlist in half-rate mode at sscold gave 51.7 % duty
at 2.499 GHz. The run at ff and the repeat at tt used the present deck options. The runs at ss,
sscold, ffhot, ssrlow and ffrhigh were made with the default relative tolerance and were not
repeated.

## 5 Limitations

At sscold the full-rate chain has a gain near one a stage at 5 GHz and does not toggle, so the duty
limit is not met there in full-rate mode. Power at tt is 7.34 mW in full-rate mode, within the
7.5 mW budget, but it is 8.34 mW at ff. The IBOUT diode sits at 0.93 to 0.99 V, above the 0.6 to
0.8 V that the bias block expects. The duty alternation from the idle 2.5 GHz pair was not
measured again after these changes.
