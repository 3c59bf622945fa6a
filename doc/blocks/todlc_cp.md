# todlc_cp  Chopped differential charge pump

## 1 Design

The pump is fully differential and steers its currents. It has eight unit cells of 50 uA, and
ICP2..ICP0 enable code + 1 of them, so code 3 gives 200 uA. Each unit has two halves. Half A is
driven by the path A pulse (UP, UPB) and half B by the path B pulse (DN, DNB). Each half has one
PMOS source and one NMOS sink of 50 uA, and each of them has three steering switches, into CPO, into
CPOB and into the dump node. Every switch is followed by its own cascode, so a branch stacks the
source, the switch and the cascode from its rail, and the source drain sits at the same voltage
whichever way the current goes. The chop swap is made in the gates that drive the switches. No
switch is placed in series with CPO or CPOB.

The steering follows the chop phase as given in the table below. Vd is V(CPO) - V(CPOB).

| Pulse | CH | PMOS source into | NMOS sink from | Effect on Vd |
|-------|----|------------------|----------------|--------------|
| UP (half A) | 0 | CPO  | CPOB | rises |
| UP (half A) | 1 | CPOB | CPO  | falls |
| DN (half B) | 0 | CPOB | CPO  | falls |
| DN (half B) | 1 | CPO  | CPOB | rises |

Outside its pulse each source and sink steers into the dump node. A five-transistor buffer holds the
dump at VCM, and a 2 pF MIM capacitor takes the steps while the pulses of the two polarities differ
in length. A unit outside the code has its source and sink gates tied to the rails, so it puts no
current into either output. Its cascode gates are tied to the rails as well. Its switches still
follow the steering lines that all units share, and with live cascodes their floating nodes would
carry charge from the higher output to the dump and from the dump to the lower one at every edge. EN acts in the steering alone. The gate after each starved node is a
NAND with EN, so with EN low both paths stay on the dump while the enabled units keep running into
it. The enable therefore moves no source or sink gate, and neither the bias lines nor the common
mode step when the pump starts.

The bias mirrors IBCP, which the bias block sinks from a composite diode of half a unit source, a
switch replica and a cascode replica. An NMOS reference of the same form is fed from a cascoded
PMOS leg. The cascode gates VBPC and VBNC come from diodes fed by plain mirrors, so the bias cannot
rest with VBPC at VDD while IBCP is sunk. The sizes and the two cascode gate levels are set so that
every source and sink stays saturated at ss (1.71 V, 125 C) with each output anywhere in
VCM +- 0.2 V. The headroom there is 0.655 V on each side, which holds the source's saturation
voltage of about 0.19 V (0.16 V for the sink), the switch drop and the cascode's saturation voltage
with 80 to 130 mV to spare in each device. VBNC is low enough that an idle NMOS cascode node rests
below both outputs at ss. An idle PMOS cascode node rests above both outputs at tt, but at ss the
node of the higher output comes down to that output's level (section 5).

The common-mode loop lengthens the PMOS pulses against the NMOS ones, for both halves alike. In each
steering stage the end of a pulse is delayed in a starved inverter on a light node and then buffered
onto the gate lines, so the delay is not lost to charge sharing on the heavy lines. Both paths have
three stages and both starved inverters see a rising input at the pulse end. Each pulse starts
through a 4 um pull-up on the light node, which passes the inverter's trip point within about 60 ps
at ss. The starved devices carry eight times the current of a narrow diode. The NMOS path is starved
from VSN, a diode that carries a fixed 21 uA, and the PMOS path from VSP, which carries the
common-mode control current. Each starved stage also has a fixed 20 uA pull-down on VBN, which
bounds the longest stretch. The NMOS pulse ends about 200 ps after the detector pulse at tt, and the
PMOS pulse about 150 ps after it, where the previous netlist (commit 7119bb2) gave 254 and 322 ps.
The PMOS path cannot end its pulse much less than 60 to 80 ps after the detector pulse, because the
gates after the starved node keep their own delays, and the PMOS path must deliver as much charge as
the NMOS path in up to 100 ps less. That sets the NMOS end, which is therefore as early as the
common-mode loop allows (doc/failures/cp-stretch-range.md).

