# todlc_logic  Start-up, calibration and lock logic

## 1 Design

The logic is synthesisable SystemVerilog for sky130_fd_sc_hd in `rtl/`, one module a file, with
`rtl/files.f` listing the files in compile order. It runs on CKL, the reference divided by 4
(39.0625 MHz, 25.6 ns), apart from a few flops on REF, on REF delayed by delta and on DIV. The
top is `todlc_logic`.

The sequencer (`todlc_sequencer`) steps the loop through bias start, common-mode settle, preset,
band search and release, and then hands it to the lock detector. Its outputs to the analog blocks
are flops loaded from the next state, so no decoding glitch reaches the bias, the filter switches
or the pump. The lock detector is enabled from the next state, so locked falls on the same CKL
edge as the state when enable is cleared or a new search begins. Lock and loss of lock are decided
by the detector, and the sequencer follows them one CKL cycle later (section 4). The pull-in is
bounded in time, so that a loop which cannot lock on the band kept by the search is searched again
(with CTRL.auto_recal) or reported in STATUS.

A free-running 10-bit counter of DIV rising edges (`todlc_div_counter`) is kept in Gray code in the
DIV domain and brought into CKL through two flops. One CKL cycle is exactly four reference cycles,
so the band search and the lock detector both compare this count with a count of CKL cycles and no
REF counter exists.

The band search (`todlc_band_search`) sets the four band bits from the top. Band code 15 is the
highest frequency, so a trial bit is kept when its count over 128 CKL cycles (512 reference cycles)
is below 512. The last binary trial is one band of the pair that straddles the target, and the other
band of that pair is then counted. The band whose count is nearer 512 is kept, and the search fails
when that count is more than 5 from 512. Five counts are 48.8 MHz, above half the widest band step
at every corner and crossing (by 12 MHz at least, vco.search_margin_mhz), so a band step never
gives a false cal_fail, and with one more count still under the least half width of a band
(60 MHz), so a band that passes holds the target. A search takes five counts, or four when every
band is slow, about 19 us in all.

The phase window (`todlc_phase_window`) samples DIV on REF delayed by delta, where it must be high,
and samples DIV delayed by delta on REF, where it must be low. Both decisions lie delta away from
the lock point, so in lock no flop decides inside its aperture. Each sample sets a sticky flag on
REF (late or early), and the CKL domain reads both flags through synchronisers and clears them
through a request and acknowledge handshake.

The lock detector (`todlc_lock_detector`) clears the flags, takes the difference between the DIV
count and four times the CKL count as its reference, and then checks every CKL cycle that no flag
is set and that the difference has not moved by two counts or more. Three clean windows of 64 CKL
cycles (256 reference cycles each) declare lock, and the difference at that moment becomes the
reference for loss of lock. A flag or a move of two counts while locked is a loss of lock.

## 2 Ports

The ports are listed below. Every output comes from a flop except reg_rdata, which is a
multiplexer of register flops.

| Port         | Direction | Width | Function |
|--------------|-----------|-------|----------|
| ckl          | input     | 1     | logic clock, REF/4 from todlc_refdiv4 |
| ref_clk      | input     | 1     | REF as the detector sees it, 156.25 MHz |
| div          | input     | 1     | DIV from todlc_tspcdiv8 |
| rst_n        | input     | 1     | power-on reset, asserted low asynchronously, released on each clock inside |
| reg_addr     | input     | 2     | register address, CKL domain |
| reg_write    | input     | 1     | write strobe, one CKL cycle |
| reg_wdata    | input     | 8     | write data |
| reg_rdata    | output    | 8     | read data of reg_addr |
| bias_en      | output    | 1     | EN of todlc_bias and todlc_vco |
| preset       | output    | 1     | PRESET of todlc_lf, high holds CPO, CPOB and C1 at VCM |
| band         | output    | 4     | B3..B0 of todlc_vco, reset 8 |
| icp          | output    | 3     | ICP2..ICP0 of todlc_cp, 50 uA x (code + 1), reset 3 |
| cp_en        | output    | 1     | EN of todlc_cp |
| ch_en        | output    | 1     | CHEN of todlc_pfd |
| half_rate    | output    | 1     | HALF of todlc_outbuf |
| div_hold     | output    | 1     | HOLD of todlc_tspcdiv8, changes on a REF rising edge |
| locked       | output    | 1     | STATUS bit 0 |
| cal_done     | output    | 1     | STATUS bit 1 |
| cal_fail     | output    | 1     | STATUS bit 2 |
| loss_of_lock | output    | 1     | STATUS bit 3 |

