* ------------------------------------------------------------------------------------------------
* todlc_pfd.spice   Chopped TSPC phase-frequency detector with toggle flop
* ------------------------------------------------------------------------------------------------
* Junction rule: nf fingers of width wf = w/nf have ceil(nf/2) drain strips and floor(nf/2)+1
* source strips, each 0.29 um long (area 0.29*wf, perimeter 2*(0.29+wf)).

.subckt todlc_pfd VDD VSS REF DIV CHEN UP UPB DN DNB CH CHB

* ------------------------------------------------------------------------------------------------
* Input chopper
* ------------------------------------------------------------------------------------------------

* Path A takes REF while CH is low
* Each gate carries only REF or only DIV, so its delay is not chopped, and a mismatch between the
* REF and DIV gates stays as an offset. The gates are four times the width a 1 kohm gate needs.
xchran    A_IN   CHB    REF    VSS  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3   ps=7.3   ; wide for a short, well-matched delay into one gate
xchrap    A_IN   CH     REF    VDD  sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 ; matched to the nfet for a flat on-resistance
xchdan    A_IN   CH     DIV    VSS  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3   ps=7.3   ; matched to xchra
xchdap    A_IN   CHB    DIV    VDD  sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 ; matched to the nfet for a flat on-resistance
xchdbn    B_IN   CHB    DIV    VSS  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3   ps=7.3   ; matched to xchra
xchdbp    B_IN   CH     DIV    VDD  sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 ; matched to the nfet for a flat on-resistance
xchrbn    B_IN   CH     REF    VSS  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3   ps=7.3   ; matched to xchra
xchrbp    B_IN   CHB    REF    VDD  sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 ; matched to the nfet for a flat on-resistance
cref      REF    VSS    10f                                                                                                   ; wire estimate
cdiv      DIV    VSS    10f                                                                                                   ; wire estimate
cain      A_IN   VSS    3f                                                                                                    ; wire estimate
cbin      B_IN   VSS    3f                                                                                                    ; wire estimate

* Input buffers
xbufa1n   A_INN  A_IN   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; light load on the gate
xbufa1p   A_INN  A_IN   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18  ; balanced with the nfet
xbufa2n   A_CK   A_INN  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; sharp edge into the stage
xbufa2p   A_CK   A_INN  VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; balanced with the nfet
xbufb1n   B_INN  B_IN   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; matched to path A
xbufb1p   B_INN  B_IN   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18  ; balanced with the nfet
xbufb2n   B_CK   B_INN  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; matched to path A
xbufb2p   B_CK   B_INN  VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; balanced with the nfet
cack      A_CK   VSS    4f                                                                                                    ; wire estimate
cbck      B_CK   VSS    4f                                                                                                    ; wire estimate

* ------------------------------------------------------------------------------------------------
* TSPC detector
* ------------------------------------------------------------------------------------------------

* Every keeper is cut off while the device it would fight is on, so no skew of the NMOS against
* the PMOS can leave a node held. X's keeper feeds through xpre*2, which RST holds off. Y's low
* keeper runs through an nfet on X, and its high keeper through a pfet on the input.

* Path A
xprea1    A_PC   A_CK   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; precharges X while the input is low
xprea2    A_X    RST    A_PC   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; series with xpre1, held off in reset
xclra     A_X    RST    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18  ; clears X, its keeper cut off by xpre2
xkeepa    A_PC   A_Y    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; holds X while asserted, through xprea2
xrela     A_Y    A_X    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; pulls Y up quickly on reset
xevna1    A_Y    A_X    A_EV   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; on top, so a clear cuts Y off from the stack
xevna2    A_EV   A_CK   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; evaluates on the rising input
xoutan    UPI    A_Y    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; drives the keeper and both drivers
xoutap    UPI    A_Y    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; balanced with the nfet
xholdan   A_Y    UPI    A_HN   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; holds Y low while X is high
xgatean   A_HN   A_X    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; off once X clears, at the rail so Y sees no charge
xholdap   A_Y    UPI    A_HP   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; holds Y high while the input is low
xgateap   A_HP   A_CK   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; off while the stack evaluates, at the rail
cax       A_X    VSS    1f                                                                                                    ; wire estimate
cay       A_Y    VSS    1f                                                                                                    ; wire estimate
cupi      UPI    VSS    3f                                                                                                    ; wire estimate

