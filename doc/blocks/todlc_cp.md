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

The bias mirrors IBCP, which the bias block sinks from a composite diode of one source finger, a
switch replica and a cascode replica. An NMOS reference of the same form is fed from a cascoded
PMOS leg. The cascode gates VBPC and VBNC come from diodes fed by plain mirrors, so the bias cannot
rest with VBPC at VDD while IBCP is sunk. VBPC is set high enough that an idle PMOS switch node
rests above both outputs at tt, so its level at the next pulse does not follow Vd.

The common-mode loop lengthens the PMOS pulses against the NMOS ones, for both halves alike. In
each steering stage the end of a pulse is delayed in a starved inverter on a light node and then
buffered onto the gate lines, so the delay is not lost to charge sharing on the heavy lines. Both
paths have three stages and both starved inverters see a rising input at the pulse end. Each pulse
starts through a 4 um pull-up on the light node, which passes the inverter's trip point within about
60 ps at ss. The NMOS
path is starved from VSN, a diode that carries a fixed 10 uA. The PMOS path is starved from VSP,
which carries the common-mode control current. Each starved stage also has a fixed pull-down on VBN,
which bounds the longest stretch.

CPO and CPOB reach only the gates of two PMOS source followers. The follower outputs are averaged by
two 100 kOhm resistors, and a pair in weak inversion compares the average with a matched follower on
VCM. The followers keep their current at Vd = +-0.35 V, so the sensed level does not lean towards the
higher output. Six times the sense-side current, less five times the reference-side current, flows
in the VSP diode, which leaves 10 uA at balance as in the VSN diode. A common mode above VCM raises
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
| PMOS source | 24 / 1, low Vt, 6 fingers | 50 uA with about 0.35 V across it, long for matching |
| PMOS switch | 6 / 0.15, 2 fingers | about 50 mV drop with its body effect |
| PMOS cascode | 16 / 0.5, low Vt, 4 fingers | low saturation voltage with CPO at VCM + 0.2 V |
| NMOS sink | 8 / 1, 2 fingers | 50 uA, long for matching |
| NMOS switch | 1 / 0.15 | gate at VDD |
| NMOS cascode | 4 / 0.5, low Vt, 2 fingers | headroom with CPO at VCM - 0.2 V |
| VBPC diode | 4 / 1, low Vt | idle switch nodes above the outputs at tt, about 0.27 V across the PMOS sources at ss |
| Starved devices | 8 / 0.5, 2 fingers | four times the VSP and VSN diodes (2 / 0.5) |
| Pulse-start pull-ups | 4 / 0.15, 2 fingers | a 1 um pull-up lost the whole 250 ps pulse at ss |
| Stretch floor | 3.2 / 1 on VBN | 20 uA, bounds the longest PMOS stretch |
| Sense followers | three of 8 / 0.5, low Vt, own wells | weak inversion, 8 uA each from the IBCP line |
| Averaging resistors | two res_high_po 0.35 / 108 | 100 kOhm, 1.75 uA at Vd = 0.35 V |
| Sense pair | two of 16 / 0.5, 4 fingers | weak inversion for gain, 20 uA tail |
| VSP mirror | 12 / 0.5, low Vt, 6 fingers | six times the sense side |
| VSP sink | 10 / 1, 5 fingers, on a 2 / 1 diode fed by a 2 / 0.5 copy of the reference side | five times the reference side, gain 2.75 times that of a fixed sink |
| Enable gates | NAND, two nfets of 1.3 / 0.15 in series | mid-supply trip, as the 0.65 / 1.3 inverter |
| Cascode gate pass gates | nfet 0.5 / 0.15 with pfet 1 / 0.15, pull-offs 0.5 / 0.15 | as the source gate pass gates, static |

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
held run holds the outputs at Vd = +0.35 V, pulses both paths for ten cycles and integrates the
output currents over each cycle, then UP alone and DN alone for one chop period each. The residue is
the differential charge left over a chop period, in percent of the single-path charge. The lock run
loads the outputs with todlc_lf (PRESET low), starts the common mode 50 mV above VCM and runs 48
reference cycles with KLU, device bypass and a 50 ps step cap. The settling time is taken from the
first pulse to the last time the common mode lies more than 20 mV from VCM. Common-mode error,
drift, stretch and power are taken over the last chop period. The enable run starts from the outputs
at VCM on todlc_lf with EN low and both paths pulsing in every cycle, raises EN 1 ns before the
third pulse and takes the largest departure of the common mode from VCM over the ten cycles that
follow.

The figures of the present netlist are listed below. The CPU minutes were taken with other runs
beside the bench.

