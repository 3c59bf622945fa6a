# Offset of the pump alone at the ends of the lock window

## 1 Failure

The row pump_offset of the drawn pump asks that the net charge of one chop period, with equal UP
and DN pulses and the outputs held at Vd = -0.35, 0 and +0.35 V, stay under 15 ps of the pump
current. The cp bench's offset mode (`signoff run signoff/cp.toml`, schematic, the pump of commit
0c25448) gave 15.8, 18.5 and 15.3 ps at tt, ss and ff, at both outer points with opposite signs,
and under 0.01 ps at Vd = 0. The same pump at commit 46d21da gave 15.80 ps at tt in 1.34 CPU
minutes (`TODLC_CORNER=tt python3 benches/cp.py offset`).

At tt and Vd = +0.35 V every cycle with both pulses leaves -1.59 fC of differential charge, in
both chop phases alike, against 78 fC for one path alone. The error does not alternate with CH,
so chopping does not remove it. A copy of the held run with the bench's pulses at 150, 250 and
500 ps gave -1.25, -1.59 and -1.93 fC a cycle for one-path charges of 53, 78 and 130 fC, so about
-0.8 fC a cycle is fixed and the rest grows by about 0.9 % of the path's charge.

## 2 Cause

A copy of the held run at tt and Vd = +0.35 V with meters on the branches of unit 0 gave the
charges of one half over a chop period listed below. Each branch is counted with the tail that
its node delivers in the cycle after its pulse.

| Branch | Into or from CPO, the higher output (fC) | Into or from CPOB (fC) |
|--------|-------------------------------------------|------------------------|
| PMOS source | 20.42 | 21.05 |
| NMOS sink   | 18.06 | 17.90 |

The PMOS path puts 0.63 fC less into the higher output and the NMOS path draws 0.18 fC more
from it. Meters on the three PMOS switches and on the source showed that the source gives the
same charge in both chop phases within 0.1 fC, and the dump takes 0.55 fC more when the pulse
goes to the higher output. The low-Vt PMOS cascode has an intrinsic gain of about 25 at tt, so its
source node rises with its output by about a twenty-fifth, and the source drain node with it. The
source keeps only about 90 mV past its saturation voltage, where its output resistance is about
36 kOhm. In DC the PMOS current into an output changes by 0.67 % between the two outer lock points
(0.09 % for the NMOS). In the pulse the node is still settling, and at the pulse ends the share
between the output branch and the dump follows the same node levels, so the charge difference is
more than four times the DC figure.

At ss a second effect adds to it. The cascode's turn-off level there lies below the higher
output, so the idle node of the higher output rests at that output's level, while the node of the
lower output decays to the turn-off level. In attempt 3 below the two nodes rested at 1.037 and
1.020 V with the higher output at 1.030 V, and their tails after the pulse were 1.05 and 2.06 fC.

## 3 Attempts

Each attempt was run on a copy of the held run of the cp bench at Vd = +0.35 V (schematic, 0.3 to
0.6 CPU minutes a run). The offset at -0.35 V has the same magnitude with the opposite sign in
every bench run of this pump, so one lock point is enough to compare. The saturation margins come
from operating points of the same netlists with the outputs at the three lock points.

| Attempt | Change | tt (ps) | ss (ps) | Kept |
|---------|--------|---------|---------|------|
| 0 | netlist of commit 46d21da | 15.80 | 18.5 | |
| 1 | PMOS cascodes and their replicas at L = 1 um | 7.42 | | no, the sources left saturation (0.165 V across them against 0.171 V at tt, 0.18 against 0.20 V at ss) |
| 2 | PMOS cascodes, their replicas and the VBPC diode regular Vt | 6.00 | | no, 47 mV left across the sources at ss |
| 2a | as 2, VBPC diode 3.5 / 1 um | 6.01 | 11.54 | no, ss still high |
| 3 | as 2a, NMOS cascodes and replica regular Vt, VBNC diode 2.5 / 3 um | 5.30 | 11.17 | no, ss still high |
| 4 | as 3, every source, sink and mirror at L = 2 um and twice the width | 7.18 | 12.72 | no |
| 5 | as 3, VBPC diode 5 / 1 um | | 7.74 | led to 6 |
| 5b | as 3, PMOS cascodes 48 / 0.5 um | | 13.12 | no |
| 6 | as 5, PMOS sources 96 / 1 um with every IBCP mirror a third wider | 5.43 | 7.93 | yes, 69 mV across the sources at ss (ff 5.04 ps) |
| 6b | as 6, VBPC diode 6.5 / 1 um | | 7.50 | no, 31 mV left across the sources at ss |
| 7 | as 6, VBNC diode 2.5 / 2.5 um | | 7.28 | yes |
| 7b | as 6, VBNC diode 2.5 / 2.2 um | | 7.18 | no, less margin across the sinks |
| 8 | as 7, NMOS cascodes low Vt again | 6.18 | | no, and the enable departure at tt was 6.77 mV |

