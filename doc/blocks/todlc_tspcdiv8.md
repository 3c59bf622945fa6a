# todlc_tspcdiv8  TSPC divide-by-8

## 1 Design

The block converts the second CML divider's 1.25 GHz output to CMOS and divides it by 8 to the
156.25 MHz DIV clock for the PFD. Each CML input is AC-coupled through a 72 fF MIM capacitor into an
inverter held at its own trip point by a 110 kohm feedback resistor, so no bias port is
needed. The INP side drives a squaring inverter and a clock driver, and the INN side is a replica
that keeps the divider's two outputs equally loaded. The feedback resistors are res_high_po, whose
model has no voltage-dependent body.

Three positive-edge TSPC flops follow, each with its inverted output fed back to its input so that
it toggles. Each flop clocks the next. Because every stage toggles on rising edges only, DIV is
close to 50 % duty whatever the duty of the converted clock. Two inverters drive DIV, the first of
them small because the last flop's output is dynamic while its clock is low.

HOLD aligns the divider to REF when the loop is released. Two inverters restore the squared clock
to full swing, because at ss and -40 C the squaring inverter reaches only about 1.1 V under more
than one inverter's load. HOLD is sampled by a TSPC flop on the rising edge of the restored clock,
which is the falling edge of the first flop's clock CK1. The sampled
hold stops CK1 low through a NOR clock driver and clears the three flop outputs with one NMOS each.
With CK1 low every flop is in its precharge phase, so each output floats and the clear meets no
opposing device. The count is then zero and DIV is low for as long as HOLD is high. Because the
sample changes only while CK1 is low, CK1 stops and restarts only with whole pulses, whatever the
phase of HOLD against the 1.25 GHz clock. After HOLD falls, the next rising edge of the restored
clock releases the clear and the following rising edge of CK1 takes the count from 000 to 111, so
DIV rises between half a period and one and a half periods of the 1.25 GHz clock after the fall,
plus the delay of the hold flop and the ripple through the three flops.

No node of the block has a keeper. In every gate the pull-up and the pull-down are switched by
complementary conditions, and each clear acts on an output whose pull-up the held clock has turned
off, so no ratio of NMOS to PMOS decides a state at the skew corners.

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
| Self-bias       | res_high_po 0.35 x 110 um | about 110 kohm, high-pass corner near 100 MHz |
| Gain inverters  | 1 / 0.5 um (P / N)     | small crowbar current at the trip point |
| Clock restore   | two inverters of 2 / 1 um | full swing for the clock gate and the hold flop at ss and -40 C |
| Clock driver    | NOR, 4 um series PMOS, 1 um NMOS | four gates of the first flop, the PMOS in series with the hold |
| Hold flop       | 0.84 / 0.42 um         | minimum, samples HOLD at 1.55 GHz at most |
| Clears          | 1 um on CK2, 0.42 um on CK3 and the last output | hold the floating outputs low |
| First flop      | 1 um PMOS, 0.5 to 1 um NMOS | margin at 1.55 GHz |
| Second and third flops | 0.84 / 0.42 um  | minimum, 625 and 312.5 MHz |
| DIV driver      | 3 / 1.5 um             | 35 fF of PFD input and wire |

Junction areas follow one rule, stated in the netlist. Estimated wire loads are placed on every
port and on the clock lines between the flops.

## 4 Results

The block is simulated only inside the divider chain by bench div on the schematic, whose counts,
duty and power are listed with todlc_cmldiv. The chain divides by exactly 32 from 4.0 to 6.2 GHz at
every corner and crossing below, which runs this block from 1.0 to 1.55 GHz, and DIV duty at 5.0 GHz
is between 48.9 % and 49.6 %. Its own power was not separated from the chain's.

The hold run drives the chain at 5.0 GHz and HOLD from two kit inverters with 10 fF of route. HOLD
is high for 10 ns four times, each release 0.2 ns later against the 1.25 GHz clock than the one
before, so that the four releases cover its whole period. DIV stays below 10 % of VDD from 2 ns
after each rise of HOLD until its fall, and every DIV cycle after each release holds 32 input
cycles. The table gives the delay from the fall of HOLD at the pin to the next DIV rising edge, the
longest and the shortest of the four releases, from `TODLC_CORNER=CORNER python3 benches/div.py`.
The design review bounds the longest at half a reference period, 3.2 ns.

| Corner  | release_ns | release_min_ns |
|---------|------------|----------------|
| tt      | 1.68 | 1.08 |
| ss      | 1.94 | 1.34 |
| ff      | 1.49 | 0.89 |
| sscold  | 1.87 | 1.27 |
| ffhot   | 1.57 | 0.97 |
| ssrlow  | 1.91 | 1.31 |
| ffrhigh | 1.52 | 0.92 |
| sfhot   | 1.70 | 1.10 |
| sfcold  | 1.62 | 1.02 |
| fshot   | 1.77 | 1.17 |
| fscold  | 1.63 | 1.03 |

The four skew crossings were run on commit 7fd4fc8, on the netlist of the other rows.

The spread of 0.6 ns at each corner is the sampling of HOLD by the 1.25 GHz clock. HOLD entry was
judged only as DIV being low 2 ns after the rise, and the hold was not run longer than 10 ns.

## 5 Limitations

The sampling flop's output is dynamic while its clock is low, and charge sharing with its output
stack pulls it from VDD to about 1.2 V at sscold and 1.28 V at tt once a cycle while HOLD is low.
This was seen in a 40 ns run of the chain at 5.0 GHz with the flop's nodes probed, where the
sampled hold stayed within 25 mV of ground. The margin to the next inverter's trip point was not
run at the other crossings.
