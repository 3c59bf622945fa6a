# todlc_pfd: Chopped TSPC phase-frequency detector

## 1 Design

REF and DIV enter a transmission-gate chopper. Path A takes REF while CH is low and DIV while CH is high, and path B takes the other input. Each path is buffered by two inverters and clocks one dynamic TSPC stage. The stage's X node is armed while its input is low and cleared by RST. Its Y node is pulled low on the rising input while X is armed, and pulled high again only when X is cleared, so an output stays asserted across input cycles and the phase range is a full period. The X-gated device sits at the top of the evaluation stack, so a clear disconnects Y from the stack and Y rises through the wide pull-up alone. Weak keepers hold X and Y between edges.

Each Y node drives its own sense inverter, and the two sense outputs feed a C-element. RST rises once both paths are asserted and falls only after both have cleared, which sets the overlap pulse and keeps the two pulse ends together. The sense inverters keep the C-element's switching off the Y nodes, where it delayed the later path. Each internal output drives UP (or DN) through two inverters and UPB (or DNB) through an always-on transmission gate and one inverter. The output inverter and the drivers are sized so that the 40 fF pump load settles well inside the shortest pulse, because an output that has not settled clears early and makes the leading pulse look longer than the input offset.

The chop phase comes from a static master-slave toggle flop. Its clock TCK is high only while three conditions hold: both inputs are high, a first delay after the later rising input has passed, and a second, longer delay after the earlier rising input has not yet passed. Each delay is a res_high_po resistor charging a MIM capacitor, emptied at once when its gate input falls, and sensed by an inverter that trips below mid-supply. The first delay sets the earliest toggle. The second sets a deadline ahead of the inputs' falling edges, so TCK always ends while both inputs are still high, and a decision taken on a short clock settles before the chopper can see an input fall. When the inputs are far apart, as during a frequency difference, the window is empty and the toggle is skipped. CHEN low forces CH low and CHB high at once, through the slave's output gate, and toggling resumes at the first clock after CHEN rises.

## 2 Ports

The ports are listed below.

| Port | Direction | Description |
|------|-----------|-------------|
| VDD  | supply | 1.8 V |
| VSS  | supply | ground |
| REF  | input  | reference, CMOS, 156.25 MHz |
| DIV  | input  | divider output, CMOS |
| CHEN | input  | chop enable, CMOS, asynchronous |
| UP, UPB | output | path A pulse and its complement, to the pump |
| DN, DNB | output | path B pulse and its complement, to the pump |
| CH, CHB | output | chop phase and its complement, to the pump |

## 3 Key sizes

The key sizes are listed below with their reasons. Every other device carries its reason in the netlist.

| Device | Size | Reason |
|--------|------|--------|
| xch*, chopper gates | nfet 0.84/0.15, pfet 1.26/0.15 | about 1 kOhm into one inverter gate |
| xevn*1, top of the evaluation stack | nfet 1.0/0.15, gate X | a clear isolates Y from the stack |
| xrel*, Y pull-up | pfet 2.0/0.15 | clears Y quickly, whatever its keeper state |
| xhold*, Y keeper | 0.42/1.0 both | holds Y for a whole period with little fight on reset |
| xout*, output inverter | nfet 2.0/0.15, pfet 4.0/0.15 | settles UPI and the UPB pass gate inside the shortest pulse |
| xrstn1, xrstn2 | nfet 0.84/0.15 | with xrst sets the overlap pulse near 250 ps at tt |
| xclr* | nfet 1.3/0.15 | clears X against its keeper |
| xupdrv, xupbdrv and the DN pair | nfet 2.6/0.15, pfet 5.2/0.15 | 40 fF pump load |
| xrdly1 | res_high_po 0.35 x 50 um | with xcdly1 sets the earliest toggle |
| xrdly2 | res_high_po 0.35 x 83 um | with xcdly2 sets the toggle deadline |
| xcdly1, xcdly2 | cap_mim_m3_1 3.6 x 3.6 um | about 28 fF each |
| xdly1a, xdly2a | nfet 1.0/0.15, pfet 0.42/0.15 | trip below mid-supply, which offsets the resistor's temperature drift |

