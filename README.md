# todlc

todlc is a 5.0 GHz integer-N LC PLL, delivered as hard IP on SKY130 at 1.8 V, for the transmit
clock of a 10 Gb/s serial link. It locks an LC oscillator to 32 times a 156.25 MHz reference and
gives a complementary CMOS clock at 5.0 GHz, or 2.5 GHz in half-rate mode. The phase detector
inputs and the outputs of its fully differential current-steering charge pump are chopped at half
the reference, so the up and down paths exchange roles every other cycle and their mismatch
averages out. A common-mode loop holds the pump outputs at mid-supply by stretching the PMOS
switch pulses against the NMOS ones. The technique follows *A 10 us Fast Switching PLL
Synthesizer for a GSM/EDGE Base-Station* (ISSCC paper 10.6, Figures 10.6.1 to 10.6.3).

Every analog block is a hand-written SPICE subcircuit of kit devices in `spice/`. The logic that
starts the loop, searches its band and watches lock is synthesisable SystemVerilog in `rtl/`, and a
real-number SystemVerilog model of the blocks in `model/` runs around it in Verilator. The jitter
budget, the pump layout, the logic's OpenROAD flow and the datasheet target are not built yet; they
are listed in `signoff/pending`.

## 1 Block diagram

The signal flow is shown below. Names are the subcircuits, each in its own file.

```
REF --> todlc_pfd --UP,DN,CH--> todlc_cp --CPO,CPOB--> todlc_lf --> todlc_vco --5G--+--> todlc_cmldiv (/2)
          ^  (TG chopper, TSPC      (pump, chop gating,     (MIM, res_high_po,     |          |2.5G
          |   PFD, toggle flop)      CMFB stretcher)         preset switches)      |          +--> todlc_cmldiv (/2)
          |                                                                        v          v          |1.25G
          +------------------------------------------------DIV-- todlc_tspcdiv8 (/8, HOLD) <-------------+
todlc_bias --> every block                  todlc_outbuf (5G or 2.5G) --> CKO, CKOB
todlc_refdiv4 --REF/4--> todlc_logic --> band, icp, cp_en, ch_en, preset, div_hold, half_rate, enables
```

The analog top is `spice/todlc_top.spice`. Its control inputs are ports, driven by `todlc_logic`
(`rtl/todlc_logic.sv`, ports and registers in `doc/blocks/todlc_logic.md`).

## 2 Loop

The loop values at the typical corner are listed below. Kvco is per volt of Vd = V(CPO) - V(CPOB)
and is taken at the lock points of the bands that hold 5.0 GHz.

| Quantity                    | Value                                    |
|-----------------------------|------------------------------------------|
| Reference, divider          | 156.25 MHz, N = 32 = 2 x 2 x 8           |
| Kvco at the lock points     | 183 to 211 MHz/V at tt, 179 to 216 MHz/V over tt, ss and ff |
| Pump current                | 200 uA (ICP code 3, reset value); codes 3 and 4 keep the loop rows |
| Rz, C1, C2 (differential)   | 7.5 kOhm, 64 pF, 2.8 pF                  |
| Bandwidth, phase margin     | 1.95 to 2.26 MHz, at least 64.8 degrees at tt (model) |
| Control range, lock window  | Vd = -0.4 to +0.4 V, -0.35 to +0.35 V    |

The filter is the plan's 10 kOhm, 48 pF and 2.1 pF scaled by 3/4, 4/3 and 4/3, because the wider
oscillator bands have a lock-point gain of about 200 MHz/V instead of 150 MHz/V.

A band chosen by the search at either end of the temperature range holds 5.0 GHz inside the lock
window while temperature runs from -40 to 125 C and the supply from 1.71 to 1.89 V (row
drift_range). A group of varactors on no control voltage, biased from a PNP's emitter, lifts the
tank as the coil's loss rises with temperature (`doc/blocks/todlc_vco.md`).

## 3 Results

