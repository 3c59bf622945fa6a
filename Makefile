# ----------------------------------------------------------------------------------------------
# Makefile   Benches, loop runs and sign-off of todlc
# ----------------------------------------------------------------------------------------------
CORNER  ?= tt
BLOCK   ?= vco
CORNERS := tt ss ff
CROSSINGS := sscold ffhot ssrlow ffrhigh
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

corners: setup
	@mkdir -p build/corners
	@for c in $(CORNERS); do for b in vco pump lock inlock outbuf bias pfd cp div drift loop; do \
	  echo "== $$b $$c"; TODLC_CORNER=$$c $(PYTHON) benches/$$b.py > build/corners/$$b.$$c.log 2>&1; \
	  echo "exit $$?" >> build/corners/$$b.$$c.log; cat build/corners/$$b.$$c.log; done; done

crossings: setup
	@mkdir -p build/crossings
	@for c in $(CROSSINGS); do for b in vco outbuf bias pfd cp div drift; do \
	  echo "== $$b $$c"; TODLC_CORNER=$$c $(PYTHON) benches/$$b.py > build/crossings/$$b.$$c.log 2>&1; \
	  echo "exit $$?" >> build/crossings/$$b.$$c.log; cat build/crossings/$$b.$$c.log; done; done

plots: setup
	$(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	$(PYTHON) tools/plots.py

# ----------------------------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------------------------
test: unit signoff pending

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@status=0; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  name=$$(basename $$cfg .toml); echo "== signoff run $$cfg"; signoff run $$cfg || status=1; \
	  echo "== CPU minutes of each bench run ($$name)"; \
	  grep -rH --include=command.log 'cpu_min = ' build/signoff/$$name \
	    | sed -e "s|build/signoff/$$name/||" -e 's|/command.log:| |' || echo "no bench printed its CPU time"; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# ----------------------------------------------------------------------------------------------
# Parts not built yet
# ----------------------------------------------------------------------------------------------
model budget layout flow datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build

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
# Whole-loop run with the logic
# ----------------------------------------------------------------------------------------------
.PHONY: loop-smoke loop-partial

loop-smoke: setup
	TODLC_CORNER=$(CORNER) $(PYTHON) benches/loop.py --smoke

loop-partial: setup
	TODLC_CORNER=$(CORNER) $(PYTHON) benches/loop.py --partial
