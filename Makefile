# clutchband build and verification

CONFIG := signoff/clutchband.toml
PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNER ?= tt
SIM_OUT = build/sim/$@

corner_name = $(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_hot,$(CORNER)))
corner_at = $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))

.PHONY: all rtl typ corners test unit sequencer signoff pending review clean

all: rtl

# RTL
rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv benches/include/sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s sequencer_cosim $^

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv tests/sequencer_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# WHOLE CIRCUIT
typ: rtl
	signoff sim $(CONFIG) gain wake --corner tt --out $(SIM_OUT) | tee build/typ.log
	@grep -E '^\s*(gain_1k_db|wakeup_us|active_power_uw)\b' build/typ.log || { echo "typ: no figures"; exit 1; }

corners: rtl
	signoff sim $(CONFIG) gain wake --corner $(corner_name) $(corner_at) --out $(SIM_OUT) | tee build/corners.log
	signoff sim $(CONFIG) mismatch --corner tt --out $(SIM_OUT)-mismatch | tee -a build/corners.log

# TESTS
unit:
	$(PYTHON) -c 'import pytest, numpy' 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy
	$(PYTHON) -m pytest -q tests

sequencer: build/rtl/sequencer_tb.vvp
	vvp -n $< | tee build/sequencer_tb.log
	@grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/sequencer_tb.log | tail -n 1 | grep -Eq ' 0 failed$$' || { echo "sequencer testbench failed"; exit 1; }

signoff: rtl
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: rtl unit sequencer
	$(MAKE) signoff
	$(MAKE) pending

# DESIGN REVIEW RUNS
# Each record is written by this target and committed with it; a failed run is recorded too.
review: rtl
	mkdir -p doc/runs
	{ echo "# Written by make review: signoff sim ratios at tt, ss_cold, ff_hot"; \
	  signoff sim $(CONFIG) ratios --corner tt,ss_cold,ff_hot --out build/sim/ratios 2>&1; } | tee doc/runs/ratios.txt
	{ echo "# Written by make review: signoff sim swing at ss_cold"; \
	  signoff sim $(CONFIG) swing --corner ss_cold --out build/sim/swing 2>&1; } | tee doc/runs/swing.txt
	{ echo "# Written by make review: signoff sim wake_ramp at ss_cold"; \
	  signoff sim $(CONFIG) wake_ramp --corner ss_cold --out build/sim/wake_ramp 2>&1; } | tee doc/runs/wake_ramp.txt

clean:
	rm -rf build
