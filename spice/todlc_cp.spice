* ------------------------------------------------------------------------------------------------
* todlc_cp.spice   Chopped differential charge pump with CMFB stretcher
* ------------------------------------------------------------------------------------------------
* Junction rule: nf fingers of width wf = w/nf have ceil(nf/2) drain strips and floor(nf/2)+1
* source strips, each 0.29 um long (area 0.29*wf, perimeter 2*(0.29+wf)).

* ------------------------------------------------------------------------------------------------
* Logic cells
* ------------------------------------------------------------------------------------------------

.subckt todlc_cp_inv A Y VDD VSS
xn        Y      A      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 nf=1  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; static and bias-free control
xp        Y      A      VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.3   l=0.15 nf=1  ad=0.377  as=0.377  pd=3.18   ps=3.18   ; twice the nfet for a mid-supply trip
.ends todlc_cp_inv

.subckt todlc_cp_nand2 A B Y VDD VSS
xna       Y      A      MID    VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; series pair, drives eight switch gates
xnb       MID    B      VSS    VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; same as xna
xpa       Y      A      VDD    VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; parallel pull-up, matches the series pull-down
xpb       Y      B      VDD    VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; same as xpa
.ends todlc_cp_nand2

.subckt todlc_cp_nor2 A B Y VDD VSS
xpa       MID    A      VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  ; series pair, lifts eight 3 um switch gates early in the pulse at ss and fs
xpb       Y      B      MID    VDD  sky130_fd_pr__pfet_01v8     w=8     l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  ; same as xpa
xna       Y      A      VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; parallel pull-down
xnb       Y      B      VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; same as xna
.ends todlc_cp_nor2

.subckt todlc_cp_nand2s A B Y VDD VSS
xna       Y      A      MID    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 nf=1  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; static decode
xnb       MID    B      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 nf=1  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; static decode
xpa       Y      A      VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.65  l=0.15 nf=1  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; static decode
xpb       Y      B      VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.65  l=0.15 nf=1  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; static decode
.ends todlc_cp_nand2s

.subckt todlc_cp_nor2s A B Y VDD VSS
xpa       MID    A      VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.3   l=0.15 nf=1  ad=0.377  as=0.377  pd=3.18   ps=3.18   ; static decode
xpb       Y      B      MID    VDD  sky130_fd_pr__pfet_01v8     w=1.3   l=0.15 nf=1  ad=0.377  as=0.377  pd=3.18   ps=3.18   ; static decode
xna       Y      A      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static decode
xnb       Y      B      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static decode
.ends todlc_cp_nor2s

* The gate that follows each starved node. EN low holds its output high, which parks the
* steering on the dump.
.subckt todlc_cp_nand2e A EN Y VDD VSS
xna       Y      A      MID    VSS  sky130_fd_pr__nfet_01v8     w=1.3   l=0.15 nf=1  ad=0.377  as=0.377  pd=3.18   ps=3.18   ; series pair of twice the inverter's nfet, same trip point
xnb       MID    EN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.3   l=0.15 nf=1  ad=0.377  as=0.377  pd=3.18   ps=3.18   ; static enable, next to the rail
xpa       Y      A      VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.3   l=0.15 nf=1  ad=0.377  as=0.377  pd=3.18   ps=3.18   ; same as the inverter's pfet
xpb       Y      EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static enable
.ends todlc_cp_nand2e

* ------------------------------------------------------------------------------------------------
* Mirror bias
* ------------------------------------------------------------------------------------------------

* IBCP is the gate line of every PMOS source. The cascode gates come from diodes fed by plain
* mirrors, so the bias cannot rest with VBPC at VDD while the bias block sinks IBCP.
.subckt todlc_cp_bias VDD VSS IBCP VBPC VBN VBNC
xpref     PR1    IBCP   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=48    l=1    nf=4  ad=6.96   as=10.44  pd=49.16  ps=73.74  ; half a unit source, 25 uA
xprsw     PR2    VSS    PR1    VDD  sky130_fd_pr__pfet_01v8     w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; switch replica at the unit current density
xprcas    IBCP   VBPC   PR2    VDD  sky130_fd_pr__pfet_01v8     w=16    l=0.5  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  ; half a unit cascode, regular Vt as the unit's

