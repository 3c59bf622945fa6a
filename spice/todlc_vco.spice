* ------------------------------------------------------------------------------------------------
* todlc_vco.spice   Top-fed NMOS LC oscillator with band bank and CML buffer
* ------------------------------------------------------------------------------------------------
* Junction rule for every MOS device: each diffusion strip is 0.29 um by the finger width, with
* ceil(nf/2) drain strips and floor(nf/2)+1 source strips. Perimeters leave out the gate edges,
* so an inner strip counts 0.58 um and an outer strip adds its finger width.

.subckt todlc_vco VDD VSS EN B0 B1 B2 B3 CPO CPOB VCM IBVCO OUTP OUTN

* ------------------------------------------------------------------------------------------------
* Tail and enable
* ------------------------------------------------------------------------------------------------
* 4 fingers of 5 um, long channel for matching, carry the 100 uA reference
xpref   IBVCO IBVCO VDD   VDD  sky130_fd_pr__pfet_01v8 w=20  l=0.5 nf=4   ad=2.9  as=4.35 pd=1.16 ps=11.7
* 150 fingers, 37.5 times the reference for 3.75 mA
xptail  tap   IBVCO VDD   VDD  sky130_fd_pr__pfet_01v8 w=750 l=0.5 nf=150 ad=109  as=110  pd=43.5 ps=54.1
* pulls the mirror gate to VDD when EN is low
xpen    IBVCO EN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1  ad=0.58 as=0.58 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------------------------
* Tank
* ------------------------------------------------------------------------------------------------
xcoil   tankp tankn tap VSS todlc_coil

* 20 fingers of 3 um. At 30 um the pair could not start band 0 at ss and 125 C, where the
* coil's Q falls to 7.6. The tank common mode sits near 0.8 V at 1.9 mA a side.
xmcorep tankp tankn VSS   VSS  sky130_fd_pr__nfet_01v8 w=60  l=0.15 nf=20  ad=8.7  as=9.57 pd=5.8  ps=12.4
xmcoren tankn tankp VSS   VSS  sky130_fd_pr__nfet_01v8 w=60  l=0.15 nf=20  ad=8.7  as=9.57 pd=5.8  ps=12.4

* fixed tank capacitance, 0.175 pF across, places band 15
xcfix   tankp tankn sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35

* ------------------------------------------------------------------------------------------------
* Band bank
* ------------------------------------------------------------------------------------------------
* A band bit high opens its switches, so band 15 has the least capacitance. Unit MIM is 3.8 um
* square (31 fF) and the unit switch 15 um wide (about 30 ohm).

* bit inverters, 1 um / 0.5 um, static
xpinv0  sw0   B0    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.5 nf=1   ad=0.29 as=0.29 pd=1.58 ps=1.58
xninv0  sw0   B0    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.5 nf=1   ad=0.29 as=0.29 pd=1.58 ps=1.58
xpinv1  sw1   B1    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.5 nf=1   ad=0.29 as=0.29 pd=1.58 ps=1.58
xninv1  sw1   B1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.5 nf=1   ad=0.29 as=0.29 pd=1.58 ps=1.58
xpinv2  sw2   B2    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.5 nf=1   ad=0.29 as=0.29 pd=1.58 ps=1.58
xninv2  sw2   B2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.5 nf=1   ad=0.29 as=0.29 pd=1.58 ps=1.58
xpinv3  sw3   B3    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.5 nf=1   ad=0.29 as=0.29 pd=1.58 ps=1.58
xninv3  sw3   B3    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.5 nf=1   ad=0.29 as=0.29 pd=1.58 ps=1.58

* An open switch leaves its node floating, and the tank swing would then pull the drain 0.5 V
* below ground every cycle, forward-biasing the junction and turning the switch partly on. A
* 50k feed from the centre tap holds each node near 0.8 V instead. A closed switch draws 16 uA
* through its feed from the tail.
xrf0p   tap   bank0p VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
xrf0n   tap   bank0n VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
xrf1p   tap   bank1p VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
xrf1n   tap   bank1n VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
xrf2p   tap   bank2p VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
xrf2n   tap   bank2n VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
xrf3p   tap   bank3p VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
xrf3n   tap   bank3n VSS sky130_fd_pr__res_high_po w=0.35 l=49.2

* bit 0, one unit
xcb0p   tankp bank0p sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcb0n   tankn bank0n sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xsb0p   bank0p sw0 VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=2.18 as=3.26 pd=1.16 ps=9.24
xsb0n   bank0n sw0 VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=2.18 as=3.26 pd=1.16 ps=9.24

* bit 1, two units
xcb1p   tankp bank1p sky130_fd_pr__cap_mim_m3_1 w=5.43 l=5.43
xcb1n   tankn bank1n sky130_fd_pr__cap_mim_m3_1 w=5.43 l=5.43
xsb1p   bank1p sw1 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=8 ad=4.35 as=5.44 pd=2.32 ps=10.4
xsb1n   bank1n sw1 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=8 ad=4.35 as=5.44 pd=2.32 ps=10.4

