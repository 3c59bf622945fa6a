* ------------------------------------------------------------------------------------------------
* todlc_refdiv4.spice   TSPC divide-by-4 of the reference for the logic
* ------------------------------------------------------------------------------------------------
* Junction rule: nf fingers of width wf = w/nf have ceil(nf/2) drain strips and floor(nf/2)+1
* source strips, each 0.29 um long (area 0.29*wf, perimeter 2*(0.29+wf)).
* Each stage is a rising-edge TSPC flop whose inverting output feeds its own input, so it toggles.

.subckt todlc_refdiv4 VDD VSS REF CKL

* ------------------------------------------------------------------------------------------------
* Reference input buffer
* ------------------------------------------------------------------------------------------------
xrbn      REFB   REF    VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; small load on the reference net
xrbp      REFB   REF    VDD    VDD    sky130_fd_pr__pfet_01v8     w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18    ; balanced with the nfet
xrcn      CK1    REFB   VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; restores REF polarity
xrcp      CK1    REFB   VDD    VDD    sky130_fd_pr__pfet_01v8     w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18    ; balanced with the nfet

* ------------------------------------------------------------------------------------------------
* First toggle, REF/2
* ------------------------------------------------------------------------------------------------
xa1p1     A1P    QB1    VDD    VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; input stage, series pair
xa1p2     A1     CK1    A1P    VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; input stage, series pair
xa1n      A1     QB1    VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xb1p      B1     CK1    VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98    ; precharge
xb1n1     B1     CK1    B1N    VSS    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice minimum
xb1n2     B1N    A1     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice minimum
xq1p      QB1    B1     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; output stage
xq1n1     QB1    CK1    Q1N    VSS    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice minimum
xq1n2     Q1N    B1     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice minimum
xk2n      CK2    QB1    VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; isolates the dynamic output
xk2p      CK2    QB1    VDD    VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; balanced with the nfet

* ------------------------------------------------------------------------------------------------
* Second toggle, REF/4
* ------------------------------------------------------------------------------------------------
xa2p1     A2P    QB2    VDD    VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; input stage, series pair
xa2p2     A2     CK2    A2P    VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; input stage, series pair
xa2n      A2     QB2    VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xb2p      B2     CK2    VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98    ; precharge
xb2n1     B2     CK2    B2N    VSS    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice minimum
xb2n2     B2N    A2     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice minimum
xq2p      QB2    B2     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; output stage
xq2n1     QB2    CK2    Q2N    VSS    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice minimum
xq2n2     Q2N    B2     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice minimum

* ------------------------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------------------------
xo1n      CKLB   QB2    VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; isolates the dynamic output
xo1p      CKLB   QB2    VDD    VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; balanced with the nfet
xo2n      CKL    CKLB   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; drives 20 fF plus the route in 100 ps
xo2p      CKL    CKLB   VDD    VDD    sky130_fd_pr__pfet_01v8     w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38    ; balanced with the nfet

* ------------------------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------------------------
cwref     REF    VSS    20f                                                 ; wire estimate, reference input
cwckl     CKL    VSS    30f                                                 ; wire estimate, route to the logic

.ends todlc_refdiv4