CPO and CPOB reach only the gates of two PMOS source followers. The follower outputs are averaged by
two 100 kOhm resistors, and a pair in weak inversion compares the average with a matched follower on
VCM. The followers keep their current at Vd = +-0.35 V, so the sensed level does not lean towards the
higher output. Six times the sense-side current, less four times the reference-side current, flows
in the VSP diode, which leaves 40 uA at balance. A common mode above VCM raises
VSP and shortens the PMOS pulses, and the error integrates on the filter's common-mode capacitors.
The loop puts no static current on the outputs.

## 2 Ports

The ports are listed below in subcircuit order.

| Port | Direction | Level | Function |
|------|-----------|-------|----------|
| VDD  | supply | 1.8 V | supply |
| VSS  | supply | 0 V   | ground |
| EN   | input  | CMOS  | low holds both paths on the dump, the sources keep running |
| UP, UPB | input | CMOS | path A pulse and its complement |
| DN, DNB | input | CMOS | path B pulse and its complement |
| CH, CHB | input | CMOS | chop phase and its complement, steady during every pulse |
| ICP0, ICP1, ICP2 | input | CMOS | current code, code + 1 units of 50 uA |
| IBCP | input | 25 uA | sunk by the bias block from the composite PMOS diode, about VDD - 0.8 V |
| VCM  | input | VDD / 2 | common-mode reference, gates only |
| CPO, CPOB | output | VCM +- 0.2 V | differential pump outputs |

## 3 Key sizes

The devices that set the performance are listed below. Junction areas follow the rule stated in the
netlist, and estimated wire loads are placed on every port and on the twelve steering lines.

| Device | Size (W / L, um) | Reason |
|--------|------------------|--------|
| PMOS source | 72 / 1, low Vt, 8 fingers | 0.19 V saturation voltage at ss, about 80 mV to spare there, long for matching |
| PMOS switch | 6 / 0.15, 2 fingers | about 45 mV drop with its body effect |
| PMOS cascode | 32 / 0.5, low Vt, 8 fingers | about 120 mV to spare at VCM + 0.2 V at ss; wider cascodes held too much charge on the idle node (doc/failures/cp-cascode-charge.md) |
| NMOS sink | 24 / 1, 6 fingers | 0.16 V saturation voltage at ss, long for matching |
| NMOS switch | 3 / 0.15, 2 fingers | 30 mV drop with the gate at VDD |
| NMOS cascode | 32 / 0.5, low Vt, 16 fingers | headroom at VCM - 0.2 V, idle-node charge near that of the PMOS cascode |
| VBPC diode | 5 / 1, low Vt | about 0.27 V across the PMOS sources at ss |
| VBNC diode | 4.5 / 2 | about 0.27 V across the NMOS sinks at ss, idle NMOS nodes below the lower output |
| Starved devices | 8 / 0.5, 2 fingers | eight times the VSP and VSN diodes (1 / 0.5) |
| VSN leg | 30 / 1, low Vt, on IBCP | 21 uA, the fixed NMOS pulse end |
| Pulse-start pull-ups | 4 / 0.15, 2 fingers | a 1 um pull-up lost the whole 250 ps pulse at ss |
| Stretch floor | 9.6 / 1 on VBN | 20 uA, bounds the longest PMOS stretch |
| NMOS line NOR | series PMOS of 8 / 0.15, NMOS of 1 / 0.15 | lifts the eight 3 um switch gates early where the PMOS is slow (fs, ss) |
| Sense followers | three of 12 / 1 current legs, 8 / 0.5 low Vt followers in own wells | weak inversion, 8 uA each from the IBCP line |
| Averaging resistors | two res_high_po 0.35 / 108 | 100 kOhm, 1.75 uA at Vd = 0.35 V |
| Sense pair | two of 16 / 0.5, 4 fingers | weak inversion for gain, 40 uA tail |
| VSP mirror | 24 / 0.5, low Vt, 12 fingers | six times the sense side |
| VSP sink | 16 / 1, 8 fingers, on a 4 / 1 diode fed by a 4 / 0.5 copy of the reference side | four times the reference side, 40 uA in the VSP diode at balance |
| Enable gates | NAND, two nfets of 1.3 / 0.15 in series | mid-supply trip, as the 0.65 / 1.3 inverter |
| Cascode gate pass gates | nfet 0.5 / 0.15 with pfet 1 / 0.15, pull-offs 0.5 / 0.15 | as the source gate pass gates, static |