xpstart   NS     IBCP   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=48    l=1    nf=4  ad=6.96   as=10.44  pd=49.16  ps=73.74  ; plain 25 uA leg for the cascode bias
xnstart   NS     NS     VSS    VSS  sky130_fd_pr__nfet_01v8     w=4     l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; diode for the VBPC sink
xnpc      VBPC   NS     VSS    VSS  sky130_fd_pr__nfet_01v8     w=4     l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 25 uA into the VBPC diode
xpc       VBPC   VBPC   VDD    VDD  sky130_fd_pr__pfet_01v8     w=5     l=1    nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58  ; sets VBPC, regular Vt as the cascodes, about 70 mV to spare across the sources at ss

xpnref    PN1    IBCP   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=48    l=1    nf=4  ad=6.96   as=10.44  pd=49.16  ps=73.74  ; cascoded 25 uA leg, feeds the NMOS reference
xpnsw     PN2    VSS    PN1    VDD  sky130_fd_pr__pfet_01v8     w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; switch replica
xpncas    VBN    VBPC   PN2    VDD  sky130_fd_pr__pfet_01v8     w=16    l=0.5  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  ; cascode replica, regular Vt
xnrcas    VBN    VBNC   NR2    VSS  sky130_fd_pr__nfet_01v8     w=16    l=0.5  nf=8  ad=2.32   as=2.9    pd=18.32  ps=22.9   ; half a unit NMOS cascode, regular Vt as the unit's
xnrsw     NR2    VDD    NR1    VSS  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; switch replica at the unit current density
xnref     NR1    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=12    l=1    nf=3  ad=2.32   as=2.32   pd=17.16  ps=17.16  ; half a unit NMOS sink, 25 uA

xpnc      VBNC   IBCP   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=48    l=1    nf=4  ad=6.96   as=10.44  pd=49.16  ps=73.74  ; plain 25 uA leg for the NMOS cascode bias
xnc       VBNC   VBNC   VSS    VSS  sky130_fd_pr__nfet_01v8     w=2.5   l=2.5  nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58   ; sets VBNC, about 0.26 V across the NMOS sinks at ss with the regular-Vt cascodes

xdbp      IBCP   VDD                sky130_fd_pr__cap_mim_m3_1  w=16 l=16                                                       ; 0.5 pF, holds the source gates to VDD
xdbpc     VBPC   VDD                sky130_fd_pr__cap_mim_m3_1  w=16 l=16                                                       ; 0.5 pF
xdbn      VBN    VSS                sky130_fd_pr__cap_mim_m3_1  w=16 l=16                                                       ; 0.5 pF, holds the sink gates to VSS
xdbnc     VBNC   VSS                sky130_fd_pr__cap_mim_m3_1  w=16 l=16                                                       ; 0.5 pF
.ends todlc_cp_bias

* ------------------------------------------------------------------------------------------------
* Half cell
* ------------------------------------------------------------------------------------------------

* Each source steers into CPO, CPOB or DUMP. Every branch has its own cascode, so the source
* drain sits at the same voltage whichever switch is on.
.subckt todlc_cp_half VDD VSS GP GN SWP_CPO SWP_CPOB SWP_DUMP SWN_CPO SWN_CPOB SWN_DUMP VBPC VBNC CPO CPOB DUMP
xps       SP     GP     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=96    l=1    nf=8  ad=13.92  as=17.4   pd=98.32  ps=122.9  ; 50 uA, 0.17 V saturation voltage at ss, wide to leave the cascode headroom, long for matching
xpswo     PO     SWP_CPO SP     VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16  ; 50 mV drop at 50 uA with the body effect
xpswob    POB    SWP_CPOB SP     VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16  ; same as xpswo
xpswd     PD     SWP_DUMP SP     VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16  ; same as xpswo
xpco      CPO    VBPC   PO     VDD  sky130_fd_pr__pfet_01v8     w=32    l=0.5  nf=8  ad=4.64   as=5.8    pd=34.32  ps=42.9   ; cascode, regular Vt for four times the low-Vt gain, short to keep its channel charge low
xpcob     CPOB   VBPC   POB    VDD  sky130_fd_pr__pfet_01v8     w=32    l=0.5  nf=8  ad=4.64   as=5.8    pd=34.32  ps=42.9   ; same as xpco
xpcd      DUMP   VBPC   PD     VDD  sky130_fd_pr__pfet_01v8     w=32    l=0.5  nf=8  ad=4.64   as=5.8    pd=34.32  ps=42.9   ; same as xpco

