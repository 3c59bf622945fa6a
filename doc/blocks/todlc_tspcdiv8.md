# todlc_tspcdiv8  TSPC divide-by-8

## 1 Design

The block converts the second CML divider's 1.25 GHz output to CMOS and divides it by 8 to the
156.25 MHz DIV clock for the PFD. Each CML input is AC-coupled through a 72 fF MIM capacitor into an
inverter held at its own trip point by a 110 kohm res_xhigh_po feedback resistor, so no bias port is
needed. The INP side drives a squaring inverter and a clock driver, and the INN side is a replica
that keeps the divider's two outputs equally loaded.

Three positive-edge TSPC flops follow, each with its inverted output fed back to its input so that
it toggles. Each flop clocks the next. Because every stage toggles on rising edges only, DIV is
close to 50 % duty whatever the duty of the converted clock. Two inverters drive DIV, the first of
them small because the last flop's output is dynamic while its clock is low.

## 2 Ports

The ports are listed below in subcircuit order.

| Port     | Direction | Level | Function |
|----------|-----------|-------|----------|
| VDD      | supply    | 1.8 V | supply |
| VSS      | supply    | 0 V   | ground |
| INP, INN | input     | CML   | 1.0 to 1.55 GHz from the second todlc_cmldiv |
| HOLD     | input     | CMOS  | high holds the count at zero with DIV low, from the logic, synchronous to REF |
| DIV      | output    | CMOS  | input divided by 8, to the PFD's DIV input |

## 3 Key sizes

The devices that set the performance are listed below.

| Device | Size | Reason |
|--------|------|--------|
| Coupling        | cap_mim_m3_1 6 x 6 um  | 72 fF, large against one inverter gate |
| Self-bias       | res_xhigh_po 0.35 x 15 um | about 110 kohm, high-pass corner near 100 MHz |
| Gain inverters  | 1 / 0.5 um (P / N)     | small crowbar current at the trip point |
| Clock driver    | 2 / 1 um               | four gates of the first flop |
| First flop      | 1 um PMOS, 0.5 to 1 um NMOS | margin at 1.55 GHz |
| Second and third flops | 0.84 / 0.42 um  | minimum, 625 and 312.5 MHz |
| DIV driver      | 3 / 1.5 um             | 35 fF of PFD input and wire |

Junction areas follow one rule, stated in the netlist. Estimated wire loads are placed on every
port and on the clock lines between the flops.

## 4 Results

The block is simulated only inside the divider chain by bench div on the schematic, whose figures are listed with
todlc_cmldiv. DIV duty at 5.0 GHz input is between 48.9 % and 49.6 % at every corner and crossing that
was run, and the chain divides by exactly 32 from 4.0 to 6.2 GHz there, which runs this block from
1.0 to 1.55 GHz. Its own power was not separated from the chain's.
