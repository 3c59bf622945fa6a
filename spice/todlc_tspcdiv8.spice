* ----------------------------------------------------------------------------------------------
* todlc_tspcdiv8.spice   CML to CMOS converter and TSPC divide-by-8
* ----------------------------------------------------------------------------------------------
* Junction areas follow the usual finger layout with 0.29 um diffusion strips: for nf fingers of
* width wf = w/nf, the drain has int((nf+1)/2) strips and the source int((nf+2)/2), each with
* area wf*0.29 and perimeter 2*(wf+0.29).

.subckt todlc_tspcdiv8 VDD VSS INP INN HOLD DIV

* ----------------------------------------------------------------------------------------------
* CML to CMOS
* ----------------------------------------------------------------------------------------------
* Each input is AC-coupled into an inverter held at its own trip point by a feedback resistor,
* so no bias port is needed. The INN side is a replica that only loads the cmldiv evenly.
xccp     INP   AIN  sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn     INN   BIN  sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* 110 kOhm feedback, coupling corner near 100 MHz
xrfa     AOUT  AIN  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=15
xrfb     BOUT  BIN  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=15
* self-biased gain stage, small for low crowbar current
xpa      AOUT  AIN  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna      AOUT  AIN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb      BOUT  BIN  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb      BOUT  BIN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* squaring inverter, twice the gain stage for the clock gate and the hold flop
xpsq     SQ    AOUT VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsq     SQ    AOUT VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------------------------
* Hold
* ----------------------------------------------------------------------------------------------
* HOLD is sampled on the rising edge of SQ, which is the falling edge of CK1. The gated clock
* therefore stops and restarts only while CK1 is low, so no runt clock reaches the first flop
* however HOLD falls against the 1.25 GHz clock.
* sampling flop, inverted output RUN
xph1     NH1   HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph2     XH    SQ   NH1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnh3     XH    HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph4     YH    SQ   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnh5     YH    XH   EH  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnh6     EH    SQ   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph7     RUN   YH   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnh8     RUN   SQ   FH  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnh9     FH    YH   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sampled hold, drives the clock gate and three clears
xphs     HOLDS RUN  VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhs     HOLDS RUN  VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock driver, NOR of SQ and HOLDS; series PMOS at twice the width of a plain driver
xpckh    NCK   HOLDS VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpck     CK1   SQ   NCK VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xnck     CK1   SQ   VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnckh    CK1   HOLDS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* With CK1 low every flop is in precharge, so each output is floating and a single NMOS holds it
* low without a fight. The count restarts from 000, and DIV rises on the first CK1 edge.
xclr1    CK2   HOLDS VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclr2    CK3   HOLDS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclr3    Q3B   HOLDS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------------------------
* Toggle 1, 1.25 GHz clock
* ----------------------------------------------------------------------------------------------
* Each toggle is a positive-edge TSPC flop whose inverted output is fed back to its input.
* stacked PMOS at twice the NMOS width for the 1.55 GHz margin
xp11     N11   CK2  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp12     X1    CK1  N11 VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn13     X1    CK2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* precharge and evaluate
xp14     Y1    CK1  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn15     Y1    X1   E1  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn16     E1    CK1  VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output stage, drives the next clock
xp17     CK2   Y1   VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn18     CK2   CK1  F1  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn19     F1    Y1   VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------------------------
* Toggle 2, 625 MHz clock
* ----------------------------------------------------------------------------------------------
* minimum devices from here on
xp21     N21   CK3  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp22     X2    CK2  N21 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn23     X2    CK3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp24     Y2    CK2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn25     Y2    X2   E2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn26     E2    CK2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp27     CK3   Y2   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn28     CK3   CK2  F2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn29     F2    Y2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------------------------
* Toggle 3, 312.5 MHz clock
* ----------------------------------------------------------------------------------------------
* minimum devices
xp31     N31   Q3B  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp32     X3    CK3  N31 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn33     X3    Q3B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp34     Y3    CK3  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn35     Y3    X3   E3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn36     E3    CK3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp37     Q3B   Y3   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn38     Q3B   CK3  F3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn39     F3    Y3   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------------------------------
* Q3B is dynamic while CK3 is low, so it sees one small gate only.
xpo1     DIVB  Q3B  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xno1     DIVB  Q3B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 35 fF of PFD input and wire in under 100 ps
xpo2     DIV   DIVB VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xno2     DIV   DIVB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ----------------------------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------------------------
* ports, with the MIM bottom plate on the inputs
cwinp    INP   VSS 6f
cwinn    INN   VSS 6f
cwdiv    DIV   VSS 3f
cwhold   HOLD  VSS 3f
* clock lines between toggles
cwck1    CK1   VSS 2f
cwck2    CK2   VSS 2f
cwck3    CK3   VSS 2f
cwholds  HOLDS VSS 3f

.ends todlc_tspcdiv8
