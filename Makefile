# ============================================================================
# Makefile   build, tests and sign-off of the 10-bit SAR ADC
# ============================================================================

PYTHON ?= python3
CONFIG := signoff/adc.toml
BENCH  ?= adc_dc
CORNER ?= tt
SPEED  ?= 1

.PHONY: all netlists logic flow test conversion sim signoff check pending clean

all: netlists logic flow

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

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -p no:cacheprovider -rxX -q tests

conversion: all
	signoff sim $(CONFIG) adc_dc --corner tt --at speed=$(SPEED)

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --at speed=$(SPEED)

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: all test signoff

clean:
	rm -rf build