* bit 2, four units
xcb2p   tankp bank2p sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcb2n   tankn bank2n sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xsb2p   bank2p sw2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=9.79 pd=4.64 ps=12.7
xsb2n   bank2n sw2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=9.79 pd=4.64 ps=12.7

* bit 3, eight units
xcb3p   tankp bank3p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcb3n   tankn bank3n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xsb3p   bank3p sw3 VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=32 ad=17.4 as=18.5 pd=9.28 ps=17.4
xsb3n   bank3n sw3 VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=32 ad=17.4 as=18.5 pd=9.28 ps=17.4

* ------------------------------------------------------------------------------------------------
* Varactors
* ------------------------------------------------------------------------------------------------
* Four groups sit at -0.15, +0.15, +0.45 and +0.7 V gate to well when CPO = CPOB = VCM. The
* kit moves the C-V knee by +-0.112 V at ss and ff, and the tank swing spreads each group's
* large-signal slope over about 0.8 V, so the staggered sum stays flat over the lock window at
* tt, ss and ff. The low groups take their bias on the gate (A), the high ones on the well (B),
* which keeps every gate node under 1.98 V at ff. Each half of the string is 24k, so VCM
* carries no net current.
xrbias1 VDD    biase  VSS sky130_fd_pr__res_high_po w=0.35 l=11.8
xrbias0 biase  biasa  VSS sky130_fd_pr__res_high_po w=0.35 l=7.3
xrbias2 biasa  VCM    VSS sky130_fd_pr__res_high_po w=0.35 l=3.04
xrbias3 VCM    biasb  VSS sky130_fd_pr__res_high_po w=0.35 l=3.37
xrbias4 biasb  biasc  VSS sky130_fd_pr__res_high_po w=0.35 l=7.7
xrbias5 biasc  biasd  VSS sky130_fd_pr__res_high_po w=0.35 l=6.26
xrbias6 biasd  VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=4.81
* 5 pF on each tap. The varactors rectify part of the swing into the taps, and a small
* capacitor let the bias move by tens of mV for over 20 ns after start-up.
xcdeca  biasa  VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdecb  biasb  VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdecc  biasc  VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdecd  biasd  VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* group A1, -0.15 V, gate coupled to the tank, well on CPO
* Coupling of 6 fF a finger, under twice the varactor's mean, so that the MIM corner weighs as
* much as the varactor's own. At ffhot the fast varactor then meets a low MIM, and the two
* partly offset.
xcva1p  tankp  gate1p sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
xcva1n  tankn  gate1n sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
* 5k feeds settle the rectified charge in about 2 ns
xrva1p  gate1p biasb  VSS sky130_fd_pr__res_high_po w=0.35 l=4.76
xrva1n  gate1n biasb  VSS sky130_fd_pr__res_high_po w=0.35 l=4.76
* fingers of 2 um by 0.25 um, short for a usable Q at 5 GHz
xva1p   gate1p CPO    VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=46
xva1n   gate1n CPO    VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=46

* group A2, +0.15 V, 42 fingers
xcva2p  tankp  gate2p sky130_fd_pr__cap_mim_m3_1 w=11.22 l=11.22
xcva2n  tankn  gate2n sky130_fd_pr__cap_mim_m3_1 w=11.22 l=11.22
xrva2p  gate2p biasa  VSS sky130_fd_pr__res_high_po w=0.35 l=4.76
xrva2n  gate2n biasa  VSS sky130_fd_pr__res_high_po w=0.35 l=4.76
xva2p   gate2p CPO    VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=42
xva2n   gate2n CPO    VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=42

* group B1, +0.45 V, gate on CPOB, well coupled to the tank
* 20 fingers only, it sits near the knee at tt and would peak the sum there
xcvb1p  tankp  well1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcvb1n  tankn  well1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xrvb1p  well1p biasc  VSS sky130_fd_pr__res_high_po w=0.35 l=4.76
xrvb1n  well1n biasc  VSS sky130_fd_pr__res_high_po w=0.35 l=4.76
xvb1p   CPOB   well1p VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=20
xvb1n   CPOB   well1n VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=20

* group B2, +0.7 V, 57 fingers
* The well swings below ground on each negative peak. The kit's varactor model has no well
* junction, so the forward bias of the n-well diode there is not simulated.
xcvb2p  tankp  well2p sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xcvb2n  tankn  well2n sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xrvb2p  well2p biasd  VSS sky130_fd_pr__res_high_po w=0.35 l=4.76
xrvb2n  well2n biasd  VSS sky130_fd_pr__res_high_po w=0.35 l=4.76
xvb2p   CPOB   well2p VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=57
xvb2n   CPOB   well2n VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=57