The table gives each row of the specification with its value at tt, ss and ff, its source and the
bench that made it. The values come from the sign-off run of `make test` on a clean clone of
commit f66e0e3, recorded in `doc/runs.rst` section 2, except for the rows of the pump, settling
and logic benches and the pump's own rows. The pump bench's rows come from `signoff sim
signoff/todlc.toml pump` on commit d01e510 (the pump with regular-Vt cascodes, the bench under the
loop's drivers, its eight mismatch samples at tt), and the settling run's rows from
`TODLC_CORNER=X python3 benches/lock.py` without device bypass on commit 5dbcfff (ff on commit
9554e53 with that option changed alone; `doc/runs.rst` sections 4 and 8). The in-lock rows come
from the clean-clone sign-off of commit 9554e53, and the logic cases from the logic bench on
commit 23e5554. The clean-clone sign-off of commit 6ed2c1d (`doc/runs.rst` section 2)
gave the same worst figures for the pump, settling and in-lock rows. No block
is drawn yet, so no figure comes
from an extracted layout. Model figures come from the real-number model fed by the corner's own
transistor benches. A row marked pending is listed with its reason in `signoff/pending`.

| Row | Limit | tt | ss | ff | Source | Bench |
|-----|-------|----|----|----|--------|-------|
| range_low: lowest frequency | at most 4.90 GHz | 4.538 | 4.430 | 4.620 | schematic | vco |
| range_high: highest frequency | at least 5.10 GHz | 5.443 | 5.433 | 5.430 | schematic | vco |
| band_overlap | at least 1/3 band | 0.54 | 0.58 | 0.51 | schematic | vco |
| jitter (pending) | 1.5 ps | | | | model estimate | not built yet |
| spur_ref | -45 dBc | | -55.7 dBc | | schematic | pump |
| spur_half | -45 dBc | | -77.3 dBc | | schematic | pump |
| static_phase_error | 15 ps | 3.03 ps | 3.83 ps | 2.35 ps | schematic | pump |
| static_phase_error_mismatch, 8 samples | 15 ps | 3.09 to 4.61 ps | | | schematic | pump |
| bandwidth_low, bandwidth_high | 1.5 to 3 MHz | 1.95 to 2.26 | 1.88 to 2.22 | 2.04 to 2.22 | model | model |
| phase_margin | at least 55 deg | 64.8 | 64.9 | 62.8 | model | model |
| settling: after band search | 5 us | 2.23 us | 2.92 us | 1.54 us | model | model |
| startup: enable to settled lock | 40 us | 28.8 us | 29.0 us | 28.7 us | model | model |
| lock_typical, lock: settling run from preset | 5 us | 0.903 us | 0.883 us | 0.819 us | schematic, fitted oscillator | lock |
| model_agreement | 20 % | 1.6 % | 2.1 % | 0.9 % | model against schematic | lock |
| inlock_count_min, inlock_count_max | 32 | 32, 32 | 32, 32 | 32, 32 | schematic | inlock |
| correction_sign | 1 | 1 | 1 | 1 | schematic | inlock |
| power | 36 mW | 24.7 mW | | | schematic | inlock |
| duty_full | 45 to 55 % | 49.6 | 49.5 | 49.2 | schematic | outbuf |
| duty_half | 45 to 55 % | 49.9 | 50.1 | 49.8 | schematic | outbuf |
| logic_cases, logic_failures, logic_reset | at least 5, 0, 0 | 23, 0, 0 | | | RTL around the model | logic |
| route_violations, slack at slow and fast (pending) | 0, at least 0 ns | | | | | not built yet |

The stretch row of the static phase error (5 ps) is met at tt, ss and ff. The drawn pump's
configuration, `signoff/cp.toml`, holds the row pump_offset (15 ps, the pump alone). On the
schematic it gives 5.69, 7.41 and 5.39 ps at tt, ss and ff (cp bench, commit 08cff18), down from
15.8, 18.5 and 15.3 ps before the cascodes were made regular Vt. The pump is not drawn yet, so the
row stands in `signoff/pending`. The rows of the design
review are listed below. All are from the schematic.

| Row | Limit | tt | ss | ff | Bench |
|-----|-------|----|----|----|-------|
| bias_start: bias settled after a supply ramp or EN | 2 us | 0.39 us | 0.39 us | 0.34 us | bias |
| refdiv_count | 4 | 4 | 4 | 4 | bias |
| divider_count_min, divider_count_max at 4.0, 5.0 and 6.2 GHz and after HOLD | 32 | 32 | 32 | 32 | div |
| divider_release: HOLD fall to the first DIV edge | 3.2 ns | 1.68 ns | 1.94 ns | 1.49 ns | div |
| drift_range: Vd holding one band over temperature, supply and placement | 0.35 V | 0.274 V | 0.319 V | 0.265 V | drift |
| device_voltage: oscillator devices | 1.98 V | 1.83 V | 1.75 V | 1.91 V | vco |
| band_half_width: least tuning either side of a band's middle | at least 60 MHz | 65.7 | 66.9 | 64.4 | vco |
| search_margin: search tolerance over half the widest band step | at least 5 MHz | 13.1 | 14.3 | 12.4 | vco |
| kvco_lock_spread: Kvco at the lock points from 200 MHz/V | at most 25 % | 8.6 % | 7.9 % | 10.7 % | vco |
| pump_range: Icp over VCM +-0.2 V | 2 % | 0.15 % | 0.16 % | 0.14 % | cp |
| reset_pulse_min, reset_pulse_max | 150 to 400 ps | 258 ps | 343 ps | 207 ps | pfd |
| chop_delay: later edge to CH change, lock and frequency cases | at least 1.2 ns | 1.62 ns | 2.02 ns | 1.30 ns | pfd |
| chop_margin: CH change to the next falling edge, lock and frequency cases | at least 0.5 ns | 1.19 ns | 0.65 ns | 1.64 ns | pfd |
| logic_figures: gap of the model bench's loop figures to the logic bench's files | at most 10 % | 0 % | 0 % | 0 % | model |

The pump_range row comes from the cp bench on commit 08cff18. Every source and sink of the pump
is saturated at each lock point (least VDS - VDsat 63, 69 and 60 mV at tt, ss and ff in
`cp.sat_margin_mv`, same run), and its common mode departs at most 9.0 mV from VCM after the
enable at the three corners (6.7 mV at tt). The detector's keepers are cut off while the device
they would oppose is on, so it works at the skew corners sf and fs
(`doc/failures/pfd-skew-reset-keeper.md`). The whole transistor loop from preset (`make loop`,
`make corners`) is recorded in `doc/runs.rst` section 5. Its final error on the blocks of commit
fd14bd0 was 35.6 ps at tt, over the row's 15 ps. It was false charge that device bypass left at the
pump outputs under the running tank (`doc/failures/loop-bypass-false-charge.md`). Without bypass,
on the current blocks with the pump's regular-Vt cascodes (`make corners` on commit 9554e53,
schematic), the loop ended at 1.40 ps at tt and 3.08 ps at ss, and the pump bench gives 1.41 ps at
the loop's own lock point at tt. At ff it ended at 0.92 ps, so the whole loop's final error is
under the row's 15 ps at all three corners. The static phase error rows and the whole loop's final
error hold with REF driven as the detector's port table states (`doc/blocks/todlc_pfd.md` section
2).

