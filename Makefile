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

.PHONY: all rtl typ corners stage stage-worst hp-corner stability-views biquad-wake mismatch-corners code-sweep model seq flow datasheet record test unit sequencer signoff pending review layout crossed cost clean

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
	$(PYTHON) benches/sim_figures.py build/typ.log --need gain.gain_1k_db wake.wakeup_us wake.active_power_uw

# The whole circuit at one corner, then the gain stage's mismatch run.
corners: rtl layout
	signoff sim $(CONFIG) gain wake --corner $(corner_name) $(corner_at) --out $(SIM_OUT) | tee build/corners.log
	$(MAKE) stage CORNER=$(CORNER) VDD=$(VDD) T=$(T)

# The gain stage's mismatch run alone: the short bench over 16 fixed seeds, recorded with its spread
# and the fit of the RUN level's step from the reset level against A1's offset.
stage: rtl layout
	mkdir -p doc/runs
	{ echo "# Written by make stage (and make corners): signoff sim $(CONFIG) stage_wake --samples 16 at $(corner_name) $(corner_at)"; \
	  signoff sim $(CONFIG) stage_wake --corner $(corner_name) $(corner_at) --samples 16 -j $(JOBS) --out build/sim/stage-$(corner_name) 2>&1; \
	  $(PYTHON) benches/spread.py build/sim/stage-$(corner_name)/spec/stage_wake; } | tee doc/runs/stage_wake_$(corner_name).txt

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

# The biquad's wake-up alone over 16 fixed seeds at tt, recorded with its spread. It simulates the
# OTA's extraction and does not redraw it, so make layout must have run once.
biquad-wake: rtl
	@test -f build/extracted/ota_merged.spice || { echo "biquad-wake: build/extracted/ota_merged.spice is missing (make layout)"; exit 1; }
	mkdir -p doc/runs
	{ echo "# Written by make biquad-wake: signoff sim $(CONFIG) biquad_wake --samples 16 at tt"; \
	  signoff sim $(CONFIG) biquad_wake --corner tt --samples 16 -j $(JOBS) --out $(SIM_OUT) 2>&1; \
	  $(PYTHON) benches/spread.py $(SIM_OUT)/spec/biquad_wake; } | tee doc/runs/biquad_wake_tt.txt

# The whole circuit's wake-up with mismatch, without the tone of the sign-off bench: 8 seeds at
# ss_cold and at ff_hot, and 4 seeds at tt with hp_code 1 and 15.
mismatch-corners: rtl layout
	mkdir -p doc/runs
	{ echo "# Written by make mismatch-corners: signoff sim $(CONFIG) wake_mismatch --samples 8 at ss_cold and at ff_hot"; \
	  signoff sim $(CONFIG) wake_mismatch --corner ss_cold,ff_hot --samples 8 -j $(JOBS) --out build/sim/mismatch-corners 2>&1 \
	    || echo "make mismatch-corners: the run failed or missed a row (exit status $$?)"; \
	  for corner in ss_cold ff_hot; do \
	    echo "## $$corner"; $(PYTHON) benches/spread.py build/sim/mismatch-corners/spec/wake_mismatch --corner $$corner; \
	  done; } | tee doc/runs/mismatch_wake_corners.txt

code-sweep: rtl layout
	mkdir -p doc/runs
	{ echo "# Written by make code-sweep: signoff sim $(CONFIG) wake_mismatch --samples 4 at tt, hp_code 1 and 15"; \
	  for code in 1 15; do \
	    signoff sim $(CONFIG) wake_mismatch --corner tt --at hp_code=$$code --samples 4 -j $(JOBS) \
	      --out build/sim/code-sweep-$$code 2>&1 || echo "make code-sweep: the run at hp_code $$code failed (exit status $$?)"; \
	    echo "## hp_code $$code"; $(PYTHON) benches/spread.py build/sim/code-sweep-$$code/spec/wake_mismatch; \
	  done; } | tee doc/runs/code_sweep.txt

# The high-pass corner read on the transistors at the three corners, beside the model's.
hp-corner: rtl layout
	mkdir -p doc/runs
	{ echo "# Written by make hp-corner: signoff sim $(CONFIG) stage_corner model at tt, ss_cold, ff_hot"; \
	  signoff sim $(CONFIG) stage_corner model --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/sim/hp-corner 2>&1 \
	    || echo "make hp-corner: the run failed or missed a row (exit status $$?)"; } | tee doc/runs/highpass_corner.txt

# The hold-phase loop margins on the OTA's schematic, which the specification names, and on its
# extraction, which the sign-off run simulates.
stability-views: layout
	mkdir -p doc/runs
	{ echo "# Written by make stability-views: signoff sim $(CONFIG) stability at tt, ss_cold, ff_hot, --schematic, then on the configured views"; \
	  echo "## schematic OTA"; \
	  signoff sim $(CONFIG) stability --corner tt,ss_cold,ff_hot --schematic -j 3 --out build/sim/stability-schematic 2>&1 \
	    || echo "make stability-views: the schematic run failed or missed a row (exit status $$?)"; \
	  echo "## extracted OTA"; \
	  signoff sim $(CONFIG) stability --corner tt,ss_cold,ff_hot -j 3 --out build/sim/stability-extracted 2>&1 \
	    || echo "make stability-views: the extracted run failed or missed a row (exit status $$?)"; \
	} | tee doc/runs/stability_views.txt
	! grep -q '^make stability-views: .* failed or missed' doc/runs/stability_views.txt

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

# SIMULATION COST
# The first 80 us of the whole-circuit wake at tt, nominal and with mismatch seed 1, under the
# configuration's transient options and each candidate set of benches/sim_cost.py, two runs at a
# time. It simulates the OTA's extraction and does not redraw it, so make layout must have run once.
cost: rtl
	@test -f build/extracted/ota_merged.spice || { echo "cost: build/extracted/ota_merged.spice is missing (make layout)"; exit 1; }
	mkdir -p doc/runs
	$(PYTHON) benches/sim_cost.py $(CONFIG) --out $(SIM_OUT) --record doc/runs/sim_cost.txt -j 2

clean:
	rm -rf build