## 3 Registers

The registers are written and read on CKL. They are listed below. Unused bits read as 0, and
writes to them are ignored.

| Addr | Name   | Bits | Field         | Access | Reset | Function |
|------|--------|------|---------------|--------|-------|----------|
| 0    | CTRL   | 0    | enable        | RW     | 0     | starts the sequence, low returns to idle |
|      |        | 1    | chop_en       | RW     | 1     | allows ch_en |
|      |        | 2    | half_rate     | RW     | 0     | drives half_rate |
|      |        | 3    | band_override | RW     | 0     | skips the search and uses BAND |
|      |        | 4    | auto_recal    | RW     | 0     | a loss of lock or a pull-in time-out starts a new search |
| 1    | BAND   | 3:0  | band          | RW     | 8     | written value used under band_override, reads the band in use |
| 2    | ICP    | 2:0  | icp           | RW     | 3     | pump current code, codes 3 and 4 keep the loop rows (section 3.1) |
| 3    | STATUS | 0    | locked        | RO     | 0     | lock declared |
|      |        | 1    | cal_done      | RO     | 0     | band chosen, by search or by override |
|      |        | 2    | cal_fail      | RO     | 0     | no band within 5 counts of 512 |
|      |        | 3    | loss_of_lock  | W1C    | 0     | a lock was lost since the last clear |
|      |        | 7:4  | state         | RO     | 0     | sequencer state, see section 4 |

A loss of lock in the same cycle as a write that clears loss_of_lock leaves the bit set, so a second
loss is never missed.

### 3.1 Pump current codes

The loop filter is fixed, so ICP moves the bandwidth with the pump current. The table below gives
the closed-loop bandwidth and the least phase margin at each code over every band that holds
5.0 GHz and every lock point of section 5 of the oscillator's datasheet. The figures come from
the model bench (benches/model.py, `model.bw_min_code<k>_mhz`, `model.bw_max_code<k>_mhz` and
`model.pm_min_code<k>_deg`) of commit d8e5aa1, fed by the corner's schematic benches, in the runs
of `make logic-params`. The specification's loop rows ask for 1.5 to 3 MHz and at least 55
degrees.

| ICP | Icp    | Bandwidth tt  | Bandwidth ss  | Bandwidth ff  | Margin tt, ss, ff | Loop rows |
|-----|--------|---------------|---------------|---------------|-------------------|-----------|
| 0   | 50 uA  | 0.62 to 0.69  | 0.56 to 0.62  | 0.70 to 0.74  | 47.9, 52.4, 42.9  | missed    |
| 1   | 100 uA | 1.04 to 1.17  | 0.96 to 1.11  | 1.13 to 1.21  | 59.0, 62.4, 54.7  | missed    |
| 2   | 150 uA | 1.48 to 1.70  | 1.40 to 1.64  | 1.57 to 1.70  | 63.3, 65.2, 60.2  | missed at tt and ss |
| 3   | 200 uA | 1.95 to 2.26  | 1.88 to 2.22  | 2.04 to 2.22  | 64.8, 64.9, 62.8  | kept      |
| 4   | 250 uA | 2.46 to 2.87  | 2.39 to 2.83  | 2.54 to 2.77  | 64.3, 63.4, 63.8  | kept      |
| 5   | 300 uA | 2.99 to 3.50  | 2.90 to 3.43  | 3.06 to 3.36  | 63.1, 61.4, 63.8  | missed    |
| 6   | 350 uA | 3.54 to 4.13  | 3.42 to 4.01  | 3.61 to 3.97  | 61.6, 59.4, 63.1  | missed    |
| 7   | 400 uA | 4.08 to 4.74  | 3.91 to 4.55  | 4.17 to 4.60  | 60.0, 57.3, 62.1  | missed    |

The bandwidths are in MHz and the margins in degrees. Codes 3 (the reset value) and 4 keep every
loop row at tt, ss and ff. The other codes are for test and characterisation only. The static
phase error and the spurs are judged at code 3.

## 4 Sequence