## 4 Use

Two commands do all the set-up on a fresh machine and run the design:

```
make loop CORNER=tt     # whole PLL on transistors from preset, released by the logic
make test               # unit tests, sign-off of every configuration, and the pending list
```

The sign-off part of `make test` first runs a fixed reference deck (`benches/reference.py`, a
ring oscillator of kit inverters at tt) and prints its ngspice CPU time as `reference_cpu_s`,
again beside the CPU minutes of the bench runs, so that those minutes can be compared between
machines. A reference run that fails fails `make test`.

`CORNER` (or `TODLC_CORNER` for a bench run directly) takes one of the corner names below. A bench
checks its corner, the kit under `$PDK_ROOT`, the netlists and ngspice before it clears the results
of an earlier run, and an unknown name stops it with the list of valid ones.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|--------|---------|--------|-------------|--------------------------|
| tt      | tt | 1.80 V | 27 C   | typical |
| ss      | ss | 1.71 V | 125 C  | high    |
| ff      | ff | 1.89 V | -40 C  | low     |
| sscold  | ss | 1.71 V | -40 C  | high    |
| ffhot   | ff | 1.71 V | 125 C  | low     |
| ssrlow  | ss | 1.71 V | 125 C  | low     |
| ffrhigh | ff | 1.89 V | -40 C  | high    |
| sfhot   | sf | 1.71 V | 125 C  | high    |
| sfcold  | sf | 1.89 V | -40 C  | low     |
| fshot   | fs | 1.71 V | 125 C  | high    |
| fscold  | fs | 1.89 V | -40 C  | low     |

