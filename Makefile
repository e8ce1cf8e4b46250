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

# ----------------------------------------------------------------------------
# Datasheet curves, each from its own runs
# ----------------------------------------------------------------------------
# Every signoff sim below runs one bench at one corner, one after the other.
# signoff sim exits 1 on a missed row (step_ring), so its status is printed,
# not stopped on; a run that wrote no data makes its plot fail.
CURVES        := $(BUILD)/curves
CURVE_JOBS    ?= 2
CURVE_SIM      = $(SIGNOFF) sim signoff/larldo.toml $(1) --corner $(2) $(3) -j $(CURVE_JOBS) \
                 --out $(CURVES)/$(1)_$(2) || echo "curves: signoff sim $(1) at $(2) ended with a missed row or an error"
CURVE_RUN      = $(CURVES)/$(1)_$(2)/spec/$(1)/$(2)$(if $(3),_iload_$(3))/$(4)
CURVE_PLOT    := $(VENV)/bin/python benches
CURVE_NETLIST := schematic with ldo_ea, ldo_trim_dac and ldo_latch extracted
COMMA         := ,

.PHONY: curves curve-psrr curve-loop curve-step curve-step-small curve-noise curve-dac curve-boost curve-short curve-limit

curves: curve-psrr curve-loop curve-step curve-step-small curve-noise curve-dac curve-boost curve-short curve-limit

curve-psrr: venv layout
	$(call CURVE_SIM,psrr,tt_27C_1v26,--at iload=5m)
	$(call CURVE_SIM,psrr,ss_105C_1v20,--at iload=5m)
	$(CURVE_PLOT)/psrr_plot.py doc/psrr.png \
	    --run $(call CURVE_RUN,psrr,tt_27C_1v26,5m,psrr.dat) "tt_27C_1v26, 5 mA" \
	    --run $(call CURVE_RUN,psrr,ss_105C_1v20,5m,psrr.dat) "ss_105C_1v20, 5 mA" \
	    --title "psrr bench, tt_27C_1v26 and ss_105C_1v20, 5 mA, $(CURVE_NETLIST)"

curve-loop: venv layout
	$(call CURVE_SIM,loop,tt_27C_1v26)
	$(call CURVE_SIM,loop,ss_m40C_1v20)
	$(CURVE_PLOT)/loop_plot.py doc/loop.png \
	    --run $(call CURVE_RUN,loop,tt_27C_1v26,100u,tian.dat) "tt_27C_1v26, 0.1 mA" \
	    --run $(call CURVE_RUN,loop,tt_27C_1v26,5m,tian.dat) "tt_27C_1v26, 5 mA" \
	    --run $(call CURVE_RUN,loop,ss_m40C_1v20,100u,tian.dat) "ss_m40C_1v20, 0.1 mA" \
	    --run $(call CURVE_RUN,loop,ss_m40C_1v20,5m,tian.dat) "ss_m40C_1v20, 5 mA" \
	    --title "loop bench, Tian probe on the GATE wire, tt_27C_1v26 and ss_m40C_1v20, 0.1 and 5 mA, $(CURVE_NETLIST)"

curve-step: venv layout
	$(call CURVE_SIM,step,tt_27C_1v26)
	$(call CURVE_SIM,step,ss_m40C_1v20)
	$(CURVE_PLOT)/step_plot.py doc/step.png \
	    --run $(call CURVE_RUN,step,tt_27C_1v26,,step.dat) "tt_27C_1v26" \
	    --run $(call CURVE_RUN,step,ss_m40C_1v20,,step.dat) "ss_m40C_1v20" \
	    --title "step bench, 0.1 to 5 mA and back in 20 ns, tt_27C_1v26 and ss_m40C_1v20, $(CURVE_NETLIST)"

curve-step-small: venv layout
	$(call CURVE_SIM,step_small,tt_27C_1v26)
	$(CURVE_PLOT)/step_plot.py doc/step_small.png \
	    --run $(call CURVE_RUN,step_small,tt_27C_1v26,100u,step.dat) "0.1 to 0.11 mA" \
	    --run $(call CURVE_RUN,step_small,tt_27C_1v26,5m,step.dat) "5 to 5.5 mA" \
	    --title "step_small bench, 10% load steps in 2 ns at 0.1 and 5 mA, tt_27C_1v26, $(CURVE_NETLIST)"

curve-noise: venv layout
	$(call CURVE_SIM,noise,tt_27C_1v26)
	$(call CURVE_SIM,noise,ss_105C_1v20)
	$(CURVE_PLOT)/noise_plot.py doc/noise.png \
	    --run $(call CURVE_RUN,noise,tt_27C_1v26,100u,noise.dat) "tt_27C_1v26, 0.1 mA" \
	    --run $(call CURVE_RUN,noise,tt_27C_1v26,5m,noise.dat) "tt_27C_1v26, 5 mA" \
	    --run $(call CURVE_RUN,noise,ss_105C_1v20,100u,noise.dat) "ss_105C_1v20, 0.1 mA" \
	    --run $(call CURVE_RUN,noise,ss_105C_1v20,5m,noise.dat) "ss_105C_1v20, 5 mA" \
	    --title "noise bench, an estimate from .noise with the logic held static and the clock not running, tt_27C_1v26 and ss_105C_1v20, 0.1 and 5 mA, $(CURVE_NETLIST)"

