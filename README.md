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

The table gives each row of the specification with its value, the corner, the source (model,
schematic or extracted layout) and the run that made it. Rows of the design review follow. A row
marked pending is listed with its reason in `signoff/pending`.

| Row | Limit | Value | Corner | Source | Run |
|-----|-------|-------|--------|--------|-----|
| lock_typical | settled within 10 ps, held 1 us, by 5 us | see section 3 | tt | schematic | bench lock |
| lock (every corner) | as above | see section 3 | tt, ss, ff | schematic | bench lock |
| range_low, range_high | 4.90 to 5.10 GHz covered | see section 3 | every corner | schematic | bench vco |
| band_overlap | at least 1/3 band | see section 3 | every corner | schematic | bench vco |
| static_phase_error | at most 15 ps | see section 3 | every corner | schematic | bench pump |
| spur_ref, spur_half | at most -45 dBc | see section 3 | ss | schematic | bench pump |
| inlock counts, correction sign, power | 32 cycles, sign 1, 36 mW | see section 3 | every corner | schematic | bench inlock |
| duty_full, duty_half | 45 to 55 % | see section 3 | every corner | schematic | bench outbuf |
| jitter, bandwidth, phase margin, settling, start-up, model agreement | | pending | | model | not built yet |
| logic cases, failures, reset, flow slack and violations | | pending | | | not built yet |

## 3 Figures of the last runs

See `doc/runs.rst`, which names each run, its corner and its CPU time.

## 4 Use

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

## 5 Tools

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

## 6 Files

The repository is laid out as follows.

| Folder | Contents |
|--------|----------|
| `spice/` | one subcircuit a block, the coil model and the top |
| `benches/` | bench scripts, their decks and the shared measurement code |
| `tests/` | unit tests of the measurement code; `tests/cases` holds test inputs written here |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet sections of each block, runs, design review, and notes on design failures |
| `tools/` | the plot script |