Wire loads are explicit capacitors of 1 to 10 fF on every port and internal net.

## 4 Results

The testbench benches/pfd.py drives REF and DIV from 50 ps PULSE sources through 200 Ohm and two kit inverters, and loads each of the six outputs with 40 fF. It runs zero offset, DIV 200 ps late, DIV 200 ps early and DIV 2.5 ns late, each with CHEN high and with CHEN low. It then runs DIV at 150 MHz with chopping held in each phase from a 1 ns offset, with chopping free from a -1 ns offset (which sweeps the inputs through alignment) and with CHEN low. The short deck is run with trtol=1. All figures are from the schematic with junction areas and estimated wire loads, printed by benches/pfd.py.

The figures of the netlist as it stands are listed below. The tt and ss columns come from a run in which the frequency deck still held a single 25-cycle case, so their frequency figures are not listed. The crossing ssrlow was not run with this netlist.

| Figure | tt | ss | ff | sscold | ffhot | ffrhigh | Requirement |
|--------|----|----|----|--------|-------|---------|-------------|
| pfd.reset_ps | 266 | 353 | 215 | 340 | 270 | 215 | 150 to 400 |
| pfd.gain_error_pct | 2.8 | 2.8 | 2.1 | 2.7 | 2.3 | 2.2 | |
| pfd.sign_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd.ch_delay_min_ns | 1.72 | 2.38 | 1.24 | 2.42 | 1.48 | 1.82 | at least 1.2 |
| pfd.ch_delay_max_ns | 1.74 | 2.43 | 1.25 | 2.43 | 1.50 | 1.83 | at most 2.7 |
| pfd.ch_margin_min_ns | 1.26 | 0.58 | 1.76 | 0.58 | 1.51 | 1.18 | at least 0.5 |
| pfd.ch_toggles | 2 | 2 | 2 | 2 | 2 | 2 | 2 per two reference cycles |
| pfd.ch_held | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd.extra_edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pfd.freq_ch_margin_min_ns | | | 1.89 | -0.002 | 1.37 | 0.75 | above 0 |
| pfd.freq_extra_edges | | | 0 | 0 | 0 | 0 | 0 |
| pfd.freq_sign_chopped | | | 1 | 1 | 1 | 1 | 1 |
| pfd.power_mw | 0.30 | 0.28 | 0.33 | 0.29 | 0.29 | 0.33 | about 0.5 |
| pfd.cpu_min | 4.7 | 3.7 | 7.6 | 6.4 | 6.3 | 9.4 | |

At sscold one toggle of the sweeping frequency case landed 2 ps after an input fell, with no extra edge. A deadline resistor of 72 um was also run. It moves that toggle 0.68 ns ahead of the fall at sscold (0.45 ns at ss), and passes every figure at tt. It narrows the window at the fast corners so far that the 200 ps offsets no longer toggle, and the bench then fails at ssrlow because the chopped offset cases hold one chop phase only.

## 5 Limits

The toggle delay spreads about 2:1 between ff and sscold, because the resistor and the MIM capacitor both move with the process corner and the gates add their own spread. The window between 1.2 ns and 0.5 ns ahead of the earlier falling input is about 2.1:1 wide with the 200 ps offsets of the bench, so ff sits 0.04 ns above its limit and ss and sscold 0.08 ns inside theirs. A delay that tracks the reference high time would be needed for more room.

The leading pulse is still 4 to 5 ps longer than the input offset at tt for offsets of 100 to 200 ps, because the lagging path's outputs have not fully settled at reset. The error has the same sign in both chop phases, so it leaves no offset, and it vanishes at zero offset.