* group T, temperature, 27 fingers
* Gate on a PNP's emitter and well on biasc, about +0.33 V at 27 C. The emitter falls by about
* 0.25 V from -40 to 125 C, so the group sheds capacitance as the coil's loss and the swing pull
* the tank down. It takes no control voltage, so Kvco is not moved.
* 32 um of res_high_po for about 30 uA into a 3.4 um emitter
xrpnp   VDD    biast  VSS sky130_fd_pr__res_high_po w=0.35 l=32
xqref   VSS    VSS    biast sky130_fd_pr__pnp_05v5_W3p40L3p40
xcdect  biast  VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 6 fF coupling a finger and 5k feeds, as in the tuning groups
xcvtp   tankp  gatetp sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcvtn   tankn  gatetn sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xrvtp   gatetp biast  VSS sky130_fd_pr__res_high_po w=0.35 l=4.76
xrvtn   gatetn biast  VSS sky130_fd_pr__res_high_po w=0.35 l=4.76
* 27 fingers lift band 12 by about 38 MHz from -40 to 125 C at ss
xvtp    gatetp biasc  VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=27
xvtn    gatetn biasc  VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=27

* ------------------------------------------------------------------------------------------------
* Band-switched varactors
* ------------------------------------------------------------------------------------------------
* A fixed varactor tunes with the cube of the frequency, so the lowest bands tune least, and at
* the high MIM corner 5.0 GHz falls in bands 13 to 15, where the gain is largest. Group L tunes
* in bands 0 to 3 only and group M in bands 0 to 11. A parked group has its gates pulled to VSS,
* about -0.9 V to the well, where the C-V curve is flat over the whole swing.

* band decode from the bank's inverted bits, static
* lowoff = B2 or B3, midoff = B2 and B3
xplo2   lowoff sw2    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xplo3   lowoff sw3    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xnlo2   lowoff sw2    lowmid VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xnlo3   lowmid sw3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpmi2   midoff sw2    midmid VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpmi3   midmid sw3    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xnmi2   midoff sw2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xnmi3   midoff sw3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* group bias switches, PMOS from the tap, NMOS to VSS
xpswl   biasl  lowoff biase  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xnswl   biasl  lowoff VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpswm   biasm  midoff biasa  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xnswm   biasm  midoff VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
* 5 pF behind each switch, for the rectified charge as on the taps
xcdecl  biasl  VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdecm  biasm  VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* group L, +0.45 V gate to well in bands 0 to 3, 14 fingers
xcvlp   tankp  gatelp sky130_fd_pr__cap_mim_m3_1 w=6.48 l=6.48
xcvln   tankn  gateln sky130_fd_pr__cap_mim_m3_1 w=6.48 l=6.48
xrvlp   gatelp biasl  VSS sky130_fd_pr__res_high_po w=0.35 l=4.76
xrvln   gateln biasl  VSS sky130_fd_pr__res_high_po w=0.35 l=4.76
xvlp    gatelp CPO    VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=14
xvln    gateln CPO    VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=14

* group M, +0.15 V gate to well in bands 0 to 11, 12 fingers
xcvmp   tankp  gatemp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcvmn   tankn  gatemn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrvmp   gatemp biasm  VSS sky130_fd_pr__res_high_po w=0.35 l=4.76
xrvmn   gatemn biasm  VSS sky130_fd_pr__res_high_po w=0.35 l=4.76
xvmp    gatemp CPO    VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=12
xvmn    gatemn CPO    VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=12

* ------------------------------------------------------------------------------------------------
* CML output buffer
* ------------------------------------------------------------------------------------------------
* same fingers as the reference, 100 uA into the NMOS diode
xpbuf   bufbias IBVCO VDD VDD  sky130_fd_pr__pfet_01v8 w=20  l=0.5 nf=4   ad=2.9  as=4.35 pd=1.16 ps=11.7
xnbufd  bufbias bufbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2    ad=0.58 as=1.16 pd=0.58 ps=5.16
* 15 times the diode for 1.5 mA
xnbuft  buftail bufbias VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=30  ad=8.7  as=9.28 pd=8.7  ps=13.3
* low-threshold pair, switched fully by the tank swing
xnbufp  OUTN  tankp buftail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.17 pd=1.16 ps=6.74
xnbufn  OUTP  tankn buftail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.17 pd=1.16 ps=6.74
* 300 ohm loads, 0.45 V swing at 1.5 mA before the output pole
xrloadp VDD   OUTP  VSS sky130_fd_pr__res_high_po w=2.85 l=1.4
xrloadn VDD   OUTN  VSS sky130_fd_pr__res_high_po w=2.85 l=1.4

* ------------------------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------------------------
cwtankp tankp   VSS 15f
cwtankn tankn   VSS 15f
cwtap   tap     VSS 10f
cwbuft  buftail VSS 3f
cwoutp  OUTP    VSS 5f
cwoutn  OUTN    VSS 5f
cwcpo   CPO     VSS 10f
cwcpob  CPOB    VSS 10f
cwvcm   VCM     VSS 5f
cwib    IBVCO   VSS 5f
cwen    EN      VSS 2f
cwb0    B0      VSS 2f
cwb1    B1      VSS 2f
cwb2    B2      VSS 2f
cwb3    B3      VSS 2f
cwbiasl biasl   VSS 3f
cwbiasm biasm   VSS 3f
cwlow   lowoff  VSS 2f
cwmid   midoff  VSS 2f

.ends todlc_vco