xns       SN     GN     VSS    VSS  sky130_fd_pr__nfet_01v8     w=24    l=1    nf=6  ad=3.48   as=4.64   pd=25.74  ps=34.32  ; 50 uA, 0.16 V saturation voltage at ss, long for matching
xnswo     NO     SWN_CPO SN     VSS  sky130_fd_pr__nfet_01v8     w=3     l=0.15 nf=2  ad=0.435  as=0.87   pd=3.58   ps=7.16   ; 30 mV drop at 50 uA with the gate at VDD
xnswob    NOB    SWN_CPOB SN     VSS  sky130_fd_pr__nfet_01v8     w=3     l=0.15 nf=2  ad=0.435  as=0.87   pd=3.58   ps=7.16   ; same as xnswo
xnswd     ND     SWN_DUMP SN     VSS  sky130_fd_pr__nfet_01v8     w=3     l=0.15 nf=2  ad=0.435  as=0.87   pd=3.58   ps=7.16   ; same as xnswo
xnco      CPO    VBNC   NO     VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  ; cascode, regular Vt as the PMOS cascodes, narrow so that its idle node holds little charge
xncob     CPOB   VBNC   NOB    VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  ; same as xnco
xncd      DUMP   VBNC   ND     VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  ; same as xnco
.ends todlc_cp_half

* ------------------------------------------------------------------------------------------------
* Unit cell
* ------------------------------------------------------------------------------------------------

* A disabled unit has its source and cascode gates tied to the rails. Its switches still follow the
* shared steering lines, and with live cascodes their floating nodes would carry charge from the
* higher output to the dump and from the dump to the lower output at every steering edge.
.subckt todlc_cp_unit VDD VSS ON OFF IBCP VBN VBPC VBNC
+ PA_CPO PA_CPOB PA_DUMP NA_CPO NA_CPOB NA_DUMP PB_CPO PB_CPOB PB_DUMP NB_CPO NB_CPOB NB_DUMP CPO CPOB DUMP
xgpn      GP     ON     IBCP   VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; static pass gate
xgpp      GP     OFF    IBCP   VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; static pass gate
xgpoff    GP     ON     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; holds the sources off
xgnn      GN     ON     VBN    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; static pass gate
xgnp      GN     OFF    VBN    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; static pass gate
xgnoff    GN     OFF    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; holds the sinks off
xcpn      GPC    ON     VBPC   VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; static pass gate
xcpp      GPC    OFF    VBPC   VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; static pass gate
xcpoff    GPC    ON     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; cuts the PMOS cascodes from the outputs
xcnn      GNC    ON     VBNC   VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; static pass gate
xcnp      GNC    OFF    VBNC   VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; static pass gate
xcnoff    GNC    OFF    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; cuts the NMOS cascodes from the outputs
xhalfa    VDD VSS GP GN PA_CPO PA_CPOB PA_DUMP NA_CPO NA_CPOB NA_DUMP GPC GNC CPO CPOB DUMP todlc_cp_half
xhalfb    VDD VSS GP GN PB_CPO PB_CPOB PB_DUMP NB_CPO NB_CPOB NB_DUMP GPC GNC CPO CPOB DUMP todlc_cp_half
cwgp      GP     VSS    5f                                                                                                   ; wire estimate
cwgn      GN     VSS    5f                                                                                                   ; wire estimate
cwgpc     GPC    VSS    5f                                                                                                   ; wire estimate
cwgnc     GNC    VSS    5f                                                                                                   ; wire estimate
.ends todlc_cp_unit

* ------------------------------------------------------------------------------------------------
* Pulse stretch and steering gates
* ------------------------------------------------------------------------------------------------

