# Disabled units carrying charge between the outputs

## 1 Cause

The static phase error at the outer lock points came mostly from the four units that code 3 leaves
off. Their sources and sinks were off, but their switches shared the steering lines of the enabled
units and their cascodes stayed biased. Each of their switch nodes therefore floated and was joined
in turn to a branch towards CPO, towards CPOB and towards the dump at every steering edge. The
nodes carried charge from the higher output to the dump and from the dump to the lower output in
every cycle. The charge follows Vd and is the same for both paths, so the chopping does not remove
it.

The split was found in a scratch copy of the held run of bench cp, with the PMOS and NMOS cascode
drains tied to the held outputs through their own meters, and with meters on the source and the
three switches of one half of unit 0. The charges per cycle at ss with Vd = +0.35 V are listed
below. The cascode rows hold all eight units, and the switch rows four times the metered half.

| Charge per cycle (fC)                      | Into the higher output | Into the lower output |
|--------------------------------------------|------------------------|-----------------------|
| PMOS cascodes, all units                   | 113.2                  | 129.5                 |
| PMOS switches of the enabled units         | 120.1                  | 125.1                 |
| NMOS cascodes, all units (drawn out)       | 103.4                  | 98.3                  |
| NMOS switches of the enabled units         | 101.9                  | 100.7                 |

Of the 16.3 fC by which the PMOS side favours the lower output, the switches of the enabled units
account for 5.0 fC. The rest passed through the disabled units.

## 2 Fix

The unit's pass gates now also carry the cascode gates, so a disabled unit has its PMOS cascode
gates at VDD and its NMOS cascode gates at VSS, and its floating nodes no longer reach CPO or CPOB.
The differential charge over a chop period of the held run fell from 42.7 to 14.2 fC at ss and from
12.1 to 6.9 fC at tt.

The VBPC diode was then doubled to 4 / 1 um, which lifts VBPC by about 0.18 V at ss. An idle
cascode node now rests above both outputs at tt. At ss it rests at about 1.0 V, just under the
higher output. Before, the idle node of the higher output rested at that output's level and the one
of the lower output at about 0.85 V, 0.18 V apart, where they are now 35 mV apart. The held run at ss then gave
11.3 fC, and at tt 7.3 fC. The earlier attempt to lift VBPC (cp-cascode-rest.md) reversed the error
at tt, but the disabled units still carried their charge then. Lowering VBNC as
well, with a 3 / 2 um diode, cut the charge of every pulse by about 20 % at ss, because the sinks
lost their headroom, so it was not kept.

## 3 Results

The pump bench gave the static phase errors below (`signoff sim signoff/todlc.toml pump --corner X
--samples 0 -j 1`, schematic). The earlier netlist is that of commit 2908e8b, run here in the same
way.

| Netlist                                 | tt (ps) | ss (ps) | ff (ps) |
|-----------------------------------------|---------|---------|---------|
| earlier netlist                         | 13.28   | 38.27   | 0.23    |
| disabled units cut                      | 7.27    | 13.89   |         |
| disabled units cut, 4 / 1 um VBPC diode | 7.32    | 11.83   | 0.24    |

With both changes the eight mismatch samples at tt (`--corner tt --samples 8 -j 2`) gave 7.27 to
9.62 ps, where the earlier netlist gave 12.2 to 17.3 ps in the sign-off run of commit 46dc6d9.

The higher VBPC costs headroom across the PMOS sources. The largest change of an output current
over VCM +- 0.2 V (bench cp) rose from 0.60 to 1.14 % at tt, from 1.32 to 1.61 % at ss and from
1.68 to 1.83 % at the ffhot crossing, against 2 %.

The pass gates add 48 transistors. In two runs at tt made beside the earlier netlist, the pump
bench took 2.66 and 2.78 CPU minutes against 2.18 and 2.30, for the same number of time points.

Single pass devices on the cascode gate lines, an nfet for VBPC and a pfet for VBNC, were tried to
save devices. They gave the same held charges and the same static phase error at tt and ss, but
5.38 ps at the +0.35 V point at ff, and in a run at tt beside the present netlist they saved only
4 % of the CPU time (2.94 against 3.07 minutes), so the full pass gates were kept.

## 4 What is left

At tt the idle nodes now rest above the outputs, and the charge that still follows Vd comes from the
on-state level of the switch drain, which moves by about 12 mV over the lock window through the
cascode's finite gain. It raises the source current by about 0.8 % into the lower output and shifts
the share of the current between the output switch and the dump switch while both conduct at the
end of a pulse.