* Path B
xpreb1    B_PC   B_CK   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; precharges X while the input is low
xpreb2    B_X    RST    B_PC   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; series with xpre1, held off in reset
xclrb     B_X    RST    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18  ; clears X, its keeper cut off by xpre2
xkeepb    B_PC   B_Y    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; holds X while asserted, through xpreb2
xrelb     B_Y    B_X    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; pulls Y up quickly on reset
xevnb1    B_Y    B_X    B_EV   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; on top, so a clear cuts Y off from the stack
xevnb2    B_EV   B_CK   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; evaluates on the rising input
xoutbn    DNI    B_Y    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; drives the keeper and both drivers
xoutbp    DNI    B_Y    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; balanced with the nfet
xholdbn   B_Y    DNI    B_HN   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; holds Y low while X is high
xgatebn   B_HN   B_X    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; off once X clears, at the rail so Y sees no charge
xholdbp   B_Y    DNI    B_HP   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; holds Y high while the input is low
xgatebp   B_HP   B_CK   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; off while the stack evaluates, at the rail
cbx       B_X    VSS    1f                                                                                                    ; wire estimate
cby       B_Y    VSS    1f                                                                                                    ; wire estimate
cdni      DNI    VSS    3f                                                                                                    ; wire estimate

* ------------------------------------------------------------------------------------------------
* Reset C-element
* ------------------------------------------------------------------------------------------------

* Sense inverters keep the reset edge off the Y nodes
xsensan   A_R    A_Y    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; light load on Y
xsensap   A_R    A_Y    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; balanced with the nfet
xsensbn   B_R    B_Y    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; matched to xsensa
xsensbp   B_R    B_Y    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; balanced with the nfet
car       A_R    VSS    1f                                                                                                    ; wire estimate
cbr       B_R    VSS    1f                                                                                                    ; wire estimate

* RSTN falls once both paths are asserted and rises once both have cleared. The gate is the
* static majority of A_R, B_R and RST, so its hold branches are never driven against the stacks.
xrstp1    RST_S  A_R    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; series pair
xrstp2    RSTN   B_R    RST_S  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; series pair
xrstn1    RSTN   A_R    RST_N  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; series pair, sets the reset delay with xrst
xrstn2    RST_N  B_R    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; series pair
xrstn     RST    RSTN   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; drives both clear devices and precharge gates
xrstp     RST    RSTN   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; balanced with the nfet
xrsthn    RSTN   RST    RST_HN VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; holds RSTN low until both paths clear
xrsthan   RST_HN A_R    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
xrsthbn   RST_HN B_R    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
xrsthp    RSTN   RST    RST_HP VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; holds RSTN high until both paths assert
xrsthap   RST_HP A_R    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
xrsthbp   RST_HP B_R    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
crstn     RSTN   VSS    2f                                                                                                    ; wire estimate
crst      RST    VSS    4f                                                                                                    ; wire estimate

* ------------------------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------------------------

