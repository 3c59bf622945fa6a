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
carry charge from the higher output to the dump and from the dump to the lower one at every edge.
EN acts in the steering alone. The gate after each starved node is a NAND with EN, so with EN low
both paths stay on the dump while the enabled units keep running into it. The enable therefore
moves no source or sink gate, and neither the bias lines nor the common mode step when the pump
starts.

The bias mirrors IBCP, which the bias block sinks from a composite diode of half a unit source, a
switch replica and a cascode replica. An NMOS reference of the same form is fed from a cascoded
PMOS leg. The cascode gates VBPC and VBNC come from diodes fed by plain mirrors, so the bias cannot
rest with VBPC at VDD while IBCP is sunk. The sizes and the two cascode gate levels are set so that
every source and sink stays saturated at ss (1.71 V, 125 C) with each output anywhere in
VCM +- 0.2 V. The headroom there is 0.655 V on each side. At the lock points the PMOS source has
0.24 V across it against a saturation voltage of 0.17 V, and the NMOS sink 0.26 V against 0.16 V.
The cascodes, their replicas and the VBPC diode are regular-Vt devices. At the same size such a
cascode has about four times the gain of a low-Vt one, so the node between the switch and the
cascode follows the output little, and the charge of a pulse depends little on the output it goes
to (doc/failures/cp-pump-offset.md). The wide PMOS sources leave the cascodes enough headroom that
an idle PMOS cascode node rests above both outputs at every corner, at ss 0.05 to 0.09 V above the
higher output.

The NMOS cascodes are narrow (8 / 0.5 um) so that the idle node between each switch and its
cascode holds little charge. While EN is low the output branches do not switch, and such a node
creeps up through its cascode in weak inversion, well past the level at which it rests between
pulses in lock. The first pulse into each branch after the enable must pull it back down, and that
charge comes from the node instead of the output. With 32 / 0.5 um cascodes the first two pulses
lifted the common mode by 6.5 mV at ff (doc/failures/cp-enable-idle-charge.md).

The common-mode loop lengthens the PMOS pulses against the NMOS ones, for both halves alike. In each
steering stage the end of a pulse is delayed in a starved inverter on a light node and then buffered
onto the gate lines, so the delay is not lost to charge sharing on the heavy lines. Both paths have
three stages and both starved inverters see a rising input at the pulse end. Each pulse starts
through a 4 um pull-up on the light node, which passes the inverter's trip point within about 60 ps
at ss. The NMOS path is starved from VSN, a 1 / 0.5 um diode that carries a fixed 18 uA, and its
starved devices carry eight times that current. The PMOS path is starved from VSP, a 0.5 / 0.5 um
diode that carries the common-mode control current, and its starved devices carry sixteen times
that current. Each starved stage also has a fixed 20 uA pull-down on VBN, which bounds the longest
stretch. The PMOS path cannot end its pulse much less than 60 to 80 ps after the detector pulse,
because the gates after the starved node keep their own delays. That sets the NMOS end, which is
therefore as early as the common-mode loop allows (doc/failures/cp-stretch-range.md).

