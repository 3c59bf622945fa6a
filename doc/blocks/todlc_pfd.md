# todlc_pfd: Chopped TSPC phase-frequency detector

## 1 Design

REF and DIV enter a transmission-gate chopper. Path A takes REF while CH is low and DIV while CH is high, and path B takes the other input. Each gate carries only REF or only DIV, so a delay difference between the REF and DIV gates is not chopped and stays as an offset. The gates are therefore four times the width that a 1 kOhm gate needs, which about halved that offset in mismatch samples of the pump bench (doc/failures/pfd-chopper-gate-mismatch.md). Each path is buffered by two inverters and clocks one dynamic TSPC stage. The stage's X node is armed while its input is low and cleared by RST. Its Y node is pulled low on the rising input while X is armed, and pulled high again only when X is cleared, so an output stays asserted across input cycles and the phase range is a full period. The X-gated device sits at the top of the evaluation stack, so a clear disconnects Y from the stack and Y rises through the wide pull-up alone. Keepers hold X and Y between edges, and each is cut off while the device that would oppose it is on, so that no skew of NMOS against PMOS (kit corners sf and fs) can leave a node between the rails. X's keeper feeds X through the RST-gated precharge device, so a clear meets no keeper. Y's low keeper is in series with an NMOS on X, which the clear turns off, and Y's high keeper is in series with a PMOS on the input clock, which is off while the stack evaluates.

Each Y node drives its own sense inverter, and the two sense outputs feed a C-element. RST rises once both paths are asserted and falls only after both have cleared, which sets the overlap pulse and keeps the two pulse ends together. The C-element is the static majority gate of the two sense outputs and RST. Its hold branches are in series with an RST-gated device, so they never oppose the series stacks. An earlier inverter keeper on RSTN held it at 0.63 V at sfcold and stopped every reset (doc/failures/pfd-skew-reset-keeper.md). The sense inverters keep the C-element's switching off the Y nodes, where it delayed the later path. Each internal output drives UP (or DN) through two inverters and UPB (or DNB) through an always-on transmission gate and one inverter. The output inverter and the drivers are sized so that the 40 fF pump load settles well inside the shortest pulse, because an output that has not settled clears early and makes the leading pulse look longer than the input offset.

The chop phase comes from a static master-slave toggle flop. Its clock TCK is high only while three conditions hold: both inputs are high, the toggle delay after the later rising input has passed, and the near flag is set. The toggle delay is a res_high_po resistor charging the gate of a pfet held in inversion, emptied at once when either input falls, and sensed by an inverter that trips below mid-supply. A gate capacitor is used rather than MIM because the delay then follows the resistor's corner alone.

The near window is a shorter delay of the same kind, timed from the earlier rising input and emptied while both inputs are low. A latch, open while either input is low, catches the window's state as the later input rises and holds it as the near flag while both inputs stay high. The flag is set only when the two inputs rose within 0.32 to 0.55 ns of each other, depending on the corner. TCK then runs in full, from the toggle delay to the first falling input, or not at all, so no runt clock can move a toggle towards a falling edge. During a frequency difference the inputs are mostly further apart than the window, and the toggle is skipped. CHEN low forces CH low and CHB high at once, through the slave's output gate, and toggling resumes at the first clock after CHEN rises.

## 2 Ports

The ports are listed below.

| Port | Direction | Description |
|------|-----------|-------------|
| VDD  | supply | 1.8 V |
| VSS  | supply | ground |
| REF  | input  | reference, CMOS, 156.25 MHz, with edges like those of DIV |
| DIV  | input  | divider output, CMOS |
| CHEN | input  | chop enable, CMOS, asynchronous |
| UP, UPB | output | path A pulse and its complement, to the pump |
| DN, DNB | output | path B pulse and its complement, to the pump |
| CH, CHB | output | chop phase and its complement, to the pump |

REF must reach the pin with edges like those of DIV. The chopper's REF gates and DIV gates each carry one input, so an edge on REF slower or faster than the edge on DIV changes their delay difference, and that difference is not chopped. Every testbench that contains the detector drives REF through two kit inverters (nfet 1.0 and pfet 2.0 um, then nfet 2.0 and pfet 4.0 um, all at L = 0.15 um). In short copies of the whole-loop deck at tt on the schematic, with the blocks of commit fd14bd0, REF and DIV both rise in about 213 ps at the pins (doc/failures/loop-bypass-false-charge.md). A slower REF edge, as from sky130_fd_sc_hd__buf_2, fails the static_phase_error row.