* Each pulse end is delayed in a starved inverter with a light load and then buffered onto the gate
* lines. Starving the heavy gate line itself fails, because its charge shares onto the starved
* source node and the line crosses the switch thresholds before the starved current acts.
* Both starved stages see a rising input at the pulse end, and both paths have three stages.
* The dump switches take the driver output, so the dump opens a gate delay before the output
* switch closes.
.subckt todlc_cp_steer VDD VSS EN PULSE PULSEB SWAP SWAPB VSP VSN VFLOOR
+ SWP_CPO SWP_CPOB SWP_DUMP SWN_CPO SWN_CPOB SWN_DUMP

* PMOS pulse
xpup      PD1    PULSEB VDD    VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; fast start, PD1 past the trip point in 60 ps at ss
xpsw      PS     PULSEB VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; at the rail, so PS stays near VSS
xpst      PD1    VSP    PS     VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  ; sixteen times the VSP diode
xpfl      PD1    VFLOOR PS     VSS  sky130_fd_pr__nfet_01v8     w=9.6   l=1    nf=2  ad=1.392  as=2.784  pd=10.18  ps=20.36  ; 20 uA floor, bounds the longest stretch
xpinv     PD1    EN     PD2    VDD VSS todlc_cp_nand2e
xpdn      SWP_DUMP PD2  VSS    VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; drives eight dump gates and two NAND inputs
xpdp      SWP_DUMP PD2  VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  ; twice the nfet
xpo       SWP_DUMP SWAPB SWP_CPO VDD VSS todlc_cp_nand2
xpob      SWP_DUMP SWAP SWP_CPOB VDD VSS todlc_cp_nand2
cwpd1     PD1    VSS    2f                                                                                                   ; wire estimate

* NMOS pulse
xninv     PULSE  ND0    VDD VSS todlc_cp_inv
xnup      ND1    ND0    VDD    VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; same as xpup
xnsw      NS     ND0    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; same as xpsw
xnst      ND1    VSN    NS     VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  ; as xpst, eight times the fixed VSN diode
xnfl      ND1    VFLOOR NS     VSS  sky130_fd_pr__nfet_01v8     w=9.6   l=1    nf=2  ad=1.392  as=2.784  pd=10.18  ps=20.36  ; same as xpfl
xninv2    ND1    EN     ND2    VDD VSS todlc_cp_nand2e
xninv3    ND2    ND3    VDD VSS todlc_cp_inv
xndn      SWN_DUMP ND3  VSS    VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; same as xpdn
xndp      SWN_DUMP ND3  VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  ; same as xpdp
xno       SWN_DUMP SWAPB SWN_CPO VDD VSS todlc_cp_nor2
xnob      SWN_DUMP SWAP SWN_CPOB VDD VSS todlc_cp_nor2
cwnd1     ND1    VSS    2f                                                                                                   ; wire estimate
.ends todlc_cp_steer

* ------------------------------------------------------------------------------------------------
* Common-mode sense
* ------------------------------------------------------------------------------------------------

* CPO and CPOB reach only follower gates. The followers keep their current while the resistors
* average them, so the sensed level does not lean towards the higher output as a plain pair in
* weak inversion does at Vd = +-0.35 V.
.subckt todlc_cp_cmfb VDD VSS CPO CPOB VCM IBCP VBN VSP VSN
xfo       FO     CPO    VSS    FO   sky130_fd_pr__pfet_01v8_lvt w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  ; follower, own well, weak inversion
xfob      FOB    CPOB   VSS    FOB  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  ; same as xfo
xfr       FR     VCM    VSS    FR   sky130_fd_pr__pfet_01v8_lvt w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  ; same as xfo, on VCM
xifo      FO     IBCP   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  ; 8 uA from the source gate line
xifob     FOB    IBCP   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  ; same as xifo
xifr      FR     IBCP   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  ; same as xifo
xro       FO     CMS    VSS    sky130_fd_pr__res_high_po w=0.35 l=108                                                            ; 100 kOhm, 1.75 uA at Vd = 0.35 V
xrob      FOB    CMS    VSS    sky130_fd_pr__res_high_po w=0.35 l=108                                                            ; same as xro

