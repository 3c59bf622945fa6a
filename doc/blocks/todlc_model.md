# todlc_model  Real-number model and logic bench

## 1 Design

The model is event-driven SystemVerilog in `model/`, one module a block, run by Verilator with
`--timing` at a time precision of 1 fs. No block takes a fixed time step. Each event (a clock
edge, a pump current change, a preset change) moves the loop filter to a new anchor state, and
every block that depends on the control voltage computes it from that anchor with the filter's
exact solution. The modules are listed below.

| Module               | Block            | Behaviour |
|----------------------|------------------|-----------|
| todlc_model_pkg      | shared           | parameter file, tables, filter solution, assertion counter |
| todlc_ref_model      | reference        | REF at target / 32, each edge placed from the origin |
| todlc_refdiv4_model  | todlc_refdiv4    | CKL = REF / 4, 300 ps behind REF |
| todlc_bias_model     | todlc_bias       | ready bias_start_s after EN |
| todlc_pfd_model      | todlc_pfd        | armed by REF and DIV edges, reset pulse reset_s, chop toggle |
| todlc_cp_model       | todlc_cp         | UP and DN currents per ICP code, compliance, residue charge |
| todlc_lf_model       | todlc_lf         | Rz, C1, C2 state solved between events, preset to VCM |
| todlc_vco_model      | todlc_vco        | band table interpolated in Vd, phase integrated exactly |
| todlc_div_model      | dividers         | /2, /2, /8 with HOLD, optional random jitter on DIV |
| todlc_pll_model      | todlc_top        | the blocks above wired as the top |

The logic is the real RTL of `rtl/`, compiled with the model. `tb/todlc_model.sv` is the model
runner and `tb/todlc_tb.sv` the self-checking logic bench.

## 2 Equations

The filter is differential. With a pump current I into CPO and out of CPOB, held between two
events, the state is

    C2 dVd/dt  = I - (Vd - Vc1) / Rz
    C1 dVc1/dt = (Vd - Vc1) / Rz

The total charge C1 Vc1 + C2 Vd grows as I t, and Vd - Vc1 settles exponentially towards
I Rz C1 / (C1 + C2) with tau = Rz C1 C2 / (C1 + C2). While PRESET is high, Vd and Vc1 decay to zero
(every node at VCM) with the time constant preset_s, and the pump current is ignored.

The oscillator frequency is the band's tuning table, linearly interpolated in Vd and held at the
table's ends. Its phase in cycles is the integral of that frequency along the exact Vd(t), taken
by Simpson's rule on panels of at most 250 ps. Each DIV edge is placed where the phase reaches the
next multiple of 16 cycles, by Newton steps to 1e-6 cycle (0.2 fs at 5 GHz). A change of the
filter state, band or enable first advances the phase to that instant along the old trajectory
and then predicts the edge again, so no edge is placed from a stale trajectory.

The pump steers as the transistor block does. Path A (UP) raises Vd with CH low and lowers it with
CH high, and path B (DN) does the opposite, with the currents icp_up and icp_dn of the ICP code.
A current that raises Vd flows from a source into CPO and into a sink from CPOB. The upper half of
the compliance table limits a source (towards VDD) and the lower half a sink (towards VSS), and the
differential current is the nominal one times the weaker of the two fractions. A pulse longer than
0.5 ns is cut into segments so that the current follows Vd. At the end of each reset pulse the
residue of the chop phase, scaled with the code's current, is placed on C2, less the charge that
the UP-to-DN current difference already gave over one reset pulse.

The detector is armed by REF and DIV rising edges through the chopper (path A takes REF while CH is
low). Once both paths are up it clears them reset_s later. The chop phase toggles 1.7 ns after the
later edge when chopping is enabled and that instant lies at least 0.5 ns ahead of the earlier
input's fall, otherwise the toggle is skipped. CHEN low forces CH low at once.

While HOLD is high the divide-by-8 keeps DIV low. The first DIV rising edge comes div_release_s
after HOLD falls, and counting restarts from that edge.

## 3 Parameter file

The model reads one file given by `+params=FILE`, one record a line, `#` starting a comment, SI
units. Any unknown, repeated or missing key, an unparsable number, a compliance table that does
not reach both rails, or a band whose table does not span -VDD to +VDD stops the model with a
message and a non-zero exit. The keys are listed below.

