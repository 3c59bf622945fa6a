* ----------------------------------------------------------------------------------------------
* todlc_cmldiv.spice   CML divide-by-2 from two current-steered latches
* ----------------------------------------------------------------------------------------------
* Junction areas follow the usual finger layout with 0.29 um diffusion strips: for nf fingers of
* width wf = w/nf, the drain has int((nf+1)/2) strips and the source int((nf+2)/2), each with
* area wf*0.29 and perimeter 2*(wf+0.29).

.subckt todlc_cmldiv VDD VSS INP INN IB OUTP OUTN

* ----------------------------------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------------------------------
* 50 uA (or 25 uA) in, twenty times that in each tail; long channel for mirror accuracy
xibias   IB    IB VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=0.5  nf=2  ad=0.58 as=1.16 pd=4.58 ps=9.16
xmtail   MTAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5  nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
xstail   STAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5  nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18

* ----------------------------------------------------------------------------------------------
* Clock coupling
* ----------------------------------------------------------------------------------------------
* The clock pairs sit under the data pairs, and both inputs arrive near VDD - 0.2 V. The clock is
* therefore AC-coupled and re-biased near 0.95 V, which keeps the clock pairs and the tails out
* of triode at 1.71 V.
xccp     INP   CLKP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn     INN   CLKN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrbp     CLKP  VBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrbn     CLKN  VBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrtop    VDD   VBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=26.9
xrbot    VBIAS VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=44.7
xcbias   VBIAS VSS  sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ----------------------------------------------------------------------------------------------
* Master latch, transparent while INP is high
* ----------------------------------------------------------------------------------------------
* 770 ohm loads, sized for 0.3 V of swing at the halved current
xrmp     VDD   MP VSS sky130_fd_pr__res_high_po w=2.85 l=5.5
xrmn     VDD   MN VSS sky130_fd_pr__res_high_po w=2.85 l=5.5
* clock pair, full steering with 0.4 V of clock
xmckt    MTRACK CLKP MTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xmckh    MHOLD  CLKN MTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* track pair, sized against the slave's load
xmtrp    MN OUTN MTRACK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xmtrn    MP OUTP MTRACK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* hold pair, loop gain above 1 at half current
xmhdp    MN MP MHOLD VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xmhdn    MP MN MHOLD VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* ----------------------------------------------------------------------------------------------
* Slave latch, transparent while INN is high
* ----------------------------------------------------------------------------------------------
* loads as in the master
xrsp     VDD   OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=5.5
xrsn     VDD   OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=5.5
* clock pair as in the master
xsckt    STRACK CLKN STAIL VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xsckh    SHOLD  CLKP STAIL VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* track pair as in the master
xstrp    OUTN MP STRACK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xstrn    OUTP MN STRACK VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* hold pair as in the master
xshdp    OUTN OUTP SHOLD VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xshdn    OUTP OUTN SHOLD VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* ----------------------------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------------------------
* port wires, with the MIM bottom plate on the inputs
cwinp    INP    VSS 8f
cwinn    INN    VSS 8f
cwib     IB     VSS 5f
cwoutp   OUTP   VSS 8f
cwoutn   OUTN   VSS 8f
* master to slave and clock spine
cwmp     MP     VSS 4f
cwmn     MN     VSS 4f
cwclkp   CLKP   VSS 3f
cwclkn   CLKN   VSS 3f
cwmtail  MTAIL  VSS 2f
cwstail  STAIL  VSS 2f

.ends todlc_cmldiv