Setting CTRL.enable starts the sequence below. Each state is read in STATUS[7:4], and the outputs
that it holds high are given beside it.

| Code | State   | Outputs high               | Leaves when |
|------|---------|----------------------------|-------------|
| 0    | idle    | none                       | enable is set |
| 1    | bias    | bias_en                    | 2 us have passed |
| 2    | settle  | bias_en                    | 1 us of common-mode settling has passed |
| 3    | preset  | bias_en, preset            | 0.5 us have passed |
| 4    | search  | bias_en, preset            | the search ends |
| 5    | hold    | bias_en, preset, div_hold  | 4 CKL cycles have passed |
| 6    | release | bias_en, div_hold          | 4 CKL cycles have passed |
| 7    | align   | bias_en                    | the DIV count moves |
| 8    | pull-in | bias_en, cp_en, ch_en once the window has held | lock is declared, or 26.2 us have passed |
| 9    | locked  | bias_en, cp_en, ch_en      | lock is lost |
| 10   | failed  | bias_en, preset            | enable is cleared |
| 11   | stalled | bias_en, cp_en, ch_en once the window has held | lock is declared, or auto_recal is set |

The divider runs during the search with div_hold low. At the release div_hold is raised, the preset
is let go, and div_hold falls on a REF rising edge through two REF flops, so the first DIV edge
falls within a fraction of a reference period of REF. The pump is enabled once the synchronised DIV
count has moved after the release, two to three CKL cycles after the first DIV edge, because the
detector has been armed by every REF edge during the hold. Chopping (when CTRL.chop_en is set) is
enabled once the window and the count have held for one window of 256 reference cycles, and it is
withdrawn at any window miss or count move before lock, so that the chop toggle never works through
pull-in errors. Lock is declared after three such windows in a row.

A pull-in that has not declared lock 1024 CKL cycles (26.2 us) after it began is left. With
CTRL.auto_recal set the sequencer returns to the preset state and searches again, as after a loss
of lock. Otherwise it enters the stalled state, which keeps the pump and the lock detector running
and differs from pull-in only in its STATUS code, so lock can still be declared there. Setting
CTRL.auto_recal while stalled starts a new search. In the logic bench a pull-in declared lock 5.1
to 6.6 us after it began, over pump codes 0 to 7 at tt and the start cases at ss and ff (model,
`make logic` at commit 02d4add with a state monitor added to a copy of the bench), of which 4.9 us
is the qualification itself. The bound is four times the slowest of these, at pump code 0.

Special cases are handled as follows:

- With CTRL.band_override set, the preset state leads straight to the hold state, BAND is used and
  cal_done is set.
- A failed search sets cal_fail, leaves the loop preset with the nearer band of the pair on the bus,
  and holds until CTRL.enable is cleared.
- A loss of lock clears locked and sets loss_of_lock. With CTRL.auto_recal set, the sequencer returns
  to the preset state and searches again, otherwise it returns to pull-in and lock is qualified again.
- At a lock and at a loss of lock, locked changes exactly one CKL cycle (25.6 ns) before the state.
  The detector sets or clears locked on one CKL edge, and on the next edge the state moves to 9 or
  leaves it, loss_of_lock is set and the pump outputs follow. A STATUS read in that cycle can
  therefore show locked with state 8 or 11, or locked low with state 9.
- Clearing CTRL.enable takes the state to idle on the next CKL edge from any state. On that same
  edge bias_en, preset, cp_en, ch_en, locked, cal_done and cal_fail fall and band returns to 8, the
  reset value of each, and div_hold falls on one of the next two REF edges. icp and half_rate
  follow their registers, and loss_of_lock keeps its value until it is cleared, so neither is
  changed by enable and no loss of lock is reported. cal_done and cal_fail are also cleared at the
  start of each search.
- If no DIV edge follows the release, the sequencer waits in the align state with the pump off.

### 4.1 Longest pull-in

The model bench (benches/model.py) counts the CKL cycles that each of its five start-up runs spends
in the pull-in and stalled states before the first lock, and prints the longest as
`model.pullin_cycles`. The runs are the measured release and release phases of 0, 1.6, 3.2 and
4.8 ns, at pump code 3. The table below gives the figure against the sequencer's bound of 1024
cycles, from `signoff sim signoff/todlc.toml model --corner <corner>` at commit 3d4cfb7, the model
fed by the corner's schematic block benches.