Every IBCP and VBN mirror keeps its ratio to the reference, which is half a unit (36 / 1 for the
PMOS, 12 / 1 for the NMOS). No gate in the steering or the decode holds a weak device against a
stack. Each static gate is complementary CMOS, the enable NAND's parallel pull-up meets no
conducting pull-down while EN is low, and each starved node is pulled up and down through devices
that share one gate signal, so no skew corner can overturn a ratio.

## 4 Results

### 4.1 Block testbench

The figures below are from the schematic, printed by bench cp
(`signoff sim signoff/todlc.toml cp --corner CORNER`). IBCP is a 25 uA bench sink and VCM is a
VDD / 2 source behind 200 ohm and 20 pF. Every pulse and chop input comes from a PWL source with
40 ps edges behind 50 ohm and two kit inverters. In lock both paths pulse for 250 ps at
156.25 MHz, and CH toggles 3 ns after each pulse. The code is 3.

The static run holds CPO and CPOB through 10 ohm over VCM +- 0.2 V in 0.1 V steps, with UP or DN
held high and CH low or high. It sweeps the two diagonals of that square, CPOB moving with CPO and
then against it, which covers the four corners and every level of each output in 9 of the 25 points.
Every DC point falls back to gmin stepping on the idle switch nodes, so the points are kept few. The
saturation run holds the outputs at each lock point (Vd = -0.35, 0 and +0.35 V) with UP and DN high,
once in each chop phase, so that every source and sink of the enabled units drives CPO in one phase
and CPOB in the other. It reads VDS and VDsat of each from the operating point
(`@m.xcp.xunit0.xhalfa.xps.msky130_fd_pr__pfet_01v8_lvt[vdsat]`, and so on for the sinks `xns`
and the other units and halves) and prints the least |VDS| - |VDsat| at each lock point. The
held run holds the outputs at Vd = +0.35 V, pulses both paths for ten cycles and integrates the
output currents over each cycle, then UP alone and DN alone for one chop period each. The residue is
the differential charge left over a chop period, in percent of the single-path charge. The lock run
loads the outputs with todlc_lf (PRESET low), starts the common mode 50 mV above VCM and runs 48
reference cycles with KLU, device bypass and a 50 ps step cap. The settling time is taken from the
first pulse to the last time the common mode lies more than 20 mV from VCM. Common-mode error,
drift, stretch and power are taken over the last chop period. The enable run starts from the outputs
at VCM on todlc_lf with EN low and both paths pulsing in every cycle, raises EN 1 ns before the
third pulse and takes the largest departure of the common mode from VCM over the ten cycles that
follow. It is solved as the lock run is, with device bypass and a 50 ps step cap, which moved its
figure at ss from 10.33 to 10.77 mV and cut it from 43 to 14 CPU seconds.

The figures of the present netlist (commit 6b0adf9) are listed below, from
`TODLC_CORNER=CORNER python3 benches/cp.py` (schematic). The tt and ff runs used the bench of commit
26f621d, whose enable run is solved with device bypass and a 50 ps step cap. The ss run used the
bench of commit 6b0adf9, and the same netlist gave 10.77 mV of enable departure with the later
bench. The CPU minutes were taken at a load of 9 to 10 on the machine's 8 cores.