The regular-Vt cascode has about four times the gain of the low-Vt one at the same size (gm / gds
of 81 against 18 at tt, Vd = +0.35 V), so its source node follows the output far less. Its larger
threshold needs a lower VBPC, which the regular-Vt diode gives. With the wider sources and the higher VBPC the
cascode gets more of the headroom, and in attempt 7 both idle PMOS nodes rest 0.05 to 0.09 V
above the higher output at ss.
Longer sources and sinks made the source drain node heavier and the offset larger, and a wider
PMOS cascode held more charge on its idle node.

Attempt 7 was committed (a0fb039). The full cp bench then left the common mode 6.48 mV above VCM
at ss with the PMOS pulse only 82 ps past UP, near the end of the stretch range, because the
regular-Vt PMOS path delivers more charge for the same pulse. The VSN leg was narrowed from
40 / 1 to 34 / 1 um, about 18 uA, so that the NMOS pulses end later. That brought the common mode
to 3.07 mV and the stretch to 110 ps at ss, and moved the offset at ss from 7.33 to 7.41 ps.

## 4 Fix

The pump of commit 08cff18 has regular-Vt cascodes, cascode replicas and VBPC diode, 96 / 1 um
PMOS sources with every IBCP mirror scaled to match, a 2.5 / 2.5 um VBNC diode and 18 uA in the
VSN diode. The cp bench on it (`TODLC_CORNER=CORNER python3 benches/cp.py`, schematic) gives the
figures below.

| Figure | tt | ss | ff |
|--------|----|----|----|
| cp.offset_ps, Vd = +-0.35 V | 5.69 | 7.41 | 5.39 |
| cp.offset_mid_ps, Vd = 0    | 0.00 | 0.00 | 0.00 |
| CPU minutes of the bench    | 1.89 | 2.19 | 2.32 |

The offset mode alone on commit a0fb039 gave 5.63, 7.33 and 5.32 ps at tt, ss and ff in 1.35,
1.29 and 1.43 CPU minutes. The row pump_offset is met on the schematic at all three corners, with
about half of the 15 ps left for the layout. The rest of the error is shared about equally between
the PMOS and the NMOS paths at ss. The pump is not drawn yet, so the row on the extracted pump
stays open in signoff/pending.

## 5 Side effects

On the kept netlist the enable departure of bench cp grew to 6.70, 4.81 and 9.04 mV at tt, ss and
ff, against 2.83, 3.52 and 2.18 mV at commit 5b9c04d, and the reference spur of bench pump at ss
rose from -72.5 to -55.6 dBc (-55.9 dBc on commit a0fb039, so the VSN change adds 0.3 dB). The
spur stays 10.6 dB inside its limit. The regular-Vt PMOS cascode nodes deliver about 2 fC of each
pulse's charge in a tail after the pulse, where the low-Vt nodes delivered about 0.5 fC, and the
common mode now swings by about 7 mV within each cycle at ff.

Narrower PMOS cascodes were tried on scratch copies of the kept netlist, with the replicas scaled
alike. Their figures are listed below (held run at Vd = +0.35 V and lock run at ss, enable run at
ff, bench pump at ss on a copy, schematic, 0.2 to 0.5 CPU minutes a scratch run and 1.6 CPU minutes
for bench pump).

| PMOS cascode | VBPC diode | Offset ss (ps) | Source margin ss (mV) | Enable ff (mV) | Common mode ss (mV) | Stretch ss (ps) | Spur ss (dBc) |
|--------------|------------|----------------|-----------------------|----------------|---------------------|-----------------|---------------|
| 32 / 0.5, kept | 5 / 1   | 7.41 | 69 | 9.04 | 3.07 | 110 | -55.6 |
| 24 / 0.5       | 5 / 1   | 7.49 | 46 | 6.78 | 0.54 | 136 | -58.4 |
| 24 / 0.5       | 4.2 / 1 | 8.31 | 70 | 6.65 | 1.01 | 130 | |
| 16 / 0.5       | 5 / 1   | 7.81 | 11 | 3.81 | 1.46 | 157 | |

The narrower cascode needs more gate voltage, which the source pays for unless VBPC is lowered,
and a lower VBPC brings the idle node closer to the higher output again. None of them was kept,
because each gives up either offset or source margin. The enable departure and the spur remain
open on the kept netlist.
