# todlc_pfd: Chopped TSPC phase-frequency detector

## 1 Design

REF and DIV enter a transmission-gate chopper. Path A takes REF while CH is low and DIV while CH is high, and path B takes the other input. Each path is buffered by two inverters and clocks one dynamic TSPC stage. The stage's X node is armed while its input is low and cleared by RST. Its Y node is pulled low on the rising input while X is armed, and pulled high again only when X is cleared, so an output stays asserted across input cycles and the phase range is a full period. Weak keepers hold X and Y between edges.

RST is a C-element of the two Y nodes. It rises when both paths are asserted and falls only after both have cleared, which sets the overlap pulse and keeps the two pulse ends together. Each internal output drives UP (or DN) through two inverters and UPB (or DNB) through an always-on transmission gate and one inverter, so the complementary edges are aligned.

The chop phase comes from a static master-slave toggle flop. Its clock is the AND of both detector inputs and of a delayed copy of that AND. The delay is a res_high_po resistor charging a MIM capacitor, with a fast discharge, so a toggle happens only when both inputs have stayed high for the delay, and it is skipped when either input falls first. CHEN low forces CH low and CHB high at once, through the slave's output gate, and toggling resumes at the first clock after CHEN rises.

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
| xrel*, Y pull-up | pfet 1.0/0.15 | overcomes the Y keeper on reset |
| xhold*, Y keeper | 0.42/0.5 both | holds Y for a whole period, small gate load |
| xrstp1, xrstp2 | pfet 2.0/0.15 | C-element pull-up through two series devices |
| xrdly | res_high_po 0.35 x 48 um | about 50 kOhm, with xcdly sets the toggle delay |
| xcdly | cap_mim_m3_1 3.2 x 3.2 um | about 22 fF |
| xupdrv, xupbdrv and the DN pair | nfet 1.3/0.15, pfet 2.6/0.15 | 40 fF pump load |
| xchdrv, xchbdrv | nfet 1.0/0.15, pfet 2.0/0.15 | 40 fF pump load and the eight chopper gates |

Wire loads are explicit capacitors of 1 to 10 fF on every port and internal net.

## 4 Results

The testbench benches/pfd.py drives REF and DIV from 50 ps PULSE sources through 200 Ohm and two kit inverters, and loads each of the six outputs with 40 fF. It runs the cases of zero offset, DIV 200 ps late, DIV 200 ps early, DIV 2.5 ns late and DIV at 150 MHz, each with CHEN high and with CHEN low. The figures below are from the schematic with junction areas and estimated wire loads.

| Figure | tt | ss | ff | Requirement |
|--------|----|----|----|-------------|
| pfd.reset_ps | 359 | 410 | 406 | 150 to 400 |
| pfd.reset_max_ps | 363 | 411 | 412 | 150 to 400 |
| pfd.gain_error_pct | 17.9 | 18.4 | 11.0 | none |
| pfd.sign_ok | 1 | 1 | 1 | 1 |
| pfd.offset_chopped_ps | 0.09 | 0.01 | 0.07 | none |
| pfd.offset_fixed_ps | 0.93 | 0.69 | 2.26 | none |
| pfd.ch_delay_min_ns | 1.77 | 2.55 | 1.27 | at least 1.2 |
| pfd.ch_delay_max_ns | 1.80 | 2.60 | 1.28 | none |
| pfd.ch_margin_min_ns | 1.20 | 0.41 | 1.73 | at least 0.5 |
| pfd.ch_toggles | 2 | 2 | 2 | 2 per two reference cycles |
| pfd.ch_held | 1 | 1 | 1 | 1 |
| pfd.extra_edges | 0 | 0 | 0 | 0 |
| pfd.freq_ch_margin_min_ns | -0.34 | -0.42 | -0.19 | none |
| pfd.freq_extra_edges | 2 | 3 | 1 | none |
| pfd.freq_sign_chopped | 0 | 1 | 0 | none |
| pfd.power_mw | 0.24 | 0.22 | 0.27 | about 0.5 |
| pfd.cpu_min | 2.0 | 2.0 | 3.0 | none |

The chop timing figures cover the zero, 200 ps and 2.5 ns offsets, where CH must never move near an input edge. The frequency figures are kept apart because a runt toggle clock can occur there. The crossings were not run.

## 5 Open items

The reset pulse is 6 to 12 ps over its limit at ss and at ff. At ss the toggle lands 0.41 ns before the next falling edge, below the 0.5 ns required, because the RC delay spreads by about 2 to 1 between ss and ff. A delay whose spread is closer to the transistors' own is needed.

The detector gain is 11 to 18% above unity, because the leading path clears later than the lagging one. The error is the same in both chop phases, so it leaves no offset.

When the inputs overlap for about the toggle delay, as during a frequency difference, the toggle clock can be a runt. The flop can then toggle after an input has fallen and put a false edge on one detector input. With chopping on, the frequency difference then reads with the wrong sign at tt and ff. This cannot occur in lock or within 1 ns of phase error.