| Figure | tt | ss | ff | Meaning |
|--------|----|----|----|---------|
| cp.icp_ua          | 201.3 | 202.3 | 201.1 | up current at code 3, outputs at VCM |
| cp.icp_dev_pct     | 0.43  | 0.53  | 0.40  | largest change of any output current over VCM +- 0.2 V |
| cp.sat_margin_mv   | 90    | 78    | 100   | least VDS - VDsat of the sources and sinks over the three lock points |
| cp.mismatch_pct    | 2.40  | 2.73  | 2.46  | up-to-down charge difference at Vd = +0.35 V, worst chop phase |
| cp.residue_pct     | 2.39  | 2.70  | 2.46  | the same difference averaged over a chop period |
| cp.cm_error_mv     | 2.3   | 3.0   | 2.9   | common mode minus VCM, magnitude, last chop period |
| cp.cm_drift_mv     | 0.11  | 0.35  | 0.03  | change of the common mode over the last chop period |
| cp.cm_settle_us    | 0.110 | 0.116 | 0.090 | time to stay within 20 mV of VCM from a 50 mV offset |
| cp.stretch_ps      | 149   | 123   | 157   | PMOS switch pulse beyond the UP pulse |
| cp.power_mw        | 1.93  | 1.82  | 2.04  | block supply power in lock |
| cp.enable_cm_mv    | 12.5  | 10.3  | 11.9  | largest common-mode departure in ten cycles after the enable |
| cp.cpu_min         | 2.77  | 2.67  | 3.42  | CPU time of the bench, on a loaded machine |

The least saturation margin lies at the PMOS source that steers into the higher output, at each
outer lock point and every corner. The margins at each lock point are listed below, from the same
runs.

| Lock point | tt (mV) | ss (mV) | ff (mV) |
|------------|---------|---------|---------|
| Vd = -0.35 V | 90.5 | 78.4 | 100.2 |
| Vd = 0       | 96.6 | 85.7 | 106.1 |
| Vd = +0.35 V | 90.5 | 78.4 | 100.2 |

The previous netlist's PMOS source at ss had 0.257 V across it against a saturation voltage of
0.320 V, a margin of -64 mV, with the outputs at VCM +- 0.2 V. Its NMOS cascode at the lower output
had -50 mV (scratch operating points of the same deck at commit 7119bb2).

The NMOS switch pulse ends 196 ps after the UP pulse at tt, 220 ps after it at ss and 161 ps
after it at ff. On the previous netlist the pulses ended as listed below, so the on-time in lock, the
longer of the two pulse ends past the detector pulse, fell from 322 to 196 ps at tt, from 310 to
220 ps at ss and from 335 to 161 ps at ff.

| Pulse end past UP (ps) | tt | ss | ff |
|------------------------|----|----|----|
| PMOS, previous netlist    | 322 | 310 | 335 |
| NMOS, previous netlist    | 254 | 289 | 231 |
| PMOS, present netlist  | 149 | 123 | 157 |
| NMOS, present netlist  | 196 | 220 | 161 |

The previous netlist gave a current change of 1.14, 1.61 and 0.99 %, a charge difference of 1.60,
2.51 and 1.48 %, a common-mode settling time of 0.039, 0.052 and 0.026 us and an enable departure
of 4.4, 6.8 and 2.4 mV at tt, ss and ff. The common-mode loop is slower now, because the shorter
starved delays change less for the same control current.

The lock run alone (a copy of `run_lock` of bench cp, schematic, present netlist) gave the common
mode below at the crossings. Bench cp in full was not run at the crossings on this netlist, nor was
the lock run at sfhot, fscold, ssrlow, ffhot or ffrhigh.

| Figure | sscold | sfcold | fshot |
|--------|--------|--------|-------|
| common mode minus VCM (mV) | +14.0 | -3.6 | +9.6 |
| settling time (us) | 0.270 | 0.103 | 0.206 |
| PMOS pulse end past UP (ps) | 94 | 161 | 83 |
| NMOS pulse end past UP (ps) | 144 | 150 | 237 |

