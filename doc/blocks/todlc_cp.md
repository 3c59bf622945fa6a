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
current into either output. EN acts in the steering alone. The gate after each starved node is a
NAND with EN, so with EN low both paths stay on the dump while the enabled units keep running into
it. The enable therefore moves no source or sink gate, and neither the bias lines nor the common
mode step when the pump starts.

The bias mirrors IBCP, which the bias block sinks from a composite diode of one source finger, a
switch replica and a cascode replica. An NMOS reference of the same form is fed from a cascoded
PMOS leg. The cascode gates VBPC and VBNC come from diodes fed by plain mirrors, so the bias cannot
rest with VBPC at VDD while IBCP is sunk.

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
| VBPC diode | 2 / 1, low Vt | leaves about 0.35 V across the PMOS sources |
| Starved devices | 8 / 0.5, 2 fingers | four times the VSP and VSN diodes (2 / 0.5) |
| Pulse-start pull-ups | 4 / 0.15, 2 fingers | a 1 um pull-up lost the whole 250 ps pulse at ss |
| Stretch floor | 3.2 / 1 on VBN | 20 uA, bounds the longest PMOS stretch |
| Sense followers | three of 8 / 0.5, low Vt, own wells | weak inversion, 8 uA each from the IBCP line |
| Averaging resistors | two res_high_po 0.35 / 108 | 100 kOhm, 1.75 uA at Vd = 0.35 V |
| Sense pair | two of 16 / 0.5, 4 fingers | weak inversion for gain, 20 uA tail |
| VSP mirror | 12 / 0.5, low Vt, 6 fingers | six times the sense side |
| VSP sink | 10 / 1, 5 fingers, on a 2 / 1 diode fed by a 2 / 0.5 copy of the reference side | five times the reference side, gain 2.75 times that of a fixed sink |
| Enable gates | NAND, two nfets of 1.3 / 0.15 in series | mid-supply trip, as the 0.65 / 1.3 inverter |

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

The figures of the present netlist are listed below.

| Figure | tt | ss | ff | Meaning |
|--------|----|----|----|---------|
| cp.icp_ua        | 200.9 | 202.2 | 200.4 | up current at code 3, outputs at VCM |
| cp.icp_dev_pct   | 0.60  | 1.32  | 0.45  | largest change of any output current over VCM +- 0.2 V |
| cp.mismatch_pct  | 2.59  | 9.30  | 1.23  | up-to-down charge difference at Vd = +0.35 V, worst chop phase |
| cp.residue_pct   | 2.59  | 9.30  | 1.23  | the same difference averaged over a chop period |
| cp.cm_error_mv   | 3.3   | 7.3   | 0.03  | common mode minus VCM, magnitude, last chop period |
| cp.cm_drift_mv   | 0.04  | 0.04  | 0.11  | change of the common mode over the last chop period |
| cp.cm_settle_us  | 0.039 | 0.065 | 0.026 | time to stay within 20 mV of VCM from a 50 mV offset |
| cp.stretch_ps    | 306   | 284   | 330   | PMOS switch pulse beyond the UP pulse |
| cp.power_mw      | 1.61  | 1.53  | 1.72  | block supply power in lock |
| cp.enable_cm_mv  | 5.7   | 8.9   | 2.1   | largest common-mode departure in ten cycles after the enable |
| cp.cpu_min       | 2.00  | 2.01  | 4.62  | CPU time of the bench, on a loaded machine |

The NMOS switch pulse ends 269 ps after the UP pulse at tt, 303 ps after it at ss and 247 ps after
it at ff. The enable gates after the starved nodes lengthened both pulse ends by about 35 to 45 ps.
On the earlier netlist, whose EN switched the unit sources, the enable run at ss gave 45.3 mV.

The same bench at the four crossings (`TODLC_CORNER=sscold python3 benches/cp.py`, and so on)
gives the figures below.

| Figure | sscold | ssrlow | ffhot | ffrhigh |
|--------|--------|--------|-------|---------|
| cp.icp_dev_pct   | 0.60  | 1.32  | 1.68  | 0.45  |
| cp.mismatch_pct  | 1.16  | 9.30  | 12.14 | 1.23  |
| cp.cm_error_mv   | 12.5  | 8.0   | 5.9   | 0.09  |
| cp.cm_settle_us  | 0.135 | 0.058 | 0.052 | 0.008 |
| cp.enable_cm_mv  | 17.1  | 9.8   | 5.2   | 2.0   |
| cp.stretch_ps    | 265   | 275   | 258   | 330   |
| cp.power_mw      | 1.50  | 1.53  | 1.59  | 1.72  |
| cp.cpu_min       | 3.30  | 1.85  | 2.94  | 3.99  |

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

The figures below are from the sign-off run of commit 46dc6d9 (`make test`, schematic), with the
pump's enable in the steering, the detector's wide chopper gates and the oscillator's
band-switched groups. The CPU minutes were taken with eight benches running at once.

