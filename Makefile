# ============================================================================
# Makefile   build, tests and sign-off of the 10-bit SAR ADC
# ============================================================================

CONFIG := signoff/adc.toml
BENCH  ?= adc_dc
CORNER ?= tt
SPEED  ?= 1
SIM_JOBS ?= 1

.PHONY: all tools venv netlists logic flow pnr pnr-plot layout layout-rules plot test conversion sim signoff check pending clean crossings mismatch density sine-run

all: tools venv netlists logic flow layout

# ----------------------------------------------------------------------------
# Tool versions
# ----------------------------------------------------------------------------
# Every build and test first checks the tools it reads, because an older
# Icarus on PATH fails deep inside the model with an unrelated message.
tools:
	tclsh flow/tool_versions.tcl

# ----------------------------------------------------------------------------
# Python
# ----------------------------------------------------------------------------
# NumPy and pytest live in a virtual environment of the project's own, since
# a distribution's python3 refuses pip (PEP 668). Its bin folder leads PATH
# for every recipe, so the benches' python3 is this one too.
VENV   := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------
netlists: netlist/cdac.sp

netlist/cdac.sp: netlist/cdac.tcl
	tclsh $<

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------
logic: build/rtl/sar_logic_cosim.vvp

build/rtl/sar_logic_cosim.vvp: rtl/sar_logic_cosim.sv rtl/sar_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# ----------------------------------------------------------------------------
# Synthesis onto the kit's cells
# ----------------------------------------------------------------------------
flow: build/flow/sar_logic.sp

build/flow/sar_logic.sp: flow/synth.tcl rtl/sar_logic.sv
	mkdir -p build/flow
	TMPDIR=/tmp yosys -q -c flow/synth.tcl

# Place and route with the stock flow, and timing at slow and fast
pnr:
	tclsh flow/logic_flow.tcl

# a picture of the routed logic, after make pnr
PNR_GDS := build/pnr/results/ihp-sg13g2/sar_logic/base/6_final.gds

pnr-plot:
	$(LAYOUT_PYTHON) layout/plot.py $(PNR_GDS) build/pnr/sar_logic.png --width 700

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Each drawn cell is written in a folder of its own, because the device
# cells that its script generates are saved beside it. Magic takes about a
# second a cell, so every cell is redrawn on each call.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := comparator top_switch sampler

layout: $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))

build/layout/%.gds: layout/%.tcl layout/draw.tcl FORCE
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 < /dev/null
	cp build/layout/$*/$*.gds $@

# LU.b, the wide-metal spacing and the deep n-well ties of every drawn cell,
# the input-pair centroids of the comparator and the sampler's deep n-well on
# vdd, with the Python that carries the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-rules: layout
	status=0; \
	for cell in $(LAYOUT_CELLS); do \
	    options=; \
	    [ $$cell = comparator ] && options="--plus inp --minus inn"; \
	    [ $$cell = sampler ] && options="--well-net vdd"; \
	    $(LAYOUT_PYTHON) layout/rules.py build/layout/$$cell.gds --cell $$cell $$options || status=1; \
	done; \
	exit $$status

# the committed pictures of the layouts, remade by hand after a change
plot: layout
	for cell in $(LAYOUT_CELLS); do \
	    $(LAYOUT_PYTHON) layout/plot.py build/layout/$$cell.gds doc/$${cell}_layout.png --width 500 || exit 1; \
	done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: tools venv
	$(PYTHON) -m pytest -p no:cacheprovider -rxX -q tests

conversion: all
	signoff sim $(CONFIG) adc_dc --corner tt --at speed=$(SPEED)

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --at speed=$(SPEED)

# Every configuration in signoff/ runs whatever the verdict of another, and
# the target fails if any does. They run side by side, so the drawn blocks'
# short runs fill the cores beside the converter's instead of following it,
# and make prints the whole output of each as it ends.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
SIGNOFF_RUNS    := $(patsubst signoff/%.toml,signoff-%,$(SIGNOFF_CONFIGS))

signoff: all
	$(MAKE) --no-print-directory -k -j $(words $(SIGNOFF_RUNS)) --output-sync=target $(SIGNOFF_RUNS)

.PHONY: $(SIGNOFF_RUNS)
# The faults' builds run make in a copy of the project, which must not join
# this make's jobs.
$(SIGNOFF_RUNS): signoff-%:
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml

# ----------------------------------------------------------------------------
# Runs outside CI
# ----------------------------------------------------------------------------
# Each bench runs its corners one after another in its own run folder, so
# make -j runs the benches side by side.
CROSSING_CORNERS := ss_cold_high,ff_hot_low,ss_cold_low_bcs,ff_hot_high_wcs
CROSSING_BENCHES := comparator_delay comparator_hysteresis comparator_noise \
                    top_settle sampler_stress top_floor logic_rail logic_wake \
                    adc_wake

crossings: all $(addprefix build/crossings/,$(addsuffix .log,$(CROSSING_BENCHES)))
	@grep -h "^row \|^comparator_hysteresis \|Error\|error" $(addprefix build/crossings/,$(addsuffix .log,$(CROSSING_BENCHES)))

CROSSING_AT := speed=1
build/crossings/comparator_hysteresis.log: CROSSING_AT := speed=0,1
build/crossings/sampler_stress.log: CROSSING_AT :=
build/crossings/top_settle.log: CROSSING_AT :=
build/crossings/%.log: FORCE
	mkdir -p build/crossings
	signoff sim crossings/adc.toml $* -j $(SIM_JOBS) --corner $(CROSSING_CORNERS) \
	    $(if $(CROSSING_AT),--at $(CROSSING_AT)) > $@ 2>&1 || (cat $@; exit 1)

mismatch: all
	mkdir -p build/mismatch
	signoff sim mismatch/adc.toml adc_dc -j $(SIM_JOBS) --corner tt --at speed=1 --samples 5 \
	    > build/mismatch/adc_dc.log 2>&1 || (cat build/mismatch/adc_dc.log; exit 1)
	@grep -h "offset_lsb\|residual_error_lsb\|code_error_lsb\|^row " build/mismatch/adc_dc.log

# DNL, INL and missing codes of the model on a slow ramp at slow_cold
density: all
	mkdir -p build/density
	signoff sim records/adc.toml model_density --corner slow_cold > build/density/model_density.log 2>&1 \
	    || (cat build/density/model_density.log; exit 1)
	@grep -h "^model_density" build/density/model_density.log
	@grep -h "at code\|^missing codes" build/signoff/adc-records.sim.model_density/spec/model_density/slow_cold/command.log

# the front end on a near-Nyquist sine at slow_cold against the model
sine-run: all
	mkdir -p build/sine
	signoff sim records/adc.toml sine_sampling --corner slow_cold > build/sine/sine_sampling.log 2>&1 \
	    || (cat build/sine/sine_sampling.log; exit 1)
	@grep -h "^sine_sampling" build/sine/sine_sampling.log

FORCE:

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: all test layout-rules signoff

clean:
	rm -rf build
