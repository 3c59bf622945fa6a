# todlc

todlc is a 5.0 GHz integer-N LC PLL, delivered as hard IP on SKY130 at 1.8 V, for the transmit
clock of a 10 Gb/s serial link. It locks an LC oscillator to 32 times a 156.25 MHz reference and
gives a complementary CMOS clock at 5.0 GHz, or 2.5 GHz in half-rate mode. The phase detector
inputs and the outputs of its fully differential current-steering charge pump are chopped at half
the reference, so the up and down paths exchange roles every other cycle and their mismatch
averages out. A common-mode loop holds the pump outputs at mid-supply by stretching the PMOS
switch pulses against the NMOS ones. The technique follows *A 10 us Fast Switching PLL
Synthesizer for a GSM/EDGE Base-Station* (ISSCC paper 10.6, Figures 10.6.1 to 10.6.3).

Every analog block is a hand-written SPICE subcircuit of kit devices in `spice/`. The logic
(start-up sequencer, band search, lock detector and registers), the real-number model, the jitter
budget and the pump layout are not built yet; they are listed in `signoff/pending`.

## 1 Block diagram

The signal flow is shown below. Names are the subcircuits, each in its own file.

```
REF --> todlc_pfd --UP,DN,CH--> todlc_cp --CPO,CPOB--> todlc_lf --> todlc_vco --5G--+--> todlc_cmldiv (/2)
          ^  (TG chopper, TSPC      (pump, chop gating,     (MIM, res_high_po,     |          |2.5G
          |   PFD, toggle flop)      CMFB stretcher)         preset switches)      |          +--> todlc_cmldiv (/2)
          |                                                                        v          v          |1.25G
          +------------------------------------------------DIV-- todlc_tspcdiv8 (/8) <-------------------+
todlc_bias --> every block                  todlc_outbuf (5G or 2.5G) --> CKO, CKOB
todlc_refdiv4 --REF/4--> logic (not built yet)
```

The whole PLL is `spice/todlc_top.spice`. Its control inputs are ports until the logic is placed.

## 2 Results

The table gives each row of the specification with its value at tt, ss and ff, the source and the
bench that made it. Every value is from the schematic (no block is drawn yet) and from the
sign-off run of `make test` on a clean clone, recorded in `doc/runs.rst`. A row marked pending is
listed with its reason in `signoff/pending`.

| Row | Limit | tt | ss | ff | Source | Bench |
|-----|-------|----|----|----|--------|-------|
| lock_typical, lock: settled after release | 5 us | 0.53 us | 0.44 us | 0.34 us | schematic, fitted oscillator | lock |
| range_low: lowest frequency | at most 4.90 GHz | 4.562 | 4.374 | 4.770 | schematic | vco |
| range_high: highest frequency | at least 5.10 GHz | 5.409 | 5.226 | 5.587 | schematic | vco |
| band_overlap | at least 1/3 band | 0.61 | 0.48 | 0.60 | schematic | vco |
| static_phase_error (pending) | 15 ps | 6.4 ps | 20.6 ps | 2.4 ps | schematic | pump |
| static_phase_error_mismatch, 8 samples | 15 ps | 5.5 to 12.1 ps | | | schematic | pump |
| spur_ref | -45 dBc | | -71.2 dBc | | schematic | pump |
| spur_half | -45 dBc | | -96.6 dBc | | schematic | pump |
| inlock_count_min, inlock_count_max (pending) | 32 | 32, 32 | 32, 32 | no operating point | schematic | inlock |
| correction_sign (pending) | 1 | 1 | 1 | no operating point | schematic | inlock |
| power | 36 mW | 23.8 mW | | | schematic | inlock |
| duty_full | 45 to 55 % | 50.3 | 49.9 | 50.7 | schematic | outbuf |
| duty_half | 45 to 55 % | 51.9 | 51.5 | 51.9 | schematic | outbuf |
| jitter, bandwidth, phase margin, settling, start-up, model agreement | | pending | | | model | not built yet |
| logic cases, failures, reset, flow slack and violations | | pending | | | | not built yet |

The rows of the design review are listed below.

| Row | Limit | tt | ss | ff | Bench |
|-----|-------|----|----|----|-------|
| bias_start: bias settled after a supply ramp or EN | 2 us | 0.39 us | 0.39 us | 0.34 us | bias |
| refdiv_count | 4 | 4 | 4 | 4 | bias |
| divider_count_min, divider_count_max at 4.0, 5.0 and 6.2 GHz | 32 | 32 | 32 | 32 | div |
| drift_range: Vd holding one band over temperature and supply | 0.4 V | 0.140 V | 0.084 V | 0.148 V | drift |
| device_voltage: oscillator devices | 1.98 V | 1.84 V | 1.77 V | 1.91 V | vco |
| pump_range: Icp over VCM +-0.2 V (pending) | 2 % | 0.60 % | bench stops | 0.45 % | cp |
| reset_pulse_min, reset_pulse_max | 150 to 400 ps | 266 ps | 353 ps | 215 ps | pfd |
| chop_delay: later edge to CH change | at least 1.2 ns | 1.72 ns | 2.38 ns | 1.24 ns | pfd |
| chop_margin: CH change to the next falling edge | at least 0.5 ns | 1.26 ns | 0.58 ns | 1.76 ns | pfd |

Kvco over the lock window is 113 to 192 MHz/V at tt and 81 to 210 MHz/V over the three corners,
wider than the plan's 150 MHz/V +-20 %.

## 3 Use

Two commands do all the set-up on a fresh machine and run the design:

```
make loop CORNER=tt     # whole PLL on transistors, settling from preset
make test               # unit tests, sign-off of every configuration, and the pending list
```

Other targets are listed below.

| Target | What it does |
|--------|--------------|
| `make bench BLOCK=cp CORNER=ss` | one block's bench at one corner (blocks: vco, cp, pfd, bias, lf, refdiv4, cmldiv, tspcdiv8, outbuf; benches: pump, lock, inlock, div, drift) |
| `make corners` | every bench and the whole loop at tt, ss and ff, logs in `build/corners` |
| `make crossings` | each block bench at the crossings sscold, ffhot, ssrlow and ffrhigh |
| `make plots` | the figures in `doc/img` from the last runs |
| `make model`, `make budget`, `make layout`, `make flow`, `make datasheet` | not built yet; each stops with an error |

## 4 Tools

The project needs the tools below on the machine. `make` installs its Python packages (pytest,
and numpy where the system has none) in `build/venv`.

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off; `make test` runs `signoff run` on every configuration in `signoff/` |
| ngspice 45 | every simulation |
| SKY130 PDK under `$PDK_ROOT` | device models (`libs.tech/combined`) |
| Python 3 with numpy | bench scripts and measurements |
| matplotlib | `make plots` only |

Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN`
has every failing item on the pending list and is not signed off.

## 5 Files

The repository is laid out as follows.

| Folder | Contents |
|--------|----------|
| `spice/` | one subcircuit a block, the coil model and the top |
| `benches/` | bench scripts, their decks and the shared measurement code |
| `tests/` | unit tests of the measurement code; `tests/cases` holds test inputs written here |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet sections of each block, runs, design review, and notes on design failures |
| `tools/` | the plot script |
