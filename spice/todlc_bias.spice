* ------------------------------------------------------------------------------------------------
* todlc_bias.spice   Constant-gm bias, VCM buffer and pump reference
* ------------------------------------------------------------------------------------------------
* Junction rule: nf fingers of width wf = w/nf have ceil(nf/2) drain strips and floor(nf/2)+1
* source strips, each 0.29 um long (area 0.29*wf, perimeter 2*(0.29+wf)).
* Mirror units: PMOS w=8 l=2 and NMOS w=2 l=2, repeated with m, each carry 5 uA at tt.

.subckt todlc_bias VDD VSS EN VCM IBCP IBVCO IBDIV1 IBDIV2 IBOUT

* ------------------------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------------------------
xenbn     ENB    EN     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static control
xenbp     ENB    EN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; balanced with the nfet

* ------------------------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------------------------
xcorep1   NB     PB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2     ; 2 units, 10 uA
xcorep2   PB     PB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2     ; 2 units, diode of the PMOS rail
xcoren1   NB     NB     VSS    VSS    sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2       ; 2 units, diode of the NMOS rail
xcoren2   PB     NB     RS     VSS    sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8       ; K = 4 against xcoren1
xcorers   RS     VSS    VSS           sky130_fd_pr__res_high_po   w=1 l=26                                               ; sets 10 uA at tt, current goes as 1/R^2

* ------------------------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------------------------
* SX is high only while the core carries no current, and then xkick pulls the PMOS rail down.
xkick     PB     SX     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; tens of uA of kick, no more
xsxup     SX     ENB    VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak pull-up, under 1 uA
xsxdn     SX     NB     VSS    VSS    sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; 1 unit, overpowers xsxup once running
xsxoff    SX     ENB    VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the kick off when disabled

* ------------------------------------------------------------------------------------------------
* Disable clamps
* ------------------------------------------------------------------------------------------------
xoffn     NB     ENB    VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static clamp
xoffp     PB     EN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; static clamp

* ------------------------------------------------------------------------------------------------
* Reference divider
* ------------------------------------------------------------------------------------------------
xdivsp    DT     ENB    VDD    VDD    sky130_fd_pr__pfet_01v8     w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74      ; about 100 ohm, matched to xdivsn
xdiv1     DT     D3     VSS           sky130_fd_pr__res_high_po   w=1 l=26.5                                             ; 9 kOhm segment
xdiv2     D3     MID    VSS           sky130_fd_pr__res_high_po   w=1 l=26.5                                             ; 9 kOhm segment
xdiv3     MID    QTR    VSS           sky130_fd_pr__res_high_po   w=1 l=26.5                                             ; 9 kOhm segment
xdiv4     QTR    DB     VSS           sky130_fd_pr__res_high_po   w=1 l=26.5                                             ; 9 kOhm segment
xdivsn    DB     EN     VSS    VSS    sky130_fd_pr__nfet_01v8     w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       ; about 100 ohm, matched to xdivsp

* ------------------------------------------------------------------------------------------------
* VCM buffer
* ------------------------------------------------------------------------------------------------
* Class-AB follower pair with a replica string tied to MID. Each output device matches its replica
* in current density and in source voltage, so VCM copies MID without a loop to compensate.
xvsrc     VG     PB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2     ; 2 units, 10 uA into the replica
xvrn      VG     VG     MID    VSS    sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2   ; replica of xvon, low Vt for headroom at ss cold
xvrp      VH     VH     MID    MID    sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2   ; replica of xvop, own well
xvsnk     VH     NB     VSS    VSS    sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2       ; 2 units, 10 uA out of the replica
xvon      VDD    VG     VCM    VSS    sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8   ; 4 x replica, 40 uA idle
xvop      VSS    VH     VCM    VCM    sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8   ; 4 x replica, own well at VCM
xvgoff    VG     ENB    VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static clamp
xvhoff    VH     EN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; static clamp
xvdec     VCM    VSS    sky130_fd_pr__cap_mim_m3_1  w=44.6 l=44.6                                                        ; 4 pF, takes the first charge of a preset

* ------------------------------------------------------------------------------------------------
* Pump reference, VCM over R
* ------------------------------------------------------------------------------------------------
* The loop forces the quarter tap across two divider segments, which equals VCM across 36 kOhm
* and keeps the follower 0.5 V clear of the pump's diode.
xotat     OT     PB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2     ; 2 units, 10 uA tail
xotap     OM     QTR    OT     VDD    sky130_fd_pr__pfet_01v8     w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16          ; input pair, PMOS for the 0.45 V input
xotan     OO     RX     OT     VDD    sky130_fd_pr__pfet_01v8     w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16          ; matched to xotap
xotlm     OM     OM     VSS    VSS    sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; mirror load
xotlo     OO     OM     VSS    VSS    sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; mirror load
xotcc     OO     VSS    sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7                                                        ; 0.5 pF dominant pole
xcpf      IBCP   OO     RX     VSS    sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16         ; follower, low Vt keeps its gate inside the OTA range
xcpr1     RX     RY     VSS           sky130_fd_pr__res_high_po   w=1 l=26.5                                             ; divider segment copy
xcpr2     RY     VSS    VSS           sky130_fd_pr__res_high_po   w=1 l=26.5                                             ; divider segment copy
xcpoff    OO     ENB    VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static clamp

* ------------------------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------------------------
xovco     IBVCO  NB     VSS    VSS    sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20      ; 20 units, 100 uA sunk
xodiv1    IBDIV1 PB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10    ; 10 units, 50 uA sourced
xodiv2    IBDIV2 PB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5     ; 5 units, 25 uA sourced
xoout     IBOUT  PB     VDD    VDD    sky130_fd_pr__pfet_01v8     w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10    ; 10 units, 50 uA sourced

* ------------------------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------------------------
cwnb      NB     VSS    30f                                                 ; wire estimate, NMOS rail
cwpb      PB     VSS    40f                                                 ; wire estimate, PMOS rail
cwvcm     VCM    VSS    150f                                                ; wire estimate, route to pump, filter and oscillator
cwibcp    IBCP   VSS    60f                                                 ; wire estimate, route to the pump
cwibvco   IBVCO  VSS    60f                                                 ; wire estimate, route to the oscillator
cwibdiv1  IBDIV1 VSS    60f                                                 ; wire estimate, route to the first divider
cwibdiv2  IBDIV2 VSS    60f                                                 ; wire estimate, route to the second divider
cwibout   IBOUT  VSS    60f                                                 ; wire estimate, route to the output buffer
cwen      EN     VSS    20f                                                 ; wire estimate, from the logic

.ends todlc_bias