CPO and CPOB reach only the gates of two PMOS source followers. The follower outputs are averaged by
two 100 kOhm resistors, and a pair in weak inversion with a 60 uA tail compares the average with a
matched follower on VCM. The followers keep their current at Vd = +-0.35 V, so the sensed level does
not lean towards the higher output. Ten times the sense-side current, less 8.93 times the
reference-side current, flows in the VSP diode, which leaves about 32 uA at balance. A common mode
above VCM raises VSP and shortens the PMOS pulses, and the error integrates on the filter's
common-mode capacitors. The loop puts no static current on the outputs. With both outputs held off
VCM and both paths pulsing, one cycle removes 0.31 of a common-mode error at ss and 0.49 at ff on
11.6 pF of common-mode capacitance, so an error settles within a few reference cycles.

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
| PMOS source | 96 / 1, low Vt, 8 fingers | 0.17 V saturation voltage at ss, about 70 mV to spare there, wide so that the cascode keeps its headroom, long for matching |
| PMOS switch | 6 / 0.15, 2 fingers | about 45 mV drop with its body effect |
| PMOS cascode | 32 / 0.5, regular Vt, 8 fingers | four times the gain of a low-Vt cascode, so the pulse charge follows the output little; 210 mV to spare at the outer lock points at ss; wider cascodes held too much charge on the idle node (doc/failures/cp-cascode-charge.md) |
| NMOS sink | 24 / 1, 6 fingers | 0.16 V saturation voltage at ss, long for matching |
| NMOS switch | 3 / 0.15, 2 fingers | 30 mV drop with the gate at VDD |
| NMOS cascode | 8 / 0.5, regular Vt, 4 fingers | little charge on the idle node, so the first pulses after the enable move the common mode little; regular Vt as the PMOS cascodes; 197 mV to spare at the outer lock points at ss |
| VBPC diode | 5 / 1, regular Vt | about 0.24 V across the PMOS sources at ss with the regular-Vt cascodes |
| VBNC diode | 2.5 / 2.5 | about 0.26 V across the NMOS sinks at ss with the narrow regular-Vt cascodes |
| Starved devices | 8 / 0.5, 2 fingers | sixteen times the VSP diode (0.5 / 0.5), eight times the VSN diode (1 / 0.5) |
| VSN leg | 34 / 1, low Vt, on IBCP | 18 uA, the fixed NMOS pulse end, late enough that the PMOS stretch keeps its range at ss |
| Pulse-start pull-ups | 4 / 0.15, 2 fingers | a 1 um pull-up lost the whole 250 ps pulse at ss |
| Stretch floor | 9.6 / 1 on VBN | 20 uA, bounds the longest PMOS stretch |
| NMOS line NOR | series PMOS of 8 / 0.15, NMOS of 1 / 0.15 | lifts the eight 3 um switch gates early where the PMOS is slow (fs, ss) |
| Sense followers | three of 16 / 1 current legs, 8 / 0.5 low Vt followers in own wells | weak inversion, 8 uA each from the IBCP line |
| Averaging resistors | two res_high_po 0.35 / 108 | 100 kOhm, 1.75 uA at Vd = 0.35 V |
| Sense pair | two of 16 / 0.5, 4 fingers, 60 uA tail (28.8 / 1) | weak inversion for gain |
| Sense loads | 6 / 0.5, low Vt, 3 fingers, and a 6 / 0.5 copy into a 6 / 1 diode | 30 uA each |
| VSP mirror | 60 / 0.5, low Vt, 30 fingers | ten times the sense side |
| VSP sink | 53.6 / 1, 26 fingers | 8.93 times the reference side, about 32 uA in the VSP diode at balance |
| Enable gates | NAND, two nfets of 1.3 / 0.15 in series | mid-supply trip, as the 0.65 / 1.3 inverter |
| Cascode gate pass gates | nfet 0.5 / 0.15 with pfet 1 / 0.15, pull-offs 0.5 / 0.15 | as the source gate pass gates, static |

