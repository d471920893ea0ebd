# clutchband build and verification

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CONFIG := signoff/clutchband.toml
PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNER ?= tt
SIM_OUT = build/sim/$@

corner_name = $(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_hot,$(CORNER)))
corner_at = $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))

.PHONY: all rtl typ corners stage-worst model seq flow datasheet record test unit sequencer signoff pending review layout crossed clean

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
typ: rtl layout
	signoff sim $(CONFIG) gain wake --corner tt --out $(SIM_OUT) | tee build/typ.log
	@grep -E '^\s*(gain_1k_db|wakeup_us|active_power_uw)\b' build/typ.log || { echo "typ: no figures"; exit 1; }

# The gain stage's mismatch run: the short bench over 16 fixed seeds, recorded with its spread.
corners: rtl layout
	mkdir -p doc/runs
	signoff sim $(CONFIG) gain wake --corner $(corner_name) $(corner_at) --out $(SIM_OUT) | tee build/corners.log
	{ echo "# Written by make corners: signoff sim stage_wake --samples 16 at $(corner_name) $(corner_at)"; \
	  signoff sim $(CONFIG) stage_wake --corner $(corner_name) $(corner_at) --samples 16 -j $(JOBS) --out $(SIM_OUT)-stage 2>&1; \
	  $(PYTHON) benches/spread.py $(SIM_OUT)-stage/spec/stage_wake; } | tee doc/runs/stage_wake_$(corner_name).txt

# The worst seed of the record at tt, rerun at ss_cold and ff_hot. Seeds run in order, so the first
# SAMPLES seeds are run and the worst is the last of them.
stage-worst: rtl layout
	mkdir -p doc/runs build/sim
	for corner in ss_cold ff_hot; do \
	  signoff sim $(CONFIG) stage_wake --corner $$corner --samples $(SAMPLES) -j $$(( ($(JOBS) + 1) / 2 )) \
	    --out build/sim/stage-worst-$$corner > build/sim/stage-worst-$$corner.log 2>&1 & \
	done; wait
	{ echo "# Written by make stage-worst SAMPLES=$(SAMPLES): signoff sim stage_wake --samples $(SAMPLES) at ss_cold and at ff_hot"; \
	  for corner in ss_cold ff_hot; do \
	    cat build/sim/stage-worst-$$corner.log; \
	    echo "## $$corner"; $(PYTHON) benches/spread.py build/sim/stage-worst-$$corner/spec/stage_wake; \
	  done; } | tee doc/runs/stage_wake_worst.txt

# MODEL
# The OTA and capacitor-ratio runs at each sign-off corner, the parameter file that they give, and
# the model's corners, Q, gain and THD (build/sim/model/spec/model/CORNER/params.json).
model: layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3 --out build/sim/model | tee build/model.log

# SEQUENCER
# The reset test and the self-checking bench around the model, then the stock OpenROAD flow.
seq: rtl
	signoff sim $(CONFIG) sequencer flow --out build/sim/seq | tee build/seq.log

flow:
	flow/run.sh

# DATASHEET
# record copies the table of the last whole sign-off run into doc/runs/signoff, and datasheet reruns
# the model bench at tt and writes doc/datasheet.md and its plots from that record.
datasheet: layout
	$(PYTHON) -c 'import matplotlib, PIL, numpy' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib pillow numpy
	$(PYTHON) doc/datasheet.py

record:
	$(PYTHON) doc/datasheet.py --record build/signoff/clutchband

# LAYOUT
PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/ota.py build/layout/ota.gds
	signoff extract signoff/ota.toml ota
	$(PYTHON_EXE) layout/gain_network.py build/layout/gain_network.gds
	signoff extract signoff/gain_network.toml gain_network
	$(PYTHON) layout/merge_extracted.py build/extracted/ota.spice build/extracted/ota_merged.spice
	$(PYTHON) layout/merge_extracted.py build/extracted/gain_network.spice build/extracted/gain_network_merged.spice

# TESTS
unit:
	$(PYTHON) -c 'import pytest, numpy' 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy
	$(PYTHON) -m pytest -q tests

sequencer: build/rtl/sequencer_tb.vvp
	vvp -n $< | tee build/sequencer_tb.log
	@grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/sequencer_tb.log | tail -n 1 | grep -Eq ' 0 failed$$' || { echo "sequencer testbench failed"; exit 1; }

signoff: rtl layout
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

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

# CROSSED CORNERS
# The block benches at the crossings that the sign-off corners leave out, then the same benches at
# the sign-off corners for comparison, through a scratch configuration that adds the clock bench.
# Not part of CI. The record is committed, and a failed run is recorded too.
CROSSED := benches/crossed/crossed.toml
CROSSED_CORNERS := ss_lowrc,ff_highrc,ff_1v62_hot,ss_1v98_cold,sf_typ,fs_typ,tt_avdd_low,tt_avdd_high,ff_avdd_high
CROSSED_BENCHES := bias stability ratios clock

crossed: layout
	mkdir -p build/crossed doc/runs
	printf 'include = "%s"\n\n[[bench]]\nname = "clock"\ndeck = "benches/clock.sp"\nminutes = 20\n' $(CONFIG) > build/crossed/signoff_corners.toml
	{ echo "# Written by make crossed: signoff sim $(CROSSED) $(CROSSED_BENCHES) at $(CROSSED_CORNERS), then at tt, ss_cold, ff_hot"; \
	  signoff sim $(CROSSED) $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j $(JOBS) --out build/sim/crossed/crossings 2>&1 \
	    || echo "make crossed: the run at the crossings failed or missed a row (exit status $$?)"; \
	  signoff sim build/crossed/signoff_corners.toml $(CROSSED_BENCHES) --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/sim/crossed/signoff_corners 2>&1 \
	    || echo "make crossed: the run at the sign-off corners failed or missed a row (exit status $$?)"; \
	} | tee doc/runs/crossed_corners.txt
	! grep -q '^make crossed: .* failed or missed' doc/runs/crossed_corners.txt

clean:
	rm -rf build
