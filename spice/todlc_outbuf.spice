* ------------------------------------------------------------------------------------------------
* todlc_outbuf.spice   CML clock select and CML-to-CMOS output buffer
* ------------------------------------------------------------------------------------------------
* Junction rule: nf fingers of width wf = w/nf have ceil(nf/2) drain strips and floor(nf/2)+1
* source strips, each 0.29 um long (area 0.29*wf, perimeter 2*(0.29+wf)).

.subckt todlc_outbuf VDD VSS IN5P IN5N IN2P IN2N HALF IBOUT CKO CKOB

* ------------------------------------------------------------------------------------------------
* Mode decode
* ------------------------------------------------------------------------------------------------
xhalfbn   HALFB  HALF   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static control
xhalfbp   HALFB  HALF   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; balanced with the nfet
xhalfdn   HALFD  HALFB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static control
xhalfdp   HALFD  HALFB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; balanced with the nfet

* ------------------------------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------------------------------
xbias     IBOUT  IBOUT  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; unit of the 18:1 tail mirror, long for matching
cbias     IBOUT  VSS    20f                                                                                   ; wire estimate, bias route from todlc_bias

* Each tail gate is passed from IBOUT or grounded, so the idle pair carries no current.
xpass5    TAIL5G HALFB  IBOUT VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; passes a static gate voltage
xgnd5     TAIL5G HALFD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds the idle tail off
xpass2    TAIL2G HALFD  IBOUT VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; passes a static gate voltage
xgnd2     TAIL2G HALFB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds the idle tail off


* ------------------------------------------------------------------------------------------------
* CML select
* ------------------------------------------------------------------------------------------------
xtail5    TAIL5  TAIL5G VSS  VSS  sky130_fd_pr__nfet_01v8 w=36   l=0.5  nf=18 ad=5.22 as=5.8  pd=41.2 ps=45.8 ; 18 units, 0.9 mA into 880 ohm
xin5p     MUXN   IN5P   TAIL5 VSS sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=4  ad=1.16 as=1.74 pd=9.16 ps=13.7 ; switches fully on 0.4 V single-ended
xin5n     MUXP   IN5N   TAIL5 VSS sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=4  ad=1.16 as=1.74 pd=9.16 ps=13.7 ; matched to xin5p
xtail2    TAIL2  TAIL2G VSS  VSS  sky130_fd_pr__nfet_01v8 w=36   l=0.5  nf=18 ad=5.22 as=5.8  pd=41.2 ps=45.8 ; 18 units, 0.9 mA into 880 ohm
xin2p     MUXN   IN2P   TAIL2 VSS sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=4  ad=1.16 as=1.74 pd=9.16 ps=13.7 ; same pair as IN5, equal input load
xin2n     MUXP   IN2N   TAIL2 VSS sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=4  ad=1.16 as=1.74 pd=9.16 ps=13.7 ; matched to xin2p
xloadp    VDD    MUXP   VSS       sky130_fd_pr__res_high_po w=2.85 l=6.5                                        ; 880 ohm with its heads, 0.8 V swing at DC
xloadn    VDD    MUXN   VSS       sky130_fd_pr__res_high_po w=2.85 l=6.5                                        ; matched to xloadp
cin5p     IN5P   VSS    10f                                                                                   ; wire estimate
cin5n     IN5N   VSS    10f                                                                                   ; wire estimate
cin2p     IN2P   VSS    10f                                                                                   ; wire estimate
cin2n     IN2N   VSS    10f                                                                                   ; wire estimate
cmuxp     MUXP   VSS    8f                                                                                    ; wire estimate
cmuxn     MUXN   VSS    8f                                                                                    ; wire estimate

* ------------------------------------------------------------------------------------------------
* PMOS gate reference
* ------------------------------------------------------------------------------------------------
* At ss and -40 C the two thresholds add up to nearly the 1.71 V supply, so an inverter held at its
* own trip point runs both devices near subthreshold and has no gain at 5 GHz. The PMOS gates of
* the first two stages are therefore AC-coupled apart and biased from this replica, at IBOUT for
* each micron of width, whatever the corner.
xpref     PBIAS  PBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; unit of the PMOS gate bias
xnref     PBIAS  IBOUT  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; IBOUT into the unit, 1:1 with the diode
xpbiascap PBIAS  VSS              sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                          ; 100 fF, holds PBIAS against coupled ripple

