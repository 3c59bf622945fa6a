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
* AC coupling and self-biased inverters
* ------------------------------------------------------------------------------------------------
xcoupp    MUXP   ACP              sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                        ; 200 fF, 20x the inverter gate
xcoupn    MUXN   ACN              sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                        ; matched to xcoupp
cplatep   MUXP   VSS    10f                                                                                   ; bottom plate estimate
cplaten   MUXN   VSS    10f                                                                                   ; bottom plate estimate
xfeedp    ACP    A1P    VSS       sky130_fd_pr__res_high_po w=0.35 l=39.5                                       ; about 40 kohm, corner near 100 MHz
xfeedn    ACN    A1N    VSS       sky130_fd_pr__res_high_po w=0.35 l=39.5                                       ; matched to xfeedp
xinv1pn   A1P    ACP    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; low threshold for gain at 5 GHz
xinv1pp   A1P    ACP    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4.8  l=0.15 nf=2 ad=0.696 as=1.39  pd=5.38 ps=10.8 ; trip point near mid-supply
xinv1nn   A1N    ACN    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; matched to xinv1pn
xinv1np   A1N    ACN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4.8  l=0.15 nf=2 ad=0.696 as=1.39  pd=5.38 ps=10.8 ; matched to xinv1pp

* ------------------------------------------------------------------------------------------------
* Inverter chains
* ------------------------------------------------------------------------------------------------
xinv2pn   A2P    A1P    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58 ; fanout 1.5 from the first stage
xinv2pp   A2P    A1P    VDD  VDD  sky130_fd_pr__pfet_01v8 w=7    l=0.15 nf=2 ad=1.01  as=2.03  pd=7.58 ps=15.2 ; same p/n ratio as the first stage
xinv2nn   A2N    A1N    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58 ; matched to xinv2pn
xinv2np   A2N    A1N    VDD  VDD  sky130_fd_pr__pfet_01v8 w=7    l=0.15 nf=2 ad=1.01  as=2.03  pd=7.58 ps=15.2 ; matched to xinv2pp

xinv3pn   A3P    A2P    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4.5  l=0.15 nf=1 ad=1.3   as=1.3   pd=9.58 ps=9.58 ; fanout 2, low threshold as in the first stages
xinv3pp   A3P    A2P    VDD  VDD  sky130_fd_pr__pfet_01v8 w=14   l=0.15 nf=4 ad=2.03  as=3.04  pd=15.2 ps=22.7 ; p/n of 3 evens the rise and fall
xinv3nn   A3N    A2N    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4.5  l=0.15 nf=1 ad=1.3   as=1.3   pd=9.58 ps=9.58 ; matched to xinv3pn
xinv3np   A3N    A2N    VDD  VDD  sky130_fd_pr__pfet_01v8 w=14   l=0.15 nf=4 ad=2.03  as=3.04  pd=15.2 ps=22.7 ; matched to xinv3pp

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
xdrvpn    CKO    A3P    VSS  VSS  sky130_fd_pr__nfet_01v8 w=9    l=0.15 nf=3 ad=1.74  as=1.74  pd=13.2 ps=13.2 ; 40 ps edges into 60 fF
xdrvpp    CKO    A3P    VDD  VDD  sky130_fd_pr__pfet_01v8 w=28   l=0.15 nf=8 ad=4.06  as=5.08  pd=30.3 ps=37.9 ; p/n of 3 evens the rise and fall
xdrvnn    CKOB   A3N    VSS  VSS  sky130_fd_pr__nfet_01v8 w=9    l=0.15 nf=3 ad=1.74  as=1.74  pd=13.2 ps=13.2 ; matched to xdrvpn
xdrvnp    CKOB   A3N    VDD  VDD  sky130_fd_pr__pfet_01v8 w=28   l=0.15 nf=8 ad=4.06  as=5.08  pd=30.3 ps=37.9 ; matched to xdrvpp
ca3p      A3P    VSS    3f                                                                                    ; wire estimate
ca3n      A3N    VSS    3f                                                                                    ; wire estimate
ccko      CKO    VSS    10f                                                                                   ; wire estimate, output port
cckob     CKOB   VSS    10f                                                                                   ; wire estimate, output port
chalf     HALF   VSS    5f                                                                                    ; wire estimate, control port

.ends todlc_outbuf