### 4.2 Static phase error and spurs

Bench pump (`signoff sim signoff/todlc.toml pump --corner CORNER`) finds, at each lock point
Vd = -0.35, 0 and +0.35 V, the DIV offset at which this pump leaves no net charge. The transistor
detector, this pump, todlc_lf and todlc_bias are in place. REF comes from a pulse source and DIV
from a PWL source, each behind 50 ohm and two kit inverters, and the outputs are held at the lock
point through 100 kOhm. Within one run DIV steps through a staircase of offsets, so the pump's
nodes do not restart between them. Every run begins with settling cycles at its first offset,
because the first pulses after the operating point carry the pump's start-up. The charge of an
offset is the differential charge out of the pump over the last chop period of its hold.

Each lock point is run twice or more. The coarse run settles for two cycles and holds -40, 0 and +40
ps for one chop period each. The estimate of zero charge is the line through the closest bracket, so
that the bend of the charge between -40 and +40 ps does not carry it past the fine pair. A fine run
then holds the estimate less 3 ps for ten cycles, measured over the last chop period, and the
estimate plus 3 ps for one chop period, measured right after the step. Once a lock point has fine
points, the next estimate is taken from them alone, because each coarse hold is read right after a
40 ps step and keeps some of the charge of the offset before it
(doc/failures/pump-bench-coarse-memory.md). A lock point is done once a fine pair brackets zero, and
at most four fine runs are made. The search steps the offset of the sources. The detector's input
chopper loads REF and DIV unevenly, so the static phase error is the offset at the pins,
interpolated within the fine bracket, in magnitude and with no trim.

Every deck is solved with a relative tolerance of 1e-4 and a 200 ps step cap. At the default of
1e-3 the charge near its zero jumped by 5 to 9 ps of the nominal current between offsets 1 ps
apart, from the solver's steps around the edges, while each offset repeated its own error from
cycle to cycle (doc/failures/pump-bench-tolerance.md).

The spurs are taken from the last fine run of each lock point, over the first fine offset, which
has been held since the start of the run, so that no step lies in the window. The ripple of
V(CPO) and of V(CPOB) at the reference and at half of it is fitted over that hold, and each is
passed through its own port's tuning gain. The gains come from the transistor oscillator in
band 15 at each lock point, with CPO and then CPOB moved alone by 50 mV. The sideband is that of
narrow-band FM, and the worst of the three lock points is printed. Band 15 has the least fixed
capacitance, and in the ss and ff runs its gains were the larger of bands 0 and 15 at every lock
point.

The figures of the present netlist (commit 6b0adf9) are listed below, from
`TODLC_CORNER=CORNER python3 benches/pump.py` (schematic), and those of the previous netlist
(columns marked before) from `signoff sim signoff/todlc.toml pump --corner CORNER --samples 0 -j 1` beside them. The CPU
minutes were taken at a load of 9 to 10 on the machine's 8 cores.

| Figure | tt | ss | ff | tt before | ss before | ff before | Meaning |
|--------|----|----|----|-----------|-----------|-----------|---------|
| pump.spe_low_ps      | 7.01  | 10.30 | 0.37  | 7.32  | 11.83 | 0.23  | static phase error, lock point -0.35 V |
| pump.spe_mid_ps      | 0.08  | 0.12  | 0.07  | 0.09  | 0.21  | 0.05  | static phase error, lock point 0 V |
| pump.spe_high_ps     | 7.18  | 9.63  | 0.33  | 7.07  | 11.40 | 0.24  | static phase error, lock point +0.35 V |
| pump.spur_ref_dbc    | -58.4 | -59.3 | -56.8 | -67.9 | -60.5 | -66.2 | reference spur, both ports |
| pump.spur_half_dbc   | -74.3 | -78.5 | -69.6 | -85.9 | -81.0 | -73.8 | spur at half the reference, both ports |
| pump.port_gain_mhz_v | 362   | 370   | 407   | 362   | 370   | 407   | largest port gain, band 15 |
| pump.cpu_min         | 3.86  | 4.06  | 6.08  | 2.18  | 2.26  | 3.31  | CPU time of the bench |