| Figure | tt | ss | ff | Meaning |
|--------|----|----|----|---------|
| cp.icp_ua        | 201.5 | 202.4 | 201.3 | up current at code 3, outputs at VCM |
| cp.icp_dev_pct   | 1.14  | 1.61  | 0.99  | largest change of any output current over VCM +- 0.2 V |
| cp.mismatch_pct  | 1.60  | 2.51  | 1.48  | up-to-down charge difference at Vd = +0.35 V, worst chop phase |
| cp.residue_pct   | 1.60  | 2.50  | 1.48  | the same difference averaged over a chop period |
| cp.cm_error_mv   | 2.5   | 5.5   | 0.66  | common mode minus VCM, magnitude, last chop period |
| cp.cm_drift_mv   | 0.05  | 0.03  | 0.002 | change of the common mode over the last chop period |
| cp.cm_settle_us  | 0.039 | 0.052 | 0.026 | time to stay within 20 mV of VCM from a 50 mV offset |
| cp.stretch_ps    | 322   | 310   | 335   | PMOS switch pulse beyond the UP pulse |
| cp.power_mw      | 1.66  | 1.57  | 1.77  | block supply power in lock |
| cp.enable_cm_mv  | 4.4   | 6.8   | 2.4   | largest common-mode departure in ten cycles after the enable |
| cp.cpu_min       | 2.64  | 2.88  | 4.34  | CPU time of the bench, on a loaded machine |

The NMOS switch pulse ends 254 ps after the UP pulse at tt, 289 ps after it at ss and 231 ps after
it at ff. The enable gates after the starved nodes lengthened both pulse ends by about 35 to 45 ps.
On the netlist whose EN switched the unit sources, the enable run at ss gave 45.3 mV.

With live cascodes in the disabled units and a 2 / 1 um VBPC diode the same bench gave a current
change of 0.60, 1.32 and 0.45 % and a charge difference of 2.59, 9.30 and 1.23 % at tt, ss and ff.

The same bench at the four crossings (`TODLC_CORNER=sscold python3 benches/cp.py`, and so on)
gives the figures below with the present netlist.

| Figure | sscold | ssrlow | ffhot | ffrhigh |
|--------|--------|--------|-------|---------|
| cp.icp_dev_pct   | 1.29  | 1.61  | 1.83  | 0.99  |
| cp.mismatch_pct  | 1.80  | 2.51  | 2.97  | 1.48  |
| cp.cm_error_mv   | 11.3  | 5.8   | 2.4   | 0.83  |
| cp.cm_settle_us  | 0.103 | 0.046 | 0.045 | 0.033 |
| cp.enable_cm_mv  | 15.5  | 7.4   | 5.8   | 1.9   |
| cp.stretch_ps    | 293   | 304   | 288   | 336   |
| cp.power_mw      | 1.55  | 1.57  | 1.62  | 1.77  |
| cp.cpu_min       | 2.50  | 3.22  | 1.90  | 4.76  |

On the earlier netlist the current change was 0.60, 1.32, 1.68 and 0.45 % and the charge
difference 1.16, 9.30, 12.14 and 1.23 % at the same crossings.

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
estimate plus 3 ps for one chop period, measured right after the step. A lock point is done once a
fine pair brackets zero, and at most four fine runs are made. The search steps the offset of the
sources. The detector's input chopper loads REF and DIV unevenly, so the static phase error is the
offset at the pins, interpolated within the fine bracket, in magnitude and with no trim.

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

The figures of the present netlist are listed below, from
`signoff sim signoff/todlc.toml pump --corner CORNER --samples 0 -j 1` (schematic). The CPU minutes
were taken with other runs beside the bench.

| Figure | tt | ss | ff | Meaning |
|--------|----|----|----|---------|
| pump.spe_low_ps      | 7.32   | 11.83 | 0.23  | static phase error, lock point -0.35 V |
| pump.spe_mid_ps      | 0.09   | 0.21  | 0.05  | static phase error, lock point 0 V |
| pump.spe_high_ps     | 7.07   | 11.40 | 0.24  | static phase error, lock point +0.35 V |
| pump.spur_ref_dbc    | -67.9  | -60.5 | -66.2 | reference spur, both ports |
| pump.spur_half_dbc   | -85.9  | -81.0 | -73.8 | spur at half the reference, both ports |
| pump.port_gain_mhz_v | 362    | 370   | 407   | largest port gain, band 15 |
| pump.cpu_min         | 2.18   | 2.26  | 3.31  | CPU time of the bench |