| Figure | tt | ss | ff | Meaning |
|--------|----|----|----|---------|
| pump.spe_low_ps      | 13.28  | 38.27 | 0.23  | static phase error, lock point -0.35 V |
| pump.spe_mid_ps      | 0.09   | 0.12  | 0.00  | static phase error, lock point 0 V |
| pump.spe_high_ps     | 12.93  | 37.45 | 0.21  | static phase error, lock point +0.35 V |
| pump.spur_ref_dbc    | -70.2  | -59.7 | -71.2 | reference spur, both ports |
| pump.spur_half_dbc   | -90.1  | -84.4 | -69.9 | spur at half the reference, both ports |
| pump.port_gain_mhz_v | 362    | 370   | 407   | largest port gain, band 15 |
| pump.cpu_min         | 2.22   | 2.17  | 3.29  | CPU time of the bench |

Before the pump's enable and the oscillator were changed (commit e57a21d,
`signoff sim signoff/todlc.toml pump --corner X --samples 0`, schematic) the same bench gave
12.80, 37.71 and 5.36 ps at the -0.35 V point at tt, ss and ff. That tt run took 1.8 CPU minutes
with fewer runs beside it and up to 3.1 with more.

At ss the earlier bench gave 42.9 ps, and the mended bench 38.4 ps on the detector before its
chopper gates were widened. At ff the outer lock points gave 0.22 ps before that change
(doc/failures/pfd-chopper-gate-mismatch.md).

In the sign-off run of commit 46dc6d9 the eight mismatch samples at tt gave static phase errors
of 12.2 to 17.3 ps, two of them over the limit. The pump's new gates change the order in which
the samples are drawn, so these are new samples. Before that change (commit e57a21d,
`signoff sim signoff/todlc.toml pump --corner tt -j 2`) they gave 12.40 to 15.29 ps, one of them
over the limit, spurs of -61.3 dBc or less at
the reference and -50.8 dBc or less at half of it, and 1.99 to 2.56 CPU minutes a run. Sample 5
misses, with both outer lock points raised, which is the pump's output-dependent charge rather
than an offset (doc/failures/pfd-chopper-gate-mismatch.md).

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
placed edge. With this netlist IBCP and VBN move by less than 1 mV over the enable at ss, and the
common mode of CPO and CPOB stays within 1.4 mV of VCM, where the earlier netlist let it rise to
48 mV. The differential voltage of C1 was read from a rerun of the bench's own deck with V(ZP) and
V(ZN) added to its .save line. The figures are listed below.

| Figure | tt | ss | ff |
|--------|----|----|----|
| inlock.count_min and count_max | 32 | 32 | 32 |
| inlock.sign_ok | 1 | 0 | 0 |
| inlock.step_min_uv, least change of Vd in a judged cycle | +762 | -1959 | -811 |
| change of V(ZP) - V(ZN) in a judged cycle, uV | +67 to +392 | +46 to +99 | +128 to +605 |
| phase error over the ten cycles, ps | 103 to 168 | 103 to 25 | 102 to 184 |
| inlock.cpu_min | 6.8 | 6.0 | 6.7 |

## 5 Limits of these results

The static phase error at ss is above the specification's limit at both outer lock points. The
per-cycle charges of the held run of bench cp at ss show where it comes from. With the outputs
held at Vd = +0.35 V, the four PMOS sources of one path put 117 fC into the lower output and
101 fC into the higher one in a cycle, and the NMOS sinks draw 101 fC from the higher output and
93 fC from the lower one. The
static currents differ by less than 2 % over the same range, so most of this is the charge of the
idle node between each switch and its cascode, which rests at its output's level and is carried
by the pulse to the cascode's working level. Three attempts on it are recorded in doc/failures:
cp-cmfb-gain, cp-cascode-rest (delayed dump lines and a higher VBPC) and cp-output-switches
(switches at the outputs with following dumps). A cascode cut-off above the whole output range, the cure named
before, was not tried. By estimate it leaves about 0.2 V across each source at 1.71 V, and the idle
node would then swing further at each turn-on.

The earlier closed-loop bench gave about 20 ps at the outer lock points at ss. Its runs had not
settled in 1 us, and at ss the PMOS switches then closed late or not at all, because the
pulse-start pull-ups were too weak (doc/failures/cp-pulse-start.md).

The correction sign of the whole loop is met at tt and missed at ss and ff, although the charge of
every judged cycle has the right sign at all three corners. The first pulse at full current puts
5 to 11 mV on C2, which drains into C1 through Rz in about three reference cycles, and the sampled
Vd falls whenever the charge of a cycle drops faster than the drained charge is replaced. At ss the
phase error itself falls by 7 to 9 ps a cycle, as it did before the enable, and at ff Vd moves by up
to 3.5 mV a cycle before the enable, with the pump parked. The cause is set out in
doc/failures/inlock-sampled-vd.md.

Bench cp was run with this netlist at tt, ss, ff and the four crossings, bench pump at tt, ss and
ff without the mismatch samples, and bench inlock at tt, ss and ff. Codes other than 3 were checked
only in the DC sweep of the model bench's pump deck (`measure_pump` of benches/model.py run alone at
each corner), which gives 50.3, 40.4 and 62.6 uA a unit at tt, ss and ff with todlc_bias in place,
the same for UP and DN and for every code from 0 to 7.
