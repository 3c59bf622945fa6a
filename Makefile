# ----------------------------------------------------------------------------------------------
# Makefile   Benches, loop runs and sign-off of todlc
# ----------------------------------------------------------------------------------------------
CORNER  ?= tt
BLOCK   ?= vco
CORNERS := tt ss ff
CROSSINGS := sscold ffhot ssrlow ffrhigh sfhot sfcold fshot fscold
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# block name to the bench that exercises it
bench_of = $(or $(filter $(1),vco pump lock inlock outbuf bias pfd cp div drift loop), \
             $(if $(filter $(1),lf refdiv4),bias), \
             $(if $(filter $(1),cmldiv tspcdiv8),div), \
             $(error no bench for block $(1)))

.PHONY: all setup loop bench corners crossings plots test unit signoff pending \
        model budget layout flow datasheet clean

all: test

# ----------------------------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------------------------
$(PYTHON):
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet pytest numpy

setup: $(PYTHON)
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@test -n "$${PDK_ROOT}" -a -d "$${PDK_ROOT}/sky130A/libs.tech/combined" || { echo "PDK_ROOT does not hold the SKY130 PDK"; exit 1; }

# ----------------------------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------------------------
loop: setup
	TODLC_CORNER=$(CORNER) $(PYTHON) benches/loop.py

bench: setup
	TODLC_CORNER=$(CORNER) $(PYTHON) benches/$(strip $(call bench_of,$(BLOCK))).py