curve-dac: venv layout
	$(call CURVE_SIM,dac,tt_27C_1v26)
	$(call CURVE_SIM,dac,ss_m40C_1v20)
	$(call CURVE_SIM,dac,ff_105C_1v32)
	$(CURVE_PLOT)/dac_plot.py doc/dac.png \
	    --run $(call CURVE_RUN,dac,tt_27C_1v26,,dac.dat) "tt_27C_1v26" \
	    --run $(call CURVE_RUN,dac,ss_m40C_1v20,,dac.dat) "ss_m40C_1v20" \
	    --run $(call CURVE_RUN,dac,ff_105C_1v32,,dac.dat) "ff_105C_1v32" \
	    --title "dac bench, search state with the pass device held off, tt_27C_1v26, ss_m40C_1v20 and ff_105C_1v32, $(CURVE_NETLIST)"

# The run without the boost is made in a copy of the tree whose top level
# has the XBOOST line taken out, so that both runs share every other file.
BOOST_CORNER := ss_105C_1v20
NO_BOOST     := $(BUILD)/no_boost

curve-boost: venv layout
	$(call CURVE_SIM,step,$(BOOST_CORNER))
	rm -rf $(NO_BOOST)
	mkdir -p $(NO_BOOST)/$(BUILD)
	git ls-files | tar -cf - -T - | tar -xf - -C $(NO_BOOST)
	cp -r $(BUILD)/gds $(NO_BOOST)/$(BUILD)/
	sed -i '/^XBOOST /d' $(NO_BOOST)/spice/larldo_analog.spice
	cd $(NO_BOOST) && $(SIGNOFF) sim signoff/larldo.toml step --corner $(BOOST_CORNER) -j $(CURVE_JOBS) \
	    --out $(CURDIR)/$(CURVES)/step_no_boost || echo "curves: the run without the boost ended with a missed row"
	$(CURVE_PLOT)/step_plot.py doc/boost.png \
	    --run $(CURVES)/step_no_boost/spec/step/$(BOOST_CORNER)/step.dat "without the boost" \
	    --run $(call CURVE_RUN,step,$(BOOST_CORNER),,step.dat) "with the boost" \
	    --title "step bench, 0.1 to 5 mA and back in 20 ns, $(BOOST_CORNER), with and without ldo_boost, $(CURVE_NETLIST)"

# signoff sim empties its --out folder first, so the two loads at
# ss_105C_1v20 are one sweep rather than two runs into the same folder.
curve-short: venv layout
	$(call CURVE_SIM,short,ss_105C_1v20,--at iload=5m$(COMMA)100u)
	$(call CURVE_SIM,short,tt_27C_1v26,--at iload=5m)
	$(CURVE_PLOT)/short_plot.py doc/short.png \
	    --run $(call CURVE_RUN,short,ss_105C_1v20,5m,short.dat) "ss_105C_1v20, 5 mA" \
	    --run $(call CURVE_RUN,short,tt_27C_1v26,5m,short.dat) "tt_27C_1v26, 5 mA" \
	    --run $(call CURVE_RUN,short,ss_105C_1v20,100u,short.dat) "ss_105C_1v20, 0.1 mA" \
	    --title "short bench, VOUT shorted through 1 Ohm for 3 us and released, ss_105C_1v20 and tt_27C_1v26, 5 and 0.1 mA, $(CURVE_NETLIST)"

curve-limit: venv layout
	$(call CURVE_SIM,limit,tt_27C_1v26)
	$(call CURVE_SIM,limit,ss_m40C_1v20)
	$(call CURVE_SIM,limit,ss_105C_1v20)
	$(call CURVE_SIM,limit,ff_m40C_1v32)
	$(call CURVE_SIM,limit,ff_105C_1v32)
	$(CURVE_PLOT)/limit_plot.py doc/limit.png \
	    --run $(call CURVE_RUN,limit,tt_27C_1v26,,limit.dat) "tt_27C_1v26" \
	    --run $(call CURVE_RUN,limit,ss_m40C_1v20,,limit.dat) "ss_m40C_1v20" \
	    --run $(call CURVE_RUN,limit,ss_105C_1v20,,limit.dat) "ss_105C_1v20" \
	    --run $(call CURVE_RUN,limit,ff_m40C_1v32,,limit.dat) "ff_m40C_1v32" \
	    --run $(call CURVE_RUN,limit,ff_105C_1v32,,limit.dat) "ff_105C_1v32" \
	    --title "limit bench, VOUT against a resistive load from 0.1 mA to a 1 Ohm short, run mode with the code held, five corners, $(CURVE_NETLIST)"