Only tt, ss and ff carry the sign-off rows. The rest are the crossings of `make crossings`.

Other targets are listed below.

| Target | What it does |
|--------|--------------|
| `make bench BLOCK=cp CORNER=ss` | one block's bench at one corner (blocks: vco, cp, pfd, bias, lf, refdiv4, cmldiv, tspcdiv8, outbuf; benches: pump, lock, inlock, div, drift) |
| `make model CORNER=tt` | block figures at the corner, the linear loop and the model runs |
| `make logic` | the self-checking logic bench around the model (Verilator) and the reset test (Icarus) |
| `make logic-reset` | the Icarus reset test alone, prints unknown_outputs |
| `make logic-params` | runs the model bench at tt, ss and ff and copies its parameter files into `tests/cases` for the logic bench |
| `make synth` | maps the logic to sky130_fd_sc_hd with Yosys, no latches, prints the cell count |
| `make coil-q` | the coil alone at tt, ss and ff, its differential Q at 4.6, 5.0 and 5.4 GHz |
| `make model-sim` | builds the model runner `build/model/obj/Vtodlc_model` |
| `make loop-smoke`, `make loop-partial` | the whole loop's first 0.4 us with the release checks; figures of a run still going |
| `make corners` | the whole transistor loop at tt, ss and ff side by side, logs in `build/corners` |
| `make crossings` | each block bench and the model bench at the crossings sscold, ffhot, ssrlow, ffrhigh, sfhot, sfcold, fshot and fscold, in parallel (`CROSSING_BENCHES=pump` runs other benches there) |
| `make plots` | the figures in `doc/img` from the last runs |
| `make budget`, `make layout`, `make flow`, `make datasheet` | not built yet; each stops with an error |

## 5 Tools

The project needs the tools below on the machine. `make` installs its Python packages (pytest,
and numpy where the system has none) in `build/venv`.

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off; `make test` runs `signoff run` on every configuration in `signoff/` |
| ngspice 45 | every simulation, with d_cosim for the whole-loop run |
| SKY130 PDK under `$PDK_ROOT` | device models (`libs.tech/combined`), sky130_fd_sc_hd for synthesis |
| Verilator 5 | the model runner and the logic bench |
| Icarus Verilog 13 | the reset test and the logic inside the whole-loop run |
| Yosys | `make synth` only |
| Python 3 with numpy | bench scripts and measurements |
| matplotlib | `make plots` only |

Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN`
has every failing item on the pending list and is not signed off.

## 6 Files

The repository is laid out as follows.

| Folder | Contents |
|--------|----------|
| `spice/` | one subcircuit a block, the coil model and the top |
| `rtl/` | the logic, one module a file, with its file list `files.f` |
| `model/` | the real-number models of the blocks |
| `tb/` | the model runner, the logic bench and the reset test |
| `benches/` | bench scripts, their decks and the shared measurement code |
| `tests/` | unit tests of the measurement code; `tests/cases` holds test inputs written here, `tests/faults` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet sections of each block, runs, design review, and notes on design failures |
| `tools/` | the plot script, the synthesis script and the generator of the logic bench's parameter files |