The error at the outer lock points fell at ss only. Its cause now lies in the switching of the PMOS
path (doc/failures/pump-output-charge.md). The reference spur rose by up to 9.5 dB at tt and ff,
since the longer tails of the idle cascode nodes carry more ripple, and it stays 14 dB inside the
limit at ss. At ff the outer lock points needed a second fine run. The CPU time is set out in
doc/failures/pump-bench-cpu.md.

A netlist with the NMOS pulse ending about 45 ps earlier at tt, with 4 um pull-ups in the NOR
gates and 12.5 uA in the VSN diode, gave 0.59, 0.07 and 0.47 ps at tt, 9.82, 0.08 and 9.21 ps at ss
and 0.31, 0.03 and 0.29 ps at ff. Its held charges at tt agreed with those of the present netlist
within 0.5 %, and a netlist between the two (4 um pull-ups, 10 uA in VSN) gave 6.87 ps at tt, so
the low figure at tt does not follow from the charge that the held run sees. That netlist was not
kept, because its common-mode loop ran out of range at sscold.

The eight mismatch samples at tt (`signoff sim signoff/todlc.toml pump --corner tt --samples 8
-j 1`, schematic, netlist of commit 6b0adf9) gave the figures below. The nominal run in the same
call gave 7.01, 0.08 and 7.18 ps. Each sample took 3.1 to 4.4 CPU minutes at a load of about 9.

| Sample | -0.35 V (ps) | 0 V (ps) | +0.35 V (ps) | Reference spur (dBc) | Half spur (dBc) |
|--------|--------------|----------|--------------|----------------------|-----------------|
| 1      | 0.73         | 1.46     | 2.08         | -58.5                | -58.6           |
| 2      | 0.92         | 0.40     | 0.25         | -58.9                | -60.0           |
| 3      | 1.51         | 0.69     | 5.87         | -57.4                | -66.6           |
| 4      | 6.05         | 0.64     | 7.48         | -59.2                | -67.5           |
| 5      | 0.11         | 0.56     | 8.31         | -58.9                | -59.0           |
| 6      | 8.17         | 1.47     | 5.23         | -59.9                | -69.6           |
| 7      | 5.88         | 0.55     | 7.29         | -59.9                | -62.5           |
| 8      | 9.74         | 2.56     | 2.09         | -58.8                | -66.9           |

The worst sample gives 9.74 ps against the specification's 15 ps, where the previous netlist's
samples gave 4.76 to 9.62 ps. Several samples lie far below the nominal figure at one or both outer
points. In sample 1 the charge at zero offset was +2.3 and -2.3 ps of the nominal current at the
two outer points, against +11.6 and -17.4 ps in the nominal run, so the output-dependent charge
itself changes from sample to sample, as the low figure of the netlist with the earlier NMOS pulse
end suggests.

The earlier netlist, whose disabled units kept live cascodes and whose VBPC diode was 2 / 1 um, gave
13.28, 38.27 and 0.23 ps at the -0.35 V point at tt, ss and ff in the sign-off run of commit
46dc6d9, and 12.2 to 17.3 ps over its eight samples. The change is set out in
doc/failures/cp-disabled-unit-charge.md.

The figure at ff is sensitive to changes that leave the pump's charge alone. A netlist that passed
the cascode gate lines through single devices in place of the pass gates gave 0.23, 0.02 and
5.38 ps at ff, although its held charges at ff agreed with those of the previous netlist within
0.2 %. The wider chopper gates of the detector once moved the ff figure by the same 5 ps
(doc/failures/pfd-chopper-gate-mismatch.md).

