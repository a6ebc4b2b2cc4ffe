# ODER row macro
SHELL := /bin/bash
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS := integrator event_generator pixel_handshake row_handshake reset_dac reset_buffer
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
NETLISTS := $(CELLS:%=build/xschem/%.spice)

CORNER ?= typical
BENCH ?= function

.PHONY: all netlists logic sim test row signoff clean

all: netlists logic

# Leaf cells from their schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

# Trim logic for the cosimulation in the trim and mismatch benches
logic: build/logic/trim_sar_cosim.vvp

build/logic/trim_sar_cosim.vvp: rtl/trim_sar.sv benches/trim_sar_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s trim_sar_cosim -o $@ $^

# One bench at one corner, for example make sim BENCH=trim CORNER=slow
sim: all
	signoff sim signoff/oder.toml $(BENCH) --corner $(CORNER)

# The project's own tests: measurement scripts and the trim logic
test: all
	python3 -c "import pytest" 2>/dev/null || python3 -m pip install -q pytest==9.2.0
	python3 -m pytest -q tests
	tests/logic/run_tb.sh

# The whole row at the typical corner, with its table
row: all
	signoff sim signoff/oder.toml function trim dark --corner typical; status=$$?; \
	cat build/signoff/oder.sim.function+trim+dark/spec/table.md; exit $$status

signoff: all
	signoff run signoff/oder.toml

clean:
	rm -rf build

# Pixel layout and its netlist for LVS
include layout/layout.mk

# Corner crossings and the benches without rows
include crossings.mk