| Corner | Longest pull-in | Run                  | Band | Bound | CPU minutes |
|--------|-----------------|----------------------|------|-------|-------------|
| tt     | 234 cycles      | release phase 4.8 ns | 9    | 1024  | 3.89        |
| ss     | 241 cycles      | release phase 4.8 ns | 10   | 1024  | 3.84        |
| ff     | 227 cycles      | release phase 3.2 ns | 8    | 1024  | 4.58        |

A sweep of the release phase over one reference period in steps of 0.1 ns (`Vtodlc_model
+run=startup +target_hz=5e9 +release_phase_ps=<phase>` on `tests/cases/model_params_<corner>.txt`,
same commit, 192 runs in 0.29 CPU minutes) gave 213 to 234 cycles at tt, 206 to 241 at ss and 199 to
234 at ff. These files agree with the model bench's own figures at each corner (model.logic_gap_pct
of 0 in the runs above). The longest case is therefore ss in band 10 with a release phase of 4.7 to
6.0 ns, at 241 cycles (6.2 us). The shortest, 199 cycles at ff, is little more than the flag clear
and the three windows of 64 cycles. The rest of each pull-in is the phase settling into the window,
where every miss clears the flags and starts the windows again. In the model the bound therefore
holds with 783 cycles to spare at the slowest corner, room for about four more complete
qualifications.

The bound is not shown to hold for every plant. A phase that keeps leaving the window during
qualification restarts it on each miss, and a behavioural plant in the design review (case T6)
took 1018 of the 1024 cycles in its slowest pull-in that locked. That plant is not one of the
project's benches and was not run again. The logic bench's pump code 0 has the narrowest loop
(section 3.1), and its pull-in of 6.6 us (258 cycles, commit 02d4add) is the longest that the
bench has given. A pull-in that reaches the bound is not lost. Without CTRL.auto_recal the
stalled state keeps the pump and the lock detector running and declares lock there, and with it
a new search starts.

## 5 Timing constants

The intervals are named localparams in `todlc_logic_pkg`, in CKL cycles rounded up. They are listed
below.

| Constant           | CKL cycles | Time     | Use |
|--------------------|------------|----------|-----|
| BIAS_CYCLES        | 79         | 2.02 us  | bias start |
| SETTLE_CYCLES      | 40         | 1.02 us  | common-mode settle |
| PRESET_CYCLES      | 20         | 0.51 us  | preset before the search |
| BAND_SETTLE_CYCLES | 20         | 0.51 us  | settling of each band before its count |
| COUNT_CYCLES       | 128        | 3.28 us  | count of 512 reference cycles |
| WINDOW_CYCLES      | 64         | 1.64 us  | lock window of 256 reference cycles |
| HOLD_CYCLES        | 4          | 102 ns   | each of the hold and release states |
| PULL_IN_CYCLES     | 1024       | 26.2 us  | longest pull-in before a new search or the stalled state |

From enable to the release the sequence takes about 23 us, and lock is declared at least 4.9 us
after the pump is enabled.

## 6 Clock domains

The clock domains and every crossing between them are listed below. Each domain has its own reset
synchroniser, asserted at once by rst_n and released on two flops of its clock.

| From        | To          | Signal                   | Crossing |
|-------------|-------------|--------------------------|----------|
| DIV         | CKL         | DIV count, 10 bits       | Gray code, two flops |
| CKL         | REF         | hold request             | two flops, the second drives div_hold |
| CKL         | REF         | flag clear request       | two flops |
| REF         | CKL         | clear acknowledge        | two flops |
| REF         | CKL         | early and late flags     | two flops each, sticky levels |
| REF delayed | REF         | late sample              | same source, delta apart, timed |
| DIV         | REF, REF delayed | DIV and DIV delayed | phase samples, false paths, resolved in the sticky flags |

## 7 Delta

Delta is set by two sky130_fd_sc_hd__dlygate4sd1_1 cells in `todlc_delay` under SYNTHESIS, and by a
behavioural delay of 0.35 ns otherwise, which Icarus and Verilator with --timing both run. The
rising-edge delay of the pair from the Liberty tables at 23 ps input slew and light load is given
below.

