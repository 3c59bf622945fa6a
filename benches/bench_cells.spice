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
* in Hz against Vd. Node fdiv carries the divider's frequency in GHz less 1, so that the first
* evaluation at 0 V asks for no zero frequency, and an XSPICE oscillator integrates it and places
* every DIV edge on an event of its own. The 5 GHz carrier is never simulated and no edge waits
* for the solver's step. Phase is the lead of the bridge's mid-ramp over a REF source's mid-ramp
* at 25 ps, in seconds.
*
* The oscillator drops a rising edge that falls in the first few hundred picoseconds of a run, so
* DIV is held low until start and a loop deck places its first REF edge one period in.
.subckt bench_oscdiv cpo cpob div vdd vss a0=5e9 a1=150e6 a2=0 a3=0 fref=156.25e6 ndiv=32 phase=0
+ start=0
bfdiv fdiv vss v = ({a0} + {a1}*v(cpo,cpob) + {a2}*v(cpo,cpob)**2 + {a3}*v(cpo,cpob)**3)
+ / ({ndiv}*1e9) - 1
aosc  fdiv dclock oscillator
.model oscillator d_osc(cntl_array=[0 1] freq_array=[1e9 2e9] duty_cycle=0.5
+ init_phase={360*(0.5 + (phase + 2e-12)*fref - floor(0.5 + (phase + 2e-12)*fref))}
+ rise_delay=1e-12 fall_delay=1e-12)
venable enable vss pwl(0 0 {start} 0 {start + 10e-12} 1)
aenable [enable] [denable] level
.model level adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
agate [dclock denable] dgated gate
.model gate d_and(rise_delay=1e-12 fall_delay=1e-12)
abridge [dgated] [raw] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
xbuffer raw div vdd vss bench_buffer
.ends bench_oscdiv