| Key           | Fields          | Use |
|---------------|-----------------|-----|
| fref_hz, ndiv | value           | target = fref_hz x ndiv unless +target_hz is given; ndiv must be 32 |
| vdd, vcm      | value           | rails and common mode of CPO and CPOB |
| icp_up        | CODE AMPS       | path A current, codes 0 to 7 |
| icp_dn        | CODE AMPS       | path B current, codes 0 to 7 |
| compliance    | VOUT FRACTION   | pump current fraction against the output voltage, ascending |
| residue       | CHOP COULOMBS   | net charge into Vd per reference cycle with aligned inputs, taken at code 3 |
| reset_s       | value           | detector reset pulse |
| rz_ohm, c1_f, c2_f | value      | differential filter, C2 with every capacitor on CPO and CPOB |
| tune          | BAND VD HZ      | tuning table of each band, Vd ascending |
| bias_start_s  | value           | EN to bias ready |
| preset_s      | value           | time constant of the preset |
| div_release_s | value           | HOLD falling to the first DIV rising edge |

benches/model.py measures every band at both rails and at Vd = 0, which is all that the band
search reads, since the preset holds Vd at zero through it. A band whose rail frequencies bracket
the target also gets the edge of the control range on the target's side, which tells whether it
holds the target. The bands that hold it get Vd = -0.9 V, -0.6 to +0.6 V in 0.1 V steps and
+0.9 V, where the lock points and their gain are read.

The filter's AC run has the oscillator on its ports, and a Newton step of its operating point
search can put about 100 V across a kit varactor, whose behavioural source then prints a range
error. The run prints its operating point before the AC analysis. Such an error is passed over
only when gmin or source stepping ends the search after it and the printed solution has every
node within the rails by 50 mV and at most 0.2 A drawn from VDD. The oscillator runs that give
the tuning table follow the same rule, with the initial solution of each transient.

A step run reads its file under a narrower rule. The start-up keys bias_start_s, preset_s and
div_release_s may be left out, and so may the tuning of every band but the one given by `+band`,
because the run starts in lock on that band with the bias settled. Whatever the file does hold is
checked as above, and a start-up run still needs every key. The lock bench writes such a file.

The logic bench reads `tests/cases/model_params_{tt,ss,ff}.txt`. They are the parameter files
that the model bench writes at tt, ss and ff, copied by `make logic-params`
(`tools/logic_params.py`), whose first line names the command and the commit. The model bench
prints the largest gap between its own loop figures and the file of its corner
(`model.logic_gap_pct`, row logic_figures, at most 10 %), so the files are made again whenever a
block moves them.

## 4 Assertions

Each assertion below prints its time and cause on stderr. The runner then stops with a non-zero
exit, and the logic bench counts it as a failure of the running case.

| Assertion | Block |
|-----------|-------|
| each output of the filter within VSS and VDD (abs(Vd) / 2 at most min(VCM, VDD - VCM)) | filter |
| Vd inside the band's tuning table, so the frequency is one of the table's | oscillator |
| frequency positive and every DIV edge found by the Newton steps | oscillator |
| no pump pulse on either path longer than a reference period while the pump is enabled | pump |

## 5 Runner

`make model-sim` builds `build/model/obj/Vtodlc_model`. Its two runs are listed below.

| Command | Run |
|---------|-----|
| `+params=FILE +run=startup [+target_hz=F] [+release_phase_ps=P] [+trace=FILE] [+stop_us=80]` | reset, CTRL = 0x03, the real sequencer and search, lock; REF at F / 32; the first DIV edge P after HOLD falls in place of div_release_s |
| `+params=FILE +run=step +band=B +vd0=V [+step_ps=200] [+stop_us=3] +trace=FILE` | logic bypassed, filter at Vd = V, REF at f(B, V) / 32, bias settled, DIV released step_ps after a REF edge with pump and chopping on |

The startup run prints `startup_us`, `settle_us`, `band`, `vd_lock_v` and `locked_us`, and runs on
until lock has been held for 2 us. The trace has one line a DIV rising edge, `time_s error_s`, the
error being DIV minus the nearest REF edge (positive when DIV is late) and the time that of the REF
edge, counted from the release or from the step. settle_us runs from the release (preset falling
with cal_done) to the REF edge after the last error more than 10 ps from the final error, which is
the mean over whole chop periods of the last 1 us. A settled error held less than 1 us, a run
without lock or a failed search prints 99.

## 6 Logic bench