* ------------------------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------------------------
* The NMOS gate is held by the feedback resistor at the level that sinks the PMOS current.
xcoupp    MUXP   ACP              sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                          ; 100 fF, 25x the NMOS gate
xcoupn    MUXN   ACN              sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                          ; matched to xcoupp
xcouppp   MUXP   PGP              sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                          ; 50 fF, 7x the PMOS gate
xcouppn   MUXN   PGN              sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                          ; matched to xcouppp
cplatep   MUXP   VSS    8f                                                                                    ; bottom plate estimate
cplaten   MUXN   VSS    8f                                                                                    ; bottom plate estimate
xfeedp    ACP    A1P    VSS       sky130_fd_pr__res_high_po w=0.35 l=39.5                                       ; about 40 kohm, corner near 100 MHz
xfeedn    ACN    A1N    VSS       sky130_fd_pr__res_high_po w=0.35 l=39.5                                       ; matched to xfeedp
xpgatep   PGP    PBIAS  VSS       sky130_fd_pr__res_high_po w=0.35 l=39.5                                       ; about 40 kohm, corner near 80 MHz
xpgaten   PGN    PBIAS  VSS       sky130_fd_pr__res_high_po w=0.35 l=39.5                                       ; matched to xpgatep
xinv1pn   A1P    ACP    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; low threshold for gain at 5 GHz
xinv1pp   A1P    PGP    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4.8  l=0.15 nf=2 ad=0.696 as=1.39  pd=5.38 ps=10.8 ; 240 uA at the reference density
xinv1nn   A1N    ACN    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; matched to xinv1pn
xinv1np   A1N    PGN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4.8  l=0.15 nf=2 ad=0.696 as=1.39  pd=5.38 ps=10.8 ; matched to xinv1pp

* ------------------------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------------------------
xcoup2p   A1P    NG2P             sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                          ; 50 fF, 10x the NMOS gate
xcoup2n   A1N    NG2N             sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                          ; matched to xcoup2p
xcoup2pp  A1P    PG2P             sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                          ; 72 fF, 7x the PMOS gate
xcoup2pn  A1N    PG2N             sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                          ; matched to xcoup2pp
cplate2p  A1P    VSS    6f                                                                                    ; bottom plate estimate
cplate2n  A1N    VSS    6f                                                                                    ; bottom plate estimate
xfeed2p   NG2P   A2P    VSS       sky130_fd_pr__res_high_po w=0.35 l=39.5                                       ; as in the first stage
xfeed2n   NG2N   A2N    VSS       sky130_fd_pr__res_high_po w=0.35 l=39.5                                       ; matched to xfeed2p
xpgate2p  PG2P   PBIAS  VSS       sky130_fd_pr__res_high_po w=0.35 l=39.5                                       ; as in the first stage
xpgate2n  PG2N   PBIAS  VSS       sky130_fd_pr__res_high_po w=0.35 l=39.5                                       ; matched to xpgate2p
xinv2pn   A2P    NG2P   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58 ; fanout 1.5 from the first stage
xinv2pp   A2P    PG2P   VDD  VDD  sky130_fd_pr__pfet_01v8 w=7    l=0.15 nf=2 ad=1.01  as=2.03  pd=7.58 ps=15.2 ; 350 uA at the reference density
xinv2nn   A2N    NG2N   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58 ; matched to xinv2pn
xinv2np   A2N    PG2N   VDD  VDD  sky130_fd_pr__pfet_01v8 w=7    l=0.15 nf=2 ad=1.01  as=2.03  pd=7.58 ps=15.2 ; matched to xinv2pp

