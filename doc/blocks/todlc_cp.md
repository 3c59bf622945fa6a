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
in length. A disabled unit, and every unit while EN is low, has its source and sink gates tied to
the rails, so it puts no current into either output.

The bias mirrors IBCP, which the bias block sinks from a composite diode of one source finger, a
switch replica and a cascode replica. An NMOS reference of the same form is fed from a cascoded
PMOS leg. The cascode gates VBPC and VBNC come from diodes fed by plain mirrors, so the bias cannot
rest with VBPC at VDD while IBCP is sunk.

The common-mode loop lengthens the PMOS pulses against the NMOS ones, for both halves alike. Each
steering gate pair is driven from one stage with a starved edge. The NMOS pulse ends through a
pull-up starved from IBCP, which gives a fixed extension. The PMOS pulse ends through a pull-down
starved from VSP, in parallel with a fixed pull-down on VBN that bounds the longest stretch. VSP is
set by a differential pair whose one side takes CPO and CPOB on two gates and whose other side
takes VCM. A four-fold mirror of the CPO side current, less a fixed sink on VBN, flows in the
diode that sets VSP. A common mode above VCM raises VSP and shortens the PMOS pulses, and the error
integrates on the filter's common-mode capacitors. CPO and CPOB reach gates only, so the loop puts
no static leak on the outputs.

## 2 Ports

The ports are listed below in subcircuit order.

| Port | Direction | Level | Function |
|------|-----------|-------|----------|
| VDD  | supply | 1.8 V | supply |
| VSS  | supply | 0 V   | ground |
| EN   | input  | CMOS  | low turns every unit off |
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
| PMOS starved pull-down | 30 / 0.5, 6 fingers | 60 times the VSP diode |
| Stretch floor | 36 / 1 on VBN | bounds the PMOS stretch |
| NMOS starved pull-up | 32 / 0.5, low Vt, 8 fingers | fixed NMOS extension from IBCP |
| Sense pair | four of 8 / 0.5, low Vt | weak inversion for gain, 50 uA tail |

## 4 Results

The figures below are from the schematic, printed by bench cp
(`cd /work/main && TODLC_CORNER=CORNER python3 benches/cp.py`). IBCP is a 25 uA bench sink and VCM
is a VDD / 2 source behind 200 ohm and 20 pF. Every pulse and chop input comes from a PWL source with
40 ps edges behind 50 ohm and two kit inverters. In lock both paths pulse for 250 ps at
156.25 MHz, and CH toggles 3 ns after each pulse. The code is 3.

The static run holds CPO and CPOB through 10 ohm at every point of a 5 by 5 grid over VCM +- 0.2 V,
with UP or DN held high and CH low or high. The held run pulses both paths with the outputs held at
VCM and integrates the output currents over each cycle, then UP alone and DN alone for one chop
period each. The lock run loads the outputs with todlc_lf (PRESET low), starts the common mode
50 mV above VCM and runs 24 reference cycles. Common-mode error, drift, stretch and power are taken
over the last chop period.

The figures from the three corners are listed below.

| Figure | tt | ss | ff | Meaning |
|--------|----|----|----|---------|
| cp.icp_ua        | 200.9 | 202.2 | 200.4 | up current at code 3, outputs at VCM |
| cp.icp_dev_pct   | 0.60  | 1.32  | 0.45  | largest change of any output current over VCM +- 0.2 V |
| cp.mismatch_pct  | 0.00  | 0.00  | 0.00  | up-to-down charge mismatch, worst chop phase |
| cp.cm_error_mv   | 13.1  | 8.2   | 12.9  | common mode minus VCM, magnitude, last chop period |
| cp.cm_drift_mv   | 0.87  | 1.99  | 0.36  | change of the common mode over the last chop period |
| cp.stretch_ps    | 163   | 113   | 180   | PMOS switch pulse beyond the UP pulse |
| cp.power_mw      | 1.53  | 1.45  | 1.63  | block supply power in lock |
| cp.cpu_min       | 5.0   | 4.7   | 8.3   | ngspice CPU time of the three runs |

The NMOS switch pulse ends 167 ps (tt), 189 ps (ss) and 148 ps (ff) after the UP pulse. The up
current holds within 2 % over the output range at ss. The common mode starts 50 mV high and is still
moving at the end of the 24 cycles, fastest at ss, where the PMOS pulses stay at their shortest for
the first 17 cycles. The common-mode error is therefore not a settled value.

## 5 Limits of these results

The mismatch figure is from a schematic without device mismatch. Halves A and B are identical and
see identical drive, so it comes out at zero, and it does not show the residue that chopping has to
remove. No mismatch samples were run. The crossings, EN low and codes other than 3 were not
simulated. The longest stretch, with the floor alone, was seen at 306 ps at tt in a stand-alone run
of the steering stage and was not checked at ss or ff.