xtail     TAIL   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=28.8  l=1    nf=6  ad=4.176  as=5.568  pd=30.54  ps=40.72  ; 60 uA
xins      LS     CMS    TAIL   VSS  sky130_fd_pr__nfet_01v8     w=16    l=0.5  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  ; pair, weak inversion for gain
xinr      LR     FR     TAIL   VSS  sky130_fd_pr__nfet_01v8     w=16    l=0.5  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  ; same as xins
xls       LS     LS     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=6     l=0.5  nf=3  ad=1.16   as=1.16   pd=9.16   ps=9.16   ; diode load, 30 uA
xlr       LR     LR     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=6     l=0.5  nf=3  ad=1.16   as=1.16   pd=9.16   ps=9.16   ; same as xls
xmir      VSP    LS     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=60    l=0.5  nf=30 ad=8.7    as=9.28   pd=68.7   ps=73.28  ; ten times the sense side
xmr       CR     LR     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=6     l=0.5  nf=3  ad=1.16   as=1.16   pd=9.16   ps=9.16   ; copy of the reference side
xdr       CR     CR     VSS    VSS  sky130_fd_pr__nfet_01v8     w=6     l=1    nf=3  ad=1.16   as=1.16   pd=9.16   ps=9.16   ; diode of the copy
xsink     VSP    CR     VSS    VSS  sky130_fd_pr__nfet_01v8     w=53.6  l=1    nf=26 ad=7.772  as=8.37   pd=61.14  ps=65.84  ; 8.93 times the reference side, leaves about 32 uA at VCM
xdsp      VSP    VSP    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; half the VSN diode, so the sense current moves the stretch twice as far
xcsp      VSP    VSS                sky130_fd_pr__cap_mim_m3_1  w=10 l=10                                                       ; 0.2 pF, smooths the control

xisn      VSN    IBCP   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=34    l=1    nf=2  ad=4.93   as=9.86   pd=34.58  ps=69.16  ; 18 uA, NMOS pulse ends about 210 ps past the detector pulse at tt
xdsn      VSN    VSN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; fixed NMOS pulse ends
xcsn      VSN    VSS                sky130_fd_pr__cap_mim_m3_1  w=10 l=10                                                       ; 0.2 pF
cwcms     CMS    VSS    5f                                                                                                   ; wire estimate
.ends todlc_cp_cmfb

* ------------------------------------------------------------------------------------------------
* Dump buffer
* ------------------------------------------------------------------------------------------------

.subckt todlc_cp_dump VDD VSS VCM VBN DUMP
xtail     TAIL   VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=24    l=1    nf=6  ad=3.48   as=4.64   pd=25.74  ps=34.32  ; 50 uA, covers the source mismatch
xinp      MIR    VCM    TAIL   VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; input pair
xinn      DUMP   DUMP   TAIL   VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; same as xinp, unity feedback
xlmir     MIR    MIR    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; mirror load
xlout     DUMP   MIR    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; same as xlmir
xcdump    DUMP   VSS                sky130_fd_pr__cap_mim_m3_1  w=32 l=32                                                       ; 2 pF, takes the steering steps
.ends todlc_cp_dump

* ------------------------------------------------------------------------------------------------
* Charge pump
* ------------------------------------------------------------------------------------------------

.subckt todlc_cp VDD VSS EN UP UPB DN DNB CH CHB ICP0 ICP1 ICP2 IBCP VCM CPO CPOB

* ------------------------------------------------------------------------------------------------
* Bias, sense and dump
* ------------------------------------------------------------------------------------------------
xbias     VDD VSS IBCP VBPC VBN VBNC todlc_cp_bias
xcmfb     VDD VSS CPO CPOB VCM IBCP VBN VSP VSN todlc_cp_cmfb
xdump     VDD VSS VCM VBN DUMP todlc_cp_dump

