* ------------------------------------------------------------------------------------------------
* bench_cells.spice   Bench drivers and the fitted oscillator-divider
* ------------------------------------------------------------------------------------------------

* ------------------------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------------------------
* Two kit inverters give a clock source real edges and a real output impedance.
.subckt bench_buffer in out vdd vss
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_buffer

* ------------------------------------------------------------------------------------------------
* Fitted oscillator and divider
* ------------------------------------------------------------------------------------------------
* The oscillator frequency is the cubic fitted to the corner's tuning curve of the chosen band,
* in Hz against Vd. Node tau holds the divider's lead over an ideal 32nd of the frequency, in ns,
* so the divider edge is placed by phase and the 5 GHz carrier is never simulated.
.subckt bench_oscdiv cpo cpob div vdd vss a0=5e9 a1=150e6 a2=0 a3=0 fref=156.25e6 ndiv=32
btau vss tau i = (({a0} + {a1}*v(cpo,cpob) + {a2}*v(cpo,cpob)**2 + {a3}*v(cpo,cpob)**3)
+ / ({ndiv}*{fref}) - 1)
ctau tau vss 1n
bdiv raw vss v = v(vdd,vss)/2*(1 + tanh(40*sin(2*pi*{fref}*(time + v(tau)*1e-9))))
xbuffer raw div vdd vss bench_buffer
.ends bench_oscdiv