# The block benches at tt, ss and ff run in `make test` through signoff. This target runs the whole
# transistor loop at each corner, the corners side by side, one ngspice thread each.
corners: setup
	@mkdir -p build/corners
	@rm -f build/corners/*.log
	@for c in $(CORNERS); do echo $$c; done \
	  | xargs -P $(JOBS) -L 1 sh -c 'log=build/corners/loop.$$0.log; echo "== start loop $$0"; \
	      TODLC_CORNER=$$0 $(PYTHON) benches/loop.py > $$log 2>&1; echo "exit $$?" >> $$log'
	@status=0; echo "== corners: corner, exit code, settling, final error, hold, CPU minutes"; \
	for c in $(CORNERS); do \
	  log=build/corners/loop.$$c.log; \
	  code=$$(sed -n 's/^exit //p' $$log 2>/dev/null | tail -n 1); \
	  settle=$$(sed -n 's/^settle_us = //p' $$log 2>/dev/null | tail -n 1); \
	  final=$$(sed -n 's/^final_error_ps = //p' $$log 2>/dev/null | tail -n 1); \
	  hold=$$(sed -n 's/^hold_us = //p' $$log 2>/dev/null | tail -n 1); \
	  cpu=$$(sed -n 's/^cpu_min = //p' $$log 2>/dev/null | tail -n 1); \
	  if [ "$$code" = "0" ]; then \
	    printf '%-4s exit 0  settle %s us  final %s ps  hold %s us  %s CPU min\n' $$c \
	      "$${settle:-none}" "$${final:-none}" "$${hold:-none}" "$${cpu:-no}"; \
	  else \
	    status=1; \
	    why=$$(grep -h 'bench failed' $$log 2>/dev/null | tail -n 1); \
	    [ -n "$$why" ] || why=$$(grep -v '^exit ' $$log 2>/dev/null | tail -n 1); \
	    printf '%-4s exit %-4s %s\n' $$c "$${code:-none}" "$${why:-no log}"; \
	  fi; \
	done; exit $$status

# Only a bench that could not run fails the target. A figure that misses its limit is not judged
# here, but it is printed with the bench's whole log.
CROSSING_BENCHES := cp vco div pfd outbuf bias drift model
JOBS             ?= 6

crossings: setup
	@mkdir -p build/crossings
	@rm -f build/crossings/*.log
	@for c in $(CROSSINGS); do for b in $(CROSSING_BENCHES); do echo "$$b $$c"; done; done \
	  | xargs -P $(JOBS) -L 1 sh -c 'log=build/crossings/$$0.$$1.log; echo "== start $$0 $$1"; \
	      TODLC_CORNER=$$1 $(PYTHON) benches/$$0.py > $$log 2>&1; echo "exit $$?" >> $$log'
	@for c in $(CROSSINGS); do for b in $(CROSSING_BENCHES); do \
	  echo "== $$b $$c"; cat build/crossings/$$b.$$c.log 2>/dev/null || echo "no log"; done; done
	@status=0; echo "== crossings: bench, crossing, exit code, figures, CPU minutes"; \
	for c in $(CROSSINGS); do for b in $(CROSSING_BENCHES); do \
	  log=build/crossings/$$b.$$c.log; \
	  code=$$(sed -n 's/^exit //p' $$log 2>/dev/null | tail -n 1); \
	  figures=$$(grep -c '^[A-Za-z0-9_]* = ' $$log 2>/dev/null); \
	  cpu=$$(sed -n 's/^cpu_min = //p' $$log 2>/dev/null | tail -n 1); \
	  if [ "$$code" = "0" ]; then \
	    printf '%-8s %-8s exit %-4s %3s figures  %s CPU min\n' $$b $$c $$code $$figures "$${cpu:-no}"; \
	  else \
	    status=1; \
	    why=$$(grep -h 'bench failed' $$log 2>/dev/null | tail -n 1); \
	    [ -n "$$why" ] || why=$$(grep -v '^exit ' $$log 2>/dev/null | tail -n 1); \
	    printf '%-8s %-8s exit %-4s %s\n' $$b $$c "$${code:-none}" "$${why:-no log}"; \
	  fi; \
	done; done; exit $$status

plots: setup
	$(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	$(PYTHON) tools/plots.py

# ----------------------------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------------------------
test: unit signoff pending

unit: setup
	$(PYTHON) -m pytest -q tests

# The fixed reference deck runs first, so that the CPU minutes of each bench can be read against
# the speed of the machine that ran them.
signoff: setup
	@status=0; echo "== reference deck"; $(PYTHON) benches/reference.py || status=1; \
	for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  name=$$(basename $$cfg .toml); echo "== signoff run $$cfg"; signoff run $$cfg || status=1; \
	  echo "== CPU minutes of each bench run ($$name)"; \
	  grep -h 'reference_cpu_s' build/reference/reference.txt 2>/dev/null || echo "no reference deck figure"; \
	  grep -rH --include=command.log 'cpu_min = ' build/signoff/$$name \
	    | sed -e "s|build/signoff/$$name/||" -e 's|/command.log:| |' || echo "no bench printed its CPU time"; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# ----------------------------------------------------------------------------------------------
# Parts not built yet
# ----------------------------------------------------------------------------------------------
budget layout flow datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build

# ----------------------------------------------------------------------------------------------
# Coil
# ----------------------------------------------------------------------------------------------
# Differential Q of the tank coil alone at tt, ss and ff, at 5.0 GHz unless FREQUENCY_GHZ is set
.PHONY: coil-q

coil-q: setup
	$(PYTHON) tools/coil_q.py $(FREQUENCY_GHZ)

# ----------------------------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------------------------
.PHONY: logic-reset synth

logic-reset:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset.vvp -f rtl/files.f tb/todlc_reset_tb.sv
	vvp -n build/logic/reset.vvp

synth:
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c tools/logic_synth.tcl
	@grep -E 'cells$$|Chip area' build/synth/stat.txt

# ----------------------------------------------------------------------------------------------
# Real-number model and logic bench
# ----------------------------------------------------------------------------------------------
.PHONY: model-sim logic

MODEL_SOURCES := model/todlc_model_pkg.sv $(filter-out model/todlc_model_pkg.sv,$(wildcard model/*.sv))
RTL_SOURCES   := $(shell cat rtl/files.f)
VERILATOR     := verilator --binary --timing --assert -O2 -CFLAGS -O2 -j 2 \
                 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY

model-sim: build/model/obj/Vtodlc_model

build/model/obj/Vtodlc_model: $(MODEL_SOURCES) $(RTL_SOURCES) tb/todlc_model.sv
	@mkdir -p build/model
	$(VERILATOR) -Mdir build/model/obj --top-module todlc_model -o Vtodlc_model \
	  $(MODEL_SOURCES) -f rtl/files.f tb/todlc_model.sv > build/model/build.log 2>&1 \
	  || { cat build/model/build.log; exit 1; }

logic: setup
	$(PYTHON) benches/logic.py

# The logic bench's parameter files, copied from the model bench at tt, ss and ff in turn (about
# 6 CPU minutes each). Run again whenever a block netlist or the model bench changes.
.PHONY: logic-params

logic-params: setup
	$(PYTHON) tools/logic_params.py

# ----------------------------------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------------------------------
# Block figures at the corner, the linear loop and the model runs (the runner is built by
# make model-sim from within the bench).
model: setup
	TODLC_CORNER=$(CORNER) $(PYTHON) benches/model.py

# ----------------------------------------------------------------------------------------------
# Whole-loop run with the logic
# ----------------------------------------------------------------------------------------------
.PHONY: loop-smoke loop-partial

loop-smoke: setup
	TODLC_CORNER=$(CORNER) $(PYTHON) benches/loop.py --smoke

loop-partial: setup
	TODLC_CORNER=$(CORNER) $(PYTHON) benches/loop.py --partial
