# todlc_refdiv4  Reference divider

## 1 Design

The reference divider divides the 156.25 MHz CMOS reference by 4 and delivers CKL at 39.0625 MHz
to the logic. REF passes through two inverters and clocks a rising-edge TSPC flop whose inverting
output feeds its own data input, so it toggles on every reference edge. An inverter isolates that
dynamic output and clocks a second identical toggle stage. Two inverters drive CKL. The divider has
no reset, because the logic uses only the frequency of CKL and any starting state divides by 4.
No node has a keeper, and in each TSPC stage the pull-up and the pull-down are never on together,
so no ratio of NMOS to PMOS decides a state at the skew corners.

## 2 Ports

The ports are listed below in subcircuit order.

| Port | Direction | Level | Function |
|------|-----------|-------|----------|
| VDD  | supply    | 1.8 V | supply |
| VSS  | supply    | 0 V   | ground |
| REF  | input     | CMOS  | 156.25 MHz reference, shared with the detector and driven as its port table states (doc/blocks/todlc_pfd.md section 2) |
| CKL  | output    | CMOS  | REF / 4 for the logic, designed for 20 fF |

## 3 Key sizes

The devices that set the performance are listed below.

| Device | Size | Reason |
|--------|------|--------|
| TSPC stacks     | NMOS 0.84 / 0.15 um, PMOS 1 / 0.15 um | twice minimum width in the series pairs |
| Input buffer    | 0.65 and 1.3 / 0.15 um | small load on the reference net |
| CKL driver      | 1 and 2.4 / 0.15 um | about 100 ps edges into 20 fF and the route |

## 4 Results

The figures below are from the schematic, printed by bench bias. REF is a 156.25 MHz pulse with
40 ps edges behind 50 ohm, and CKL carries 20 fF. The ratio counts reference rising edges in every
whole CKL period after the first two reference cycles. Power is that of the divider's own supply,
against a budget of 0.2 mW. The four skew crossings were run with
`TODLC_CORNER=CORNER python3 benches/bias.py` on commit 7fd4fc8, on the netlist of the other rows.

| Corner  | refdiv_ratio | refdiv_mw |
|---------|--------------|-----------|
| tt      | 4 | 0.019 |
| ss      | 4 | 0.018 |
| ff      | 4 | 0.021 |
| sscold  | 4 | 0.017 |
| ffhot   | 4 | 0.019 |
| ssrlow  | 4 | 0.018 |
| ffrhigh | 4 | 0.021 |
| sfhot   | 4 | 0.018 |
| sfcold  | 4 | 0.021 |
| fshot   | 4 | 0.021 |
| fscold  | 4 | 0.021 |