The bench repeats itself. With a 100 ps step cap in place of 200 ps, the tt run
(`TODLC_CORNER=tt`, the bench's run() with MAX_STEP set to 100 ps) gave 12.83, 0.10 and 12.59 ps
against 12.80, 0.07 and 12.68 ps. A scratch run at the -0.35 V point that settled for 48 cycles
and stepped the offset by 1 ps every two chop periods, on the detector before its chopper gates
were widened, put the zero at 12.50 ps at the pins, where the bench then gave 12.83 ps. Six
settling cycles therefore leave the figure about 0.3 ps high.

### 4.3 Divider edges of the loop benches

The fitted oscillator of the loop benches (bench_oscdiv) places each DIV edge on an event of an
XSPICE oscillator that integrates the fitted frequency, so no edge waits for the solver's step.
Bench lock prints the largest departure of a DIV period from the fitted period in a free run of
40 cycles held at the lock point, under the loop run's step cap of 193 ps. At tt it is 0.77 ps
(`signoff sim signoff/todlc.toml lock --corner tt`), from the buffer's edge, since the edges of
the bridge before it are exact to 1 fs. In the same run the loop settled in 0.74 us with a final
error of 1.6 ps, in 11.9 CPU minutes.

### 4.4 Enable in the whole loop

Bench inlock (`signoff sim signoff/todlc.toml inlock --corner CORNER`) runs the whole PLL on
transistors from the lock point with DIV 100 ps late and enables the pump 1 ns before the first
placed edge. On the netlist before the disabled units' cascodes were cut, IBCP and VBN moved by
less than 1 mV over the enable at ss, and the common mode of CPO and CPOB stayed within 1.4 mV of
VCM, where the netlist whose EN switched the unit sources let it rise to 48 mV.

The figures of the previous netlist are listed below
(`signoff sim signoff/todlc.toml inlock --corner CORNER`, schematic). The bench was not run on the
present netlist.

| Figure | tt | ss | ff |
|--------|----|----|----|
| inlock.count_min and count_max | 32 | 32 | 32 |
| inlock.sign_ok | 1 | 1 | 1 |
| inlock.step_min_uv, least change of Vd in a judged cycle | +416 | +411 | +274 |
| inlock.c1_step_min_uv, least change of C1's voltage in a judged cycle | +113 | +60 | +181 |
| inlock.error_first_ps and error_last_ps | 103.5, 70.1 | 103.0, 71.9 | 102.0, 68.7 |
| inlock.power_mw | 24.4 | 21.9 | 27.4 |
| inlock.cpu_min, on a loaded machine | 11.8 | 10.9 | 12.8 |

## 5 Limits of these results

Every source and sink now stays saturated over the control range at ss, with at least 78 mV to
spare at the lock points, and the largest change of an output current over VCM +- 0.2 V is 0.53 %
there. The static phase error at the outer lock points is still about 7 ps at tt and 10 ps at ss.
A metered copy of the held run of bench cp shows that the PMOS path puts 3 to 4 % less charge into
the higher output and the NMOS path draws about 1 % more from it, at tt and at ss. Each pulse must
lift its idle cascode node by about 0.3 V, which takes more charge than the source delivers in the
pulse, so the output current lags the switch and shares with the source drain node in a way that
follows the output. At ss the idle PMOS node of the higher output also rests at that output's level.
The attempts on this error are recorded in doc/failures: cp-cmfb-gain, cp-cascode-rest,
cp-output-switches, cp-disabled-unit-charge, cp-cascode-charge and pump-output-charge.

The shorter pulse ends leave the common-mode loop slower, settling in 0.11 to 0.27 us where it took
0.03 to 0.10 us, and the enable departure is 10 to 13 mV against 2 to 7 mV. At sscold the common
mode settles 14 mV above VCM.

Bench cp was run with this netlist at tt, ss and ff, its lock run alone at sscold, sfcold and
fshot, and bench pump at tt, ss and ff and with the eight mismatch samples at tt. Benches inlock,
model and lock were not run on it, and the figures of section 4.4 come from the previous netlist. Both
benches take more CPU time than they should (doc/failures/pump-bench-cpu.md and cp-bench-cpu.md).
