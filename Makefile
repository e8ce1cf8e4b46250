# ============================================================================
# Makefile  -  build, test and main-job targets of larldo
# ============================================================================

PYTHON   ?= /usr/bin/python3
IVERILOG ?= iverilog
BUILD    := build
VENV     := $(BUILD)/venv
SIGNOFF  := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff

SAR_RTL  := rtl/larldo_sar.sv
COSIM    := $(BUILD)/rtl/larldo_sar_cosim.vvp

WAKE_CORNER := tt_27C_1v26
WAKE_LOAD   := 5m
WAKE_RUN    := $(BUILD)/signoff/larldo.sim.wake/spec/wake/$(WAKE_CORNER)_iload_$(WAKE_LOAD)

HELD_CORNERS := ss_m40C_1v20 ff_105C_1v32

.PHONY: all rtl layout layout-rules layout-png venv test test-python test-rtl wake held-trim crossings signoff clean

all: rtl

# ----------------------------------------------------------------------------
# Python for the measurement scripts
# ----------------------------------------------------------------------------
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# SAR for ngspice d_cosim
# ----------------------------------------------------------------------------
rtl: $(COSIM)

$(COSIM): $(SAR_RTL) rtl/larldo_sar_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s larldo_sar_cosim -o $@ $^

# ----------------------------------------------------------------------------
# Drawn blocks, one Magic script each
# ----------------------------------------------------------------------------
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/ldo_*.tcl)))
KLAYOUT_ENV  := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

layout: $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.tcl layout/build.sh layout/extblock.py | venv
	$(KLAYOUT_ENV) layout/build.sh $* $@

# LU.b and wide-line spacing, measured apart from the kit's deck
layout-rules: layout venv
	@gds=$$(ls $(BUILD)/gds/*.gds 2>/dev/null); \
	if [ -z "$$gds" ]; then \
	    echo "layout-rules: no cell is drawn yet, $(BUILD)/gds holds no GDS to measure"; \
	else \
	    $(VENV)/bin/python layout/rules.py $$gds; \
	fi

# Small committed views of the drawn blocks, made from their GDS
layout-png: $(LAYOUT_CELLS:%=doc/%_layout.png)

# the trim DAC is a long strip, so its view gets its own shape
PLOT_SIZE_ldo_trim_dac := --width 1600 --height 320

doc/%_layout.png: $(BUILD)/gds/%.gds layout/plot_gds.py | venv
	$(VENV)/bin/python layout/plot_gds.py $(PLOT_SIZE_$*) $< $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: test-python test-rtl

test-python: venv
	$(VENV)/bin/python -m pytest -q tests

test-rtl:
	tb/run_sar_tb.sh

# ----------------------------------------------------------------------------
# Main job, the whole regulator waking at typical
# ----------------------------------------------------------------------------
wake: venv rtl layout
	$(SIGNOFF) sim signoff/larldo.toml wake --corner $(WAKE_CORNER) --at iload=$(WAKE_LOAD)
	$(VENV)/bin/python benches/wake_plot.py $(WAKE_RUN)/wake.dat $(BUILD)/wake_tt.png \
	    --title "wake at $(WAKE_CORNER), $(WAKE_LOAD)A, ldo_ea, ldo_trim_dac and ldo_latch extracted"
	@echo "plot in $(BUILD)/wake_tt.png"

# ----------------------------------------------------------------------------
# Record, trim held across temperature with 30 mismatch samples
# ----------------------------------------------------------------------------
# Each corner takes about ten minutes; a missed row is printed, not stopped on.
held-trim: venv rtl layout
	@for corner in $(HELD_CORNERS); do \
	    $(SIGNOFF) sim signoff/larldo.toml cal --corner $$corner \
	        --out $(BUILD)/held_trim/$$corner | tee $(BUILD)/held_trim_$$corner.log; \
	done

# ----------------------------------------------------------------------------
# Record, each block at the crossings of its corner ranges
# ----------------------------------------------------------------------------
# Runs benches/crossings/runs.txt, CROSS_JOBS at a time, without mismatch,
# and prints each run's row lines. A missed row is printed, not stopped on.
CROSS_JOBS ?= 2

crossings: venv rtl layout
	@mkdir -p $(BUILD)/crossings
	@grep -v '^#' benches/crossings/runs.txt | grep . | \
	    xargs -P $(CROSS_JOBS) -L 1 sh -c 'out=$(BUILD)/crossings/$$0.$$1.$$2; rm -rf $$out; \
	        $(SIGNOFF) sim benches/crossings/$$0.toml $$1 \
	        --corner $$2 --samples 0 --out $$out > $$out.log 2>&1 || echo "crossings: $$0 $$1 $$2 failed"'
	@for log in $(BUILD)/crossings/*.log; do echo "== $$(basename $$log .log)"; \
	    grep -v '^Not a sign-off' $$log; done | tee $(BUILD)/crossings.txt

# ----------------------------------------------------------------------------
# Real-number model against the transistors at one corner
# ----------------------------------------------------------------------------
MODEL_CORNER ?= tt_27C_1v26

.PHONY: model

model: venv rtl layout
	$(SIGNOFF) sim signoff/larldo.toml model --corner $(MODEL_CORNER)

# ----------------------------------------------------------------------------
# Model parameters of the SAR bench, from the model bench at typical
# ----------------------------------------------------------------------------
TB_PARAMS_CORNER := tt_27C_1v26
TB_PARAMS_RUN    := $(BUILD)/tb_params
TB_PARAMS_ARGS   := $(TB_PARAMS_RUN)/spec/model/$(TB_PARAMS_CORNER)/model.args
TB_PARAMS_CELLS  := ldo_ea ldo_trim_dac ldo_latch

.PHONY: tb-params

# The first line names the run, so the extracted blocks are checked before it is written.
tb-params: venv rtl layout
	rm -rf $(TB_PARAMS_RUN)
	$(SIGNOFF) sim signoff/larldo.toml model --corner $(TB_PARAMS_CORNER) --out $(TB_PARAMS_RUN)
	@for cell in $(TB_PARAMS_CELLS); do \
	    test -s $(TB_PARAMS_RUN)/cells/$$cell/flat.spice || { echo "tb-params: $$cell was not extracted"; exit 1; }; \
	done
	test -s $(TB_PARAMS_ARGS)
	{ echo "# generated by make tb-params from 'signoff sim signoff/larldo.toml model --corner $(TB_PARAMS_CORNER)', schematic with ldo_ea, ldo_trim_dac and ldo_latch extracted"; \
	  cat $(TB_PARAMS_ARGS); } > tb/model_tt.args.new
	mv tb/model_tt.args.new tb/model_tt.args

# ----------------------------------------------------------------------------
# Sign-off of every configuration
# ----------------------------------------------------------------------------
signoff: venv rtl
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)/rtl $(BUILD)/signoff $(BUILD)/wake_tt.png
