# Charge into the higher output at the outer lock points

With every source and sink saturated and the pulse ends shortened, the static phase error of bench
pump at the -0.35 V and +0.35 V lock points is 7.2 ps at tt and 10.3 ps at ss, against 7.3 and
11.8 ps before (`TODLC_CORNER=CORNER python3 benches/pump.py`, schematic, netlist of commit
6b0adf9). The largest change of an output current over VCM +- 0.2 V fell from 1.6 % to 0.5 % at
ss, so the static current is no longer the cause.

A copy of the held run of bench cp with meters on the four cascode drains of unit 0 splits the
charge per chop period at Vd = +0.35 V. The figures below are for one half.

| Corner | PMOS into CPO (fC) | PMOS into CPOB (fC) | NMOS from CPO (fC) | NMOS from CPOB (fC) |
|--------|--------------------|---------------------|--------------------|---------------------|
| tt     | 17.88              | 18.46               | 18.12              | 17.93               |
| ss     | 17.50              | 18.13               | 17.16              | 16.99               |

The PMOS path puts 3 to 4 % less charge into the higher output, and the NMOS path draws about 1 %
more from it. Both lower Vd, and together they give about 7 ps at tt, as bench pump finds. Each
pulse must lift the idle cascode node by about 0.3 V, which takes more charge than the source
delivers in the pulse, so the current into the output lags the switch and shares with the source
drain node. At ss the idle node of the higher output also rests at that output's level.

These changes were tried at ss on the held run.

| Change | PMOS difference (fC) | NMOS difference (fC) | Kept |
|--------|----------------------|----------------------|------|
| Netlist of the first saturating sizes | 0.73 | 0.41 | |
| VBPC diode 4, 6 and 9 um | residue 3.27, 3.06 and 3.25 % | | no |
| 100 fF added on the source drain node (scratch) | 1.18 | 0.67 | no |
| VBNC diode 2.7 to 4.5 um, idle NMOS nodes below the lower output | 0.63 | 0.17 | yes |
| PMOS sources 96 / 1 um with a 6 um VBPC diode | 0.63 | 0.17 | no |
| PMOS switches 4 / 0.15 um | 0.55 | 0.17 | no, 55 mV left across the sources |

The error is in the switching of the PMOS path and stays open. A smaller idle swing needs a
cascode node that is held near its on level between pulses without a current into the outputs.