* ------------------------------------------------------------------------------------------------
* Unit enables
* ------------------------------------------------------------------------------------------------
* Unit k is on when the code is at least k, and unit 0 always. EN acts in the steering alone: the
* sources of the enabled units keep running into the dump while EN is low, so the enable steps
* neither the bias lines nor the common mode.
xi0b      ICP0 C0B VDD VSS todlc_cp_inv
xi1b      ICP1 C1B VDD VSS todlc_cp_inv
xor01b    ICP0 ICP1 OR01B VDD VSS todlc_cp_nor2s
xor01     OR01B OR01 VDD VSS todlc_cp_inv
xand01b   ICP0 ICP1 AND01B VDD VSS todlc_cp_nand2s
xoff4     ICP2 OFF4 VDD VSS todlc_cp_inv
xge1      OFF4 OR01B GE1 VDD VSS todlc_cp_nand2s
xge2      OFF4 C1B GE2 VDD VSS todlc_cp_nand2s
xge3      OFF4 AND01B GE3 VDD VSS todlc_cp_nand2s
xoff5     ICP2 OR01 OFF5 VDD VSS todlc_cp_nand2s
xoff6     ICP2 ICP1 OFF6 VDD VSS todlc_cp_nand2s
xge7      OFF6 C0B GE7 VDD VSS todlc_cp_nor2s
xoff1     GE1 OFF1 VDD VSS todlc_cp_inv
xoff2     GE2 OFF2 VDD VSS todlc_cp_inv
xoff3     GE3 OFF3 VDD VSS todlc_cp_inv
xoff7     GE7 OFF7 VDD VSS todlc_cp_inv
xon1      OFF1 ON1 VDD VSS todlc_cp_inv
xon2      OFF2 ON2 VDD VSS todlc_cp_inv
xon3      OFF3 ON3 VDD VSS todlc_cp_inv
xon4      OFF4 ON4 VDD VSS todlc_cp_inv
xon5      OFF5 ON5 VDD VSS todlc_cp_inv
xon6      OFF6 ON6 VDD VSS todlc_cp_inv
xon7      OFF7 ON7 VDD VSS todlc_cp_inv

* ------------------------------------------------------------------------------------------------
* Stretch and steering
* ------------------------------------------------------------------------------------------------
* Half B gets CH and CHB swapped, so with CH low the DN pulse lowers V(CPO) - V(CPOB).
xsteera   VDD VSS EN UP UPB CH CHB VSP VSN VBN PA_CPO PA_CPOB PA_DUMP NA_CPO NA_CPOB NA_DUMP todlc_cp_steer
xsteerb   VDD VSS EN DN DNB CHB CH VSP VSN VBN PB_CPO PB_CPOB PB_DUMP NB_CPO NB_CPOB NB_DUMP todlc_cp_steer

* ------------------------------------------------------------------------------------------------
* Unit cells
* ------------------------------------------------------------------------------------------------
* Eight instances, never m=, because ngspice can drop m= on a subcircuit.
xunit0    VDD VSS VDD VSS IBCP VBN VBPC VBNC PA_CPO PA_CPOB PA_DUMP NA_CPO NA_CPOB NA_DUMP
+ PB_CPO PB_CPOB PB_DUMP NB_CPO NB_CPOB NB_DUMP CPO CPOB DUMP todlc_cp_unit
xunit1    VDD VSS ON1 OFF1 IBCP VBN VBPC VBNC PA_CPO PA_CPOB PA_DUMP NA_CPO NA_CPOB NA_DUMP
+ PB_CPO PB_CPOB PB_DUMP NB_CPO NB_CPOB NB_DUMP CPO CPOB DUMP todlc_cp_unit
xunit2    VDD VSS ON2 OFF2 IBCP VBN VBPC VBNC PA_CPO PA_CPOB PA_DUMP NA_CPO NA_CPOB NA_DUMP
+ PB_CPO PB_CPOB PB_DUMP NB_CPO NB_CPOB NB_DUMP CPO CPOB DUMP todlc_cp_unit
xunit3    VDD VSS ON3 OFF3 IBCP VBN VBPC VBNC PA_CPO PA_CPOB PA_DUMP NA_CPO NA_CPOB NA_DUMP
+ PB_CPO PB_CPOB PB_DUMP NB_CPO NB_CPOB NB_DUMP CPO CPOB DUMP todlc_cp_unit
xunit4    VDD VSS ON4 OFF4 IBCP VBN VBPC VBNC PA_CPO PA_CPOB PA_DUMP NA_CPO NA_CPOB NA_DUMP
+ PB_CPO PB_CPOB PB_DUMP NB_CPO NB_CPOB NB_DUMP CPO CPOB DUMP todlc_cp_unit
xunit5    VDD VSS ON5 OFF5 IBCP VBN VBPC VBNC PA_CPO PA_CPOB PA_DUMP NA_CPO NA_CPOB NA_DUMP
+ PB_CPO PB_CPOB PB_DUMP NB_CPO NB_CPOB NB_DUMP CPO CPOB DUMP todlc_cp_unit
xunit6    VDD VSS ON6 OFF6 IBCP VBN VBPC VBNC PA_CPO PA_CPOB PA_DUMP NA_CPO NA_CPOB NA_DUMP
+ PB_CPO PB_CPOB PB_DUMP NB_CPO NB_CPOB NB_DUMP CPO CPOB DUMP todlc_cp_unit
xunit7    VDD VSS ON7 OFF7 IBCP VBN VBPC VBNC PA_CPO PA_CPOB PA_DUMP NA_CPO NA_CPOB NA_DUMP
+ PB_CPO PB_CPOB PB_DUMP NB_CPO NB_CPOB NB_DUMP CPO CPOB DUMP todlc_cp_unit