* UP and UPB from UPI with one stage each way
xuppren   UPD    UPI    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18  ; fan-out of two into the driver
xupprep   UPD    UPI    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 nf=1 ad=0.754  as=0.754  pd=5.78  ps=5.78  ; balanced with the nfet
xuppassn  UPBD   VDD    UPI    VSS  sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18  ; always on, matches the inverter delay
xuppassp  UPBD   VSS    UPI    VDD  sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 nf=1 ad=0.754  as=0.754  pd=5.78  ps=5.78  ; always on
xupdrvn   UP     UPD    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2.6  l=0.15 nf=1 ad=0.754  as=0.754  pd=5.78  ps=5.78  ; settles the 40 fF pump load well inside the shortest pulse
xupdrvp   UP     UPD    VDD    VDD  sky130_fd_pr__pfet_01v8 w=5.2  l=0.15 nf=1 ad=1.508  as=1.508  pd=10.98 ps=10.98 ; balanced with the nfet
xupbdrvn  UPB    UPBD   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2.6  l=0.15 nf=1 ad=0.754  as=0.754  pd=5.78  ps=5.78  ; matched to the complementary driver
xupbdrvp  UPB    UPBD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=5.2  l=0.15 nf=1 ad=1.508  as=1.508  pd=10.98 ps=10.98 ; balanced with the nfet
xdnpren   DND    DNI    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18  ; fan-out of two into the driver
xdnprep   DND    DNI    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 nf=1 ad=0.754  as=0.754  pd=5.78  ps=5.78  ; balanced with the nfet
xdnpassn  DNBD   VDD    DNI    VSS  sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18  ; always on, matches the inverter delay
xdnpassp  DNBD   VSS    DNI    VDD  sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 nf=1 ad=0.754  as=0.754  pd=5.78  ps=5.78  ; always on
xdndrvn   DN     DND    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2.6  l=0.15 nf=1 ad=0.754  as=0.754  pd=5.78  ps=5.78  ; settles the 40 fF pump load well inside the shortest pulse
xdndrvp   DN     DND    VDD    VDD  sky130_fd_pr__pfet_01v8 w=5.2  l=0.15 nf=1 ad=1.508  as=1.508  pd=10.98 ps=10.98 ; balanced with the nfet
xdnbdrvn  DNB    DNBD   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2.6  l=0.15 nf=1 ad=0.754  as=0.754  pd=5.78  ps=5.78  ; matched to the complementary driver
xdnbdrvp  DNB    DNBD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=5.2  l=0.15 nf=1 ad=1.508  as=1.508  pd=10.98 ps=10.98 ; balanced with the nfet
cup       UP     VSS    5f                                                                                                    ; wire estimate
cupb      UPB    VSS    5f                                                                                                    ; wire estimate
cdn       DN     VSS    5f                                                                                                    ; wire estimate
cdnb      DNB    VSS    5f                                                                                                    ; wire estimate

* ------------------------------------------------------------------------------------------------
* Toggle clock
* ------------------------------------------------------------------------------------------------

* Input AND and OR
xbothn1   BOTHN  REF    BOTH_S VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; series pair
xbothn2   BOTH_S DIV    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; series pair
xbothp1   BOTHN  REF    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; light load on the inputs
xbothp2   BOTHN  DIV    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; light load on the inputs
xorn1     ORN    REF    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; light load on the inputs
xorn2     ORN    DIV    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; light load on the inputs
xorp1     OR_S   REF    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18  ; series pair
xorp2     ORN    DIV    OR_S   VDD  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18  ; series pair
xbothn    BOTH   BOTHN  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
xbothp    BOTH   BOTHN  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; balanced with the nfet

* Toggle delay, timed from the later rising input
* The capacitor is a pfet's gate held in inversion, so the delay follows the resistor's corner alone
* and not the MIM's as well.
xchg1     CHG1   BOTHN  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; small against the resistor
xdump1    DLY1   BOTHN  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; empties the capacitor within 100 ps
xrdly1    CHG1   DLY1   VSS    sky130_fd_pr__res_high_po w=0.35 l=53.0                                                        ; with xcdly1 sets the toggle delay
xcdly1    VDD    DLY1   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=1.7  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; about 28 fF while DLY1 is below the trip
xdly1an   DLY1N  DLY1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; trips low, which offsets the resistor drift with temperature
xdly1ap   DLY1N  DLY1   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
xdly1bn   DLY1D  DLY1N  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
xdly1bp   DLY1D  DLY1N  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; balanced with the nfet

