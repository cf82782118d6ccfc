# ==============================================================================
# Makefile : builds and runs the BLEP transmitter macro
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CORNER   ?= tt

CELLS    := ring dac window glue driver shaper prescaler
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlist rtl test tx cal division logic flow layout crossings mismatch core-sweeps prescaler-codes tx-crossings records clean

all: netlist rtl layout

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

# blep_cal through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	bash flow/run.sh build/flow

# ------------------------------------------------------------------------------
# Core layout
# ------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/core.mag build/layout/core.spice

# the script reads every size from the netlisted leaves
build/layout/core.mag: layout/core.tcl build/cells/ring.spice build/cells/dac.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }

# picture of a drawn cell, from the GDS that signoff extract writes
PYTHON_EXE ?= python3
build/layout/%.png: build/extracted/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# LVS reference: the leaves without their estimated wire loads, which the
# extracted layout replaces.  Only ideal capacitors in fF go, and their count
# must equal the schematic's "est. wire load" labels, so nothing else can.
WIRE_LOAD := ^C[[:alnum:]_]+ [^ ]+ [^ ]+ [0-9.]+f m=1$$

build/layout/core.spice: build/cells/ring.spice build/cells/dac.spice spice/core.spice
	@mkdir -p build/layout
	@for cell in ring dac; do \
	  labels=$$(grep -c 'est. wire load' cells/$$cell.sch); \
	  loads=$$(grep -cE '$(WIRE_LOAD)' build/cells/$$cell.spice); \
	  [ "$$labels" = "$$loads" ] || { echo "$$cell: $$loads wire loads against $$labels labels"; exit 1; }; \
	done
	sed -E '/$(WIRE_LOAD)/d' build/cells/ring.spice build/cells/dac.spice > $@
	cat spice/core.spice >> $@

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

division: netlist rtl
	signoff sim signoff/blep.toml division --corner $(CORNER)

# ------------------------------------------------------------------------------
# Long records, outside CI
# ------------------------------------------------------------------------------

# every block's shortest bench at the crossings of the supply, temperature,
# process and passive ranges; make -j8 crossings runs them side by side
CROSSINGS     := slow_cold fast_hot ff_1v7_hot ss_1v9_cold ss_1v7_cold ff_1v9_cold ff_1v9_hot
CROSS_BENCHES := ring_sweep driver prescaler prescaler_ring glue window
CROSS_RUNS    := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSSINGS),build/crossings/$(b).$(c).log))

crossings: $(CROSS_RUNS)
	@for run in $(CROSS_RUNS); do \
	  echo "== $$run"; grep -E '^(point |[A-Za-z_][A-Za-z0-9_]* = )' $$run || echo "no figures"; \
	done | tee build/crossings/summary.txt

build/crossings/%.log: netlist
	@mkdir -p build/crossings
	benches/blocks/run.sh benches/blocks/$(basename $*).sp $(subst .,,$(suffix $*)) > $@ 2>&1 \
	  || { cp build/blocks/$(basename $*).$(subst .,,$(suffix $*))/run.log $@; echo "$* failed"; }
	@cp build/blocks/$(basename $*).$(subst .,,$(suffix $*))/run.log $@

# the whole transmitter at typical and at fast_hot with 10 fixed-seed
# mismatch samples each
mismatch: netlist rtl
	signoff sim sweeps/mismatch.toml tx --corner tt,fast_hot --samples 10 --out build/signoff/mismatch

# crossings of sweeps/core_sweeps.toml and sweeps/prescaler_codes.toml; the
# bursts at ss_1v7_cold hold fewer than six whole cycles, so the tx bench runs
# at the other four
CAL_CROSSINGS := ff_1v7_hot,ss_1v9_cold,ss_1v7_cold,ff_1v9_cold,ff_1v9_hot
TX_CROSSINGS  := ff_1v7_hot,ss_1v9_cold,ff_1v9_cold,ff_1v9_hot

# the drawn core's code sweep at the five crossings of sweeps/core_sweeps.toml,
# and with 10 fixed-seed mismatch samples at slow_cold and fast_hot
core-sweeps: layout
	signoff sim sweeps/core_sweeps.toml core --corner $(CAL_CROSSINGS) --samples 0 --out build/signoff/core_crossings -j 5
	signoff sim sweeps/core_sweeps.toml core --corner slow_cold,fast_hot --samples 10 --out build/signoff/core_mismatch -j 6

# code range (cal bench) and division at every code (division bench) of blep_tx
# in calibration mode, extracted core, at the five crossings, and division with
# 10 fixed-seed mismatch samples at fast_hot
prescaler-codes: netlist rtl layout
	signoff sim sweeps/prescaler_codes.toml cal --corner $(CAL_CROSSINGS) --samples 0 --out build/signoff/prescaler_crossings -j 5
	signoff sim sweeps/prescaler_codes.toml division --corner $(CAL_CROSSINGS) --samples 0 --out build/signoff/prescaler_division -j 5
	signoff sim sweeps/prescaler_codes.toml division --corner fast_hot --samples 10 --out build/signoff/prescaler_mismatch -j 6

# blep_tx's search and bursts (extracted core) at four crossings; the cal bench
# runs there in prescaler-codes
tx-crossings: netlist rtl layout
	signoff sim sweeps/tx_crossings.toml tx --corner $(TX_CROSSINGS) --samples 0 --out build/signoff/tx_crossings_tx -j 4

# the model's 1024-pulse record, spectrum and calibration at each corner, from
# the parameters that the cal bench of a sign-off run wrote
RUN ?= build/signoff/blep

records: rtl
	$(PYTHON) scripts/records.py --run $(RUN) --out build/records

clean:
	rm -rf build