| Liberty          | Delta    |
|------------------|----------|
| tt, 25 C, 1.80 V | 0.34 ns  |
| ss, 100 C, 1.60 V | 0.67 ns |
| ff, -40 C, 1.95 V | 0.23 ns |

The window must hold the static phase error, the jitter and the skew of the REF clock tree against
DIV at ff, and must stay under about 0.7 ns at ss, where the chop toggle stops working. A loop
slipping by 400 ppm (2.6 ps a reference cycle) crosses a window of +-0.35 ns in about 270 reference
cycles, so it can never hold three windows.

## 8 Results

The figures below are from the RTL at commit 02d4add. `make logic-reset` runs
`tb/todlc_reset_tb.sv` in Icarus 13.0. It holds rst_n low with the clocks running, releases it,
and reads every output bit at every register address at ten times up to 46.5 us into the run,
with DIV aligned with REF. It also clears CTRL.enable once in lock and once in the search
and checks every output on the CKL edge that makes the state idle, as section 4 gives them. It stops
with an error on any unknown bit or wrong value. `make synth` maps the design with Yosys 0.69 and
read_slang to the typical Liberty and stops on any latch.

| Run                | Figure            | Value |
|--------------------|-------------------|-------|
| make logic-reset   | unknown_outputs   | 0 |
| make logic-reset   | value_errors      | 0 |
| make synth         | cells             | 936 |
| make synth         | flops             | 193 (180 with reset, 13 with set) |
| make synth         | delay cells       | 4 dlygate4sd1_1 |
| make synth         | latches           | 0 |
| make synth         | area              | 9318 um2 |

The logic bench (`make logic`, or `signoff sim signoff/todlc.toml logic`) runs its self-checking
cases in Verilator around the real-number model, which reads
`tests/cases/model_params_{tt,ss,ff}.txt`. `make logic-params` copies these from the model bench's
own parameter files at each corner (schematic block figures, commit 62c7511), and the model bench
fails when its figures leave them by more than 10 %, so the cases run on the loop that the blocks
measure. The bench and its first 19 cases are described in `doc/blocks/todlc_model.md`. The four
cases below check the pull-in bound, the outputs with enable cleared and the edges of locked, all
at tt.

| Case           | Set-up | Expected |
|----------------|--------|----------|
| recal_slip     | CTRL = 0x13, after lock Vd frozen and the oscillator 2500 ppm low through the new search and its pull-in, released as the next search starts | new search within 26.2 us of the pull-in, no lock in the slip, lock again on the band nearest the target with cal_done |
| stall_reported | CTRL = 0x03, the same slip after lock, released once stalled | STATUS state 11 once the pull-in has run 26.2 us, with the pump on, lock and state 9 after the release |
| enable_cleared | CTRL = 0x03, CTRL = 0x02 in lock, then 0x03 again | every sequencer output at reset and state 0 on the first CKL edge after the write, loss_of_lock low, lock after the new enable |
| lock_edges     | CTRL = 0x03, STATUS read after every CKL edge, after lock the same slip as above | state 9 exactly one CKL edge after locked rises, state 8, loss_of_lock set and ch_en low exactly one edge after locked falls |

The run at commit 23e5554 (RTL around the model, at tt) gave the figures below.

| Run                                   | Figure          | Value |
|---------------------------------------|-----------------|-------|
| signoff sim signoff/todlc.toml logic  | cases           | 23 |
| signoff sim signoff/todlc.toml logic  | failures        | 0 |
| signoff sim signoff/todlc.toml logic  | unknown_outputs | 0 |
| signoff sim signoff/todlc.toml logic  | CPU time        | 0.81 min, most of it the Verilator build |

The case lock_edges is itself tested by `tests/test_logic_edges.py`, which applies each of two
deliberate test bugs (`tests/cases/lock_edges_same_edge.patch` and
`tests/cases/lock_edges_late_state.patch`) to a copy of the sources and runs the bench there. With
locked taken from one more flop the state follows it on the same edge, and with the sequencer
reading locked through one more flop it follows two edges later. The case misses in both, and the
two builds take about 1.6 CPU minutes.

With the logic at commit 02d4add the model runner's start-up from enable to settled lock is 27.9 to
28.8 us at tt, ss and ff over the release phases that the model bench runs (`Vtodlc_model
+run=startup` on each of the three files). The stock OpenROAD flow is not part of this section.