* Near window, timed from the earlier rising input
xchg2     CHG2   ORN    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; small against the resistor
xdump2    DLY2   ORN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; empties the capacitor within 100 ps
xrdly2    CHG2   DLY2   VSS    sky130_fd_pr__res_high_po w=0.35 l=20.0                                                        ; with xcdly2 sets the widest input offset that toggles
xcdly2    VDD    DLY2   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=1.7  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; half of xcdly1
xdly2an   OPEN   DLY2   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; matched to xdly1a
xdly2ap   OPEN   DLY2   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum

* Near flag, caught as the later input rises
* The flag is held for as long as both inputs stay high, so the toggle clock runs in full or not at
* all. An offset close to the window's edge then leaves no runt clock and no late toggle.
xnearinn  NEAR   BOTHN  OPEN   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum, open while either input is low
xnearinp  NEAR   BOTH   OPEN   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
xnearfn   NEARN  NEAR   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
xnearfp   NEARN  NEAR   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; balanced with the nfet
xnearbn   NEARF  NEARN  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum, feedback and clock gate
xnearbp   NEARF  NEARN  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; balanced with the nfet
xnearhn   NEAR   BOTH   NEARF  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
xnearhp   NEAR   BOTHN  NEARF  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
cnear     NEAR   VSS    1f                                                                                                    ; wire estimate

* Clock while both inputs are high after a near rise
xtckn1    TCKN   BOTH   TCK_S1 VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; series triple
xtckn2    TCK_S1 DLY1D  TCK_S2 VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; series triple
xtckn3    TCK_S2 NEARF  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; series triple
xtckp1    TCKN   BOTH   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; light load
xtckp2    TCKN   DLY1D  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; light load
xtckp3    TCKN   NEARF  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; light load
xtckn     TCK    TCKN   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; drives four transmission gates
xtckp     TCK    TCKN   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18  ; balanced with the nfet
cdly1     DLY1   VSS    1f                                                                                                    ; wire estimate
cdly2     DLY2   VSS    1f                                                                                                    ; wire estimate
ctck      TCK    VSS    2f                                                                                                    ; wire estimate
ctckn     TCKN   VSS    2f                                                                                                    ; wire estimate

* ------------------------------------------------------------------------------------------------
* Toggle flop
* ------------------------------------------------------------------------------------------------

* Next state is CHEN and not CH
xnextn1   NEXTN  CHEN   NEXT_S VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum, static timing
xnextn2   NEXT_S SN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
xnextp1   NEXTN  CHEN   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
xnextp2   NEXTN  SN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
cchen     CHEN   VSS    5f                                                                                                    ; wire estimate

* Master, open while TCK is low
xminn     M      TCKN   NEXTN  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
xminp     M      TCK    NEXTN  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
xmfwdn    MN     M      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; drives the slave gate
xmfwdp    MN     M      VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18  ; balanced with the nfet
xmbackn   MF     MN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum, feedback gated
xmbackp   MF     MN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; balanced with the nfet
xmholdn   M      TCK    MF     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
xmholdp   M      TCKN   MF     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum

* Slave, open while TCK is high
xsinn     S      TCK    MN     VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; writes S within 50 ps
xsinp     S      TCKN   MN     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; matched to the nfet
xsfwdn1   SN     S      SFWD_S VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; series pair, drives the CH driver
xsfwdn2   SFWD_S CHEN   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; series pair
xsfwdp1   SN     S      VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; balanced with the series nfets
xsfwdp2   SN     CHEN   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; balanced with the series nfets
xsbackn   SF     SN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  ; feedback and the CHB driver
xsbackp   SF     SN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18  ; balanced with the nfet
xsholdn   S      TCKN   SF     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum
xsholdp   S      TCK    SF     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum

* Chop phase outputs
xchdrvn   CH     SN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; 40 fF pump load and eight chopper gates
xchdrvp   CH     SN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; balanced with the nfet
xchbdrvn  CHB    SF     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; matched to xchdrv
xchbdrvp  CHB    SF     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; balanced with the nfet
cch       CH     VSS    5f                                                                                                    ; wire estimate
cchb      CHB    VSS    5f                                                                                                    ; wire estimate

.ends todlc_pfd