Every IBCP and VBN mirror keeps its ratio to the reference, which is half a unit (48 / 1 for the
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
follow. It is solved with KLU and a 50 ps step cap but without device bypass, and the bench stops
when the common mode leaves VCM by more than 1 mV before the enable. Under device bypass the start
from the operating point ran away on some netlists, by 0.3 V with EN still low
(doc/failures/cp-bench-enable-bypass.md).

The figures of the present netlist (commit 08cff18) are listed below, from
`TODLC_CORNER=CORNER python3 benches/cp.py` (schematic), beside those of the netlist of commit
5b9c04d, which had low-Vt cascodes, 72 / 1 um PMOS sources and 21 uA in the VSN diode. The CPU
minutes were taken with other runs beside the bench, at a load of about 7 on the machine's 8 cores.

| Figure | tt | ss | ff | tt, 5b9c04d | ss, 5b9c04d | ff, 5b9c04d | Meaning |
|--------|----|----|----|-------------|-------------|-------------|---------|
| cp.icp_ua          | 200.5 | 200.8 | 200.3 | 201.3 | 202.4 | 201.1 | up current at code 3, outputs at VCM |
| cp.icp_dev_pct     | 0.15  | 0.16  | 0.14  | 0.43  | 0.53  | 0.40  | largest change of any output current over VCM +- 0.2 V |
| cp.sat_margin_mv   | 63    | 69    | 60    | 90    | 78    | 100   | least VDS - VDsat of the sources and sinks over the three lock points |
| cp.mismatch_pct    | 0.78  | 1.01  | 0.77  | 2.04  | 2.42  | 2.04  | up-to-down charge difference at Vd = +0.35 V, worst chop phase |
| cp.residue_pct     | 0.78  | 1.00  | 0.77  | 2.04  | 2.40  | 2.04  | the same difference averaged over a chop period |
| cp.offset_ps       | 5.69  | 7.41  | 5.39  |       |       |       | net charge of a chop period over the current, Vd = +-0.35 V |
| cp.cm_error_mv     | 0.89  | 3.07  | 0.08  | 0.03  | 2.09  | 0.34  | common mode minus VCM, magnitude, last chop period |
| cp.cm_drift_mv     | 0.02  | 0.01  | 0.03  | 0.02  | 0.03  | 0.07  | change of the common mode over the last chop period |
| cp.cm_settle_us    | 0.071 | 0.065 | 0.045 | 0.058 | 0.065 | 0.039 | time to stay within 20 mV of VCM from a 50 mV offset |
| cp.stretch_ps      | 150   | 110   | 167   | 156   | 116   | 162   | PMOS switch pulse beyond the UP pulse |
| cp.power_mw        | 2.31  | 2.18  | 2.47  | 2.31  | 2.19  | 2.46  | block supply power in lock |
| cp.enable_cm_mv    | 6.70  | 4.81  | 9.04  | 2.83  | 3.52  | 2.18  | largest common-mode departure in ten cycles after the enable |
| cp.cpu_min         | 1.89  | 2.19  | 2.32  | 1.47  | 1.24  | 1.88  | CPU time of the bench |

The least saturation margin lies at the PMOS source that steers into the higher output, at each
outer lock point and every corner. The margins at each lock point are listed below, from the same
runs.

| Lock point | tt (mV) | ss (mV) | ff (mV) |
|------------|---------|---------|---------|
| Vd = -0.35 V | 63.4 | 68.6 | 59.6 |
| Vd = 0       | 64.8 | 70.4 | 60.8 |
| Vd = +0.35 V | 63.4 | 68.6 | 59.6 |

In the same saturation runs the NMOS sinks keep 93, 101 and 83 mV at tt, ss and ff at the outer
lock points. An operating point of the same half cells at ss, with UP held high and the outputs
at the lock points, gives 211 mV for the conducting PMOS cascode at the higher output and 197 mV
for the NMOS cascode at the lower output.

The pulse ends are listed below, from the same runs, beside those of two earlier netlists
(datasheet figures). The on-time in lock, the longer of the two pulse ends past the detector
pulse, is 209 ps at tt, 240 ps at ss and 180 ps at ff, against 198, 222 and 162 ps at commit
5b9c04d, because the NMOS pulses now end later so that the PMOS stretch keeps its range.

| Pulse end past UP (ps) | tt | ss | ff |
|------------------------|----|----|----|
| PMOS, commit 7f5d267   | 322 | 310 | 335 |
| NMOS, commit 7f5d267   | 254 | 289 | 231 |
| PMOS, commit 5b9c04d   | 156 | 116 | 162 |
| NMOS, commit 5b9c04d   | 198 | 222 | 161 |
| PMOS, present netlist  | 150 | 110 | 167 |
| NMOS, present netlist  | 209 | 240 | 180 |

The enable departure has grown. In the ff enable run the common mode falls by about 4 mV over the
first three cycles after the enable, and in every later cycle it still swings from about -4.8 to
+2.2 mV within the cycle, with each cycle's mean within 0.4 mV of VCM. A likely cause is the tail
of the regular-Vt PMOS cascode nodes, which deliver about 2 fC of each pulse's charge after the
pulse (metered held runs at tt and ss), where the NMOS charge arrives within the pulse. Neither
part has been reduced yet.

A scratch run that holds both outputs 4 mV above and then 4 mV below VCM, with both paths pulsing,
gives the common-mode charge per cycle against the offset. On the netlist of commit 5b9c04d and
11.6 pF of common-mode capacitance one cycle removed 0.40 of an error at tt, 0.31 at ss and 0.49
at ff, against 0.50 at ff for the netlist of commit 7f5d267 and 0.09 for the saturated netlist of
commit ba482e4. This run was not repeated on the present netlist.

Without device bypass and with the 50 ps step cap of the present bench, the enable run of the
netlist of commit 7f5d267 gives 2.29 mV at ff. The saturated netlist of commit ba482e4 gave 11.5 mV
at ff without device bypass and with a 20 ps step cap. The netlist of commit 7f5d267 gave a current
change of 1.14, 1.61 and 0.99 % and a charge difference of 1.60, 2.51 and 1.48 % at tt, ss and ff.

The same bench at the eight crossings (`TODLC_CORNER=sscold python3 benches/cp.py`, and so on,
commit 5b9c04d) gave the figures below. It has not been run at the crossings on the present netlist.

| Figure | sscold | ssrlow | ffhot | ffrhigh | sfhot | sfcold | fshot | fscold |
|--------|--------|--------|-------|---------|-------|--------|-------|--------|
| cp.icp_dev_pct     | 0.62  | 0.53  | 0.53  | 0.40  | 0.52  | 0.51  | 0.60  | 0.38  |
| cp.sat_margin_mv   | 61    | 78    | 101   | 100   | 83    | 81    | 96    | 100   |
| cp.mismatch_pct    | 1.48  | 2.41  | 3.07  | 2.05  | 2.38  | 1.43  | 3.19  | 1.96  |
| cp.cm_error_mv     | 1.97  | 2.50  | 2.06  | 0.13  | 0.20  | 1.62  | 7.36  | 0.78  |
| cp.cm_settle_us    | 0.020 | 0.059 | 0.077 | 0.052 | 0.077 | 0.045 | 0.141 | 0.052 |
| cp.enable_cm_mv    | 7.35  | 4.06  | 3.10  | 1.96  | 1.04  | 2.16  | 7.15  | 4.44  |
| cp.stretch_ps      | 122   | 113   | 121   | 161   | 134   | 163   | 87    | 160   |
| NMOS pulse end past UP (ps) | 148 | 217 | 202 | 164 | 191 | 147 | 239 | 200 |
| cp.power_mw        | 2.12  | 2.18  | 2.30  | 2.47  | 2.18  | 2.43  | 2.37  | 2.47  |
| cp.cpu_min         | 1.46  | 1.19  | 1.24  | 1.59  | 1.27  | 1.69  | 1.32  | 1.39  |

The netlist of commit 7f5d267 gave an enable departure of 15.5, 7.4, 5.8 and 1.9 mV and a common-mode error of
11.3, 5.8, 2.4 and 0.83 mV at sscold, ssrlow, ffhot and ffrhigh (datasheet of commit 7f5d267, from
the bench with the enable run under device bypass).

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

The spur rows hold at ss alone, so the port gains and the ripple fit run only in a run at ss, or
at any corner with TODLC_PUMP_SPURS=1 set. Elsewhere, in the mismatch samples too, the bench prints
the static phase errors and its CPU time, and saves the 0.3 CPU minutes of the port gains. The
cycles are the same at every corner (doc/failures/pump-bench-cpu.md). The spur figures at tt and ff
in the table below come from the bench as it was before, when it measured the spurs at every corner.

The figures of the present netlist (commit 08cff18) at tt and ss are listed below, from
`TODLC_CORNER=CORNER python3 benches/pump.py` (schematic), beside those of the netlist of commit
5b9c04d. The present netlist has not been run at ff on this bench, and its spurs are measured at
ss alone. The CPU minutes were taken at a load of about 7 on the machine's 8 cores.

| Figure | tt | ss | tt, 5b9c04d | ss, 5b9c04d | ff, 5b9c04d | Meaning |
|--------|----|----|-------------|-------------|-------------|---------|
| pump.spe_low_ps      | 2.54  | 4.22  | 6.38  | 9.89  | 4.90  | static phase error, lock point -0.35 V |
| pump.spe_mid_ps      | 0.01  | 0.14  | 0.10  | 0.32  | 0.01  | static phase error, lock point 0 V |
| pump.spe_high_ps     | 2.52  | 3.87  | 6.27  | 9.26  | 4.81  | static phase error, lock point +0.35 V |
| pump.spur_ref_dbc    |       | -55.6 | -78.2 | -72.5 | -72.1 | reference spur, both ports |
| pump.spur_half_dbc   |       | -79.6 | -91.3 | -96.0 | -85.9 | spur at half the reference, both ports |
| pump.port_gain_mhz_v |       | 405   | 362   | 370   | 407   | largest port gain, band 15 |
| pump.cpu_min         | 1.55  | 1.70  | 2.07  | 1.90  | 2.26  | CPU time of the bench |

The error at the outer lock points fell from about 6.3 to 2.5 ps at tt and from about 9.6 to
4.0 ps at ss. The reference spur at ss rose by 17 dB and is 10.6 dB inside the limit of -45 dBc.
Part of that rise may come from the oscillator gain, which is 405 MHz/V in this run against
370 MHz/V in the run of commit 5b9c04d, about 0.8 dB. The rest follows the pump's own ripple,
which has not been split further. The netlist of commit 7f5d267 gave 7.05, 11.56 and 5.08 ps at
the -0.35 V point at tt, ss and ff with spurs of -60.6 and -80.5 dBc at ss, and the saturated
netlist of commit ba482e4 gave 7.01, 10.30 and 0.37 ps (datasheet figures of those commits).

Two mismatch samples at tt (`signoff sim signoff/todlc.toml pump --corner tt --samples 2 -j 2`,
schematic, commit 5b9c04d) gave the figures below. They were not repeated on the present
netlist. The call does not take a single sample. Its nominal run gave the figures of commit
5b9c04d in the table above, and each sample took 2.1 to 2.4 CPU minutes.

| Sample | -0.35 V (ps) | 0 V (ps) | +0.35 V (ps) | Reference spur (dBc) | Half spur (dBc) |
|--------|--------------|----------|--------------|----------------------|-----------------|
| 1      | 0.28         | 0.58     | 7.16         | -70.8                | -67.9           |
| 2      | 1.76         | 1.07     | 1.09         | -75.0                | -59.2           |

The draws follow the netlist's device order, so these samples are not those of the eight-sample
runs recorded for earlier netlists. As there, the output-dependent charge changes from sample to
sample, and one outer lock point can fall far below the nominal figure while the other stays near
it.

The figure at ff is sensitive to changes that leave the pump's charge alone. A netlist that passed
the cascode gate lines through single devices in place of the pass gates gave 0.23, 0.02 and
5.38 ps at ff, although its held charges at ff agreed with those of the netlist with pass gates
within 0.2 %. The wider chopper gates of the detector once moved the ff figure by the same 5 ps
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
placed edge. The filter's outputs and both plates of C1 are held at the lock point until the
enable, and the wide switches on C1's plates put about 0.11 V of common mode on them when they open.
The common-mode loop must remove that as well as the pump's own departure, because the two varactor
groups tune with unequal gains on the common mode.

The figures of the netlist of commit 5b9c04d are listed below, from
`TODLC_CORNER=CORNER python3 benches/inlock.py` (schematic), beside the correction figures of the
netlist of commit 7f5d267 (datasheet figures). This bench has not been run on the present netlist,
whose enable departure in bench cp is larger (section 4.1).

| Figure | tt | ss | ff |
|--------|----|----|----|
| inlock.count_min and count_max | 32 | 32 | 32 |
| inlock.sign_ok | 1 | 1 | 1 |
| inlock.step_min_uv, least change of Vd in a judged cycle | +767 | +289 | +460 |
| inlock.step_min_uv, earlier netlist | +416 | +411 | +274 |
| inlock.c1_step_min_uv, least change of C1's voltage in a judged cycle | +79 | +42 | +135 |
| inlock.error_first_ps and error_last_ps | 99.9, 82.2 | 99.9, 66.8 | 100.2, 79.9 |
| inlock.freq_error_ppm, before the enable | -12.5 | +28.0 | +23.1 |
| inlock.power_mw | 25.1 | 22.4 | 28.3 |
| inlock.cpu_min, on a loaded machine | 4.52 | 4.39 | 4.23 |

The saturated netlist of commit ba482e4 missed the correction sign at ff in the same bench (least
step -80.8 uV, doc/failures/cp-saturated-pump-inlock.md).

## 5 Limits of these results

Every source and sink stays saturated at the lock points at tt, ss and ff, with at least 60 mV to
spare (at ff), and the largest change of an output current over VCM +- 0.2 V is 0.16 % at ss. The
crossings have not been run on the present netlist, and sscold kept the least margin on the
netlist of commit 5b9c04d (61 mV against 78 mV at ss), so its margin is likely below the 69 mV
of ss now. The static phase error at the outer lock points is about 2.5 ps at tt and 4.2 ps at ss,
so the stretch row of 5 ps is met there in the pump bench. The ff corner has not been run. A metered copy of
the held run of bench cp on the netlist of commit 46d21da showed that, in one half of unit 0 over a
chop period, the PMOS path put 0.63 fC less into the higher output and the NMOS path drew 0.18 fC
more from it, at tt. With the regular-Vt cascodes each part is about 0.18 fC at ss. The attempts on this error are recorded in doc/failures:
cp-cmfb-gain, cp-cascode-rest, cp-output-switches, cp-disabled-unit-charge, cp-cascode-charge,
pump-output-charge and cp-pump-offset. The on-time in lock is set by the NMOS pulse end, 209 ps past
the detector pulse at tt, on top of the detector's own reset pulse.

The same output-dependent charge sets the offset of the pump alone, which signoff/cp.toml holds to
15 ps in its row pump_offset. With equal 250 ps pulses and the outputs held, the cp bench
(`TODLC_CORNER=CORNER python3 benches/cp.py`, commit 08cff18, schematic) gives the net charge of
one chop period over the pump current as 5.69, 7.41 and 5.39 ps at tt, ss and ff at
Vd = +-0.35 V, and under 0.01 ps at Vd = 0, against 15.8, 18.5 and 15.3 ps before. The row is met
on the schematic. The pump is not drawn, so the row on the extracted pump stays in signoff/pending
(doc/failures/cp-pump-offset.md).

The static common mode lies 3.1 mV above VCM at ss, where the loop's balance current is furthest
from the one the stretch needs. The common-mode loop's correction per cycle has not been measured on
the present netlist.

The enable departure is 6.7, 4.8 and 9.0 mV at tt, ss and ff, against 2.8, 3.5 and 2.2 mV on the
netlist of commit 5b9c04d, and most of it is a swing of the common mode within each cycle that stays
in lock (section 4.1). The reference spur at ss is -55.6 dBc, 17 dB above its figure on that
netlist and 10.6 dB inside the limit.

At fshot the PMOS pulse of the netlist of commit 5b9c04d ended 87 ps after the UP pulse, near the
shortest that its gates allow, and the common mode settled 7.4 mV above VCM. That crossing is the
nearest to the end of the stretch range. The present netlist ends its PMOS pulses 6 ps earlier at
ss than that netlist did, so fshot may now sit closer to that end.

Bench cp was run with the present netlist at tt, ss and ff, and bench pump at tt and ss. The
crossings of bench cp, bench pump at ff and with mismatch samples, and benches inlock, model and
lock were not run on it.