# ----------------------------------------------------------------------------
# Results tables of the datasheet and the README, from the last full run
# ----------------------------------------------------------------------------
TABLES_RUN ?= $(BUILD)/signoff/larldo

.PHONY: tables

tables: venv
	$(VENV)/bin/python doc/tables.py --run $(TABLES_RUN) --rst doc/results.rst.inc --readme README.md

# ----------------------------------------------------------------------------
# Records, calibration sweeps of the real-number model
# ----------------------------------------------------------------------------
# The model bench runs at each corner first, one signoff sim at a time, and
# its parameters and header are reused by every sweep. A sweep stops with an
# error when a model run is missing its point lines or did not settle.
SWEEP_CORNERS  := tt_27C_1v26 ss_m40C_1v20 ss_105C_1v20 ff_m40C_1v32 ff_105C_1v32
SWEEP_CELLS    := ldo_ea ldo_trim_dac ldo_latch
SWEEP_BUILD    := $(BUILD)/sweeps
SWEEP_RUNS     := $(SWEEP_BUILD)/corners
SWEEP_JOBS     ?= 2
SWEEP          := $(VENV)/bin/python sweeps/sweep.py --corners-dir $(SWEEP_RUNS) --jobs $(SWEEP_JOBS)
SWEEP_MODEL    := $(SAR_RTL) model/larldo_model.sv sweeps/larldo_sweep_tb.sv sweeps/sweep.py
SWEEP_BLOCKS   := benches/model.py benches/model_extract.py benches/model_at.py

SWEEP_POINTS   := 1200
SWEEP_TEMPS    := -40 27 105
SWEEP_VINS     := 1.20 1.23 1.26 1.29 1.32
SWEEP_OFFSETS  := -8 -4 0 4 8
SWEEP_VIN_AT   := tt_27C_1v26 ss_105C_1v20 ff_m40C_1v32
SWEEP_TITLE    := make sweep-cal, real-number model with parameters from block runs of the model bench \
                  at each corner (ldo_ea, ldo_trim_dac and ldo_latch extracted), $(SWEEP_POINTS) offsets a corner

.PHONY: sweep-cal sweep-held sweep-vin sweep-plot sweep-clean

$(SWEEP_RUNS)/.done: $(SWEEP_BLOCKS) $(SAR_RTL) model/larldo_model.sv $(COSIM) \
                     $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds) | venv
	@for corner in $(SWEEP_CORNERS); do \
	    rm -rf $(SWEEP_RUNS)/$$corner; \
	    $(SIGNOFF) sim signoff/larldo.toml model --corner $$corner --out $(SWEEP_RUNS)/$$corner \
	        || { echo "sweeps: model bench at $$corner failed"; exit 1; }; \
	    for cell in $(SWEEP_CELLS); do \
	        test -s $(SWEEP_RUNS)/$$corner/cells/$$cell/flat.spice \
	            || { echo "sweeps: $$cell was not extracted at $$corner"; exit 1; }; \
	    done; \
	done
	touch $@

$(SWEEP_BUILD)/cal/cal.csv: $(SWEEP_RUNS)/.done $(SWEEP_MODEL)
	$(SWEEP) --corners $(SWEEP_CORNERS) --out $(@D) cal --points $(SWEEP_POINTS)

$(SWEEP_BUILD)/held/held.csv: $(SWEEP_BUILD)/cal/cal.csv $(SWEEP_MODEL) $(SWEEP_BLOCKS)
	$(SWEEP) --corners $(SWEEP_CORNERS) --out $(@D) held --cal $< --temps $(SWEEP_TEMPS)

$(SWEEP_BUILD)/vin/vin.csv: $(SWEEP_RUNS)/.done $(SWEEP_MODEL) $(SWEEP_BLOCKS)
	$(SWEEP) --corners $(SWEEP_VIN_AT) --out $(@D) vin --vins $(SWEEP_VINS) --offsets-mv $(SWEEP_OFFSETS)

doc/cal_sweep.png: $(SWEEP_BUILD)/cal/cal.csv sweeps/sweep_plot.py
	$(VENV)/bin/python sweeps/sweep_plot.py $< $@ --title "$(SWEEP_TITLE)"

sweep-cal: $(SWEEP_BUILD)/cal/cal.csv doc/cal_sweep.png
	@cat $(SWEEP_BUILD)/cal/cal.txt

sweep-held: $(SWEEP_BUILD)/held/held.csv
	@cat $(SWEEP_BUILD)/held/held.txt

sweep-vin: $(SWEEP_BUILD)/vin/vin.csv
	@cat $(SWEEP_BUILD)/vin/vin.txt

sweep-plot: doc/cal_sweep.png

sweep-clean:
	rm -rf $(SWEEP_BUILD)
