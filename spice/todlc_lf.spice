* ------------------------------------------------------------------------------------------------
* todlc_lf.spice   Floating differential loop filter with preset
* ------------------------------------------------------------------------------------------------
* Junction rule: nf fingers of width wf = w/nf have ceil(nf/2) drain strips and floor(nf/2)+1
* source strips, each 0.29 um long (area 0.29*wf, perimeter 2*(0.29+wf)).
* MIM terminal c1 is the metal-3 bottom plate. Its parasitic to substrate is estimated at 2% of the
* plate capacitance and placed as an explicit capacitor.

.subckt todlc_lf VSS CPO CPOB VCM PRESET

* ------------------------------------------------------------------------------------------------
* Zero resistor, 3.75 kOhm a side
* ------------------------------------------------------------------------------------------------
xrzp      CPO    ZP     VSS  sky130_fd_pr__res_high_po w=1 l=10.38          ; 3.75 kOhm with its heads, half of Rz
xrzn      CPOB   ZN     VSS  sky130_fd_pr__res_high_po w=1 l=10.38          ; matched to xrzp

* ------------------------------------------------------------------------------------------------
* C1, 64 pF
* ------------------------------------------------------------------------------------------------
* Rz, C1 and C2 are the plan's values scaled by 3/4, 4/3 and 4/3, which keeps the loop's zero,
* pole and crossover with the oscillator's lock-point gain of 200 MHz/V at ICP code 3.
* The four 16 pF units alternate their bottom plates so that ZP and ZN carry equal parasitics.
xc1a      ZP     ZN     sky130_fd_pr__cap_mim_m3_1 w=89.30 l=89.30          ; 16 pF unit
xc1b      ZN     ZP     sky130_fd_pr__cap_mim_m3_1 w=89.30 l=89.30          ; 16 pF unit, flipped
xc1c      ZP     ZN     sky130_fd_pr__cap_mim_m3_1 w=89.30 l=89.30          ; 16 pF unit
xc1d      ZN     ZP     sky130_fd_pr__cap_mim_m3_1 w=89.30 l=89.30          ; 16 pF unit, flipped
cc1botp   ZP     VSS    0.64p                                               ; bottom plates of xc1b and xc1d
cc1botn   ZN     VSS    0.64p                                               ; bottom plates of xc1a and xc1c

* ------------------------------------------------------------------------------------------------
* C2, 2.8 pF differential, from each output to ground
* ------------------------------------------------------------------------------------------------
* C2 is the two grounded capacitors alone, so that the pump's common-mode loop keeps all the
* capacitance that the differential budget allows. With the wiring and the pump and oscillator
* ports (about 0.7 pF a side) the differential C2 is about 2.8 pF.
xc2p      CPO    VSS    sky130_fd_pr__cap_mim_m3_1 w=49.30 l=49.30          ; 4.9 pF, bottom plate grounded
xc2n      CPOB   VSS    sky130_fd_pr__cap_mim_m3_1 w=49.30 l=49.30          ; matched to xc2p

* ------------------------------------------------------------------------------------------------
* Preset switches
* ------------------------------------------------------------------------------------------------
* Low-Vt NMOS alone, because the block has no VDD. With PRESET low the gate sits 0.7 V or more
* below both terminals, so the off-state leakage is only that of the junctions.
xspo      CPO    PRESET VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; 260 ohm at ss, settles 128 pF per side in 0.5 us
xspn      CPOB   PRESET VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; matched to xspo
xszp      ZP     PRESET VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; clears C1 without going through Rz
xszn      ZN     PRESET VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; matched to xszp

* ------------------------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------------------------
cwcpo     CPO    VSS    60f                                                 ; wire estimate, pump and oscillator route
cwcpob    CPOB   VSS    60f                                                 ; wire estimate, pump and oscillator route
cwzp      ZP     VSS    30f                                                 ; wire estimate, across the C1 array
cwzn      ZN     VSS    30f                                                 ; wire estimate, across the C1 array
cwvcm     VCM    VSS    40f                                                 ; wire estimate, switch bus
cwpreset  PRESET VSS    20f                                                 ; wire estimate, from the logic

.ends todlc_lf