`tb/todlc_tb.sv` runs every case in one simulation, powering the model down and resetting the
logic between cases. Each case prints `case NAME pass` or `case NAME miss: reason`, and the bench
ends with `cases = N` and `failures = N`, failures counting failed checks and model assertions.
`python3 benches/logic.py` (`make logic`, bench `logic` of signoff/todlc.toml) builds and runs it
with the Icarus reset test `tb/todlc_reset_tb.sv`. The cases are listed below.

| Case | Set-up | Expected |
|------|--------|----------|
| start_tt, start_ss, start_ff | corner's parameter file, CTRL = 0x03 | lock within 40 us, band nearest the target, cal_done, no loss, pump and chopping on, Vd within +-0.4 V |
| cal_fail | target 5.6 GHz, above every band | cal_fail, loop left preset, pump never enabled, no lock |
| dr1_placement | ss, every slope 20 % lower, band below the target 1 MHz under it (count 511), next band one step above | that band kept, lock |
| r4_override_short | BAND = 9 under band_override, band 9 at most 400 ppm short from Vd = +0.4 V up | locked never rises |
| dr4_slow_slip | auto_recal, after lock Vd frozen and the oscillator 2000 ppm low | loss within 10 us, loss_of_lock read, new search |
| rv1_long_lock | DIV with 3 ps rms random jitter (fixed seed), 1 ms after lock | locked held, loss_of_lock never set |
| dr8_two_losses | auto_recal, two slips as in dr4 with a relock between | loss_of_lock read high after each loss and low after each write of 1 |
| chop_off | CTRL = 0x01 | ch_en never high, lock |
| half_rate | CTRL = 0x07, then 0x03 in lock | half_rate follows CTRL, lock kept |
| icp_code_0 to icp_code_7 | ICP written before enable | icp output and ICP read back equal the code, lock |
| recal_slip | auto_recal, a 2500 ppm slip held through the search after a loss and through the pull-in, then ended | pull-in bounded, a new search, lock again |
| stall_reported | as recal_slip without auto_recal | STATUS state stalled, no new search |
| enable_cleared | enable cleared in lock and in the search | band 8, locked low and the sequencer's outputs at reset on the same CKL edge |

The pulse-length assertion is switched off in r4_override_short, dr4_slow_slip and dr8_two_losses,
because a loop that slips holds one path up for more than a reference period by design.

## 7 Results

The runner's start-up run at the nominal target is given below, on the parameter files that
`make logic-params` made at commit 62c7511 (model bench on the schematic), run by the runner of
commit de5a75b.

| Command | Corner | startup_us | settle_us | band | vd_lock_v | locked_us |
|---------|--------|------------|-----------|------|-----------|-----------|
| `Vtodlc_model +params=tests/cases/model_params_tt.txt +run=startup` | tt | 28.48 | 1.95 | 9  | -0.085 | 28.48 |
| same with model_params_ss.txt | ss | 28.33 | 2.45 | 11 | -0.061 | 28.33 |
| same with model_params_ff.txt | ff | 28.28 | 1.39 | 6  | -0.062 | 28.28 |

The paragraph below is from the earlier typed parameter files, which are no longer in the
project, and was not run again.

With the target moved from 4.97 to 5.03 GHz in 10 MHz steps at each corner, start-up stayed
between 27.8 and 28.5 us and settle_us between 0.66 and 2.48 us (largest at ss, 5.01 GHz, band
13 at Vd = -0.137 V). With the release phase (`+release_phase_ps`) moved over 0 to 6.3 ns in nine
steps at tt, settle_us ran from 1.38 to 2.38 us and start-up from 27.97 to 28.86 us. The step run (200 ps) at the lock points above undershoots to -52, -71 and -49 ps
at tt, ss and ff and ends at -6.7, -20.1 and -2.2 ps, the static error that the typed residue
gives.

The logic bench's figures from `make logic` at commit d023b71 are listed below.

| Figure | Value |
|--------|-------|
| logic.cases | 22 |
| logic.failures | 0 |
| logic.unknown_outputs | 0 |
| logic.cpu_min (both builds included) | 1.06 |

The planted fault `tests/faults/lock_no_window.patch`, applied to a copy, makes
r4_override_short miss (lock declared with the band 400 ppm short), and recal_slip and
stall_reported with it, and gives failures = 3.

## 8 Limitations

The reference is ideal and the output buffer is not modelled, so half_rate is checked as a logic
output only. The chop toggle window uses the tt detector figures at every corner. The residue is
taken at one lock point, so the model has no static phase error that follows Vd.