* ------------------------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------------------------
cwcpo     CPO    VSS    20f                                                                                                  ; wire estimate
cwcpob    CPOB   VSS    20f                                                                                                  ; wire estimate
cwup      UP     VSS    10f                                                                                                  ; wire estimate
cwupb     UPB    VSS    10f                                                                                                  ; wire estimate
cwdn      DN     VSS    10f                                                                                                  ; wire estimate
cwdnb     DNB    VSS    10f                                                                                                  ; wire estimate
cwch      CH     VSS    10f                                                                                                  ; wire estimate
cwchb     CHB    VSS    10f                                                                                                  ; wire estimate
cwibcp    IBCP   VSS    20f                                                                                                  ; wire estimate
cwvcm     VCM    VSS    10f                                                                                                  ; wire estimate
cwen      EN     VSS    5f                                                                                                   ; wire estimate
cwicp0    ICP0   VSS    5f                                                                                                   ; wire estimate
cwicp1    ICP1   VSS    5f                                                                                                   ; wire estimate
cwicp2    ICP2   VSS    5f                                                                                                   ; wire estimate
cwvbpc    VBPC   VSS    20f                                                                                                  ; wire estimate
cwvbn     VBN    VSS    20f                                                                                                  ; wire estimate
cwvbnc    VBNC   VSS    20f                                                                                                  ; wire estimate
cwdump    DUMP   VSS    30f                                                                                                  ; wire estimate
cwpacpo   PA_CPO VSS    15f                                                                                                  ; wire estimate, across eight units
cwpacpob  PA_CPOB VSS    15f                                                                                                  ; wire estimate, across eight units
cwpadump  PA_DUMP VSS    15f                                                                                                  ; wire estimate, across eight units
cwnacpo   NA_CPO VSS    15f                                                                                                  ; wire estimate, across eight units
cwnacpob  NA_CPOB VSS    15f                                                                                                  ; wire estimate, across eight units
cwnadump  NA_DUMP VSS    15f                                                                                                  ; wire estimate, across eight units
cwpbcpo   PB_CPO VSS    15f                                                                                                  ; wire estimate, across eight units
cwpbcpob  PB_CPOB VSS    15f                                                                                                  ; wire estimate, across eight units
cwpbdump  PB_DUMP VSS    15f                                                                                                  ; wire estimate, across eight units
cwnbcpo   NB_CPO VSS    15f                                                                                                  ; wire estimate, across eight units
cwnbcpob  NB_CPOB VSS    15f                                                                                                  ; wire estimate, across eight units
cwnbdump  NB_DUMP VSS    15f                                                                                                  ; wire estimate, across eight units

.ends todlc_cp