The CPU time moves by about 20 % with the load. Run beside the earlier netlist at the same time,
the tt run took 2.66 and 2.78 CPU minutes in two trials, against 2.18 and 2.30 for the earlier
netlist, for the same number of time points within 0.3 %. The present netlist therefore costs about
21 % more a time point. At ff the earlier netlist took 3.46 CPU minutes, with one fine run more,
and in the sign-off run of commit 46dc6d9 it took 3.29.

The eight mismatch samples at tt (`signoff sim signoff/todlc.toml pump --corner tt --samples 8
-j 2`) gave the static phase errors below. Each sample took 2.6 to 3.7 CPU minutes with two runs at
once. The draws follow the netlist's device order, so the pass gates added to the unit cells give
new samples.

| Sample | -0.35 V (ps) | 0 V (ps) | +0.35 V (ps) | Reference spur (dBc) | Half spur (dBc) |
|--------|--------------|----------|--------------|----------------------|-----------------|
| 1      | 6.88         | 0.55     | 7.93         | -69.6                | -62.0           |
| 2      | 6.99         | 0.24     | 7.53         | -66.9                | -61.2           |
| 3      | 8.07         | 1.06     | 6.12         | -66.9                | -78.4           |
| 4      | 6.39         | 0.75     | 7.67         | -68.8                | -73.6           |
| 5      | 5.94         | 1.64     | 9.28         | -68.3                | -58.0           |
| 6      | 8.72         | 1.52     | 5.53         | -64.2                | -69.3           |
| 7      | 7.27         | 0.05     | 7.21         | -63.7                | -64.3           |
| 8      | 9.62         | 2.41     | 4.76         | -68.7                | -67.2           |

The earlier netlist, whose disabled units kept live cascodes and whose VBPC diode was 2 / 1 um, gave
13.28, 38.27 and 0.23 ps at the -0.35 V point at tt, ss and ff in the sign-off run of commit
46dc6d9, and 12.2 to 17.3 ps over its eight samples. The change is set out in
doc/failures/cp-disabled-unit-charge.md.

The figure at ff is sensitive to changes that leave the pump's charge alone. A netlist that passed
the cascode gate lines through single devices in place of the pass gates gave 0.23, 0.02 and
5.38 ps at ff, although its held charges at ff agreed with those of the present netlist within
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

The figures of the present netlist are listed below
(`signoff sim signoff/todlc.toml inlock --corner CORNER`, schematic).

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

The static phase error meets the specification's limit at tt, ss and ff and over the eight
mismatch samples, but it still follows Vd, by about 7 ps at tt and 12 ps at ss at the outer lock
points. A metered copy of the held run of bench cp at tt shows what is left. An idle switch node
now rests above both outputs, so its level at the next pulse no longer follows Vd. The on-state
level of the switch drain still moves by about 12 mV over the lock window, through the cascode's
finite gain. It raises the source current into the lower output by about 0.8 % and shifts the
share of the current between the output switch and the dump switch while both conduct at the end
of a pulse. At ss the idle node of the higher output still rests at that output's level, 10 mV
below it. The attempts on this error are recorded in doc/failures: cp-cmfb-gain, cp-cascode-rest,
cp-output-switches and cp-disabled-unit-charge, the last of which found and removed the charge
carried by the disabled units.

The higher VBPC leaves less headroom across the PMOS sources. The largest change of an output
current over VCM +- 0.2 V is 1.61 % at ss and 1.83 % at the ffhot crossing, against 2 %.

The earlier closed-loop bench gave about 20 ps at the outer lock points at ss. Its runs had not
settled in 1 us, and at ss the PMOS switches then closed late or not at all, because the
pulse-start pull-ups were too weak (doc/failures/cp-pulse-start.md).

With the present netlist the correction sign of the whole loop is met at tt, ss and ff
(section 4.4). The earlier misses at ss and ff are set out in doc/failures/inlock-sampled-vd.md.

Bench cp was run with this netlist at tt, ss, ff and the four crossings, bench pump at tt, ss and
ff and with the eight mismatch samples at tt, bench inlock at tt, ss and ff, and bench model at ss.
Bench model at tt and bench lock were not run on it. Bench model at tt ran on the netlist with
single pass devices on the cascode gate lines, which differs only in those static devices. Codes
other than 3 were checked only in the DC sweep of the model bench's pump deck (`measure_pump` of
benches/model.py run alone at each corner), which gave 50.3, 40.4 and 62.6 uA a unit at tt, ss and
ff with todlc_bias in place on the earlier netlist, the same for UP and DN and for every code from
0 to 7.