## 3 Key sizes

The key sizes are listed below with their reasons. Every other device carries its reason in the netlist.

| Device | Size | Reason |
|--------|------|--------|
| xch*, chopper gates | nfet 3.36/0.15, pfet 5.04/0.15 | a short delay into one inverter gate, matched between the REF and DIV gates, whose difference is not chopped |
| xevn*1, top of the evaluation stack | nfet 1.0/0.15, gate X | a clear isolates Y from the stack |
| xrel*, Y pull-up | pfet 2.0/0.15 | clears Y quickly |
| xhold*, Y keeper | 0.42/1.0 both | holds Y for a whole period, light load on UPI and DNI |
| xgate*n, xgate*p, keeper cut-off | nfet 0.42/0.15 on X, pfet 0.42/0.15 on the input clock | at the rail side, so Y sees no shared charge when they turn on |
| xkeep*, X keeper | pfet 0.42/0.5, into the precharge node | cut off by RST through xpre*2 |
| xout*, output inverter | nfet 2.0/0.15, pfet 4.0/0.15 | settles UPI and the UPB pass gate inside the shortest pulse |
| xrstn1, xrstn2 | nfet 0.84/0.15 | with xrst sets the overlap pulse near 250 ps at tt |
| xclr* | nfet 1.3/0.15 | clears X quickly |
| xrsth*, RSTN hold branches | 0.42/0.15 | static majority, minimum |
| xupdrv, xupbdrv and the DN pair | nfet 2.6/0.15, pfet 5.2/0.15 | 40 fF pump load |
| xrdly1 | res_high_po 0.35 x 53 um | with xcdly1 sets the toggle delay |
| xcdly1 | pfet 2.0/1.7, gate in inversion | about 28 fF, with no capacitor corner |
| xrdly2 | res_high_po 0.35 x 20 um | with xcdly2 sets the near window |
| xcdly2 | pfet 1.0/1.7, gate in inversion | half of xcdly1 |
| xdly1an, xdly2an | nfet 2.0/0.15 against a pfet 0.42/0.15 | trip below mid-supply, which offsets the resistor's temperature drift |
| xnear*, near latch | minimum | holds the near flag while both inputs are high |

Wire loads are explicit capacitors of 1 to 10 fF on every port and internal net.

## 4 Results

The testbench benches/pfd.py drives REF and DIV from 50 ps PULSE sources through 200 Ohm and two kit inverters, and loads each of the six outputs with 40 fF. Each case is a deck of its own. The bench runs zero offset, DIV 200 ps late, DIV 200 ps early and DIV 2.5 ns late, each with CHEN high and with CHEN low, for six reference cycles, or ten for zero offset with CHEN high, where the toggles are counted. It then runs DIV at 150 MHz for ten reference cycles, with chopping held in each phase from a 1 ns offset, with chopping free from offsets of -1.5 ns and -1.37 ns, and with CHEN low. The two free cases sweep the inputs through alignment, and between them they place an edge pair every 133 ps. The in-lock decks are run with trtol=1.

The chop delay and margin figures are the worst over every CH change of the lock and the frequency cases, and the freq figures repeat them for the frequency cases alone. The offsets are the mean REF-path minus DIV-path pulse width at zero offset, with CHEN high and low. All figures are from the schematic with junction areas and estimated wire loads, printed by benches/pfd.py on commit 7fd4fc8. The tt, ss and ff columns come from `signoff sim signoff/todlc.toml pfd --corner X`, and the crossings from `TODLC_CORNER=X build/venv/bin/python3 benches/pfd.py`. The sfhot, sfcold, fshot and fscold columns are the kit's skew corners sf and fs at the two temperature ends. The CPU minutes are those the bench prints for ngspice and its script, on the shared machine.

The figures are listed below.