* ------------------------------------------------------------------------------------------------
* Third stage
* ------------------------------------------------------------------------------------------------
* Self-biased at its own trip point, which lies well below mid-supply at ss and -40 C.
xcoup3p   A2P    NG3P             sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                        ; 200 fF, 8x the stage input
xcoup3n   A2N    NG3N             sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                        ; matched to xcoup3p
cplate3p  A2P    VSS    10f                                                                                   ; bottom plate estimate
cplate3n  A2N    VSS    10f                                                                                   ; bottom plate estimate
xfeed3p   NG3P   A3P    VSS       sky130_fd_pr__res_high_po w=0.35 l=39.5                                       ; as in the first stage
xfeed3n   NG3N   A3N    VSS       sky130_fd_pr__res_high_po w=0.35 l=39.5                                       ; matched to xfeed3p
xinv3pn   A3P    NG3P   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5  l=0.15 nf=1 ad=1.02  as=1.02  pd=7.58 ps=7.58 ; fanout 2, low threshold as in the first stages
xinv3pp   A3P    NG3P   VDD  VDD  sky130_fd_pr__pfet_01v8 w=11   l=0.15 nf=4 ad=1.6   as=2.39  pd=12.2 ps=18.2 ; p/n of 3 evens the rise and fall
xinv3nn   A3N    NG3N   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5  l=0.15 nf=1 ad=1.02  as=1.02  pd=7.58 ps=7.58 ; matched to xinv3pn
xinv3np   A3N    NG3N   VDD  VDD  sky130_fd_pr__pfet_01v8 w=11   l=0.15 nf=4 ad=1.6   as=2.39  pd=12.2 ps=18.2 ; matched to xinv3pp

* ------------------------------------------------------------------------------------------------
* Duty-cycle correction
* ------------------------------------------------------------------------------------------------
* Each output is averaged and compared with VDD/2, and the difference current shifts the bias of
* its AC-coupled input. At 5 GHz no stage swings rail to rail before the drivers, so a few percent
* of rise and fall imbalance would otherwise reach the outputs as duty error.
xrefhi    VDD    HALFVDD VSS      sky130_fd_pr__res_high_po w=0.35 l=99.5                                       ; about 100 kohm, 9 uA divider
xreflo    HALFVDD VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=99.5                                       ; matched to xrefhi
xrefcap   HALFVDD VSS             sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                            ; holds the reference against kickback

xavgrp    CKO    AVGP   VSS       sky130_fd_pr__res_high_po w=0.35 l=99.5                                       ; 100 kohm and 240 fF, 24 ns average
xavgcp    AVGP   VSS              sky130_fd_pr__cap_mim_m3_1 w=11 l=11                                          ; 240 fF
xavgrn    CKOB   AVGN   VSS       sky130_fd_pr__res_high_po w=0.35 l=99.5                                       ; matched to xavgrp
xavgcn    AVGN   VSS              sky130_fd_pr__cap_mim_m3_1 w=11 l=11                                          ; matched to xavgcp

xdcctailp DCCP   IBOUT  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; about 2 uA, loop gain low enough not to hunt
xdccsensp ACP    AVGP   DCCP VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16  pd=8.58 ps=8.58 ; low threshold for gates at VDD/2
xdccrefp  DCCMP  HALFVDD DCCP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16  pd=8.58 ps=8.58 ; matched to xdccsensp
xdccmirp  DCCMP  DCCMP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; long for a matched mirror
xdccoutp  ACP    DCCMP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; matched to xdccmirp

xdcctailn DCCN   IBOUT  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched to xdcctailp
xdccsensn ACN    AVGN   DCCN VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16  pd=8.58 ps=8.58 ; low threshold for gates at VDD/2
xdccrefn  DCCMN  HALFVDD DCCN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16  pd=8.58 ps=8.58 ; matched to xdccsensn
xdccmirn  DCCMN  DCCMN  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; long for a matched mirror
xdccoutn  ACN    DCCMN  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; matched to xdccmirn

* ------------------------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------------------------
xdrvpn    CKO    A3P    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=3 ad=1.35  as=1.35  pd=10.5 ps=10.5 ; low threshold, full swing at ss and -40 C
xdrvpp    CKO    A3P    VDD  VDD  sky130_fd_pr__pfet_01v8 w=21   l=0.15 nf=8 ad=3.05  as=3.81  pd=23.3 ps=29.2 ; 50 ps edges into 60 fF at tt
xdrvnn    CKOB   A3N    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=3 ad=1.35  as=1.35  pd=10.5 ps=10.5 ; matched to xdrvpn
xdrvnp    CKOB   A3N    VDD  VDD  sky130_fd_pr__pfet_01v8 w=21   l=0.15 nf=8 ad=3.05  as=3.81  pd=23.3 ps=29.2 ; matched to xdrvpp
ca3p      A3P    VSS    3f                                                                                    ; wire estimate
ca3n      A3N    VSS    3f                                                                                    ; wire estimate
ccko      CKO    VSS    10f                                                                                   ; wire estimate, output port
cckob     CKOB   VSS    10f                                                                                   ; wire estimate, output port
chalf     HALF   VSS    5f                                                                                    ; wire estimate, control port

.ends todlc_outbuf
