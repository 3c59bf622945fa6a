# todlc_cmldiv  CML divide-by-2

## 1 Design

The divider is a master and a slave CML latch in a loop, with the slave's outputs fed back inverted
to the master's track pair. Each latch has a clock pair under an NMOS track pair and an NMOS hold
pair, resistor loads to VDD and a tail mirrored 20:1 from IB. The cell is used twice. The first
instance runs from the 5 GHz oscillator with IB = 50 uA (1 mA a tail), and the second from the first
instance's outputs with IB = 25 uA (0.5 mA a tail).

Both inputs arrive near VDD - 0.2 V, which leaves no room for a clock pair under the track pair at
1.71 V. The clock is therefore AC-coupled through 200 fF MIM capacitors and re-biased through
22 kohm res_high_po resistors at about 0.62 VDD, taken from a resistor divider inside the cell.
The high-pass corner is near 35 MHz. The clock, track and hold pairs are low-threshold devices,
because the kit's 0.15 um regular NMOS needs about 0.9 V of gate drive at these currents.

The loads are about 770 ohm. This gives roughly 0.3 V of swing at the halved current of the second
instance, and more than 0.5 V in the first instance at 4 GHz.

## 2 Ports

The ports are listed below in subcircuit order.

| Port       | Direction | Level | Function |
|------------|-----------|-------|----------|
| VDD        | supply    | 1.8 V | supply |
| VSS        | supply    | 0 V   | ground |
| INP, INN   | input     | CML   | clock, 4.0 to 6.2 GHz (first instance) or half that (second) |
| IB         | input     | 50 or 25 uA | bias current sourced into a diode-connected NMOS |
| OUTP, OUTN | output    | CML   | clock at half the input frequency, from the slave latch |

## 3 Key sizes

The devices that set the performance are listed below.

| Device | Size | Reason |
|--------|------|--------|
| IB diode        | 4 / 0.5 um, 2 fingers   | mirror reference, long channel for accuracy |
| Tails           | 80 / 0.5 um, 40 fingers | 20:1 mirror, 1 mA at IB = 50 uA |
| Clock pairs     | 12 / 0.15 um low threshold, 6 fingers | steer most of the tail with 0.4 V of clock |
| Track and hold pairs | 10 / 0.15 um low threshold, 5 fingers | latch gain above 1 at half current |
| Loads           | res_high_po 2.85 x 5.5 um | about 770 ohm with the heads |
| Clock coupling  | cap_mim_m3_1 10 x 10 um | 200 fF, about five times the clock gates |
| Clock bias      | res_high_po 0.35 x 21 um, divider of 26.9 and 44.7 um | about 22 kohm, 0.62 VDD |

Junction areas follow one rule, stated in the netlist. Estimated wire loads are placed on every
port, on the master outputs, the clock nodes and the tails.

## 4 Results

The figures below are from the schematic, printed by bench div for the whole chain (two dividers
and todlc_tspcdiv8). The source is a 0.4 V single-ended CML trapezoid with 40 ps edges behind
500 ohm, loaded with 30 fF a side for the outbuf IN5 pair, and both of its sides start at the mid
level. The first divider's outputs carry 30 fF a side for the outbuf IN2 pair, and DIV carries
35 fF. The bias currents come from ideal bench current sources with 20 fF on each IB node. Ratios
are counted over six DIV cycles after 20 ns at 4.0, 5.0 and 6.2 GHz, and over the DIV cycles after
each of the four releases of the hold run. Swing is the least single-ended peak-to-peak of either
divider over the three frequencies, and power is the chain's supply power at 5.0 GHz including both
bias currents. CPU minutes include the hold run.

The command was `TODLC_CORNER=CORNER python3 benches/div.py` for each corner below. The four skew
crossings (kit corners sf and fs at both temperature ends) were run on commit 7fd4fc8, whose
divider netlists are those of the other rows.

| Corner  | ratio_min | ratio_max | fmax_ok | duty_pct | power_mw | swing_min_v | cpu_min |
|---------|-----------|-----------|---------|----------|----------|-------------|---------|
| tt      | 32 | 32 | 1 | 49.40 | 5.53 | 0.366 | 1.16 |
| ss      | 32 | 32 | 1 | 49.33 | 4.95 | 0.324 | 1.24 |
| ff      | 32 | 32 | 1 | 49.43 | 5.88 | 0.327 | 1.28 |
| sscold  | 32 | 32 | 1 | 48.91 | 4.99 | 0.388 | 1.21 |
| ffhot   | 32 | 32 | 1 | 49.59 | 5.28 | 0.262 | 1.26 |
| ssrlow  | 32 | 32 | 1 | 49.33 | 4.98 | 0.250 | 1.17 |
| ffrhigh | 32 | 32 | 1 | 49.43 | 5.85 | 0.429 | 1.35 |
| sfhot   | 32 | 32 | 1 | 49.50 | 5.15 | 0.349 | 1.88 |
| sfcold  | 32 | 32 | 1 | 49.28 | 5.79 | 0.321 | 1.87 |
| fshot   | 32 | 32 | 1 | 49.53 | 5.04 | 0.332 | 2.06 |
| fscold  | 32 | 32 | 1 | 49.40 | 5.93 | 0.338 | 1.69 |

The latches steer their tail current and hold with a cross-coupled NMOS pair under resistor
loads. The cell has no PMOS, so a skew corner acts on it as its NMOS corner alone, and no keeper or
ratioed gate is present.

## 5 Limitations

The first divider's high level is 0.1 to 0.22 V below VDD at 5.0 and 6.2 GHz, not within 50 mV,
because the clock pairs do not steer the whole tail with a 0.4 V input. Its swing reaches 0.53 V at 4 GHz at
tt, above the 0.5 V of the CML interface. The second divider's swing falls below 0.3 V at 6.2 GHz at
ssrlow (0.25 V) and ffhot (0.26 V). The chain took up to about 23 ns to leave its balanced start-up
point with the earlier bench source, and this was not timed again with the mid-level start. The cell has not been simulated with its mismatch models.