| Figure | tt | ss | ff | sscold | ffhot | ssrlow | ffrhigh | sfhot | sfcold | fshot | fscold | Requirement |
|--------|----|----|----|----|----|----|----|----|----|----|----|-------------|
| pfd.reset_ps | 258 | 343 | 207 | 324 | 262 | 343 | 207 | 291 | 234 | 302 | 227 | 150 to 400 |
| pfd.reset_max_ps | 259 | 344 | 207 | 324 | 263 | 343 | 207 | 292 | 235 | 302 | 228 | 150 to 400 |
| pfd.gain_error_pct | 1.8 | 2.9 | 2.4 | 2.3 | 2.6 | 3.1 | 2.5 | 2.4 | 3.5 | 2.5 | 2.1 |  |
| pfd.sign_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd.offset_chopped_ps | 0.21 | 0.22 | 0.10 | 0.28 | 0.16 | 0.22 | 0.10 | 0.26 | 0.16 | 0.18 | 0.12 |  |
| pfd.offset_fixed_ps | 0.17 | 0.19 | 0.09 | 0.26 | 0.13 | 0.19 | 0.08 | 0.24 | 0.14 | 0.16 | 0.10 |  |
| pfd.ch_delay_min_ns | 1.62 | 2.02 | 1.30 | 1.92 | 1.51 | 1.74 | 1.57 | 1.78 | 1.33 | 2.02 | 1.46 | at least 1.2 |
| pfd.ch_delay_max_ns | 1.65 | 2.07 | 1.34 | 1.96 | 1.53 | 1.78 | 1.61 | 1.81 | 1.39 | 2.08 | 1.48 | at most 2.7 |
| pfd.ch_margin_min_ns | 1.19 | 0.65 | 1.64 | 0.76 | 1.32 | 1.07 | 1.23 | 1.05 | 1.45 | 0.65 | 1.37 | at least 0.5 |
| pfd.ch_toggles | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 per two reference cycles |
| pfd.ch_held | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd.extra_edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pfd.freq_ch_delay_min_ns | 1.64 | 2.03 | 1.32 | 1.93 | 1.52 | 1.74 | 1.58 | 1.79 | 1.35 | 2.02 | 1.46 | at least 1.2 |
| pfd.freq_ch_margin_min_ns | 1.19 | 0.65 | 1.64 | 0.76 | 1.32 | 1.07 | 1.23 | 1.05 | 1.45 | 0.65 | 1.37 | at least 0.5 |
| pfd.freq_extra_edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pfd.freq_sign_chopped | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd.power_mw | 0.30 | 0.27 | 0.32 | 0.26 | 0.29 | 0.27 | 0.32 | 0.27 | 0.32 | 0.28 | 0.33 | about 0.5 |
| pfd.cpu_min | 0.83 | 0.82 | 1.13 | 1.02 | 0.80 | 0.82 | 1.04 | 0.90 | 1.07 | 0.95 | 0.97 |  |

The model bench's lock run holds the detector and the pump with aligned inputs. On the same commit (`TODLC_CORNER=X build/venv/bin/python3 benches/model.py`, schematic) it gave a reset pulse of 298 ps at sfhot, 247 ps at sfcold and 232 ps at fscold, and the bench ran to its end there. At fshot the lock run passed and the bench stopped later, in its filter run, on the kit varactor's `out of range for cosh` message, which does not involve the detector.

## 5 Limits

The toggle delay spreads 1.59:1, from 1.30 ns at ff to 2.07 ns at ss and 2.08 ns at fshot. The resistor's own corner, about 14 % either way, sets most of it, and no kit capacitor moves the other way. The near window spreads with it, so the widest offset that still toggles lies between 0.32 and 0.36 ns at ff and between 0.54 and 0.56 ns at ss, in scratch runs of the detector alone with offsets 20 to 40 ps apart. In those runs, made before the chopper gates were widened, the margin at ss at that offset was 0.66 ns, a little below the 0.69 ns that the bench's sweep then gave. At ff the 200 ps offsets toggle with about 0.12 ns of the window to spare, and the delay keeps 0.10 ns above its limit.

During pull-in most input pairs lie outside the near window, so the chop phase changes only on the few cycles whose edges pass close together. The logic enables chopping once the phase window has held, and in use the toggle sees offsets of tens of picoseconds.

The leading pulse is still longer than the input offset, by 3.6 ps at tt and 6.9 ps at sfcold for the bench's 200 ps offset, because the lagging path's outputs have not fully settled at reset. The error has the same sign in both chop phases, so it leaves no offset, and it vanishes at zero offset.
