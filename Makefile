# ==============================================================================
# Makefile : builds and runs the BLEP transmitter macro
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CORNER   ?= tt

CELLS    := ring dac window glue driver shaper prescaler
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlist rtl test tx cal logic clean

all: netlist rtl

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem needs its own folder under HOME, and an in-memory undo so that
# parallel runs do not collide
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/cells \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

rtl: build/rtl/blep_cal.lint

build/rtl/blep_cal.lint: rtl/blep_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/blep_cal.vvp $<
	touch $@

logic: rtl
	bash tb/run_logic.sh

# ------------------------------------------------------------------------------
# Tests and main runs
# ------------------------------------------------------------------------------

test: netlist rtl
	$(PYTHON) -m pytest -q tests

block-%: netlist
	benches/blocks/run.sh benches/blocks/$*.sp $(CORNER)

cal: netlist rtl
	signoff sim signoff/blep.toml cal --corner $(CORNER)

tx: netlist rtl
	signoff sim signoff/blep.toml tx --corner $(CORNER)

clean:
	rm -rf build
