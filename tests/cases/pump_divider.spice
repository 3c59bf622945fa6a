* ----------------------------------------------------------------------------------------------
* pump_divider.spice   Divider netlist for the stage copy's tests
* ----------------------------------------------------------------------------------------------
.subckt todlc_tspcdiv8 VDD VSS INP INN HOLD DIV

* earlier stages
xp27     CK3   Y2   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn28     CK3   CK2  F2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xclr2    CK3   HOLDS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xclr3    Q3B   HOLDS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* last toggle
xp31     N31   Q3B  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp32     X3    CK3  N31 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn33     X3    Q3B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp34     Y3    CK3  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn35     Y3    X3   E3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn36     E3    CK3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp37     Q3B   Y3   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn38     Q3B   CK3  F3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn39     F3    Y3   VSS VSS sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15

* output driver
xpo1     DIVB  Q3B  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xno1     DIVB  Q3B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpo2     DIV   DIVB VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=2
xno2     DIV   DIVB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15

* wires
cwdiv    DIV   VSS 3f
cwck3    CK3   VSS 2f
xrdiv    INP   AIN  VSS sky130_fd_pr__res_high_po w=0.35 l=110
.ends todlc_tspcdiv8
